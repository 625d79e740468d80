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

**The dead-time delay chain was a second fast path.** The delayed copy of osc passed through five more stages, which flipped 35 to 130 ns after the first chain. The dead time now comes from the ring itself: stage 1 is starved twice as hard as the others, r1 trails r5 by about half a stage, and the phases are NOR gates of r5 and r1 after squaring. The clock testbench (2 ns cap) gives 31 to 171 ns of dead time at vin/2 over every corner and trim code, and edges of 1.0 to 2.4 ns.

**Plain inverters after the squarers cost 0.5 uW at ff_hot.** With minimum inverters on the squarers' 7 to 14 ns edges the clock drew 1.05 uW at ff_hot (0.41 uW at tt), of which about 0.5 uW was crowbar in those inverters. Inverters 2 um long bring it to 0.91 uW at ff_hot and 0.41 uW at tt, against 0.60 and 0.34 uW for the previous clock in the same testbench. Longer inverters cost Newton robustness again (with no step cap the clock testbench then stopped at tt and ff_hot), so the 2 um length is a compromise and the extra 0.3 uW at ff_hot is still open.

**No step cap, a 2 ns cap or a 1.5 ns cap still stops the whole circuit.** With the present clock, copies of the whole-circuit testbenches cut to 120 us gave the following. Without a cap (the 20 ns print step is then the largest step) steady stopped at 18.1, 21.4 and 43.6 us at tt, ss_cold and ff_hot. With a 2 ns cap steady ran to the end at tt and ff_hot but stopped at ss_cold at 37.6 us. With a 1.5 ns cap every 120 us copy ran to the end (steady at the three corners, startup, release and steady at ss_cold, osc_trim at ff_hot, quiescent at tt), and so did the full-length steady at tt and ff_hot, startup at tt and ff_hot and osc_trim at tt, but the full-length steady at ss_cold stopped at 214.6 us. At 1 ns the full-length steady at ss_cold, startup at ff_hot and osc_trim at ff_hot ran to the end. The other full-length testbenches have not been run at 1 ns, so 1 ns is the largest cap measured without a stop, on those three runs only.

**The step cap is not the only cost.** At every cap tried, the whole circuit rejects about 20 time points per osc edge, so the cost falls more slowly than the cap grows. Steady at ss_cold, 120 us, run side by side on the shared machine: the previous clock at 0.7 ns took 99.7 CPU-minutes per simulated millisecond, the present clock 72.3 at 1 ns and 48.5 at 1.5 ns. The full-length runs at 1 ns took 77.4 (steady, ss_cold), 79.2 (startup, ff_hot) and 51.9 (osc_trim, ff_hot). CPU time on the shared machine moved by about 20% between runs made at different times, so only runs made side by side are compared. Three attempts (no cap, 2 ns, 1.5 ns) did not give a cap that halves the cost without a stop. The best measured is 1 ns, about 1.4 times cheaper than the previous clock at 0.7 ns.

## Power stage

**S2 and S3 too narrow.** At 12 to 16 um the output resistance at ss_cold and 20 uA was 1.36 to 1.74 kOhm, over the 1.25 kOhm budget. The near-threshold on-resistance of an nMOS with its source at V_LL is about 29 kOhm·um there. The width was taken from a sweep in the block testbench at ss_cold instead, which gave 24 um (987 Ohm).

**Testbench run voided by a parameter in `.control`.** A `let` cannot read a `.param` (`iload`, `vdd`), so ngspice stopped with "RHS invalid". The values now reach the control script through `.csparam`.

**Converter testbench started from an empty V_LL.** A precharge factor defaulted to zero. Only `vll` is now precharged with `.ic`, and no internal node is named, so the testbench also runs on an extracted netlist.

**Driver current not reachable.** ngspice ignores `.probe i(...)` on devices inside subcircuits. The driver power is taken from the devices' own `ids` instead.

## Regulator

**Replica could not reach 0.38 V with 0.6 um² of gate or more.** Long lv nMOS in this PDK need only 0.05 to 0.17 V of gate to carry 10 nA, so one long device sat far below the target. The replica is now a series stack of 17 minimum-length devices, 1 um wide, which needs 0.38 V at typical and has a threshold sigma near 2.6 mV.

