Yersub 1 to 20 uA load step on the whole circuit, with the oscillator code held

* The code is held as after the trim search, so no search delays the start-up and the step can follow
* at 50 us. reg_code stays at 1000, as in the other whole-circuit benches.
.param iload=1u load_later=20u load_change={step_at} supply={vdd} reg_code=8 osc_code=9
.param step_at=50u stop=60u light_span=10u
.csparam step_at={step_at}
.csparam stop={stop}
.csparam light_from={step_at - light_span}

.include benches/lib/whole.sp
.include benches/lib/chip_held.sp
.csparam step_cap={step_cap}

.control
save v(vout) v(vll)
tran 20n $&stop 0 $&step_cap
meas tran vout_light_v avg v(vout) from=$&light_from to=$&step_at
meas tran vll_light_v avg v(vll) from=$&light_from to=$&step_at
meas tran vout_least min v(vout) from=$&step_at to=$&stop
let step_dip_mv = 1e3 * (vout_light_v - vout_least)
echo "step_dip_mv = $&step_dip_mv"
set wr_singlescale
set wr_vecnames
wrdata step.txt v(vout) v(vll)
.endc
.end
