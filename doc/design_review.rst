Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases
through it by hand and reported faults they could show. A second reading of the plan added the zero-load
wind-up case (W1). The table gives each finding, the fix taken, and the testbench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - At tt and zero load a plain inverter on a starved ring node (about 120 ns edges) burns about 1 uW of
       crowbar current, which puts quiescent power at 3.7 to 4.9 uW and converter efficiency at 54 to 61%.
     - high
     - Every gate on a starved node limits its own current. Edges are squared by starved inverters at four
       and sixteen times the trimmed current, then a long-channel limited inverter, before any plain gate.
       The plan's starved Schmitt stage was built first and dropped, because its regenerative trip stopped
       the simulator (see the record of design failures).
     - ``osc_trim`` edge times and clock power at every corner (rows ``clock_edges`` and ``clock_dead_time``),
       ``quiescent`` and ``steady``.
   * - R2
     - At ss_cold and 20 uA an inverter-sized replica at +1.5 sigma asks 19 mV more than the headroom and
       carries 7.6 nA.
     - high
     - Replica of 17 series minimum-length devices, 2.2 um² of gate (sigma about 2.6 mV), sized for 0.38 V at
       typical, with 2 sigma in the headroom stack.
     - ``replica`` at ss_cold, ten draws, at 1 and 20 uA; ``startup.clearance_mv``.
   * - R3
     - At tt and zero load the pass device carries only 10 nA, its pole falls to 0.45 kHz and the margin is
       0 to 20 degrees.
     - high
     - A standing sink on vout keeps the pass device near 0.3 uA, with 5 pF of Miller capacitance.
     - ``loop`` at zero load, row ``phase_margin_zero_load``.
   * - R4
     - The replica draws would run at typical only, so the trim's drift at 0 and 70 C would never be seen.
     - high
     - The specification's replica row names all three corners.
     - ``replica`` at tt, ss_cold and ff_hot.
   * - R5
     - At ff_hot a draw that reads 30% high leaves 7.1% of error after trim.
     - medium
     - Reference-chain devices of 25 to 30 um², a trim range of 0.86 to 1.18 in steps of about 2.1%, and the
       nearest code.
     - ``replica`` at every corner; the 200-draw trim record of the model (not built yet).
   * - R6
     - Keeping a bit at 61 edges or fewer rounds down, to −7.6% at code 0000.
     - medium
     - A bit is kept at 62 edges or fewer.
     - ``logic_bench`` cases on both sides of the threshold; ``osc_trim`` at every corner.
   * - R7
     - A ring that starts late counts 0 in every window and ends the search at 1111.
     - medium
     - The search starts only after a window with 16 edges or more, a short window repeats its step, and
       without clk_ref the code stays at 1000 with done low.
     - ``logic_bench`` cases for a late ring, an early reset, a stalled ring and a missing clk_ref.
   * - R8
     - About 20 registers clocked by osc draw about 0.8 uW, and d_cosim draws no supply current.
     - medium
     - The logic gates its own clock at done. Every whole-circuit testbench loads osc with transistor copies
       of the logic's clock gate and its gated clock net.
     - ``steady``, ``quiescent``; the flow's power report (not built yet).
   * - R9
     - A 300 um pass device needs about 56 mV of dropout for 20 uA at ss_cold.
     - medium
     - 800 um pass device, n-well on vll.
     - Block testbench ``regulator_dropout`` (1.4 mV at ss_cold and 20 uA); ``startup.clearance_mv``.
   * - R10
     - A 1 to 20 uA step in 1 us dips V_OUT by about 130 mV for 6 to 25 us.
     - medium
     - None yet. The planned fast pull-down path comes when the corners close.
     - ``replica.step_undershoot_mv`` records the dip.
   * - R11
     - A circuit fault on the replica row reruns 30 runs and takes CI to about 40 minutes.
     - medium
     - Planted circuit faults go on three-corner rows.
     - The CI wall time of each run (faults are not built yet).
   * - W1
     - At tt and zero load V_OUT overshoots after power-up, the replica drives the pass gate to vin, and V_OUT
       collapses for about 300 us. A 20 uA to zero release winds up the same way.
     - high
     - The standing sink is mirrored from the replica (30 copies of its stack), so it grows on any overshoot.
       In the block testbench the release now dips by 2 mV instead of falling to 0.05 V.
     - ``quiescent.replica_na`` after a zero-load power-up (row ``zero_load_replica``), and the
       ``release`` testbench at every corner (rows ``release_replica`` and ``release_undershoot``).
