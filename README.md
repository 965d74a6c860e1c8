# Bedrock current VGA

Bedrock is a self-calibrating current-mode variable-gain amplifier for the optical channel of a
smoke and proximity sensor, on SKY130. It holds a photodiode's anode at the 0.3 V reference and
sinks 1, 2, 4 or 8 times the photocurrent from the ADC's input. After power-down it starts its bias,
trims its own amplifier offset with a 6-bit successive-approximation search, closes its loop and
raises `ready`.

The core is an active-input current mirror. A PMOS-input two-stage Miller amplifier compares the
input node with the reference and drives the common gate of the input device M1 and of a cascoded
array of eight units, so the input resistance is 1/gm1 divided by the loop gain. The units'
cascode gate comes from a replica unit whose bottom drain a servo holds at the reference, so every
unit copies M1 at every current. During calibration the amplifier's inputs are both put on the
reference, its Miller capacitor serves a small hold amplifier that keeps the input node at the
reference through the array's gate, and the first stage runs open loop as its own comparator. A
SystemVerilog controller at 2 MHz sets the trim through a current DAC in the first-stage load and
holds it until the next power-down.

```
  vpdc               vdd                                    vdd               vterm
   |                  |                                      |                  |
 [Ipd | 5 pF |     pedestal                            cancel, (1 - k)     5 kOhm res_high_po
  1 MOhm]           I_ped                              x gain x I_ped           |
   |                  |                                      |                  |
   in --+-------------+                                     out ---------------+-- 2 pF
        +-- S_sense --(+)                                    |
        |             amp: pair, load, second stage --+-- gate
  ref --+-- S_ref ----(+) (calibration)               |   +-------+--------+
  ref --+-------------(-)   Cc-Rz from node 1 to gate-+   | cascodes       |<- cas0..3 <- cascode_bias
        |                   trimp/trimn <- trim_dac       | units 1,1,2,4  |   (replica servo on ref)
        +-- large-error path: window on in - ref -> node 1 (run)  (gate)   |
        +-- hold amp, S_hold -- gate (calibration)        +-------+--------+
        M1 (gate)           comparator: replica stage,             vss
        vss                 auto-zeroed buffer; bias sense -> release hand-over
  bias (constant gm, start-up) -> amp, trim_dac, cascode_bias, pedestal
  vga_ctrl (SystemVerilog in d_cosim, 2 MHz): pd synchroniser, wait, SAR, park, settle, gain filter, ready
```

## Pins

| Pin | Level | Meaning |
|---|---|---|
| `in` | 0.3 V | photodiode anode, held at `ref` |
| `out` | 0.5 to 1.2 V | output current sink to the ADC |
| `ref` | 0.3 V | input-node reference, from the system |
| `pd` | digital | 1 powers down and resets the controller, asynchronous |
| `gain1 gain0` | digital | 00, 01, 10, 11 give gains 1, 2, 4, 8; synchronised, a change taken after two equal reads |
| `clk` | 2 MHz | controller clock |
| `ready` | digital | calibrated and settled |
| `vdd vss` | 1.62 to 1.98 V | supply |

You must hold `pd` high until the supply is valid, then release it to start a calibration. The
controller has no power-on reset of its own, so a supply that rises with `pd` low leaves it in an
unknown state until the next `pd` pulse.

## Blocks

| Block | File | Contents |
|---|---|---|
| `bias` | `spice/bias.spice` | constant-gm core with wide-swing cascode mirrors and start-up; 4 uA to the amplifier, 1 uA to the DAC and the cascode bias, 2 uA to the pedestal |
| `amp` | `spice/amp.spice` | input pair with slew boost, mirror load, 80 uA second stage, Cc and Rz, large-error path on node 1, switches, hold amplifier with S_hold, replica stage, auto-zeroed comparator, bias sense for the release |
| `trim_dac` | `spice/trim_dac.spice` | 6-bit current trim: units at 32 times the step with dividers, unit line driven inside a reference loop on `ref` across 510 kOhm, unary top bits, rounding cell |
| `cascode_bias` | `spice/cascode_bias.spice` | replica unit and cascode on `gate`, servo holding its bottom drain at `ref`, four segment switches |
| `mirror` | `spice/mirror.spice`, `layout/mirror.py` | M1 and eight units with their cascodes, drawn in common centroid |
| `pedestal` | `spice/pedestal.spice` | degenerated, wide-swing cascoded PMOS cells: a pedestal of 13/12 of a cell into `in`, one cancel cell a gain unit into `out`, switched on its cascode gate with the segments |
| `vga_core` | `spice/vga_core.spice` | all analog blocks |
| `vga` | `spice/vga.spice` | `vga_core` and the controller through d_cosim |
| `vga_ctrl` | `rtl/vga_ctrl.sv` | reset synchroniser, wait, SAR with rounding, park cycle, settle count, gain decode |

