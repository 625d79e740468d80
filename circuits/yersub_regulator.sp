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
* Every device on the mirror is made of the same 0.15 x 5 um finger, so the ratio is set by finger count alone
* and a code chosen at 27 C holds at 0 and 70 C. The diode side has 40 + code fingers against 94 on the output,
* so code 0111 gives 10 nA from the 20 nA sink and a code moves the replica by 1/47 (2.1 %).
* A high bit switches its units in, which raises the replica current.
* Both sides are self-cascoded like the nMOS sinks: a short device about a hundred times stronger sits
* on top of each, so the fingers' drains rest near UT ln 100 on both sides, and the mirror ratio no
* longer follows the pass gate's level, which moved the replica current by 2.7 % from 27 to 70 C at ff.
XMP1 mirror_mid mirror vin vin sg13_lv_pmos w=6u l=5u ng=40 as=0.892p ad=0.892p ps=18.04u pd=18.04u $ 30 um2, 0.85 of 10 nA
XMT0 mirror_mid mirror trim_s0 vin sg13_lv_pmos w=0.15u l=5u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMT1 mirror_mid mirror trim_s1 vin sg13_lv_pmos w=0.3u l=5u ng=2 as=0.065p ad=0.065p ps=1.32u pd=1.32u
XMT2 mirror_mid mirror trim_s2 vin sg13_lv_pmos w=0.6u l=5u ng=4 as=0.109p ad=0.109p ps=2.2u pd=2.2u
XMT3 mirror_mid mirror trim_s3 vin sg13_lv_pmos w=1.2u l=5u ng=8 as=0.196p ad=0.196p ps=3.96u pd=3.96u
XMPT mirror mirror mirror_mid vin sg13_lv_pmos w=16u l=0.13u ng=8 as=2.9p ad=2.32p ps=12.9u pd=10.3u $ W/L 123, about 100 times the fixed fingers
XMS0 trim_s0 trim_n0 vin vin sg13_lv_pmos w=0.3u l=4u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ long, so its leakage at ff_hot stays well under a step
XMS1 trim_s1 trim_n1 vin vin sg13_lv_pmos w=0.3u l=4u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMS2 trim_s2 trim_n2 vin vin sg13_lv_pmos w=0.3u l=4u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMS3 trim_s3 trim_n3 vin vin sg13_lv_pmos w=0.3u l=4u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* error node, fed from vin so the pass gate can rise above vll
* Both sides run at twice the replica current, which halves the share of the pass gate's tunnelling current.
XMP2 output_mid mirror vin vin sg13_lv_pmos w=14.1u l=5u ng=94 as=2.066p ad=2.066p ps=41.8u pd=41.8u $ the diode's finger, 94 of them
XMP2T pgate mirror output_mid vin sg13_lv_pmos w=36u l=0.13u ng=18 as=6.26p ad=5.74p ps=49.9u pd=46.4u $ the same ratio to its 94 fingers
XMN pgate iref_reg sink_mid gnd sg13_lv_nmos w=14u l=4u ng=2 as=4.06p ad=4.06p ps=29.2u pd=29.2u
XMNB sink_mid iref_reg gnd gnd sg13_lv_nmos w=1.4u l=40u ng=2 as=0.406p ad=0.406p ps=3.96u pd=3.96u $ copy of the diode, 20 nA

