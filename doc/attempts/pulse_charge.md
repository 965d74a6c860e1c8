# Output charge of light pulses

The `pulse_charge` row holds the output charge of each 10 us period within 1% of gain times the
pulse charge, the dark output's charge removed, for four 2 us pulses with 100 ns edges from no light:
5 uA at gain 8, 40 and 80 uA at gain 1 (`pulse` bench, `vga` after wake-up, the photodiode with its
junction). It is missed. Figures are from `signoff sim` on the schematic, by hand outside CI.

## Why it is hard

Two losses add up. While `in` stands 0.1 to 0.25 V above `ref`, M1's drain is that much above the
units' drains, which the cascode servo holds at `ref`, so the units copy M1 short. And at 80 uA the
large-error path and the loop fall into a limit cycle of about 30 ns near the path's exit, with `in`
swinging between 0.29 and 0.5 V and the output between 45 and 115 uA for 1 to 2 us, where the copy
errs further. Where `in` passes about 0.6 V the junction also takes part of the light.

## Attempt 1: the first path

A 12 uA window detector pushing twice its excess into node 1, its tail on the bias line: 3.8% at tt
(0.8% at 5 uA, gain 8; 0.97% at 40 uA; 3.8% at 80 uA), with `in` up to 0.60 V.

## Attempt 2: the tail on its own diode, and an escape device

An NMOS on `in` feeds the detector's high side once `in` passes its threshold voltage: 3.1% at tt,
8.6% at ss_cold (where `in` still reached 1.0 V), 3.2% at ss_hot, 1.5% at ff_cold and 3.3% at ff_hot,
always the 80 uA pulses.

## Attempt 3: a wider detector pair with no switch above its tail

Errors in per cent, each the worst of its four pulses (`signoff sim`, `pulse`, every corner):

| Corner | charge_error_pct | 5 uA, gain 8 | 40 uA, gain 1 | 80 uA, gain 1 | in_max_v | in_min_v |
|---|---|---|---|---|---|---|
| tt | 3.33 | 0.81 | 1.01 | 3.33 | 0.616 | 0.152 |
| ss_cold | 5.55 | 0.38 | 2.22 | 5.55 | 0.788 | 0.167 |
| ss_hot | 7.37 | 1.70 | 1.13 | 7.37 | 0.555 | 0.134 |
| ff_cold | 1.60 | 0.26 | 0.92 | 1.60 | 0.629 | 0.169 |
| ff_hot | 3.50 | 0.43 | 1.37 | 3.50 | 0.501 | 0.155 |

A variant with lower thresholds and half the hysteresis (a 14-unit tail, 0.5 uA) kept `in` within
0.17 to 0.49 V on the `step` bench at tt, but the limit cycle after a full-scale rise lasted to the end
of its level and `step_settling` read 4.1 us, so it was not kept.

The next step is the same as for the overshoot: a path whose exit leaves `gate` where it is, so the
loop has no cycle to fall into at full scale.

## Attempt 4: the path with no hysteresis and strong-inversion thresholds

The path's push now fades to nothing at its threshold, so its exit leaves `gate` where it is, and
its threshold units are w=1 l=2 (`step_overshoot.md`, attempt 6). The limit cycle at full scale is
gone: each pulse's error repeats within 0.1%, and the 80 uA pulses are still worst (`signoff sim`,
`pulse`, every corner):

| Corner | charge_error_pct | 5 uA, gain 8 | 40 uA, gain 1 | 80 uA, gain 1 | in_max_v | in_min_v |
|---|---|---|---|---|---|---|
| tt | 1.76 | 0.42 | 0.75 | 1.76 | 0.545 | 0.131 |
| ss_cold | 2.46 | 0.43 | 1.13 | 2.46 | 0.764 | 0.159 |
| ss_hot | 3.23 | 1.10 | 0.89 | 3.23 | 0.541 | 0.117 |
| ff_cold | 1.06 | 0.04 | 0.65 | 1.06 | 0.515 | 0.149 |
| ff_hot | 1.69 | 0.20 | 0.78 | 1.69 | 0.498 | 0.130 |

What is left is the copy error while `in` stands above `ref` after the path lets go, and at ss_cold
the headroom of the PMOS pairs.