**Replica current moved 3.8% between 1 and 20 uA.** The long nMOS sink of the error node lost about 2.5% per 100 mV of drain voltage as the pass gate moved. Self-cascoded sinks with a top device 100 times stronger brought that to 0.13% per 100 mV.

**Still 3.6% at ff_hot.** Gate tunnelling current of the pass device (about 0.46 nA over its gate swing) loaded the 10 nA error node. The error stage now runs at 20 nA, which halves the error.

**Uneven trim steps at ff_hot (1.4 to 3.7%).** Off-state leakage of short trim switches added to the mirror. The switches are now 0.3 um wide and 2 um long.

**Second stable state.** A follower biased from the replica mirror could sit with the cascode off and no current anywhere, and one ss_cold draw stayed at 0.2 nA for 250 us. The follower is now biased from the reference.

**Pull-down for load steps miswired.** A first undershoot detector had its current ratio inverted and stayed on in regulation. It was removed, because it did not help a 1 us step and start-up does not need it. The load-step undershoot is recorded and still open.

**Operating points.** At ss_cold and 20 uA the operating point converged with V_OUT at −0.52 V, because the load sink drags the node down during the search, and an operating point per trim code found a false 26 nA solution. The block testbenches carry a `.nodeset`, and trim codes are judged from transients, never from operating points.

**Zero-load wind-up.** With the standing sink mirrored from iref_reg (0.3 uA), a release from 20 uA to zero drove the pass gate to 1.19 V and V_OUT down to 0.05 V, and it took 286 us to recover. The sink is now 30 copies of the replica stack with their gates on vsense, so it grows with any overshoot. The same release now dips by 2 mV.

## Trim logic

**A window holds the previous trial code.** The code changes two osc periods after a window opens, because the falling-edge window closes up to one and a half periods after the rising one and the decision waits for both. A window therefore holds about four edges of the previous trial code. A ring 0.3 edges above 63 can read 62 and keep its bit, and after the 16% jump from 1000 to 1100 a ring even 0.7 edges above 63 can. The logic testbench keeps these cases and reports them as misses (three of twenty). No fix is in place yet. Bounding the windows alternately by the rising and the falling edges of clk_ref would remove the overlap and give the bias half a reference period to settle, at the cost of a search about 1.5 times as long.

## Testbenches

**Replica trim read before the loop recovered.** The replica testbench switches the regulator's trim pins inside one transient. Switching the mirror's units disturbs the error node, and the loop slews back through the Miller capacitor, so 20 us after a switch from code 1000 to 0110 the replica current read 0.7 nA instead of about 9.5 nA. The search then chooses from wrong readings. The windows must be long enough for that recovery (about 60 us), which the CI time cannot afford at the present simulation speed, so the row stays open.

**Whole-circuit runs far slower than planned.** The plan assumed 5 CPU-minutes for each simulated millisecond. The first whole-circuit runs took about 85 (tight tolerances, first clock) and then about 60 (0.7 to 1 ns step cap, present clock), so every whole-circuit testbench was shortened to the least time that still covers the trim search (about 165 us) and its measurement windows.

**Oscillator testbench stopped at tt and ff_hot.** Even with the 0.7 ns cap, ngspice stopped at 112 us (tt) and 125 us (ff_hot) in the osc_trim testbench, with the same NaN divergence at a clock edge, so the trimmed frequency, edge and dead-time rows have no figure there. The run at ss_cold finished at 1.012 MHz with code 1000. No fix yet. The clock's fast chain needs a topology that Newton can cross in one step, or the cap must shrink further at a cost in CI time.

**Loop sweep started above the dominant pole.** At ss_cold with 0 and 1 uA of load, the return ratio already reads −70 degrees at 10 Hz, where the sweep starts. The measurement refuses a loop gain that does not start near 0 degrees, so that it cannot mistake positive feedback for a margin, and those two runs give no figure. The sweep must start lower.

**V_OUT dips 30 mV after a release at ss_cold.** After a 20 uA to zero release the replica-mirrored sink pulls V_OUT below its final value by 30.4 mV at ss_cold, against the 20 mV row (2.6 mV at tt, 1.9 mV at ff_hot). The sink turns down slowly there. The wind-up itself is gone: the replica current is back at 9.93 nA 100 us later.