Every block is a SPICE subcircuit on nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, with
junction areas on every device. All are hand-written except `spice/trim_dac.spice`, which
`spice/trim_dac.py` types out (a test checks that they agree). The schematics carry estimated
wire loads on long nets, except `mirror`, which is drawn: every row simulates its extracted
netlist (capacitance only).

## Wake-up

`cal` is high from the controller's reset, so the hold amplifier brings `in` to `ref` while the
synchroniser and the wait run. Each bit of the search takes two cycles, the comparator reset in
the first half cycle. A park cycle resets node 1 once more, `cal` falls, and `ready` rises eight
cycles later.

When `pd` falls, M1 stays diode-connected, the second-stage load stays off, and `hold1` and Cc's
top plate stay parked on `vpark` until a sense on the amplifier's bias line fires (three units of
the line against a long load, delayed by its node's capacitance). On that edge the diode switch
opens, the load and the hold amplifier start together, and `hold1` is released, so the hold stage
starts at its load current and `in` steps from VGS1 to `ref`. The sense fires 0.8 to 1.8 us after
`pd` falls, within the synchroniser and the wait.

| Release, `benches/release.sp` | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| `in` highest in 15 us, V (at most 0.9) | 0.723 | 0.816 | 0.695 | 0.733 | 0.661 |
| `in` lowest in 15 us, V (at least 0.1) | 0.172 | 0.192 | 0.137 | 0.215 | 0.151 |
| Sense fires after `pd` falls, us | 1.21 | 1.79 | 1.06 | 1.39 | 0.79 |

The figures are the worse of 80 uA at gain 1 and 1 uA at gain 8, with the photodiode's junction,
from `signoff sim` on the schematic.

In the dark at gain 8 the wake is held with the specification's photodiode (`benches/dark.sp`)
and with a 1 GOhm photodiode with its junction (`benches/dark_junction.sp`), the output band
being gain x 10 nA. Both meet their rows at every corner on the schematic: wake 13.0 to 13.5 us,
error 0.045 to 0.31 mV. With the gigaohm photodiode and no input pedestal, M1 carries almost
nothing, so the output is near zero and `in` still sits about 0.1 V below `ref` at 20 us at tt,
ss_cold and ff_cold, which the output band cannot show.

| Phase | Cycles at 2 MHz | Time |
|---|---|---|
| Reset synchroniser after `pd` falls | 2 | 1.0 us |
| Wait for bias, DAC and hold loop | 4 | 2.0 us |
| Search, two cycles a bit | 12 | 6.0 us |
| Park, then settle to `ready` | 1 + 8 | 4.5 us |
| Total | 27 | 13.5 us |

## Results

Every figure below comes from one `signoff run signoff/vga.toml` and one
`signoff run signoff/mirror.toml`, made by `make test` in a clean clone; the reports are in
`build/signoff/vga/` and `build/signoff/mirror/`. Each row holds at tt, ss_cold, ss_hot, ff_cold
and ff_hot, and the mismatch rows over 20 fixed-seed samples at tt (10 at ff_hot for its own row).
Every block is its schematic except the mirror, whose extracted netlist (capacitance only) every
row of `vga` simulates; signoff's Status column says "on the schematic" for those rows because
the other blocks are schematics. The `mirror` configuration's row runs the extracted mirror alone.
Rows still open are listed in `signoff/pending`, with their attempts in `doc/attempts/`.

<!-- results: begin -->
Generated by `doc/results.py` from `make test (signoff run signoff/mirror.toml, signoff run signoff/vga.toml) in a clean clone at commit 'CI checks for Icarus, Yosys and OpenROAD'`.

