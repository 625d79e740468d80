Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases
through it by hand and reported faults they could show. A second reading of the plan added the zero-load
wind-up case (W1). The first cut was then read in the same way, with every row's figure from its CI run,
and its findings are F1 onwards. The table gives each finding, the fix taken, and the testbench or run that
covers it.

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
     - Every gate on a starved node limits its own current. Each of the two ring taps is squared by one
       starved inverter at eight times the trimmed current, then an inverter 2 um long, before any plain
       gate. A second starved stage (the first cut's pair at four and sixteen times) and the plan's starved
       Schmitt stage were both built and dropped, because they stopped the simulator (see the record of
       design failures).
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
     - Reference-chain devices of 28 to 56 um² (the 20 nA diode's two 28 um² fingers, the mirror's 30 um²
       fixed side), a trim of 40 plus code fingers against 94, which spans 0.85 to 1.17 of 10 nA in steps
       of 1/47 (2.1%), and the nearest code, chosen at 27 C and 1.2 V.
     - ``replica_current`` over ten draws at every corner, and ``model_trim_residual`` over 200 model draws
       with the code chosen on the table read at 27 C and 1.2 V.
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
     - The logic gates its own clock at done with the kit's sg13g2_lgcp_1, and every register, the reset
       synchroniser too, runs on the gated clock, so after done osc reaches the closed gate alone. Every
       whole-circuit testbench loads osc as the routed netlist does. The routed logic has 63 registers, and
       the flow's power report gives 6.4 to 9.6 uW while searching and 0.37 to 0.50 uW of leakage, which no
       bench carries (listed in signoff/pending).
     - ``steady``, ``quiescent``; the flow's power report from ``make logic_flow``.
   * - R9
     - A 300 um pass device needs about 56 mV of dropout for 20 uA at ss_cold.
     - medium
     - 800 um pass device, n-well on vll.
     - Block testbench ``regulator_dropout`` (1.4 mV at ss_cold and 20 uA); ``startup.clearance_mv``.
   * - R10
     - A 1 to 20 uA step in 1 us dips V_OUT by about 130 mV for 6 to 25 us.
     - medium
     - See F6. The fast pull-down stops once a copy of the pass device carries about 20 uA, so it no
       longer leaves the pass gate low and V_OUT does not overshoot after the step.
     - ``replica.step_dip_mv`` and ``replica.step_overshoot_mv`` per draw at every corner (rows
       ``step_dip`` and ``step_overshoot``).
   * - R11
     - A circuit fault on the replica row reruns 30 runs and takes CI to about 40 minutes.
     - medium
     - Planted circuit faults go on short three-corner rows: the regulator's sink off fails
       ``phase_margin_zero_load`` (loop bench) and a wrong trim unit fails ``model_trim_residual``; no
       fault reruns the sampled replica rows.
     - The faults check of CI (three of three caught in 826 s in the CI run of commit a5385b2).
   * - W1
     - At tt and zero load V_OUT overshoots after power-up, the replica drives the pass gate to vin, and V_OUT
       collapses for about 300 us. A 20 uA to zero release winds up the same way.
     - high
     - The standing sink is mirrored from the replica (30 copies of its stack), so it grows on any overshoot.
       In the block testbench the release now dips by 2 mV instead of falling to 0.05 V.
     - ``quiescent.replica_na`` after a zero-load power-up (row ``zero_load_replica``), and the
       ``release`` testbench at every corner (rows ``release_replica`` and ``release_undershoot``).
   * - F1
     - Without a 0.7 ns step cap every whole-circuit run stopped 18 to 25 us in, and with it osc_trim still
       stopped at 112 us (tt) and 125 us (ff_hot). Newton overshoots along a chain of high-gain stages that
       flip in one step, the kit's PSP has no voltage limiting, and ngspice 45 retries from the NaN iterate.
     - high
     - The clock's fast path is one starved stage a ring tap, then long-channel and plain gates, with the
       dead time taken from the ring itself, so no uncapped clock bench stops at ss_cold any more. The
       harness caps the step at 0.8 ns (2, 1.5 and 1 ns stopped), and whole-circuit time in CI is cut to
       2.9 ms. Still open: in the CI run of 3ae52fd, startup and osc_trim at ff_hot stopped (at 45.0 and
       209.9 us), and any change to the netlist moves which runs stop.
     - Every whole-circuit bench at tt, ss_cold and ff_hot in CI; the failed steps per osc edge of the clock
       block bench before and after (record of design failures); signoff/pending.
   * - F2
     - The replica trim search read codes 20 us after switching them, before the loop recovered, and read
       20 uA inside the step's dip (73 to 99% error).
     - high
     - The replica bench waits the recovery measured at ss_cold, with margin, before each reading, and reads
       20 uA after the dip has settled.
     - ``replica_current`` at three corners, ten draws.
   * - F3
     - Regulator trim units 27.4 um long beside a 5 um diode drift with temperature and process.
     - medium
     - Trim units of the diode's own length and finger, the ratio set by count alone. The regulator's mirror
       and the bias block's 20 nA copy are self-cascoded on both sides, so their ratios no longer follow the
       pass gate's level or the regulator's diode with temperature.
     - ``replica_current`` at ss_cold (0 C) and ff_hot (70 C) after a trim at 27 C.
   * - F4
     - A trim-logic window held about four edges of the previous trial code, so a ring 0.3 to 0.7 edges above
       63 kept its bit (3 of 20 cases missed).
     - medium
     - Windows are bounded alternately by the rising and the falling edges of clk_ref, so every window holds
       one code only, after half a period of settling. The search ends near 213 us instead of 165 us.
     - ``logic_bench``, with cases 0.3 and 0.7 edges above 63 right after a rise and a fall of the code;
       the planted fault ``fault_logic``.
   * - F5
     - At ss_cold with 0 and 1 uA the loop sweep started above the dominant pole, so no margin was read.
     - medium
     - The sweep starts a decade below the lowest pole found at ss_cold and zero load.
     - ``phase_margin`` and ``phase_margin_zero_load`` at ss_cold.
   * - F6
     - A 20 uA to zero release dipped 30.4 mV at ss_cold, and a 1 to 20 uA step dipped about 120 mV.
     - medium
     - A fast pull-down of the pass gate: a sense stack twelve times as wide as the replica, against a
       long sink of about 95 nA, trips a stack of six short nMOS when V_OUT falls about 11 mV. A copy of
       the pass device (1/167 of it) opens the stack's foot once it carries more than the load, which bounds the
       overshoot after the step (``step_overshoot``, at most 40 mV).
     - ``release_undershoot``, ``step_dip`` and ``step_overshoot`` per draw at every corner (replica bench).
   * - F7
     - The harness was written three times, two command benches held SPICE in Python strings, and the block
       testbenches had no entry point.
     - low
     - One harness, ``benches/lib/whole.sp``, that every whole-circuit and command-bench deck includes;
       command-bench decks are plain files with parameters; ``make block BENCH=... CORNER=...`` runs any block
       testbench through signoff.
     - Every bench including the harness; the make target.
   * - F8
     - The README's results were typed by hand from a run of an earlier commit.
     - low
     - ``scripts/results_table.py`` writes the table from the run's report and names the run.
     - The README's results and the final CI run.
   * - F9
     - Power read by ``meas avg`` of v·i depends on the solver's time points (78.4% sampled against 77.4% by
       charge on the same 35 us).
     - medium
     - Every power figure is energy integrated by the simulator: a behavioural current of 1e-6 of the power
       into 1 uF, read at the window's ends.
     - ``steady`` and ``quiescent`` at three corners; ``osc_trim`` clock and bias power; steady at tt at two
       step caps.
   * - F10
     - Thirty whole-circuit replica draws cannot fit CI.
     - high
     - The replica bench runs the bias and the regulator on transistors, with V_LL from VIN/2 behind
       1.25 kOhm and the power stage itself on vll with its phases held low, and says so in its output.
     - The CI wall time; one nominal comparison of the block bench with the whole circuit.
   * - F11
     - The headroom row cannot fail, because a pMOS pass device keeps V_LL above V_OUT even in dropout.
     - medium
     - Rows of the project's own of at least 15 mV of clearance at 20 uA.
     - ``startup_clearance`` at every corner and ``replica_clearance`` per draw.
   * - F12
     - The crossings ran only steady and start-up.
     - medium
     - ``make crossings`` runs osc_trim, loop, start-up and three replica draws at three crossings from a
       configuration outside signoff/.
     - doc/crossings.md.
   * - F13
     - A model fault on a drawn block moves no simulated figure, and a model bench at tt alone makes no
       parameters at the other corners.
     - medium
     - The model_parameters bench simulates the blocks alone at every corner, on the extracted power stage,
       and the model runs on what it measures. A planted slip on a still-schematic block (a trim unit's
       source on its neighbour's switch) moves the model's trim residual.
     - ``model_parameters`` at three corners (row ``model_trim_residual``), ``model`` at tt (row
       ``model_agreement``), planted fault ``fault_circuit_model``.
   * - F14
     - A slower machine of the same kind passed signoff's 30-minute run time-out on steady and startup.
     - high
     - Every bench carries a ``minutes`` time-out of at least three times its measured run, and the CI
       estimate allows for a machine two and a half times slower.
     - The CI estimate in the README and the final run's wall time.
   * - L1
     - The four MIM arrays of 18 units held 405,000 um² of MIM against the kit's recommended 174,800 um² a
       chip (rule MIM.gR).
     - high
     - The flying arrays have 15 units, and the output capacitors are sg13_lv_pmos devices in depletion
       under the MIM arrays.
     - DRC of ``signoff/yersub_powerstage.toml``; ``output_resistance`` at ss_cold.
   * - F15
     - The trim logic runs from vin and nothing switches it off after done. Its routed netlist leaks 2.11 uW
       at ff_hot as kit-cell SPICE, which d_cosim never draws, so converter efficiency at ff_hot would be
       54.9% with it counted.
     - high
     - The code is held in always-on latches on transistors and a two-device pMOS header cuts the logic's
       rail after done (circuits/yersub_hold.sp), and done rises one gated clock after the last code
       write. scripts/logic_spice.py writes the routed logic, its decap and fill cells too, as the kit's
       cells, and the logic_off bench runs it behind the block. steady and quiescent add the block's draw
       after done from that bench's gated run at their corner. The block itself is not in the
       whole-circuit decks, because with it quiescent at tt stopped at every cap of its ladder.
     - ``logic_off_power`` at every corner and its planted fault (header left on); ``converter_efficiency``
       with ``logic_off_uw`` counted; the ``hold`` block testbench; ``hold_in_whole_circuit`` stays open.
   * - F16
     - Whole-circuit runs stop in ngspice at an osc edge, at a time fixed by the netlist and the step cap.
     - high
     - Every whole-circuit bench is a command bench (scripts/whole_bench.py) that reruns a stopped run at
       the next cap of a fixed ladder (steady from 0.8 ns, the other three from 1.0 ns) and prints ``step_cap_ns`` and
       ``stopped_attempts``. Any other ngspice error fails at once.
     - Every whole-circuit bench at every corner: in the CI run of commit a784c45 eleven of the twelve runs
       ended at their first cap and startup at ff_hot at its second.
   * - F17
     - CI took 102 minutes, over the 60 required.
     - high
     - The start-up run ends once its last window is read (250 us, from 350 us), and the release rows moved
       to the replica bench.
     - The CI run of commit b8b8583 took 52 minutes (README, Benches and CI time).
   * - F18
     - The model's trim residual chooses and judges the code at the corner's own temperature and supply.
     - medium
     - model_parameters also reads the one-hot table at 27 C and 1.2 V on the corner's process, and the
       model chooses the code on it and judges it at the corner. With the drift in, the residual read 5.91%
       at ff_hot and 2.52% at ss_cold (``signoff sim signoff/yersub.toml model_parameters`` at each corner
       on commit 66692f9), against 1.14 and 1.10% without it.
     - ``model_trim_residual`` at every corner.
   * - F19
     - The IP holds 172,207 um² of MIM, 98.5% of the kit's recommended 174,800 um² for a chip.
     - medium
     - The README and the datasheet give the IP's MIM area (172,531 um² with the hold block's delay
       capacitor, 98.7%) against that limit and say that the 100 pF on vout must be MOS capacitance on
       the chip.
     - Reading the README and doc/datasheet_intro.md.
   * - F20
     - step_dip at ff_hot had 0.47 mV of margin on the Thevenin equivalent.
     - medium
     - The whole-circuit step at ff_hot read 34.27 mV at code 1000 with no mismatch, against 34.24 mV on
       the Thevenin equivalent (doc/crossings.md). No design tried widened the margin without costing
       another row; the record of design failures lists them.
     - ``step_dip_whole`` in the crossings; open in signoff/pending (``step_dip_margin``).
   * - F21
     - Records that the netlists contradict (datasheet typ column, labels, stale descriptions).
     - low
     - Each corrected in the README, the netlists' comments, this table (R1, R5, R11, F6) and the
       datasheet's generator, which now gives the tt figure as typ and labels the bias-and-regulator rows.
     - Reading the files; the datasheet is written anew from each CI run (``stale_records`` until it is).
   * - F22
     - A 20 uA to zero release lifts V_OUT with no row to judge it.
     - medium
     - The replica bench releases the load after its step and prints ``release_overshoot_mv`` for every
       corner and draw, beside the release undershoot and replica rows that moved there from the start-up.
     - ``replica`` at three corners and ten draws, and the datasheet beside ``step_overshoot``; no limit
       or fast path yet (``release_overshoot`` in signoff/pending).
   * - F23
     - Draw 9 at ss, 0 C, 1.3 V idled with the fast pull-down half on, 6.5% high.
     - high
     - Sense branch at twice its current, mirror 2 um², trip about 11 mV down.
     - ``rest_replica``, twenty draws at ss_cold and both supplies.
   * - P1
     - done comes from the gated rail, so it cannot hold the latches or the header once the rail falls.
     - high
     - An always-on set-reset bit on vin, set by done and cleared only by rst_n low, closes the latches and
       then, after an always-on delay, the header.
     - The ``hold`` block testbench, whose logic stand-in falls with the rail.
   * - P2
     - The last code bit and done changed on one clock edge, so a latch closing on done raced the bit.
     - high
     - done rises one gated clock after the last code write.
     - The ``logic_bench`` case "code steady from the edge that raises done", which fails on the previous RTL.
   * - P3
     - The locked rows name steady and osc_trim as benches, and the search's 213 us is the floor of every
       whole-circuit run.
     - high
     - Both benches stay. Every run ends after its last window, and the release rows moved to the replica
       bench.
     - The CI run of commit b8b8583: 52 minutes, 39 of them in the spec check.
   * - P4
     - A ladder's first cap that stops the longest run near its end wastes most of a run.
     - high
     - Each whole-circuit bench's time-out covers a late stop and a full rerun. Each bench's first cap is the
       one that ended most of its full-length runs at every corner in the CI run of commit a5385b2.
     - ``stopped_attempts`` of every whole-circuit run in CI.
   * - P5
     - Figures from different caps are compared only where the margin is large.
     - medium
     - Run with the hold block in the netlist (commit 8b472ea): at ff_hot 0.8 against 1.2 ns agreed within
       0.02 mV and 0.19 point, the difference all in the energy drawn from vin at the switching edges. At
       tt no cap from 0.9 to 1.3 ns ended, and 0.7 against 0.8 ns agreed within 0.017 point.
       On the final decks, 0.8 against 1.2 ns agreed within 0.02 mV and 0.15 point at ff_hot and 0.03 point
       at tt.
     - The record of design failures (cap agreement on the final netlist).
