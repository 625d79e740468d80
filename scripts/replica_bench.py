"""Replica current after the reference trim, over one mismatch draw at one corner.

The bias and the regulator run on transistors with their real load, fed from the converter's Thevenin
equivalent. benches/replica.sp trims at ttrim and vtrim and then checks the corner, all in one ngspice
run, so that the mismatch draw holds throughout; this script sets its timing and reads its results.
With the argument rest, the corner run holds 1 uA and the figures are those of the regulator at rest.
"""

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

import spicerun
import waveform

TARGET = 10e-9
TRIM_BASE = 40        # fixed fingers of the trim mirror's diode side; code k adds k fingers
SETTLE = 100e-6       # power-up to the first reading, twice the 54 us measured at ss_cold
RECOVERY = 60e-6      # from a code switch to its reading, over twice the recovery measured at ss_cold
AVERAGE = 10e-6
STEP_AT = 100e-6
RELEASE_AT = 200e-6   # 20 uA to zero
STOP = 300e-6         # the release figures are read 100 us after it, as the start-up's were
CLEARANCE_SPAN = 40e-6
SETTLED_SPAN = 10e-6  # V_OUT's level at 20 uA just before the release, and at zero load at the end
OVERSHOOT_FROM = STEP_AT + 1e-6   # the end of the step's 1 us edge, so the level before it is never read as overshoot
OVERSHOOT_TO = RELEASE_AT - SETTLED_SPAN
STEP_CAP = 10e-9
# At rest a draw whose fast pull-down idles half on cycles with a period of 30 us or more, so the rest run
# reads a whole 100 us window after 100 us of power-up and settling.
REST_STOP = 200e-6
REST_SPAN = 100e-6

READING = re.compile(r"(?m)^trim_read (\d+) (\S+) (\S+)\s*$")
BEST = re.compile(r"(?m)^trim_best (\S+)\s*$")
NOTE = ("note: bias and regulator on transistors with the 100 pF load domain; V_LL is the converter's Thevenin "
        "equivalent at the corner, VIN/2 behind 1.25 kOhm with two of the power stage's output arrays")


def predicted_code(current):
    """The code that the trim law predicts from the replica current at code 1000."""
    if not current > 0:
        raise waveform.MeasureError(f"the replica carried {current:g} A at code 1000")
    return min(15, max(0, int(TARGET / current * (TRIM_BASE + 8) - TRIM_BASE + 0.5)))


def trim_search(log):
    """The search's readings, each (code, current), and the code it kept, checked against the trim law."""
    readings = [(int(index), float(code), float(current)) for index, code, current in READING.findall(log)]
    best = BEST.findall(log)
    if len(best) != 1:
        raise waveform.MeasureError("the trim search reported no single kept code")
    if [index for index, _, _ in readings] not in ([0, 1], [0, 1, 2]):
        raise waveform.MeasureError(f"the trim search gave readings {[index for index, _, _ in readings]}")
    readings = [(int(code), current) for _, code, current in readings]
    if readings[0][0] != 8 or readings[1][0] != predicted_code(readings[0][1]):
        raise waveform.MeasureError(f"the trim search read codes {[code for code, _ in readings]}, not 8 and the trim law's")
    first = readings[1]
    neighbour = first[0] - 1 if first[1] > TARGET else first[0] + 1
    if (len(readings) == 3) != (0 <= neighbour <= 15) or (len(readings) == 3 and readings[2][0] != neighbour):
        raise waveform.MeasureError("the trim search did not read the neighbour on the side of 10 nA")
    nearest = min(readings[1:], key=lambda reading: abs(reading[1] - TARGET))[0]
    if float(best[0]) != nearest:
        raise waveform.MeasureError(f"the trim search kept {best[0]}, not the nearer code {nearest}")
    return readings, nearest


def step_overshoot(time, vout):
    """V_OUT's highest point after the load step above its settled level at 20 uA, in volts."""
    settled = waveform.average(time, vout, RELEASE_AT - SETTLED_SPAN, RELEASE_AT)
    return waveform.maximum(time, vout, OVERSHOOT_FROM, OVERSHOOT_TO) - settled


def release(time, vout, replica):
    """V_OUT's dip below and rise above its final level after the release to zero, in volts, and the
    replica current at the end of the run, in amperes."""
    final = waveform.average(time, vout, STOP - SETTLED_SPAN, STOP)
    after = time > RELEASE_AT
    if not after.any():
        raise waveform.MeasureError("the corner run ends before the release")
    return {
        "undershoot": final - float(vout[after].min()),
        "overshoot": float(vout[after].max()) - final,
        "replica": waveform.average(time, replica, STOP - AVERAGE, STOP),
    }


