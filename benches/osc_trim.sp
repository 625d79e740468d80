Yersub oscillator trim: bias, clock, the power stage as its load, and the trim logic

* timing: the trim search ends near 213 us, and post_osc_trim.py measures from 5 us after done
.param iload=10u supply={vdd} reg_code=8
.param stop=235u
.csparam stop={stop}

.include benches/lib/whole.sp
.include benches/lib/logic.sp
.csparam step_cap={step_cap}

* bias and clock on ammeters of their own
vbias_meter vin vin_bias 0
vclock_meter vin vin_clock 0

xbias vin_bias 0 iref osc_trim_3 osc_trim_2 osc_trim_1 osc_trim_0 vp vn iref_reg yersub_bias
xclock vin_clock 0 vp vn phi1 phi2 osc yersub_clock
xpower vin 0 vll phi1 phi2 yersub_powerstage
xlogic vin 0 clk_ref rst_n osc osc_trim_3 osc_trim_2 osc_trim_1 osc_trim_0 done vlogic osc_trim_logic

* regulator input: its reference diode and the load current it passes on
xreference iref_reg iref_reg 0 0 sg13_lv_nmos w=5u l=5u ng=1 as=1.45p ad=1.45p ps=10.6u pd=10.6u
bconverter_load vll 0 i = {iload} * (1 - exp(-max(v(vll), 0) / 0.02))

* clock and bias energy, integrated as at the input
bclock_energy 0 clock_energy i = 1e-6 * v(vin) * i(vclock_meter)
cclock_energy clock_energy 0 1u
rclock_energy clock_energy 0 1g
bbias_energy 0 bias_energy i = 1e-6 * v(vin) * i(vbias_meter)
cbias_energy bias_energy 0 1u
rbias_energy bias_energy 0 1g

.control
save v(phi1) v(phi2) v(osc) v(done) v(vlogic) v(osc_trim_3) v(osc_trim_2) v(osc_trim_1) v(osc_trim_0) v(clock_energy) v(bias_energy)
tran 10n $&stop 0 $&step_cap
set wr_singlescale
set wr_vecnames
wrdata osc_trim.txt v(phi1) v(phi2) v(osc) v(done) v(vlogic) v(osc_trim_3) v(osc_trim_2) v(osc_trim_1) v(osc_trim_0) v(clock_energy) v(bias_energy)
.endc
.end
