"""Replica current after the reference trim, over one mismatch draw at one corner.

The whole circuit first powers up at ttrim and vtrim, carrying 1 uA, and the trim code is found inside that one
transient as a tester would: the current at code 1000 predicts the code through the mirror's linear trim law,
that code is measured, then its neighbour on the side of 10 nA, and the nearer of the two is kept. The circuit
then powers up again at the corner with that code, carries 1 uA and steps to 20 uA. One ngspice run does both,
so the mismatch draw is the same throughout.
"""

import math
import re
from pathlib import Path

import spicerun
import waveform

TARGET = 10e-9
TRIM_BASE = 0.86 / 0.0213   # the trim mirror's fixed part, in codes (0.86 of a unit, 2.13% a code)
FIRST_WINDOW = 50e-6
WINDOW = 20e-6
AVERAGE = 5e-6
STEP_AT = 50e-6
STOP = 80e-6
SPAN = 10e-6

CIRCUIT = """\
* replica trim and corner check
.include {header}
.include {netlist}
{cells}
{top}
{logic}
{load}

.param supply={vtrim} code=8

* supply, reference, clock and reset as in the whole-circuit testbench
vsupply supply 0 PWL(0 0 10u {{supply}})
rsupply supply vin 0.5
ireference vin iref PWL(0 0 10u 100n)
rreference vin iref 1g
creference iref 0 0.5p
vclock clock_source 0 PULSE(0 {{supply}} 12u 5n 5n 15.254u 30.518u)
rclock clock_source clk_ref 1k
cclock clk_ref 0 20f
vreset reset_source 0 PWL(0 0 20u 0 20.005u {{supply}})
rreset reset_source rst_n 1k
creset rst_n 0 20f

* trim pins from the code
vtrim3 trim3_source 0 {{supply * floor(code / 8)}}
vtrim2 trim2_source 0 {{supply * (floor(code / 4) - 2 * floor(code / 8))}}
vtrim1 trim1_source 0 {{supply * (floor(code / 2) - 2 * floor(code / 4))}}
vtrim0 trim0_source 0 {{supply * (code - 2 * floor(code / 2))}}
rtrim3 trim3_source reg_trim_3 1k
rtrim2 trim2_source reg_trim_2 1k
rtrim1 trim1_source reg_trim_1 1k
rtrim0 trim0_source reg_trim_0 1k

xdut vin 0 iref osc_trim_3 osc_trim_2 osc_trim_1 osc_trim_0 reg_trim_3 reg_trim_2 reg_trim_1 reg_trim_0
+ vll vll_reg vout mon osc yersub
xlogic vin 0 clk_ref rst_n osc osc_trim_3 osc_trim_2 osc_trim_1 osc_trim_0 done osc_trim_logic
vconverter vll vll_reg 0
vreplica mon 0 0

* load: 1 uA, then 20 uA from {step_at} in the corner run
xload vout 0 load_domain current=1u
bstep vout 0 i = 19u * (time > {step_at} ? 1 : 0) * (1 - exp(-max(v(vout), 0) / 0.02))

.control
option temp={ttrim}
save v(vout) i(vreplica)

* trim search at ttrim and vtrim
let code = 8
let window_end = {first_window}
stop when time > $&window_end
tran 20n {search_stop} 0 0.7n
let from = window_end - {average}
meas tran current avg i(vreplica) from=$&from to=$&window_end
echo "trim_window0 = $&code $&current"
let predicted = floor(({target} / current) * ({base} + 8) - {base} + 0.5)
let code = predicted
if code < 0
  let code = 0
end
if code > 15
  let code = 15
end
let window = 1
while window < 3
  let level3 = {vtrim} * floor(code / 8)
  let level2 = {vtrim} * (floor(code / 4) - 2 * floor(code / 8))
  let level1 = {vtrim} * (floor(code / 2) - 2 * floor(code / 4))
  let level0 = {vtrim} * (code - 2 * floor(code / 2))
  alter vtrim3 dc = $&level3
  alter vtrim2 dc = $&level2
  alter vtrim1 dc = $&level1
  alter vtrim0 dc = $&level0
  let window_end = window_end + {window}
  delete all
  stop when time > $&window_end
  resume
  let from = window_end - {average}
  meas tran current avg i(vreplica) from=$&from to=$&window_end
  echo "trim_window$&window = $&code $&current"
  if window = 1
    let first_code = code
    let first_current = current
    if current > {target}
      let code = code - 1
    else
      let code = code + 1
    end
    if code < 0
      let code = 1
    end
    if code > 15
      let code = 14
    end
  else
    let best = first_code
    if abs(current - {target}) < abs(first_current - {target})
      let best = code
    end
  end
  let window = window + 1
end
echo "trim_best = $&best"

* corner run with the chosen code
delete all
alterparam code = $&best
alterparam supply = {vdd}
reset
option temp={temp}
save v(vout) i(vreplica)
tran 20n {stop} 0 0.7n
set wr_singlescale
set wr_vecnames
wrdata replica.txt v(vout) i(vreplica)
.endc
.end
"""


def figures(windows, best, table):
    """Trimmed and untrimmed errors from the search windows, each (code, current), and the corner transient."""
    if len(windows) != 3 or windows[0][0] != 8 or best not in (windows[1][0], windows[2][0]):
        raise waveform.MeasureError(f"the trim search gave {len(windows)} windows and chose {best}")
    time, vout, replica = table["time"], table["v(vout)"], table["i(vreplica)"]
    light = waveform.average(time, replica, STEP_AT - SPAN, STEP_AT)
    heavy = waveform.average(time, replica, STOP - SPAN, STOP)
    errors = [abs(current / TARGET - 1) * 100 for current in (light, heavy)]
    before = waveform.average(time, vout, STEP_AT - SPAN, STEP_AT)
    after = time > STEP_AT
    return {
        "error_pct": waveform.worst(errors),
        "untrimmed_error_pct": abs(windows[0][1] / TARGET - 1) * 100,
        "trim_code": best,
        "replica_light_na": light * 1e9,
        "replica_heavy_na": heavy * 1e9,
        "step_undershoot_mv": (before - float(vout[after].min())) * 1e3,
    }


def main():
    folder = Path(spicerun.environment("dir"))
    vtrim = float(spicerun.environment("vtrim"))
    deck = CIRCUIT.format(
        header=spicerun.environment("header"), netlist=spicerun.environment("netlist"), cells=spicerun.kit_cells(),
        top=spicerun.project_file("circuits/yersub.sp"), logic=spicerun.project_file("benches/lib/logic.sp"),
        load=spicerun.project_file("benches/lib/load.sp"), vtrim=vtrim, ttrim=spicerun.environment("ttrim"),
        vdd=spicerun.environment("vdd"), temp=spicerun.environment("temp"), target=TARGET, step_at=STEP_AT,
        stop=STOP, first_window=FIRST_WINDOW, window=WINDOW, average=AVERAGE, base=TRIM_BASE,
        search_stop=FIRST_WINDOW + 3 * WINDOW)
    log = spicerun.run_log(deck, "replica", folder)
    windows = [(int(float(code)), float(current)) for code, current in re.findall(r"(?m)^trim_window\d+ = (\S+) (\S+)$", log)]
    best = re.search(r"(?m)^trim_best = (\S+)$", log)
    if not best or not math.isfinite(float(best[1])):
        raise waveform.MeasureError("the trim search chose no code")
    table = waveform.read_table(folder / "replica.txt")
    for name, value in figures(windows, int(float(best[1])), table).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
