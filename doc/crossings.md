# Crossings

Each block's shortest bench was run once, outside CI, at the crossings of the specification's
ranges that the five sign-off corners leave out: slow and cold at low supply (the ss_cold corner),
fast and hot at low supply, and passives against transistors. The corners are defined in
`signoff/crossings/vga.toml`, and `make crossings` ran them on the schematic (the mirror
extracted). This record is written by `doc/crossings.py` from that run's logs; it lists what each
bench printed and every row's verdict, misses included.

| Crossing | Conditions |
|---|---|
| `ss_cold` | ss, 1.62 V, -40 C, resistors and capacitors high |
| `ff_hot_low_supply` | ff, 1.62 V, 125 C, resistors and capacitors low |
| `ss_rc_low` | ss, 1.62 V, 27 C, resistors and capacitors low |
| `ff_rc_high` | ff, 1.98 V, 27 C, resistors and capacitors high |

Rows missed or not measured at a crossing: dac_wake at ss_cold, dac_loop_margin at ss_cold, vcas_margin at ss_cold, hold_margin at ss_cold, hold_margin at ff_hot_low_supply, hold_margin at ss_rc_low, hold_margin at ff_rc_high.

## ss_cold

| Bench | Printed | Rows |
|---|---|---|
| `startup` | idd_pd=-7.3746e-11, settle_us=0.51641, startup_branch_na=3.6314e-07, bias_error_pct=0.024228, ib_amp_na=801.6, vcas_v=1.0808, vcas_settle_us=0.61641, idd_powerdown_na=0.073747 | startup, met on the schematic: 0.516412 us (at most 5) at ss_cold; startup_branch, met on the schematic: 3.6314e-07 nA (at most 10) at ss_cold |
| `dac_wake` | final=1.346e-07, full_scale_na=134.6, dac_wake_us=1.1159 | dac_wake, missed on the schematic: 1.11587 us (at most 1) at ss_cold |
| `comparator` | decision=4.6061e-05..1.62, supply_level=1.62, flip_error_mv=0.02647 | comparator_flip, met on the schematic: 0.0264704 mV (at most 0.05) at ss_cold |
| `gain` | gain8=7.9908, gain_error_pct=0.11552 | gain_accuracy, met on the schematic: 0.115518 % (at most 3) at ss_cold |
| `loop` | phase_margin_deg=55.677, gain_margin_db=13.356 | phase_margin, met on the schematic: 55.677 deg (at least 55) at ss_cold; loop_gain_margin, met on the schematic: 13.356 dB (at least 10) at ss_cold |
| `dac_loop` | dac_loop_margin_deg=56.15 | dac_loop_margin, missed on the schematic: 56.15 deg (at least 60) at ss_cold |
| `vcas_loop` | the command of bench vcas_loop exited with 1: margins: vcas_run_g8_0: the operating point fell back to a transient one; see build/crossings/vcas_loop.ss_cold/spec/vcas_loop/ss_cold/command.log | vcas_margin, not measured: 1 of 1 runs gave no value: at ss_cold, the command of bench vcas_loop exited with 1: margins: vcas_run_g8_0: the operating point fell back to a transient one; see build/crossings/vcas_loop.ss_cold/spec/vcas_loop/ss_cold/command.log |
| `hold_loop` | hold_margin_deg=44.915 | hold_margin, missed on the schematic: 44.915 deg (at least 60) at ss_cold |
| `wake` | trim_code=33, cal_error_mv=0.24614, search_step_mv=0.50456, rounding_mv=0.22849, search_error_mv=0, wake_time_us=13.001, ready_margin_us=4.6381, close_error_mv=1.687, tran_error_mv=0.2143 | cal_error, met on the schematic: 0.246144 mV (at most 0.6) at ss_cold; cal_error_tight, met on the schematic: 0.246144 mV (at most 0.3) at ss_cold; wake_time, met on the schematic: 13.0007 us (at most 15) at ss_cold; ready_margin, met on the schematic: 4.6381 us (at least 0) at ss_cold; cal_error_noiseless, met on the schematic: 0.246144 mV (at most 0.42) at ss_cold; close_error, met on the schematic: 1.68696 mV (at most 10) at ss_cold |

