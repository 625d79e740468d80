Power stage loss split: drivers, bottom plates, conduction
.param iload=10u
.param period=1u
.csparam period={period}
.csparam iload={iload}
.csparam frequency={1/period}

vsupply supply 0 {vdd}
rsupply supply vin 1

vclk1 clk1 0 pulse(0 {vdd} 30n 3n 3n {period/2-36n} {period})
vclk2 clk2 0 pulse(0 {vdd} {period/2+30n} 3n 3n {period/2-36n} {period})
rclk1 clk1 phi1 2k
rclk2 clk2 phi2 2k

xdut vin 0 vll phi1 phi2 yersub_powerstage

cpass vll 0 5p
iload vll 0 {iload}

.ic v(vll)={vdd/2}

.include ../../circuits/yersub_powerstage.sp

.control
* Driver current is the channel current of the driver pMOS devices, which
* carries every gate charge and crowbar current the drivers take from vin.
save v(vll) v(vin) i(vsupply) v(xdut.xa.bottom) v(xdut.xb.bottom)
+ @n.xdut.xa.xmp1.nsg13_lv_pmos[ids] @n.xdut.xa.xmp2.nsg13_lv_pmos[ids]
+ @n.xdut.xa.xmp3.nsg13_lv_pmos[ids] @n.xdut.xa.xmp4.nsg13_lv_pmos[ids]
+ @n.xdut.xb.xmp1.nsg13_lv_pmos[ids] @n.xdut.xb.xmp2.nsg13_lv_pmos[ids]
+ @n.xdut.xb.xmp3.nsg13_lv_pmos[ids] @n.xdut.xb.xmp4.nsg13_lv_pmos[ids]
let tstop = 30*period
let tmid = 20*period
tran 0.5n $&tstop 0 2n
let pin = -v(vin)*i(vsupply)
let idrv = @n.xdut.xa.xmp1.nsg13_lv_pmos[ids] + @n.xdut.xa.xmp2.nsg13_lv_pmos[ids]
+ + @n.xdut.xa.xmp3.nsg13_lv_pmos[ids] + @n.xdut.xa.xmp4.nsg13_lv_pmos[ids]
+ + @n.xdut.xb.xmp1.nsg13_lv_pmos[ids] + @n.xdut.xb.xmp2.nsg13_lv_pmos[ids]
+ + @n.xdut.xb.xmp3.nsg13_lv_pmos[ids] + @n.xdut.xb.xmp4.nsg13_lv_pmos[ids]
let pdrv = v(vin)*idrv
meas tran vll_v avg v(vll) from=$&tmid to=$&tstop
meas tran vin_v avg v(vin) from=$&tmid to=$&tstop
meas tran pin_w avg pin from=$&tmid to=$&tstop
meas tran pdrv_w avg pdrv from=$&tmid to=$&tstop
meas tran bottom_a_max max v(xdut.xa.bottom) from=$&tmid to=$&tstop
meas tran bottom_a_min min v(xdut.xa.bottom) from=$&tmid to=$&tstop
meas tran bottom_b_max max v(xdut.xb.bottom) from=$&tmid to=$&tstop
meas tran bottom_b_min min v(xdut.xb.bottom) from=$&tmid to=$&tstop

* Each bottom plate soaks up Q of the charge meant for vll every cycle, and
* the 2:1 divider makes that up with Q/2 more from vin, so vin pays VIN*Q*f/2.
* 0.72 pF is the circuit's own bottom-plate estimate and must follow it.
let bottom_charge = 0.72e-12*(bottom_a_max - bottom_a_min + bottom_b_max - bottom_b_min)
let bottom_uw = 0.5*vin_v*bottom_charge*frequency*1e6
let pin_uw = pin_w*1e6
let pout_uw = vll_v*iload*1e6
let drivers_uw = pdrv_w*1e6
let other_uw = pin_uw - pout_uw - drivers_uw - bottom_uw
echo "vll_v = $&vll_v"
echo "pin_uw = $&pin_uw"
echo "pout_uw = $&pout_uw"
echo "drivers_uw = $&drivers_uw"
echo "bottom_uw = $&bottom_uw"
echo "other_uw = $&other_uw"
.endc
.end
