* Yersub bias mirror: reference sink, 4-bit oscillator bias trim, regulator reference copy
.subckt yersub_bias vin gnd iref osc_trim_3 osc_trim_2 osc_trim_1 osc_trim_0 vp vn iref_reg

* reference, stacked diodes so that the mirror below sees its own Vds
XMNR r r gnd gnd sg13_lv_nmos w=10u l=13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
XMNRC iref iref r gnd sg13_lv_nmos w=1.5u l=2u ng=5 as=0.33p ad=0.33p ps=4.0u pd=4.0u

* 20 nA into the pmos diode, 26 um2 for the regulator reference
XMNM m r gnd gnd sg13_lv_nmos w=2u l=13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* cascode, a fifth of the reference cascode so that m sits at r
XMNMC pg iref m gnd sg13_lv_nmos w=0.3u l=2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* pmos diode, 10 units of 2 nA
* The diode and the regulator's copy are self-cascoded by short devices about a hundred times stronger,
* so both rest at the same small drain voltage while iref_reg sits wherever the regulator's diode puts it.
XMPD pg_mid pg vin vin sg13_lv_pmos w=3u l=9u ng=10 as=0.66p ad=0.57p ps=8.0u pd=6.8u
XMPDC pg pg pg_mid vin sg13_lv_pmos w=4.4u l=0.13u ng=2 as=0.96p ad=0.64p ps=7.2u pd=5.0u

* regulator reference copy, 20 nA, matched to the diode
XMPR reg_mid pg vin vin sg13_lv_pmos w=3u l=9u ng=10 as=0.66p ad=0.57p ps=8.0u pd=6.8u
XMPRC iref_reg pg reg_mid vin sg13_lv_pmos w=4.4u l=0.13u ng=2 as=0.96p ad=0.64p ps=7.2u pd=5.0u

* trim units: 13 fixed plus 1, 2, 4 and 8 switched
XMU13 vn pg vin vin sg13_lv_pmos w=3.9u l=9u ng=13 as=0.79p ad=0.79p ps=9.44u pd=9.44u
XMU0 u0 pg vin vin sg13_lv_pmos w=0.3u l=9u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMU1 u1 pg vin vin sg13_lv_pmos w=0.6u l=9u ng=2 as=0.2p ad=0.11p ps=2.56u pd=1.36u
XMU2 u2 pg vin vin sg13_lv_pmos w=1.2u l=9u ng=4 as=0.32p ad=0.23p ps=3.92u pd=2.72u
XMU3 u3 pg vin vin sg13_lv_pmos w=2.4u l=9u ng=8 as=0.55p ad=0.46p ps=6.64u pd=5.44u

* unit switches, long to keep leakage off vn at fast and hot
XMS0 vn sel0 u0 vin sg13_lv_pmos w=0.3u l=1u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMS1 vn sel1 u1 vin sg13_lv_pmos w=0.3u l=1u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMS2 vn sel2 u2 vin sg13_lv_pmos w=0.3u l=1u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMS3 vn sel3 u3 vin sg13_lv_pmos w=0.3u l=1u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* trim pin inverters
XMI0P sel0 osc_trim_0 vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMI0N sel0 osc_trim_0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMI1P sel1 osc_trim_1 vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMI1N sel1 osc_trim_1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMI2P sel2 osc_trim_2 vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMI2N sel2 osc_trim_2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMI3P sel3 osc_trim_3 vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMI3N sel3 osc_trim_3 gnd gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* trimmed current into the nmos starving diode (vn)
XMNV vn vn gnd gnd sg13_lv_nmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMNP vp vn gnd gnd sg13_lv_nmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMPV vp vp vin vin sg13_lv_pmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* bias line filters against kickback from the starved gates
XCVN vn gnd cap_cmim w=8u l=8u
XCVP vin vp cap_cmim w=8u l=8u

* wire
Cw_iref iref gnd 3f
Cw_r r gnd 2f
Cw_m m gnd 1f
Cw_pg pg gnd 5f
Cw_vp vp gnd 10f
Cw_vn vn gnd 10f
Cw_reg iref_reg gnd 10f
Cw_sel0 sel0 gnd 1f
Cw_sel1 sel1 gnd 1f
Cw_sel2 sel2 gnd 1f
Cw_sel3 sel3 gnd 1f
Cw_u0 u0 gnd 1f
Cw_u1 u1 gnd 1f
Cw_u2 u2 gnd 1f
Cw_u3 u3 gnd 1f
.ends yersub_bias
