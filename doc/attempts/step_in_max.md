# Input node's peak on light steps

The `step_in_max` row holds `in` at or below 0.55 V over the whole `step` bench, so the photodiode's
junction never carries the light, and `pulse_in_max` does the same over the `pulse` bench. Both are
missed. Figures are from `signoff sim` on the schematic, by hand outside CI.

## Why it is hard

A full-scale rise from no light at 100 ns lifts `in` by 0.25 V in about 70 ns with nothing sunk, so
`gate` must climb from below threshold within that time. At ss_cold the detector's and the first
stage's PMOS pairs run out of headroom with `in` near 0.45 to 0.5 V, and past that only the escape
device acts.

## Attempt 1: the path as first built

A 12 uA window detector pushing into node 1 (see `step_overshoot.md`): 0.99 V at tt on the rise from
no light to 80 uA, 1.19 V at ss_cold, where `in` then stayed for the whole level.

## Attempt 2: thresholds at two thirds, twice the excess

0.567 V at tt, 0.95 V at ss_cold with the escape device added; 0.51 V at ss_hot, 0.49 V at ff_hot.
With the push at once the excess `in` reached 1.00 V at tt; at four times the excess the loop rang.

## Attempt 3: a wider pair and no switch above the tail

0.597 V at tt, 0.763 V at ss_cold, 0.531 V at ss_hot, 0.619 V at ff_cold, 0.498 V at ff_hot (`step`);
the `pulse` bench's figures are in `signoff/pending`. The worst case at every corner is the rise
from no light to 80 uA at gain 1. The next step is a first stage and detector with headroom for `in`
up to 0.6 V at 1.62 V, for example an NMOS pair for the high side fed from a level-shifted `in`.

## Mismatch run

Over 20 samples at tt (`signoff sim --samples 20`) `in` peaks at 0.49 to 0.74 V and falls to 0.006 to
0.20 V. The detector's thresholds spread with its pair (w=8 l=1) and its 1.9 uA threshold units: in
sample 16 the low side turns on late and `in` falls to 6 mV on the fall from 80 uA at gain 1, and in
sample 8 the high side barely turns on for the gain-8 rises. Larger threshold units and pair, at the
cost of the detector's speed, are the next step.

## With no hysteresis and strong-inversion thresholds

The path's threshold units moved to w=1 l=2 and its hysteresis was removed for the settling row
(`step_overshoot.md`, attempt 6). `step` at every corner: `in` peaks at 0.739 V at ss_cold, 0.528 V at
tt, 0.525 V at ss_hot, 0.502 V at ff_cold and 0.498 V at ff_hot, and falls to 0.105 V at worst
(ss_hot). Over 20 samples at tt it runs from 0.063 to 0.638 V: the thresholds spread less, but
without the 1 uA hold each side pushes 2 uA less, and the falls from 80 uA reach lower.
