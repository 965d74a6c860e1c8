# Design failures

Each failure met while building the transistor circuit, with its cause and the fix. Open failures
say so and have a row in `signoff/pending`. Every figure here is from the schematic unless it says
extracted. Unless a note names another run, it comes from `signoff run signoff/vga.toml` in a clean
clone (`make test`); block figures name their deck or bench, run once by hand outside CI with
`signoff sim` at the corner named.

## Bias

**Start-up sense fooled at ff_hot.** During the supply ramp the core stuck with its PMOS cascodes
off while leakage held the NMOS gate line at 0.38 V, so a sense that watched that line alone took
the core for running. Fix: the sense pull-down goes through a cascode gated by the NMOS cascode line.

**Start-up stuck at ss_cold.** With pd low from the start, the core stayed with the PMOS cascode
line at 0.75 V, because the sense pull-up (gate on the NMOS line) was too weak cold. Fix: the
pull-up's gate goes to vss, a fixed load of 0.35 to 1 uA against twice the core current.

**Model bin error.** A pfet of w=0.42 l=20 stops ngspice at the ss corner ("Pclm is not positive").
Fix: w=0.5 l=20 wherever a long narrow PMOS is needed. An nfet of w=0.42 l=20 used as the amplifier's
keeper gave NaN in every node of the operating point at ss_cold; the keeper uses w=1 l=20.

## Cascode bias

**Slow vcas at ss_cold.** 0.76 uA had to slew nine 20 um2 PMOS gates and took 1.43 us, longer than
the wait. Fix: smaller mirror units (w=5 l=0.5) and an 8 times mirror, 0.81 us.

**Bottom drain voltage rose with temperature.** vcas was a diode voltage plus a resistor drop
carried by the constant-gm current, so the units' bottom drain moved from 0.26 V at ss_cold to
0.49 V at ff_hot, against M1's 0.3 V, and the `gain` bench read 3.16% at ff_hot. Fix: vcas comes
from a quarter-size replica of a unit and its cascode on `gate`, whose bottom drain a two-stage
servo holds at `ref`. The unit bottoms now sit 2 to 8 mV from `in` from 0.3 to 80 uA at every
corner (a DC deck by hand), and the gain error is 0.05 to 0.19% (`gain` bench).

**Replica drain and headroom.** The replica's drain goes to vdd rather than to `out`, so it cannot
follow the output; its bottom drain still sits within 8 mV of the units' at every corner.

## Trim DAC

**Leakage at ff_hot.** Minimum-length inverters and power-down pulls leaked about 1.2 uA in
power-down and cut the 10 nA unit reference (deck `tests/cases/trim_dac_dc.sp` at ff_hot). Fix: l=0.5 inverters, l=1 pulls and dump switch.

**Rounding cell in the wrong direction.** Steered to the positive output, the cell raised every
trial level and the search kept the code below the nearest one. Fix: the cell goes to the negative
output during the search.

**Unit gate line woke far too slowly.** In power-down the unit gate line sat at vdd, and only a
10 nA reference diode pulled it down through about 6 pF of unit gates, so the units took over
100 us to reach their current while the search ran 2 to 8 us after pd fell. Running the units at
16 times the current alone would not have woken them in time either. Fix: 66 units of about 73 nA
run at 32 times the step, each summing node feeds a divider of 32 legs of which one delivers, and
the unit line is a diode of about 2.5 uA driven from a reference loop that senses eight replica
units on 510 kOhm.

**DAC reference loop starved at ss.** The reference amplifier's tail had only 15 to 60 mV across
it at 1.62 V, because narrow PMOS have a high threshold there and 200 kOhm of degeneration used
the rest. Fix: a pair of W/L 4 and 150 kOhm, which took `dac_wake` at ss_cold from 1.31 to
1.12 us. The row is still missed at ss_cold and ss_hot (open, `doc/attempts/dac_wake.md`).

**Apparent DAC settling tail.** Trapezoidal ringing on the 0 V meter currents alternated by
20 nA from sample to sample. Fix: gear integration in the DAC's decks.

**Empty summing node.** At code 0 or 63 one summing node carried no current, fell below the
output and leaked for microseconds. Fix: one keeper unit on each node.

## Pedestal

