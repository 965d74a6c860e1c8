# Hold amplifier margin

The `hold_margin` row holds the phase margin of the hold amplifier's loop in calibration at
60 degrees, at every corner, from no input to full scale (`margins` bench, Tian's method with the
loop broken at the gate of XMhi). It is still missed. Figures are on the schematic.

## Why it is hard

The hold loop sees the same integrator as the main loop, the photodiode's 5 pF, with M1's
transconductance spanning about 130:1 from no input to 80 uA. With Cc shared with the main loop,
60 degrees at no input needs the crossover about 1.5 times above the zero of Rh and Cc, and
60 degrees at 80 uA needs the crossover below about 6 MHz. Together they put the zero at 30 to
50 kHz, so Rh times Cc must be 3 to 5 us. That product is also the time constant of the loop's
slow mode, which sets the input-node error when `cal` falls; today it is about 1 us.

## Attempt 1: the circuit as built

A copy of the main pair and load at a 4 uA tail, Rh of half Rz, the second stage a copy of the main
one. `margins` (by hand, `signoff sim`, each corner): 51.9 degrees at tt with no input, 53.7 at tt
at 80 uA, 45.0 at ff_hot with no input, 31.2 at ss_cold at 80 uA (with ideal bias currents). With
the second stage doubled for the main loop, the run of `signoff sim signoff/vga.toml margins` reads
53.9 at tt, 60.0 at ss_hot, 48.2 at ff_cold and 46.8 at ff_hot.

## Attempt 2: a degenerated hold pair

Rs about 430 kOhm, Rh about 39 kOhm, the Miller switch moved to the Cc side: every corner passes,
66.1 degrees at worst (ss_cold). The wake bench fails at tt: 65.8 mV when `cal` falls, 16.4 us of
wake time and a ready margin of -2.9 us. With Rs about 215 kOhm and Rh about 20 kOhm the margin
reads 57.4 degrees at tt and the close error 25.2 mV at ss_hot. Not kept.

## Attempt 3: a tail cut by a replica of M1

The hold tail shrinks as a replica of M1 on `gate` carries more current, so the hold gm falls with
the photocurrent: 67.0 and 61.2 degrees at tt, 59.7 and 55.3 at ff_hot, 45.6 at ss_hot at 80 uA;
the operating points at ss_cold fell back to a transient one, and the close error at tt was
15.2 mV. Not kept.

All three were variants of `amp` run by hand with `signoff sim` outside CI.

## Best figure and the way on

Best kept: 46.8 degrees at ff_hot and 48.2 at ff_cold (the circuit as built). The way on is a
hold transconductance scheduled by the photocurrent (about 5:1 from no input to 80 uA) from a
replica sized as a fraction of one M1 finger, with a gradual, low-gain cut and Rh times Cc kept
near 1 us, checked for operating-point convergence at the cold corners.
