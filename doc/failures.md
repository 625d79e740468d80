# Design failures

Each entry is a failure met while building Yersub, with its cause and the fix that was kept.

## Bias and clock

**The 100 to 20 nA nMOS mirror read 32% high.** A long lv nMOS in this PDK keeps a large output conductance even at 13 um, and the output sat far from the diode's voltage. The reference diodes are now stacked and the output has a cascode sized at one fifth, which gives 20.25 nA at tt.

**Oscillator stuck at ss_cold.** Lengthening the bias diodes to 4 um for matching lowered vn, so the 2 um starve devices of the Schmitt stage carried too little current, and its 1 um feedback device (stronger in subthreshold here because of the reverse short-channel effect) held the stage. Every starve device is now as long as the diodes (2 um).

**First ring ran at 1.57 MHz.** The ring's starve devices were scaled to 0.65 of the bias diodes, which puts code 1000 at 0.98 MHz at tt.

**Trim sweep read non-monotonic at ff_hot.** The sweep started 3 us after the supply ramp, while the pMOS diode node (about 0.7 pF of gate load at 20 nA) was still settling. The block testbench now starts the sweep at 20 us.

**Multi-finger junction perimeters smaller than the width.** The single-finger estimate had been used for devices with ng above 1. Those devices now carry the PDK's own multi-finger formulas.

**Transient stopped with "Timestep too small".** The first clock squared the ring with a starved Schmitt stage and made its non-overlap with a cross-coupled NAND pair. ngspice stopped wherever a squaring stage flipped and dragged the fast chain behind it within one long time step. With `set ngdebug` every stop began as NaN on every node: the PSP models loaded through OSDI are evaluated at the last Newton iterate, with no limiting, so one diverged step poisons every retry. ngspice names the first node of its list, so the reported node (iref or vin) misled the search. Raising itl4, other solvers, rshunt and gmin did not help. The whole circuit then converged only at reltol=1e-4, chgtol=1e-15 and abstol=1e-14, at about 4.7 CPU-seconds per simulated microsecond, and still stopped in some runs. The clock now squares with starved inverters at rising current and a long-channel limited inverter, with no regenerative feedback, and makes its dead time from a starved, squared delayed copy of osc gated with osc itself. Every whole-circuit testbench caps the time step at 1 ns. With reltol=1e-3, gear integration and an XSPICE trtol of 7, the whole circuit ran at about 3.6 CPU-seconds per simulated microsecond at a 1 ns cap with eight runs sharing the machine. Without the cap it still stops. At 2 ns it stopped at ff_hot, and at 1 ns the start-up testbench still stopped at ff_hot 14 us into the run, so the cap is 0.7 ns.

**Caps on the ring's starve nodes stopped the ring.** With 3 fF on those nodes the ring sat at its balance point, about 0.79 V, for the whole run. The caps were left out.

**Dead time too short with the delay stage at the trimmed current.** It gave 20 to 25 ns. The delay stage now runs at half the trimmed current, which gives 35 to 62 ns in the clock testbench.

**Mismatch draw stopped at code 0000.** One of four draws of the first clock stopped oscillating at the lowest code, most likely because a Schmitt feedback device beat its starved pull-down at low current. Five draws of the present clock oscillate at every code at tt (clock testbench with a 2 ns step cap).

**A second starved stage made Newton run away.** On the clock testbench with no step cap (20 ns largest step), the previous clock stopped with "Timestep too small" within 10 to 12 us at every corner, with 19 to 35 rejected time points and 1600 to 7700 Newton iterations per osc edge. Copies of the clock cut down stage by stage showed the cause: the ring with one starved squaring inverter followed by a plain driver ran all 55 us at tt, ss_cold and ff_hot at about 250 iterations per edge, while a second starved stage (the 4x then 16x pair) or a current-limited inverter behind the first stopped within 8 to 43 us. A stop always came in the middle of an edge, after the step had already been cut to a fraction of a nanosecond. The clock now squares each ring tap with one starved inverter and follows it with gates that are not starved.

**The dead-time delay chain was a second fast path.** The delayed copy of osc passed through five more stages, which flipped 35 to 130 ns after the first chain. The dead time now comes from the ring itself: stage 1 gets twice the current of the others, r1 trails r5 by about half a stage, and the phases are NOR gates of r5 and r1 after squaring. The clock testbench (2 ns cap) gives 31 to 171 ns of dead time at vin/2 over every corner and trim code, and edges of 1.0 to 2.4 ns.

**Plain inverters after the squarers cost 0.5 uW at ff_hot.** With minimum inverters on the squarers' 7 to 14 ns edges the clock drew 1.05 uW at ff_hot (0.41 uW at tt), of which about 0.5 uW was crowbar in those inverters. Inverters 2 um long bring it to 0.91 uW at ff_hot and 0.41 uW at tt, against 0.60 and 0.34 uW for the previous clock in the same testbench. Longer inverters cost Newton robustness again (with no step cap the clock testbench then stopped at tt and ff_hot), so the 2 um length is a compromise and the extra 0.3 uW at ff_hot is still open.

**No step cap, a 2 ns cap or a 1.5 ns cap still stops the whole circuit.** With the present clock, copies of the whole-circuit testbenches cut to 120 us gave the following. Without a cap (the 20 ns print step is then the largest step) steady stopped at 18.1, 21.4 and 43.6 us at tt, ss_cold and ff_hot. With a 2 ns cap steady ran to the end at tt and ff_hot but stopped at ss_cold at 37.6 us. With a 1.5 ns cap every 120 us copy ran to the end (steady at the three corners, startup, release and steady at ss_cold, osc_trim at ff_hot, quiescent at tt), and so did the full-length steady at tt and ff_hot, startup at tt and ff_hot and osc_trim at tt, but the full-length steady at ss_cold stopped at 214.6 us. At 1 ns the full-length steady at ss_cold, startup at ff_hot and osc_trim at ff_hot ran to the end. With the drawn power stage's extraction and the new harness, steady at tt at 1.5 ns also stopped, 215.7 us into the run. The harness caps the step at 1 ns, and the CI run is the first to hold every whole-circuit bench at 1 ns at every corner.

**The step cap is not the only cost.** At every cap tried, the whole circuit rejects about 20 time points per osc edge, so the cost falls more slowly than the cap grows. Steady at ss_cold, 120 us, run side by side on the shared machine: the previous clock at 0.7 ns took 99.7 CPU-minutes per simulated millisecond, the present clock 72.3 at 1 ns and 48.5 at 1.5 ns. The full-length runs at 1 ns took 77.4 (steady, ss_cold), 79.2 (startup, ff_hot) and 51.9 (osc_trim, ff_hot). CPU time on the shared machine moved by about 20% between runs made at different times, so only runs made side by side are compared. Three attempts (no cap, 2 ns, 1.5 ns) did not give a cap that halves the cost without a stop. The best measured is 1 ns, about 1.4 times cheaper than the previous clock at 0.7 ns.

## Power stage

**S2 and S3 too narrow.** At 12 to 16 um the output resistance at ss_cold and 20 uA was 1.36 to 1.74 kOhm, over the 1.25 kOhm budget. The near-threshold on-resistance of an nMOS with its source at V_LL is about 29 kOhm·um there. The width was taken from a sweep in the block testbench at ss_cold instead, which gave 24 um (987 Ohm).

**Testbench run voided by a parameter in `.control`.** A `let` cannot read a `.param` (`iload`, `vdd`), so ngspice stopped with "RHS invalid". The values now reach the control script through `.csparam`.

**Converter testbench started from an empty V_LL.** A precharge factor defaulted to zero. Only `vll` is now precharged with `.ic`, and no internal node is named, so the testbench also runs on an extracted netlist.

