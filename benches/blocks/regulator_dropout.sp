Regulator pass device dropout, loop driven to full drive
.param iload=20u
.param vconverter=0.54
.param code=8
.include ../../circuits/yersub_regulator.sp

* supply, converter output behind its 1 kOhm, and the bias mirror's 20 nA with its output impedance
Vsupply supply 0 {vdd}
Vpin supply vin 0
Vconverter source 0 {vconverter}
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
Vload vout load 0
Iload load 0 {iload}
Cload vout 0 100p
* vsense held low, so the replica asks for more and the error node falls to its floor
Vsense vsense 0 0.3
Vmon mon 0 0

Xdut vin 0 vll vout vsense iref_reg reg_trim_3 reg_trim_2 reg_trim_1 reg_trim_0 mon yersub_regulator

* starting guess for the operating point, because the ideal load sink can pull vout below ground while it is searched
.nodeset v(vout)=0.4 v(xdut.pgate)=0.3 v(xdut.cascode_bias)=0.7

.control
save v(vout) v(vll) v(xdut.pgate)
tran 0.2u 200u
meas tran vout_v avg v(vout) from=150u to=200u
meas tran vll_v avg v(vll) from=150u to=200u
meas tran pgate_floor_v avg v(xdut.pgate) from=150u to=200u
let dropout_mv = (vll_v - vout_v)*1e3
echo "dropout_mv = $&dropout_mv"
.endc
.end
