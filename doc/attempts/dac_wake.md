# Trim DAC wake at the slow corners

The `dac_wake` row holds the DAC's full-scale output within 1% of its final value 1 us after `pd`
falls, and the `dac_loop_margin` row holds the reference loop's phase margin at 60 degrees. Both
are met at tt, ff_cold and ff_hot for the wake, and at every corner for the margin since
attempt 4; `dac_wake` is missed at ss_cold and ss_hot. Figures are on the schematic.

## Attempt 1: the buffered line

Units at 32 times the step with dividers, the unit line a 2.5 uA diode driven inside the reference
loop: `dac_wake` 0.66 us at tt, 1.31 us at ss_cold, where the reference amplifier's tail had only
15 to 60 mV across it at 1.62 V.

## Attempt 2: headroom for the reference amplifier

A pair of W/L 4 and 150 kOhm of degeneration: 1.12 us at ss_cold with an ideal bias, 1.11 us with
the real one. The bias takes about 0.15 us to start, the drive node slews about 0.3 us before the
line moves, and the line then overshoots about twice and recovers on a loop held near 60 degrees.

## Attempt 3: a faster loop

A wider pair, another sink degeneration and a smaller dominant-pole capacitor were each slower,
and a faster loop fell below 60 degrees (all variants by hand with `signoff sim`, not kept). With
the real bias the reference loop reads 56.6 degrees at ss_cold and 57.1 at ff_cold.

## Attempt 4: the cascode diode outside the loop

With the cascode diode's sink taken out of the reference loop (for the operating point at
ss_cold), the loop's margin fell to 49.9 degrees at ss_cold and 49.2 at ff_cold. A 0.6 pF
dominant-pole capacitor in place of 0.35 pF restores 63.9 to 81.7 degrees at every corner, so
`dac_loop_margin` is met, and the wake grows to 1.18 us at ss_cold and 1.27 us at ss_hot.

## Best figure

`dac_wake` 1.18 us at ss_cold and 1.27 us at ss_hot (0.74 to 0.96 us elsewhere), with the loop's
margin met. The search starts 2 us after `pd` falls, so the controller's timing holds with the
slower DAC, and the `wake` bench finds the nearest code at ss_cold.

## Larger units for the mid-scale step

A mismatch sample at ff_hot drawn after the pedestal and the large-error path came in had a step of
0.91 mV from code 31 to 32 against about 0.5 mV elsewhere, and the search kept code 31 with a
0.63 mV error (`cal_error_ff_hot_mismatch`, 0.42 mV, `signoff sim` with 10 samples at ff_hot). The
step from 31 to 32 swaps all 63 units between the summing nodes, so its spread is that of the units.
Units of 1 by 10 um took that error to 0.21 mV but made the model deck's operating point fall back
at ss_cold (`doc/failures.md`). The units are now 0.7 by 7 um, twice the old area: the worst
calibration error is 0.24 mV over 10 samples at ff_hot and 0.28 mV over 20 at tt. The unit line
carries twice the gate capacitance, and `dac_wake` reads 0.94 to 1.68 us at the five corners
(`signoff sim`, schematic).
