# Yersub at the crossings

The specification's ranges allow combinations that no CI corner holds. We run the shortest bench of each
block at three of them, and the whole-circuit load step at ff_hot, from `crossings/yersub_crossings.toml`,
which lives outside signoff/ because CI runs every configuration there whole.

| crossing | process | supply | temperature | passives | why |
|---|---|---|---|---|---|
| ss_cold_bcs | ss | 1.1 V | 0 C | bcs | the headroom case with the smallest capacitors |
| ff_hot_low | ff | 1.1 V | 70 C | bcs | heat and low supply meet the regulator code held from 27 C and 1.2 V |
| ff_cold_high | ff | 1.3 V | 0 C | bcs | fast transistors at high supply and low temperature |
| ff_hot | ff | 1.3 V | 70 C | bcs | the locked fast corner, for the load step on the whole circuit only |

The step bench (benches/step.sp through scripts/whole_bench.py, with its ladder of step caps) runs the
whole circuit with the oscillator code held at 1001 and the regulator's code at 1000, and steps the load
from 1 to 20 uA with a 1 us edge at 50 us. It is the same step as the replica bench's, on the converter
itself with its clock and V_LL ripple, and runs at ff_hot alone, where the replica bench's dip has the
least margin. Every other row names the three crossings.

`make crossings` runs them and writes the table below, failures too. A row that a crossing misses gets a
fix or a line in signoff/pending.

<!-- results: written by scripts/results_table.py -->
From `make crossings` at commit d1fe1bb, 2026-12-23. Each figure is the worst over the corner's loads and mismatch draws.

| row | limit | ss_cold_bcs | ff_hot_low | ff_cold_high | netlist | status |
|---|---|---|---|---|---|---|
| oscillator_frequency | at least 0.92 and at most 1.08 MHz |  |  |  |  | error |
| clock_edges | at most 3 ns |  |  |  |  | error |
| clock_dead_time | at least 30 ns |  |  |  |  | error |
| startup | at most 300 us | 58.93 | 22.39 | 21.19 | mixed | met |
| startup_clearance | at least 15 mV | 52.88 | 245.9 | 286 | mixed | met |
| release_undershoot | at most 20 mV | 0.2679 | 0.5422 | 0.6712 | mixed | met |
| phase_margin | at least 45 deg | 80.61 | 80.39 | 79.72 | mixed | met |
| replica_current | at most 6 % | 3.386 | 3.374 | 2.568 | mixed | met |
| step_dip | at most 40 mV | 32.81 | 36.7 | 30.83 | mixed | met |
| step_overshoot | at most 40 mV | 0.7391 | 8.996 | 13.46 | mixed | met |
<!-- end of results -->

The step bench is not in that run. `signoff sim crossings/yersub_crossings.toml step --corner ff_hot`,
run on the netlists and bench of commit a7e4740, read a 34.27 mV dip from 0.2784 V at 1 uA with no
mismatch, at the 0.8 ns cap with no stopped attempt, in 4.6 CPU-minutes. A plain ngspice copy of the
replica bench's corner run at ff_hot with the same code and no mismatch reads 34.24 mV, so on this one
nominal run the converter's clock and ripple move the dip by 0.03 mV.

osc_trim at ff_cold_high stopped in ngspice at 215.2 us, at an osc edge under the 0.8 ns step cap, so
signoff records no oscillator figure at any crossing (simulation_stops in signoff/pending). The other two
osc_trim runs ended: 1.009 MHz, 2.24 ns edges and 56.0 ns of dead time at ss_cold_bcs, and 0.974 MHz,
2.33 ns and 44.0 ns at ff_hot_low, both at code 0101. Every other run of this crossing run ended, and every
row with figures is met.
