Oscillator frequency at every trim code: bias and clock into the power stage's driver inputs

* The script sets the timing: code 1000 from power-up to the sweep, then 0000 to 1111, a window each.
.include $SIGNOFF_HEADER
.param sweep=25u code_window=5.5u step_cap=1n edge=5n
.param stop={sweep + 16 * code_window}
.csparam stop={stop}
.csparam step_cap={step_cap}

.include $SIGNOFF_NETLIST
$KIT_CELLS

* supply, 10 us ramp through the package resistance
vsupply supply_source 0 PWL(0 0 10u {vdd})
rsupply supply_source vin 0.5

* bench reference current, rising with VIN
ireference vin iref PWL(0 0 10u 100n)
rreference vin iref 1g
creference iref 0 0.5p

* oscillator trim bus through 1 kOhm
vtrim3 trim3_source 0 PWL(0 0 10u {vdd} {sweep} {vdd} {sweep + edge} 0
+ {sweep + 8 * code_window} 0 {sweep + 8 * code_window + edge} {vdd})
vtrim2 trim2_source 0 PULSE(0 {vdd} {sweep + 4 * code_window} {edge} {edge} {4 * code_window - edge} {8 * code_window})
vtrim1 trim1_source 0 PULSE(0 {vdd} {sweep + 2 * code_window} {edge} {edge} {2 * code_window - edge} {4 * code_window})
vtrim0 trim0_source 0 PULSE(0 {vdd} {sweep + code_window} {edge} {edge} {code_window - edge} {2 * code_window})
rtrim3 trim3_source osc_trim_3 1k
rtrim2 trim2_source osc_trim_2 1k
rtrim1 trim1_source osc_trim_1 1k
rtrim0 trim0_source osc_trim_0 1k
ctrim3 osc_trim_3 0 2f
ctrim2 osc_trim_2 0 2f
ctrim1 osc_trim_1 0 2f
ctrim0 osc_trim_0 0 2f

xbias vin 0 iref osc_trim_3 osc_trim_2 osc_trim_1 osc_trim_0 vp vn iref_reg yersub_bias
xclock vin 0 vp vn phi1 phi2 osc yersub_clock

* regulator input: its reference diode
xreference iref_reg iref_reg 0 0 sg13_lv_nmos w=5u l=5u ng=1 as=1.45p ad=1.45p ps=10.6u pd=10.6u

* phase loads: the first driver inverter of each divider on each phase, and the phase wires' capacitance
* as the power stage's extraction gives it, so the sweep costs half of a run with the whole stage
xload1a_p load1a phi1 vin vin sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload1a_n load1a phi1 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload1b_p load1b phi1 vin vin sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload1b_n load1b phi1 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload2a_p load2a phi2 vin vin sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload2a_n load2a phi2 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload2b_p load2b phi2 vin vin sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload2b_n load2b phi2 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cphase1 phi1 0 31f
cphase2 phi2 0 31f
cphases phi1 phi2 11f
cload1a load1a 0 15f
cload1b load1b 0 15f
cload2a load2a 0 15f
cload2b load2b 0 15f

* osc load after the trim search: the logic's first clock gate, disabled, and the clock net
xenable enable vin vin 0 sg13g2_inv_1
xgate gated osc enable vin 0 sg13g2_lgcp_1
cgated gated 0 40f
cosc osc 0 15f

.control
save v(osc)
tran 10n $&stop 0 $&step_cap
set wr_singlescale
set wr_vecnames
wrdata clock_codes.txt v(osc)
.endc
.end
