# Rise to 10% of full scale at gain 8

The `step_settling_low` row holds the output within 1% of its static value 3 us after a light
step from no input (the photodiode's shunt still carries 0.3 uA) to 1 uA at gain 8, the bottom of
the specified input range. Figures are from the `step` bench (`signoff sim` at the corner named,
on the schematic, by hand outside CI) unless a run is named.

## Why it is slow

At 1 uA, M1's transconductance is near 27 uS and the loop crosses over near 200 kHz, within a
factor of two of the Rz Cc zero at 100 kHz, so the closed loop keeps a mode of about 2 us. The
step first lifts `in` by about 90 mV before the loop responds, and while `in` returns to `ref`
the photodiode's 5 pF carries Cpd dV/dt, which is the output's error: at 1 uA an input slope of
2 mV a microsecond is already 1% of the output. The row needs `in` within a few mV of `ref`, and
moving slowly, 3 us after the step, which the loop's slow mode at this current does not give.

## Attempt 1: the slew assist at twenty times

The assist with an unlimited sink of twenty times the boost's excess current took 2.58 us at
ss_cold, against 1.35 us with no assist, with a second overshoot of 9.6% (figures from the review
of the assist, doc/design_review.rst).

## Attempt 2: a weaker sink

At eight times (w=4 l=0.5) the output was not within 1% by the end of the 5 us level at tt, and
took 1.42 us at ss_cold and 2.38 us at ss_hot. At sixteen times (w=8 l=0.5, the circuit kept) it
was not settled at tt, ff_cold (4.56 us) or ff_hot in `signoff run signoff/vga.toml`, and took
1.85 us at ss_cold and 2.81 us at ss_hot. The assist brings `in` back sooner, which raises the
slope that the photodiode capacitance turns into output current.

## Attempt 3: no sink

With the sink removed the rise to 1 uA took 2.01 us at tt and 1.65 us at ss_hot, but at ff_hot
the output was still 1% high at the end of the level, with `in` 19 mV off `ref`, and the full
scale rises at gain 1 took 3.0 us at tt and over 5 us at ss_hot, so `step_settling` was missed.
The sink was kept.

## Best figure

1.85 us at ss_cold and 2.81 us at ss_hot, not settled within the 5 us level at tt, ff_cold
(4.56 us) and ff_hot, with the assist at sixteen times. Meeting the row needs a faster loop at
1 uA, which the main loop's phase margin at full scale and the zero that serves the whole input
range do not leave room for in this architecture.

## Rerun with the large-error path

With the photodiode's junction and the large-error path (the circuit of `step_overshoot.md`), the
rise to 1 uA at gain 8 stays below the path's threshold (its input peaks 66 to 76 mV above `ref`, the
path does not turn on), so the slow mode still governs it: not settled within the 5 us level at tt,
4.59 us at ff_cold, 3.91 us at ff_hot, 1.56 us at ss_cold and 1.37 us at ss_hot (`signoff sim`,
`step`, every corner).
