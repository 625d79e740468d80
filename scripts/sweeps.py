"""Records too long for CI: the model's curves on block parameters made anew at each corner, with
transistor points beside them. Writes doc/sweeps.md, doc/sweeps/sweeps.json and the curves' PNGs.

Usage: python3 scripts/sweeps.py BUILD_FOLDER DOC_FOLDER RUN_FOLDER "run name"
The transistor efficiency points come from a signoff run of signoff/yersub.toml (CI's, or `make signoff`).
"""

import json
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import plots  # noqa: E402
import spicerun  # noqa: E402
import yersub_model as model  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/yersub.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
TEMPERATURES = (0, 27, 70)
CAPACITOR_FACTORS = (0.25, 0.5, 0.75, 1.0, 1.5, 2.0)


class SweepError(RuntimeError):
    """A run or a record that cannot give the sweeps."""


def start(bench, out, corner=None, at=None, jobs=1):
    """A signoff sim of a bench into its own folder, at one corner or all of them, with no mismatch, started in
    the background."""
    command = ["signoff", "sim", CONFIG, bench, "--out", str(out), "-j", str(jobs), "--samples", "0"]
    if corner:
        command += ["--corner", corner]
    if at:
        command += ["--at", at]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    log = open(Path(out).parent / f"{Path(out).name}.out", "w")
    return subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT), Path(out) / "spec" / bench


def finish(started):
    """The run's folder once it has ended. signoff sim exits with 1 when a row is missed, which a sweep may
    show; a run that failed leaves no figures, and reading them fails."""
    process, folder = started
    if process.wait() not in (0, 1):
        raise SweepError(f"{' '.join(process.args)} failed (exit {process.returncode}), see {folder.parent.parent}.out")
    return folder


def figures_of(log):
    if not log.is_file():
        raise SweepError(f"{log}: missing")
    found = {}
    for line in log.read_text().splitlines():
        if match := spicerun.FIGURE.match(line):
            found[match[1]] = float(match[2])
    return found


def run_figures(folder):
    """Figures a run printed, from its deck's log or its command's."""
    for name in ("command.log", "run.log"):
        if (folder / name).is_file():
            return figures_of(folder / name)
    raise SweepError(f"{folder}: no log")


def parameters(folder):
    """Block parameters made anew at every corner by the model_parameters bench."""
    found = {}
    for corner in CORNERS:
        path = folder / corner / "model_parameters.json"
        found[corner] = (model.load_parameters(path), path)
    return found


def model_curves(found):
    record = {"efficiency": {}, "trim": {}, "ripple": {}, "noise": {}}
    for corner, (params, _) in found.items():
        points = model.load_sweep(params)
        record["efficiency"][corner] = {"iload_a": [point.load for point in points],
                                        "converter_pct": [100 * point.efficiency for point in points],
                                        "vll_v": [point.vll for point in points]}
        trim = model.replica_trim(params)
        record["trim"][corner] = {"residual_pct": [100 * value for value in trim.residuals],
                                  "untrimmed_pct": [100 * value for value in trim.untrimmed],
                                  "residual_worst_pct": 100 * trim.residual_worst,
                                  "untrimmed_worst_pct": 100 * trim.untrimmed_worst,
                                  "drift_included": trim.drift_included}
        sized = model.capacitor_sweep(params, CAPACITOR_FACTORS)
        record["ripple"][corner] = {"factor": [factor for factor, _ in sized],
                                    "c_fly_pf": [params.c_fly * factor * 1e12 for factor, _ in sized],
                                    "vll_mvpp": [point.ripple * 1e3 for _, point in sized]}
        if params.noise_vrms is not None:
            record["noise"][corner] = {"vrms": params.noise_vrms, "band_hz": list(params.noise_band)}
    return record


def run_folder(folder, corner, temp):
    """A --at run's folder, which signoff names with the value as it reads it."""
    for name in (f"{corner}_temp_{temp}", f"{corner}_temp_{float(temp)}"):
        if (folder / name).is_dir():
            return folder / name
    raise SweepError(f"{folder}: no run at {corner} and {temp} C")


