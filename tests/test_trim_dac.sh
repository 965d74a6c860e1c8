#!/usr/bin/env bash
# Trim DAC block test

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
corner=${1:-tt}
header=${DEVMODELS:-/work/devmodels}/$corner.spice
cell=$root/spice/trim_dac.spice
deck=$root/tests/cases/trim_dac_dc.sp
run_dir=$root/build/dac
failures=0

for file in "$header" "$cell" "$deck"; do
  if [ ! -f "$file" ]; then
    echo "trim_dac: missing $file ... FAIL"
    exit 1
  fi
done
mkdir -p "$run_dir"

# assemble and run the deck
echo "trim_dac: running the code sweep at $corner"
cat "$header" "$cell" "$deck" > "$run_dir/trim_dac_dc_$corner.sp"
log=$run_dir/trim_dac_dc_$corner.log
if ! ngspice -b "$run_dir/trim_dac_dc_$corner.sp" > "$log" 2>&1; then
  echo "trim_dac: ngspice failed, see $log ... FAIL"
  exit 1
fi
grep '^trim_dac: code' "$log"

# Check one figure against limits; a missing figure fails.
check() {
  local name=$1 low=$2 high=$3 value
  value=$(awk -v name="$name" '$1 == name && $2 == "=" { value = $3 } END { if (value != "") print value }' "$log")
  if [ -z "$value" ]; then
    echo "trim_dac: $name missing ... FAIL"
    failures=$((failures + 1))
    return
  fi
  if awk -v v="$value" -v lo="$low" -v hi="$high" 'BEGIN { exit !(v >= lo && v <= hi) }'; then
    echo "trim_dac: $name = $value ($low to $high) ... ok"
  else
    echo "trim_dac: $name = $value ($low to $high) ... FAIL"
    failures=$((failures + 1))
  fi
}

# check the figures
check unit_na 2.2 2.8
check diff_code0_na -180 -140
check diff_code63_na 140 180
check step_15_16_lsb 0.9 1.1
check step_31_32_lsb 0.9 1.1
check step_47_48_lsb 0.9 1.1
check rounding_lsb 0.45 0.55
check sum_spread_pct 0 1
check idd_ua 0 5
check pd_current_na 0 100

if [ "$failures" -ne 0 ]; then
  echo "trim_dac: $failures failed"
  exit 1
fi
echo "trim_dac: all passed at $corner"
