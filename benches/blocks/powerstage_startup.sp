Power stage start-up with V_LL at zero
.param iload=10u
.param period=1u
.csparam period={period}
.csparam vsupply={vdd}

vsupply supply 0 {vdd}
rsupply supply vin 1

vclk1 clk1 0 pulse(0 {vdd} 30n 3n 3n {period/2-36n} {period})
vclk2 clk2 0 pulse(0 {vdd} {period/2+30n} 3n 3n {period/2-36n} {period})
rclk1 clk1 phi1 2k
rclk2 clk2 phi2 2k

xdut vin 0 vll phi1 phi2 yersub_powerstage

cpass vll 0 5p
iload vll 0 {iload}

.ic v(vll)=0

.include ../../circuits/yersub_powerstage.sp

.control
save v(vll)
let tstop = 30*period
let tmid = 20*period
tran 0.5n $&tstop 0 2n
meas tran vll_v avg v(vll) from=$&tmid to=$&tstop
let target = 0.95*vll_v
meas tran settle_s when v(vll)=target rise=1
let settle_us = settle_s*1e6
let vll_ratio = vll_v/vsupply
echo "vll_v = $&vll_v"
echo "vll_ratio = $&vll_ratio"
echo "settle_us = $&settle_us"
.endc
.end