**Model bin error.** A pfet of w=4 l=4 nf=4 stops ngspice at ss_cold ("Vsat at current
temperature is not positive"), and one of w=2 l=8 nf=2 with "Pclm is not positive". Fix: the
cells' mains use w=12 l=4 nf=12, which every corner accepts.

**Mains out of saturation at ss_cold.** With a 29 kOhm Rb the cells' cascode gate sat 49 mV below
the mains' gate at ss_cold, so the mains had 93 mV across them against a Vdsat of 119 mV. The
cancel then lost 1% of its current at `out` = 1.16 V and needed 0.46 V of headroom, against the
0.42 V that 1.62 V and 1.2 V leave (`pedestal` bench). Fix: Rb of 72 kOhm, and the cancel holds
within 1% down to 0.24 V of headroom at ss_cold and 0.33 V at ss_hot.

## Amplifier

**Reset level of node 1.** The second stage's gate sits about 90 mV above the load's diode node at
typical (an operating point of the amplifier alone, run by hand outside CI), so a comparator reset to the diode node would decide away from the closed-loop null by
that step over the first-stage gain. Fix: node 1 is reset to the park level, a replica of the
second stage's gate voltage, which also parks Cc.

**Slow settling after calibration.** When the loop closed, `in` started at VGS1, up to a few
hundred mV above `ref`, and the PI loop's slow mode recovered over about 6 us, so the output
settled 2.6 us after `ready` at tt. Fix: a hold amplifier keeps `in` at `ref` through S_hold during
calibration, and `cal` is high from the controller's reset, so the close moves only the two
amplifiers' offset difference (`close_error_mv` 0.2 to 5.7 mV).

**Settling read against an unsettled level.** The `step` bench took each level's final value
from the last 0.5 us of a 5 us level, while the PI loop's slow mode still moved the output by 0.1
to 0.2% a microsecond there, so it read 1.8 us at ss_cold. Fix of the bench: the final value of
each level now comes from an operating point at that level. Against it the settling was 3.0 us at
tt and 3.6 us at ss_cold, and at ss_hot the output was not within 1% by the end of the 5 us level.

**Slow tail after a large step.** A step that moves the gate by 0.1 to 0.4 V leaves Cc short of
the new level, because the gate moved through the proportional path and the slew boost. Cc then
charges only through Rz, with a time constant of Rz Cc (1.6 us at tt, about 2.6 us at ss_cold),
and `in` stays 30 to 200 mV off `ref` for microseconds, where the units' drain voltage differs
from M1's and the output reads 1 to 2% low. A boost into the first stage's tail cannot help, since
it raises gm_a1 Rz and the integrator alike. Fix: a slew assist moves charge straight into Cc at
ntop, sixteen times the boost's excess current on a rise and twenty times on a fall, in the same
sense as the first stage. `step_settling` went from 3.0 to 1.4 us at tt and to 2.75 us at ss_hot
(`signoff run signoff/vga.toml`, by hand).

**Assist copies of another width.** The first copies of the excess current were 8 um wide against
the 1 um excess diodes and carried 3 times the excess, not 8 times, since the kit's models are
binned by width. Fix: copies of the excess diodes' own size.

**Assist ringing at low current.** Unlimited, the assist drove the slow 1 uA loop after a fall from
20 uA at gain 8 into a 50% overshoot (the `function` bench at ss_cold, waveform written out by
hand). Fix: the source side is limited to about a quarter of the input current by a replica of
M1, switched off outside run so that it draws nothing from the photocurrent in power-down. The
same limit on the sink side closed a positive loop from ntop through node 1, the second stage and
gate, and the operating points of eight benches fell back to transient ones at ss_cold, so the
sink is bounded by its ratio alone.

**Assist leakage into the Miller node.** At ff_hot a 20 um sink on ntop leaked 0.3 nA with its
gate at 0 V, and in run that current flows into node 1, so the closed-loop null moved by about
20 uV and `comparator_flip` read 0.052 mV against 0.05. Stacking two devices cut it by only a
sixth, since most of it scales with width. Fix: a sink of 8 um at l=0.5 with a ratio of sixteen,
0.046 mV, and the source's limit moved to the supply side, so only the switch's drain touches ntop.
At the ff_hot_low_supply crossing (ff, 1.62 V, 125 C) the row still reads 0.056 mV, against 0.038
before the assist (`make crossings`); that case is listed.

**Rise to 10% at gain 8 (open).** After a rise from no input to 1 uA at gain 8 the loop's slow
mode, near 2 us at that current, holds `in` a few mV off `ref`, and the photodiode's 5 pF turns
that slope into a few percent of the output. In `signoff run signoff/vga.toml` the output is not
within 1% by the end of the 5 us level at tt and ff_hot. Listed as `step_settling_low`, with three
attempts in `doc/attempts/step_settling_low.md`.

**First decision before the wake had settled.** After the amplifier gained its slew assist the
mismatch run drew new samples, and in one of them (tt sample 2) the search kept code 31 where 32
was nearest: the first decision, taken 2 us after `pd` fell with 0.21 mV of overdrive, went the
wrong way, and `cal_error_noiseless_mismatch` read 0.47 mV against 0.42. With a wait of four cycles
in place of two the same sample finds code 32 (0.07 mV). The settle count went from ten cycles to
eight, since the assist settles the loop close sooner, so `ready` still rises 13.5 us after `pd`
falls, at least 2.5 us after the output has settled (`signoff sim` of `wake` at tt with 20 samples,
by hand).

**Function bench windows.** The `function` bench averaged the last microsecond of 3 us levels,
and at ss_cold the output still moved by about 0.1% a microsecond there: the 80 uA level at gain 1
read 79.6 uA against a static 80.2 uA (a run of the bench by hand with its waveform written out),
so its gain error could be off by up to about 0.8%. Fix of the bench: the controller is wired with
a forcing path on each line, as in `wake`, and after the transient each level is solved as an
operating point with the found code and the segments that the controller drove at that level.
The windows' figure is printed as `tran_gain_error_pct` (0.46% at tt against 0.13% static).

**Hold loop margin (open).** The hold loop reads 45 to 54 degrees against 60 at no input and at
full scale, because one zero cannot serve M1's 130:1 span of transconductance without slowing the
close; three attempts are recorded in `doc/attempts/hold_margin.md`.

**Hold start-up.** The shared second-stage load woke before the hold stage and Cc started with the
wrong charge, so `gate` ran away, `in` fell to 0 V and 25 mV remained when `cal` fell at ss_hot.
Fix: the hold stage's node 1 and Cc rest on `gate` in power-down, and a 4 uA tail with Rh = Rz/2
halves the slow mode.

**Slow amplifier bias line.** The amplifier's bias line is clamped to vdd in power-down and slewed
back on the 1 uA reference through about 2.3 pF of mirror gates, so it settled 3 us after pd fell,
while the hold loop and the first decisions were already running. The search then kept a code two
steps from the nearest at tt (0.83 mV of error in the `wake` bench). Fix: the bias block sinks
4 uA into four diode units, so the line settles in about 0.5 us and every mirror keeps its current.

**Boost into node 1.** A boost switched straight into node 1 limit-cycled both loops from rail to
rail. Fix: the boost feeds the tail.

**Full-swing boost.** A boost of fixed size overshot by up to 164% and left `in` stuck at the
threshold (5 us of settling). Fix: a boost proportional to the excess current over the threshold,
plus a pull-up of `gate` on the same side, since the second stage's load limits a rising `gate`.

**Ratioed threshold devices.** Threshold devices of different widths gave a ratio of 0.81 instead
of 0.7 and a boost gain of 16 instead of 100 (narrow-width effect). Fix: the threshold is three of
five identical units.

**Close kick.** Node 1 was left at the last decision's level, so the output dipped 20% at the
close and mismatch samples kept a 17 mV slow tail. Fix: one more comparator reset (a park cycle)
before `cal` falls. The second stages' mismatch (about 3 mV sigma) still slows some mismatch
samples, which set the settle count of ten cycles.

**Comparator trip against the loop's null.** The park level lacked the drop across the second
stage's source switch (8 to 12 mV), which put the trip point 0.05 to 0.09 mV from the null. Fix:
an always-on replica of that drop and a 5% narrower park device. Gating the replica with `cen`
first let the park node float to 1.89 V in run and leak 11 nA into node 1 through the reset PMOS
at ff_hot, so its gate goes to vdd and the reset switches are l=0.35.

**Comparator noise over budget (open).** The `noise` bench's estimate is 81 to 123 uV against
60 uV. The first stage's mirror load gives 81% of the noise power at tt. Three attempts are
recorded in `doc/attempts/comparator_noise.md`.

**Leakage in power-down.** Minimum-length logic gates in the amplifier and the cascode bias leaked
about 0.2 uA each at ff, 125 C, 2.5 uA in all. Fix: l=0.5 gates, as in the trim DAC; the `supply`
bench then reads 185 nA at ff_hot. The bias block's own inverters stay at l=0.15: at l=0.5 they
tipped an operating point at ss_cold into the transient fallback.

**Main loop margin at gain 1, ss_cold.** With true operating points at ss_cold the main loop
read 50.3 degrees at gain 1, full scale (crossover 6.4 MHz), below 55. Fix: the second stage at
80 uA (twice the width and current), which moves its output pole out; 55.7 degrees.

**Floating nodes at DC.** The comparator inverter's input (AC-coupled, its auto-zero switch open
outside calibration) and the Miller branch in power-down had no DC path, which made operating
points harder to find. Fix: the auto-zero switch stays closed outside calibration, and S_cc stays
closed in power-down.

