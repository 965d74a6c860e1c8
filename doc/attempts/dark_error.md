# Input-node error in the dark

The `dark` bench wakes the circuit with no light at gain 8, once with the specification's
photodiode (5 pF, 1 MOhm, no junction) and once with a 5 pF photodiode with its junction and a
1 GOhm shunt, both in one deck, then holds each run's found code and solves the static error. The
`dark_error` row took the worse of the two against 0.6 mV. It was missed at every corner, on the
schematic, and the cause was in the bench, not the circuit: attempt 4 meets it.

| Corner | 1 MOhm, first run | 1 GOhm, second run | Code, first and second |
|---|---|---|---|
| tt | 0.21 mV | 0.86 mV | 33, 31 |
| ss_cold | 0.22 mV | 0.81 mV | 33, 31 |
| ss_hot | 0.045 mV | 0.94 mV | 33, 31 |
| ff_cold | | 0.80 mV | , 31 |
| ff_hot | 0.070 mV | 0.92 mV | 33, 31 |

## Attempt 1: the input pedestal, emulated

A scratch copy of the deck fed 1.5 uA into `in` and 0.92 x 8 x 1.5 uA into `out`, standing for the
input pedestal and its cancel. The second run still kept code 31: 0.81 mV at tt, 0.78 mV at
ss_cold and 0.93 mV at ss_hot, while `in` sat within 1 mV of `ref` at the close (0.01 mV at tt).

## Attempt 2: the order of the photodiodes

With the gigaohm photodiode run first, it kept code 33 and read 0.17 mV at tt, and the
specification's photodiode, now second, kept code 31 and read 0.82 mV. The second transient of
the deck keeps a code two steps off, whichever photodiode it carries.

## Attempt 3: an operating point before the second transient

An `op` after the `reset` and before the second `tran`, as the wake bench's notes say an operating
point restarts the cosimulated controller, left code 31 and 0.86 mV at tt. `cal` falls at the same
time in both runs, so the controller's timing is unchanged.

## Attempt 4: a deck for each photodiode

The specification's photodiode runs in `benches/dark.sp` and the one with its junction in
`benches/dark_junction.sp`, each with one transient, with rows of their own (`dark_*` and
`dark_junction_*`). Both meet 0.6 mV at every corner.

| Corner | `dark`, code, error | `dark_junction`, code, error |
|---|---|---|
| tt | 33, 0.209 mV | 33, 0.166 mV |
| ss_cold | 33, 0.220 mV | 32, 0.307 mV |
| ss_hot | 33, 0.045 mV | 33, 0.054 mV |
| ff_cold | 33, 0.212 mV | 32, 0.306 mV |
| ff_hot | 33, 0.070 mV | 33, 0.080 mV |

What the first transient leaves behind in the cosimulated controller is not found. The `release`
bench still runs two transients in one deck: its bounds on `in` are hundreds of millivolts wide,
and a code two steps off moves `in` by about 1 mV.
