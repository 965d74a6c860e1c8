# Bedrock current VGA

Bedrock is a self-calibrating current-mode variable-gain amplifier for the optical channel of a
smoke and proximity sensor, on SKY130. It holds a photodiode's anode at the 0.3 V reference and
sinks 1, 2, 4 or 8 times the photocurrent from the ADC's input. After power-down it starts its bias,
trims its own amplifier offset with a 6-bit successive-approximation search, closes its loop and
raises `ready`.

The core is an active-input current mirror. A PMOS-input two-stage Miller amplifier compares the
input node with the reference and drives the common gate of the input device M1 and of a cascoded
array of eight units, so the input resistance is 1/gm1 divided by the loop gain. At wake-up the
amplifier's inputs are both put on the reference, its Miller capacitor is parked, M1 is held
diode-connected, and the first stage runs open loop as its own comparator. A SystemVerilog
controller at 2 MHz sets the trim through a current DAC in the first-stage load and holds it until
the next power-down.

```
  vpdc                                                     vterm
   |                                                         |
 [Ipd | 5 pF | 1 MOhm]                               5 kOhm res_high_po
   |                                                         |
   in --+-- S_sense --(+)                                   out -- 2 pF
        |             amp: pair, load, second stage --+-- gate    |
  ref --+-- S_ref ----(+) (calibration)               |   +-------+--------+
  ref --+-------------(-)   Cc-Rz from node 1 to gate-+   | cascodes       |<- cas0..3 <- cascode_bias
        |                   trimp/trimn <- trim_dac       | units 1,1,2,4  |
        +-- S_hold -- gate  comparator: replica stage,    | (gate)         |
        M1 (gate)           auto-zeroed buffer            +-------+--------+
        vss                                                    vss
  bias (constant gm, start-up) -> amp, trim_dac, cascode_bias
  vga_ctrl (SystemVerilog in d_cosim, 2 MHz): pd synchroniser, wait, SAR, settle, gain decode, ready
```

## Pins

| Pin | Level | Meaning |
|---|---|---|
| `in` | 0.3 V | photodiode anode, held at `ref` |
| `out` | 0.5 to 1.2 V | output current sink to the ADC |
| `ref` | 0.3 V | input-node reference, from the system |
| `pd` | digital | 1 powers down and resets the controller, asynchronous |
| `gain1 gain0` | digital | 00, 01, 10, 11 give gains 1, 2, 4, 8; synchronised, static in use |
| `clk` | 2 MHz | controller clock |
| `ready` | digital | calibrated and settled |
| `vdd vss` | 1.62 to 1.98 V | supply |

You must hold `pd` high until the supply is valid, then release it to start a calibration. The
controller has no power-on reset of its own, so a supply that rises with `pd` low leaves it in an
unknown state until the next `pd` pulse.

## Blocks

| Block | File | Contents |
|---|---|---|
| `bias` | `spice/bias.spice` | constant-gm core with wide-swing cascode mirrors and start-up, 1 uA sinks |
| `amp` | `spice/amp.spice` | input pair with slew boost, mirror load, second stage, Cc and Rz, switches, replica stage, auto-zeroed comparator |
| `trim_dac` | `spice/trim_dac.spice` | 6-bit current trim, unit set by `ref` across a res_high_po, unary top bits, rounding cell |
| `cascode_bias` | `spice/cascode_bias.spice` | cascode gate voltage and the four segment switches |
| `mirror` | `spice/mirror.spice` | M1 and eight units with their cascodes |
| `vga_core` | `spice/vga_core.spice` | all analog blocks |
| `vga` | `spice/vga.spice` | `vga_core` and the controller through d_cosim |
| `vga_ctrl` | `rtl/vga_ctrl.sv` | reset synchroniser, wait, SAR with rounding, settle count, gain decode |

Every block is a hand-written SPICE subcircuit on nfet_01v8, pfet_01v8, res_high_po and
cap_mim_m3_1, with junction areas on every device and estimated wire loads on long nets.

## Results

