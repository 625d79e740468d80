Yersub oscillator trim: bias, clock, the power stage as its load, and the trim logic

.param iload=10u
.include benches/lib/logic.sp

* supply, 10 us ramp through the package resistance; bias and clock on ammeters of their own
vsupply supply 0 PWL(0 0 10u {vdd})
rsupply supply vin 0.5
vbias_meter vin vin_bias 0
vclock_meter vin vin_clock 0

* bench reference current, rising with VIN
ireference vin iref PWL(0 0 10u 100n)
rreference vin iref 1g
creference iref 0 0.5p

* 32.768 kHz reference clock with 5 ns edges, reset released 10 us after the ramp
vclock clock_source 0 PULSE(0 {vdd} 12u 5n 5n 15.254u 30.518u)
rclock clock_source clk_ref 1k
cclock clk_ref 0 20f
vreset reset_source 0 PWL(0 0 20u 0 20.005u {vdd})
rreset reset_source rst_n 1k
creset rst_n 0 20f

xbias vin_bias 0 iref osc_trim_3 osc_trim_2 osc_trim_1 osc_trim_0 vp vn iref_reg yersub_bias
xclock vin_clock 0 vp vn phi1 phi2 osc yersub_clock
xpower vin 0 vll phi1 phi2 yersub_powerstage
xlogic vin 0 clk_ref rst_n osc osc_trim_3 osc_trim_2 osc_trim_1 osc_trim_0 done osc_trim_logic

* regulator input: its reference diode and the load current it passes on
xreference iref_reg iref_reg 0 0 sg13_lv_nmos w=5u l=5u ng=1 as=1.45p ad=1.45p ps=10.6u pd=10.6u
bconverter_load vll 0 i = {iload} * (1 - exp(-max(v(vll), 0) / 0.02))

.control
save v(vin) v(phi1) v(phi2) v(osc) v(done) v(osc_trim_3) v(osc_trim_2) v(osc_trim_1) v(osc_trim_0) i(vbias_meter) i(vclock_meter)
* The 0.7 ns step cap is a workaround: a longer step across a clock edge lets the PSP Newton iteration
* diverge to NaN, and ngspice then stops with "Timestep too small".
tran 10n 200u 0 0.7n
let clock_power = v(vin) * i(vclock_meter)
let bias_power = v(vin) * i(vbias_meter)
set wr_singlescale
set wr_vecnames
wrdata osc_trim.txt v(phi1) v(phi2) v(osc) v(done) v(osc_trim_3) v(osc_trim_2) v(osc_trim_1) v(osc_trim_0) clock_power bias_power
.endc
.end