**Comparator input with no DC path in calibration.** Between resets the auto-zeroed inverter's
input touches only its coupling capacitor and the open auto-zero switches (about 1e-19 S at
ss_cold), so calibration-mode operating points of the `hold_loop` and `noise` benches fell back to a
transient one at ss_cold. Fix: a keeper sinks 6 to 23 pA from that node, a thousandth of a 13 to
23 nA copy of the bias line. It moves the comparator's flip point by one bisection step (about
2 uV) at ff_cold, ff_hot and ss_hot, and ff_cold now reads 0.0459 mV against 0.05
(`signoff sim`, `comparator` bench). See `doc/attempts/operating_point.md`.

## Release from power-down

**Hand-over while Cc still charged.** With `hold1` and `ntop` parked on `vpark` from the release, Cc
charges from `gate`'s level to `vpark` through the parked switches, and its current flows into
`gate` and through the diode switch into M1. At the first hand-over (0.88 us after `pd` fell, tt,
1 uA at gain 8) M1 still carried about 45 uA of it, and `in` fell from 0.54 to 0.04 V within 60 ns.
Fix: the sense node carries a 1 pF MIM, so the hand-over comes after the charge, and the `ntop`
park switch is wide (w=8) so the charge ends sooner.

**Hold first stage loading vpark.** Enabled by `cen` from the release, the hold first stage saw
`in` far above `ref` and pulled `hold1`, and with it `vpark`, down by up to its boosted tail
current, so Cc kept charging for microseconds. Fix: its tail switch, its boost's tail and the
boost's keepers follow `hen` (cen and woken), like the hold second stage.