| Figure | Worst | Where | Spread | Limit | Status | Configuration |
|---|---|---|---|---|---|---|
| Whole circuit at typical: wake, self-trim, worst gain error of settings 1, 2, 4 and 8 | 0.12858 % | tt |  | at most 3 | met on the schematic | vga |
| Whole circuit: wake, self-trim, worst gain error of settings 1, 2, 4 and 8 | 0.20026 % | ff_hot | 0.12444 to 0.20026 % | at most 3 | met on the schematic | vga |
| Input-node error after calibration | 0.24299 mV | ss_cold | 0.098258 to 0.24299 mV | at most 0.6 | met on the schematic | vga |
| Input-node error after calibration, mismatch run | 0.35611 mV | tt sample 2 | 0.02534 to 0.35611 mV | at most 0.6 | met on the schematic | vga |
| Input-node error after calibration (stretch) | 0.24299 mV | ss_cold | 0.098258 to 0.24299 mV | at most 0.3 | met on the schematic (stretch) | vga |
| Input-node error after calibration, mismatch run (stretch) | 0.35611 mV | tt sample 2 | 0.02534 to 0.35611 mV | at most 0.3 | missed on the schematic (stretch) | vga |
| Input-node error before trim, mismatch run (reported) | 2.9153 mV | tt sample 1 | 0.16796 to 2.9464 mV | no limit | measured on the schematic (stretch) | vga |
| Trim range, the smaller of its two sides | 15.438 mV | ff_cold | 15.438 to 16.284 mV | at least 15 | met on the schematic | vga |
| Power-down release to calibrated and settled within 1%, 1 uA at gain 8 | 13.501 us | tt | 13.001 to 13.501 us | at most 15 | met on the schematic | vga |
| Bias start-up: settled within 2% after power-down release and after a slow supply ramp | 0.51641 us | ss_cold | 0.21998 to 0.51641 us | at most 5 | met on the schematic | vga |
| Current gain error, worst of settings 1, 2, 4 and 8 | 0.18797 % | ff_hot | 0.11547 to 0.18797 % | at most 3 | met on the schematic | vga |
| Gain-8 sigma over mean, mismatch run (stretch) | 0.0096501 | tt, sigma/mean of 20 samples |  | at most 0.01 | met on the schematic (stretch) | vga |
| -3 dB bandwidth at gain 8, 10 uA input | 1.2766 MHz | ff_hot | 1.2766 to 2.4013 MHz | at least 1 | met on the schematic | vga |
| Output current at 80 uA, change from its 1.0 V value down to 0.5 V, worst gain setting | 0.11163 % | ss_cold |  | at most 1 | met on the schematic | vga |
| Loop phase margin, every gain, 1 uA to full scale | 55.641 deg | ss_cold | 55.641 to 69.131 deg | at least 55 | met on the schematic | vga |
| Supply current with no input, calibrated | 116.74 uA | tt |  | at most 160 | met on the schematic | vga |
| Supply current in power-down (reported) | 6.6254 nA | tt | 4.8648 to 185.01 nA | no limit | measured on the schematic (stretch) | vga |
| Real-number model against the transistors, gain at setting 8 | 0.04235 % | ss_cold | 0.02994 to 0.04235 % | at most 2 | met on the schematic | vga |
| Controller's self-checking bench around the model, failed checks | 0 | tt |  | at most 0 | met | vga |
| Icarus reset test, outputs unknown after reset | 0 | tt |  | at most 0 | met | vga |
| Controller after routing, worst setup slack of the slow and fast corners | 8.087 ns | tt |  | at least 0 | met | vga |
| Controller after routing, worst hold slack of the slow and fast corners | 0.1297 ns | tt |  | at least 0 | met | vga |
| Controller after routing, routing DRC violations | 0 | tt |  | at most 0 | met | vga |
| Ready rises after the output has settled within 1% | 3.4634 us | ff_hot | 3.4634 to 3.6892 us | at least 0 | met on the schematic | vga |
| Input-node error after calibration, noiseless share of the 0.6 mV budget | 0.24299 mV | ss_cold | 0.098258 to 0.24299 mV | at most 0.42 | met on the schematic | vga |
| Input-node error after calibration, noiseless share, mismatch run | 0.35611 mV | tt sample 2 | 0.02534 to 0.35611 mV | at most 0.42 | met on the schematic | vga |
| Input-node error when cal falls, the hold and main amplifiers' offset difference | 0.95285 mV | ss_cold | 0.01972 to 0.95285 mV | at most 10 | met on the schematic | vga |
| Input-node error after calibration, noiseless share, mismatch run at ff_hot | 0.22976 mV | ff_hot sample 5 | 0.06736 to 0.22976 mV | at most 0.42 | met on the schematic | vga |
| Loop gain margin, every gain, 1 uA to full scale | 13.351 dB | ss_cold | 13.351 to 20.698 dB | at least 10 | met on the schematic | vga |
| Comparator flip point against the closed-loop null | 0.046468 mV | ss_hot | 0.028772 to 0.046468 mV | at most 0.05 | met on the schematic | vga |
| Start-up branch current after start-up, at most 1% of the 1 uA bias | 0.045129 nA | ff_hot | 3.6314e-07 to 0.045129 nA | at most 10 | met on the schematic | vga |
| Settling within 1% after 10% to 100% and 0 to 100% light steps, gains 1 and 8 | 2.7482 us | ss_hot | 1.1713 to 2.7482 us | at most 3 | met on the schematic | vga |
| Settling after light steps, mismatch run, since the slew boost is a threshold circuit | 2.1713 us | tt sample 10 | 1.0387 to 2.1713 us | at most 3 | met on the schematic | vga |
| Settling within 1% after a light step from none to 10% of full scale at gain 8 | 5 us | tt | 1.8544 to 5 us | at most 3 | missed on the schematic | vga |
| Supply ramp over 10 us with pd high, then release to calibrated and settled within 1%, 1 uA at gain 8 | 13.501 us | tt | 13.001 to 13.501 us | at most 15 | met on the schematic | vga |
| Input-node error after calibration that follows a supply ramp with pd high | 0.24299 mV | ss_cold | 0.098258 to 0.24299 mV | at most 0.6 | met on the schematic | vga |
| Power-down release to calibrated and settled within 1%, 1 uA at gain 8, mismatch run | 13.501 us | tt sample 1 | 13.001 to 13.501 us | at most 15 | met on the schematic | vga |
| Ready rises after the output has settled within 1%, mismatch run | 1.3396 us | tt sample 11 | 1.3396 to 3.7838 us | at least 0 | met on the schematic | vga |
| Comparator noise over 1/(2 x 750 ns), an estimate from .noise | 121.64 uV | ss_hot | 80.217 to 121.64 uV | at most 60 | missed on the schematic | vga |
| Trim DAC full-scale output within 1% of its final value after a long power-down | 1.2741 us | ss_hot | 0.7405 to 1.2741 us | at most 1 | missed on the schematic | vga |
| Phase margin of the trim DAC's reference loop | 63.926 deg | ff_cold | 63.926 to 81.669 deg | at least 60 | met on the schematic | vga |
| Phase margin of the cascode gate servo, gains 1 and 8, no input to full scale | 73.517 deg | ff_hot | 73.517 to 82.678 deg | at least 60 | met on the schematic | vga |
| Phase margin of the hold amplifier's loop in calibration, no input to full scale | 44.872 deg | ss_cold | 44.872 to 60.001 deg | at least 60 | missed on the schematic | vga |
| Current gain error of the drawn mirror alone, worst of settings 1, 2, 4 and 8 | 0.022409 % | ff_hot | 0.0067863 to 0.022409 % | at most 3 | met | mirror |
<!-- results: end -->

