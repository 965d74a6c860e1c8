# Real-number model

`model/vga_model.sv` models the VGA in SystemVerilog with `real` arithmetic: the gain at each
setting, the closed-loop pole against input current, the input-node error at each trim code as the
controller's search sees it, and the timing of the wake-up. It runs in Icarus Verilog 13 with
`-g2012`, which takes `real` ports directly. The controller `rtl/vga_ctrl.sv` connects to it pin for
pin, so a logic bench can run the whole wake-up sequence in microseconds of CPU time.

## Ports

| Port | Direction | Unit | Meaning |
|---|---|---|---|
| `photocurrent` | input, `real` | A | current into the input node, the photodiode shunt's 0.3 uA included |
| `pd cal crst rounding` | input | | as from the controller |
| `trim[5:0]` | input | | trim code |
| `seg[3:0]` | input | | segments on |
| `cmp` | output | | comparator output, 1 when the trial code lies below the null |
| `output_current` | output, `real` | A | current delivered to the load |
| `input_error` | output, `real` | V | v(in) - v(ref) |

The variable `pre_trim_offset` (V) starts at `PRE_TRIM_OFFSET_V`, and a bench may set it
hierarchically to model a mismatch sample, as `model/wake_tb.sv` does.

## Equations

| Quantity | Equation | Reason |
|---|---|---|
| Gain | sum of the on segments' `UNIT_RATIO_k`, times `LOOP_STATIC_ACCURACY` | every unit copies M1, whose share of the input falls short of 1 by the shunt's conductance against gm1 times the amplifier's DC gain |
| Closed-loop pole | fc = A_mid gm1 / (2 pi C) | the input node is the only integrator at crossover |
| gm1 | gm/I = (1 - exp(-q)) / (q n Ut), q = sqrt(I / Ispec) | EKV form of M1, fitted to its simulated drain current |
| Input-node error in run | `pre_trim_offset` + `TRIM_STEP_V` (code - 31.5) | the DAC is linear about the centre of its range |
| Comparator | 1 when error(code) - `rounding` x step/2 + flip error < 0 | the rounding cell lowers every trial level by half a step, so the search keeps the nearest code |
| Input node in calibration | settles at `HOLD_OFFSET_V` with the hold amplifier's pole | the hold amplifier holds `in` during the search |

`cmp` is 0 outside calibration and unknown (`x`) while the comparator is reset and before the bias
and the DAC have settled, so a controller that decides too early reads an unknown. The output is 0
until the cascode gate has settled. M1's current follows the input with the closed-loop pole, and
the charge that the input node takes when its null moves comes out of the output.

## Parameters

The defaults are the typical figures below, so the model runs on its own. The model bench replaces
the first group at each corner with its own block simulations.