def figures(readings, best, table):
    """Trimmed and untrimmed errors, clearance, step dip and overshoot, and the release's figures, from the
    search and the corner transient."""
    missing = [name for name in ("time", "v(vout)", "v(vll)", "i(vreplica)") if name not in table]
    if missing:
        raise waveform.MeasureError(f"the corner run wrote no {', '.join(missing)}")
    time, vout, vll, replica = table["time"], table["v(vout)"], table["v(vll)"], table["i(vreplica)"]
    if not all(np.all(np.isfinite(values)) for values in (time, vout, vll, replica)):
        raise waveform.MeasureError("the corner run wrote a value that is not finite")
    stop = time[-1]
    if stop < STOP * 0.999:
        raise waveform.MeasureError(f"the corner run ends at {stop * 1e6:.1f} us, before {STOP * 1e6:.0f} us")
    light = waveform.average(time, replica, STEP_AT - AVERAGE, STEP_AT)
    heavy = waveform.average(time, replica, RELEASE_AT - AVERAGE, RELEASE_AT)
    errors = [abs(current / TARGET - 1) * 100 for current in (light, heavy)]
    before = waveform.average(time, vout, STEP_AT - AVERAGE, STEP_AT)
    loaded = (time >= RELEASE_AT - CLEARANCE_SPAN) & (time <= RELEASE_AT)
    stepped = (time > STEP_AT) & (time <= RELEASE_AT)
    released = release(time, vout, replica)
    return {
        "error_pct": waveform.worst(errors),
        "untrimmed_error_pct": abs(readings[0][1] / TARGET - 1) * 100,
        "trim_code": best,
        "replica_light_na": light * 1e9,
        "replica_heavy_na": heavy * 1e9,
        "vout_light_v": before,
        "clearance_mv": float((vll[loaded] - vout[loaded]).min()) * 1e3,
        "step_dip_mv": (before - float(vout[stepped].min())) * 1e3,
        "step_overshoot_mv": step_overshoot(time, vout) * 1e3,
        "release_undershoot_mv": released["undershoot"] * 1e3,
        "release_overshoot_mv": released["overshoot"] * 1e3,
        "release_replica_na": released["replica"] * 1e9,
    }


def rest_figures(readings, best, table):
    """The replica current's mean error from 10 nA over the last REST_SPAN of a run held at 1 uA, with V_OUT's
    peak-to-peak and pull_gate's highest level over the same window."""
    missing = [name for name in ("time", "v(vout)", "i(vreplica)", "v(xregulator.pull_gate)") if name not in table]
    if missing:
        raise waveform.MeasureError(f"the rest run wrote no {', '.join(missing)}")
    time, vout, replica, pull_gate = (table[name] for name in ("time", "v(vout)", "i(vreplica)", "v(xregulator.pull_gate)"))
    if not all(np.all(np.isfinite(values)) for values in (time, vout, replica, pull_gate)):
        raise waveform.MeasureError("the rest run wrote a value that is not finite")
    if time[-1] < REST_STOP * 0.999:
        raise waveform.MeasureError(f"the rest run ends at {time[-1] * 1e6:.1f} us, before {REST_STOP * 1e6:.0f} us")
    start = REST_STOP - REST_SPAN
    mean = waveform.average(time, replica, start, REST_STOP)
    return {
        "error_pct": abs(mean / TARGET - 1) * 100,
        "untrimmed_error_pct": abs(readings[0][1] / TARGET - 1) * 100,
        "trim_code": best,
        "replica_rest_na": mean * 1e9,
        "vout_rest_mvpp": waveform.peak_to_peak(time, vout, start, REST_STOP) * 1e3,
        "pull_gate_rest_v": waveform.maximum(time, pull_gate, start, REST_STOP),
    }


def main(mode):
    folder = Path(spicerun.environment("dir"))
    timing = {"settle": SETTLE, "recovery": RECOVERY, "average": AVERAGE, "step_at": STEP_AT,
              "release_at": RELEASE_AT, "stop": STOP,
              "step_cap": STEP_CAP, "trim_base": TRIM_BASE, "temp_corner": spicerun.environment("temp")}
    if mode == "rest":
        # the load stays at 1 uA: no step inside the run and the release after its end
        timing |= {"stop": REST_STOP, "step_at": REST_STOP, "release_at": 2 * REST_STOP, "step_load": 1e-6}
    deck = spicerun.deck("benches/replica.sp", {name: f"{value:g}" if isinstance(value, float) else value
                                                 for name, value in timing.items()})
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spicerun.run_log(deck, "replica", folder)
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    readings, best = trim_search(log)
    trim_time = re.findall(r"(?m)^trim_time (\S+)\s*$", log)
    if len(trim_time) != 1:
        raise waveform.MeasureError("the trim search reported no end time")
    table = waveform.read_table(folder / "replica.txt")
    print(NOTE)
    for name, value in (rest_figures if mode == "rest" else figures)(readings, best, table).items():
        print(f"{name} = {value:.6g}")
    print(f"simulated_us = {(float(trim_time[0]) + table['time'][-1]) * 1e6:.6g}")
    print(f"cpu_s = {end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime:.4g}")


if __name__ == "__main__":
    os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
    if sys.argv[1:] not in ([], ["rest"]):
        sys.exit("usage: replica_bench.py [rest]")
    main(sys.argv[1] if sys.argv[1:] else "step")
