# Operating points at ss_cold

Every bench's operating point should converge by Newton iteration or gmin stepping. At ss_cold
(ss, 1.62 V, -40 C) several did not, and ngspice fell back to a transient operating point, which in
the `wake` bench took the transient value of `pd` at time zero and printed 270 mV. All figures are
on the schematic, from `signoff sim` at ss_cold outside CI unless named.

## Attempt 1: the bias block's fold

A supply sweep of the bias alone showed a second state between 1.08 and 1.22 V: with the start-up
holding vpg low, the PMOS cascodes copied their gate diode 1:1 and the core rested at about 12 nA,
where the sense balances. Fix: the cascode-gate diode at half width, so the cascodes get a 2:1 copy.
gmin stepping also loaded the nine joins of each ten-bar cascode-gate resistor, so the cascode line
rose late and the start-up jumped; each string is now one bar. The short power-down clamps leaked
enough at the hot corners to hold a start-up state at low supply; they are l=1 now. After this, the
bias converges alone and in the whole circuit at every corner (`gain`, `loop`, `offset`).

## Attempt 2: other resistor strings

After the amplifier's bias line went to 4 uA and the second stage to 80 uA, the `loop`, `offset`,
`comparator` and `noise` benches fell back again at ss_cold. The trim DAC's 510 kOhm reference was
nine bars and its degeneration three bars a side; as one bar each (and the bias core resistor as
one bar), `wake`, `gain`, `loop`, `compliance`, `step` and `bandwidth` converge at ss_cold.

## Attempt 3: continuation in the offset bench

Codes 0 and 16 of the `offset` bench and a few operating points of the `comparator`, `noise` and
`margins` benches (the cascode servo with no input) still fall back at ss_cold; the others converge.
Which points fail moves with small changes (a logic gate's length elsewhere flips one case), so
the homotopy still meets a fold somewhere at -40 C. Walking the codes from 63 down with a swept
source, so each point starts from its neighbour, cut the failures from three codes to ten sweep
points of 64 but did not remove them, and an operating point after `alter` restarts from zero in
ngspice, so neither was kept.

## Attempt 4: the DAC's cascode diode outside its reference loop

The remaining failures converged when the trim DAC's cascode gate was held by an ideal source,
and a transient run from the fallback state settled back to the true operating point, so there
was no second stable state, only a homotopy that the loop defeated. The cascode diode's sink was
driven from the reference loop's drive node, a second path through the loop. It now has a 1 uA
sink of its own, mirrored from the DAC's bias input, and the reference loop's dominant-pole
capacitor went from 0.35 to 0.6 pF to keep 60 degrees. `offset`, `comparator` and `vcas_loop`
then converge at ss_cold.

## Attempt 5: the comparator inverter's input in calibration

Before this attempt, `hold_loop` fell back on its first case (calibration, gain 8, no input), which
stopped the bench (by hand, its 1 uA case fell back as well, and full scale converged), and `noise` fell back on five of its forty calibration-mode points, those with
250, 62.5, 31.25, 15.6 and 2.357 nA forced into node 1. Its run-mode points converged. The same
core without the Tian break converged, so a 0 V source in series with one gate was enough to move
the fold. The fallback state differed from the converged one most at `ninv`, the auto-zeroed
inverter's input (0.70 against 0.81 V). In calibration, between resets, that node touches only the
coupling capacitor, the inverter's gates and the open auto-zero switches, which conduct about
1e-19 S at ss_cold. The converged point had it at exactly half the supply, where ngspice's junction
gmin put it. It is the only node in calibration with no DC path. The fold itself is fragile: an
ideal 1 GOhm from node 1 to the park level also let the broken case converge, but node 1 is the
comparator's own output and has a DC path, so that is no fix.

A DC path on `ninv` alone was enough. With ideal elements in a copy of the deck, 1 TOhm to the
inverter's output, to vss or to vdd, or a 1 pA sink made both failing `hold_loop` cases converge,
while a 0.2 pA sink did not, and 1 TOhm to the output or a 10 pA sink made every `noise` point
converge. The comparator limits how strong the path may
be. In the `comparator` bench at ff_cold an ideal sink of 10 pA moved the flip error from 0.0441 to
0.0459 mV, and 1 nA moved it to 0.150 mV. So the keeper must carry between a few pA and about
20 pA at every corner.

The keeper is a current sink on `ninv`. Two long PMOS in series take 13 to 23 nA from the bias line
into a wide diode (w=168 l=0.5), and a stack of three w=1 l=20 devices copies about a thousandth of
it. A clamp holds the diode off in power-down. A DC deck of the sink alone, fed from an ideal 1 uA diode line, gives 9.7 pA at ss_cold,
9.9 pA at ff_cold, 6.5 pA at tt, 20 pA at ss_hot and 23 pA at ff_hot. Two first tries failed. A
plain mirror of one long device on a w=21 l=0.5 diode sank 60 to 330 pA, too much for the
comparator. A single w=0.42 l=20 NMOS as the sink gave NaN in every node at ss_cold and the
transient fallback itself failed, as the PMOS of that size already did at ss.

| Bench | ss_cold | ff_hot | Before the keeper |
|---|---|---|---|
| `hold_loop`, hold_margin_deg | 44.9 (full scale, gain 1) | 46.8 | no figure at ss_cold, 46.8 at ff_hot |
| `noise`, comparator_noise_uv | 88.9 | | 88.9, five fallbacks at ss_cold |
| `comparator`, flip_error_mv | 0.0288 | 0.0273 | 0.0288, 0.0253 |
| `offset`, trim_range_mv | 16.01 | 15.83 | |
| `gain`, gain_error_pct | 0.115 | 0.188 | 0.115, 0.188 |
| `loop`, phase_margin_deg | 55.7 | 68.7 | 55.7 |
| `startup`, settle_us | 0.516 | 0.318 | 0.516 |
| `vcas_loop`, vcas_margin_deg | 82.7 | 73.5 | 82.7, 73.5 |
| `dac_loop`, dac_loop_margin_deg | 64.4 | 77.5 | |
| `wake`, cal_error_mv | 0.243 | 0.142 | 0.243 |

Every figure is from `signoff sim` on the schematic (the mirror extracted), one bench and one corner
at a time, and no log of these runs holds a transient fallback. The comparator's bisection steps by
1.8 to 2.5 uV, and the keeper moves the flip point by one such step at ff_cold (0.0441 to 0.0459 mV),
ff_hot (0.0253 to 0.0273 mV) and ss_hot (0.0314 to 0.0339 mV), while tt (0.0430 mV) and ss_cold do
not move. `hold_loop` and `noise` also converge at tt, ss_hot and ff_cold, and `dac_wake`,
`bandwidth`, `supply` and `compliance` at ss_cold. The quiescent current at tt reads 116.64 uA
(116.62 uA before).

## Best figure

None of the runs below falls back. At ss_cold `hold_loop`, `noise`, `comparator`, `offset`,
`gain`, `loop`, `startup`, `vcas_loop`, `dac_loop`, `wake`, `dac_wake`, `bandwidth`, `supply` and
`compliance`, `function` (1.02%) and `step` (3.61 us, its row still missed) converge, at ff_hot the
nine benches of the table do, and at tt, ss_hot and ff_cold `comparator`, `hold_loop` and `noise`
do. `function` and `step` were not rerun at the other corners. The hold loop's figures are now true ones, and its row is still missed (44.9
to 60.0 degrees against 60), which is a margin fault of its own.
