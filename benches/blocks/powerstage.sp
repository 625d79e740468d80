Power stage block bench: 1 MHz phases into a regulator-like load
.param iload=10u
.param period=1u
.csparam period={period}
.csparam iload={iload}
.csparam vsupply={vdd}

* supply
vsupply supply 0 {vdd}
rsupply supply vin 1

* phases as the clock block makes them, 33 ns dead time at mid swing
vclk1 clk1 0 pulse(0 {vdd} 30n 3n 3n {period/2-36n} {period})
vclk2 clk2 0 pulse(0 {vdd} {period/2+30n} 3n 3n {period/2-36n} {period})
rclk1 clk1 phi1 2k
rclk2 clk2 phi2 2k

xdut vin 0 vll phi1 phi2 yersub_powerstage

* regulator input: pass device capacitance and load current
cpass vll 0 5p
iload vll 0 {iload}

.ic v(vll)={vdd/2}

.include ../../circuits/yersub_powerstage.sp

.control
save v(vll) v(vin) i(vsupply)
let tstop = 30*period
let tmid = 20*period
let tfirst = 10*period
tran 0.5n $&tstop 0 2n
let pin = -v(vin)*i(vsupply)

* last ten cycles, and the ten before them as a settling check
meas tran vll_v avg v(vll) from=$&tmid to=$&tstop
meas tran vll_earlier avg v(vll) from=$&tfirst to=$&tmid
meas tran vll_max max v(vll) from=$&tmid to=$&tstop
meas tran vll_min min v(vll) from=$&tmid to=$&tstop
meas tran pin_w avg pin from=$&tmid to=$&tstop

let vll_mvpp = (vll_max - vll_min)*1e3
let vll_drift_mv = (vll_v - vll_earlier)*1e3
let pin_uw = pin_w*1e6
let pout_uw = vll_v*iload*1e6
let eff_pct = 100*pout_uw/pin_uw
let r_out_ohm = (vsupply/2 - vll_v)/iload
echo "vll_v = $&vll_v"
echo "vll_mvpp = $&vll_mvpp"
echo "vll_drift_mv = $&vll_drift_mv"
echo "pin_uw = $&pin_uw"
echo "pout_uw = $&pout_uw"
echo "eff_pct = $&eff_pct"
echo "r_out_ohm = $&r_out_ohm"
.endc
.end
