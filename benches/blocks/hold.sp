Trim hold: code latches and logic header through a search, the hold and a second reset and search

* The logic is a stand-in of kit cells on the gated rail. Its code and done buffers follow the rail
* down when the header opens, and 64 flip-flops with decap cells set how far and how fast the rail
* falls. The logic's average search current is drawn from the rail during the first search.
.param supply={vdd}
.param t_done=31u t_reset=40031u
.param window_start=30031u window_stop=40031u
.csparam supply={supply} t_reset={t_reset} window_start={window_start} window_stop={window_stop}

.include circuits/yersub_hold.sp

* supply, 10 us ramp through the package resistance
vsupply supply_source 0 PWL(0 0 10u {supply})
rsupply supply_source vin 0.5

* reset, released at 15 us, then pulsed low for 2 us at t_reset
vreset reset_source 0 PWL(0 0 15u 0 15.005u {supply} {t_reset} {supply} {t_reset+5n} 0 {t_reset+2u} 0
+ {t_reset+2.005u} {supply})
rreset reset_source rst_n 1k
creset rst_n 0 20f

* hold block, with ammeters on its supply pin and on its rail pin
vblock vin block_vin 0
vrail block_vlogic vlogic 0
xhold block_vin 0 rst_n done code_3 code_2 code_1 code_0 block_vlogic osc_trim_3 osc_trim_2 osc_trim_1
+ osc_trim_0 yersub_hold

* logic stand-in: code and done cells on the rail, inputs through 1 kOhm
* First search 1000, 0100, 0110, last write 0101 at 30 us, done at 31 us. The reset returns 1000 and
* done low, then the second search writes 1100, 1010, 1011 and 1010 last, with done 1 us later.
.param r1={t_reset+0.1u} s1={t_reset+7u} s2={t_reset+12u} s3={t_reset+17u} s4={t_reset+22u}
.param s5={t_reset+23u} e=5n
vcode3 code3_source 0 PWL(0 {supply} 20u {supply} {20u+e} 0 {r1} 0 {r1+e} {supply})
vcode2 code2_source 0 PWL(0 0 20u 0 {20u+e} {supply} {r1} {supply} {r1+e} 0 {s1} 0 {s1+e} {supply}
+ {s2} {supply} {s2+e} 0)
vcode1 code1_source 0 PWL(0 0 25u 0 {25u+e} {supply} 30u {supply} {30u+e} 0 {s2} 0 {s2+e} {supply})
vcode0 code0_source 0 PWL(0 0 30u 0 {30u+e} {supply} {r1} {supply} {r1+e} 0 {s3} 0 {s3+e} {supply}
+ {s4} {supply} {s4+e} 0)
vdone done_source 0 PWL(0 0 {t_done} 0 {t_done+e} {supply} {r1} {supply} {r1+e} 0 {s5} 0 {s5+e} {supply})
rcode3 code3_source code3_in 1k
rcode2 code2_source code2_in 1k
rcode1 code1_source code1_in 1k
rcode0 code0_source code0_in 1k
rdone done_source done_in 1k
xcode3 code_3 code3_in vlogic 0 sg13g2_buf_1
xcode2 code_2 code2_in vlogic 0 sg13g2_buf_1
xcode1 code_1 code1_in vlogic 0 sg13g2_buf_1
xcode0 code_0 code0_in vlogic 0 sg13g2_buf_1
xdone done done_in vlogic 0 sg13g2_buf_1

* logic leakage: registers with clock and data low, reset by rst_n as in the logic, and decap cells
.subckt hold_registers vlogic gnd reset
x1 q1 gnd gnd reset vlogic gnd sg13g2_dfrbpq_1
x2 q2 gnd gnd reset vlogic gnd sg13g2_dfrbpq_1
x3 q3 gnd gnd reset vlogic gnd sg13g2_dfrbpq_1
x4 q4 gnd gnd reset vlogic gnd sg13g2_dfrbpq_1
x5 q5 gnd gnd reset vlogic gnd sg13g2_dfrbpq_1
x6 q6 gnd gnd reset vlogic gnd sg13g2_dfrbpq_1
x7 q7 gnd gnd reset vlogic gnd sg13g2_dfrbpq_1
x8 q8 gnd gnd reset vlogic gnd sg13g2_dfrbpq_1
xd1 vlogic gnd sg13g2_decap_8
xd2 vlogic gnd sg13g2_decap_8
xd3 vlogic gnd sg13g2_decap_8
xd4 vlogic gnd sg13g2_decap_8
xd5 vlogic gnd sg13g2_decap_8
xd6 vlogic gnd sg13g2_decap_8
xd7 vlogic gnd sg13g2_decap_8
xd8 vlogic gnd sg13g2_decap_8
.ends hold_registers
xregisters1 vlogic 0 rst_n hold_registers
xregisters2 vlogic 0 rst_n hold_registers
xregisters3 vlogic 0 rst_n hold_registers
xregisters4 vlogic 0 rst_n hold_registers
xregisters5 vlogic 0 rst_n hold_registers
xregisters6 vlogic 0 rst_n hold_registers
xregisters7 vlogic 0 rst_n hold_registers
xregisters8 vlogic 0 rst_n hold_registers
cvlogic vlogic 0 50f

