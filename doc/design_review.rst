Design review results
=====================

The plan of the current VGA was reviewed before design by reviewers who had no part in it. Each
fault below was shown with a failing case, the plan was changed, and the first transistor circuit
follows the changed plan. The last column names the bench or run that covers the case. Benches
are in ``benches/`` and their rows in ``signoff/vga.toml`` and the specification's limits.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Phase margin at gain 1, 80 uA, cold: the mirror pole, the Rz-C1 pair at node 1 and the
       gate load of seven off units in triode bring the margin below 55 degrees.
     - high
     - gm_a1 near 10 uS and Rz near 25 kOhm; units of 54 um2 (gate load estimated by hand near
       3.8 pF at gain 1);
       second stage at 40 uA; Cc bottom plate on the gate; trim DAC outputs cascoded.
     - ``loop`` bench at every corner, every gain, 1 uA and full scale; rows ``phase_margin``
       and ``loop_gain_margin`` (at least 10 dB)
   * - 2
     - A switch in series with the gate (S_out) costs 4 to 18 degrees at ss_cold.
     - high
     - No switch between the second stage and the gate. In calibration the second stage is
       disabled by a switch in its source and one in series with its load's drain; a replica
       stage drives the comparator. Cc and Rz run from node 1 to the gate, S_cc on the node-1 side.
     - ``loop`` bench; the ``amp`` netlist
   * - 3
     - Large light steps slew at I_tail/Cc, near 15 mV/us, so full-scale steps take 6 to 15 us.
     - medium
     - Slew boost into the first-stage tail, on only beyond about 20 mV of error and off in
       calibration.
     - ``step`` bench, gains 1 and 8; row ``step_settling`` (at most 3 us)
   * - 4
     - The search truncates, the step grows with temperature, and the mid-scale carry is not
       budgeted.
     - high
     - Rounding cell of half a step that lowers every trial level during the search; DAC unit
       set by ref across a res_high_po; top three bits unary.
     - ``offset`` bench (codes 0, 15/16, 31/32, 47/48, 63); ``wake`` at every corner; rows
       ``cal_error``, ``cal_error_mismatch``; the controller's cosimulation test checks the
       rounding on two targets
   * - 5
     - The comparator decision rests on the reset level and the reset switch's charge.
     - high
     - Auto-zeroed, AC-coupled buffer; node 1 equalised by a complementary switch with half-size
       dummies; two cycles a bit, 750 ns of integration.
     - ``comparator`` bench: flip point against the closed-loop null; row ``comparator_flip``
       (at most 0.05 mV)
   * - 6
     - Comparator noise is not in the budget and transient runs are noiseless.
     - medium
     - gm_a1 near 10 uS, 750 ns decisions, 3 sigma of noise carried in the budget.
     - ``noise`` bench, an estimate from .noise; row ``comparator_noise`` (at most 60 uV)
   * - 7
     - The slow closed-loop mode after calibration could let ``ready`` rise early, and the 1%
       band is below the simulator's default tolerance.
     - medium
     - Cc's node-1 plate parked on a replica of node 1; wake time read on the output current
       with reltol 1e-4 as the later of ``ready`` and the last exit from the band; input error
       averaged over 2 us late in the run.
     - ``wake`` bench; row ``ready_margin`` (at least 0)
   * - 8
     - The start-up bench could not show start-up finishing.
     - medium
     - Two cases per corner: a 100 us supply ramp with pd low, and pd released at full supply;
       the bench prints the start-up branch current and the bias error.
     - ``startup`` bench; rows ``startup`` and ``startup_branch`` (at most 1% of the bias)
   * - 9
     - cal_error read only at 1 uA misses the triode second stage at zero input, ff_hot.
     - medium
     - The wake bench holds the trim and reports the worst of 1 uA at gain 8, zero input and full
       scale at gain 1.
     - ``wake`` bench at every corner

Review of the first circuit and of the revised plan
---------------------------------------------------

