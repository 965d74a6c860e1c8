#!/usr/bin/env bash
# Model header for a block test

# Print the kit's models, temperature and bench parameters of one corner.
# The corners are those of the specification's limits.
set -eu
corner=${1:-tt}
case $corner in
  tt)      process=tt; vdd=1.8;  temp=27 ;;
  ss_cold) process=ss; vdd=1.62; temp=-40 ;;
  ss_hot)  process=ss; vdd=1.62; temp=125 ;;
  ff_cold) process=ff; vdd=1.98; temp=-40 ;;
  ff_hot)  process=ff; vdd=1.98; temp=125 ;;
  *) echo "model_header: unknown corner $corner" >&2; exit 1 ;;
esac
library=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined/sky130.lib.spice
[ -f "$library" ] || { echo "model_header: no $library" >&2; exit 1; }
echo "* models at $corner"
echo ".lib $library $process"
echo ".temp $temp"
echo ".param vdd=$vdd vref=0.3 vpdc=0.6 vterm=1.2"