No bench's operating point in the run above falls back to a transient one, at any corner or in
the mismatch runs; the causes found on the way are in `doc/attempts/operating_point.md`. The
quiescent current does not include the controller, which runs in d_cosim and draws nothing from
`vdd` there; the `flow` bench's power report of the routed controller at tt gives 5.6 uW at 2 MHz
(about 3.1 uA from 1.8 V), beside the core's 116.7 uA. The comparator noise is an estimate from `.noise`, since ngspice's devices are
silent in transient runs.

## Input pedestal

The mirror can only sink current, so with no light and a photodiode of gigaohms M1 would carry
almost nothing and the loop would lose its gain. The `pedestal` block feeds a constant I_ped of
about 2.3 uA into `in` at tt, so M1 never runs below it, and a PMOS cancel array at `out` takes
back (1 - k) times the gain times I_ped, with k = 1/13. The dark output is then a small sink, about
gain x I_ped / 13, and the gain, taken as a slope, is unchanged.

Every current comes from one cell: a 29 kOhm res_high_po, a degenerated PMOS of 12 fingers of
1 by 4 um and a wide-swing cascode. The reference cell carries two bias units from `ib_ped`; its
cascode's drain drives the mains' gates and a 72 kOhm Rb below it sets the cascode gate line. The
pedestal is the same cell with 13 fingers and 12/13 of the degeneration, and the cancel has one cell
a gain unit, switched on its cascode gate with `s0` to `s3` (1, 1, 2 and 4 cells). In power-down the
mains' gate is pulled to `vdd` and nothing flows.

