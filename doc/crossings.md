# Yersub at the crossings

The specification's ranges allow combinations that no CI corner holds. We run the shortest bench of each
block at three of them, from `crossings/yersub_crossings.toml`, which lives outside signoff/ because CI runs
every configuration there whole.

| crossing | process | supply | temperature | passives | why |
|---|---|---|---|---|---|
| ss_cold_bcs | ss | 1.1 V | 0 C | bcs | the headroom case with the smallest capacitors |
| ff_hot_low | ff | 1.1 V | 70 C | bcs | heat and low supply meet the regulator code held from 27 C and 1.2 V |
| ff_cold_high | ff | 1.3 V | 0 C | bcs | fast transistors at high supply and low temperature |

`make crossings` runs them and writes the table below, failures too. A row that a crossing misses gets a
fix or a line in signoff/pending.

<!-- results: written by scripts/results_table.py -->
From `make crossings` at commit 23fb6a1, 2026-12-22. Each figure is the worst over the corner's loads and mismatch draws.

| row | limit | ss_cold_bcs | ff_hot_low | ff_cold_high | netlist | status |
|---|---|---|---|---|---|---|
| oscillator_frequency | at least 0.92 and at most 1.08 MHz | 1.019 | 1.01 | 0.9903 | mixed | met |
| clock_edges | at most 3 ns | 2.268 | 2.292 | 1.886 | mixed | met |
| clock_dead_time | at least 30 ns | 55.41 | 42.53 | 44.69 | mixed | met |
| startup | at most 300 us | 35.95 | 24.8 | 25.44 | mixed | met |
| startup_clearance | at least 15 mV | 53.81 | 246.1 | 285.3 | mixed | met |
| release_undershoot | at most 20 mV |  |  |  |  | fail |
| phase_margin | at least 45 deg | 82.3 | 81.06 | 80.94 | mixed | met |
| replica_current | at most 6 % | 3.052 | 4.997 | 1.694 | mixed | met |
<!-- end of results -->

The release_undershoot row failed only because signoff took its sub-millivolt figures for a missing unit
prefix; the same run printed 0.12, 0.40 and 0.41 mV at ss_cold_bcs, ff_hot_low and ff_cold_high, and the
startup bench now declares the figure as printed. Every run of that crossing run ended without a stop. The
step dip of the replica bench, not a row here, read 33.0 to 47.0, 33.5 to 50.0 and 27.6 to 44.1 mV over the
three draws, against the 40 mV of the project's row, which signoff/pending lists.
