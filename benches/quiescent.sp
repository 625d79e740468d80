Yersub quiescent power at zero load

.param iload=0 load_later=0 load_change=1 supply={vdd} reg_code=8
.param window_start=225u window_stop=250u
.csparam window_start={window_start}
.csparam window_stop={window_stop}

.include benches/lib/whole.sp
.include benches/lib/chip.sp
.csparam step_cap={step_cap}
.csparam osc_threshold={vdd / 2}

* input energy over whole osc periods, as in the steady state
.control
save v(vout) v(osc) v(input_energy) i(vreplica)
tran 20n $&window_stop 0 $&step_cap

meas tran edge_first when v(osc)=$&osc_threshold rise=1 td=$&window_start
meas tran edge_last when v(osc)=$&osc_threshold rise=last
meas tran input_start find v(input_energy) at=edge_first
meas tran input_stop find v(input_energy) at=edge_last
meas tran vout_v avg v(vout) from=$&window_start to=$&window_stop
meas tran ireplica avg i(vreplica) from=$&window_start to=$&window_stop
let power_uw = 1e6 * (input_stop - input_start) / (edge_last - edge_first)
let replica_na = 1e9 * ireplica
echo "power_uw = $&power_uw"
echo "replica_na = $&replica_na"
.endc
.end