The block adds one small cascode drain, about 3 fF, on `in` and nothing on `gate` or node 1. The
loop's phase margin at ss_cold moves from 55.64 to 55.45 deg only because M1 carries I_ped more at
full scale, and the quiescent current at tt rises from 116.7 to 138.4 uA at gain 8.

The figures below come from `signoff sim signoff/vga.toml BENCH` at each corner, on the schematic
(the mirror extracted in the benches that hold it).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|
| I_ped, uA | 2.27 | 1.73 | 2.50 | 2.20 | 3.15 | `pedestal` |
| k, % | 7.60 | 7.66 | 7.75 | 7.60 | 7.59 | `pedestal` |
| Headroom the cancel needs to stay within 1%, V | 0.28 | 0.24 | 0.33 | 0.25 | 0.35 | `pedestal` |
| Dark output at gain 8, worst photodiode, uA | 1.37 | 1.06 | 3.94 | 1.32 | 4.30 | `dark_op` |
| Input noise at 100 kHz, gain 8, 1 uA, pA/sqrt(Hz) | 2.52 | 2.32 | 2.67 | 2.46 | 2.76 | `noise` |

At the slow corners 1.62 V and `out` at 1.2 V leave the cancel 0.42 V. The `dark_op` bench solves the
operating point at gain 8 with code 32 and no light for two photodiodes: one of 5 pF with its
junction and a 1 GOhm shunt, and the specification's. The gigaohm one gives the lower output.
Over 20 mismatch samples at tt the dark output runs from 0.89 to 1.99 uA (sigma 0.31 uA), a sink in
every sample. The input noise is an estimate from `.noise`; it takes the 5 kOhm load's own noise
out. The same bench with the pedestal taken out, run by hand at tt, gives 1.91 pA/sqrt(Hz), so the
pedestal, with M1 and the units carrying I_ped more, adds about 1.6 pA/sqrt(Hz) in quadrature. The dark output grows when hot
because the junction's dark current, times the gain, adds to it.

The specification's rows were solved again with the pedestal in, each with `signoff sim` at the
corners named; the next full sign-off run replaces the results table above.

| Row | Figure with the pedestal | Before | Limit |
|---|---|---|---|
| `phase_margin` | 55.45 deg at ss_cold, 62.5 to 72.1 deg at the other corners | 55.64 deg at ss_cold | at least 55 |
| `gain_accuracy` | 0.20% at ff_hot, 0.13 to 0.18% elsewhere | 0.19% at ff_hot | at most 3% |
| `bandwidth` | 1.58 MHz at ss_hot, 1.63 at ff_hot, 1.91 to 2.76 elsewhere | 1.28 MHz at ff_hot | at least 1 MHz |
| `compliance` | 0.14% at ss_cold | 0.11% | at most 1% |
| `quiescent` | 138.4 uA at tt, gain 8 | 116.7 uA | at most 160 uA |
| `wake_time` | 13.0 us at tt and ss_cold, 13.5 us at ff_hot | 13.5 us at tt | at most 15 us |

## Calibration error

The `wake` bench holds the code that the search found and solves three operating points in the same
run: 1 uA at gain 8, no input at gain 8, and full scale at gain 1. The worst is `cal_error_mv`.
It also solves the neighbouring codes, so the error splits into named parts.

| Part | Figure | Bench |
|---|---|---|
| Rounding: the nearest code's error, at most half a step | `wake.rounding_mv` | `wake` |
| Search: what the found code adds to the nearest one's error | `wake.search_error_mv` | `wake` |
| Trip point against the closed-loop null, with the reset switches' charge | `comparator.flip_error_mv` | `comparator` |
| Finite gain from 0.3 to 80 uA: the spread of the three levels | `wake` log | `wake` |
| Change when the loop closes | `wake.close_error_mv` | `wake` |

