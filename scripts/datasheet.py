"""Writes doc/datasheet.md and its plots from a signoff run of signoff/yersub.toml and the sweeps' record.

Usage: python3 scripts/datasheet.py RUN_FOLDER "run name" SWEEPS_JSON DOCUMENT
"""

import csv
import json
import re
import sys
from pathlib import Path

import numpy as np

import plots
import results_table
import waveform

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "yersub.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
NETLIST = "transistors (extracted power stage, schematic bias, clock and regulator)"
# benches that simulate the bias and regulator alone, V_LL from the converter's Thevenin equivalent
BENCH_NETLISTS = {"replica": "transistors (bias and regulator, V_LL from the converter's Thevenin equivalent)",
                  "loop": "transistors (bias and regulator, V_LL from the converter's Thevenin equivalent)",
                  "model_parameters": "model on block parameters of the corner",
                  "logic_off": "transistors (routed logic as the kit's cells, hold block)"}
LOGIC_ROWS = {"logic_bench": "RTL (Icarus)", "logic_reset": "RTL (Icarus)", "flow_violations": "routed netlist",
              "flow_setup_slack": "routed netlist", "flow_hold_slack": "routed netlist"}
# rows of the project's own that a user of the IP reads
MAIN_OWN_ROWS = ("clock_edges", "clock_dead_time", "phase_margin_zero_load", "replica_clearance", "step_dip",
                 "step_overshoot", "release_undershoot", "release_replica", "logic_off_power")


# figures a bench prints that no row judges, each given after the row named
UNJUDGED = {"step_overshoot": {"name": "release_overshoot", "figure": "replica.release_overshoot_mv", "unit": "mV",
                               "about": "V_OUT above its final value after a 20 uA to zero release, after trim, "
                                        "for every mismatch draw", "unjudged": True, "worst": max}}


class DatasheetError(RuntimeError):
    """A run or a record that cannot give the datasheet."""


def read_values(run_folder):
    """Figures of the run by row and corner: {row: {corner: [values]}}."""
    path = Path(run_folder) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    found = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
                corner = record["where"].split()[0]
            except (KeyError, TypeError, ValueError, IndexError, AttributeError):
                raise DatasheetError(f"{path}: unreadable record {record}") from None
            found.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    if not found:
        raise DatasheetError(f"{path}: no figures")
    return found