def transistor_points(run, temperatures):
    """Efficiency at tt from the signoff run (steady at 10 uA, start-up at 20 uA before its release), and bias
    and regulator from 0 to 70 C at each process corner."""
    steady = run_figures(run / "spec" / "steady" / "tt")
    startup_folder = run / "spec" / "startup" / "tt"
    startup = figures_of(startup_folder / ("command.log" if (startup_folder / "command.log").is_file() else "post.log"))
    for name, found in (("converter_pct", steady), ("vll_mvpp", steady), ("converter_20u_pct", startup)):
        if name not in found:
            raise SweepError(f"{run}: the tt run printed no {name}")
    efficiency = {"iload_a": [10e-6, 20e-6], "converter_pct": [steady["converter_pct"], startup["converter_20u_pct"]],
                  "vll_mvpp_10u": steady["vll_mvpp"]}

    temperature = {}
    for corner in CORNERS:
        folder = temperatures[corner]
        rows = [run_figures(run_folder(folder, corner, temp)) for temp in TEMPERATURES]
        temperature[corner] = {"temp_c": list(TEMPERATURES),
                               "vout_v": [row["vout_light_v"] for row in rows],
                               "replica_light_na": [row["replica_light_na"] for row in rows],
                               "replica_heavy_na": [row["replica_heavy_na"] for row in rows],
                               "trim_code": [row["trim_code"] for row in rows]}
    return efficiency, temperature


def efficiency_plot(record, path):
    figure, axis = plots.new(f"Converter efficiency against load ({record['made_by']})")
    for corner, curve in record["efficiency"].items():
        axis.semilogx(np.array(curve["iload_a"]) * 1e6, curve["converter_pct"], label=f"model, {corner}")
    points = record["efficiency_transistors_tt"]
    axis.semilogx(np.array(points["iload_a"]) * 1e6, points["converter_pct"], "kx", label="transistors, tt")
    axis.axhline(65, color="grey", linestyle="--", linewidth=0.8, label="limit at 10 uA")
    axis.set_xlabel("load current (uA)")
    axis.set_ylabel("converter efficiency (%)")
    plots.save(figure, axis, path)


def temperature_plot(record, path):
    figure, (vout_axis, replica_axis) = plots.new_pair(
        f"V_OUT and replica current, code held from 27 C, transistors ({record['made_by']})")
    for corner, curve in record["temperature"].items():
        vout_axis.plot(curve["temp_c"], curve["vout_v"], "o-", label=corner)
        replica_axis.plot(curve["temp_c"], curve["replica_light_na"], "o-", label=f"{corner}, 1 uA")
        replica_axis.plot(curve["temp_c"], curve["replica_heavy_na"], "s--", label=f"{corner}, 20 uA")
    vout_axis.set_ylabel("V_OUT at 1 uA (V)")
    replica_axis.set_ylabel("replica current (nA)")
    replica_axis.set_xlabel("temperature (C)")
    vout_axis.legend(fontsize=6)
    plots.save(figure, replica_axis, path)


def ripple_plot(record, path):
    figure, axis = plots.new(f"V_LL ripple at 10 uA against array size ({record['made_by']})")
    for corner, curve in record["ripple"].items():
        axis.plot(curve["c_fly_pf"], curve["vll_mvpp"], "o-", label=f"model, {corner}")
    point = record["efficiency_transistors_tt"]
    drawn = record["ripple"]["tt"]["c_fly_pf"][record["ripple"]["tt"]["factor"].index(1.0)]
    axis.plot([drawn], [point["vll_mvpp_10u"]], "kx", label="transistors, tt, as drawn")
    axis.set_xlabel("flying array, output array scaled alike (pF)")
    axis.set_ylabel("V_LL ripple (mVpp)")
    plots.save(figure, axis, path)


