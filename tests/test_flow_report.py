import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow_report  # noqa: E402
from flow_report import ReportError, figures  # noqa: E402

CASES = Path(__file__).parent / "cases" / "flow"
ROUTE = (CASES / "route.log").read_text()
FINISH = (CASES / "finish.rpt").read_text()


def swap_paths(text, title):
    """The report with the two paths of one report_checks section in the other order."""
    start = text.index(title)
    end = text.index("=" * 20, start)
    body = text[start:end]
    first = body.index("Startpoint:")
    second = body.index("Startpoint:", first + 1)
    swapped = body[:first] + body[second:] + body[first:second]
    return text[:start] + swapped + text[end:]


def without_section(text, title):
    return re.sub(rf"={{20,}}\n{re.escape(title)}\n-{{20,}}\n.*?(?=^={{20,}}|\Z)", "", text, flags=re.S | re.M)


def test_known_report():
    result = figures(ROUTE, FINISH)
    assert result["drc_violations"] == 0
    assert result["antenna_violations"] == 2
    assert result["slew_violations"] == 2
    assert result["fanout_violations"] == 1
    assert result["violations"] == 5
    assert result["setup_slack_ns"] == pytest.approx(12.5)
    assert result["hold_slack_ns"] == pytest.approx(0.09)
    assert result["search_power_uw"] == pytest.approx(11.0)


@pytest.mark.parametrize("title", ["finish report_checks -path_delay max", "finish report_checks -path_delay min"])
def test_worst_slack_in_both_orders(title):
    swapped = swap_paths(FINISH, title)
    assert swapped != FINISH
    assert figures(ROUTE, swapped) == figures(ROUTE, FINISH)


def test_worst_power_in_both_orders():
    swapped = FINISH.replace("Corner: slow", "Corner: other").replace("Corner: fast", "Corner: slow")
    swapped = swapped.replace("Corner: other", "Corner: fast")
    assert figures(ROUTE, swapped)["search_power_uw"] == pytest.approx(11.0)
    lower = FINISH.replace("1.10e-05", "7.00e-06")
    assert figures(ROUTE, lower)["search_power_uw"] == pytest.approx(7.26)


def test_negative_slack_keeps_its_sign():
    violated = FINISH.replace("0.09   slack (MET)", "-0.09   slack (VIOLATED)")
    assert figures(ROUTE, violated)["hold_slack_ns"] == pytest.approx(-0.09)


@pytest.mark.parametrize("title", [
    "finish report_checks -path_delay max",
    "finish report_checks -path_delay min",
    "finish max_slew_violation_count",
    "finish max_fanout_violation_count",
    "finish max_cap_violation_count",
    "finish setup_violation_count",
    "finish hold_violation_count",
    "finish report_power",
])
def test_missing_section_fails(title):
    shortened = without_section(FINISH, title)
    assert title not in shortened
    with pytest.raises(ReportError):
        figures(ROUTE, shortened)


@pytest.mark.parametrize("old, new", [
    ("12.50   slack (MET)", "12.5O   slack (MET)"),
    ("max slew violation count 2", "max slew violation count two"),
    ("Total                  5.26e-06   1.46e-06   5.34e-07   1.10e-05", "Total   n/a"),
    ("Corner: fast\nGroup", "Corner: typical\nGroup"),
])
def test_garbled_report_fails(old, new):
    assert old in FINISH
    with pytest.raises(ReportError):
        figures(ROUTE, FINISH.replace(old, new, 1))


@pytest.mark.parametrize("line", ["Number of violations", "net violations", "pin violations"])
def test_route_log_without_a_count_fails(line):
    log = "\n".join(text for text in ROUTE.splitlines() if line not in text)
    with pytest.raises(ReportError):
        figures(log, FINISH)


def test_empty_inputs_fail():
    with pytest.raises(ReportError):
        figures("", "")


def test_missing_file_exits_non_zero(tmp_path, capsys):
    assert flow_report.main([str(CASES / "route.log"), str(tmp_path / "absent.rpt")]) == 1
    assert flow_report.main([str(CASES / "route.log"), str(CASES / "finish.rpt")]) == 0
    assert "violations = 5" in capsys.readouterr().out
