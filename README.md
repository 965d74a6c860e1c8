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
| `ready` | digital | calibrated and settled after a wake; stays high through a gain change |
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
top plate stay parked on `vpark` until a sense on the amplifier's bias line fires. The sense is
three units of the line against a long load, delayed by a 1 pF MIM so that Cc has taken its charge
first. On its edge the diode switch opens, the load and the hold amplifier start together and
`hold1` is released, so the hold stage starts at its load current and `in` steps from VGS1 to
`ref`. The sense fires 0.8 to 1.8 us after `pd` falls, within the synchroniser and the wait.

The `release` bench wakes the circuit from a long power-down with 80 uA at gain 1 and with 1 uA at
gain 8, the photodiode with its junction, and reads `in` over the first 15 us. The `dark` and
`dark_junction` benches wake it with no light at gain 8, with the specification's photodiode and
with a 1 GOhm photodiode with its junction. Their settling band is gain x 10 nA about the static
dark output. The figures come from the run named under Results.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| `in` highest after release, V | 0.723 | 0.816 | 0.695 | 0.734 | 0.663 | at most 0.9 |
| `in` lowest after release, V | 0.181 | 0.202 | 0.148 | 0.224 | 0.160 | at least 0.1 |
| Dark wake, worse photodiode, us | 13.00 | 13.00 | 13.00 | 13.00 | 13.50 | at most 15 |
| `ready` after the dark output settles, worse photodiode, us | 3.20 | 3.23 | 3.16 | 3.20 | 3.01 | at least 0 |
| Input error after a dark wake, worse photodiode, mV | 0.207 | 0.212 | 0.064 | 0.204 | 0.109 | at most 0.6 |

Each photodiode has a deck of its own, because a second transient in one ngspice run with the
controller in d_cosim kept a code two steps off (`doc/attempts/dark_error.md`).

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
Generated by `doc/results.py` from `make test (signoff run signoff/mirror.toml, signoff run signoff/vga.toml) in a clean clone at commit 'Trim DAC: line diode back to w=16 for the reference loop's margin; records; datasheet and README on the gain pins', which ended in SIGNOFF FAIL on model_agreement at ss_cold`.

