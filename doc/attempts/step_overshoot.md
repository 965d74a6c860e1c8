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