## ff_hot_low_supply

| Bench | Printed | Rows |
|---|---|---|
| `startup` | idd_pd=-8.7934e-08, settle_us=0.27032, startup_branch_na=0.035413, bias_error_pct=0.0097908, ib_amp_na=1453.5, vcas_v=0.96518, vcas_settle_us=0.37032, idd_powerdown_na=87.934 | startup, met on the schematic: 0.270323 us (at most 5) at ff_hot_low_supply; startup_branch, met on the schematic: 0.0354127 nA (at most 10) at ff_hot_low_supply |
| `dac_wake` | final=1.5131e-07, full_scale_na=151.31, dac_wake_us=0.6065 | dac_wake, met on the schematic: 0.606501 us (at most 1) at ff_hot_low_supply |
| `comparator` | decision=0.00085854..1.62, supply_level=1.62, flip_error_mv=0.035774 | comparator_flip, met on the schematic: 0.035774 mV (at most 0.05) at ff_hot_low_supply |
| `gain` | gain8=7.9929, gain_error_pct=0.13518 | gain_accuracy, met on the schematic: 0.135178 % (at most 3) at ff_hot_low_supply |
| `loop` | phase_margin_deg=69.183, gain_margin_db=20.494 | phase_margin, met on the schematic: 69.183 deg (at least 55) at ff_hot_low_supply; loop_gain_margin, met on the schematic: 20.494 dB (at least 10) at ff_hot_low_supply |
| `dac_loop` | dac_loop_margin_deg=67.649 | dac_loop_margin, met on the schematic: 67.649 deg (at least 60) at ff_hot_low_supply |
| `vcas_loop` | vcas_margin_deg=73.792 | vcas_margin, met on the schematic: 73.792 deg (at least 60) at ff_hot_low_supply |
| `hold_loop` | hold_margin_deg=51.082 | hold_margin, missed on the schematic: 51.082 deg (at least 60) at ff_hot_low_supply |
| `wake` | trim_code=33, cal_error_mv=0.12824, search_step_mv=0.50395, rounding_mv=0.089139, search_error_mv=0, wake_time_us=13.001, ready_margin_us=4.1547, close_error_mv=0.16716, tran_error_mv=0.07535 | cal_error, met on the schematic: 0.128238 mV (at most 0.6) at ff_hot_low_supply; cal_error_tight, met on the schematic: 0.128238 mV (at most 0.3) at ff_hot_low_supply; wake_time, met on the schematic: 13.0007 us (at most 15) at ff_hot_low_supply; ready_margin, met on the schematic: 4.1547 us (at least 0) at ff_hot_low_supply; cal_error_noiseless, met on the schematic: 0.128238 mV (at most 0.42) at ff_hot_low_supply; close_error, met on the schematic: 0.16716 mV (at most 10) at ff_hot_low_supply |

## ss_rc_low

