Power stage output resistance: 1 MHz phases into the regulator's input
.param iload=20u
.param period=1u
.csparam period={period}
.csparam iload={iload}

* supply
vsupply supply 0 {vdd}
rsupply supply vin 1

* phases as the clock block drives them, 30 ns dead time between 3 ns edges
vclk1 clk1 0 pulse(0 {vdd} 30n 3n 3n {period/2-36n} {period})
vclk2 clk2 0 pulse(0 {vdd} {period/2+30n} 3n 3n {period/2-36n} {period})
rclk1 clk1 phi1 2k
rclk2 clk2 phi2 2k
cclk1 phi1 0 3f
cclk2 phi2 0 3f

xdut vin 0 vll phi1 phi2 yersub_powerstage

* regulator input: pass device capacitance and load current
cpass vll 0 5p
iload vll 0 {iload}

.ic v(vll)={vdd/2}

.control
save v(vll) v(vin)
let tstop = 30*period
let tmid = 20*period
let tfirst = 10*period
tran 0.5n $&tstop 0 2n

* last ten cycles, and the ten before them as a settling check
meas tran vll_v avg v(vll) from=$&tmid to=$&tstop
meas tran vll_earlier avg v(vll) from=$&tfirst to=$&tmid
meas tran vin_v avg v(vin) from=$&tmid to=$&tstop
meas tran vll_max max v(vll) from=$&tmid to=$&tstop
meas tran vll_min min v(vll) from=$&tmid to=$&tstop

let vll_drift_mv = (vll_v - vll_earlier)*1e3
let r_out_ohm = (vin_v/2 - vll_v)/iload
let vll_mvpp = (vll_max - vll_min)*1e3
echo "vll_v = $&vll_v"
echo "vll_drift_mv = $&vll_drift_mv"
echo "r_out_ohm = $&r_out_ohm"
echo "vll_mvpp = $&vll_mvpp"
.endc
.end
