"""The trim logic's draw with its rail on and after done, on the routed logic's kit cells behind the hold block."""

import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

import spicerun
import waveform
from waveform import MeasureError

DECK = "benches/logic_off.sp"

# on run: power-up with reset low, released at 15 us, done at 30 us
T_RELEASE = 15e-6
T_DONE = 30e-6
T_STOP = 40e-6
ON_WINDOW = (20e-6, 30e-6)
HELD_FROM = T_DONE + 2e-6

# gated run: done high from the operating point, with the header off
GATED_STOP = 5e-6
GATED_WINDOW = (1e-6, 5e-6)

# Step caps in ns, tried in order; a run that stops in ngspice is rerun at the next cap. A stop in the
# power-up ramp costs a minute, one at the release about three.
# 7 ns ended the ss_cold run of the planted header-on fault, which stopped in the ramp at 20, 10 and 30 ns
# and at the release at 5 ns.
LADDER_NS = (20, 10, 30, 7, 5)
ATTEMPT_MINUTES = 60

# meters: the rail meter reads 1 V per nJ; the block, header and port meters 1 V per pJ or pC in the
# gated run, and 1 V per nJ or nC in the on run, whose edges a finer meter would disturb
RAIL_JOULES_PER_VOLT = 1e-9
BLOCK_JOULES_PER_VOLT = 1e-12
PORT_COULOMBS_PER_VOLT = 1e-12
METER_SCALE = {0: 1e3, 1: 1e6}


@dataclasses.dataclass(frozen=True)
class Run:
    name: str
    gated: int
    stop: float


ON = Run("on", 0, T_STOP)
GATED = Run("gated", 1, GATED_STOP)


def run_deck(run, cap_ns):
    """The deck of one run at one step cap, with signoff's header and netlist and the kit's cells."""
    supply = float(spicerun.environment("vdd"))
    values = {"gated": run.gated, "t_release": f"{T_RELEASE:g}", "t_done": f"{T_DONE:g}", "t_stop": f"{run.stop:g}",
              "step_cap": f"{cap_ns:g}n", "meter_scale": f"{METER_SCALE[run.gated]:g}"}
    text = spicerun.deck(DECK, values)
    title, _, body = text.partition("\n")
    lines = [title, f".include {spicerun.environment('header')}", f".include {spicerun.environment('netlist')}",
             spicerun.kit_cells()]
    if run.gated:
        # The hold bit set and the header gates high, so the operating point starts with the rail cut.
        lines.append(f".nodeset v(xhold.qb)=0 v(xhold.q)={supply:g} v(xhold.gate)={supply:g}")
    return "\n".join(lines + [body])


def simulate(run, folder, ladder_ns=LADDER_NS):
    """Run one deck at each cap of the ladder until one ends; returns its table, the cap and the stops."""
    folder = Path(folder)
    table = folder / "logic_off.txt"
    stopped = []
    for cap in ladder_ns:
        attempt = f"logic_off_{run.name}_cap{cap:g}ns"
        table.unlink(missing_ok=True)
        log, returncode = spicerun.execute(run_deck(run, cap), attempt, folder, ATTEMPT_MINUTES)
        if spicerun.stopped_attempt(log, returncode, f"in the {run.name} run", folder / f"{attempt}.log"):
            stopped.append(cap)
            print(f"note: the {run.name} run at a {cap:g} ns step cap stopped, see {attempt}.log")
            continue
        if not table.is_file():
            raise MeasureError(f"the {run.name} run wrote no table, see {folder / attempt}.log")
        kept = folder / f"logic_off_{run.name}.txt"
        table.rename(kept)
        return waveform.read_table(kept), cap, stopped
    raise MeasureError(f"the {run.name} run stopped at every step cap ({', '.join(f'{cap:g}' for cap in ladder_ns)} ns)")


def columns(table, names, stop):
    missing = [name for name in names if name not in table]
    if missing:
        raise MeasureError(f"the run wrote no {', '.join(missing)}")
    if table["time"][-1] < stop * (1 - 1e-6):
        raise MeasureError(f"the run ends at {table['time'][-1] * 1e6:.3f} us, before {stop * 1e6:.3f} us")


