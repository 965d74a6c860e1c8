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

## Best figure

At tt, ss_hot, ff_cold and ff_hot no bench falls back. At ss_cold every bench converges except
`noise` (some of its calibration-mode points) and `hold_loop` (calibration, no input), whose ss_cold
figures are therefore not true ones. With either the DAC or the cascode bias replaced by ideal
sources the `hold_loop` point converges, so the next step is the same search in calibration mode.
