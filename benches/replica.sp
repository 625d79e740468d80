Replica current after the reference trim, bias and regulator on transistors

* The script sets the timing below; one run holds one mismatch draw through the trim and the corner check.
.include $SIGNOFF_HEADER
.param supply={vtrim} reg_code=8
.param iload=1u load_later=1u load_change=1 load_release=1
.param settle=100u recovery=60u average=10u step_at=100u release_at=200u stop=300u step_load=20u block_step=10n trim_base=40 temp_corner=27
.csparam settle={settle}
.csparam recovery={recovery}
.csparam average={average}
.csparam step_at={step_at}
.csparam release_at={release_at}
.csparam stop={stop}
.csparam step_load={step_load}
.csparam block_step={block_step}
.csparam trim_base={trim_base}
.csparam trim_supply={vtrim}
.csparam trim_temp={ttrim}
.csparam corner_supply={vdd}
.csparam corner_temp={temp_corner}
.csparam trim_stop={settle + 3 * recovery}

.include benches/lib/whole.sp
.include $SIGNOFF_NETLIST

.include benches/lib/load.sp

* converter: VIN/2 behind 1.25 kOhm, the budget's largest output resistance, with the power stage
* itself on vll and its phases held low, so its output capacitors and switches load vll as drawn
econverter converter 0 vin 0 0.5
rconverter converter vll 1.25k
rphase1 phi1 0 1k
rphase2 phi2 0 1k
xpower vin 0 vll phi1 phi2 yersub_powerstage

* oscillator trim pins at 1000, as the logic leaves them before its search
rosc_trim3 vin osc_trim_3 1k
rosc_trim2 osc_trim_2 0 1k
rosc_trim1 osc_trim_1 0 1k
rosc_trim0 osc_trim_0 0 1k

xbias vin 0 iref osc_trim_3 osc_trim_2 osc_trim_1 osc_trim_0 vp vn iref_reg yersub_bias
xregulator vin 0 vll vout vout iref_reg reg_trim_3 reg_trim_2 reg_trim_1 reg_trim_0 mon yersub_regulator
vreplica mon 0 0
xload vout 0 load_domain current={iload} later={load_later} change={load_change} release={load_release}

.control
* trim at ttrim and vtrim, 1 uA, code 1000
option temp=$&trim_temp
save i(vreplica)
let code = 8
let window_end = settle
stop when time > $&window_end
tran 20n $&trim_stop 0 $&block_step
let from = window_end - average
meas tran current avg i(vreplica) from=$&from to=$&window_end
echo "trim_read 0 $&code $&current"

* the trim law: the replica current goes as trim_base + code
let code = floor(1e-8 / current * (trim_base + 8) - trim_base + 0.5)
if code < 0
  let code = 0
end
if code > 15
  let code = 15
end
let neighbour = -1
let reading = 1
while reading < 3
  let level3 = trim_supply * floor(code / 8)
  let level2 = trim_supply * (floor(code / 4) - 2 * floor(code / 8))
  let level1 = trim_supply * (floor(code / 2) - 2 * floor(code / 4))
  let level0 = trim_supply * (code - 2 * floor(code / 2))
  alter vtrim3 dc = $&level3
  alter vtrim2 dc = $&level2
  alter vtrim1 dc = $&level1
  alter vtrim0 dc = $&level0
  let window_end = window_end + recovery
  delete all
  stop when time > $&window_end
  resume
  let from = window_end - average
  meas tran current avg i(vreplica) from=$&from to=$&window_end
  echo "trim_read $&reading $&code $&current"
  if reading = 1
    let first_code = code
    let first_current = current
    let best = code
    if current > 1e-8
      let neighbour = code - 1
    else
      let neighbour = code + 1
    end
    let code = neighbour
    if neighbour < 0
      let reading = 3
    end
    if neighbour > 15
      let reading = 3
    end
  else
    if abs(current - 1e-8) < abs(first_current - 1e-8)
      let best = code
    end
  end
  let reading = reading + 1
end
echo "trim_best $&best"
echo "trim_time $&window_end"

* the corner with the chosen code: 1 uA, then step_load with a 1 us edge, then a release to zero
delete all
alterparam supply = $&corner_supply
alterparam reg_code = $&best
alterparam load_later = $&step_load
alterparam load_change = $&step_at
alterparam load_release = $&release_at
reset
option temp=$&corner_temp
save v(vout) v(vll) i(vreplica) v(xregulator.pull_gate)
tran 20n $&stop 0 $&block_step
set wr_singlescale
set wr_vecnames
wrdata replica.txt v(vout) v(vll) i(vreplica) v(xregulator.pull_gate)
.endc
.end
