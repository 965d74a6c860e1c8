#!/usr/bin/env bash
# Controller through OpenROAD-flow-scripts
set -euo pipefail
cd "$(dirname "$0")/.."
root="$(pwd)"
# the flow's folder, build/flow unless given
work="$(realpath -m "${1:-build/flow}")"
case "$work" in
  "$root"/build/*) ;;
  *) echo "flow: $work is not under build/"; exit 1 ;;
esac

# Check the tools and the kit
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in yosys openroad make; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is missing"; exit 1; }
done

# Start from an empty folder, so no old report can stand in
rm -rf "$work"
mkdir -p "$work"

# Run every stage to the final report, from the flow's folder, so stray files land there
echo "flow: vga_ctrl on sky130hd, slow and fast, into ${work#$root/}"
make -C "$work" -f "$FLOW_HOME/Makefile" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
  WORK_HOME="$work" FLOW_VARIANT=base \
  LOG_DIR="$work/logs" RESULTS_DIR="$work/results" \
  REPORTS_DIR="$work/reports" OBJECTS_DIR="$work/objects" \
  NUM_CORES="${FLOW_CORES:-2}" \
  finish > "$work/flow.log" 2>&1 || {
    echo "flow: make failed, last lines of $work/flow.log:"
    tail -n 30 "$work/flow.log"
    exit 1
  }

# Power at typical on the routed design
echo "flow: power at tt"
PDK_ROOT="$PDK_ROOT" WORK="$work" \
  openroad -no_init -no_splash -exit "$root/flow/power.tcl" > "$work/logs/power.log" 2>&1 || {
    echo "flow: power report failed, last lines of $work/logs/power.log:"
    tail -n 20 "$work/logs/power.log"
    exit 1
  }
echo "flow: done"
