* Yersub clock: starved five-stage ring, two squared ring taps and NOR phase drivers
.subckt yersub_clock vin gnd vp vn phi1 phi2 osc

* ring
* Starve devices of stages 2 to 5 carry about 0.6 of the trimmed current, which puts code 1000 near 1 MHz.
* Stage 1's starve devices are twice as wide, so it gets twice the current and r1 trails r5 by about
* half a stage; that lag is the dead time.
* Switches are 0.5 um long to add gate load and keep leakage down at fast and hot.
XR1PS r1p vp vin vin sg13_lv_pmos w=1.2u l=2u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
XR1P r1 r5 r1p vin sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XR1N r1 r5 r1n gnd sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XR1NS r1n vn gnd gnd sg13_lv_nmos w=1.2u l=2u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
XR2PS r2p vp vin vin sg13_lv_pmos w=0.6u l=2u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XR2P r2 r1 r2p vin sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XR2N r2 r1 r2n gnd sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XR2NS r2n vn gnd gnd sg13_lv_nmos w=0.6u l=2u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XR3PS r3p vp vin vin sg13_lv_pmos w=0.6u l=2u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XR3P r3 r2 r3p vin sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XR3N r3 r2 r3n gnd sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XR3NS r3n vn gnd gnd sg13_lv_nmos w=0.6u l=2u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XR4PS r4p vp vin vin sg13_lv_pmos w=0.6u l=2u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XR4P r4 r3 r4p vin sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XR4N r4 r3 r4n gnd sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XR4NS r4n vn gnd gnd sg13_lv_nmos w=0.6u l=2u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XR5PS r5p vp vin vin sg13_lv_pmos w=0.6u l=2u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XR5P r5 r4 r5p vin sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XR5N r5 r4 r5n gnd sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XR5NS r5n vn gnd gnd sg13_lv_nmos w=0.6u l=2u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u

* tap squaring
* One starved inverter a tap, at eight times the trimmed current, then long-channel inverters.
* We keep a single starved stage before plain or long-channel gates: a second starved stage
* behind the first (the old 4x then 16x pair) made ngspice's Newton iteration run away at the
* stack nodes whenever both flipped inside one time step.
XSAPS sap vp vin vin sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XSAP sa r5 sap vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XSAN sa r5 san gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XSANS san vn gnd gnd sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XSBPS sbp vp vin vin sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XSBP sb r1 sbp vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XSBN sb r1 sbn gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XSBNS sbn vn gnd gnd sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* Long channels limit the crowbar on the squarers' 7 to 14 ns edges.
XXAP xa sa vin vin sg13_lv_pmos w=0.3u l=2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XXAN xa sa gnd gnd sg13_lv_nmos w=0.15u l=2u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XXBP xb sb vin vin sg13_lv_pmos w=0.3u l=2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XXBN xb sb gnd gnd sg13_lv_nmos w=0.15u l=2u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XYAP ya xa vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XYAN ya xa gnd gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XYBP yb xb vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XYBN yb xb gnd gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* phase 1 while r5 and its delayed copy are both high
* Drivers sized for about 25 fF at under 2 ns.
XP1PA p1m ya vin vin sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
XP1PB phi1 xb p1m vin sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
XP1NA phi1 ya gnd gnd sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.058p ad=0.058p ps=0.98u pd=0.98u
XP1NB phi1 xb gnd gnd sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.058p ad=0.058p ps=0.98u pd=0.98u

* phase 2 while both are low
XP2PA p2m xa vin vin sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
XP2PB phi2 yb p2m vin sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
XP2NA phi2 xa gnd gnd sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.058p ad=0.058p ps=0.98u pd=0.98u
XP2NB phi2 yb gnd gnd sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.058p ad=0.058p ps=0.98u pd=0.98u

* osc, in phase with r5
XOP osc ya vin vin sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
XON osc ya gnd gnd sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.058p ad=0.058p ps=0.98u pd=0.98u

* wire
Cw_r1 r1 gnd 2f
Cw_r2 r2 gnd 2f
Cw_r3 r3 gnd 2f
Cw_r4 r4 gnd 2f
Cw_r5 r5 gnd 2f
Cw_sa sa gnd 1f
Cw_sb sb gnd 1f
Cw_xa xa gnd 1f
Cw_xb xb gnd 1f
Cw_ya ya gnd 1f
Cw_yb yb gnd 1f
.ends yersub_clock