| Figure | Worst | Where | Spread | Limit | Status | Configuration |
|---|---|---|---|---|---|---|
| Whole circuit at typical: wake, self-trim, worst gain error of settings 1, 2, 4 and 8 | 0.13722 % | tt |  | at most 3 | met on the schematic | vga |
| Whole circuit: wake, self-trim, worst gain error of settings 1, 2, 4 and 8 | 0.21276 % | ff_hot | 0.13722 to 0.21276 % | at most 3 | met on the schematic | vga |
| Input-node error after calibration | 0.22836 mV | ss_cold | 0.093361 to 0.22836 mV | at most 0.6 | met on the schematic | vga |
| Input-node error after calibration, mismatch run | 0.26156 mV | tt sample 14 | 0.018846 to 0.26156 mV | at most 0.6 | met on the schematic | vga |
| Input-node error after calibration (stretch) | 0.22836 mV | ss_cold | 0.093361 to 0.22836 mV | at most 0.3 | met on the schematic (stretch) | vga |
| Input-node error after calibration, mismatch run (stretch) | 0.26156 mV | tt sample 14 | 0.018846 to 0.26156 mV | at most 0.3 | met on the schematic (stretch) | vga |
| Input-node error before trim, mismatch run (reported) | 2.0421 mV | tt sample 1 | 0.30023 to 5.5811 mV | no limit | measured on the schematic (stretch) | vga |
| Trim range, the smaller of its two sides | 15.202 mV | ff_cold | 15.202 to 16.015 mV | at least 15 | met on the schematic | vga |
| Power-down release to calibrated and settled within 1%, 1 uA at gain 8 | 13.501 us | ff_hot | 13.001 to 13.501 us | at most 15 | met on the schematic | vga |
| Bias start-up: settled within 2% after power-down release and after a slow supply ramp | 0.44833 us | ss_cold | 0.21372 to 0.44833 us | at most 5 | met on the schematic | vga |
| Current gain error, worst of settings 1, 2, 4 and 8 | 0.20006 % | ff_hot | 0.12957 to 0.20006 % | at most 3 | met on the schematic | vga |
| Gain-8 sigma over mean, mismatch run (stretch) | 0.009694 | tt, sigma/mean of 20 samples |  | at most 0.01 | met on the schematic (stretch) | vga |
| -3 dB bandwidth at gain 8, 10 uA input | 1.565 MHz | ss_hot | 1.565 to 2.7533 MHz | at least 1 | met on the schematic | vga |
| Output current at 80 uA, change from its 1.0 V value down to 0.5 V, worst gain setting | 0.13816 % | ss_cold |  | at most 1 | met on the schematic | vga |
| Loop phase margin, every gain, 1 uA to full scale | 55.151 deg | ss_cold | 55.151 to 71.978 deg | at least 55 | met on the schematic | vga |
| Supply current with no input, calibrated | 159.23 uA | tt |  | at most 160 | met on the schematic | vga |
| Supply current in power-down (reported) | 4.3709 nA | tt | 1.3915 to 185.24 nA | no limit | measured on the schematic (stretch) | vga |
| Real-number model against the transistors, gain at setting 8 |  % |  |  | at most 2 | not measured | vga |
| Controller's self-checking bench around the model, failed checks | 0 | tt |  | at most 0 | met | vga |
| Icarus reset test, outputs unknown after reset | 0 | tt |  | at most 0 | met | vga |
| Controller after routing, worst setup slack of the slow and fast corners | 8.7764 ns | tt |  | at least 0 | met | vga |
| Controller after routing, worst hold slack of the slow and fast corners | 0.0833 ns | tt |  | at least 0 | met | vga |
| Controller after routing, routing DRC violations | 0 | tt |  | at most 0 | met | vga |
| Ready rises after the output has settled within 1% | 3.1335 us | ff_hot | 3.1335 to 3.288 us | at least 0 | met on the schematic | vga |
| Input-node error after calibration, noiseless share of the 0.6 mV budget | 0.22836 mV | ss_cold | 0.093361 to 0.22836 mV | at most 0.42 | met on the schematic | vga |
| Input-node error after calibration, noiseless share, mismatch run | 0.26156 mV | tt sample 14 | 0.018846 to 0.26156 mV | at most 0.42 | met on the schematic | vga |
| Input-node error when cal falls, the hold and main amplifiers' offset difference | 1.9041 mV | ss_cold | 0.05105 to 1.9041 mV | at most 10 | met on the schematic | vga |
| Input-node error after calibration, noiseless share, mismatch run at ff_hot | 0.21349 mV | ff_hot sample 1 | 0.019037 to 0.21349 mV | at most 0.42 | met on the schematic | vga |
| Loop gain margin, every gain, 1 uA to full scale | 13.122 dB | ss_cold | 13.122 to 20.225 dB | at least 10 | met on the schematic | vga |
| Comparator flip point against the closed-loop null | 0.042313 mV | ff_cold | 0.0050319 to 0.042313 mV | at most 0.05 | met on the schematic | vga |
| Start-up branch current after start-up, at most 1% of the 1 uA bias | 0.044824 nA | ff_hot | 3.6102e-07 to 0.044824 nA | at most 10 | met on the schematic | vga |
| Settling within 1% after 10% to 100% and 0 to 100% light steps, gains 1 and 8 | 2.1899 us | ss_hot | 1.2131 to 2.1899 us | at most 3 | met on the schematic | vga |
| Settling after light steps, mismatch run, since the slew boost is a threshold circuit | 2.0768 us | tt sample 18 | 0.8182 to 2.0768 us | at most 3 | met on the schematic | vga |
| Settling within 1% after a light step from none to 10% of full scale at gain 8 | 3.2613 us | tt | 0.9593 to 3.2613 us | at most 3 | missed on the schematic | vga |
| Input node's highest level over light steps, photodiode with its junction | 0.73923 V | ss_cold | 0.49827 to 0.73923 V | at most 0.55 | missed on the schematic | vga |
| Input node's lowest level over light steps, M1 kept in saturation | 0.10512 V | ss_hot | 0.10512 to 0.14245 V | at least 0.1 | met on the schematic | vga |
| Output peak beyond its final value, share of the step, worst of all rises and falls | 82.139 % | ss_cold | 42.989 to 82.139 % | at most 20 | missed on the schematic | vga |
| Input node's highest level over light steps, mismatch run | 0.63783 V | tt sample 2 | 0.47623 to 0.63783 V | at most 0.55 | missed on the schematic | vga |
| Input node's lowest level over light steps, mismatch run | 0.06327 V | tt sample 2 | 0.06327 to 0.15619 V | at least 0.1 | missed on the schematic | vga |
| Output peak beyond its final value after light steps, mismatch run | 76.885 % | tt sample 4 | 38.993 to 76.885 % | at most 20 | missed on the schematic | vga |
| Output charge of each 10 us period against gain x pulse charge, 5 uA at gain 8, 40 and 80 uA at gain 1 | 3.2273 % | ss_hot | 1.0591 to 3.2273 % | at most 1 | missed on the schematic | vga |
| Input node's highest level over light pulses after wake-up | 0.76445 V | ss_cold | 0.49808 to 0.76445 V | at most 0.55 | missed on the schematic | vga |
| Input node's lowest level over light pulses after wake-up | 0.11748 V | ss_hot | 0.11748 to 0.15868 V | at least 0.1 | met on the schematic | vga |
| Supply ramp over 10 us with pd high, then release to calibrated and settled within 1%, 1 uA at gain 8 | 13.501 us | ff_hot | 13.001 to 13.501 us | at most 15 | met on the schematic | vga |
| Input-node error after calibration that follows a supply ramp with pd high | 0.22836 mV | ss_cold | 0.093361 to 0.22836 mV | at most 0.6 | met on the schematic | vga |
| Power-down release to calibrated and settled within 1%, 1 uA at gain 8, mismatch run | 13.501 us | tt sample 2 | 13.001 to 13.501 us | at most 15 | met on the schematic | vga |
| Ready rises after the output has settled within 1%, mismatch run | 2.6664 us | tt sample 6 | 2.6664 to 3.6386 us | at least 0 | met on the schematic | vga |
| Comparator noise over 1/(2 x 750 ns), an estimate from .noise | 121.47 uV | ss_hot | 80.102 to 121.47 uV | at most 60 | missed on the schematic | vga |
| Trim DAC full-scale output within 1% of its final value after a long power-down | 2.7028 us | ss_cold | 1.1439 to 2.7028 us | at most 1 | missed on the schematic | vga |
| Input node after power-down release, highest in 15 us, 80 uA at gain 1 and 1 uA at gain 8 | 0.81615 V | ss_cold | 0.66301 to 0.81615 V | at most 0.9 | met on the schematic | vga |
| Input node after power-down release, lowest in 15 us, 80 uA at gain 1 and 1 uA at gain 8 | 0.14776 V | ss_hot | 0.14776 to 0.22448 V | at least 0.1 | met on the schematic | vga |
| Power-down release to calibrated and settled within gain x 10 nA, no light at gain 8, the specification's photodiode | 13.501 us | ff_hot | 13.001 to 13.501 us | at most 15 | met on the schematic | vga |
| Ready rises after the dark output has settled within gain x 10 nA, the specification's photodiode | 3.0095 us | ff_hot | 3.0095 to 3.2266 us | at least 0 | met on the schematic | vga |
| Input-node error after calibration with no light at gain 8, the specification's photodiode | 0.21203 mV | ss_cold | 0.062849 to 0.21203 mV | at most 0.6 | met on the schematic | vga |
| Output with no light at gain 8 after calibration, sink positive, the specification's photodiode | 3.4468 uA | ss_cold | 3.4468 to 4.2895 uA | at least 0 | met on the schematic | vga |
| Power-down release to calibrated and settled within gain x 10 nA, no light at gain 8, photodiode with its junction and 1 GOhm | 13.501 us | ff_hot | 13.001 to 13.501 us | at most 15 | met on the schematic | vga |
| Ready rises after the dark output has settled within gain x 10 nA, photodiode with its junction and 1 GOhm | 3.0157 us | ff_hot | 3.0157 to 3.2986 us | at least 0 | met on the schematic | vga |
| Input-node error after calibration with no light at gain 8, photodiode with its junction and 1 GOhm | 0.21148 mV | ss_cold | 0.064239 to 0.21148 mV | at most 0.6 | met on the schematic | vga |
| Output with no light at gain 8 after calibration, sink positive, photodiode with its junction and 1 GOhm | 1.0534 uA | ss_cold | 1.0534 to 8.453 uA | at least 0 | met on the schematic | vga |
| Input pedestal current, so the loop keeps its gain in the dark | 1.7309 uA | ss_cold | 1.7309 to 3.1491 uA | at least 1.3 | met on the schematic | vga |
| Share of the pedestal times the gain left uncancelled at out, at least | 7.5855 % | ff_hot | 7.5855 to 7.7484 % | at least 5 | met on the schematic | vga |
| Share of the pedestal times the gain left uncancelled at out, at most | 7.7484 % | ss_hot | 7.5855 to 7.7484 % | at most 10 | met on the schematic | vga |
| Dark output, mismatch run, a sink | 0.74276 uA | tt sample 2 | 0.74276 to 1.9366 uA | at least 0 | met on the schematic | vga |
| Input-referred current noise density at 100 kHz, gain 8, 1 uA, an estimate from .noise (reported) | 2.5236 pA/sqrt(Hz) | tt | 2.327 to 2.7607 pA/sqrt(Hz) | no limit | measured on the schematic (stretch) | vga |
| Phase margin of the trim DAC's reference loop | 71.208 deg | ff_hot | 71.208 to 81.255 deg | at least 60 | met on the schematic | vga |
| Phase margin of the cascode gate servo, gains 1 and 8, no input to full scale | 81.93 deg | ff_cold | 81.93 to 84.85 deg | at least 60 | met on the schematic | vga |
| Phase margin of the hold amplifier's loop in calibration, no input to full scale | 44.561 deg | ss_cold | 44.561 to 67.489 deg | at least 60 | missed on the schematic | vga |
| Current gain error of the drawn mirror alone, worst of settings 1, 2, 4 and 8 | 0.022409 % | ff_hot | 0.0067863 to 0.022409 % | at most 3 | met | mirror |
<!-- results: end -->

