Regulator start-up at zero load from a 10 us supply ramp
.param iload=0
.include ../../circuits/yersub_regulator.sp

* supply, converter output behind its 1 kOhm, and the bias mirror's 20 nA with its output impedance
Vsupply supply 0 pwl(0 0 10u {vdd})
Vpin supply vin 0
Vconverter source 0 pwl(0 0 10u {vdd/2})
Rconverter source vll 1k
Cll vll 0 300p
Iref supply iref_reg pwl(0 0 10u 20n)
Rref supply iref_reg 1G
Cref supply iref_reg 0.5p

* trim code 1000, static pins behind 10 kOhm
Rt3 supply reg_trim_3 10k
Rt2 0 reg_trim_2 10k
Rt1 0 reg_trim_1 10k
Rt0 0 reg_trim_0 10k

* load
Iload vout 0 {iload}
Cload vout 0 100p
Vsense vsense vout 0
Vmon mon 0 0

Xdut vin 0 vll vout vsense iref_reg reg_trim_3 reg_trim_2 reg_trim_1 reg_trim_0 mon yersub_regulator

.control
save v(vout) v(vll) v(xdut.pgate) i(vmon)
tran 0.1u 400u uic
meas tran vout_startup_peak_v max v(vout) from=0 to=100u
meas tran vout_zero_startup_v avg v(vout) from=380u to=400u
meas tran pgate_startup_max_v max v(xdut.pgate) from=0 to=400u
meas tran irep_startup_final_a avg i(vmon) from=380u to=400u
let near_peak = 0.999*vout_startup_peak_v
meas tran peak_s when v(vout)=$&near_peak rise=1
meas tran vout_startup_min_v min v(vout) from=$&peak_s to=400u
let outside = time*(abs(v(vout) - vout_zero_startup_v) gt 0.05*vout_zero_startup_v)
meas tran settle_s max outside from=0 to=400u
let startup_settle_us = settle_s*1e6
let irep_startup_final_na = irep_startup_final_a*1e9
echo "startup_settle_us = $&startup_settle_us"
echo "irep_startup_final_na = $&irep_startup_final_na"
let time_us = time*1e6
wrdata waves.txt time_us v(vout) v(xdut.pgate) v(vll)
.endc
.end