In the run above the search found the nearest code at every corner (`search_error_mv` 0), so the
error is the rounding share plus the spread of the three levels, which stays within 0.04 mV. Across
the 20 mismatch samples at tt the worst error is 0.36 mV. The largest part before this split was the amplifier's bias line:
clamped to `vdd` in power-down and slewed back on 1 uA, it settled 3 us after `pd` fell and
corrupted the first decisions, so the search kept a code two steps away at tt. It now takes 4 uA
into four diode units, and the controller waits four cycles before the first decision.

## Layout

`layout/mirror.py` draws M1 and the eight units in two rows in common centroid (row A reads u4 u2
u5 u0 M1 u1 u6 u3 u7, row B is row A turned by 180 degrees), each cascode above its unit's drain,
one end dummy a row end, a substrate tap ring and a tap strip above M1. `make layout` writes
`build/layout/mirror.gds`, and `make layout-image` draws `doc/mirror_layout.png`. The cell is
61 by 67 um. Signoff's checks of the drawn mirror (Magic and KLayout DRC, netgen LVS, extraction)
and its `mirror_gain` row are in `signoff/mirror.toml`; a planted slip (one unit's cascode gate on
the wrong segment line) must fail its LVS.

![mirror layout](doc/mirror_layout.png)

## Planted faults

Each planted fault is a patch that signoff applies to a copy of the project; its first lines say
that it is a deliberate test bug. The run must show each one caught.

| Slip | Patch | Caught by |
|---|---|---|
| The bias's start-up sense device drawn at half width, so the start-up branch stays on | `tests/faults/startup_sense_half_width.patch` | row `startup_branch` (`signoff/vga.toml`) |
| One unit's cascode gate wired to the wrong segment line in the drawn mirror | `tests/faults/mirror_cascode_segment.patch` | `lvs` (`signoff/mirror.toml`) |
| The amplifier's Rz drawn at a tenth of its length, which also moves the model's mid-band gain and pole | `tests/faults/amp_rz_tenth_length.patch` | row `bandwidth` (`signoff/vga.toml`) |
| The controller leaves the rounding cell on when `cal` falls | `tests/faults/ctrl_rounding_held.patch` | row `logic_bench` (`signoff/vga.toml`) |
| The hold second stage enabled from `cal` and `pd` alone, before its load has current | `tests/faults/release_sequencing_undone.patch` | row `release_in_max` at ss_cold (`signoff/vga.toml`) |
| The controller decodes the gain pins after a third synchroniser stage, with no equal-read filter | `tests/faults/ctrl_gain_unfiltered.patch` | row `logic_bench` (`signoff/vga.toml`) |

## Using it

You need the tools of this machine's kind: ngspice 45 with d_cosim, Verilator, Icarus Verilog 13,
OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3 with pytest (and matplotlib for the
datasheet's curves), the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run whose
last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is
on the pending list.

| Command | What it does |
|---|---|
| `make` | builds the controller's cosimulation library and runs the whole circuit at typical, printing the wake-up and gain figures |
| `make test` | the project's own tests, then `signoff run` on every configuration in `signoff/` |
| `make sim BENCH=wake CORNER=ss_hot` | one bench at one corner |
| `make layout` | draws the mirror into `build/layout/` |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI; the record is `doc/crossings.md` |
| `make logic` | the controller's self-checking bench around the model and the reset test, in Icarus |
| `make model-records` | the model's long records: trim transfer, gain over four decades, wake-up over 20 offsets (`doc/model.md`) |
| `make curves` | the datasheet's curves from the last sign-off run into `doc/curves/` |

The test command of the project is `make test`; CI runs it through `.ci/run`.

## Files

| Folder | Contents |
|---|---|
| `spice/` | the circuit, one block a file, and the DAC's netlist writer |
| `rtl/` | the controller and its cosimulation wrapper |
| `model/` | the real-number SystemVerilog model, its block decks and its testbenches |
| `layout/` | the mirror's drawing script and its picture script |
| `benches/` | ngspice benches, `measure.py` (loop margins, settling, wake-up figures), `margins.py` (inner loops by Tian's method), `model.py` (block parameters, the model and the transistors at gain 8), and the controller's Icarus benches in `logic/` with `logic.py` and `reset.py` |
| `signoff/` | the sign-off configurations, the specification's locked limits, the crossings configuration and the pending list |
| `tests/` | tests of the scripts, the controller in d_cosim and the trim DAC; inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the datasheet and its curves script, the model's notes, the design review table, the failure log, the attempt records, the crossings record, the README's results script and the layout picture |
