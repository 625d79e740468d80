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
<!-- end of results -->
