Regulator load release from 20 uA to zero, then a 1 to 20 uA step, on the bias block

* V_LL is the converter's Thevenin equivalent: VIN/2 behind 1.25 kOhm with its own output arrays.
* vin_power_uw is what the bias and the regulator draw from VIN at zero load.
.param supply={vdd} reg_code=8
.param block_step=10n
.csparam block_step={block_step}

.include benches/lib/whole.sp
.include circuits/yersub_bias.sp
.include circuits/yersub_regulator.sp
.include circuits/yersub_powerstage.sp
.include benches/lib/load.sp

econverter converter 0 vin 0 0.5
rconverter converter vll 1.25k
rphase1 phi1 0 1k
rphase2 phi2 0 1k
xpower vin 0 vll phi1 phi2 yersub_powerstage

rosc_trim3 vin osc_trim_3 1k
rosc_trim2 osc_trim_2 0 1k
rosc_trim1 osc_trim_1 0 1k
rosc_trim0 osc_trim_0 0 1k

xbias vin 0 iref osc_trim_3 osc_trim_2 osc_trim_1 osc_trim_0 vp vn iref_reg yersub_bias
xregulator vin 0 vll vout vout iref_reg reg_trim_3 reg_trim_2 reg_trim_1 reg_trim_0 mon yersub_regulator
vreplica mon 0 0

* load: 20 uA from power-up, released at 150 us, 1 uA at 350 us and 20 uA at 450 us, 1 us edges
vload vout load 0
bload load 0 i = (20u - 20u * min(1, max(0, (time - 150u) / 1u)) + 1u * min(1, max(0, (time - 350u) / 1u))
+ + 19u * min(1, max(0, (time - 450u) / 1u))) * (1 - exp(-max(v(load), 0) / 0.02))
xdecap load 0 load_domain current=0 later=0 change=1

.control
save v(vout) v(vll) v(xregulator.pgate) i(vreplica) v(input_energy)
tran 20n 550u 0 $&block_step
meas tran release_min min v(vout) from=150u to=350u
meas tran release_final avg v(vout) from=330u to=350u
meas tran light avg v(vout) from=430u to=450u
meas tran step_min min v(vout) from=450u to=550u
meas tran step_max max v(vout) from=450u to=550u
meas tran replica_released avg i(vreplica) from=330u to=350u
meas tran replica_light avg i(vreplica) from=430u to=450u
meas tran replica_heavy avg i(vreplica) from=530u to=550u
meas tran energy_start find v(input_energy) at=300u
meas tran energy_stop find v(input_energy) at=350u
let release_undershoot_mv = 1e3 * (release_final - release_min)
let step_dip_mv = 1e3 * (light - step_min)
let step_overshoot_mv = 1e3 * (step_max - light)
let released_na = 1e9 * replica_released
let light_na = 1e9 * replica_light
let heavy_na = 1e9 * replica_heavy
let vin_power_uw = 1e6 * (energy_stop - energy_start) / 50u
echo "release_undershoot_mv = $&release_undershoot_mv"
echo "step_dip_mv = $&step_dip_mv"
echo "step_overshoot_mv = $&step_overshoot_mv"
echo "released_na = $&released_na"
echo "light_na = $&light_na"
echo "heavy_na = $&heavy_na"
echo "vin_power_uw = $&vin_power_uw"
.endc
.end
