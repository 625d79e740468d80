* Yersub with its trim logic and load domain, on the harness's nets.
* The deck sets .param iload, and load_later and load_change for a load step.

.include circuits/yersub.sp
.include benches/lib/logic.sp
.include benches/lib/load.sp

xdut vin 0 iref osc_trim_3 osc_trim_2 osc_trim_1 osc_trim_0 reg_trim_3 reg_trim_2 reg_trim_1 reg_trim_0
+ vll vll_reg vout mon osc yersub
xlogic vin 0 clk_ref rst_n osc osc_trim_3 osc_trim_2 osc_trim_1 osc_trim_0 done vlogic osc_trim_logic
xload load 0 load_domain current={iload} later={load_later} change={load_change}

.include benches/lib/meters.sp