**Driver current not reachable.** ngspice ignores `.probe i(...)` on devices inside subcircuits. The driver power is taken from the devices' own `ids` instead.

**Guard rings too close to the gates.** With the gate contacted at the top only, the generator's guard ring left the tap implant under 0.3 um from the gate ends, and the KLayout deck flagged pSD.i and pSD.j on every device. The layout script now hands the generator `set_y_to_guard 0.45`, which moves the ring out by about 0.2 um.

**Gate via of the 0.5 um drivers.** On the 0.5 um nMOS of the first driver stages the generator's gate via lands 0.155 um from the drain and source vias (M2.b), and its short Metal2 pieces fall under the minimum area (M2.d). These two devices now have no generator gate via. The script extends the gate contact upward in Metal1 and places its own via there, with the guard ring moved out by `set_y_to_guard 0.9`, and every drain and source piece is joined to a strap.

**Notch at the guard ring tie of S2 and S3.** The Metal1 patch under the tie via stopped 0.02 um short of the ring's corner, which the deck read as a notch (M1.b) and as a via without an end-cap enclosure (V1.c1). The patch now runs on into the corner.

**MIM area above the PDK's recommended limit.** The four arrays held 72 units of 75 x 75 um, 405,000 um² of MIM, and the KLayout deck, which signoff runs with its recommended rules, allows 174,800 um² for a whole chip (MIM.gR). Cutting every array to 7 units was not enough on its own, because the output resistance testbench then read 1530 Ohm at ss_cold and 20 uA on the schematic, against the 1250 Ohm budget. The output capacitors are now pMOS capacitors in the front end, working in depletion, under the flying arrays, 16 sg13_lv_pmos of 80 x 38 um for each divider with the gate on vll and source, drain and n-well on gnd. The flying arrays keep 15 units each, 168,750 um² in all. An lv nMOS in inversion would give more capacitance but leaks about 200 times more gate current. The capacitor testbench (powerstage_outcap, plain ngspice on the schematic with each corner's model sections) reads at VIN/2:

| corner | output capacitor | flying array | gate leakage of the output capacitor |
|---|---|---|---|
| ss_cold | 193 pF | 139 pF | 0.11 nA |
| tt | 215 pF | 127 pF | 0.60 nA |
| ff_hot | 255 pF | 114 pF | 3.8 nA |

S2 and S3 stay at 24 um. The output resistance testbench, run the same way on the schematic, reads 1030 Ohm at ss_cold and 809 Ohm at tt at 20 uA, and 5.4 mVpp of V_LL ripple at 10 uA and tt. `make layout` reads 1065 Ohm at ss_cold on the extraction, and the same testbench on that extracted netlist reads 849 Ohm at tt and 5.9 mVpp at 10 uA.

**Capacitor gates too far from their ring.** Drawn 40 um long, the middle of each output capacitor's gate sat 20.55 um from its n-well ring, and the deck allows 20 um from any P+ Activ in an n-well to an n-well tie (LU.a). The gates are now 38 um long, which costs 5% of the capacitance.

**Operating point of the extracted power stage.** Both phases are low when the output resistance testbench starts, so every switch is off and the flying plates are held only by leakage. On the extracted netlist ngspice's gmin and source stepping then fail and the operating point comes from the transient fallback, which signoff notes. The schematic converges without it. The figure is read over cycles 20 to 30, and V_LL there differs from cycles 10 to 20 by less than 0.1 mV, so the start point does not reach it. No fix yet.

**Leakage lost after the small-signal run.** In the capacitor testbench the leakage vector made after `op` belongs to the operating point's plot, and `ac` made a new plot current before it was printed, so it printed empty. It is now printed before the `ac` run.

## Regulator

**Replica could not reach 0.38 V with 0.6 um² of gate or more.** Long lv nMOS in this PDK need only 0.05 to 0.17 V of gate to carry 10 nA, so one long device sat far below the target. The replica is now a series stack of 17 minimum-length devices, 1 um wide, which needs 0.38 V at typical and has a threshold sigma near 2.6 mV.

**Replica current moved 3.8% between 1 and 20 uA.** The long nMOS sink of the error node lost about 2.5% per 100 mV of drain voltage as the pass gate moved. Self-cascoded sinks with a top device 100 times stronger brought that to 0.13% per 100 mV.

**Still 3.6% at ff_hot.** Gate tunnelling current of the pass device (about 0.46 nA over its gate swing) loaded the 10 nA error node. The error stage now runs at 20 nA, which halves the error.

**Uneven trim steps at ff_hot (1.4 to 3.7%).** Off-state leakage of short trim switches added to the mirror. The switches are now 0.3 um wide and 4 um long.

**Second stable state.** A follower biased from the replica mirror could sit with the cascode off and no current anywhere, and one ss_cold draw stayed at 0.2 nA for 250 us. The follower is now biased from the reference.

**Pull-down for load steps miswired.** A first undershoot detector had its current ratio inverted and stayed on in regulation. It was removed, because it did not help a 1 us step and start-up does not need it. The load-step undershoot is recorded and still open.

**Operating points.** At ss_cold and 20 uA the operating point converged with V_OUT at −0.52 V, because the load sink drags the node down during the search, and an operating point per trim code found a false 26 nA solution. The block testbenches carry a `.nodeset`, and trim codes are judged from transients, never from operating points.

**Zero-load wind-up.** With the standing sink mirrored from iref_reg (0.3 uA), a release from 20 uA to zero drove the pass gate to 1.19 V and V_OUT down to 0.05 V, and it took 286 us to recover. The sink is now 30 copies of the replica stack with their gates on vsense, so it grows with any overshoot. The same release now dips by 2 mV.

