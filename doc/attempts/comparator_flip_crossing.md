# Comparator flip point at fast, hot and low supply

The `comparator_flip` row holds the comparator's flip point within 0.05 mV of the closed-loop null.
It is met at the five sign-off corners (0.046 mV at worst). At the ff_hot_low_supply crossing (ff,
1.62 V, 125 C), run outside sign-off by `make crossings`, it read 0.038 mV before the slew assist
and 0.056 mV after it. The assist's sink on the Miller node leaks at 125 C, and in run only that
current flows into node 1, so the null moves while the comparator's trip point does not. Figures
are on the schematic.

## Attempt 1: the first sink

A sink of 20 um at l=1 leaked 0.30 nA at ff_hot with its gate at 0 V (an operating point by hand),
and the row read 0.052 mV at ff_hot in `signoff run signoff/vga.toml`.

## Attempt 2: two devices in series

Two 20 um devices at l=0.5 in series leaked 0.26 nA (the same operating point), a sixth less. Most
of the current scales with width and not with the stack, so this was not kept.

## Attempt 3: a smaller sink

A sink of 8 um at l=0.5 with a ratio of sixteen, and the source's limit moved to the supply side so
only the switch's drain touches the Miller node: 0.046 mV at ff_hot in the sign-off run, and
0.056 mV at the ff_hot_low_supply crossing. A narrower sink would weaken the assist, and the full
scale step at ss_hot already takes 2.75 us against 3 us.

## Best figure

0.056 mV at the ff_hot_low_supply crossing, 0.046 mV at ff_hot.
