Power stage capacitance at its bias: flying array, plate parasitics and output arrays

* Every switch is off (both phases low) and each plate is held at the middle of its swing by a probe,
* top at 3/4 VIN and bottom at VIN/4, so the flying array sits at VIN/2 and V_LL at VIN/2.
* Each capacitance is the imaginary part of a probe's current at a frequency far below every switch's RC.
.include $SIGNOFF_HEADER
.param frequency=10k
.csparam probe_hz={frequency}
.csparam omega={6.283185307 * frequency}

.include $SIGNOFF_NETLIST

vsupply supply 0 {vdd}
rsupply supply vin 0.5
vll vll 0 {vdd / 2} ac 0

rphase1 phi1 0 1k
rphase2 phi2 0 1k

xpower vin 0 vll phi1 phi2 yersub_powerstage

* plate probes, divider A and divider B
vtop_a xpower.xa_top 0 {3 * vdd / 4} ac 0
vbottom_a xpower.xa_bottom 0 {vdd / 4} ac 0
vtop_b xpower.xb_top 0 {3 * vdd / 4} ac 0
vbottom_b xpower.xb_bottom 0 {vdd / 4} ac 0

.control
* flying array: the top plate moves, the current arrives at the bottom probe
alter @vtop_a[acmag] = 1
ac lin 1 $&probe_hz $&probe_hz
let c_fly = imag(i(vbottom_a)) / omega
echo "c_fly = $&c_fly"

* plate parasitics: both plates move together, so the flying array carries nothing
alter @vbottom_a[acmag] = 1
ac lin 1 $&probe_hz $&probe_hz
let c_bottom = -imag(i(vbottom_a)) / omega
let c_top = -imag(i(vtop_a)) / omega
echo "c_bottom = $&c_bottom"
echo "c_top = $&c_top"

* output arrays of both dividers: V_LL moves with every plate held
alter @vtop_a[acmag] = 0
alter @vbottom_a[acmag] = 0
alter @vll[acmag] = 1
ac lin 1 $&probe_hz $&probe_hz
let c_out_both = -imag(i(vll)) / omega
echo "c_out_both = $&c_out_both"
.endc
.end