**Trim code drifting with temperature.** The trim units were 27.4 um long beside a 5 um diode, and in subthreshold their share of the mirror moves with the threshold and slope of each length, so a code chosen at 27 C drifted at 0 and 70 C. Every device on the mirror is now the same 0.15 by 5 um finger, 40 fixed plus 1, 2, 4 and 8 switched on the diode side against 94 on the output. In a sweep of the regulator block at tt (bias block, V_LL from the converter's Thevenin equivalent, 1 uA) the span from code 0000 to 1111 is 1.3726 at 0 C, 1.3724 at 27 C and 1.3715 at 70 C, against 55/40 = 1.375.

**Fast pull-down, first cut too slow.** A replica stack four times as wide as the replica, fighting a 20 nA source on the pull-down's gate, cut the 1 to 20 uA dip only from 126 to 85 mV at tt. While the stack carries more than the source, its top device sits in triode and its 16 inner nodes hang on the detector node, so that node rose at about 0.5 V/us. The stack now feeds a pMOS diode, whose mirror compares it with a copy of the reference, so the stack never leaves saturation.

**Fast pull-down leaking into the error node.** A long nMOS pull-down (0.3 by 2 um, or 1 by 0.5 um) with its gate at ground carried 2 to 5 nA at ff_hot, which moved the replica current in the regulator_step block testbench from 11.0 nA to 12.1 and 13.6 nA. Long lv nMOS here have the lower threshold. The pull-down is a stack of six short devices, which leaks under 0.1 nA there (replica 11.00 nA, as without the path) and limits its current to a few microamps.

**Fast pull-down overshoot.** With a three-device pull-down and a 3 nA sink on its gate the pass gate was driven to ground for 2.5 us and V_OUT overshot to 0.56 V after the step. The trip stage's sink is now 0.3 by 4 um on the reference's gate, which turns the pull-down off as soon as V_OUT recovers, and the six-device stack limits the current. In the regulator_step block testbench the 1 to 20 uA dip is now 34.5, 32.9 and 35.5 mV at tt, ss_cold and ff_hot. V_OUT still rises 157, 50 and 240 mV above its level for a few microseconds after the step, because nothing pulls the pass gate up fast. The three notes below close it.

**Overshoot, a slower pull-down.** We first tried to stop the pull-down from running on, with twelve devices in its stack and a trip sink four times as strong, or with a diode on pull_gate so that the stack mirrors the trip stage's current. In a shortened copy of the regulator_step testbench (1 uA from power-up, 20 uA at 100 us with a 1 us edge, same netlists and corners), at ff_hot the twelve devices gave a 37.8 mV dip and a 173 mV overshoot, and the diode 50 to 56 mV of dip with 142 to 166 mV of overshoot. The cause is the sense path. Its seventeen-device stack answers about 100 ns after V_OUT turns, and the pull-down moves the pass gate at about 4 V/us at ff_hot, so it stops 70 to 140 mV below the gate's level for 20 uA. A pull-down weak enough to stop in time lets the dip past 40 mV.

**Overshoot, a proportional pull-down and a fast pull-up.** With a pMOS diode on sense_high and a long nMOS diode on pull_gate, the pull-down current followed the shortfall of the sense stack's current instead of tripping. In the same shortened copy at ff_hot the dip was 91 mV with a 5 mV overshoot, and twice the gain gave 80 and 42 mV. The wider trip device then leaked into the pull-down through the diode, and the replica current at 1 uA rose from 10.83 to 11.71 nA. A fast pull-up that trips 20 mV above V_OUT's level was first tried as a 2 uA behavioural source in a scratch copy of the netlist, before drawing it in transistors. At tt it traded the pass gate with the pull-down in a limit cycle from power-up, with V_OUT between 0.37 and 0.54 V, so it was not drawn.

**Overshoot, a limit on the pass current.** The pull-down now stops at a pass current instead of a level of V_OUT. XSEN is a copy of the pass device on the same gate and source. When its current outruns a short sink on the reference's gate, the node limit rises and XEN opens the foot of the pull-down stack. enable recovers on the 2.5 nA of a copy of the follower bias, in about a microsecond, so the pull-down does not chatter at the limit. A first version pulled pull_gate down from limit instead. With a 1/667 copy the overshoot fell to 82 mV at tt and 118 mV at ff_hot, and with a 1/200 copy to 1.3 and 11 mV, but at ss_cold limit rose only to about 0.53 V and could not hold pull_gate against the trip device (38 mV). With the foot device, a 1/200 copy stopped the pull-down before the pass device reached 20 uA at ss_cold, where the pass device nears dropout and the copy, at a full drain voltage, reads high, and the dip grew to 42 mV. A 1/333 copy keeps 30.8 mV there, against 34.3 mV with a 1/286 copy and 36.3 mV with 1/250, so the ss_cold dip is the side with the least margin. With a 1/333 copy and a 1.2 by 4 um sink (commit 15ac0f8), ten draws of `signoff sim signoff/yersub.toml replica --corner CORNER --samples 10` met every row, with the overshoot at 23.2, 15.3 and 37.0 mV worst at tt, ss_cold and ff_hot. The same draw (sample 9) was the worst at every corner, which points to the mismatch of the copy or its sink, though this was not traced further. The copy and the sink are now twice as wide, which keeps the limit's level, halves the variance of its mismatch and charges limit faster. At zero load the copy carries about 2 nA from V_LL (about 0.3 uA of pass current over 167), and the error node does not move (10.835 nA at 1 uA at ff_hot in the block testbench, 10.834 before).

Figures of commit 4a01de1 at each corner. The block testbench rows come from `signoff sim benches/blocks/blocks.toml regulator_step --corner CORNER` (the same as `make block`), and their overshoot is taken above the level at 1 uA, as that testbench prints it. The worst of ten draws comes from `signoff sim signoff/yersub.toml replica --corner CORNER --samples 10`, and the phase margins from `signoff sim signoff/yersub.toml loop --corner CORNER`.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| step dip, block testbench | 33.9 mV | 30.8 mV | 34.4 mV | |
| step overshoot, block testbench (161, 49 and 257 mV before) | 2.3 mV | 0.0 mV | 21.8 mV | |
| release undershoot, block testbench | 0.57 mV | 0.81 mV | 1.53 mV | at most 20 mV |
| bias and regulator from VIN at zero load, block testbench | 0.448 uW | 0.408 uW | 0.579 uW | |
| step_overshoot, worst of ten draws | 21.2 mV | 12.2 mV | 30.2 mV | at most 40 mV |
| step_dip, worst of ten draws | 39.0 mV | 35.5 mV | 39.5 mV | at most 40 mV |
| replica_current, worst of ten draws | 1.40% | 4.60% | 5.60% | at most 6% |
| replica_clearance, least of ten draws | 189.6 mV | 51.2 mV | 341.3 mV | at least 15 mV |
| phase_margin, 1 and 20 uA | 81.4 deg | 82.0 deg | 80.8 deg | at least 45 deg |
| phase_margin_zero_load | 80.2 deg | 80.7 deg | 80.3 deg | at least 45 deg |

The dips moved by less than 0.5 mV from the ten draws before the change (38.9, 35.1 and 39.5 mV), so step_dip keeps its small margin at tt and ff_hot.

**Step dip margin, not widened yet.** We tried to bring the worst 1 to 20 uA dip to 36 mV or less at every corner. Most attempts were judged on plain ngspice copies of the replica bench's corner run (the same bias, regulator and extracted power stage on the converter's Thevenin equivalent, the code held, the step at 60 us), at ff_hot with the mismatch seeds of the bench's samples 5, 6 and 9, in build/dev of the working tree. Sample 5 (code 1001) is the CI run's worst draw, 39.5 mV on the copy as in CI. Sample 9 (code 0110) trips first, with a 22.4 mV dip and a 36.2 mV overshoot on the copy. The trip point spreads between draws: when sense_high has fallen 50 mV, V_OUT has fallen 9.2 mV in sample 9 and 20.1 mV in sample 5. After that sense_high still needs 100 to 140 ns to fall the further 70 to 120 mV that turns XMIP on, because only a few nanoamps of shortfall discharge it. A late trip deepens the dip and an early one lifts the overshoot, so moving the trip point only trades one row for the other.

| attempt | sample 5 dip | sample 9 dip and overshoot | what went wrong |
|---|---|---|---|
| none (the present netlist) | 39.5 mV | 22.4 and 36.2 mV | |
| XMDN 10% wider, for an earlier trip | | 18.2 and 40.7 mV | overshoot over the row, replica at rest moved from 10.49 to 11.11 nA |
| XMDN 20% wider | | 68.9 mV | sample 9 tripped at rest (replica 32 nA) |
| XMDD and XMDM four times the area (4 by 1 um), XMDN 10% wider | 39.3 mV | 23.9 and 29.0 mV | the mirror's capacitance on sense_high slowed the trip as much as the lower trip point helped |
| the same mirror, two times the area | 36.2 mV | 21.6 and 38.3 mV | replica at rest moved 3%, overshoot near the row |
| XMDD trimmed by reg_trim like the replica mirror, so the trip point no longer follows the code | 39.4 mV | 32.5 and 24.8 mV | the 0.15 um fingers slowed the trip |
| XMIP four times wider | | 22.8 and 23.0 mV | pull_gate idled at 0.15 V and the replica at rest moved 3% |
| XMIP four times wider and XMIN four times weaker | | 26.9 and 22.0 mV | pull_gate idled at 0.18 to 0.22 V and the replica at rest moved 9 to 19% |
| XMIP and XMIN both four times wider | | 27.4 and 24.8 mV | XMIP's gate slowed sense_high (sample 6 at code 0110 went from 38.6 to 44.2 mV) |
| XMIN half as wide | 39.0 mV | 23.7 and 24.6 mV | no gain |
| a pMOS cascode on follow_gate between XMDM and sense_high | 37.4 mV | 61.6 mV | the cascode starved XMDM and the path tripped at rest (replica 18 to 46 nA) |
| pull-down stack twice as wide | 39.8 mV | 22.6 and 38.4 mV | no gain |
| a latch on the trip: a short nMOS gated by pull_gate and a 10 nA long nMOS from sense_high | 32.6 mV | 16.2 and 48.8 mV | the trip comes sooner in every draw, so the earliest draw's overshoot passes the row |
| the same latch with nine devices in the pull-down stack | 32.9 mV | 16.2 and 35.1 mV | ngspice stopped at the step at tt in one draw, see below |
| two 80 by 38 um pMOS capacitors on vout, gate on vout and the rest on gnd | 36.9 mV | 19.9 and 35.6 mV | 2.6 mV off the worst draw for 6,080 um² of gate, and it only adds to the chip's own decoupling |