The run above ends in SIGNOFF FAIL: the `model` bench's amplifier deck fell back to a transient
operating point in calibration mode at ss_cold, which `benches/model.py` refuses, so
`model_agreement` has no figure there (0.043 to 0.069% at the other four corners). The trim DAC's
units of 1 by 10 um caused it. The units are now 0.7 by 7 um, and with them `signoff sim` shows
`model_agreement` met at the five corners, the calibration rows over 10 samples at ff_hot and 20 at
tt, `dac_loop_margin`, `trim_range`, `comparator_flip` and `quiescent` (157.7 uA); the rest of this
table is from the 1 by 10 um units. A clean-clone run of the 0.7 by 7 um units, at commit
'Documents: ready through a gain change; the mismatch calibration figure', ended in SIGNOFF OPEN
for `vga` (50 of 61 items, every miss on the pending list) and SIGNOFF PASS for `mirror`; the
tables and figures here are not yet taken from it.
No other bench's operating point falls back to a
transient one (their logs searched); the causes found before are in `doc/attempts/operating_point.md`. The quiescent row reads the analog core, 159.2 uA at tt and
gain 8 in that run (157.7 uA with the 0.7 by 7 um units), of which the pedestal, its cancel and its bias line take about 22 uA and the large-error
path about 16 uA. The controller runs in d_cosim and draws nothing from `vdd` there; the `flow`
bench's power report of the routed controller at tt gives 7.2 uW at 2 MHz (about 4.0 uA from
1.8 V). With it the IP draws about 162 uA at tt, above the specification's 160 uA, which the
pending list carries. The comparator noise and the input noise are estimates from `.noise`, since
ngspice's devices are silent in transient runs.