* search current: 8 uA at every corner (the logic's average at ff_hot) from 16 to 30 us, with 1 us
* ramps, falling off near 0 V like the load domain's current in the whole-circuit benches
bsearch vlogic 0 i = 8u * min(1, max(0, (time - 16u) / 1u)) * (1 - min(1, max(0, (time - 29u) / 1u)))
+ * (1 - exp(-max(v(vlogic), 0) / 0.02))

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

* Energy meters, integrated by the simulator. The draws after done are nanowatts, so each meter reads
* 1 V per nanojoule, far above the solver's rounding on a 1 uF node.
bheader_energy 0 header_energy i = 1e3 * v(vin) * i(vrail)
cheader_energy header_energy 0 1u
rheader_energy header_energy 0 1g
bblock_energy 0 block_energy i = 1e3 * v(vin) * i(vblock)
cblock_energy block_energy 0 1u
rblock_energy block_energy 0 1g
binput_energy 0 input_energy i = -1e3 * v(supply_source) * i(vsupply)
cinput_energy input_energy 0 1u
rinput_energy input_energy 0 1g

.control
save v(vin) v(vlogic) v(rst_n) v(done) v(osc_trim_3) v(osc_trim_2) v(osc_trim_1) v(osc_trim_0)
+ v(code_3) v(code_0) v(xhold.q) v(xhold.gate) i(vrail) i(vblock)
+ v(header_energy) v(block_energy) v(input_energy)
tran 20n 40060u 0 10u

* search
meas tran search_vin avg v(vin) from=26u to=28.9u
meas tran search_rail avg v(vlogic) from=26u to=28.9u
meas tran search_current avg i(vrail) from=26u to=28.9u
let search_drop_mv = (search_vin - search_rail) * 1e3
let search_current_ua = search_current * 1e6

* bit after power-up, before the first done
meas tran bit_powerup max v(xhold.q) from=12u to=30u
let bit_powerup_mv = bit_powerup * 1e3

* header timing after done
let half = supply / 2
meas tran t_closed when v(xhold.q)=$&half rise=1 td=25u
meas tran t_header_off when v(xhold.gate)=$&half rise=1 td=25u
let header_delay_us = (t_header_off - t_closed) * 1e6

* held code from the first done to the reset, and after the second done
let error3 = v(osc_trim_3)
let error2 = v(vin) - v(osc_trim_2)
let error1 = v(osc_trim_1)
let error0 = v(vin) - v(osc_trim_0)
meas tran hold1_error3 max error3 from=32u to=$&t_reset
meas tran hold1_error2 max error2 from=32u to=$&t_reset
meas tran hold1_error1 max error1 from=32u to=$&t_reset
meas tran hold1_error0 max error0 from=32u to=$&t_reset
let again3 = v(vin) - v(osc_trim_3)
let again2 = v(osc_trim_2)
let again1 = v(vin) - v(osc_trim_1)
let again0 = v(osc_trim_0)
let again_start = t_reset + 25u
let again_stop = t_reset + 29u
meas tran hold2_error3 max again3 from=$&again_start to=$&again_stop
meas tran hold2_error2 max again2 from=$&again_start to=$&again_stop
meas tran hold2_error1 max again1 from=$&again_start to=$&again_stop
meas tran hold2_error0 max again0 from=$&again_start to=$&again_stop
let errors = vector(8)
let errors[0] = hold1_error3
let errors[1] = hold1_error2
let errors[2] = hold1_error1
let errors[3] = hold1_error0
let errors[4] = hold2_error3
let errors[5] = hold2_error2
let errors[6] = hold2_error1
let errors[7] = hold2_error0
let held_code_error_mv = vecmax(errors) * 1e3

* draw after done, over the window
meas tran vlogic_off_v avg v(vlogic) from=$&window_start to=$&window_stop
meas tran rail_start find v(vlogic) at=$&window_start
meas tran rail_stop find v(vlogic) at=$&window_stop
meas tran header_start find v(header_energy) at=$&window_start
meas tran header_stop find v(header_energy) at=$&window_stop
meas tran block_start find v(block_energy) at=$&window_start
meas tran block_stop find v(block_energy) at=$&window_stop
meas tran input_start find v(input_energy) at=$&window_start
meas tran input_stop find v(input_energy) at=$&window_stop
let span = window_stop - window_start
let header_off_nw = (header_stop - header_start) / span
let hold_nw = (block_stop - block_start - header_stop + header_start) / span
let input_nw = (input_stop - input_start) / span
let rail_drift_mv = (rail_start - rail_stop) * 1e3

* rail back after the reset
let rail_back = 0.95 * supply
meas tran t_rail_back when v(vlogic)=$&rail_back rise=1 td=$&t_reset
let rail_recover_us = (t_rail_back - t_reset) * 1e6

echo "bit_powerup_mv = $&bit_powerup_mv"
echo "search_drop_mv = $&search_drop_mv"
echo "search_current_ua = $&search_current_ua"
echo "header_delay_us = $&header_delay_us"
echo "held_code_error_mv = $&held_code_error_mv"
echo "vlogic_off_v = $&vlogic_off_v"
echo "rail_drift_mv = $&rail_drift_mv"
echo "header_off_nw = $&header_off_nw"
echo "hold_nw = $&hold_nw"
echo "input_nw = $&input_nw"
echo "rail_recover_us = $&rail_recover_us"
.endc
.end
