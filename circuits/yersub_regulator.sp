* Yersub replica-current series regulator

.subckt yersub_regulator vin gnd vll vout vsense iref_reg reg_trim_3 reg_trim_2 reg_trim_1 reg_trim_0 mon

* reference diode, 20 nA
* Long nMOS here lose about 2.5 % per 100 mV of drain voltage, so each one is a self-cascode:
* a hundredfold stronger top device holds the bottom one's drain near UT ln 101.
XMD iref_reg iref_reg diode_mid gnd sg13_lv_nmos w=14u l=4u ng=2 as=4.06p ad=4.06p ps=29.2u pd=29.2u
XMDB diode_mid iref_reg gnd gnd sg13_lv_nmos w=1.4u l=40u ng=2 as=0.406p ad=0.406p ps=3.96u pd=3.96u $ two 28 um2 fingers

* replica, 17 minimum-length devices in series
* The stack keeps the logic's short-channel threshold while reaching 2.2 um2 of gate (sigma 2.6 mV),
* and it needs about 0.38 V at 10 nA at typical.
XR17 replica_drain vsense rs16 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XR16 rs16 vsense rs15 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XR15 rs15 vsense rs14 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XR14 rs14 vsense rs13 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XR13 rs13 vsense rs12 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XR12 rs12 vsense rs11 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XR11 rs11 vsense rs10 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XR10 rs10 vsense rs9 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XR9 rs9 vsense rs8 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XR8 rs8 vsense rs7 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XR7 rs7 vsense rs6 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XR6 rs6 vsense rs5 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XR5 rs5 vsense rs4 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XR4 rs4 vsense rs3 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XR3 rs3 vsense rs2 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XR2 rs2 vsense rs1 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XR1 rs1 vsense mon gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* cascode, drain held near vsense
XMC mirror cascode_bias replica_drain gnd sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ Vgs at 10 nA close to the follower's
XMF gnd vsense cascode_bias cascode_bias sg13_lv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ own well, no body effect
XMPC cascode_bias follow_gate vin vin sg13_lv_pmos w=0.5u l=5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ follower current, about 2.5 nA

* follower bias from the reference
* Taken from the reference rather than the replica mirror, because a replica-fed follower
* has a second state with the cascode off and no current anywhere.
XMNF follow_gate iref_reg gnd gnd sg13_lv_nmos w=0.15u l=80u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ about 2.5 nA
XMPF follow_gate follow_gate vin vin sg13_lv_pmos w=0.5u l=5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* replica mirror, diode side trimmed
* A high bit switches its units in, which raises the replica current.
XMP1 mirror mirror vin vin sg13_lv_pmos w=4.2u l=5u ng=4 as=0.914p ad=0.914p ps=8.08u pd=8.08u $ 0.86 of a 10 nA unit, bottom of the trim range
XMT0 mirror mirror trim_s0 vin sg13_lv_pmos w=0.5u l=27.4u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ one step, 2.1 %
XMT1 mirror mirror trim_s1 vin sg13_lv_pmos w=1u l=27.4u ng=2 as=0.29p ad=0.29p ps=3.16u pd=3.16u
XMT2 mirror mirror trim_s2 vin sg13_lv_pmos w=2u l=27.4u ng=4 as=0.435p ad=0.435p ps=4.74u pd=4.74u
XMT3 mirror mirror trim_s3 vin sg13_lv_pmos w=4u l=27.4u ng=8 as=0.725p ad=0.725p ps=7.9u pd=7.9u
XMS0 trim_s0 trim_n0 vin vin sg13_lv_pmos w=0.3u l=2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ long, so its leakage at ff_hot stays well under a step
XMS1 trim_s1 trim_n1 vin vin sg13_lv_pmos w=0.3u l=2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMS2 trim_s2 trim_n2 vin vin sg13_lv_pmos w=0.3u l=2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMS3 trim_s3 trim_n3 vin vin sg13_lv_pmos w=0.3u l=2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* error node, fed from vin so the pass gate can rise above vll
* Both sides run at twice the replica current, which halves the share of the pass gate's tunnelling current.
XMP2 pgate mirror vin vin sg13_lv_pmos w=10u l=5u ng=10 as=1.6p ad=1.6p ps=14.2u pd=14.2u $ W/L 1 per 10 nA keeps Vsg near 0.27 V
XMN pgate iref_reg sink_mid gnd sg13_lv_nmos w=14u l=4u ng=2 as=4.06p ad=4.06p ps=29.2u pd=29.2u
XMNB sink_mid iref_reg gnd gnd sg13_lv_nmos w=1.4u l=40u ng=2 as=0.406p ad=0.406p ps=3.96u pd=3.96u $ copy of the diode, 20 nA