## Input pedestal

The mirror can only sink current, so with no light and a photodiode of gigaohms M1 would carry
almost nothing and the loop would lose its gain. The `pedestal` block feeds a constant I_ped into
`in`, so M1 never runs below it and the loop can pull `in` back up after an undershoot. A PMOS
cancel array at `out` takes back (1 - k) times the gain times I_ped, with k = 1/13 set by finger
count. The dark output is then a small sink of about gain x I_ped / 13, never a source, and the
gain, taken as a slope, is unchanged.

Every current comes from one cell: a 29 kOhm res_high_po, a degenerated PMOS of 12 fingers of
1 by 4 um and a wide-swing cascode. The reference cell carries two bias units from `ib_ped`; its
cascode's drain drives the mains' gates and a 72 kOhm Rb below it sets the cascode gate line. The
pedestal is the same cell with 13 fingers and 12/13 of the degeneration, and the cancel has one cell
a gain unit, switched on its cascode gate with `s0` to `s3` (1, 1, 2 and 4 cells). In power-down the
mains' gate is pulled to `vdd` and nothing flows. The block adds one small cascode drain, about
3 fF, on `in` and nothing on `gate` or node 1.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| I_ped, uA (`pedestal`) | 2.27 | 1.73 | 2.50 | 2.20 | 3.15 | at least 1.3 |
| k, % (`pedestal`) | 7.60 | 7.66 | 7.75 | 7.60 | 7.59 | 5 to 10 |
| Dark output at gain 8 after a wake, specification's photodiode, uA (`dark`) | 3.76 | 3.45 | 3.93 | 3.71 | 4.29 | at least 0 |
| Dark output at gain 8 after a wake, gigaohm photodiode, uA (`dark_junction`) | 1.37 | 1.05 | 8.09 | 1.32 | 8.45 | at least 0 |
| Input noise at 100 kHz, gain 8, 1 uA, pA/sqrt(Hz) (`noise`, an estimate) | 2.52 | 2.33 | 2.67 | 2.46 | 2.76 | reported |