**Diode switch drop at 80 uA.** At ss_cold the diode switch (w=2 and w=4, l=0.5) dropped 0.4 V
at 80 uA, so `in` sat at 1.15 V in power-down, before any release. Fix: w=4 and w=16, about
0.1 V; `in` now peaks at 0.82 V at ss_cold.

**Hand-over split by a slow edge.** The sense ramps slowly, and on the ramp the load switch turned
on about 10 ns before the hold second stage (three gates later): the load drove `gate` up 0.13 V
with nothing sinking, and `in` fell to 0.057 V at ss_cold. Fix: two inverters square the ramp,
the load switch takes `wokenb` and the hold stage's enable is one NOR gate after it; `in` now
stays at or above 0.14 V at every corner.

## Large-error path and steps

**Large-error path: thresholds off by the kit's fingers.** The window detector's 10 uA threshold
sinks and its tail were first drawn as multi-finger devices against single-finger diodes, and read
6.1 uA and 10.5 uA instead of 10 and 12 uA (`signoff sim`, `step` bench, tt), so the path never
turned on. Fix: each ratio is repeated single units, as elsewhere in the amplifier.

**Large-error path: slow threshold node.** The path's first sinks (w=20 l=2) sat in triode at the
side's node and loaded it with about 0.2 pF of channel, so the side took 80 ns to reach its diode's
threshold. Fix: short sinks of w=1 l=0.5.

**Large-error path: limit cycle.** With a pair near weak inversion and five times the excess into
node 1, the path swung node 1 between 0.3 and 0.9 V at 40 MHz through a full-scale step at tt, and
at twice the excess it still rang at 25 ns. Fix: a pair in strong inversion (w=4 l=1), whose push
grows over about 0.3 V of error, at twice the excess.

**Slew boost kicks gate after the path.** The boost's 50 um devices turn on about 200 ns into a
step, after the path has already moved gate, and the boost's own pull-up on gate (XMxu) then lifted
the output to 2.4 times its final value. Fix: XMxu is removed; the boost's tail and the assist stay.
Holding the boost off while the path was on cut the gain-1 overshoot to 6% but left the input
20 to 40 mV off for 3 us and missed `step_settling`; it was not kept.

