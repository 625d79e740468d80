Regulator loop gain, bias and regulator on transistors, V_LL from the converter's Thevenin equivalent

* vsense reaches only gates, so a voltage injected between vout and vsense gives the return ratio alone.
.include $SIGNOFF_HEADER
.param supply={vdd} reg_code=8
.param iload=1u load_later={iload} load_change=1 start=0.3
.csparam start={start}
.csparam supply={supply}

.include benches/lib/whole.sp
.include $SIGNOFF_NETLIST

.include benches/lib/load.sp

* converter: VIN/2 behind 1.25 kOhm, the budget's largest output resistance, with the power stage
* itself on vll and its phases held low, so its output capacitors and switches load vll as drawn
econverter converter 0 vin 0 0.5
rconverter converter vll 1.25k
rphase1 phi1 0 1k
rphase2 phi2 0 1k
xpower vin 0 vll phi1 phi2 yersub_powerstage

* oscillator trim pins at 1000
rosc_trim3 vin osc_trim_3 1k
rosc_trim2 osc_trim_2 0 1k
rosc_trim1 osc_trim_1 0 1k
rosc_trim0 osc_trim_0 0 1k

xbias vin 0 iref osc_trim_3 osc_trim_2 osc_trim_1 osc_trim_0 vp vn iref_reg yersub_bias
xregulator vin 0 vll vout vsense iref_reg reg_trim_3 reg_trim_2 reg_trim_1 reg_trim_0 mon yersub_regulator
vreplica mon 0 0
vprobe vsense vout dc 0 ac 1
xload vout 0 load_domain current={iload} later={load_later} change={load_change}

* The flying capacitors float between off switches; a 1 TOhm shunt on every node gives the operating
* point a DC path there.
.option rshunt=1e12

* The load sink can drag vout below ground while the operating point is searched.
.nodeset v(vout)=0.4 v(xregulator.pgate)=0.3 v(xregulator.cascode_bias)=0.7

.control
* the harness ramps the supply and the reference from zero; the operating point needs their final values
let reference = 100n
alter @vsupply[pwl] = [ 0 $&supply 1 $&supply ]
alter @ireference[pwl] = [ 0 $&reference 1 $&reference ]
op
let replica_na = 1e9 * i(vreplica)
let vout_v = v(vout)
let vll_v = v(vll)
echo "operating_point $&replica_na $&vout_v $&vll_v"
ac dec 40 $&start 100meg
let loop_gain = -v(vout) / v(vsense)
let gain_real = real(loop_gain)
let gain_imag = imag(loop_gain)
set wr_singlescale
set wr_vecnames
wrdata loop.txt gain_real gain_imag
.endc
.end