Figures from the schematic (every block as transistors, the controller in d_cosim where the bench
uses `vga`), all from one `signoff run signoff/vga.toml` made by `make test` in a clean clone; its
report is `build/signoff/vga/`. The worst corner is taken over tt, ss_cold, ss_hot, ff_cold and
ff_hot. Mismatch and layout are not closed yet, and every row still open is listed in
`signoff/pending`.

| Figure | tt | Worst corner | Limit | Netlist | Bench |
|---|---|---|---|---|---|
| Worst gain error, whole circuit after wake and trim | 0.75% | 2.58% at ss_cold | at most 3% | schematic | `function` |
| Wake time, 1 uA at gain 8 | 14.1 us | 17.8 us at ss_hot | at most 15 us | schematic | `wake` |
| `ready` after the output settles | -2.6 us | -5.8 us at ss_hot | at least 0 | schematic | `wake` |
| Input-node error after calibration, worst of three levels | 32.8 mV | 95.4 mV at ss_cold | at most 0.6 mV | schematic | `wake` |
| Trim range, smaller side | 19.2 mV | 18.5 mV at ff_cold | at least 15 mV | schematic | `offset` |
| Current gain error, worst setting | 1.72% | 3.16% at ff_hot | at most 3% | schematic | `gain` |
| Bandwidth, gain 8, 10 uA | 1.53 MHz | 1.20 MHz at ff_hot | at least 1 MHz | schematic | `bandwidth` |
| Output change from 1.0 V to 0.5 V at 80 uA | | 0.12% at ss_cold | at most 1% | schematic | `compliance` |
| Phase margin, every gain, 1 uA to full scale | 62.8 deg | 56.7 deg at ss_cold | at least 55 deg | schematic | `loop` |
| Gain margin | 18.7 dB | 14.9 dB at ss_cold | at least 10 dB | schematic | `loop` |
| Quiescent supply current, no input | 59.4 uA | | at most 160 uA | schematic | `supply` |
| Power-down supply current | 6.3 nA | 2.3 uA at ff_hot | reported | schematic | `supply` |
| Bias start-up, settled within 2% | 0.44 us | 0.47 us at ss_cold | at most 5 us | schematic | `startup` |
| Start-up branch current after start-up | 0.2 pA | 46 pA at ff_hot | at most 10 nA | schematic | `startup` |
| Comparator flip error | 0.063 mV | 2.9 mV at ss_cold | at most 0.05 mV | schematic | `comparator` |
| Step settling within 1% | 3.34 us | 4.39 us at ss_cold | at most 3 us | schematic | `step` |
| Comparator noise (an estimate from .noise) | 102 uV | 124 uV at ss_hot | at most 60 uV | schematic | `noise` |

The input-node error after calibration is large because the trim DAC's unit gate line wakes far
too slowly (see `doc/failures.md`): the search runs before the DAC has its current, and the dark
level at the end of the run has not settled either. The trim range at ss_cold reads 288 mV because
its operating points there converge only by source stepping and the loop is lost at code 0; that
figure is not a true one and is left out of the worst corner above. The quiescent current does not
include the controller, which runs in d_cosim and draws nothing from `vdd` there.

## Using it

You need the tools of this machine's kind: ngspice 45 with d_cosim, Verilator, Python 3 with pytest,
the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run whose
last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is
on the pending list.

| Command | What it does |
|---|---|
| `make` | builds the controller's cosimulation library and runs the whole circuit at typical, printing the wake-up and gain figures |
| `make test` | the project's own tests, then `signoff run` on every configuration in `signoff/` |
| `make sim BENCH=wake CORNER=ss_hot` | one bench at one corner |

The test command of the project is `make test`; CI runs it through `.ci/run`.

## Files

| Folder | Contents |
|---|---|
| `spice/` | the circuit, one block a file |
| `rtl/` | the controller and its cosimulation wrapper |
| `benches/` | ngspice benches and `measure.py` (loop margins, settling, wake-up figures) |
| `signoff/` | the sign-off configuration, the specification's locked limits and the pending list |
| `tests/` | tests of the measurement script, the controller in d_cosim and the trim DAC; inputs in `tests/cases/` |
| `doc/` | the design review table and the failure log |
