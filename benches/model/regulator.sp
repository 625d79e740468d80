Regulator draw at 10 uA, replica current at each one-hot trim code, and V_OUT noise

.include $SIGNOFF_HEADER
.param supply={vdd} reg_code=8
.param iload=10u light=1u load_later={iload} load_change=1 noise_low=10 noise_high=1meg
.csparam supply={supply}
.csparam light={light}
.csparam noise_low={noise_low}
.csparam noise_high={noise_high}

.include benches/model/regulator_harness.sp

.control
* the harness ramps the supply and the reference from zero; the operating point needs their final values
let reference = 100n
alter @vsupply[pwl] = [ 0 $&supply 1 $&supply ]
alter @ireference[pwl] = [ 0 $&reference 1 $&reference ]

* draw at the load current
op
let value = i(vregulator_meter)
echo "regulator_vin_a = $&value"
let value = i(vbias_meter)
echo "bias_vin_a = $&value"
let value = i(vll_meter)
echo "regulator_vll_a = $&value"
let value = i(vload_meter)
echo "load_a = $&value"
let value = i(vreplica)
echo "replica_loaded_a = $&value"
let value = v(vout)
echo "vout_v = $&value"
let value = v(vll)
echo "vll_v = $&value"

* output noise, an estimate: the converter is its DC Thevenin equivalent here
alter @vsupply[acmag] = 1
noise v(vout) vsupply dec 20 $&noise_low $&noise_high
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum

* replica current at each one-hot code, at light load
alterparam iload = $&light
reset
alter @vsupply[pwl] = [ 0 $&supply 1 $&supply ]
alter @ireference[pwl] = [ 0 $&reference 1 $&reference ]
foreach code 0 1 2 4 8
  let level3 = supply * floor($code / 8)
  let level2 = supply * (floor($code / 4) - 2 * floor($code / 8))
  let level1 = supply * (floor($code / 2) - 2 * floor($code / 4))
  let level0 = supply * ($code - 2 * floor($code / 2))
  alter vtrim3 dc = $&level3
  alter vtrim2 dc = $&level2
  alter vtrim1 dc = $&level1
  alter vtrim0 dc = $&level0
  op
  let value = i(vreplica)
  let load = i(vload_meter)
  echo "replica_code_$code = $&value"
  echo "light_load_code_$code = $&load"
end
.endc
.end