| Parameter | tt default | Source |
|---|---|---|
| `UNIT_RATIO_0..3` | 0.999317, 0.999317, 1.99851, 3.99648 | model bench, `mirror_ratio.sp` |
| `LOOP_STATIC_ACCURACY` | 0.99999616 | model bench, `amplifier_gain.sp` (gain at 1 Hz) and M1's gm |
| `AMPLIFIER_MIDBAND_GAIN`, `HOLD_MIDBAND_GAIN` | 0.2142, 0.3849 | model bench, `amplifier_gain.sp` at 20 kHz and 1 MHz |
| `M1_SLOPE_FACTOR`, `M1_SPECIFIC_CURRENT_A`, `M1_THRESHOLD_V` | 1.490, 30.60 uA, 0.6149 V | model bench, `m1_sweep.sp` |
| `PRE_TRIM_OFFSET_V`, `TRIM_STEP_V` | -0.55472 mV, 0.51702 mV | model bench, `trim_offset.sp` |
| `COMPARATOR_FLIP_ERROR_V` | -0.043 mV | `comparator` bench, tt (its size; the sign is the one under which the search keeps the transistors' code 33) |
| `HOLD_OFFSET_V` | 0.0197 mV | `wake` bench, tt, `close_error_mv` |
| `BIAS_SETTLING_S`, `CASCODE_SETTLING_S`, `DAC_SETTLING_S` | 0.220, 0.494, 0.964 us | `startup` (`settle_us`, `vcas_settle_us`) and `dac_wake` benches, tt |
| `INPUT_CAPACITANCE_F` | 5.02 pF | the benches' photodiode and the input wire load |

The tt defaults come from `signoff sim signoff/vga.toml model --corner tt` and from the `comparator`,
`wake`, `startup` and `dac_wake` benches run the same way, all on the schematic with the extracted
mirror.

## Model bench

`benches/model.py` is the command bench `model` in `signoff/vga.toml`. At each corner it simulates
the blocks through signoff's header and netlist, writes `model_parameters.txt` and
`model_parameters.svh` into the run's folder, runs `model/gain_tb.sv` in Icarus with them, and then
runs the transistor circuit at gain 8 (`core_gain.sp`, code 32). Both gains are slopes between 10%
and 100% of full scale. The model's gain comes from the segment ratios, which an ideal loop on `in`
measures with the real cascode bias and load, and never from the circuit it is compared with. Any
ngspice or Icarus failure, or a missing figure, stops it with a non-zero exit. A run takes about
20 s at tt on one core.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| `gain8_model` | 7.9936 | 7.9941 | 7.9949 | 7.9913 | 7.9926 | model |
| `gain8_transistor` | 7.9908 | 7.9908 | 7.9916 | 7.9889 | 7.9902 | schematic, extracted mirror |
| `gain8_error_pct` (limit 2) | 0.0346 | 0.0424 | 0.0419 | 0.0310 | 0.0299 | model against schematic |
| `pole8_model_mhz`, gain 8 at 10 uA | 1.377 | 2.056 | 1.139 | 1.724 | 1.106 | model |
| `midband_gain` | 0.2142 | 0.2670 | 0.2237 | 0.2230 | 0.2161 | schematic |

Each column is one `signoff sim signoff/vga.toml model --corner CORNER --samples 0`. The model's
pole sits 12 to 14% under the `bandwidth` bench's -3 dB frequency at every corner (1.596, 2.401,
1.290, 2.014 and 1.277 MHz in the same order, from signoff's clean run of the `bandwidth` row
before it applied the Rz fault below, with `--only faults` on a copy of `signoff/vga.toml` that kept
that bench and fault alone), since the closed loop's peaking carries the -3 dB point past the pole.

## Records

These make targets run the model alone at its tt defaults. Each writes a small table under
`build/model/` and prints one line.

| Target | Record | Printed at the last run |
|---|---|---|
| `make model-trim` | input-node error at codes 0 to 63, 1 uA at gain 8 (`trim_transfer.txt`) | code 0 -16.841 mV, code 63 15.731 mV, step 0.5170 mV (largest 0.5170), nearest code 33 at 0.2208 mV |
| `make model-gain` | gain and pole over four decades below full scale at each setting (`gain_sweep.txt`) | 84 points, worst gain error -0.0801 %, closed-loop pole 0.0002 to 6.989 MHz |
| `make model-wake` | controller and model woken 20 times with 1 uA at gain 8 (`wake_offsets.txt`) | 20 offsets, 0 failures, worst residual 0.2654 mV, worst wake 13.250 us |

`make model-records` runs all three. The 20 pre-trim offsets are a fixed-seed normal draw with
1.5 mV sigma (seed 20260101 in `model/wake_tb.sv`), near the spread of the mismatch run's pre-trim
error (0.17 to 2.95 mV in the sign-off run that the README reports). A wake fails when the search
misses the nearest code, `ready` does not rise, or the output leaves its 1% band after `ready`. At tt the search keeps code 33, as the `wake` bench
does on transistors, with 0.2208 mV against their 0.2161 mV.

## What the model leaves out

You should read the model's wake time as a lower bound. Its output settles within 1% 2.4 us after
`pd` falls and stays there when `cal` falls. On transistors (`wake` bench, tt) the output enters
its band between 5 and 7 us after `pd` falls, dips by 12% just after `cal` falls at 9.5 us, and
settles 9.9 us after `pd` falls. The dip comes with the handover from the hold amplifier to the main
one, which the model leaves out. Its `ready` comes at 13.25 us rather than 13.50 us because
the benches release `pd` at another phase of the clock.

The gain of each segment is one ratio, measured between 1 and 10 uA, so the model's gain is flat over
the four decades of the record. The slew boost, the comparator's decision time and its noise are not
modelled.

## Planted fault

`tests/faults/amp_rz_tenth_length.patch` draws Rz at a tenth of its length. The `bandwidth` row
catches it at every corner (0.44 to 0.77 MHz against at least 1), and the model bench shows it as a
mid-band gain of 0.0285 and a pole of 0.183 MHz at tt, against 0.2142 and 1.377 MHz. The gains at
setting 8 do not move (7.9936 and 7.9908), since Rz only shapes the loop's dynamics.
