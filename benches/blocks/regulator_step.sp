Regulator load release from 20 uA to zero, then a 1 to 20 uA step
.param iload=20u
.param code=8
.include ../../circuits/yersub_regulator.sp

* supply, converter output behind its 1 kOhm, and the bias mirror's 20 nA with its output impedance
Vsupply supply 0 {vdd}
Vpin supply vin 0
Vconverter source 0 {vdd/2}
Rconverter source vll 1k
Cll vll 0 300p
Iref supply iref_reg 20n
Rref supply iref_reg 1G
Cref supply iref_reg 0.5p

* trim code, static pins behind 10 kOhm
Vt3 t3 0 {vdd*floor(code/8)}
Vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt0 t0 0 {vdd*(code-2*floor(code/2))}
Rt3 t3 reg_trim_3 10k
Rt2 t2 reg_trim_2 10k
Rt1 t1 reg_trim_1 10k
Rt0 t0 reg_trim_0 10k

* load
* release at 200 us, 1 uA at 550 us, 20 uA at 700 us, 1 us edges
Iload vout 0 pwl(0 {iload} 200u {iload} 201u 0 550u 0 551u 1u 700u 1u 701u 20u)
Cload vout 0 100p
Vsense vsense vout 0
Vmon mon 0 0

Xdut vin 0 vll vout vsense iref_reg reg_trim_3 reg_trim_2 reg_trim_1 reg_trim_0 mon yersub_regulator

* starting guess for the operating point, because the ideal load sink can pull vout below ground while it is searched
.nodeset v(vout)=0.4 v(xdut.pgate)=0.3 v(xdut.cascode_bias)=0.7

.control
save v(vout) v(xdut.pgate) i(vmon)
tran 0.1u 850u
meas tran vout_loaded_start_v avg v(vout) from=140u to=150u
meas tran vout_loaded_v avg v(vout) from=190u to=200u
meas tran vout_release_peak_v max v(vout) from=200u to=300u
meas tran vout_release_min_v min v(vout) from=201u to=550u
meas tran vout_release_final_v avg v(vout) from=500u to=550u
meas tran pgate_release_max_v max v(xdut.pgate) from=200u to=550u
meas tran irep_release_final_a avg i(vmon) from=500u to=550u
meas tran vout_light_v avg v(vout) from=680u to=700u
meas tran vout_step_min_v min v(vout) from=700u to=850u
meas tran vout_step_final_v avg v(vout) from=830u to=850u
let outside = time*(abs(v(vout) - vout_release_final_v) gt 0.05*vout_release_final_v)
meas tran release_last_s max outside from=200u to=550u
let release_settle_us = release_last_s*1e6 - 200
echo "release_settle_us = $&release_settle_us"
let release_overshoot_mv = (vout_release_peak_v - vout_release_final_v)*1e3
let release_undershoot_mv = (vout_release_final_v - vout_release_min_v)*1e3
let step_undershoot_mv = (vout_light_v - vout_step_min_v)*1e3
let irep_release_final_na = irep_release_final_a*1e9
echo "release_overshoot_mv = $&release_overshoot_mv"
echo "release_undershoot_mv = $&release_undershoot_mv"
echo "step_undershoot_mv = $&step_undershoot_mv"
echo "irep_release_final_na = $&irep_release_final_na"
let time_us = time*1e6
wrdata waves.txt time_us v(vout) v(xdut.pgate)
.endc
.end
