Trim logic off after done: the routed logic on the kit's cells behind the hold block

* scripts/logic_off_bench.py sets the run below. gated=0 is the on run (power-up with rst_n low,
* released at t_release, done at t_done), gated=1 the gated run (done high throughout, the header off
* from the operating point on).
.param supply={vdd} gated=0 t_release=15u t_done=30u t_stop=40u step_cap=20n
.param ramp=10u release_edge=5n done_edge=20n meter_scale=1e3
.csparam t_stop={t_stop}
.csparam step_cap={step_cap}

.include flow/osc_trim_routed.sp

* supply through the package resistance, ramped in the on run
* The on run powers up from zero rather than from an operating point at full supply. At ss_cold the
* operating point with rst_n low left the second synchroniser flop in a state that no power-up reaches,
* and its output rose at the release with no clock, which released the whole reset tree at once. From
* that operating point ngspice stopped at the release at ss_cold and ff_hot.
vsupply supply_source 0 PWL(0 {gated * supply} {ramp} {supply})
rsupply supply_source vin 0.5

* rst_n through 1 kOhm and its pin's wire, low through the power-up
* A 1 us ramp at the release stopped ngspice at ff_hot with rst_n at the port buffer's threshold, from
* the operating point and after the power-up alike. A 5 ns edge ran through at every corner.
vreset reset_source 0 PWL(0 {gated * supply} {t_release} {gated * supply} {t_release + release_edge} {supply})
rreset reset_source rst_n 1k
creset rst_n 0 20f

* done into the hold block, from the start in the gated run
vdone done_source 0 PWL(0 {gated * supply} {t_done} {gated * supply} {t_done + done_edge} {supply})
rdone done_source done 1k
cdone done 0 3f

* Both clocks sit low. The header's off current and the logic's leakage are static, and an edge into
* the collapsed rail only charges the input gates, from the pins' own drivers and not through the
* header; osc's driver already carries that gate in the whole-circuit benches. Low clocks also keep
* the gated clock and its tree still in the on run, so every register stays in its reset state.
vosc osc_source 0 0
rosc osc_source osc 1k
cosc osc 0 20f
vclock clock_source 0 0
rclock clock_source clk_ref 1k
cclock clk_ref 0 20f

* hold block, with ammeters on its supply pin and on its rail pin
vblock vin block_vin 0
vrail block_vlogic vlogic 0
xhold block_vin 0 rst_n done code_3 code_2 code_1 code_0 block_vlogic osc_trim_3 osc_trim_2 osc_trim_1
+ osc_trim_0 yersub_hold

* routed logic on the gated rail, with ammeters on its input ports
* Its own done output drives 3 fF of wire only, so the forced done never fights it.
vport_clock clk_ref logic_clk_ref 0
vport_reset rst_n logic_rst_n 0
vport_osc osc logic_osc 0
xlogic logic_clk_ref logic_done logic_osc logic_rst_n code_3 code_2 code_1 code_0 vlogic 0 osc_trim_routed
clogic_done logic_done 0 3f

* trim pins of the bias block
xinv0p sel0 osc_trim_0 vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xinv0n sel0 osc_trim_0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xinv1p sel1 osc_trim_1 vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xinv1n sel1 osc_trim_1 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xinv2p sel2 osc_trim_2 vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xinv2n sel2 osc_trim_2 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xinv3p sel3 osc_trim_3 vin vin sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xinv3n sel3 osc_trim_3 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
csel0 sel0 0 1f
csel1 sel1 0 1f
csel2 sel2 0 1f
csel3 sel3 0 1f
ctrim0 osc_trim_0 0 5f
ctrim1 osc_trim_1 0 5f
ctrim2 osc_trim_2 0 5f
ctrim3 osc_trim_3 0 5f

* Energy and charge meters, integrated by the simulator and held at zero through the operating point.
* The rail meter reads 1 V per nJ. The others read 1 V per nJ or nC in the on run and 1 V per pJ or pC
* in the gated run, set by meter_scale. A meter whose node climbs to volts within the on run steers
* Newton at the reset release and stops the run, so only the gated run, which has no edge, reads finer.
brail_energy 0 rail_energy i = (time > 0) * 1e3 * v(vin) * i(vrail)
crail_energy rail_energy 0 1u
rrail_energy rail_energy 0 1g
bblock_energy 0 block_energy i = (time > 0) * {meter_scale} * v(vin) * i(vblock)
cblock_energy block_energy 0 1u
rblock_energy block_energy 0 1g
bheader_energy 0 header_energy i = (time > 0) * {meter_scale} * v(vin) * i(vrail)
cheader_energy header_energy 0 1u
rheader_energy header_energy 0 1g
bport_charge 0 port_charge i = (time > 0) * {meter_scale} * (abs(i(vport_clock)) + abs(i(vport_reset)) + abs(i(vport_osc)))
cport_charge port_charge 0 1u
rport_charge port_charge 0 1g

.control
save v(vin) v(vlogic) v(rst_n) v(done) v(osc_trim_3) v(osc_trim_2) v(osc_trim_1) v(osc_trim_0)
+ v(xhold.q) v(xhold.gate) v(rail_energy) v(block_energy) v(header_energy) v(port_charge)
tran 10n $&t_stop 0 $&step_cap
set wr_singlescale
set wr_vecnames
wrdata logic_off.txt v(vin) v(vlogic) v(rst_n) v(done) v(osc_trim_3) v(osc_trim_2) v(osc_trim_1) v(osc_trim_0)
+ v(xhold.q) v(xhold.gate) v(rail_energy) v(block_energy) v(header_energy) v(port_charge)
.endc
.end
