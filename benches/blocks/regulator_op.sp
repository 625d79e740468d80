Regulator operating point at one load
.param iload=10u
.param code=8
.param rconverter=1k
.include ../../circuits/yersub_regulator.sp

* supply, converter output behind its 1 kOhm, and the bias mirror's 20 nA with its output impedance
Vsupply supply 0 {vdd}
Vpin supply vin 0
Vconverter source 0 {vdd/2}
Rconverter source vll {rconverter}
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
Vload vout load 0
Iload load 0 {iload}
Cload vout 0 100p
Vsense vsense vout 0
Vmon mon 0 0

Xdut vin 0 vll vout vsense iref_reg reg_trim_3 reg_trim_2 reg_trim_1 reg_trim_0 mon yersub_regulator

* starting guess for the operating point, because the ideal load sink can pull vout below ground while it is searched
.nodeset v(vout)=0.4 v(xdut.pgate)=0.3 v(xdut.cascode_bias)=0.7

.control
save v(supply) v(vout) v(vll) i(vconverter) i(vload) v(xdut.pgate) i(vmon) i(vpin) v(xdut.replica_drain) v(xdut.mirror)
tran 0.2u 300u
meas tran vout_v avg v(vout) from=250u to=300u
meas tran vout_early_v avg v(vout) from=150u to=200u
meas tran irep_a avg i(vmon) from=250u to=300u
meas tran pgate_v avg v(xdut.pgate) from=250u to=300u
meas tran vll_v avg v(vll) from=250u to=300u
let pvin = v(supply)*i(vpin)
meas tran vin_power_w avg pvin from=250u to=300u
meas tran replica_drain_v avg v(xdut.replica_drain) from=250u to=300u
meas tran iconverter_a avg i(vconverter) from=250u to=300u
meas tran iload_a avg i(vload) from=250u to=300u
let irep_na = irep_a*1e9
let pass_ua = -iconverter_a*1e6
let sink_ua = pass_ua - iload_a*1e6
echo "pass_ua = $&pass_ua"
echo "sink_ua = $&sink_ua"
let vin_power_nw = vin_power_w*1e9
let dropout_mv = (vll_v - vout_v)*1e3
echo "irep_na = $&irep_na"
echo "vin_power_nw = $&vin_power_nw"
echo "dropout_mv = $&dropout_mv"
.endc
.end
