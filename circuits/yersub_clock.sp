* Yersub clock: starved five-stage ring, squaring and two-phase non-overlap
.subckt yersub_clock vin gnd vp vn phi1 phi2 osc

* ring
* Starve devices carry about 0.65 of the trimmed current, which puts code 1000 near 1 MHz.
* Switches are 0.5 um long to add gate load and keep leakage down at fast and hot.
XR1PS r1p vp vin vin sg13_lv_pmos w=0.65u l=2u ng=1 as=0.19p ad=0.19p ps=1.88u pd=1.88u
XR1P r1 r5 r1p vin sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XR1N r1 r5 r1n gnd sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XR1NS r1n vn gnd gnd sg13_lv_nmos w=0.65u l=2u ng=1 as=0.19p ad=0.19p ps=1.88u pd=1.88u
XR2PS r2p vp vin vin sg13_lv_pmos w=0.65u l=2u ng=1 as=0.19p ad=0.19p ps=1.88u pd=1.88u
XR2P r2 r1 r2p vin sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XR2N r2 r1 r2n gnd sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XR2NS r2n vn gnd gnd sg13_lv_nmos w=0.65u l=2u ng=1 as=0.19p ad=0.19p ps=1.88u pd=1.88u
XR3PS r3p vp vin vin sg13_lv_pmos w=0.65u l=2u ng=1 as=0.19p ad=0.19p ps=1.88u pd=1.88u
XR3P r3 r2 r3p vin sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XR3N r3 r2 r3n gnd sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XR3NS r3n vn gnd gnd sg13_lv_nmos w=0.65u l=2u ng=1 as=0.19p ad=0.19p ps=1.88u pd=1.88u
XR4PS r4p vp vin vin sg13_lv_pmos w=0.65u l=2u ng=1 as=0.19p ad=0.19p ps=1.88u pd=1.88u
XR4P r4 r3 r4p vin sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XR4N r4 r3 r4n gnd sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XR4NS r4n vn gnd gnd sg13_lv_nmos w=0.65u l=2u ng=1 as=0.19p ad=0.19p ps=1.88u pd=1.88u
XR5PS r5p vp vin vin sg13_lv_pmos w=0.65u l=2u ng=1 as=0.19p ad=0.19p ps=1.88u pd=1.88u
XR5P r5 r4 r5p vin sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XR5N r5 r4 r5n gnd sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XR5NS r5n vn gnd gnd sg13_lv_nmos w=0.65u l=2u ng=1 as=0.19p ad=0.19p ps=1.88u pd=1.88u

* ring squaring
* Starved inverters at four and sixteen times the trimmed current, then a long-channel
* limited inverter and the driver. We use no Schmitt feedback here, because its
* regenerative trip made ngspice lose the solution at loose tolerances, and at low
* current its feedback device could hold the stage.
* Long-channel limiters cap the limited inverter's crowbar near 9 uA.
* Driver sized for 25 fF at under 3 ns.
XQ0PS q0p vp vin vin sg13_lv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XQ0P s0 r5 q0p vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XQ0N s0 r5 q0n gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XQ0NS q0n vn gnd gnd sg13_lv_nmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XT0PS t0p vp vin vin sg13_lv_pmos w=16u l=2u ng=8 as=2.9p ad=2.32p ps=22u pd=17.2u
XT0P t0 s0 t0p vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XT0N t0 s0 t0n gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XT0NS t0n vn gnd gnd sg13_lv_nmos w=16u l=2u ng=8 as=2.9p ad=2.32p ps=22u pd=17.2u
XL0PL l0p gnd vin vin sg13_lv_pmos w=0.3u l=1u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XL0P x0 t0 l0p vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XL0N x0 t0 l0n gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XL0NL l0n vin gnd gnd sg13_lv_nmos w=0.15u l=2.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XD0P osc x0 vin vin sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XD0N osc x0 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* dead-time delay
* Starved at half the trimmed current, so the fall or rise of yd to the next trip sets the
* dead time. The delayed copy is squared like the ring, so nothing downstream sees a
* slow edge. We keep this path free of feedback: the cross-coupled NAND pair it
* replaces formed a latch that ngspice could not solve in one long step.
XYPS ydp vp vin vin sg13_lv_pmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XYP yd osc ydp vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XYN yd osc ydn gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XYNS ydn vn gnd gnd sg13_lv_nmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XQDPS qdp vp vin vin sg13_lv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XQDP sd yd qdp vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XQDN sd yd qdn gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XQDNS qdn vn gnd gnd sg13_lv_nmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XTDPS tdp vp vin vin sg13_lv_pmos w=16u l=2u ng=8 as=2.9p ad=2.32p ps=22u pd=17.2u
XTDP td sd tdp vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XTDN td sd tdn gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XTDNS tdn vn gnd gnd sg13_lv_nmos w=16u l=2u ng=8 as=2.9p ad=2.32p ps=22u pd=17.2u
XLDPL ldp gnd vin vin sg13_lv_pmos w=0.3u l=1u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XLDP xd td ldp vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XLDN xd td ldn gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XLDNL ldn vin gnd gnd sg13_lv_nmos w=0.15u l=2.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XDDP od xd vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XDDN od xd gnd gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* phase 1, osc and its delayed copy
* NAND nmos doubled for the stack
XN1PA n1 osc vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XN1PB n1 xd vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XN1NA n1 osc n1m gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XN1NB n1m xd gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XD1P phi1 n1 vin vin sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XD1N phi1 n1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* phase 2, the inverted pair
XN2PA n2 x0 vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XN2PB n2 od vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XN2NA n2 x0 n2m gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XN2NB n2m od gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XD2P phi2 n2 vin vin sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XD2N phi2 n2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* wire
Cw_r1 r1 gnd 2f
Cw_r2 r2 gnd 2f
Cw_r3 r3 gnd 2f
Cw_r4 r4 gnd 2f
Cw_r5 r5 gnd 2f
Cw_s0 s0 gnd 1f
Cw_x0 x0 gnd 2f
Cw_yd yd gnd 2f
Cw_sd sd gnd 1f
Cw_t0 t0 gnd 1f
Cw_td td gnd 1f
Cw_xd xd gnd 2f
Cw_od od gnd 1f
Cw_n1 n1 gnd 1f
Cw_n2 n2 gnd 1f
.ends yersub_clock
