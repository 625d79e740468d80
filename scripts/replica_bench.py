"""Replica current after the reference trim, over one mismatch draw at one corner.

The trim code is chosen at ttrim and vtrim from an operating point at every code, with V_LL forced, then the
whole circuit powers up at the corner with that code, carries 1 uA and steps to 20 uA. One ngspice run does
both, so the draw is the same throughout.
"""

import math
from pathlib import Path

import spicerun
import waveform

TARGET = 10e-9
STEP_AT = 400e-6
STOP = 700e-6
SPAN = 50e-6

CIRCUIT = """\
* replica trim and corner check
.include {header}
.include {netlist}
{top}
{logic}
{load}

.param supply={vtrim} code=8 trimming=1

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
vreplica mon 0 0

* While the code is chosen, V_LL is forced from the tester and the converter is left open.
rconverter vll vll_reg {{trimming > 0.5 ? 1e12 : 1e-3}}
vforce force 0 {{supply / 2}}
rforce force vll_reg {{trimming > 0.5 ? 1k : 1e12}}

* load: 1 uA, then 20 uA from {step_at}
xload vout 0 load_domain current=1u
bstep vout 0 i = 19u * (time > {step_at} ? 1 : 0) * (1 - exp(-max(v(vout), 0) / 0.02))

.control
let best = 8
let besterror = 1
let code = 0
while code < 16
  alterparam code = $&code
  reset
  option temp={ttrim}
  op
  let error = abs(i(vreplica) - {target})
  if error < besterror
    let besterror = error
    let best = code
  end
  echo "trim_code$&code = $&i(vreplica)"
  let code = code + 1
end
echo "trim_best = $&best"

alterparam code = $&best
alterparam trimming = 0
alterparam supply = {vdd}
reset
option temp={temp}
save v(vout) i(vreplica)
tran 20n {stop}
set wr_singlescale
set wr_vecnames
wrdata replica.txt v(vout) i(vreplica)
.endc
.end
"""


def figures(sweep, best, table):
    """Trimmed and untrimmed errors from the code sweep and the corner transient."""
    if len(sweep) != 16 or best not in sweep:
        raise waveform.MeasureError(f"the code sweep gave {len(sweep)} codes and chose {best}")
    time, vout, replica = table["time"], table["v(vout)"], table["i(vreplica)"]
    light = waveform.average(time, replica, STEP_AT - SPAN, STEP_AT)
    heavy = waveform.average(time, replica, STOP - SPAN, STOP)
    errors = [abs(current / TARGET - 1) * 100 for current in (light, heavy)]
    before = waveform.average(time, vout, STEP_AT - SPAN, STEP_AT)
    after = time > STEP_AT
    return {
        "error_pct": waveform.worst(errors),
        "untrimmed_error_pct": abs(sweep[8] / TARGET - 1) * 100,
        "trim_code": best,
        "replica_light_na": light * 1e9,
        "replica_heavy_na": heavy * 1e9,
        "step_undershoot_mv": (before - float(vout[after].min())) * 1e3,
    }


def main():
    folder = Path(spicerun.environment("dir"))
    deck = CIRCUIT.format(
        header=spicerun.environment("header"), netlist=spicerun.environment("netlist"),
        top=spicerun.project_file("circuits/yersub.sp"), logic=spicerun.project_file("benches/lib/logic.sp"),
        load=spicerun.project_file("benches/lib/load.sp"), vtrim=spicerun.environment("vtrim"),
        ttrim=spicerun.environment("ttrim"), vdd=spicerun.environment("vdd"), temp=spicerun.environment("temp"),
        target=TARGET, step_at=STEP_AT, stop=STOP)
    printed = spicerun.run(deck, "replica", folder)
    sweep = {int(name[len("trim_code"):]): value for name, value in printed.items() if name.startswith("trim_code")}
    if "trim_best" not in printed or not math.isfinite(printed["trim_best"]):
        raise waveform.MeasureError("the trim sweep chose no code")
    table = waveform.read_table(folder / "replica.txt")
    for name, value in figures(sweep, int(printed["trim_best"]), table).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