The `dark_op` bench solves the dark output at gain 8 with the code forced, for both photodiodes;
over 20 mismatch samples at tt its lower one runs from 0.74 to 1.94 uA, a
sink in every sample. The dark output grows when hot because the junction's dark current, times
the gain, adds to it. The input noise is an estimate from `.noise` in run mode with the 5 kOhm
load's own noise taken out; with the pedestal taken out of the same bench, run once by hand at tt,
it reads 1.91 pA/sqrt(Hz), so the pedestal and the current it adds to M1 and the units contribute
about 1.6 pA/sqrt(Hz) in quadrature. With `vdd` at 1.62 V and `out` at 1.2 V the cancel has
0.42 V, and the `pedestal` bench shows it needs 0.24 to 0.35 V to stay within 1%.

## Large light steps

A light step moves `in` before the loop can answer, because `gate` follows only through Cc. A
large-error path in the amplifier, on in run only, senses `in` - `ref` with a window detector of
its own 12 uA tail. Past about 90 mV at tt, each side's current above two thirds of the tail is
pushed, twice over, into node 1: a sink when `in` is above `ref`, so `gate` rises, and a source
when it is below. The push fades to nothing at the threshold, so the path hands back to the loop
without a kick. An NMOS on `in` feeds the high side once `in` is a threshold voltage above
ground, where the PMOS pairs run out of headroom at 1.62 V. Nothing in run connects `in` to `gate`,
and the amplifier never senses its own output.

