* Yersub clock: starved five-stage ring, squaring and two-phase non-overlap
.subckt yersub_clock vin gnd vp vn phi1 phi2 osc

* ring, each stage starved by one copy of the bias diodes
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

* ring squaring: starved Schmitt, long-channel inverter, driver
XQ0PS q0a vp vin vin sg13_lv_pmos w=4u l=2u ng=4 as=0.35p ad=0.35p ps=3.0u pd=3.0u
XQ0P1 q0b r5 q0a vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XQ0P2 s0 r5 q0b vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XQ0P3 gnd s0 q0b vin sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XQ0N2 s0 r5 q0c gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XQ0N1 q0c r5 q0d gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XQ0N3 vin s0 q0c gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XQ0NS q0d vn gnd gnd sg13_lv_nmos w=4u l=2u ng=4 as=0.35p ad=0.35p ps=3.0u pd=3.0u
XL0PL l0p gnd vin vin sg13_lv_pmos w=0.3u l=4u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XL0P x0 s0 l0p vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XL0N x0 s0 l0n gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XL0NL l0n vin gnd gnd sg13_lv_nmos w=0.15u l=10u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XD0P osc x0 vin vin sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XD0N osc x0 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* non-overlap NANDs, starved: phase 1 on osc and phase 2 off, phase 2 on x0 and phase 1 off
XA1PS a1p vp vin vin sg13_lv_pmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XA1PA y1 osc a1p vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XA1PB y1 f2 a1p vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XA1NA y1 osc a1m gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XA1NB a1m f2 a1n gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XA1NS a1n vn gnd gnd sg13_lv_nmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XA2PS a2p vp vin vin sg13_lv_pmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XA2PA y2 x0 a2p vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XA2PB y2 f1 a2p vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XA2NA y2 x0 a2m gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XA2NB a2m f1 a2n gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XA2NS a2n vn gnd gnd sg13_lv_nmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* phase 1 squaring and driver
XQ1PS q1a vp vin vin sg13_lv_pmos w=4u l=2u ng=4 as=0.35p ad=0.35p ps=3.0u pd=3.0u
XQ1P1 q1b y1 q1a vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XQ1P2 s1 y1 q1b vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XQ1P3 gnd s1 q1b vin sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XQ1N2 s1 y1 q1c gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XQ1N1 q1c y1 q1d gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XQ1N3 vin s1 q1c gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XQ1NS q1d vn gnd gnd sg13_lv_nmos w=4u l=2u ng=4 as=0.35p ad=0.35p ps=3.0u pd=3.0u
XL1PL l1p gnd vin vin sg13_lv_pmos w=0.3u l=4u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XL1P x1 s1 l1p vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XL1N x1 s1 l1n gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XL1NL l1n vin gnd gnd sg13_lv_nmos w=0.15u l=10u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XD1P phi1 x1 vin vin sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XD1N phi1 x1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XF1P f1 phi1 vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XF1N f1 phi1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* phase 2 squaring and driver
XQ2PS q2a vp vin vin sg13_lv_pmos w=4u l=2u ng=4 as=0.35p ad=0.35p ps=3.0u pd=3.0u
XQ2P1 q2b y2 q2a vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XQ2P2 s2 y2 q2b vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XQ2P3 gnd s2 q2b vin sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XQ2N2 s2 y2 q2c gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XQ2N1 q2c y2 q2d gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XQ2N3 vin s2 q2c gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XQ2NS q2d vn gnd gnd sg13_lv_nmos w=4u l=2u ng=4 as=0.35p ad=0.35p ps=3.0u pd=3.0u
XL2PL l2p gnd vin vin sg13_lv_pmos w=0.3u l=4u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XL2P x2 s2 l2p vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XL2N x2 s2 l2n gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XL2NL l2n vin gnd gnd sg13_lv_nmos w=0.15u l=10u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XD2P phi2 x2 vin vin sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XD2N phi2 x2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XF2P f2 phi2 vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XF2N f2 phi2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* wire
Cw_r1 r1 gnd 2f
Cw_r2 r2 gnd 2f
Cw_r3 r3 gnd 2f
Cw_r4 r4 gnd 2f
Cw_r5 r5 gnd 2f
Cw_s0 s0 gnd 1f
Cw_s1 s1 gnd 1f
Cw_s2 s2 gnd 1f
Cw_x0 x0 gnd 2f
Cw_x1 x1 gnd 1f
Cw_x2 x2 gnd 1f
Cw_y1 y1 gnd 2f
Cw_y2 y2 gnd 2f
Cw_f1 f1 gnd 1f
Cw_f2 f2 gnd 1f
.ends yersub_clock
