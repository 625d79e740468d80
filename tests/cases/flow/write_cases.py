#!/usr/bin/env python3
"""Writes finish.rpt and route.log, a shortened finish report and route log of the stock flow with known figures."""
from pathlib import Path

BAR = "=" * 74
DASH = "-" * 74
POWER = """Corner: {corner}
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             3.59e-06   2.87e-07   1.50e-07   4.03e-06  55.5%
----------------------------------------------------------------
Total                  5.26e-06   1.46e-06   5.34e-07   {total}  100.0%
                          72.5%      20.1%       7.4%

"""
ROUTE_LOG = """Written by write_cases.py: a shortened route log whose last counts are 0 DRC and 1 + 1 antenna violations.
[INFO DRT-0195] Start detailed routing.
    Completing 100% with 3 violations.
[INFO DRT-0199]   Number of violations = 3.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 2 pin violations.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""


def section(title, body):
    return f"{BAR}\n{title}\n{DASH}\n{body}\n"


def path(start, end, group, corner, slack):
    state = "MET" if slack >= 0 else "VIOLATED"
    return (f"Startpoint: {start} (rising edge-triggered flip-flop clocked by osc)\n"
            f"Endpoint: {end} (rising edge-triggered flip-flop clocked by osc)\n"
            f"Path Group: {group}\nPath Type: max\nCorner: {corner}\n\n"
            "Fanout     Cap    Slew   Delay    Time   Description\n"
            f"{'-' * 77}\n"
            "                                  0.75   data required time\n"
            f"{'-' * 77}\n"
            f"{slack:38.2f}   slack ({state})\n\n")


def finish_report():
    text = "Written by write_cases.py: a shortened finish report with known figures.\n"
    text += section("finish report_tns", "tns max 0.00\n")
    text += section("finish report_worst_slack", "worst slack max 12.50\n")
    text += section("finish report_checks -path_delay min",
                    path("reset_sync_n$_DFF_PN0_", "done$_DFFE_PN0P_", "asynchronous", "fast", 0.14)
                    + path("opened$_DFFE_PN1P_", "settle[0]$_DFF_PN0_", "osc", "fast", 0.09))
    text += section("finish report_checks -path_delay max",
                    path("fall_count[1]$_DFF_NN0_", "edges", "osc", "slow", 330.25)
                    + path("rise_count[0]$_DFF_PN0_", "code[1]$_DFFE_PN0P_", "osc", "slow", 12.50))
    text += section("finish max_slew_violation_count", "max slew violation count 2\n")
    text += section("finish max_fanout_violation_count", "max fanout violation count 1\n")
    text += section("finish max_cap_violation_count", "max cap violation count 0\n")
    text += section("finish setup_violation_count", "setup violation count 0\n")
    text += section("finish hold_violation_count", "hold violation count 0\n")
    text += section("finish report_power",
                    POWER.format(corner="slow", total="7.26e-06") + POWER.format(corner="fast", total="1.10e-05"))
    return text


if __name__ == "__main__":
    here = Path(__file__).parent
    (here / "finish.rpt").write_text(finish_report())
    (here / "route.log").write_text(ROUTE_LOG)
