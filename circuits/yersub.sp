* Yersub top level
* The regulator's supply pin vll_reg is brought out beside the converter's vll so that a testbench can
* read the converter's output current; the chip ties the two together in metal.

.subckt yersub vin gnd iref osc_trim_3 osc_trim_2 osc_trim_1 osc_trim_0
+ reg_trim_3 reg_trim_2 reg_trim_1 reg_trim_0 vll vll_reg vout mon osc

xbias vin gnd iref osc_trim_3 osc_trim_2 osc_trim_1 osc_trim_0 vp vn iref_reg yersub_bias
xclock vin gnd vp vn phi1 phi2 osc yersub_clock
xpower vin gnd vll phi1 phi2 yersub_powerstage

* vsense tied to vout
xregulator vin gnd vll_reg vout vout iref_reg reg_trim_3 reg_trim_2 reg_trim_1 reg_trim_0 mon yersub_regulator

.ends yersub
