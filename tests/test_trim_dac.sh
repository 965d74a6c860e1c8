#!/usr/bin/env bash
# Trim DAC block test

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
corner=${1:-tt}
cell=$root/spice/trim_dac.spice
deck=$root/tests/cases/trim_dac_dc.sp
wake_deck=$root/tests/cases/trim_dac_wake.sp
run_dir=$root/build/tests/trim_dac
misses=$root/signoff/pending
failures=0
listed=0

for file in "$cell" "$deck" "$wake_deck" "$misses"; do
  if [ ! -f "$file" ]; then
    echo "trim_dac: missing $file ... FAIL"
    exit 1
  fi
done
mkdir -p "$run_dir"
header=$run_dir/models_$corner.spice
"$root/tests/model_header.sh" "$corner" > "$header" || { echo "trim_dac: no model header ... FAIL"; exit 1; }

# Assemble one deck with the models and the cell, run it, and stop on an ngspice failure.
run_deck() {
  local name=$1 deck=$2
  cat "$header" "$cell" "$deck" > "$run_dir/${name}_$corner.sp"
  if ! ngspice -b "$run_dir/${name}_$corner.sp" > "$run_dir/${name}_$corner.log" 2>&1; then
    echo "trim_dac: ngspice failed, see $run_dir/${name}_$corner.log ... FAIL"
    exit 1
  fi
}

# code sweep
echo "trim_dac: running the code sweep at $corner"
run_deck trim_dac_dc "$deck"
log=$run_dir/trim_dac_dc_$corner.log
grep '^trim_dac: code' "$log"

# wake-up transient
echo "trim_dac: running the wake-up transient at $corner"
run_deck trim_dac_wake "$wake_deck"
wake_log=$run_dir/trim_dac_wake_$corner.log

# Check one figure against limits; a missing figure fails.
check() {
  local name=$1 low=$2 high=$3 value
  value=$(awk -v name="$name" '$1 == name && $2 == "=" { value = $3 } END { if (value != "") print value }' "$log" "$wake_log")
  if [ -z "$value" ]; then
    echo "trim_dac: $name missing ... FAIL"
    failures=$((failures + 1))
    return
  fi
  if awk -v v="$value" -v lo="$low" -v hi="$high" 'BEGIN { exit !(v >= lo && v <= hi) }'; then
    echo "trim_dac: $name = $value ($low to $high) ... ok"
  elif grep -q "^test:trim_dac:$corner:$name " "$misses"; then
    echo "trim_dac: $name = $value ($low to $high) ... listed miss"
    listed=$((listed + 1))
  else
    echo "trim_dac: $name = $value ($low to $high) ... FAIL"
    failures=$((failures + 1))
  fi
}

# check the figures
check unit_na 1.8 2.4
check diff_code0_na -150 -110
check diff_code63_na 110 150
check step_15_16_lsb 0.9 1.1
check step_31_32_lsb 0.9 1.1
check step_47_48_lsb 0.9 1.1
check rounding_lsb -0.55 -0.45
check sum_spread_pct 0 1
check idd_ua 0 12
check pd_current_na 0 100
check final_na 110 150
check settle_us 0 2.0
if [ "$failures" -ne 0 ]; then
  echo "trim_dac: $failures failed"
  exit 1
fi
echo "trim_dac: passed at $corner, $listed listed misses"