**Phase margin from the path's tail.** Its 56 um tail on the amplifier's bias line took the
margin at ss_cold from 55.64 to 54.95 degrees, below the 55 of the row, while its four devices
on node 1 cost about 0.1 degree. The bias line also drives the second-stage load's gate. Fix: the
tail's mirror has a diode of its own, fed from the path's NMOS threshold line: 55.45 degrees.

**Input held near 1 V at ss_cold.** With the photodiode's junction, a full-scale rise at ss_cold
lifted `in` past about 0.45 V before the loop reacted, where the first stage's and the detector's
PMOS pairs have no headroom left at 1.62 V; the junction then carried the light and `in` stayed at
1.19 V with the output at 8 uA for the rest of the level. Fix: an NMOS on `in` feeds the high side
of the detector from its threshold voltage up, so the path pulls `in` back, and the detector pair
is twice as wide with no switch above its tail (the tail's diode is pulled up outside run instead).
`in` still peaks at 0.76 V at ss_cold, which is open (`signoff/pending`).

**Transient fallback in the step bench at ss_cold.** With the first path, the `step` bench's
operating points for 80 uA at gain 1 and for 10 uA at gain 8 at ss_cold found no solution by gmin
or source stepping and fell back to transient ones, which rested with `in` near 1 V and the output
at 8.3 uA: the state of the note above. A `.nodeset` of `in` and the detector's sides did not help.
Fix: the same as above; with the wider pair and no tail switch every operating point of the `step`
bench converges at the five corners.

**Step settling lost in the mismatch run.** With the large-error path in, 6 of 20 samples at tt
did not settle within their 5 us level (`step`, `--samples 20`). In the worst ones the path and the
loop fell into a relay cycle near 10 MHz: the 1 uA hysteresis current made the push jump by 2 uA at
entry and exit, which moved `gate` by 46 mV through Rz, enough to trip the other side. The
detector's threshold sinks (w=1 l=0.5) spread each threshold by about 50 mV, so in some samples a
side sat on at balance and in others let go near 25 mV. A flag tripped on a current copy of the
excess alone did not help (sample 4 then cycled for the whole level). Fix: no hysteresis, so the
push fades to nothing at the threshold, and threshold units of w=1 l=2 in strong inversion: the 20
samples settle in 0.82 to 2.08 us.

## Benches

**Compliance sweep at ss_cold.** The DC sweep of the output at gain 1 and 80 uA found no operating
point by gmin or source stepping, fell back to ngspice's transient solution at each point, read
droops of 15 to 25% and took over ten minutes. A transient run of the same case (by hand, outside CI) shows 0.1%. Fix: the
bench settles the loop at 1.0 V and ramps the output slowly down to 0.5 V in a transient.

**Transient fallback at ss_cold.** Every bench that runs `vga_core` in run mode found no
operating point at ss_cold by gmin or source stepping, and ngspice fell back to a transient one;
in the `wake` bench that took the transient value of `pd` at time zero, powered the core down and
printed 270 mV. With ideal 1 uA bias currents the same decks converged. Three causes were found
and fixed. A supply sweep of the bias showed a second state between 1.08 and 1.22 V, where the
start-up held vpg low and the PMOS cascodes copied their gate diode 1:1, so the core rested at
12 nA at the sense threshold; the diode is now at half width. gmin stepping loaded the joins of
the ten-bar cascode-gate resistors, the bias core resistor and the trim DAC's reference and
degeneration resistors, which held the lines off until the last steps; each is one bar now. The
bias's short power-down clamps leaked enough at the hot corners to hold a start-up state at low
supply; they are l=1. The trim DAC's cascode diode was fed from its reference loop's drive node,
a second path through that loop; it has a sink of its own now, and the loop's dominant pole went
to 0.6 pF to keep its margin. The last calibration-mode points of the `noise` and `hold_loop` benches
converged once the comparator inverter's input had a DC path (see the amplifier's notes).

**Operating point restarts the controller.** An operating point after the wake transient starts
the cosimulated controller from its reset, so its outputs all read 0. Fix: the `wake` bench wires
the controller as `vga` does, with a forcing path on each control line, and holds the found code
for the three operating points.