The four-times mirror with XMDN 10% wider also ran as `taskset -c 5 signoff sim signoff/yersub.toml replica --corner ff_hot --samples 10` on the working tree: step_dip 24.1 to 39.43 mV (sample 5), step_overshoot at most 30.7 mV (sample 9), replica_current at most 5.60%, release_replica 10.41 to 10.67 nA, release_undershoot at most 1.52 mV, and 5.3 nA more from vin at ff_hot. It gained nothing on the worst draw, so the netlist was left as it was. The spread of the trip point has to narrow, or sense_high has to slew faster without more standing current, before the trip can move. The latch is the strongest lever found for the late draw. It pulls the pass gate down to the limit's level (about 0.44 V at ff_hot) even when the trip comes while the load is still near 8 uA, so on its own it lifts the early draw's overshoot. A stack of nine devices instead of six slows the pull-down enough to hold that overshoot on the copy, and this pair went into the netlist in commit e87cf88 and out again in its revert. On that netlist `taskset -c 5 signoff sim signoff/yersub.toml replica --corner ff_hot --samples 10` read step_dip from 16.5 to 32.72 mV (sample 5), step_overshoot from 13.8 to 38.81 mV (sample 9, against 30.2 mV before), replica_current at most 5.49%, clearance at least 341.4 mV, release_undershoot at most 1.50 mV, release_replica from 10.41 to 10.66 nA and release_overshoot from 91.3 to 93.5 mV, and `signoff sim signoff/yersub.toml loop --corner ff_hot` read 80.28 degrees at zero load. At ss_cold the same command with `--corner ss_cold` read step_dip from 13.9 to 35.07 mV (sample 5, 35.55 mV before), step_overshoot at most 17.4 mV, replica_current at most 4.57%, clearance at least 51.1 mV, release_undershoot at most 0.88 mV, release_replica from 9.75 to 10.08 nA and release_overshoot from 59.2 to 63.9 mV. The overshoot's margin at ff_hot fell from 9.8 to 1.2 mV, so at the earliest draw the margin has moved from one row to the other. At tt, `--corner tt --samples 6` read 28.1 to 36.14 mV (sample 5, so 3.86 mV of margin there), and sample 3 stopped with "Timestep too small" at 100.555 us of the corner run, right at the load step, with "trouble with node vin" as in the kit notes. The latch flips sense_high and pull_gate together inside one step, which is the kind of fast regenerative edge that makes the kit's PSP models run away in ngspice, so a replica run can no longer be trusted to end. The latch was taken out again. It needs a non-regenerative form, such as a sink that follows pull_gate's level without flipping it, and a stop that ends an early trip near the load's current instead of at the limit's. The part of the spread that the mirror does not carry was not traced to its devices, but the replica's own threshold sigma (2.6 mV) is the largest single term left.

**Fast pull-down idling half on at rest.** The sense stack was six times the replica's width and XMDN carried about 51 nA, because its drain sits near vin, so at rest the mirror's output beat XMDN by only about 1.3 times. The trip point then lay about 9 mV below V_OUT's level at tt and 6 mV at ss, 0 C and 1.3 V, where XMDN's current rises with the supply, and it spread by about 4 mV (one sigma) over draws: about 3 mV from the offset of the 1 um² XMDD and XMDM pair, and 2.4 mV from the replica's threshold against the sense stack's. Draw 9 at ss, 0 C and 1.3 V (code 0101) idled with pull_gate at 0.57 V and V_OUT cycling by 3.1 mVpp, and its replica current averaged 6.54% above 10 nA over 100 us (row rest_replica, `signoff sim signoff/yersub.toml replica_rest --corner ss_cold --samples 20 --at vdd=1.1,1.3` on commit 5647b0f). The ten-draw replica bench never ran that draw at 1.3 V. The trip margin could not simply grow, because over the bench's draws the 1 to 20 uA dip rises by about 1.5 mV for each millivolt of margin, from about 21 mV at zero margin at ff_hot, where step_dip kept 0.47 mV. Most of the time from the trip point to the pull-down is sense_high slewing 140 mV (ff_hot) to 300 mV (tt) on a few nanoamps of shortfall.

The attempts were judged on plain ngspice copies in build/dev: DC sweeps of a forced V_OUT for the margin (V_OUT at 10 nA of replica current less V_OUT where pull_gate reaches 0.2 V) over the bench's draws and codes, and steps at 60 us on draws 5 and 9 at ff_hot and tt. "Dip at zero margin" is each step's dip less 1.5 times its draw's margin.

| change | margin spread at ff_hot (one sigma) | dip at zero margin, ff_hot | what went wrong |
|---|---|---|---|
| none | 3.2 mV | 20.9 mV | |
| XMDD and XMDM 1 by 4 um | 2.4 mV | 26.5 mV | the mirror's gate capacitance slowed the trip; draw 5 dipped 45.6 mV |
| sense stack of nine 3 um devices | 3.8 mV | 17 to 18.6 mV | the smaller stack's own offset widened the spread |
| both of the above | 3.3 mV | 22.5 mV | no gain |
| XMDN self-cascoded | 3.3 mV | 22 to 23 mV | the margin tripled and came out 1.7 times larger at 0 C than at 70 C |
| a behavioural clamp holding sense_high just above XMIP's trip level (scratch only) | | 2.6 mV less (5 mV less at tt) | drawn as a pMOS clamp biased by two diodes it did not follow XMIP at ff_hot, where XMIP carries 8 nA at rest with 50 mV of gate drive |
| sense stack and XMDN at 1.5 times their current, mirror 1.5 times the area, margin raised 2.5 mV | 2.8 mV | 18.3 mV | draw 5 dipped 40.6 mV |
| the same at twice the current, mirror unchanged | 3.0 mV | 15.9 to 17.2 mV | draw 9 at tt stopped ngspice at 31.7 us of power-up |