def table(record):
    lines = ["| corner | converter at 1 / 10 / 20 uA (model, %) | trim residual, 200 draws (model, %) | "
             "before trim (model, %) | ripple as drawn (model, mVpp) | V_OUT 0 / 27 / 70 C (transistors, V) | "
             "replica at 1 uA, 0 / 27 / 70 C (transistors, nA) | noise estimate (model input, uV rms) |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        curve = record["efficiency"][corner]
        at = [float(np.interp(load, curve["iload_a"], curve["converter_pct"])) for load in (1e-6, 10e-6, 20e-6)]
        trim = record["trim"][corner]
        ripple = record["ripple"][corner]
        drawn = ripple["vll_mvpp"][ripple["factor"].index(1.0)]
        temp = record["temperature"][corner]
        noise = record["noise"].get(corner)
        lines.append(f"| {corner} | {' / '.join(f'{value:.1f}' for value in at)} | {trim['residual_worst_pct']:.2f} | "
                     f"{trim['untrimmed_worst_pct']:.2f} | {drawn:.2f} | "
                     f"{' / '.join(f'{value:.4f}' for value in temp['vout_v'])} | "
                     f"{' / '.join(f'{value:.2f}' for value in temp['replica_light_na'])} | "
                     f"{'' if noise is None else format(noise['vrms'] * 1e6, '.0f')} |")
    points = record["efficiency_transistors_tt"]
    lines += ["", "Whole circuit on transistors at tt (steady at 10 uA, start-up at 20 uA): " + ", ".join(
        f"{load * 1e6:g} uA {value:.1f} %" for load, value in zip(points["iload_a"], points["converter_pct"])) + "."]
    return "\n".join(lines)


def main():
    if len(sys.argv) != 5:
        raise SystemExit(__doc__)
    build, doc, run, run_name = Path(sys.argv[1]).resolve(), Path(sys.argv[2]), Path(sys.argv[3]), sys.argv[4]
    if not (run / "report.json").is_file():
        raise SweepError(f"{run}: no signoff run; make signoff or CI makes it")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    made_by = f"make sweeps at commit {commit}{' with local changes' if dirty else ''}"
    blocks = start("model_parameters", build / "parameters", jobs=3)
    temperatures = {corner: finish(start("replica", build / "temperature" / corner, corner,
                                         "temp=" + ",".join(str(temp) for temp in TEMPERATURES), jobs=3))
                    for corner in CORNERS}
    record = model_curves(parameters(finish(blocks)))
    record["made_by"] = made_by
    record["date"] = datetime.now(timezone.utc).strftime("%Y-%m-%d")
    record["efficiency_transistors_tt"], record["temperature"] = transistor_points(run, temperatures)
    record["captions"] = {
        "efficiency": f"Model at each corner on block parameters made by the model_parameters bench, {made_by}; "
                      f"crosses are the whole circuit on transistors at tt from {run_name} (steady at 10 uA, "
                      "start-up at 20 uA before its release). No bench runs the whole circuit at 1 uA.",
        "temperature": f"Bias and regulator on transistors (replica bench, V_LL from the converter's Thevenin "
                       f"equivalent), trim code chosen at 27 C and held, {made_by}.",
        "ripple": f"Model at each corner with the flying and output arrays scaled together, {made_by}; the cross "
                  f"is the steady bench on transistors at tt with the arrays as drawn, from {run_name}.",
        "layout": "The drawn power stage, from layout/yersub_powerstage.tcl (`make layout`), 516 by 485 um.",
    }

    folder = doc / "sweeps"
    folder.mkdir(parents=True, exist_ok=True)
    efficiency_plot(record, folder / "efficiency.png")
    temperature_plot(record, folder / "temperature.png")
    ripple_plot(record, folder / "ripple.png")
    (folder / "sweeps.json").write_text(json.dumps(record, indent=1) + "\n")
    (doc / "sweeps.md").write_text(
        "# Sweeps\n\n"
        f"Written by scripts/sweeps.py from `{made_by}`, {record['date']}, with transistor points from "
        f"{run_name}. Do not edit it by hand.\n\n"
        "The model runs on block parameters that the model_parameters bench made at each corner in the same "
        "command. The trim residual is the worst over 200 mismatch draws at 1 and 20 uA with the code chosen at "
        "27 C. The noise figure is an estimate from a .noise run of the regulator loop, because ngspice has no "
        "periodic noise analysis and its devices are silent in transient.\n\n"
        f"{table(record)}\n\n"
        "![Efficiency](sweeps/efficiency.png)\n\n![Temperature](sweeps/temperature.png)\n\n"
        "![Ripple](sweeps/ripple.png)\n")


if __name__ == "__main__":
    try:
        main()
    except (SweepError, model.ParameterError) as error:
        raise SystemExit(f"sweeps: {error}")
