Clock at code 1000: bias, clock and the power stage as their load

* The script sets the timing: power-up, then one measurement window.
.include $SIGNOFF_HEADER
.param settle=25u window=5u step_cap=1n
.param stop={settle + window}
.csparam stop={stop}
.csparam step_cap={step_cap}

.include $SIGNOFF_NETLIST
$KIT_CELLS

* supply, 10 us ramp through the package resistance, with an ammeter on each block
vsupply supply_source 0 PWL(0 0 10u {vdd})
rsupply supply_source vin 0.5
vbias_meter vin vin_bias 0
vclock_meter vin vin_clock 0
vpower_meter vin vin_power 0

* bench reference current, rising with VIN, drawn through the bias block's ammeter
ireference vin_bias iref PWL(0 0 10u 100n)
rreference vin_bias iref 1g
creference iref 0 0.5p

* oscillator trim pins at 1000, as the logic leaves them before its search
rosc_trim3 vin osc_trim_3 1k
rosc_trim2 osc_trim_2 0 1k
rosc_trim1 osc_trim_1 0 1k
rosc_trim0 osc_trim_0 0 1k

xbias vin_bias 0 iref osc_trim_3 osc_trim_2 osc_trim_1 osc_trim_0 vp vn iref_reg yersub_bias
xclock vin_clock 0 vp vn phi1 phi2 osc yersub_clock
xpower vin_power 0 vll phi1 phi2 yersub_powerstage

* regulator input: its reference diode
xreference iref_reg iref_reg 0 0 sg13_lv_nmos w=5u l=5u ng=1 as=1.45p ad=1.45p ps=10.6u pd=10.6u

* V_LL held at VIN/2 at no load; the script takes the gate charge from the charge balance of vin and V_LL
evll vll_source 0 vin_power 0 0.5
vll_meter vll_source vll_held 0
rvll vll_held vll 100
cvll vll 0 5p

* osc load after the trim search: the logic's first clock gate, disabled, and the clock net
xenable enable vin vin 0 sg13g2_inv_1
xgate gated osc enable vin 0 sg13g2_lgcp_1
cgated gated 0 40f
cosc osc 0 15f

* energy and charge integrated by the simulator: 1 V per joule or per coulomb
bclock_energy 0 clock_energy i = 1e-6 * v(vin) * i(vclock_meter)
cclock_energy clock_energy 0 1u
rclock_energy clock_energy 0 1g
bbias_energy 0 bias_energy i = 1e-6 * v(vin) * i(vbias_meter)
cbias_energy bias_energy 0 1u
rbias_energy bias_energy 0 1g
bpower_charge 0 power_charge i = 1e-6 * i(vpower_meter)
cpower_charge power_charge 0 1u
rpower_charge power_charge 0 1g
bvll_charge 0 vll_charge i = 1e-6 * i(vll_meter)
cvll_charge vll_charge 0 1u
rvll_charge vll_charge 0 1g

.control
save v(osc) v(phi1) v(phi2) v(vin) v(vll) v(clock_energy) v(bias_energy) v(power_charge) v(vll_charge)
tran 10n $&stop 0 $&step_cap
rusage totcputime
set wr_singlescale
set wr_vecnames
wrdata clock.txt v(osc) v(phi1) v(phi2) v(vin) v(vll) v(clock_energy) v(bias_energy) v(power_charge) v(vll_charge)
.endc
.end
