* Steady-state figures over window_start to window_stop, from the simulator's own energy

.csparam step_cap={step_cap}
.csparam osc_threshold={vdd / 2}

* Energy is read between the first and last rising edge of osc in the window. The stage takes most of
* its charge at the edges, so a window cut mid-period would count one edge more or less.
.control
save v(vll) v(vout) v(osc) v(vlogic) v(input_energy) v(converter_energy) v(load_energy)
tran 20n $&window_stop 0 $&step_cap

meas tran vll_v avg v(vll) from=$&window_start to=$&window_stop
meas tran vout_v avg v(vout) from=$&window_start to=$&window_stop
meas tran vout_pp pp v(vout) from=$&window_start to=$&window_stop
meas tran vll_pp pp v(vll) from=$&window_start to=$&window_stop
meas tran vlogic_v find v(vlogic) at=$&window_stop
meas tran edge_first when v(osc)=$&osc_threshold rise=1 td=$&window_start
meas tran edge_last when v(osc)=$&osc_threshold rise=last
meas tran input_start find v(input_energy) at=edge_first
meas tran input_stop find v(input_energy) at=edge_last
meas tran converter_start find v(converter_energy) at=edge_first
meas tran converter_stop find v(converter_energy) at=edge_last
meas tran load_start find v(load_energy) at=edge_first
meas tran load_stop find v(load_energy) at=edge_last

let input_uw = 1e6 * (input_stop - input_start) / (edge_last - edge_first)
let converter_pct = 100 * (converter_stop - converter_start) / (input_stop - input_start)
let total_pct = 100 * (load_stop - load_start) / (input_stop - input_start)
let vout_mvpp = 1000 * vout_pp
let vll_mvpp = 1000 * vll_pp
let window_us = 1e6 * (edge_last - edge_first)
let input_pj = 1e12 * (input_stop - input_start)
let converter_pj = 1e12 * (converter_stop - converter_start)
let load_pj = 1e12 * (load_stop - load_start)
echo "vout_mvpp = $&vout_mvpp"
echo "vll_mvpp = $&vll_mvpp"
echo "input_uw = $&input_uw"
echo "converter_pct = $&converter_pct"
echo "total_pct = $&total_pct"
echo "window_us = $&window_us"
echo "input_pj = $&input_pj"
echo "converter_pj = $&converter_pj"
echo "load_pj = $&load_pj"
.endc
.end
