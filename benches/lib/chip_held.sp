* Yersub with its oscillator code held at osc_code, as after the trim search, and its load domain.
* The deck sets .param osc_code and iload, load_later and load_change.

.include circuits/yersub.sp
.include benches/lib/osc_load.sp
.include benches/lib/logic_rail.sp
.include benches/lib/load.sp

xdut vin 0 iref osc_trim_3 osc_trim_2 osc_trim_1 osc_trim_0 reg_trim_3 reg_trim_2 reg_trim_1 reg_trim_0
+ vll vll_reg vout mon osc yersub
xload load 0 load_domain current={iload} later={load_later} change={load_change}

* the logic's code outputs held at osc_code and done high, as after the trim search, driven through
* 1 kOhm into the hold block, which closes its latches and cuts the gated rail once rst_n rises
vosc3 osc3_source 0 {supply * floor(osc_code / 8)}
vosc2 osc2_source 0 {supply * (floor(osc_code / 4) - 2 * floor(osc_code / 8))}
vosc1 osc1_source 0 {supply * (floor(osc_code / 2) - 2 * floor(osc_code / 4))}
vosc0 osc0_source 0 {supply * (osc_code - 2 * floor(osc_code / 2))}
rosc3 osc3_source code_3 1k
rosc2 osc2_source code_2 1k
rosc1 osc1_source code_1 1k
rosc0 osc0_source code_0 1k
vdone done_source 0 {supply}
rdone done_source done 1k
xhold vin 0 rst_n done code_3 code_2 code_1 code_0 header osc_trim_3 osc_trim_2 osc_trim_1 osc_trim_0 yersub_hold
xrail header vlogic 0 logic_rail

* osc into the logic's clock gate, closed as after done
xosc_load vlogic 0 osc done osc_load

.include benches/lib/meters.sp
