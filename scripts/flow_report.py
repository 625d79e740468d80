#!/usr/bin/env python3
"""Figures of the trim logic's routed result, read from the stock flow's route log and finish report."""
import re
import sys
from pathlib import Path

SECTION = re.compile(r"^={20,}\n(finish [^\n]*)\n-{20,}\n", re.M)
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$", re.M)
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"

# finish report sections that count violators, and the line each holds
COUNTS = {
    "slew_violations": ("finish max_slew_violation_count", "max slew violation count"),
    "cap_violations": ("finish max_cap_violation_count", "max cap violation count"),
    "fanout_violations": ("finish max_fanout_violation_count", "max fanout violation count"),
    "setup_violations": ("finish setup_violation_count", "setup violation count"),
    "hold_violations": ("finish hold_violation_count", "hold violation count"),
}

CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def sections(text):
    """The finish report's sections by title; a title that appears twice is an error."""
    parts = SECTION.split(text)
    found = {}
    for title, body in zip(parts[1::2], parts[2::2]):
        if title in found:
            raise ReportError(f"section '{title}' appears twice")
        found[title] = body
    return found


def section(found, title):
    if title not in found:
        raise ReportError(f"the finish report has no section '{title}'")
    return found[title]


def worst_slack(body, title):
    """Least slack over the paths of one report_checks section, one slack line for each path."""
    paths = body.count("Startpoint:")
    slacks = [float(value) for value in SLACK.findall(body)]
    if not slacks:
        raise ReportError(f"'{title}' holds no path slack")
    if len(slacks) != paths:
        raise ReportError(f"'{title}' has {paths} paths but {len(slacks)} slack lines")
    return min(slacks)


def count(body, title, label):
    match = re.fullmatch(rf"\s*{label} (\d+)\s*", body)
    if not match:
        raise ReportError(f"'{title}' does not read '{label} N'")
    return int(match[1])


def worst_power(body):
    """Highest total power over the slow and fast corners, in uW."""
    totals = {}
    for corner, block in re.findall(r"^Corner: (\S+)\n(.*?)(?=^Corner: |\Z)", body, re.M | re.S):
        match = re.search(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s", block, re.M)
        if not match:
            raise ReportError(f"report_power at corner {corner} has no Total line")
        totals[corner] = float(match[4]) * 1e6
    missing = [corner for corner in CORNERS if corner not in totals]
    if missing:
        raise ReportError(f"report_power lacks corner {', '.join(missing)}")
    return max(totals.values())


def last_count(text, pattern, what):
    values = re.findall(pattern, text)
    if not values:
        raise ReportError(f"the route log reports no {what}")
    return int(values[-1])


def figures(route_log, finish_report):
    """Every figure, from the texts of the detailed-route log and the finish report."""
    found = sections(finish_report)
    result = {
        "drc_violations": last_count(route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "DRC count"),
        "antenna_violations": last_count(route_log, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna count")
        + last_count(route_log, r"\[INFO ANT-0001\] Found (\d+) pin violations\.", "antenna pin count"),
    }
    for name, (title, label) in COUNTS.items():
        result[name] = count(section(found, title), title, label)
    result["violations"] = sum(result.values())

    for name, check in (("setup_slack_ns", "max"), ("hold_slack_ns", "min")):
        title = f"finish report_checks -path_delay {check}"
        result[name] = worst_slack(section(found, title), title)

    result["search_power_uw"] = worst_power(section(found, "finish report_power"))
    return result


def main(arguments):
    if len(arguments) != 2:
        print("usage: flow_report.py ROUTE_LOG FINISH_REPORT", file=sys.stderr)
        return 2
    try:
        texts = [Path(argument).read_text() for argument in arguments]
        result = figures(*texts)
    except (OSError, ReportError) as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
