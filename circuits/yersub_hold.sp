* Yersub trim hold: always-on code latches and the header of the trim logic's rail
.subckt yersub_hold vin gnd rst_n done code_3 code_2 code_1 code_0 vlogic osc_trim_3 osc_trim_2 osc_trim_1
+ osc_trim_0

* Sizing of the always-on devices. On the kit's models at ff, 70 C and 1.3 V, an lv nMOS that is on
* tunnels about 4 nA per um2 of gate and a pMOS about 0.4 nA. An off nMOS 0.15 um wide leaks least at
* the shortest length (0.3 nA at 0.13 um against 3.7 nA at 1 um), and an off pMOS leaks less the longer
* it is (0.03 nA at 1 um). So the nMOS are minimum size and the pMOS 1 um long. Junction areas follow
* the kit's rule for a schematic device (0.34 um end strips, 0.38 um shared strips, drains on the inner
* strips of an even finger count).

* hold bit, qb = not (rst_n and (done or q)), minimum nMOS and 1 um pMOS
* done sits on one gate of each network, so wherever it comes to rest as the rail collapses the feedback
* device beside it holds the bit. rst_n low opens the pull-down and wins over done.
XMBNR qb rst_n bs gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBNS bs done gnd gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBNH bs q gnd gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBPR qb rst_n vin vin sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBPS qb done bp vin sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMBPH bp q vin vin sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMQP q qb vin vin sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMQN q qb gnd gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* header gate delay
* The set edge charges the header gates through one starved pMOS, so the latches have closed long before
* the header opens, and no fast stage follows the slow node. The pMOS, 8 um long, gives about 0.5 us at
* ff_hot with the capacitor. It stays on while held, where a pMOS tunnels a tenth of what an nMOS does.
* A clear discharges the gates at once through the minimum nMOS.
XMDP gate qb vin vin sg13_lv_pmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMDN gate qb gnd gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* delay capacitor, about 0.5 pF of MIM to gnd
* A MOS gate here would either tunnel while held or, tied to vin, lift the header gates with vin at
* power-up and keep the rail down until vin passes a threshold.
XCD gate gnd cap_cmim w=18u l=18u

* header, two in series for the stack effect when off
* 8 um at 0.5 um each drops about 15 mV at 8 uA at ff_hot, and the length cuts the off current.
XMH1 hmid gate vin vin sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMH2 vlogic gate hmid vin sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* code latches, transparent while the bit is clear
XL3 vin gnd q qb code_3 osc_trim_3 yersub_hold_latch
XL2 vin gnd q qb code_2 osc_trim_2 yersub_hold_latch
XL1 vin gnd q qb code_1 osc_trim_1 yersub_hold_latch
XL0 vin gnd q qb code_0 osc_trim_0 yersub_hold_latch

* wire
Cw_qb qb gnd 3f
Cw_q q gnd 5f
Cw_gate gate gnd 5f
Cw_done done gnd 3f
Cw_rst rst_n gnd 3f
.ends yersub_hold

* one code latch: clocked input inverter, output inverter, clocked keeper
* Minimum nMOS and 1 um pMOS for leakage, as in the hold bit. The output drives two trim inverter gates.
.subckt yersub_hold_latch vin gnd q qb code held
XMIP1 ip code vin vin sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMIP2 store q ip vin sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMIN2 store qb in gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMIN1 in code gnd gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMOP held store vin vin sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMON held store gnd gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKP1 kp held vin vin sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKP2 store qb kp vin sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKN2 store q kn gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMKN1 kn held gnd gnd sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire
Cw_store store gnd 1f
Cw_held held gnd 5f
.ends yersub_hold_latch