The kept design runs the sense branch at twice its current, so sense_high slews twice as fast, with the mirror at twice the area: a stack of 12 um devices (about 130 nA), XMDD and XMDM 1.4 by 1.4 um, and XMDN 5.2 by 40 um (about 95 nA). That narrowed the spread to 2.7 mV at ff_hot and 3.1 mV at ss, 0 C, and the margin was raised by about 2.5 mV, to a mean of 10 to 12 mV at tt, ff_hot and ss at 0 C and either supply. On the copies draw 9's margin went from -1.6 to 5.2 mV at ss, 0 C and 1.3 V, and it holds pull_gate at 10 uV at rest. From `signoff sim signoff/yersub.toml BENCH --corner ...` on the tree of the commit that made this change: rest_replica at most 2.79% over 40 runs (pull_gate at most 10 uV at rest); over ten draws step_dip 38.82, 35.83 and 39.60 mV and step_overshoot 13.85, 0.00 and 30.63 mV at tt, ss_cold and ff_hot (38.97, 35.55, 39.53 and 19.37, 8.55, 28.03 mV before); replica_current at most 5.52%; phase margins at least 80.18 degrees. The 60 us copy had read 39.00 mV for draw 5 at ff_hot, but with the step at 100 us, as in the bench, it reads 39.60 mV, so the step dip's margin at ff_hot is now 0.40 mV. Over twenty draws at ss_cold the dip of draw 11 is 41.17 mV at 1.1 V (45.73 mV before) and the worst at 1.3 V is 38.33 mV (42.85 mV before). The branch draws about 110 nA more from vin, which takes converter_efficiency at ff_hot from 66.29 to 65.35%, 0.35 points above the row (`signoff sim signoff/yersub.toml steady --corner ff_hot`, which stopped at the ladder's 0.8 ns cap and ended at 1.0 ns). At one and a half times the current the ff_hot dip misses, so no cheaper branch was found.

## Trim logic

**A window holds the previous trial code.** The code changes two osc periods after a window opens, because the falling-edge window closes up to one and a half periods after the rising one and the decision waits for both. A window therefore holds about four edges of the previous trial code. A ring 0.3 edges above 63 can read 62 and keep its bit, and after the 16% jump from 1000 to 1100 a ring even 0.7 edges above 63 can. The windows are now bounded alternately by the rising and the falling edges of clk_ref, so after a code change the next window opens half a reference period later and holds the new code's edges only. The three missed cases pass, with four more just above the threshold after a fall of the code, and the search ends near 213 us instead of 165 us.

**The last code bit and done changed on one clock edge.** In the search's last step code[0] and done were written together, so a latch closing on done could capture either value of the bit (0101 for 0100 runs at 1.085 MHz). done now rises one gated clock after the last code write, and a logic_bench case counts any code change on or after the edge that raises done. That case reads 20 late changes on the previous RTL and none on the present one.

## Hold block

**An inverter chain after the starved delay node stopped ngspice.** The first header delay drove the header gates through three inverters behind a starved node, and the hold testbench stopped with "Timestep too small" at ff_hot at 31.25 us, where all three stages flipped inside one step of about 30 ns. The starved pMOS now charges the header gates directly, and no fast stage follows the slow node.

**Long devices drew 81 nW at ff_hot through their gates.** With 1 um devices everywhere, gate tunnelling of the devices that are on dominated (36 nA in a 30 um starved nMOS stack gated by q, 5.6 nA for each latch). On the kit's models at ff, 70 C and 1.3 V an on nMOS tunnels about 4 nA per um² of gate and a pMOS about 0.4 nA, while an off 0.15 um nMOS leaks 0.3 nA at 0.13 um but 3.7 nA at 1 um. The nMOS are now minimum size, the pMOS 1 um long, the starved device a pMOS and the delay capacitor held at no bias, which gives 3.8 nW for the always-on part.

**The hold testbench stopped at power-up at tt.** The 64 identical stand-in flip-flops resolved together on the rising rail at 3.67 us. Their RESET_B now comes from rst_n, as in the logic.

**A pMOS delay capacitor to vin held the rail down at ss_cold.** It lifted the header gates with vin during the ramp, so the rail stayed low while vin was below threshold, and the testbench stopped at 1.6 to 3.1 us. The delay capacitor is now a MIM to gnd, so the header conducts from the start of the ramp.

**The rail at ss_cold had not settled 2 ms after done.** It sat at 0.52 V and still fell 47 mV every 500 us, so the draw after done is read from 30 to 40 ms.

**The hold block stopped every whole-circuit run within 28 us.** With the hold block in the whole circuit and only the logic's port cells and clock gate on vlogic, steady stopped with "Timestep too small" at ff_hot at 10.70, 14.20 and 28.12 us (caps 1.0, 1.2 and 0.8 ns) and at tt at every cap too, in `signoff sim` on commit cc60ac8. The rail then has a few femtofarads behind the header, so each cell's edge moves it inside one step. A plain ngspice copy of the ff_hot deck with 40 sg13g2_decap_8 on vlogic (the routed logic has 798 of them and 76 decap_4) ran 40 us at a 1.0 ns cap without a stop, with V_LL over 30 to 40 us equal to a copy without the hold block (0.63905 V both). The hold block stays out of the whole-circuit benches until full-length runs with that decap have ended at every corner.

**The rail's own load.** The whole-circuit benches now carry the hold block, with the routed logic's decap as the load of vlogic (benches/lib/logic_rail.sp). The layout's 798 sg13g2_decap_8 and 76 sg13g2_decap_4 are written as one lv nMOS and one lv pMOS with the cells' summed width, fingers and junctions and their 1 um length, beside 0.65 pF of estimated grid and 2 Ohm of feed from the header. Against the 874 kit cells, an .op and a 1 MHz .ac of that pair at each corner's models read 1 to 2% more leakage (4.04 against 3.96 uA at ff_hot and 1.3 V, 0.575 against 0.566 uA at tt, 83.6 against 82.8 nA at ss_cold) and 30.0 against 30.4 pF. With it, `signoff sim signoff/yersub.toml steady` on commit 8b472ea ended under the 0.8 ns cap at tt, ss_cold and ff_hot, and under 1.2 ns at ff_hot. Stops at an osc edge came back at tt, though (see the stops with the hold block under Testbenches). A plain copy of steady at tt under 1.1 ns with the 874 kit cells in place of the pair stopped too, at 41.090 us against 23.689 us with the pair, and took about eight times the CPU time a microsecond, so the pair stays.

**vlogic had not collapsed by the end of the steady window.** In the same runs vlogic read 0.898 V at tt, 1.010 V at ss_cold and 0.645 V at ff_hot at 250 us, about 35 us after done, and osc_trim at ff_hot read it falling from 1.29 V at done to 0.75 V at 235 us, with the held code within 0.4 mV of 1001. The header is off, and the rail falls only as the decap's own gate leakage drains it. That leakage falls steeply with the voltage (7.7 nA at 0.3 V against 4.0 uA at 1.3 V at ff_hot), so the rail takes milliseconds to come down, as in the hold testbench. The charge it loses was drawn from vin before done, so the window's input power does not carry it, and no weak path was added. The logic's own cells, which d_cosim leaves out, would drain it about 1.4 times faster near 1.3 V at ff_hot.

## Testbenches

**Replica trim read before the loop recovered.** The replica testbench switches the regulator's trim pins inside one transient. Switching the mirror's units disturbs the error node, and the loop slews back through the Miller capacitor, so 20 us after a switch from code 1000 to 0110 the replica current read 0.7 nA instead of about 9.5 nA. The search then chooses from wrong readings. The windows must be long enough for that recovery (about 60 us), which the CI time cannot afford at the present simulation speed, so the row stays open.

**Whole-circuit runs far slower than planned.** The plan assumed 5 CPU-minutes for each simulated millisecond. The first whole-circuit runs took about 85 (tight tolerances, first clock) and then about 60 (0.7 to 1 ns step cap, present clock), so every whole-circuit testbench was shortened to the least time that still covers the trim search (about 165 us) and its measurement windows.

**Oscillator testbench stopped at tt and ff_hot.** Even with the 0.7 ns cap, ngspice stopped at 112 us (tt) and 125 us (ff_hot) in the osc_trim testbench, with the same NaN divergence at a clock edge, so the trimmed frequency, edge and dead-time rows have no figure there. The run at ss_cold finished at 1.012 MHz with code 1000. The clock now has one starved squarer for each ring tap and no separate delay chain, which ended every osc_trim run tried since.

**Loop sweep started above the dominant pole.** At ss_cold with 0 and 1 uA of load, the return ratio already reads −70 degrees at 10 Hz, where the sweep starts. The measurement refuses a loop gain that does not start near 0 degrees, so that it cannot mistake positive feedback for a margin, and those two runs give no figure. The sweep now starts at 0.3 Hz, a decade below the lowest pole found.

**V_OUT dips 30 mV after a release at ss_cold.** After a 20 uA to zero release the replica-mirrored sink pulls V_OUT below its final value by 30.4 mV at ss_cold, against the 20 mV row (2.6 mV at tt, 1.9 mV at ff_hot). The sink turns down slowly there. The wind-up itself is gone: the replica current is back at 9.93 nA 100 us later. The fast pull-down of the pass gate brought the release dip in the block testbench to 0.63 mV at ss_cold, and the start-up bench now releases its load at its end to judge this on the whole circuit.

**Replica readings before recovery, and runs too long for CI.** The replica testbench now runs the bias and the regulator on transistors with V_LL from the converter's Thevenin equivalent, so a draw of 420 us costs about a minute of CPU instead of a whole-circuit millisecond. The recovery from a code switch was measured at ss_cold (ss models at 27 C and 1.2 V): within 1% after 24.7 us for 1000 to 0110 and 28.8 us for 1000 to 0000, within 0.2% after 38 us. Each reading is the mean of the last 10 us of a 60 us window.

**Loop operating point in the wrong state.** The harness's input-energy meter has no DC path, so every operating point of a deck built on it fell back to a transient start-up, which stopped with the regulator in dropout (74 nA in the replica at ss_cold). The harness now leaks every energy meter to ground through 1 GOhm, the operating point converges with its node sets, and the loop script refuses a point whose replica current lies outside 5 to 20 nA.

**Loop sweep start.** The dominant pole of the return ratio at ss_cold and zero load sits at 3.2 Hz, so the sweep now starts at 0.3 Hz, where the phase at every corner and load is within 6 degrees of zero.

**Replica current drifting at ff_hot.** In `signoff sim signoff/yersub.toml replica --corner ff_hot --samples 3` one draw read 6.24% at 1 uA against the 6% row, trimmed to +0.8% at 27 C, and the CI run of commit 37fb1f9 read 6.42% in one of ten draws. The replica current at a fixed code rose 4.5% from 27 to 70 C at ff in the regulator_step block testbench: 2.7% with an ideal 20 nA reference and the rest from the bias block. Both came from mirrors whose diode and output sides sat at different drain voltages (in the regulator about 0.35 V against 0.7 V at ff_hot). The first attempt self-cascoded both sides of the regulator's replica mirror with short devices about a hundred times stronger: at ff_hot the undrawn replica bench went from 5.47 to 3.54%, but one of ten draws still read 6.05%. The second attempt did the same to the bias block's 20 nA copy and its diode. `signoff sim signoff/yersub.toml replica --samples 10` then read at most 1.39% at tt, 4.56% at ss_cold and 5.57% at ff_hot, and the 1 to 20 uA dip stayed under 40 mV in every draw (38.9, 35.1 and 39.5 mV worst), with the loop's phase margin at 80.2 to 85.4 degrees.

**Loop operating point with the drawn power stage.** The loop and replica decks load vll with the power stage itself, its phases held low, so its output capacitors are the drawn ones. The flying capacitors then float between off switches, and at ss_cold and 20 uA the operating point failed through gmin and source stepping. The loop deck sets rshunt to 1 TOhm, which gives every node a DC path and converged at every corner and load.

**Side-by-side cost runs timed out.** Steady at tt with the first clock at 0.7 ns and with the present clock at 0.7 ns, run side by side with six other simulations on the machine, passed signoff's default 30-minute time-out (1811 CPU-seconds each) before their 250 us ended. The comparison of cost therefore rests on the 120 us runs at ss_cold made side by side (about 100 CPU-minutes a millisecond for the first clock at 0.7 ns, 72 for the present clock at 1 ns, 48.5 at 1.5 ns). Every whole-circuit bench now carries a `minutes` time-out of about three times its run.

**Stops at tt under the 1 ns cap.** In the CI run of commit 37fb1f9 every whole-circuit run at ss_cold and ff_hot and steady at tt ran to the end, but startup, osc_trim and quiescent at tt stopped at 180.3, 222.4 and 226.3 us, each at an osc edge with NaN on every node. Copies of startup at tt with caps of 0.8 and 0.7 ns were started beside it as the next attempts. At 0.8 ns startup at tt ran to the end (settled in 29.5 us, 197 mV of clearance, 0.36 mV release dip, 10.37 nA after the release, 2579 CPU-seconds for 350 us with ten runs on the machine). The copies of osc_trim and quiescent at tt at 0.8 ns then ran to their end too (0.997 MHz at code 1000, 1.98 ns edges, 53 ns dead time; 2.39 uW and 10.38 nA at zero load), so the harness caps the step at 0.8 ns, at about a quarter more CPU time.

**Start-up post found no release.** The ammeter of the load also carries the 100 pF decoupling's charging current, which spikes to about 88 uA at power-up, and the load current starts from zero with V_OUT, so a release level taken from the first sample or the peak was wrong at every corner. The post script now takes half the 90th percentile of the load current and the last fall through it.

**Model parameters clock sweep stopped, and read the start-up at ss_cold.** The sweep of the 16 oscillator codes (bias and clock into copies of the stage's first driver inverters) stopped with "Timestep too small" at an osc edge at tt, 21 us into a plain ngspice copy under a 2 ns cap and 86 us into the run under 1 ns (`signoff sim signoff/yersub.toml model_parameters --corner tt` on the working copy before commit dca128b, which reran it at 0.7 ns). The run with the whole extracted stage costs about twice as much a microsecond, so only code 1000 runs into the stage itself. The script now caps the step at 1 ns and reruns a stopped run once at 0.7 ns. The first windows also opened 17 us into the supply ramp, while osc starts 9.3 us in at ff_hot and 17.5 us in at ss_cold, so at ss_cold code 1000 read 0.959 MHz into the stage against 1.019 MHz in the sweep (the same command at ss_cold, same working copy). Both runs now open their windows at 25 us and refuse an osc that starts less than 5 us before them.

**Gate charge taken from vin alone read high at ss_cold.** With V_LL held at VIN/2, the stage's vin charge less its top plates gave 0.50 pC a cycle at ss_cold, as much as at tt (the command at all three corners, commit dca128b). S2 settles the flying array with a time constant of about 0.3 us there (2.2 kOhm and 140 pF), so the flying array lends the bottom plates part of their charge from vin and V_LL supplies less than c_bottom times V_LL. The gate charge now comes from the balance of the charge from vin and from V_LL, less the bottom plates and the static leakage.


**Model parameters failed at ss_cold after the self-cascodes.** In `make sweeps` at commit d2db0d5 the operating point of the first mismatch draw of the replica spread at ss_cold failed through gmin and source stepping ("Transient op failed, timestep too small"), while the same draw under a planted trim fault converged. The self-cascoded mirrors added four inner nodes about 0.1 V below vin that nothing guessed. The model's regulator harness now sets them as node sets, and the same deck then solved in 1.8 s instead of failing after 46 s.

**Kit cells written in twice.** The model bench's whole-circuit deck and the block decks of model_parameters wrote the kit's standard-cell include in two different ways, and the first version of the shared substitution left the block decks with a bare path, so every clock run stopped on an unknown sg13g2_inv_1 (the model bench and the planted-fault copy, commit ac38fb3). spicerun.deck now writes the whole include line for a line that reads $KIT_CELLS.

**Temperature sweep ran every mismatch draw.** The first `make sweeps` ran the replica bench at three temperatures through `signoff sim` without `--samples 0`, so it ran the bench's ten draws at each (30 runs at tt), and a missed step_dip draw at 70 C made signoff exit 1, which the script took for a failed simulation. The sweep now runs without mismatch and fails only when a figure it needs is missing.

**Converter efficiency at ff_hot below 65%.** The CI run of commit 1a47fee read 64.75% at ff_hot (66.48% in the CI run of 37fb1f9). Between the two runs the benches began loading osc as the routed logic does, with two sg13g2_buf_4 clock buffers that keep switching after done, and the regulator and bias mirrors were self-cascoded. The model on that run's block parameters, which leaves the logic out, gives 66.9% there. The split between the causes was not measured. The routed netlist turned out to load osc more than the benches did. Its reset synchroniser ran on osc itself, so clock-tree synthesis gave osc a tree of its own (two buffers to the clock gate, and four delay buffers and three more buffers to the synchroniser's two registers, all sg13g2_buf_4), and every one of them kept switching after done. A copy of sg13g2_buf_4 driven at 1 MHz into 20 fF draws about 170 nW at ff_hot (plain ngspice, 5 us of charge), so the chip would have lost more than the benches showed. The synchroniser now runs on the gated clock, which rst_n reopens by clearing done, and the clock-tree buffers are held to sg13g2_buf_1. In the routed netlist osc now reaches the clock gate alone on 11 fF of net, and the benches load it that way. `signoff sim signoff/yersub.toml steady --corner ff_hot` on commit 17acbc4 then read 66.06% at ff_hot.

**osc_trim at ss_cold stopped under 0.8 ns.** In the same CI run osc_trim at ss_cold stopped at 90.7 us at an osc edge ("Timestep too small"), though it ran to its end under 1 ns in the run of 37fb1f9 and every other whole-circuit run of the new one ended. A smaller cap moves the lottery rather than ending it.

**Steady energy read over a window cut mid-period.** The steady and quiescent benches read the energy between two fixed times 25 us apart, which hold 24 or 25 osc edges depending on where the edges fall. The stage takes most of its charge at the edges, so four 25 us windows of one run at tt (the code held at 0111, plain ngspice) read 72.20, 73.03, 73.08 and 72.26%. Both benches and the start-up post script now read energy between the first and last rising edge of osc inside the window.

**osc_trim at ff_hot stopped after the new clock load.** With osc loaded by the clock gate alone, `signoff sim signoff/yersub.toml osc_trim` on commit 9604371 ran to its end at tt (0.986 MHz, code 0111) and at ss_cold (1.009 MHz, code 0101), where the CI run of 1a47fee had stopped, but stopped at ff_hot at 209.9 us, at an osc edge. Every change to the netlist moves which run stops, so the stop stays a lottery at each edge.

**Start-up at ff_hot stopped in CI.** In the CI run of commit 3ae52fd, the first with the pull-down limit in the regulator and the new osc load, startup at ff_hot stopped at 45.0 us with "Timestep too small", with osc falling through 0.9 V at the last time points written, so at an osc edge like every stop before. osc_trim at ff_hot stopped at 209.9 us, as in `signoff sim` on commit 9604371, and the nine other whole-circuit runs (steady, startup, osc_trim, quiescent and the model bench's) ran to their end. The rows that startup gives at ff_hot have no figure there.

**Command benches lost the measures that carry their window.** spicerun's figure pattern accepts only a line that ends after the number, while ngspice prints averages as `vll_v = ... from= ... to= ...`. A command bench built on it would have lost vll_v and vout_v, which the vout_typical and vll_typical rows judge. scripts/whole_bench.py reads printed values with the window allowed, and a test checks vll_v.

**A stopped attempt still writes its table.** After "Timestep too small" the deck's wrdata still writes a partial table, which a later attempt could read. The ladder deletes the table before each attempt and renames a stopped attempt's table.

**The ladder's first rerun.** `signoff sim signoff/yersub.toml startup --corner ff_hot` on the ladder's first commit (62ff878, the 350 us start-up with its release) stopped at 153.086 us under the 1.0 ns cap, as the kit notes record, and ended at 1.2 ns with 23.4 us of settling, 346.9 mV of clearance and 77.85% at 20 uA. osc_trim at ff_hot ended at 1.0 ns (1.0149 MHz, code 1001, 2.05 ns edges, 37.9 ns dead time), before the hold block was in the netlist.

**The ladder's first full CI run.** In the CI run of commit a5385b2, with every whole-circuit bench starting at 0.8 ns, five of twelve runs stopped and were rerun: startup at ss_cold at 241.4 us (ended at 1.0 ns), startup at ff_hot at 45.0 us and at 153.1 us under 1.0 ns (ended at 1.2 ns), osc_trim at tt at 226.6 us and at ff_hot at 209.9 us (both ended at 1.0 ns), and quiescent at tt at 216.7 us (ended at 1.0 ns). Stops near the end cost most of a run, and CI took 146 minutes. osc_trim, startup and quiescent now start at 1.0 ns. steady, which ended at 0.8 ns at every corner, still starts there, which keeps its efficiency figures on the cap they were read at before.

**The logic's rail leaks through its decap cells.** The first cut of the logic_off bench (not yet on main) wrote the routed logic with the DEF's physical cells. Its 798 decap_8 and 76 decap_4 tunnel about 4.9 of the 6.92 uW that the rail draws at ff_hot, so the 2.11 uW of the Verilog's cells alone understated the logic's leakage threefold. The header cuts the decap cells off too.


**The logic_off bench's meters stopped it at the reset release.** The first logic_off deck integrated the hold block's and the header's draw at 1 V per pJ from the operating point on. At tt its on run stopped with "Timestep too small" at rst_n's release (20.49 us under a 20 ns cap with a 1 us ramp, 20.50 us under 5 ns, 20.0026 us with a 5 ns edge), while the same deck released at 1 us, the routed logic without the hold block and a copy without the meters all ran through (plain ngspice copies of the signoff deck at tt). By 20 us those meters stood near 15 V, and the release's current spike moved them by volts in a step. The on run's meters now read 1 V per nJ, and only the gated run, which has no edge, reads 1 V per pJ. The on run at tt then ran to its end (`signoff sim signoff/yersub.toml logic_off --corner tt`, 7.5 minutes).

**The logic's operating point at ss_cold was no reset state.** With those meters the on run still stopped at the release at ss_cold (20.50 us). The port buffer and the two synchroniser flops alone, solved at the operating point at ss_cold with rst_n low and no clock, left the second flop's inner nodes at 0.02 to 0.18 V, and its output rose 3 ns after the release with no clock edge. In the routed logic that output releases the reset of every other register at once. The same cells powered up from zero with rst_n low stayed low at the release. The on run now powers up from zero with rst_n low, as the chip must, and takes no operating point at full supply.

**A slow reset edge stopped the logic_off bench at ff_hot.** With the release ramped over 1 us, the on run at ff_hot stopped at 20.47 us from the operating point and at 20.48 us after the power-up, each time with rst_n at the port buffer's threshold. From the operating point with a 5 ns edge the same deck released cleanly (a plain ngspice copy, release at 2 us), so rst_n now has a 5 ns edge through 1 kOhm, as in the whole-circuit harness. With the power-up and that edge the on run ended at the first cap at tt and ff_hot. At ss_cold it stopped in the power-up ramp at 5.39 us under 20 ns and ended at 10 ns, so the bench reruns a stopped run on a ladder of caps (20, 10, 30 and 5 ns), and a stop in the ramp costs about a minute.

**Cap agreement of steady at ff_hot.** `signoff sim signoff/yersub.toml steady --corner ff_hot --at step_cap=0.8` and `--at step_cap=1.2` on commit 8b472ea, the hold block and the rail's decap in the netlist, both ended.

| figure | 0.8 ns | 1.2 ns | difference |
|---|---|---|---|
| V_LL (V) | 0.639455 | 0.639435 | 0.02 mV |
| V_OUT (V) | 0.278413 | 0.278414 | 0.001 mV |
| converter efficiency (%) | 66.992 | 66.804 | 0.19 point |
| total efficiency (%) | 28.015 | 27.937 | 0.08 point |
| input power (uW) | 9.9380 | 9.9659 | 0.28% |
| power into the regulator (uW) | 6.6577 | 6.6576 | 0.002% |
| osc over the window (MHz, 25 periods) | 1.01606 | 1.01473 | 0.13% |
| input energy a period (pJ) | 9.781 | 9.821 | 0.41% |

V_LL and V_OUT agree well within 2 mV and the efficiency within the 0.2 point of the agreement pair (design review P5), but only just. Both windows hold exactly 25 osc periods, so the window does not cause the difference, and the converter's output energy agrees to 0.002%. The whole difference is in the energy drawn from vin, 0.032 pJ a period (1% of the loss) more at 1.2 ns, while the ring runs 0.13% slower. The input meter integrates the supply current at the circuit's own time points with the circuit's own method, so it reads what the circuit was solved to draw, and the extra charge is in the solution at the coarser step, at the switching edges of the clock and the stage's drivers. Which of the two takes it was not split.

At tt no cap from 0.9 to 1.3 ns ended steady (see the stops below), so the tt side was made at 0.7 and 0.8 ns on the same commit: V_LL 0.590081 against 0.590093 V, V_OUT 0.379429 against 0.379432 V, converter efficiency 73.135 against 73.118%, total 45.187 against 45.177%, input power 8.3969 against 8.3988 uW. The netlist before the hold block (commit 7f0ee61) ended steady at tt under 1.2 ns with 0.590072 V, 0.379427 V, 72.912% and 8.4225 uW.

**Stops with the hold block in.** On commit 8b472ea (`signoff sim signoff/yersub.toml BENCH --corner CORNER`, with `--at step_cap=NS` where one cap was asked for), every run at ff_hot and steady at ss_cold ended at some cap, but at tt only steady at 0.8 ns did.

| bench and corner | ended at | stopped at |
|---|---|---|
| steady, tt | 0.8 ns, and 0.7 ns asked for alone | 0.9 ns at 26.093 us, 1.0 ns at 56.059 us, 1.1 ns at 23.689 us, 1.2 ns at 61.391 us, 1.3 ns at 169.799 us |
| quiescent, tt | none of its ladder (0.7 and 0.9 ns asked for alone) | 1.0 ns at 63.792 us, 1.2 ns at 17.888 us, 0.8 ns at 119.134 us |
| steady, ff_hot | 0.8 and 1.2 ns | |
| steady, ss_cold | 0.8 ns | |
| osc_trim, ff_hot | 1.2 ns | 1.0 ns at 169.602 us |
| startup, ff_hot | 0.8 ns | 1.0 ns at 237.083 us, 1.2 ns at 103.248 us |
| osc_trim, ss_cold | not ended (the 0.8 ns attempt was stopped unfinished) | 1.0 ns at 153.337 us, 1.2 ns at 225.318 us |

The two stops whose waveforms were written (steady at tt under 1.2 ns, rerun as a plain copy with more nodes saved, and the partial table of osc_trim at ff_hot under 1.0 ns) came in the middle of an osc edge during the search, with vlogic held at 1.199 and 1.293 V by the header and the decap, so they are the osc-edge divergence of the kit notes and not a floating rail. Every stop in the table but startup's at 1.0 ns and osc_trim's at ss_cold under 1.2 ns came before done, and in that last one the partial table shows an osc edge with vlogic at 1.070 V and the held code 0101 within 0.22 mV. The netlist before the hold block (commit 7f0ee61) stopped too, steady at tt under 1.0 ns at 113.868 us and quiescent at tt under 1.2 ns at 68.156 us, so the hold block is not shown to cause the stops at tt. No fix was found, and quiescent at tt gives no figure on its ladder. Outside the ladder, quiescent at tt ended under 0.7 ns (2.3544 uW, 10.464 nA, V_OUT 0.37973 V) and under 0.9 ns (2.3560 uW, 10.464 nA, 0.37973 V).

**The hold block left the whole-circuit benches again.** With the block and the rail's decap in the netlist (commit 8b472ea, above), quiescent at tt ended at no cap of its ladder, and osc_trim and startup at tt and ss_cold had no full-length run that ended, so a CI run on that netlist could stop at every cap of a ladder and give no figure. Before that, only the port cells on vlogic stopped every run within 28 us (commit cc60ac8), and a 40 us copy with 40 decap cells ran through, so this is the third attempt. The runs that 8b472ea had not ended were then made on the same decks at a 0.8 ns cap (`signoff sim signoff/yersub.toml BENCH --corner CORNER --at step_cap=0.8` on commit f1cf4c6, which puts those decks on the present tree): osc_trim stopped at 124.510 us at tt and 73.352 us at ff_hot, and startup at 69.097 us at tt and 71.645 us at ss_cold, so no first cap is known to end them. The whole-circuit benches therefore keep the netlist that ended every run in the CI run of commit 7f0ee61, and steady and quiescent add the hold block's whole draw after done from the logic_off bench's gated run at their own corner. `signoff sim signoff/yersub.toml steady --corner ff_hot` on commit 10244cc read 0.00444 uW for it and 66.29% of converter efficiency with it counted, at a 0.8 ns cap with no stop.

**The header-on fault stopped the logic_off bench at ss_cold.** In the CI run of commit a784c45 the planted fault (header gates on gnd) ran at tt and ff_hot, but at ss_cold its on run stopped in the power-up ramp at 5.31, 5.38 and 5.27 us under 20, 10 and 30 ns and at the reset release (15.00 us) under 5 ns, so the row had an error there, not a miss, and signoff did not count the fault as caught. Plain ngspice copies of that run under 15, 25 and 40 ns stopped in the ramp too, and under 7 ns it ran to its end. The ladder is now 20, 10, 30, 7 and 5 ns. The design's own runs end at 20 or 10 ns as before, so their figures do not change.

**Cap agreement on the final netlist.** Steady at ff_hot read V_LL 0.639455 V, V_OUT 0.278413 V, 10.0428 uW in and 66.293% of converter efficiency under 0.8 ns (CI run of commit a784c45), and 0.639434 V, 0.278413 V, 10.0658 uW and 66.141% under 1.2 ns (`signoff sim signoff/yersub.toml steady --corner ff_hot --at step_cap=1.2` on the same commit), both with the hold block's 0.00444 uW counted: 0.02 mV, 0.000 mV and 0.15 point apart. At tt the CI run read 0.590094 V, 0.379432 V, 8.4255 uW and 72.886% under 0.8 ns, and the same decks under 1.2 ns (commit 7f0ee61, from the hold block's attempt above) 0.590072 V, 0.379427 V, 8.4225 uW and 72.912%: 0.02 mV and 0.03 point. Both pairs agree within the 2 mV and 0.2 point asked, ff_hot by the smaller margin, and as with the hold block in the netlist the difference at ff_hot is all in the energy drawn from vin.

**Operating point of one draw after the sense branch doubled.** In the CI run of commit 6f0863a the model_parameters bench failed at ss_cold, because the operating point of mismatch draw 2 (replica_draw2) ended in 'Timestep too small' in gmin stepping, source stepping and the transient fallback. A guess that the fast pull-down rests untripped (sense_high 50 mV below vin, pull_gate and limit at ground, enable at vin) in the regulator's model harness gives it in 2.4 s (10.14 nA), and `signoff sim signoff/yersub.toml model_parameters --corner tt,ss_cold,ff_hot` then ran every draw (model_trim_residual 1.12 to 5.84%). In the same CI run quiescent stopped at 1.0 ns (162.8 us) and 1.2 ns (62.4 us) and ended at 0.8 ns after 45 minutes, the spec check's longest path, so its ladder now starts at 0.8 ns.
