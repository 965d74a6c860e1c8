# Design failures

Each failure met while building the first transistor circuit, with its cause and the fix. Open
failures say so and have a row in `signoff/pending`. Every figure here is from the schematic.
Unless a note names another run, it comes from `signoff run signoff/vga.toml` in a clean clone
(`make test`); block figures name their deck, run once by hand outside CI.

## Bias

**Start-up sense fooled at ff_hot.** During the supply ramp the core stuck with its PMOS cascodes
off while leakage held the NMOS gate line at 0.38 V, so a sense that watched that line alone took
the core for running. Fix: the sense pull-down goes through a cascode gated by the NMOS cascode line.

**Start-up stuck at ss_cold.** With pd low from the start, the core stayed with the PMOS cascode
line at 0.75 V, because the sense pull-up (gate on the NMOS line) was too weak cold. Fix: the
pull-up's gate goes to vss, a fixed load of 0.35 to 1 uA against twice the core current.

**Model bin error.** A pfet of w=0.42 l=20 stops ngspice at the ss corner ("Pclm is not positive").
Fix: w=0.5 l=20 wherever a long narrow PMOS is needed.

## Cascode bias

**Slow vcas at ss_cold.** 0.76 uA had to slew nine 20 um2 PMOS gates and took 1.43 us, longer than
the wait. Fix: smaller mirror units (w=5 l=0.5) and an 8 times mirror, 0.81 us.

**Bottom drain voltage rises with temperature (open).** vcas is a diode voltage plus a resistor drop
carried by the constant-gm current, so the units' bottom drain moves from 0.26 V at ss_cold to
0.49 V at ff_hot, against M1's 0.3 V (deck `tests/cases/bias_dc.sp`). At 80 uA and 125 C this adds
about 2% of gain error; the `gain` bench reads 3.16% at ff_hot.

## Trim DAC

**Leakage at ff_hot.** Minimum-length inverters and power-down pulls leaked about 1.2 uA in
power-down and cut the 10 nA unit reference (deck `tests/cases/trim_dac_dc.sp` at ff_hot). Fix: l=0.5 inverters, l=1 pulls and dump switch.

**Rounding cell in the wrong direction.** Steered to the positive output, the cell raised every
trial level and the search kept the code below the nearest one. Fix: the cell goes to the negative
output during the search.

**Unit gate line wakes far too slowly (open).** In power-down the unit gate line sits at vdd, and
only the 10 nA reference diode pulls it down. The line carries about 6 pF of unit gates, so the
units take over 100 us to reach their current (deck `tests/cases/trim_dac_wake.sp`, run by
`tests/test_trim_dac.sh`), while the search runs 2 to 8 us after pd falls. The
time constant of any diode at the unit current density is the unit's gate capacitance over its
subthreshold gm, near 1 us for 36 um2 at 2.5 nA, so a line driver alone is not enough. A PMOS
follower has no headroom at ss_cold and an NMOS follower loop slewed too slowly when stable. The
calibration therefore does not trim yet: the wake bench at tt keeps close to the untrimmed error.

## Amplifier

**Reset level of node 1.** The second stage's gate sits about 90 mV above the load's diode node at
typical (an operating point of the amplifier alone, run by hand outside CI), so a comparator reset to the diode node would decide away from the closed-loop null by
that step over the first-stage gain. Fix: node 1 is reset to the park level, a replica of the
second stage's gate voltage, which also parks Cc.

**Slow settling after calibration (open).** When the loop closes, `in` starts at VGS1, up to a few
hundred mV above `ref`. The boost drives the gate hard, `in` undershoots, and the integrator of the
PI loop then recovers with a time constant near 1.5 us at 1 uA. At tt the output settles 2.6 us
after `ready` rises (`wake` bench). A smaller boost (30 instead of 100 times) did not help in a run
of the same deck by hand outside CI.

**Comparator noise over budget (open).** The `noise` bench's .noise estimate at tt is about 100 uV against 60 uV,
integrated from 100 Hz to 667 kHz with gm_a1 near 8.5 uS.

**Floating nodes at DC.** The comparator inverter's input (AC-coupled, its auto-zero switch open
outside calibration) and the Miller branch in power-down had no DC path, which made operating
points harder to find. Fix: the auto-zero switch stays closed outside calibration, and S_cc stays
closed in power-down.

## Benches

**Compliance sweep at ss_cold.** The DC sweep of the output at gain 1 and 80 uA found no operating
point by gmin or source stepping, fell back to ngspice's transient solution at each point, read
droops of 15 to 25% and took over ten minutes. A transient run of the same case (by hand, outside CI) shows 0.1%. Fix: the
bench settles the loop at 1.0 V and ramps the output slowly down to 0.5 V in a transient.

**Offset bench at ss_cold (open).** The operating points at ss_cold converge only by source
stepping, and at code 0 the loop reads 0.3 V of error, so the range printed there (287 mV) is not a
true figure. The other corners read 18 to 20 mV.

**Vectors lost between analyses.** In an ngspice control block a vector made by `let` belongs to
the current plot, and the next analysis makes a new plot, so sweeps that kept results in vectors
failed. Fix: values kept across analyses are shell variables (`set`), and each sweep compares as
it goes.

**Stub core with no DC path on the gate.** A stand-in core for the first cosimulation had no DC
path on `gate`, so the operating point was singular. The real core has one through S_hold and the
second stage.
