# Output overshoot after light steps

The `step_overshoot` row holds the output's peak beyond its final value within 20% of the step, for
every rise and fall of the `step` bench (gains 1 and 8, up to full scale, 100 ns edges, the
photodiode with its junction), at every corner. It is missed. Figures are from the `step` bench on
the schematic (`signoff sim`, by hand outside CI, at the corner named); "scratch" means a copy of the
bench's deck cut to one step.

## Why it is hard

`gate` must move 0.15 to 0.3 V within tens of nanoseconds of a full-scale edge, but its level is
stored on Cc (70 pF), which needs 13 pC for that move. A push into node 1 moves `gate` at once
through Rz and charges Cc only slowly; when the push ends, `gate` falls back by the push times Rz
unless the boost and the assist have recharged Cc by then. The peaks come from that hand-over: the
large-error path turns off, or the slow boost turns on about 200 ns into the step after the path
has already moved `gate`. Falls stay within 2.5% at every corner; the rises miss.

## Attempt 1: a fast proportional path

A window detector with a 12 uA tail, each side's excess over ten twelfths of it mirrored into node 1,
2 uA of hysteresis on the side that is on. With a pair near weak inversion (w=10 l=0.5) and five
times the excess, node 1 swung between 0.3 and 0.9 V at 40 MHz (scratch, 8 to 80 uA at gain 1, tt);
at twice the excess it still rang at 25 ns. With a pair in strong inversion (w=4 l=1), twice the
excess and the boost's pull-up on `gate` kept, the worst overshoot was 90% at tt (the rise to 1 uA
at gain 8), 81% on the gain-8 full-scale rises, and `in` reached 0.99 V.

## Attempt 2: no pull-up from the boost, then the boost held off

With the boost's 50 um pull-up on `gate` (XMxu) removed, thresholds at two thirds and 1 uA of
hysteresis: 58.8% at tt (0 to 10 uA at gain 8), 44% on the gain-1 rises. Holding the whole boost off
while the path was on brought the gain-1 rises to 6.6% and 5.7% at tt, but the gain-8 rises stayed at
22% and 31%, the rise to 1 uA at 42%, and with no boost to recharge Cc the input stayed 30 mV off for
3 us and `step_settling` read 4.0 us against 3. Not kept.

## Attempt 3: a push that fades before it is cut

A flag on a copy of the excess, with its own hysteresis, switched the push in series, so the push
was near zero when the flag fell. With the boost held off the gain-1 rises had no overshoot at all
at tt, but the path then stayed on for 4 to 5 us, `step_settling` read 4.9 us, and the rise to
1 uA at gain 8 overshot by 226%; without the hold 255%, and with four times the excess 692%. Not
kept.

## The circuit kept

Attempt 2 without the hold, with the tail on a diode of its own, an NMOS escape for `in` far above
`ref`, and a wider detector pair (`signoff sim`, every corner):

| Corner | Worst overshoot | Step |
|---|---|---|
| tt | 58.9% | 0 to 10 uA at gain 8 |
| ss_cold | 92.2% | 0 to 10 uA at gain 8 |
| ss_hot | 37.1% | 1 to 10 uA at gain 8 |
| ff_cold | 54.9% | 1 to 10 uA at gain 8 |
| ff_hot | 87.2% | 1 to 10 uA at gain 8 |

The next step is a push that hands over to a charge move on Cc of Cc times the `gate` step,
counted rather than timed, so that `gate` holds its level when the push ends.

## Attempt 4: flags on a current copy of the excess

Each flag compares a copy of its side's excess with a 26 nA bleed, so the 1 uA hysteresis is
dropped only once the push has faded to some 50 nA and the exit leaves `gate` where it is. At tt the
worst overshoot fell from 66.6% to 50.8% (the gain-8 rise at 25 us) and `step_settling` read 2.03 us,
but the entry still jumped by 2 uA of push: over 20 samples at tt, sample 4 fell into a 10 MHz relay
cycle between the two sides for its whole level, and 4 samples missed 3 us. Not kept.

## Attempt 5: no hysteresis

The hold currents are removed, so the push is each side's excess alone, with no jump at entry or
exit. At tt: worst overshoot 43.1%, `step_settling` 1.43 us, `in` 0.113 to 0.540 V. Over 20 samples
at tt, 2 missed 3 us: sample 16's high side sat on at balance and sample 8's let go near 25 mV,
where the path and the loop rang for 2.5 us. The thresholds' spread, not the exit, was left.

## Attempt 6: threshold units in strong inversion (kept)

Attempt 5 with the threshold diode, its eight sinks and the tail's mirror device at w=1 l=2
instead of w=1 l=0.5 (`signoff sim`, `step`):

| Run | settle_us | overshoot_pct | in_max_v | in_min_v |
|---|---|---|---|---|
| tt | 1.44 | 43.0 | 0.528 | 0.119 |
| tt, 20 samples | 0.82 to 2.08 | 39.0 to 77.1 | 0.476 to 0.638 | 0.063 to 0.156 |

The overshoot left is the entry: the push arrives within 20 ns and moves `gate` by up to 0.2 V through
Rz before Cc holds any of it, and the output peaks some 25 ns later. The next step is a push whose
share through Rz shrinks as Cc takes the charge, for example part of the push straight into Cc's
top plate.

## Attempt 7: half the high side's push straight into Cc

One of the two high-side push devices was moved from node 1 to Cc's top plate, so half the push
charges Cc with no step through Rz. At tt the worst overshoot rose to 96.4% (the gain-8 rise at
35 us) and `in` peaked at 0.687 V: with half the fast push `gate` reached its level later, the error
grew larger, and the boost and the assist then pushed harder. Not kept.

The next step is to shape the push in time rather than in place: full at entry, then fading as Cc
takes the charge, for example by a slow copy of the push subtracted at node 1.
