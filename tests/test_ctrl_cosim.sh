#!/usr/bin/env bash
# Controller cosimulation test

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
deck=$root/tests/cases/ctrl_cosim.sp
run_dir=$root/build/digital/ctrl_cosim
library=$root/build/cosim/vga_ctrl_cosim.so
failures=0
passes=0

# build the library
mkdir -p "$run_dir"
echo "ctrl_cosim: building $library"
if ! make -C "$root" -f build.mk cosim > "$root/build/digital/cosim_build.log" 2>&1 || [ ! -f "$library" ]; then
  echo "ctrl_cosim: library build failed, see build/digital/cosim_build.log"
  exit 1
fi

# Print a figure from a log, empty when missing.
figure() {
  awk -v name="$1" '$1 == name && $2 == "=" { value = $3 } END { if (value != "") print value }' "$2"
}

# Check a figure against an expected value and tolerance.
check() {
  local label=$1 name=$2 expected=$3 tolerance=$4 log=$5 value
  value=$(figure "$name" "$log")
  if [ -z "$value" ]; then
    echo "ctrl_cosim: $label: $name missing ... FAIL"
    return 1
  fi
  if awk -v v="$value" -v e="$expected" -v t="$tolerance" 'BEGIN { d = v - e; exit !(d <= t && d >= -t) }'; then
    echo "ctrl_cosim: $label: $name = $value (expected $expected) ... ok"
    return 0
  fi
  echo "ctrl_cosim: $label: $name = $value (expected $expected +- $tolerance) ... FAIL"
  return 1
}

# target, gain1, gain0, nearest code, segments
cases=(
  "37.3 1 1 37 15"
  "12.6 0 1 13 3"
)

for entry in "${cases[@]}"; do
  read -r target gain1 gain0 code segments <<< "$entry"
  label="target $target gain $gain1$gain0"
  name=target_${target/./p}
  echo "ctrl_cosim: $label ..."

  # Set the target and the library path in a copy of the deck.
  sed -e "s|^\.param target=.*|.param target=$target gain1_level=$gain1 gain0_level=$gain0|" \
      -e "s|\$ROOT|$root|g" "$deck" > "$run_dir/$name.sp"
  if ! grep -q "^\.param target=$target " "$run_dir/$name.sp"; then
    echo "ctrl_cosim: $label: target line not found in the deck ... FAIL"
    failures=$((failures + 1))
    continue
  fi

  (cd "$run_dir" && ngspice -b "$name.sp") > "$run_dir/$name.log" 2>&1
  status=$?
  # d_cosim carries on with zero outputs when its library fails to load, so scan the log too.
  if [ $status -ne 0 ] || grep -qiE "error|cannot open|failed" "$run_dir/$name.log"; then
    echo "ctrl_cosim: $label: ngspice reported an error, see $run_dir/$name.log ... FAIL"
    failures=$((failures + 1))
    continue
  fi

  for check_args in \
      "trim_code $code 0" \
      "seg_code $segments 0" \
      "reset_trim_code 32 0" \
      "reset_seg_code 0 0" \
      "ready_us 13.45 0.05" \
      "reset_cal_level 1 0" \
      "cal_release_cycles 18.9 0.05" \
      "search_cycles 13 0.05" \
      "rounding_cycles 13 0.05" \
      "crst_high_ns 1750 10" \
      "crst_width_ns 250 5" \
      "crst_lead_ns 0 2"; do
    read -r figure_name expected tolerance <<< "$check_args"
    if check "$label" "$figure_name" "$expected" "$tolerance" "$run_dir/$name.log"; then
      passes=$((passes + 1))
    else
      failures=$((failures + 1))
    fi
  done
done

echo "ctrl_cosim: $passes passed, $failures failed"
[ $failures -eq 0 ]
