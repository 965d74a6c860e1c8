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

Rows missed or not measured at a crossing: dac_wake at ss_cold, hold_margin at ss_cold, comparator_flip at ff_hot_low_supply, hold_margin at ff_hot_low_supply, hold_margin at ss_rc_low, dac_wake at ff_rc_high, hold_margin at ff_rc_high.

## ss_cold

| Bench | Printed | Rows |
|---|---|---|
| `startup` | idd_pd=-7.3746e-11, settle_us=0.51641, startup_branch_na=3.6314e-07, bias_error_pct=0.024228, ib_amp_na=801.6, vcas_v=1.0808, vcas_settle_us=0.61641, idd_powerdown_na=0.073747 | startup, met on the schematic: 0.516412 us (at most 5) at ss_cold; startup_branch, met on the schematic: 3.6314e-07 nA (at most 10) at ss_cold |
| `dac_wake` | final=1.3445e-07, full_scale_na=134.45, dac_wake_us=1.1797 | dac_wake, missed on the schematic: 1.17968 us (at most 1) at ss_cold |
| `comparator` | decision=3.8424e-05..1.62, supply_level=1.62, flip_error_mv=0.028772 | comparator_flip, met on the schematic: 0.0287721 mV (at most 0.05) at ss_cold |
| `gain` | gain8=7.9908, gain_error_pct=0.11547 | gain_accuracy, met on the schematic: 0.115472 % (at most 3) at ss_cold |
| `loop` | phase_margin_deg=55.641, gain_margin_db=13.351 | phase_margin, met on the schematic: 55.641 deg (at least 55) at ss_cold; loop_gain_margin, met on the schematic: 13.351 dB (at least 10) at ss_cold |
| `dac_loop` | dac_loop_margin_deg=64.353 | dac_loop_margin, met on the schematic: 64.353 deg (at least 60) at ss_cold |
| `vcas_loop` | vcas_margin_deg=82.678 | vcas_margin, met on the schematic: 82.678 deg (at least 60) at ss_cold |
| `hold_loop` | hold_margin_deg=44.872 | hold_margin, missed on the schematic: 44.872 deg (at least 60) at ss_cold |
| `wake` | trim_code=33, cal_error_mv=0.24299, search_step_mv=0.50401, rounding_mv=0.22522, search_error_mv=0, wake_time_us=13.001, ready_margin_us=3.5936, close_error_mv=0.95285, tran_error_mv=0.23138 | cal_error, met on the schematic: 0.242989 mV (at most 0.6) at ss_cold; cal_error_tight, met on the schematic: 0.242989 mV (at most 0.3) at ss_cold; wake_time, met on the schematic: 13.0007 us (at most 15) at ss_cold; ready_margin, met on the schematic: 3.5936 us (at least 0) at ss_cold; cal_error_noiseless, met on the schematic: 0.242989 mV (at most 0.42) at ss_cold; close_error, met on the schematic: 0.95285 mV (at most 10) at ss_cold |

## ff_hot_low_supply

| Bench | Printed | Rows |
|---|---|---|
| `startup` | idd_pd=-8.7934e-08, settle_us=0.27032, startup_branch_na=0.035413, bias_error_pct=0.0097908, ib_amp_na=1453.5, vcas_v=0.96518, vcas_settle_us=0.37032, idd_powerdown_na=87.934 | startup, met on the schematic: 0.270323 us (at most 5) at ff_hot_low_supply; startup_branch, met on the schematic: 0.0354127 nA (at most 10) at ff_hot_low_supply |
| `dac_wake` | final=1.5111e-07, full_scale_na=151.11, dac_wake_us=0.87458 | dac_wake, met on the schematic: 0.874579 us (at most 1) at ff_hot_low_supply |
| `comparator` | decision=4.9564e-05..1.62, supply_level=1.62, flip_error_mv=0.056217 | comparator_flip, missed on the schematic: 0.0562171 mV (at most 0.05) at ff_hot_low_supply |
| `gain` | gain8=7.993, gain_error_pct=0.13449 | gain_accuracy, met on the schematic: 0.134489 % (at most 3) at ff_hot_low_supply |
| `loop` | phase_margin_deg=69.186, gain_margin_db=20.49 | phase_margin, met on the schematic: 69.186 deg (at least 55) at ff_hot_low_supply; loop_gain_margin, met on the schematic: 20.49 dB (at least 10) at ff_hot_low_supply |
| `dac_loop` | dac_loop_margin_deg=77.313 | dac_loop_margin, met on the schematic: 77.313 deg (at least 60) at ff_hot_low_supply |
| `vcas_loop` | vcas_margin_deg=73.793 | vcas_margin, met on the schematic: 73.793 deg (at least 60) at ff_hot_low_supply |
| `hold_loop` | hold_margin_deg=51.086 | hold_margin, missed on the schematic: 51.086 deg (at least 60) at ff_hot_low_supply |
| `wake` | trim_code=33, cal_error_mv=0.10029, search_step_mv=0.5039, rounding_mv=0.060242, search_error_mv=0, wake_time_us=13.001, ready_margin_us=3.143, close_error_mv=0.07676, tran_error_mv=0.04238 | cal_error, met on the schematic: 0.100287 mV (at most 0.6) at ff_hot_low_supply; cal_error_tight, met on the schematic: 0.100287 mV (at most 0.3) at ff_hot_low_supply; wake_time, met on the schematic: 13.0007 us (at most 15) at ff_hot_low_supply; ready_margin, met on the schematic: 3.143 us (at least 0) at ff_hot_low_supply; cal_error_noiseless, met on the schematic: 0.100287 mV (at most 0.42) at ff_hot_low_supply; close_error, met on the schematic: 0.07676 mV (at most 10) at ff_hot_low_supply |