def on_figures(table, supply):
    """Leakage of the logic with the rail on, the header's timing after done and the held code's error."""
    columns(table, ["time", "v(vlogic)", "v(rail_energy)", "v(xhold.q)", "v(xhold.gate)",
                    "v(osc_trim_3)", "v(osc_trim_2)", "v(osc_trim_1)", "v(osc_trim_0)"], T_STOP)
    time = table["time"]
    start, stop = ON_WINDOW
    on_w = waveform.mean_power(time, table["v(rail_energy)"] * RAIL_JOULES_PER_VOLT, start, stop)

    # the code at done, then its worst departure while held
    at_done = {bit: float(np.interp(T_DONE, time, table[f"v(osc_trim_{bit})"])) for bit in range(4)}
    code = "".join("1" if at_done[bit] > supply / 2 else "0" for bit in (3, 2, 1, 0))
    if any(0.1 * supply < level < 0.9 * supply for level in at_done.values()):
        raise MeasureError(f"a trim output sits mid-rail at done: {at_done}")
    held = time >= HELD_FROM
    if not held.any():
        raise MeasureError("the run ends before the code is held")
    error = max(float(np.max(np.abs(table[f"v(osc_trim_{bit})"][held] - (supply if code[3 - bit] == "1" else 0))))
                for bit in range(4))

    half = supply / 2
    closed = waveform.crossings(time, table["v(xhold.q)"], half)
    cut = waveform.crossings(time, table["v(xhold.gate)"], half)
    closed = [moment for moment in closed if moment > T_DONE]
    cut = [moment for moment in cut if moment > T_DONE]
    if not closed or not cut:
        raise MeasureError("the hold bit or the header gate did not rise after done")
    return {
        "logic_on_uw": on_w * 1e6,
        "vlogic_on_v": waveform.average(time, table["v(vlogic)"], start, stop),
        "held_code": int(code, 2),
        "held_code_error_mv": error * 1e3,
        "header_delay_us": (cut[0] - closed[0]) * 1e6,
        "vlogic_end_v": float(table["v(vlogic)"][-1]),
    }


def gated_figures(table):
    """The draws from vin after done: the hold block with its header, the header alone, and the ports."""
    columns(table, ["time", "v(vlogic)", "v(block_energy)", "v(header_energy)", "v(port_charge)"], GATED_STOP)
    time = table["time"]
    start, stop = GATED_WINDOW
    block = waveform.mean_power(time, table["v(block_energy)"] * BLOCK_JOULES_PER_VOLT, start, stop)
    header = waveform.mean_power(time, table["v(header_energy)"] * BLOCK_JOULES_PER_VOLT, start, stop)
    port = waveform.mean_power(time, table["v(port_charge)"] * PORT_COULOMBS_PER_VOLT, start, stop)
    rail = table["v(vlogic)"][(time >= start) & (time <= stop)]
    if block < 0 or header < 0:
        raise MeasureError(f"a draw from vin came out negative (block {block:g} W, header {header:g} W)")
    return {
        "logic_off_uw": block * 1e6,
        "header_off_uw": header * 1e6,
        "port_current_na": port * 1e9,
        "vlogic_off_v": float(np.mean(rail)),
        "vlogic_off_drift_mv": float(rail[0] - rail[-1]) * 1e3,
    }


def gated_draw_uw(folder, header_only=True):
    """The draw after done at the environment's corner, in uW, for the whole-circuit benches, whose logic
    (d_cosim) loads no rail: only the gated run, a few microseconds long. A bench that holds the hold block
    on transistors takes the header's draw alone, and one without it the whole block's."""
    table, cap, stopped = simulate(GATED, folder)
    return gated_figures(table)["header_off_uw" if header_only else "logic_off_uw"]


def measure(folder):
    folder = Path(folder)
    supply = float(spicerun.environment("vdd"))
    on_table, on_cap, on_stops = simulate(ON, folder)
    gated_table, gated_cap, gated_stops = simulate(GATED, folder)
    figures = on_figures(on_table, supply) | gated_figures(gated_table)
    return figures | {"on_step_cap_ns": on_cap, "gated_step_cap_ns": gated_cap,
                      "stopped_attempts": len(on_stops) + len(gated_stops)}


def main():
    for name, value in measure(Path(spicerun.environment("dir"))).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
    main()
