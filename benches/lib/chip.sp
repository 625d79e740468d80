* Yersub with its trim logic and load domain, on the harness's nets.
* The deck sets .param iload, and load_later and load_change for a load step.

.include circuits/yersub.sp
.include benches/lib/logic.sp
.include benches/lib/load.sp

xdut vin 0 iref osc_trim_3 osc_trim_2 osc_trim_1 osc_trim_0 reg_trim_3 reg_trim_2 reg_trim_1 reg_trim_0
+ vll vll_reg vout mon osc yersub
xlogic vin 0 clk_ref rst_n osc osc_trim_3 osc_trim_2 osc_trim_1 osc_trim_0 done osc_trim_logic
xload load 0 load_domain current={iload} later={load_later} change={load_change}

* ammeters: converter output, replica current, load
vconverter vll vll_reg 0
vreplica mon 0 0
vload vout load 0

* energy into the regulator and into the load, integrated as at the input
bconverter_energy 0 converter_energy i = 1e-6 * v(vll) * i(vconverter)
cconverter_energy converter_energy 0 1u
rconverter_energy converter_energy 0 1g
bload_energy 0 load_energy i = 1e-6 * v(vout) * i(vload)
cload_energy load_energy 0 1u
rload_energy load_energy 0 1g
