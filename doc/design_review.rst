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
     - The pin table states that pd must be high until the supply is valid. A whole-circuit bench
       of that supply ramp is not built yet and is listed as pending.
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