* trim bit inverters
XIP0 trim_n0 reg_trim_0 vin vin sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XIN0 trim_n0 reg_trim_0 gnd gnd sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XIP1 trim_n1 reg_trim_1 vin vin sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XIN1 trim_n1 reg_trim_1 gnd gnd sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XIP2 trim_n2 reg_trim_2 vin vin sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XIN2 trim_n2 reg_trim_2 gnd gnd sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XIP3 trim_n3 reg_trim_3 vin vin sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XIN3 trim_n3 reg_trim_3 gnd gnd sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* pass device, n-well on vll
XMPASS vout pgate vll vll sg13_lv_pmos w=800u l=0.13u ng=80 as=119p ad=119p ps=843.8u pd=843.8u $ 1.4 mV dropout at 20 uA, ss_cold, gate at its floor

* Miller capacitor, bottom plate on vout
XCM pgate vout cap_cmim w=57.7u l=57.7u $ 5 pF

* standing sink, 30 copies of the replica stack
* Its current follows the replica, so it grows on overshoot and fades on undershoot.
XK17 vout vsense ks16 gnd sg13_lv_nmos w=30u l=0.13u ng=30 as=4.64p ad=4.64p ps=41.28u pd=41.28u
XK16 ks16 vsense ks15 gnd sg13_lv_nmos w=30u l=0.13u ng=30 as=4.64p ad=4.64p ps=41.28u pd=41.28u
XK15 ks15 vsense ks14 gnd sg13_lv_nmos w=30u l=0.13u ng=30 as=4.64p ad=4.64p ps=41.28u pd=41.28u
XK14 ks14 vsense ks13 gnd sg13_lv_nmos w=30u l=0.13u ng=30 as=4.64p ad=4.64p ps=41.28u pd=41.28u
XK13 ks13 vsense ks12 gnd sg13_lv_nmos w=30u l=0.13u ng=30 as=4.64p ad=4.64p ps=41.28u pd=41.28u
XK12 ks12 vsense ks11 gnd sg13_lv_nmos w=30u l=0.13u ng=30 as=4.64p ad=4.64p ps=41.28u pd=41.28u
XK11 ks11 vsense ks10 gnd sg13_lv_nmos w=30u l=0.13u ng=30 as=4.64p ad=4.64p ps=41.28u pd=41.28u
XK10 ks10 vsense ks9 gnd sg13_lv_nmos w=30u l=0.13u ng=30 as=4.64p ad=4.64p ps=41.28u pd=41.28u
XK9 ks9 vsense ks8 gnd sg13_lv_nmos w=30u l=0.13u ng=30 as=4.64p ad=4.64p ps=41.28u pd=41.28u
XK8 ks8 vsense ks7 gnd sg13_lv_nmos w=30u l=0.13u ng=30 as=4.64p ad=4.64p ps=41.28u pd=41.28u
XK7 ks7 vsense ks6 gnd sg13_lv_nmos w=30u l=0.13u ng=30 as=4.64p ad=4.64p ps=41.28u pd=41.28u
XK6 ks6 vsense ks5 gnd sg13_lv_nmos w=30u l=0.13u ng=30 as=4.64p ad=4.64p ps=41.28u pd=41.28u
XK5 ks5 vsense ks4 gnd sg13_lv_nmos w=30u l=0.13u ng=30 as=4.64p ad=4.64p ps=41.28u pd=41.28u
XK4 ks4 vsense ks3 gnd sg13_lv_nmos w=30u l=0.13u ng=30 as=4.64p ad=4.64p ps=41.28u pd=41.28u
XK3 ks3 vsense ks2 gnd sg13_lv_nmos w=30u l=0.13u ng=30 as=4.64p ad=4.64p ps=41.28u pd=41.28u
XK2 ks2 vsense ks1 gnd sg13_lv_nmos w=30u l=0.13u ng=30 as=4.64p ad=4.64p ps=41.28u pd=41.28u
XK1 ks1 vsense gnd gnd sg13_lv_nmos w=30u l=0.13u ng=30 as=4.64p ad=4.64p ps=41.28u pd=41.28u

* wire
CW1 pgate gnd 30f
CW2 mirror gnd 10f
CW3 vsense gnd 20f
CW4 cascode_bias gnd 5f
CW5 follow_gate gnd 5f
CW6 iref_reg gnd 10f

.ends yersub_regulator