The first transistor circuit was reviewed on its netlists, its wake waveforms and one sign-off
run, and the revised plan once more. Each case below was fixed in the plan and then in the
circuit; the last column names what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10, 19
     - The trim DAC's unit gate line wakes in over 100 us, so the search runs before the DAC has
       its current; running the units at 16 times the current alone still takes several us.
     - critical
     - Units at 32 times the step with a fixed divider at each summing node; the unit line is a
       diode of about 2.5 uA driven inside the DAC's reference loop, which senses eight replica
       units on 510 kOhm; no nanoampere line is clamped to a rail in power-down.
     - ``dac_wake`` bench and row (at most 1 us); ``dac_loop`` bench, row ``dac_loop_margin``
       (at least 60 degrees); ``tests/test_trim_dac.sh``
   * - 11
     - Operating points at ss_cold fall back to a transient solution.
     - high
     - The bias's cascode-gate diode at half width (its start-up folded between 1.08 and 1.22 V
       of supply at ss_cold), long resistors as single bars, the bias's power-down clamps at l=1.
       The DAC's cascode diode got a sink of its own outside the reference loop, and the
       comparator inverter's input a keeper of a few pA, after which no bench falls back at any
       corner (five attempts in ``doc/attempts/operating_point.md``).
     - every bench at every corner; signoff's notes
   * - 12
     - Gain grows with the number of units because ``vcas`` does not track the units' current.
     - high
     - ``vcas`` from a replica unit and cascode on ``gate`` held at ``ref`` by a two-stage servo in
       ``cascode_bias``.
     - ``gain`` bench at every corner (row ``gain_accuracy``); ``vcas_loop`` bench, row
       ``vcas_margin``
   * - 13, 21
     - The slew boost fails under mismatch, and its idle current differs between calibration and
       run.
     - high
     - Threshold from three of five identical units; a boost proportional to the excess; armed in
       calibration with both inputs on ``ref``, so it idles alike in both modes.
     - ``step`` bench at every corner and in the mismatch run (rows ``step_settling``,
       ``step_settling_mismatch``); row ``cal_error_ff_hot_mismatch``
   * - 14, 20
     - cal_error is read while the loop still settles, and a drift test cannot pass in time.
     - high
     - The ``wake`` bench holds the found code and solves operating points at 1 uA at gain 8, no
       input and full scale at gain 1, in the same run; the transient's last 2 us are reported as
       ``tran_error_mv``.
     - ``wake`` bench: rows ``cal_error``, ``cal_error_mismatch``, ``cal_error_noiseless`` and
       their stretch rows
   * - 15, 18
     - ``ready`` rises before the output settles, because the close from a diode-connected M1 moves
       1.35 pC through the PI loop's slow mode.
     - high
     - A hold amplifier keeps ``in`` at ``ref`` through S_hold in calibration; ``cal`` is high from
       the controller's reset; a park cycle resets node 1 before the close; ten settle cycles. The
       hold loop's margin is still under 60 degrees (pending, ``doc/attempts/hold_margin.md``).
     - ``wake`` bench: rows ``close_error`` (at most 10 mV), ``ready_margin``, ``wake_time`` and
       their mismatch rows; ``hold_loop`` bench, row ``hold_margin``
   * - 16, 22
     - Comparator noise is 81 to 124 uV against 60 uV.
     - medium
     - Contributors named from .noise (the first stage's mirror load, 81%); three attempts
       recorded. Not closed.
     - ``noise`` bench (row ``comparator_noise``, on the pending list); ``comparator`` bench
   * - 17
     - Power-down current is 2.3 uA at ff_hot.
     - low
     - Minimum-length logic gates leaked about 0.2 uA each; they are l=0.5 now.
     - ``supply`` bench (``powerdown_current``, reported)
   * - 23
     - The static residual after the search is over the noiseless budget and mostly systematic.
     - high
     - The ``wake`` bench splits it into the rounding share (the nearest code's error) and the
       search's share (what the found code adds), and the ``comparator`` bench gives the trip
       point against the closed-loop null; the amplifier's bias line, which woke after the first
       decisions, was the largest part and is fixed.
     - ``wake`` bench (``rounding_mv``, ``search_error_mv``); row ``comparator_flip``

Further points
--------------

* fz must hold at ff_hot, where res_high_po and MIM are both low: covered by the ``loop`` bench at
  ff_hot.
* The cascode-gate switches pass ``vcas`` through minimum-length PMOS devices, and each ``cas_k``
  settles within the wait: ``startup`` prints ``vcas_settle_us``.
* The comparator buffer is off in power-down and in normal operation: it is powered only while
  ``cal`` is high, and ``supply`` measures the quiescent current.
* The pre-trim error is the mean of codes 31 and 32: ``offset`` bench.
* The first-stage tail is one wide PMOS: ``amp`` netlist.
* S_ref sits on the sensing input: ``amp`` netlist.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - #
     - Case
     - Status
   * - 1
     - The controller has no power-on reset, so a supply ramp with pd low can leave it in any
       state, flagged ready with a random trim.
     - The pin table states that pd must be high until the supply is valid. The ``power_on`` bench
       ramps the supply over 10 us with pd high, then releases it, at every corner (own rows
       ``power_on_wake_time`` and ``power_on_cal_error``).
   * - 2
     - The calibration error row leaves no room for comparator noise.
     - Rows of the project's own hold the noiseless error at 0.42 mV at every corner and in the
       mismatch run (``cal_error_noiseless``, ``cal_error_noiseless_mismatch``), and the noise row
       holds at every corner.

Changes made while building
---------------------------

* Node 1 is reset to the park level (a replica of node 1's closed-loop voltage) rather than to the
  load's diode node. The second stage's gate sits near 90 mV above the diode node at typical (an
  operating point of the amplifier on the schematic, run by hand outside CI), and
  a decision taken at the diode level would differ from the closed-loop null by that step divided
  by the first-stage gain. Covered by the ``comparator`` bench.
* The rounding cell lowers the trial level by half a step (it steers one unit to the negative
  output) because the search keeps a bit when the comparator asks for more code.
* The amplifier's bias line takes 4 uA into four diode units instead of 1 uA into one. Clamped to
  ``vdd`` in power-down, the 1 uA line settled 3 us after ``pd`` fell, after the first decisions
  of the search. Covered by the ``wake`` bench (``search_error_mv``).
* The second stage runs at 80 uA instead of 40 uA, so the main loop keeps 55 degrees at gain 1,
  full scale, ss_cold, now that the operating points there converge. The quiescent current rises
  to about 115 uA at tt, within the 160 uA limit. Covered by the ``loop`` and ``supply`` benches.
* A slew assist moves charge straight into Cc at the Miller node, twenty times the slew boost's
  excess current, in the first stage's sense. After a large light step the gate moves through the
  proportional path, Cc is left short of the new level and charged only through Rz, and ``in``
  stayed tens of mV off ``ref`` for several microseconds. The source side is limited to a quarter
  of the input current so the slow low-current loop does not ring. Covered by the ``step`` bench
  at every corner and in the mismatch run (``step_settling``, ``step_settling_mismatch``).
* The controller waits four cycles before the search instead of two, and counts eight settle
  cycles instead of ten, so ``ready`` still rises 13.5 us after ``pd`` falls. In one mismatch
  sample the first decision, taken 2 us after ``pd`` fell, went the wrong way with 0.21 mV of
  overdrive. Covered by the ``wake`` bench (``cal_error_noiseless_mismatch``, ``ready_margin``).
* A keeper of 6 to 23 pA gives the comparator inverter's input a DC path in calibration, where
  only off switches touched it and the operating points of the ``noise`` and ``hold_loop`` benches
  fell back to transient ones at ss_cold. Covered by every bench's operating point at ss_cold
  and by the ``comparator`` bench.

Review of the slew assist
-------------------------

The slew assist, the longer wait and the static levels of the ``function`` bench were reviewed by
a reviewer with no part in them, on the schematic, each case run against the same deck with the
assist's devices removed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The unlimited sink slows low-current rises at gain 8: none to 1 uA at ss_cold took 2.58 us
       against 1.35 us without the assist, with a 9.6% second overshoot, and the sink peaked at
       9 uA for 5 uA of input.
     - low
     - The sink's ratio went from twenty to sixteen times the excess current on a device of a
       fifth of the area. A limit scaled by the gate closes a positive loop (see the failure log),
       so none is used. The case was added to the ``step`` bench; at tt the output is still not
       within 1% by the end of its 5 us level, so it stays open.
     - ``step`` bench, own row ``step_settling_low`` (open, on the pending list)
   * - 25
     - The source limit's replica of M1 sat on ``gate`` with no switch, so in power-down it drew a
       36th of the photocurrent (2.35 uA at ff_hot with 80 uA of light, against 0.18 uA).
     - low
     - A switch on ``run`` in series with the replica.
     - ``supply`` bench (power-down current, reported, no input); the case with light was run
       by hand only
   * - 26
     - The source limit is not a quarter of the input current: the replica's 1 um finger is in
       another width bin than M1's 9 um fingers, so the share is 0.16 to 0.29 over the corners.
     - low
     - Stated as such in the netlist. The limit only has to keep the slow loop from ringing after
       a fall, which the ``function`` bench's fall to 1 uA at gain 8 shows.
     - ``function`` bench (``tran_gain_error_pct``, reported)

Points noted without a fault of the change: the ``function`` row now reads static levels, so a
failure that shows only in the transient would pass it, and the transient's figure is printed
beside it. The ``wake`` bench releases ``pd`` on a clock edge, so at ss_cold the synchroniser
takes it one cycle early and ``ready`` comes 13.0 us after release. A fall from 10 to 0.5 uA at
gain 8 takes about 9 us at ss_cold, with or without the assist, and no row covers falls.

Rows of the model, the controller and the flow
----------------------------------------------

These rows came with the real-number model, the controller's benches and its flow. Each names the
bench that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Row
     - What it holds
     - Covered by
   * - ``model_agreement``
     - The model's gain at setting 8, built from the mirror's segment ratios and the loop's static
       accuracy measured on the blocks at the same corner, within 2% of the transistors'.
     - ``model`` command bench (``benches/model.py``), every corner; fault ``amp_rz_tenth_length``
       moves the model's mid-band gain and pole
   * - ``logic_bench``
     - The controller around the model finds the nearest code over the trim range and about every
       code boundary, survives ``pd`` during a search, raises ``ready`` on its cycle count and
       decodes the gain.
     - ``logic`` command bench in Icarus; fault ``ctrl_rounding_held``
   * - ``logic_reset``
     - No output of the controller is X or Z after ``pd``, from any phase of the clock and from
       unknown inputs.
     - ``reset`` command bench in Icarus
   * - ``flow_setup_slack``, ``flow_hold_slack``, ``flow_violations``
     - The controller routed by the stock flow on sky130_fd_sc_hd at 2 MHz, slow and fast corners
       with a 5% derate, with no negative slack and no routing violation.
     - ``flow`` command bench (``flow/run.sh``); faults ``flow_cmp_late`` and
       ``flow_route_first_pass``
   * - ``power_on_wake_time``, ``power_on_cal_error``
     - After a 10 us supply ramp with ``pd`` high, the wake-up and calibration meet the wake
       time and calibration error limits.
     - ``power_on`` bench, every corner

Review of the closed circuit and of the revision for the dark and large signals
-------------------------------------------------------------------------------

The closed circuit was reviewed on its netlists, its wake, step and release waveforms, a clean-clone
sign-off run and the scripts that make its figures; the revision that followed was reviewed by hand
before it was built. The cases below held. Rows 30 to 34 name work that is still to come.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - Power-down release under light: at ss_cold with 80 uA at gain 1 the hold second stage is
       enabled the moment ``pd`` falls, before its load has current, so ``gate`` falls and ``in``
       runs 0.95 V above the supply.
     - high
     - Release sequencing: M1 stays diode-connected, the second-stage load off and ``hold1`` and
       ``ntop`` on ``vpark`` until a sense on the amplifier's bias line fires.
     - ``release`` bench, 80 uA at gain 1 and 1 uA at gain 8; rows ``release_in_max`` and
       ``release_in_min``; fault ``release_sequencing_undone``
   * - 28
     - No light: with the specification's photodiode the wake takes about 20 us and ``ready``
       rises before the output settles; with a gigaohm photodiode ``in`` sits 290 mV below
       ``ref`` after the wake and later light pulses are lost.
     - critical
     - Input pedestal into ``in``, cancelled at ``out`` less k, with the release sequencing.
     - ``dark`` bench with both photodiodes; rows ``dark_wake_time``, ``dark_ready_margin``,
       ``dark_error``, ``dark_output``; ``dark_op`` bench, row ``dark_output_mismatch``
   * - 29
     - Full-scale light steps drive ``in`` to 2.62 V and the output to 2.4 to 2.8 times its final
       value; the settling row reads only the settling time.
     - high
     - Large-error path on node 1; peaks judged. The slew assist's charge is not bounded yet.
     - ``step`` bench with the photodiode's junction; rows ``step_in_max``, ``step_in_min``,
       ``step_overshoot`` and their mismatch rows
   * - 30
     - Comparator noise of 80 to 122 uV per decision against 60 uV gives a tail of calibration
       errors beyond 0.6 mV that the noiseless transient cannot show.
     - medium
     - Still to come: the mirror load's share cut at its cause, a wake bench with the comparator's
       noise injected from a seeded source, and the model's yield record.
     - ``noise`` bench, row ``comparator_noise`` (pending)
   * - 31
     - Cc cannot be drawn as netlisted: eight MIMs of 66 um a side, while the kit's generator stops
       at 30 um.
     - medium
     - Still to come, when the amplifier is drawn: Cc from units within the kit's limits, stacked,
       with the extracted ``gate`` load in the loop bench.
     - none yet
   * - 32
     - The whole-circuit gain rows judge forced operating points; the transient's own gain error and
       ``ready`` are printed but not judged.
     - medium
     - Still to come: rows on the transient's figures.
     - ``function`` bench (``tran_gain_error_pct``, reported)
   * - 33
     - ``model_agreement`` cannot fail for a wrong mirror, and the model's pole is compared with no
       transistor figure.
     - medium
     - Still to come: a planted fault in the model's equations and a pole row against the
       ``bandwidth`` bench.
     - ``model`` bench
   * - 34
     - The margin script does not check that the return ratio is negative feedback, and margins
       are read at 1 uA and full scale only.
     - medium
     - Still to come: a sign check with its test, and five or more currents a gain.
     - ``loop`` bench
   * - 35
     - The gain pins were decoded before their synchroniser, so a change of both pins that is not
       simultaneous gave one cycle of a third gain.
     - low
     - Both pins are synchronised, then decoded (with 41).
     - ``logic`` bench, skewed changes of both pins
   * - 36
     - Falling light edges at 40 uA: ``in`` reaches 0 V 130 ns into the edge while the units still
       sink 26 uA, about 3 pC of output charge with no light.
     - high
     - Large-error path with a time budget of Cpd x 0.2 V / I, acting on node 1.
     - ``pulse`` bench at 5 uA gain 8, 40 and 80 uA gain 1; rows ``pulse_charge``,
       ``pulse_in_max``, ``pulse_in_min``
   * - 37
     - A diode switch closed for large errors cannot hand back: it holds ``in`` at VGS1 and never
       opens.
     - high
     - Nothing in run connects ``in`` to ``gate``; the large-error path acts on node 1 and exits on
       its own threshold. Its push fades to nothing at the threshold: a hysteresis current made
       the push jump at entry and exit and set off relay cycles in mismatch samples.
     - ``step`` bench, the path's exit time and the input error 1 us after it (reported)
   * - 38
     - Waiting for the second-stage load alone still lets the hold stage pull ``gate`` down 0.05 to
       0.11 V at 80 uA, and ``in`` climbs past 0.9 V.
     - high
     - ``hold1`` and ``ntop`` held on ``vpark`` until the sense fires; then the diode switch opens,
       the hold stage starts and ``hold1`` is released in one edge.
     - ``release`` bench, the excursion in the first 200 ns after the hand-over (reported)
   * - 39
     - An exact output cancel leaves a zero-mean dark output, so half the parts source current
       into the ADC.
     - medium
     - The cancel is (1 - k) x gain x I_ped with k of 5 to 10%, so the dark output is a sink.
     - rows ``dark_output`` and ``dark_output_mismatch``
   * - 40
     - The photodiode's junction clamps ``in`` near 0.35 V forward, so the 0.9 V bound for steps
       rested on a wrong premise; the lower bound comes from M1's saturation.
     - medium
     - ``in`` at most 0.55 V while light is measured; the release, dark, step and pulse benches
       give the photodiode a junction (``benches/photodiode.spice``).
     - ``step`` and ``pulse`` benches
   * - 41
     - Synchronising each pin before decoding still lets 01 to 10 show 11 for a cycle.
     - low
     - A new code is taken only after the synchronised pins read the same on two successive
       cycles.
     - ``logic`` bench, a change of both pins skewed by a quarter period; fault
       ``ctrl_gain_unfiltered``
   * - 42
     - ``ready`` stays high through a gain change while the output settles; the pin tables called
       it settled.
     - low
     - The README and the datasheet say that ``ready`` covers a wake only.
     - no row; the specification sets none
