Regulator loop gain, opened at vsense
.param iload=10u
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
Iload vout 0 {iload}
Cload vout 0 100p
* vsense reaches only gates, so a series source there gives the loop gain directly
Vsense vsense vout dc 0 ac 1
Vmon mon 0 0

Xdut vin 0 vll vout vsense iref_reg reg_trim_3 reg_trim_2 reg_trim_1 reg_trim_0 mon yersub_regulator

* starting guess for the operating point, because the ideal load sink can pull vout below ground while it is searched
.nodeset v(vout)=0.4 v(xdut.pgate)=0.3 v(xdut.cascode_bias)=0.7

.control
save v(vout) v(vsense) i(vmon)
op
let vout_op_v = v(vout)
let irep_op_na = i(vmon)*1e9
echo "vout_op_v = $&vout_op_v"
echo "irep_op_na = $&irep_op_na"
ac dec 40 1 100meg
let loop = -v(vout)/v(vsense)
let gain_db = db(loop)
let phase_deg = 180/pi*cph(loop)
meas ac dc_gain_db find gain_db at=1
meas ac ugf_hz when gain_db=0 fall=1
meas ac phase_at_ugf find phase_deg when gain_db=0 fall=1
let pm_deg = 180 + phase_at_ugf
let ugf_khz = ugf_hz/1e3
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"
.endc
.end
