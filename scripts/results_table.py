"""Writes the README's results table from a signoff run's report.json and spec/values.csv.

Usage: python3 scripts/results_table.py CONFIG RUN_FOLDER "run description" DOCUMENT
The table goes between the document's two results markers and says that this script wrote it.
"""

import csv
import json
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- results: written by scripts/results_table.py -->"
END = "<!-- end of results -->"
NETLISTS = {"schematic": "mixed", "configured": "no block", "layout": "extracted"}


class TableError(RuntimeError):
    """A run folder that cannot give the table."""


def entries_of(config, key):
    """The entries under key ([[spec]] or [[corner]]) of a configuration and the files it includes, in order."""
    config = Path(config)
    if not config.is_file():
        raise TableError(f"{config}: missing")
    data = tomllib.loads(config.read_text())
    entries = []
    if "include" in data:
        entries += entries_of(Path(data["include"]), key)
    return entries + data.get(key, [])


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def worst(row, values):
    """The worst value against the row's limits: the one that lies nearest to, or furthest past, a limit."""
    if not values:
        raise TableError(f"{row['name']}: no values")
    margins = []
    for value in values:
        room = []
        if "min" in row:
            room.append(value - row["min"])
        if "max" in row:
            room.append(row["max"] - value)
        margins.append((min(room) if room else 0.0, value))
    return min(margins)[1]


def table(run_folder, rows, corners):
    run_folder = Path(run_folder)
    report_path, values_path = run_folder / "report.json", run_folder / "spec" / "values.csv"
    for path in (report_path, values_path):
        if not path.is_file():
            raise TableError(f"{path}: missing")
    report = json.loads(report_path.read_text())
    if "spec" not in report.get("checks", {}):
        raise TableError(f"{report_path}: the run has no spec check")
    status = {item["name"]: item for item in report["checks"]["spec"]["items"]}

    found = {}
    with values_path.open() as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError):
                raise TableError(f"{values_path}: unreadable record {record}") from None
            corner = record["where"].split()[0]
            found.setdefault(record["row"], {}).setdefault(corner, []).append((value, NETLISTS.get(record["netlist"], record["netlist"])))

    lines = ["| row | limit | " + " | ".join(corners) + " | netlist | status |", "|---" * (len(corners) + 4) + "|"]
    for row in rows:
        by_corner = found.get(row["name"], {})
        cells, netlists = [], set()
        for corner in corners:
            values = [value for value, _ in by_corner.get(corner, [])]
            netlists |= {netlist for _, netlist in by_corner.get(corner, [])}
            cells.append(f"{worst(row, values):.4g}" if values else "")
        item = status.get(row["name"], {})
        state = item.get("status", "not run")
        if item.get("pending"):
            state = "open (pending)"
        elif state == "pass":
            state = "met"
        if row.get("stretch"):
            state = "stretch, " + ("met" if all(cells) and state == "met" else "missed or not measured")
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) + f" | {', '.join(sorted(netlists))} | {state} |")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 5:
        raise SystemExit(__doc__)
    config, run_folder, description, document = sys.argv[1:]
    readme = Path(document)
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        raise TableError(f"{readme}: no results markers")
    corners = [corner["name"] for corner in entries_of(config, "corner")]
    body = table(run_folder, entries_of(config, "spec"), corners)
    block = f"{BEGIN}\n{description} Each figure is the worst over the corner's loads and mismatch draws.\n\n{body}\n{END}"
    readme.write_text(text[:text.index(BEGIN)] + block + text[text.index(END) + len(END):])


if __name__ == "__main__":
    main()
