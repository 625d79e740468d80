* Yersub with its oscillator code held at osc_code, as after the trim search, and its load domain.
* The deck sets .param osc_code and iload, load_later and load_change.

.include circuits/yersub.sp
.include benches/lib/osc_load.sp
.include benches/lib/load.sp

xdut vin 0 iref osc_trim_3 osc_trim_2 osc_trim_1 osc_trim_0 reg_trim_3 reg_trim_2 reg_trim_1 reg_trim_0
+ vll vll_reg vout mon osc yersub
xload load 0 load_domain current={iload} later={load_later} change={load_change}

* oscillator trim pins, strapped to osc_code through 1 kOhm as the logic's output buffers drive them
vosc3 osc3_source 0 {supply * floor(osc_code / 8)}
vosc2 osc2_source 0 {supply * (floor(osc_code / 4) - 2 * floor(osc_code / 8))}
vosc1 osc1_source 0 {supply * (floor(osc_code / 2) - 2 * floor(osc_code / 4))}
vosc0 osc0_source 0 {supply * (osc_code - 2 * floor(osc_code / 2))}
rosc3 osc3_source osc_trim_3 1k
rosc2 osc2_source osc_trim_2 1k
rosc1 osc1_source osc_trim_1 1k
rosc0 osc0_source osc_trim_0 1k

* osc into the logic's clock gate, closed as after done
vdone done_source 0 {supply}
rdone done_source done 1k
xosc_load vin 0 osc done osc_load

.include benches/lib/meters.sp
