* Steady state at one load: V_LL, V_OUT, ripple and efficiencies from the simulator's own energy

* timing: the trim search ends near 213 us, and the window follows it
.param iload=10u load_later={iload} load_change=1 supply={vdd} reg_code=8
.param window_start=225u window_stop=250u
.csparam window_start={window_start}
.csparam window_stop={window_stop}

.include benches/lib/whole.sp
.include benches/lib/chip.sp
.csparam step_cap={step_cap}

.control
save v(vll) v(vout) v(input_energy) v(converter_energy) v(load_energy)
tran 20n $&window_stop 0 $&step_cap

meas tran vll_v avg v(vll) from=$&window_start to=$&window_stop
meas tran vout_v avg v(vout) from=$&window_start to=$&window_stop
meas tran vout_pp pp v(vout) from=$&window_start to=$&window_stop
meas tran vll_pp pp v(vll) from=$&window_start to=$&window_stop
meas tran input_start find v(input_energy) at=$&window_start
meas tran input_stop find v(input_energy) at=$&window_stop
meas tran converter_start find v(converter_energy) at=$&window_start
meas tran converter_stop find v(converter_energy) at=$&window_stop
meas tran load_start find v(load_energy) at=$&window_start
meas tran load_stop find v(load_energy) at=$&window_stop

let input_uw = 1e6 * (input_stop - input_start) / (window_stop - window_start)
let converter_pct = 100 * (converter_stop - converter_start) / (input_stop - input_start)
let total_pct = 100 * (load_stop - load_start) / (input_stop - input_start)
let vout_mvpp = 1000 * vout_pp
let vll_mvpp = 1000 * vll_pp
echo "vout_mvpp = $&vout_mvpp"
echo "vll_mvpp = $&vll_mvpp"
echo "input_uw = $&input_uw"
echo "converter_pct = $&converter_pct"
echo "total_pct = $&total_pct"
.endc
.end
