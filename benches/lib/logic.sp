* osc_trim logic around its d_cosim model, on its gated rail behind the hold block, with transistor
* copies of its port cells

.include benches/lib/osc_load.sp
.include benches/lib/logic_rail.sp

.subckt osc_trim_logic vin gnd clk_ref rst_n osc osc_trim_3 osc_trim_2 osc_trim_1 osc_trim_0 done vlogic

* port bridges into the cosimulated RTL
ainputs [clk_ref rst_n osc] [ref_d rst_d osc_d] logic_in
acore [ref_d rst_d osc_d] [done_d code3_d code2_d code1_d code0_d] logic_core
aoutputs [done_d code3_d code2_d code1_d code0_d] [done_in code3 code2 code1 code0] logic_out

* output cells, on the gated rail so that they fall with it
xbufdone done done_in vlogic gnd sg13g2_buf_1
xbuf3 code_3 code3 vlogic gnd sg13g2_buf_1
xbuf2 code_2 code2 vlogic gnd sg13g2_buf_1
xbuf1 code_1 code1 vlogic gnd sg13g2_buf_1
xbuf0 code_0 code0 vlogic gnd sg13g2_buf_1

* always-on latches, set-reset bit and header, which alone feeds the rail
xhold vin gnd rst_n done code_3 code_2 code_1 code_0 header osc_trim_3 osc_trim_2 osc_trim_1 osc_trim_0 yersub_hold
xrail header vlogic gnd logic_rail

xosc_load vlogic gnd osc done osc_load

.model logic_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=50p fall_delay=50p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model logic_core d_cosim simulation="$ROOT/build/logic/osc_trim_cosim.so"

.ends osc_trim_logic