* fast pull-down of the pass gate
* A replica stack twelve times as wide as the replica feeds a pMOS mirror against a long sink on the
* reference's gate, so sense_high rests near vin while the replica carries 10 nA. When V_OUT falls
* about 11 mV below that, the sink wins, pull_gate rises, and the pull-down takes the pass gate down
* within a few hundred nanoseconds, which the Miller path alone cannot do.
* The trip point spreads by about 3 mV (one sigma) with the mirror's offset and the replica's own, and a
* draw whose trip point reaches V_OUT's level holds the pull-down half on and cycles at light load. The
* stack carries about 130 nA and the sink about 95 nA, so that sense_high slews fast enough to keep the
* trip point that far down.
XD17 sense_drain vsense ds16 gnd sg13_lv_nmos w=12u l=0.13u ng=12 as=1.885p ad=1.885p ps=16.77u pd=16.77u
XD16 ds16 vsense ds15 gnd sg13_lv_nmos w=12u l=0.13u ng=12 as=1.885p ad=1.885p ps=16.77u pd=16.77u
XD15 ds15 vsense ds14 gnd sg13_lv_nmos w=12u l=0.13u ng=12 as=1.885p ad=1.885p ps=16.77u pd=16.77u
XD14 ds14 vsense ds13 gnd sg13_lv_nmos w=12u l=0.13u ng=12 as=1.885p ad=1.885p ps=16.77u pd=16.77u
XD13 ds13 vsense ds12 gnd sg13_lv_nmos w=12u l=0.13u ng=12 as=1.885p ad=1.885p ps=16.77u pd=16.77u
XD12 ds12 vsense ds11 gnd sg13_lv_nmos w=12u l=0.13u ng=12 as=1.885p ad=1.885p ps=16.77u pd=16.77u
XD11 ds11 vsense ds10 gnd sg13_lv_nmos w=12u l=0.13u ng=12 as=1.885p ad=1.885p ps=16.77u pd=16.77u
XD10 ds10 vsense ds9 gnd sg13_lv_nmos w=12u l=0.13u ng=12 as=1.885p ad=1.885p ps=16.77u pd=16.77u
XD9 ds9 vsense ds8 gnd sg13_lv_nmos w=12u l=0.13u ng=12 as=1.885p ad=1.885p ps=16.77u pd=16.77u
XD8 ds8 vsense ds7 gnd sg13_lv_nmos w=12u l=0.13u ng=12 as=1.885p ad=1.885p ps=16.77u pd=16.77u
XD7 ds7 vsense ds6 gnd sg13_lv_nmos w=12u l=0.13u ng=12 as=1.885p ad=1.885p ps=16.77u pd=16.77u
XD6 ds6 vsense ds5 gnd sg13_lv_nmos w=12u l=0.13u ng=12 as=1.885p ad=1.885p ps=16.77u pd=16.77u
XD5 ds5 vsense ds4 gnd sg13_lv_nmos w=12u l=0.13u ng=12 as=1.885p ad=1.885p ps=16.77u pd=16.77u
XD4 ds4 vsense ds3 gnd sg13_lv_nmos w=12u l=0.13u ng=12 as=1.885p ad=1.885p ps=16.77u pd=16.77u
XD3 ds3 vsense ds2 gnd sg13_lv_nmos w=12u l=0.13u ng=12 as=1.885p ad=1.885p ps=16.77u pd=16.77u
XD2 ds2 vsense ds1 gnd sg13_lv_nmos w=12u l=0.13u ng=12 as=1.885p ad=1.885p ps=16.77u pd=16.77u
XD1 ds1 vsense gnd gnd sg13_lv_nmos w=12u l=0.13u ng=12 as=1.885p ad=1.885p ps=16.77u pd=16.77u
XMDD sense_drain sense_drain vin vin sg13_lv_pmos w=1.4u l=1.4u ng=2 as=0.3045p ad=0.3045p ps=2.97u pd=2.97u $ 2 um2 each, so the pair's offset is about 2.2 mV (one sigma)
XMDM sense_high sense_drain vin vin sg13_lv_pmos w=1.4u l=1.4u ng=2 as=0.3045p ad=0.3045p ps=2.97u pd=2.97u
XMDN sense_high iref_reg gnd gnd sg13_lv_nmos w=5.2u l=40u ng=8 as=0.848p ad=0.848p ps=8.46u pd=8.46u $ about 95 nA with its drain near vin

* trip stage and pull-down
* pull_gate idles at ground, so the pull-down takes nothing from the error node. Long lv nMOS leak
* about 2 nA at ff_hot with their gate at ground, so the pull-down is a stack of short devices
* (under 0.1 nA there), and six of them in series also limit its current. XEN at the foot opens
* the stack once the pass device carries more than the limit below.
XMIP pull_gate sense_high vin vin sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ trips after a small fall of sense_high
XMIN pull_gate iref_reg gnd gnd sg13_lv_nmos w=0.3u l=4u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMPD6 pgate pull_gate pull_s5 gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMPD5 pull_s5 pull_gate pull_s4 gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMPD4 pull_s4 pull_gate pull_s3 gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMPD3 pull_s3 pull_gate pull_s2 gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMPD2 pull_s2 pull_gate pull_s1 gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMPD1 pull_s1 pull_gate pull_foot gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XEN pull_foot enable gnd gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ short, for the stack's leakage

* pull-down limit
* The sense stack answers about 100 ns after V_OUT turns, so the pull-down alone drives the pass gate
* well below its level for 20 uA and V_OUT overshoots. XSEN, a copy of the pass device on the same gate
* and source, stops it. Once the copy outruns the sink, limit rises and XEN opens the stack's foot.
* The limit lies near 20 uA at tt, above it at ff_hot and below it at ss_cold, where the pass device
* nears dropout and XSEN, at a full drain voltage, reads high.
* enable comes back on 2.5 nA in about a microsecond, so the pull-down does not chatter at the limit.
XSEN limit pgate vll vll sg13_lv_pmos w=4.8u l=0.13u ng=4 as=0.87p ad=0.87p ps=7.45u pd=7.45u $ 1/167 of the pass device, about 2 nA at zero load
XLS limit iref_reg gnd gnd sg13_lv_nmos w=2.4u l=4u ng=2 as=0.522p ad=0.522p ps=4.47u pd=4.47u $ short, so limit stays a small node
XIVN enable limit gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XIVP enable follow_gate vin vin sg13_lv_pmos w=0.5u l=5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ copy of the follower bias, 2.5 nA, only while limit is high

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
CW7 sense_drain gnd 3f
CW8 sense_high gnd 2f
CW9 pull_gate gnd 2f
CW10 limit gnd 2f
CW11 enable gnd 2f

.ends yersub_regulator