## ss_rc_low

| Bench | Printed | Rows |
|---|---|---|
| `startup` | idd_pd=-9.5611e-11, settle_us=0.35844, startup_branch_na=0.0001107, bias_error_pct=0.0068489, ib_amp_na=1284.2, vcas_v=1.0434, vcas_settle_us=0.49841, idd_powerdown_na=0.095612 | startup, met on the schematic: 0.358439 us (at most 5) at ss_rc_low; startup_branch, met on the schematic: 0.000110698 nA (at most 10) at ss_rc_low |
| `dac_wake` | final=1.7293e-07, full_scale_na=172.93, dac_wake_us=0.93794 | dac_wake, met on the schematic: 0.937936 us (at most 1) at ss_rc_low |
| `comparator` | decision=2.9708e-05..1.62, supply_level=1.62, flip_error_mv=0.028691 | comparator_flip, met on the schematic: 0.0286906 mV (at most 0.05) at ss_rc_low |
| `gain` | gain8=7.9931, gain_error_pct=0.090334 | gain_accuracy, met on the schematic: 0.090334 % (at most 3) at ss_rc_low |
| `loop` | phase_margin_deg=65.965, gain_margin_db=18.347 | phase_margin, met on the schematic: 65.965 deg (at least 55) at ss_rc_low; loop_gain_margin, met on the schematic: 18.347 dB (at least 10) at ss_rc_low |
| `dac_loop` | dac_loop_margin_deg=75.228 | dac_loop_margin, met on the schematic: 75.228 deg (at least 60) at ss_rc_low |
| `vcas_loop` | vcas_margin_deg=73.932 | vcas_margin, met on the schematic: 73.932 deg (at least 60) at ss_rc_low |
| `hold_loop` | hold_margin_deg=56.847 | hold_margin, missed on the schematic: 56.847 deg (at least 60) at ss_rc_low |
| `wake` | trim_code=33, cal_error_mv=0.25905, search_step_mv=0.5215, rounding_mv=0.23679, search_error_mv=0, wake_time_us=13.001, ready_margin_us=2.6038, close_error_mv=0.0195, tran_error_mv=0.24765 | cal_error, met on the schematic: 0.25905 mV (at most 0.6) at ss_rc_low; cal_error_tight, met on the schematic: 0.25905 mV (at most 0.3) at ss_rc_low; wake_time, met on the schematic: 13.0007 us (at most 15) at ss_rc_low; ready_margin, met on the schematic: 2.6038 us (at least 0) at ss_rc_low; cal_error_noiseless, met on the schematic: 0.25905 mV (at most 0.42) at ss_rc_low; close_error, met on the schematic: 0.0195 mV (at most 10) at ss_rc_low |

## ff_rc_high

| Bench | Printed | Rows |
|---|---|---|
| `startup` | idd_pd=-3.264e-09, settle_us=0.51076, startup_branch_na=0.00054732, bias_error_pct=0.012988, ib_amp_na=885.47, vcas_v=1.0258, vcas_settle_us=0.46076, idd_powerdown_na=3.264 | startup, met on the schematic: 0.510761 us (at most 5) at ff_rc_high; startup_branch, met on the schematic: 0.000547315 nA (at most 10) at ff_rc_high |
| `dac_wake` | final=1.2206e-07, full_scale_na=122.06, dac_wake_us=1.0552 | dac_wake, missed on the schematic: 1.05522 us (at most 1) at ff_rc_high |
| `comparator` | decision=0.0013029..1.98, supply_level=1.98, flip_error_mv=0.037257 | comparator_flip, met on the schematic: 0.0372572 mV (at most 0.05) at ff_rc_high |
| `gain` | gain8=7.9885, gain_error_pct=0.14995 | gain_accuracy, met on the schematic: 0.149952 % (at most 3) at ff_rc_high |
| `loop` | phase_margin_deg=63.39, gain_margin_db=16.894 | phase_margin, met on the schematic: 63.39 deg (at least 55) at ff_rc_high; loop_gain_margin, met on the schematic: 16.894 dB (at least 10) at ff_rc_high |
| `dac_loop` | dac_loop_margin_deg=72.795 | dac_loop_margin, met on the schematic: 72.795 deg (at least 60) at ff_rc_high |
| `vcas_loop` | vcas_margin_deg=80.752 | vcas_margin, met on the schematic: 80.752 deg (at least 60) at ff_rc_high |
| `hold_loop` | hold_margin_deg=58.074 | hold_margin, missed on the schematic: 58.074 deg (at least 60) at ff_rc_high |
| `wake` | trim_code=33, cal_error_mv=0.20801, search_step_mv=0.51034, rounding_mv=0.18312, search_error_mv=0, wake_time_us=13.001, ready_margin_us=3.631, close_error_mv=0.32432, tran_error_mv=0.24302 | cal_error, met on the schematic: 0.208006 mV (at most 0.6) at ff_rc_high; cal_error_tight, met on the schematic: 0.208006 mV (at most 0.3) at ff_rc_high; wake_time, met on the schematic: 13.0007 us (at most 15) at ff_rc_high; ready_margin, met on the schematic: 3.631 us (at least 0) at ff_rc_high; cal_error_noiseless, met on the schematic: 0.208006 mV (at most 0.42) at ff_rc_high; close_error, met on the schematic: 0.32432 mV (at most 10) at ff_rc_high |