| Bench | Printed | Rows |
|---|---|---|
| `startup` | idd_pd=-9.5611e-11, settle_us=0.35844, startup_branch_na=0.0001107, bias_error_pct=0.0068489, ib_amp_na=1284.2, vcas_v=1.0434, vcas_settle_us=0.49841, idd_powerdown_na=0.095612 | startup, met on the schematic: 0.358439 us (at most 5) at ss_rc_low; startup_branch, met on the schematic: 0.000110698 nA (at most 10) at ss_rc_low |
| `dac_wake` | final=1.732e-07, full_scale_na=173.2, dac_wake_us=0.76312 | dac_wake, met on the schematic: 0.76312 us (at most 1) at ss_rc_low |
| `comparator` | decision=3.1311e-05..1.62, supply_level=1.62, flip_error_mv=0.028689 | comparator_flip, met on the schematic: 0.028689 mV (at most 0.05) at ss_rc_low |
| `gain` | gain8=7.9931, gain_error_pct=0.090443 | gain_accuracy, met on the schematic: 0.0904427 % (at most 3) at ss_rc_low |
| `loop` | phase_margin_deg=65.986, gain_margin_db=18.352 | phase_margin, met on the schematic: 65.986 deg (at least 55) at ss_rc_low; loop_gain_margin, met on the schematic: 18.352 dB (at least 10) at ss_rc_low |
| `dac_loop` | dac_loop_margin_deg=64.433 | dac_loop_margin, met on the schematic: 64.433 deg (at least 60) at ss_rc_low |
| `vcas_loop` | vcas_margin_deg=73.932 | vcas_margin, met on the schematic: 73.932 deg (at least 60) at ss_rc_low |
| `hold_loop` | hold_margin_deg=56.877 | hold_margin, missed on the schematic: 56.877 deg (at least 60) at ss_rc_low |
| `wake` | trim_code=33, cal_error_mv=0.26574, search_step_mv=0.52207, rounding_mv=0.2438, search_error_mv=0, wake_time_us=13.001, ready_margin_us=3.5976, close_error_mv=0.02261, tran_error_mv=0.25212 | cal_error, met on the schematic: 0.265739 mV (at most 0.6) at ss_rc_low; cal_error_tight, met on the schematic: 0.265739 mV (at most 0.3) at ss_rc_low; wake_time, met on the schematic: 13.0007 us (at most 15) at ss_rc_low; ready_margin, met on the schematic: 3.5976 us (at least 0) at ss_rc_low; cal_error_noiseless, met on the schematic: 0.265739 mV (at most 0.42) at ss_rc_low; close_error, met on the schematic: 0.02261 mV (at most 10) at ss_rc_low |

## ff_rc_high

| Bench | Printed | Rows |
|---|---|---|
| `startup` | idd_pd=-3.264e-09, settle_us=0.51076, startup_branch_na=0.00054732, bias_error_pct=0.012988, ib_amp_na=885.47, vcas_v=1.0258, vcas_settle_us=0.46076, idd_powerdown_na=3.264 | startup, met on the schematic: 0.510761 us (at most 5) at ff_rc_high; startup_branch, met on the schematic: 0.000547315 nA (at most 10) at ff_rc_high |
| `dac_wake` | final=1.218e-07, full_scale_na=121.8, dac_wake_us=0.76658 | dac_wake, met on the schematic: 0.766584 us (at most 1) at ff_rc_high |
| `comparator` | decision=0.0013712..1.98, supply_level=1.98, flip_error_mv=0.037259 | comparator_flip, met on the schematic: 0.0372589 mV (at most 0.05) at ff_rc_high |
| `gain` | gain8=7.9885, gain_error_pct=0.14996 | gain_accuracy, met on the schematic: 0.149956 % (at most 3) at ff_rc_high |
| `loop` | phase_margin_deg=63.415, gain_margin_db=16.899 | phase_margin, met on the schematic: 63.415 deg (at least 55) at ff_rc_high; loop_gain_margin, met on the schematic: 16.899 dB (at least 10) at ff_rc_high |
| `dac_loop` | dac_loop_margin_deg=67.74 | dac_loop_margin, met on the schematic: 67.74 deg (at least 60) at ff_rc_high |
| `vcas_loop` | vcas_margin_deg=80.752 | vcas_margin, met on the schematic: 80.752 deg (at least 60) at ff_rc_high |
| `hold_loop` | hold_margin_deg=58.071 | hold_margin, missed on the schematic: 58.071 deg (at least 60) at ff_rc_high |
| `wake` | trim_code=33, cal_error_mv=0.2071, search_step_mv=0.50919, rounding_mv=0.18227, search_error_mv=0, wake_time_us=13.001, ready_margin_us=4.6409, close_error_mv=1.3384, tran_error_mv=0.22887 | cal_error, met on the schematic: 0.207102 mV (at most 0.6) at ff_rc_high; cal_error_tight, met on the schematic: 0.207102 mV (at most 0.3) at ff_rc_high; wake_time, met on the schematic: 13.0007 us (at most 15) at ff_rc_high; ready_margin, met on the schematic: 4.6409 us (at least 0) at ff_rc_high; cal_error_noiseless, met on the schematic: 0.207102 mV (at most 0.42) at ff_rc_high; close_error, met on the schematic: 1.33845 mV (at most 10) at ff_rc_high |