**Loop break at a pair's drain.** Tian's method broken at one drain of a differential pair read a
loop gain near 1, because half the signal returns through the other side of the pair and the tail,
around the break. Fix: the hold loop is broken at its input device's gate; `benches/margins.py`
broken at M1's gate reproduces the `loop` bench's margins (62.7 and 74.4 degrees at tt).

**Vectors lost between analyses.** In an ngspice control block a vector made by `let` belongs to
the current plot, and the next analysis makes a new plot, so sweeps that kept results in vectors
failed. Fix: values kept across analyses are shell variables (`set`), and each sweep compares as
it goes.

**Stub core with no DC path on the gate.** A stand-in core for the first cosimulation had no DC
path on `gate`, so the operating point was singular. The real core has one through S_hold and the
second stage.

**A second transient in one dark deck.** The first `dark` deck ran both photodiodes, one
transient after the other with `alterparam` and `reset`; the second always kept trim code 31
against 33, whichever photodiode it carried, and read 0.80 to 0.94 mV against 0.6. Fix: a deck for
each photodiode (`dark`, `dark_junction`); see `doc/attempts/dark_error.md`.

## Mirror layout

**Latch-up tap distance.** Magic's full rules gave 18 LU.2 errors: cascode islands near the
centre lay over 15 um from a substrate tap. Fix: a tap strip in the gap above M1, joined to the
ring in li.

**Ideal wire loads in the schematic.** LVS refused the schematic's estimated wire-load
capacitors. They are removed, since extraction now supplies that capacitance (the extracted gate
net carries 76 fF, against the 20 fF estimated).

**Unbounded gate drive in the mirror bench.** The first `mirror_gain` bench drove the gate with an
unbounded amplifier, and at gain 1 the operating point settled with `in` at 0.86 V (6.8% error).
Fix: the bench's gate drive is bounded to the rails.

## Model and controller benches

**Slow M1 sweep.** The model bench's gate sweep of M1 shared a deck with the ideal-loop circuit,
which redid gmin stepping at each of its 401 points, so it took over a minute at ss_cold and
ff_hot. Fix: M1 has a deck of its own, 23 s at ss_cold.

**EKV fit off by 4 to 7%.** The fit used one shape of gm/I and another for the gate voltage, and the
test on a synthetic sweep caught it. Fix: the exact gm/I of the same form in the fit and the model.

**Model gain depended on its wait.** With the Rz fault applied, the model's gain read 7.9884 against
7.9936 after a fixed 20 us wait. Fix: the bench waits until the output moves less than 1 ppm a
microsecond, and gives no figure after 10 ms.

**Decks run without signoff's start-up file.** By hand, without `ngbehavior=hsa`, the input-node
errors at forced codes came out about 75 uV off. Inside the command bench they match the `offset`
bench exactly.

**Unknown check in Icarus.** In Icarus 13, `$isunknown` reported a concatenation of a 1-bit `logic`
and a vector as unknown with every bit known, so the logic bench's first check failed at time
zero. Fix: the benches reduce the bits with XOR and compare with `1'bx`.

**Nearest code at a step's midpoint.** Near a step's midpoint the model's 30 uV comparator flip
error makes either code equally good, and the first runs failed there. Fix: a margin of 0.1 mV of
error difference, twice the comparator row's limit, printed whenever it is used.

## Trim DAC

**Mid-scale step in a mismatch sample.** With new mismatch draws, one sample at ff_hot stepped
0.91 mV from code 31 to 32, where every unit changes summing node, and the search kept the code
below with 0.63 mV of error against the 0.42 mV noiseless share. Fix: the units are 0.7 by 7 um
instead of 0.5 by 5 um, twice the area; the worst error is 0.24 mV over 10 samples at ff_hot and
0.28 mV over 20 at tt (`signoff sim`, `wake`).

**Model deck's operating point at ss_cold.** Units of 1 by 10 um, tried first, made the `model`
bench's amplifier deck fall back to a transient operating point in calibration mode at ss_cold,
with `in` at 1.79 V, for every line diode from w=10 to 18 and every reference-loop capacitor from
0.4 to 1.2 pF tried; `benches/model.py` refuses that, so `model_agreement` had no figure there in
two clean-clone runs. With units of 0.7 by 7 um the deck converges at every corner (`signoff sim`,
`model`). Why the larger units upset that operating point was not found; node 1, which runs open
loop in calibration, is the first place to look.