def printed_once(log, name):
    """The number a bench's log prints once as 'name = value'."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log.read_text()) if log.is_file() else []
    if len(found) != 1:
        raise DatasheetError(f"{log}: {name} is printed {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise DatasheetError(f"{log}: {name} = {found[0]} is not a number") from None


def printed_values(run_folder, rows, values, status):
    """signoff keeps no figure of a row whose run failed at one corner, so for such a row the figures of
    the corners that ran are read from what their command or post script printed. Returns {row: [corners
    read so]}."""
    read = {}
    for row in rows:
        if status.get(row["name"], {}).get("status") != "error":
            continue
        bench, _, name = row.get("figure", "").partition(".")
        for corner in row.get("corners", CORNERS):
            folder = Path(run_folder) / "spec" / bench / corner
            log = next((folder / log for log in ("command.log", "post.log") if (folder / log).is_file()), None)
            if values.get(row["name"], {}).get(corner) or log is None:
                continue
            values.setdefault(row["name"], {})[corner] = [printed_once(log, name)]
            read.setdefault(row["name"], []).append(corner)
    return read


def bench_printed(run_folder, figure):
    """A figure that a command bench printed in each of its runs, by corner: {corner: [values]}."""
    bench, _, name = figure.partition(".")
    folder = Path(run_folder) / "spec" / bench
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: missing, so {figure} has no figures")
    found = {}
    for run in sorted(folder.iterdir()):
        corner = run.name.split("_sample_")[0].split("_iload_")[0]
        if corner not in CORNERS:
            raise DatasheetError(f"{run}: no corner of {', '.join(CORNERS)}")
        found.setdefault(corner, []).append(printed_once(run / "command.log", name))
    if not found:
        raise DatasheetError(f"{folder}: no runs, so {figure} has no figures")
    return found


def read_status(run_folder):
    path = Path(run_folder) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    report = json.loads(path.read_text())
    if "spec" not in report.get("checks", {}):
        raise DatasheetError(f"{path}: the run has no spec check")
    return {item["name"]: item for item in report["checks"]["spec"]["items"]}


def tt_figure(row, draws):
    """The figure the row is judged on at tt: the one run, or over mismatch draws the draw nearest its limit."""
    if not draws:
        return None
    if len(draws) == 1:
        return draws[0]
    if "worst" in row:
        return row["worst"](draws)
    if "min" not in row and "max" not in row:
        raise DatasheetError(f"{row['name']}: draws at tt but no limit to pick the worst by")
    return results_table.worst(row, draws)


def spread(values, row):
    """Least, typical (the tt figure) and greatest over the corners and draws; None where a corner has no figure."""
    everything = [value for corner in CORNERS for value in values.get(corner, [])]
    if not everything:
        return None, None, None
    return min(everything), tt_figure(row, values.get("tt")), max(everything)


def number(value):
    return "" if value is None else f"{value:.4g}"


def electrical_table(rows, values, status, printed=None):
    lines = ["| parameter | row | min | typ | max | unit | limit | simulated on | status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        low, typical, high = spread(values.get(row["name"], {}), row)
        corners = [corner for corner in CORNERS if values.get(row["name"], {}).get(corner)]
        item = status.get(row["name"], {})
        state = {"pass": "met", "fail": "missed", "error": "a run gave no value"}.get(item.get("status"), item.get("status", "not run"))
        if item.get("pending"):
            state += ", open"
        if row.get("unjudged"):
            state = "no row judges it"
        if row.get("stretch"):
            everything = [value for corner in CORNERS for value in values.get(row["name"], {}).get(corner, [])]
            met = everything and all(row.get("min", -np.inf) <= value <= row.get("max", np.inf) for value in everything)
            state = "stretch, " + ("met" if met else "missed")
        if not corners:
            state = "no figure" + (", open" if item.get("pending") else "")
        elif len(corners) < len(row.get("corners", CORNERS)):
            state += f" (figures at {', '.join(corners)} only)"
        if (printed or {}).get(row["name"]):
            state += f", {' and '.join(printed[row['name']])} read from the bench's own output"
        bench = row.get("figure", "").partition(".")[0]
        netlist = ("model against transistors" if row["name"] == "model_agreement"
                   else LOGIC_ROWS.get(row["name"], BENCH_NETLISTS.get(bench, NETLIST)))
        about = row.get("about", row["name"]).split(" (design review")[0]
        lines.append(f"| {about} | {row['name']} | {number(low)} | {number(typical)} | {number(high)} | "
                     f"{row.get('unit', '')} | {'none' if row.get('unjudged') else results_table.limit_text(row)} | {netlist} | {state} |")
    return "\n".join(lines)


def startup_plot(run_folder, run_name, values, path):
    """V_OUT and V_LL at the corners whose start-up run gave its figures; a run that stopped is left out."""
    series = []
    for corner in CORNERS:
        table_path = Path(run_folder) / "spec" / "startup" / corner / "startup.txt"
        if values.get("startup", {}).get(corner) and table_path.is_file():
            table = waveform.read_table(table_path)
            series.append((corner, table["time"] * 1e6, table["v(vout)"], table["v(vll)"]))
    if not series:
        raise DatasheetError(f"{run_folder}: no start-up waveform at any corner")
    figure, axis = plots.new(f"Start-up at 20 uA ({run_name})")
    for corner, time, vout, vll in series:
        line, = axis.plot(time, vout, label=f"V_OUT {corner}")
        axis.plot(time, vll, color=line.get_color(), linestyle="--", linewidth=0.8, label=f"V_LL {corner}")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    plots.save(figure, axis, path)
    return [corner for corner, *_ in series]


def loop_plot(run_folder, run_name, path):
    figure, (gain_axis, phase_axis) = plots.new_pair(f"Regulator loop gain into 100 pF ({run_name})")
    drawn = []
    for corner in CORNERS:
        for load in ("1u", "20u"):
            table_path = Path(run_folder) / "spec" / "loop" / f"{corner}_iload_{load}" / "loop.txt"
            if not table_path.is_file():
                continue
            table = waveform.read_table(table_path)
            gain = table["gain_real"] + 1j * table["gain_imag"]
            label = f"{corner}, {load.replace('u', ' uA')}"
            gain_axis.semilogx(table["frequency"], 20 * np.log10(np.abs(gain)), label=label)
            phase_axis.semilogx(table["frequency"], np.degrees(np.unwrap(np.angle(gain))), label=label)
            drawn.append(label)
    if not drawn:
        raise DatasheetError(f"{run_folder}: no loop sweep at 1 or 20 uA")
    gain_axis.set_ylabel("gain (dB)")
    gain_axis.axhline(0, color="grey", linewidth=0.5)
    phase_axis.set_ylabel("phase (degrees)")
    phase_axis.set_xlabel("frequency (Hz)")
    plots.save(figure, phase_axis, path)
    return drawn


def trim_plot(values, sweeps, run_name, path):
    """Model residual over 200 draws at each corner, and the transistor draws of the run beside it."""
    figure, axis = plots.new(f"Replica current error after trim (model: make sweeps; transistors: {run_name})")
    for index, corner in enumerate(CORNERS):
        model = sweeps["trim"][corner]["residual_pct"]
        axis.scatter(np.full(len(model), index - 0.1) + np.linspace(-0.08, 0.08, len(model)), model, s=4,
                     label="model, 200 draws" if index == 0 else None, color="tab:blue")
        transistor = values.get("replica_current", {}).get(corner, [])
        axis.scatter(np.full(len(transistor), index + 0.15), transistor, s=14, marker="x",
                     label="transistors, 10 draws" if index == 0 else None, color="tab:red")
    axis.axhline(6, color="grey", linestyle="--", linewidth=0.8, label="limit")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("worst error from 10 nA (%)")
    plots.save(figure, axis, path)


def diagram():
    text = (ROOT / "README.md").read_text()
    start = text.find("```")
    stop = text.find("```", start + 3)
    if start < 0 or stop < 0:
        raise DatasheetError("README.md: no block diagram")
    return text[start:stop + 3]


def pin_table():
    text = (ROOT / "README.md").read_text()
    start = text.find("## Pins of `yersub`")
    if start < 0:
        raise DatasheetError("README.md: no pin table")
    body = text[start:].split("\n## ")[0]
    return "\n".join(line for line in body.splitlines() if line.startswith("|"))


def main():
    if len(sys.argv) != 5:
        raise SystemExit(__doc__)
    run_folder, run_name, sweeps_path, document = sys.argv[1:]
    document = Path(document)
    sweeps_path = Path(sweeps_path)
    if not sweeps_path.is_file():
        raise DatasheetError(f"{sweeps_path}: missing; make sweeps writes it")
    sweeps = json.loads(sweeps_path.read_text())
    plot_folder = document.parent / "datasheet"
    plot_folder.mkdir(parents=True, exist_ok=True)

    values, status = read_values(run_folder), read_status(run_folder)
    rows = results_table.entries_of(CONFIG, "spec")
    locked = [row for row in results_table.entries_of(ROOT / "signoff" / "yersub.limits.toml", "spec")]
    locked_names = {row["name"] for row in locked}
    shown = locked + [row for row in rows if row["name"] in MAIN_OWN_ROWS and row["name"] not in locked_names]
    printed = printed_values(run_folder, rows, values, status)
    for after, extra in UNJUDGED.items():
        place = next(index for index, row in enumerate(shown) if row["name"] == after)
        shown.insert(place + 1, extra)
        values[extra["name"]] = bench_printed(run_folder, extra["figure"])

    startup_corners = startup_plot(run_folder, run_name, values, plot_folder / "startup.png")
    loop_curves = loop_plot(run_folder, run_name, plot_folder / "loop.png")
    trim_plot(values, sweeps, run_name, plot_folder / "trim.png")

    sections = [
        "# Yersub datasheet",
        "",
        f"Written by scripts/datasheet.py (`make datasheet`) from {run_name} and the sweeps of "
        f"{sweeps['made_by']}. Do not edit it by hand.",
        "",
        (ROOT / "doc" / "datasheet_intro.md").read_text().strip().replace("{diagram}", diagram()),
        "",
        "## Pins",
        "",
        pin_table(),
        "",
        "## Operating conditions",
        "",
        "| condition | min | typ | max | unit |",
        "|---|---|---|---|---|",
        "| supply vin | 1.1 | 1.2 | 1.3 | V |",
        "| temperature | 0 | 27 | 70 | C |",
        "| load current from vout | 0 | | 20 | uA |",
        "| load capacitance on vout | | 100 | | pF |",
        "| reference current into iref | | 100 | | nA |",
        "| clk_ref during the oscillator trim | | 32.768 | | kHz |",
        "",
        "## Electrical characteristics",
        "",
        f"Figures from {run_name}, simulated at tt (1.2 V, 27 C), ss_cold (1.1 V, 0 C) and ff_hot (1.3 V, "
        "70 C). Min and max are taken over the three corners, their loads and mismatch draws, and typ is the tt "
        "figure (for a row over mismatch draws, the draw at tt nearest the limit). A row with figures at fewer corners than it names lost a run, and signoff/pending says why.",
        "",
        electrical_table(shown, values, status, printed),
        "",
        "## Curves",
        "",
    ]
    for title, image, caption in (
        ("Efficiency against load current", "sweeps/efficiency.png", sweeps["captions"]["efficiency"]),
        ("V_OUT and the replica current against temperature", "sweeps/temperature.png", sweeps["captions"]["temperature"]),
        ("Start-up at 20 uA", "datasheet/startup.png",
         f"Transistors, {run_name}, at {', '.join(startup_corners)} (a run that stopped has no curve)."),
        ("Loop gain and phase at 1 and 20 uA", "datasheet/loop.png",
         f"Transistors (bias and regulator, V_LL from the converter's Thevenin equivalent), {run_name}: "
         f"{'; '.join(loop_curves)}."),
        ("Trim residual over mismatch draws", "datasheet/trim.png",
         f"Model over 200 draws from {sweeps['made_by']}, and the ten transistor draws of {run_name}."),
        ("Ripple against capacitor size", "sweeps/ripple.png", sweeps["captions"]["ripple"]),
        ("Power stage layout", "powerstage_layout.png", sweeps["captions"]["layout"]),
    ):
        sections += [f"### {title}", "", f"![{title}]({image})", "", caption, ""]
    document.write_text("\n".join(sections))


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, results_table.TableError, waveform.MeasureError, KeyError) as error:
        raise SystemExit(f"datasheet: {error}")
