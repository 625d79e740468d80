Power stage switch resistances at their own phase's gate drive, and its static current

* Divider A's plates are reached by their extracted net names; a small probe current into each plate
* is pushed both ways, so each resistance is a slope through the operating point.
.include $SIGNOFF_HEADER
.param probe=20u
.csparam probe={probe}
.csparam probe_step={-probe}
.csparam supply={vdd}

.include $SIGNOFF_NETLIST

* supply through the package resistance, V_LL held at VIN/2
vsupply supply 0 {vdd}
rsupply supply vin 0.5
vll vll 0 {vdd / 2}

* phases held through 1 kOhm, phase 1 first
vphase1 phase1_source 0 {vdd}
vphase2 phase2_source 0 0
rphase1 phase1_source phi1 1k
rphase2 phase2_source phi2 1k

xpower vin 0 vll phi1 phi2 yersub_powerstage

* probes into divider A's top and bottom plates
itop 0 xpower.xa_top 0
ibottom 0 xpower.xa_bottom 0

.control
* phase 1: S1 from vin to the top plate, S2 from the bottom plate to V_LL
op
let leak = -i(vsupply)
echo "leak_phase1 = $&leak"
dc itop $&probe $&probe_step $&probe_step
let drop = v(xpower.xa_top) - v(vin)
let r_s1 = (drop[0] - drop[2]) / (2 * probe)
echo "r_s1 = $&r_s1"
dc ibottom $&probe $&probe_step $&probe_step
let drop = v(xpower.xa_bottom) - v(vll)
let r_s2 = (drop[0] - drop[2]) / (2 * probe)
echo "r_s2 = $&r_s2"

* phase 2: S3 from the top plate to V_LL, S4 from the bottom plate to ground
alter vphase1 dc = 0
alter vphase2 dc = $&supply
op
let leak = -i(vsupply)
echo "leak_phase2 = $&leak"
dc itop $&probe $&probe_step $&probe_step
let drop = v(xpower.xa_top) - v(vll)
let r_s3 = (drop[0] - drop[2]) / (2 * probe)
echo "r_s3 = $&r_s3"
dc ibottom $&probe $&probe_step $&probe_step
let drop = v(xpower.xa_bottom)
let r_s4 = (drop[0] - drop[2]) / (2 * probe)
echo "r_s4 = $&r_s4"
.endc
.end