The `step` bench gives the photodiode its junction and reads `in` and the output over rises and
falls at gains 1 and 8; the `pulse` bench wakes the whole circuit and then sends four 2 us pulses
10 us apart from no light, 5 uA at gain 8 and 40 and 80 uA at gain 1.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| Settling within 1%, us | 1.44 | 1.24 | 2.19 | 1.21 | 1.24 | at most 3 |
| `in` highest over the steps, V | 0.528 | 0.739 | 0.525 | 0.502 | 0.498 | at most 0.55 |
| `in` lowest over the steps, V | 0.119 | 0.133 | 0.105 | 0.142 | 0.132 | at least 0.1 |
| Output overshoot, % of the step | 43.0 | 82.1 | 50.7 | 63.2 | 53.6 | at most 20 |
| Pulse charge error, worst pulse, % | 1.76 | 2.48 | 3.23 | 1.06 | 1.69 | at most 1 |
| `in` highest over the pulses, V | 0.545 | 0.764 | 0.541 | 0.515 | 0.498 | at most 0.55 |
| `in` lowest over the pulses, V | 0.131 | 0.159 | 0.117 | 0.149 | 0.130 | at least 0.1 |

The path keeps `in` far from the 2.6 V it reached before, but several of these rows are missed and
stay open in `signoff/pending` with their attempts in `doc/attempts/`. The overshoot comes from the
path's entry: its push lifts `gate` through Rz within about 20 ns, before Cc holds any of it. The
pulse charge error is a steady copy error of the 80 uA pulses while `in` stands above `ref`. At
ss_cold `in` still rises past 0.55 V on full-scale rises, where the detector's and the first
stage's PMOS pairs lose their headroom. The slew assist's charge into Cc is not bounded yet.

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
the 20 mismatch samples at tt the worst error is 0.26156 mV, at sample 14. The largest part before
this split was the amplifier's bias line: clamped to `vdd` in power-down and slewed back on 1 uA, it
settled 3 us after `pd` fell and corrupted the first decisions, so the search kept a code two steps
away at tt. It now takes 4 uA into four diode units, and the controller waits four cycles before the
first decision.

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

The test command of the project is `make test`; CI runs it through `.ci/run`. The clean-clone run
named above took 56 minutes on 8 cores, most of it the `vga` spec rows (2657 s) and faults (601 s).

## Files

| Folder | Contents |
|---|---|
| `spice/` | the circuit, one block a file, and the DAC's netlist writer |
| `rtl/` | the controller and its cosimulation wrapper |
| `model/` | the real-number SystemVerilog model, its block decks and its testbenches |
| `layout/` | the mirror's drawing script and its picture script |
| `benches/` | ngspice benches, the bench photodiode with its junction (`photodiode.spice`), `measure.py` (loop margins, settling, wake-up, peak and pulse-charge figures), `margins.py` (inner loops by Tian's method), `model.py` (block parameters, the model and the transistors at gain 8), and the controller's Icarus benches in `logic/` with `logic.py` and `reset.py` |
| `signoff/` | the sign-off configurations, the specification's locked limits, the crossings configuration and the pending list |
| `tests/` | tests of the scripts, the controller in d_cosim and the trim DAC; inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the datasheet and its curves script, the model's notes, the design review table, the failure log, the attempt records, the crossings record, the README's results script and the layout picture |
