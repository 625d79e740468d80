* osc_trim logic around its d_cosim model, with transistor copies of its ports

.include benches/lib/osc_load.sp

.subckt osc_trim_logic vin gnd clk_ref rst_n osc osc_trim_3 osc_trim_2 osc_trim_1 osc_trim_0 done

* port bridges into the cosimulated RTL
ainputs [clk_ref rst_n osc] [ref_d rst_d osc_d] logic_in
acore [ref_d rst_d osc_d] [done_d code3_d code2_d code1_d code0_d] logic_core
aoutputs [done_d code3_d code2_d code1_d code0_d] [done code3 code2 code1 code0] logic_out

* output cells
xbuf3 osc_trim_3 code3 vin gnd sg13g2_buf_1
xbuf2 osc_trim_2 code2 vin gnd sg13g2_buf_1
xbuf1 osc_trim_1 code1 vin gnd sg13g2_buf_1
xbuf0 osc_trim_0 code0 vin gnd sg13g2_buf_1

xosc_load vin gnd osc done osc_load

.model logic_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=50p fall_delay=50p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model logic_core d_cosim simulation="$ROOT/build/logic/osc_trim_cosim.so"

.ends osc_trim_logic
