import dataclasses
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import spicerun  # noqa: E402
import whole_bench  # noqa: E402
from waveform import MeasureError  # noqa: E402

STOP_LOG = ("doAnalyses: TRAN:  Timestep too small; time = 1.318e-04, timestep = 2.5e-20: trouble with node \"vin\"\n"
            "tran simulation(s) aborted\nError: no such vector edge_last\n")

# 250 pJ over 25 us is 10 uW in
STEADY_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vll_v               =  5.900000e-01 from=  2.250000e-04 to=  2.500000e-04
vout_v              =  3.800000e-01 from=  2.250000e-04 to=  2.500000e-04
vout_mvpp = 1.1
vll_mvpp = 6.2
input_uw = 10
converter_pct = 70
total_pct = 40
window_us = 25
input_pj = 250
converter_pj = 175
load_pj = 100
"""


def fake_ngspice(monkeypatch, outcomes):
    """ngspice replaced by one (log, exit code) a call; returns the caps in ns that were tried."""
    caps, outcomes = [], list(outcomes)

    def execute(deck_text, name, folder, minutes=40):
        caps.append(float(re.search(r"(?m)^\.param .*\bstep_cap=(\S+)n\b", deck_text)[1]))
        assert f".include {folder / 'header.spice'}" in deck_text
        (Path(folder) / f"{name}.log").write_text(outcomes[0][0])
        return outcomes.pop(0)

    monkeypatch.setattr(spicerun, "execute", execute)
    return caps


def steady_bench():
    return whole_bench.BENCHES["steady"]


def test_ladder_ends_at_first_cap(signoff, monkeypatch):
    caps = fake_ngspice(monkeypatch, [(STEADY_LOG, 0)])
    cap, stopped, printed = whole_bench.ladder("steady", steady_bench(), signoff)
    assert caps == [0.8]
    assert (cap, stopped) == (0.8, 0)
    assert printed["converter_pct"] == 70
    assert printed["vll_v"] == pytest.approx(0.59)


def test_ladder_reruns_a_stop_at_the_next_cap(signoff, monkeypatch):
    # the stopped attempt printed a figure of its own before it stopped, which must not be used
    caps = fake_ngspice(monkeypatch, [("input_uw = 99\n" + STOP_LOG, 1), (STEADY_LOG, 0)])
    cap, stopped, printed = whole_bench.ladder("steady", steady_bench(), signoff)
    assert caps == [0.8, 1.0]
    assert (cap, stopped) == (1.0, 1)
    assert printed["input_uw"] == 10
    assert (signoff / "steady_cap0.8ns.log").read_text().startswith("input_uw = 99")
    assert (signoff / "steady_cap1.0ns.log").read_text() == STEADY_LOG


def test_ladder_stopped_at_every_cap_fails(signoff, monkeypatch):
    caps = fake_ngspice(monkeypatch, [(STOP_LOG, 0)] * 3)
    with pytest.raises(MeasureError, match="every step cap"):
        whole_bench.ladder("steady", steady_bench(), signoff)
    assert caps == [0.8, 1.0, 1.2]


@pytest.mark.parametrize("log, code", [
    ("Error: unknown subckt: xdut yersub\n" + STEADY_LOG, 0),
    ("Error on line 12 :\n  rsupply supply_source vin\n", 1),
    (STEADY_LOG, 1),
])
def test_other_ngspice_failure_fails_without_a_rerun(signoff, monkeypatch, log, code):
    caps = fake_ngspice(monkeypatch, [(log, code), (STEADY_LOG, 0)])
    with pytest.raises(MeasureError):
        whole_bench.ladder("steady", steady_bench(), signoff)
    assert caps == [0.8]


def test_missing_figure_fails(signoff, monkeypatch):
    fake_ngspice(monkeypatch, [(STEADY_LOG.replace("converter_pj = 175\n", ""), 0)])
    with pytest.raises(MeasureError, match="converter_pj"):
        whole_bench.ladder("steady", steady_bench(), signoff)


def test_stopped_attempt_table_is_not_measured(signoff, monkeypatch):
    bench = whole_bench.Bench("benches/startup.sp", table="startup.txt")
    tables = ["partial", "whole"]

    def execute(deck_text, name, folder, minutes=40):
        (folder / "startup.txt").write_text(tables.pop(0))
        return (STOP_LOG, 0) if tables else ("", 0)

    monkeypatch.setattr(spicerun, "execute", execute)
    assert whole_bench.ladder("startup", bench, signoff)[:2] == (1.0, 1)
    assert (signoff / "startup.txt").read_text() == "whole"
    assert (signoff / "startup_cap0.8ns_startup.txt").read_text() == "partial"


def test_deck_sets_the_cap_once(signoff):
    text = whole_bench.attempt_deck("benches/osc_trim.sp", 1.2)
    assert re.findall(r"(?m)^\.param step_cap=(\S+)", text) == ["1.2n"]
    lines = text.splitlines()
    assert lines[0].startswith("Yersub oscillator trim")
    assert lines[1:4] == [f".include {signoff / 'header.spice'}", f".include {signoff / 'cells.spice'}",
                          ".include cells_of_the_kit.spice"]


def test_unknown_bench_fails(signoff):
    with pytest.raises(MeasureError):
        whole_bench.measure("nobench", signoff)


def test_one_cap_asked_for(monkeypatch):
    monkeypatch.setenv("SIGNOFF_STEP_CAP", "0.8")
    assert whole_bench.caps() == (0.8,)
    monkeypatch.setenv("SIGNOFF_STEP_CAP", "1.5n")
    assert whole_bench.caps() == (1.5,)
    for garbled in ("fast", "800", "0"):
        monkeypatch.setenv("SIGNOFF_STEP_CAP", garbled)
        with pytest.raises(MeasureError):
            whole_bench.caps()
    monkeypatch.delenv("SIGNOFF_STEP_CAP")
    assert whole_bench.caps() == whole_bench.LADDER_NS


def test_late_benches_start_at_their_own_cap(signoff, monkeypatch):
    bench = dataclasses.replace(whole_bench.BENCHES["quiescent"], ladder=whole_bench.LATE_LADDER_NS)
    caps = fake_ngspice(monkeypatch, [(STOP_LOG, 0), ("vout_v = 0.38\npower_uw = 2.4\nreplica_na = 10.5\n", 0)])
    cap, stopped, printed = whole_bench.ladder("quiescent", bench, signoff)
    assert caps == [1.0, 1.2]
    assert (cap, stopped) == (1.2, 1)
    assert printed["power_uw"] == 2.4
    assert whole_bench.BENCHES["startup"].ladder == whole_bench.BENCHES["osc_trim"].ladder == (1.0, 1.2, 0.8)
    assert whole_bench.BENCHES["steady"].ladder == whole_bench.BENCHES["quiescent"].ladder == (0.8, 1.0, 1.2)


def test_gated_draw_is_added_to_the_input():
    figures = whole_bench.printed_figures(STEADY_LOG)
    counted = whole_bench.count_gated("steady", figures, 2.5)
    # 250 pJ plus 2.5 uW over 25 us is 312.5 pJ in
    assert counted["input_uw"] == pytest.approx(12.5)
    assert counted["converter_pct"] == pytest.approx(56.0)
    assert counted["total_pct"] == pytest.approx(32.0)
    assert counted["logic_off_uw"] == 2.5 and counted["vll_v"] == pytest.approx(0.59)
    assert whole_bench.count_gated("steady", figures, 0.0)["converter_pct"] == pytest.approx(70.0)
    assert whole_bench.count_gated("quiescent", {"power_uw": 2.4, "replica_na": 10.4}, 0.1)["power_uw"] == pytest.approx(2.5)


def test_gated_draw_without_its_figures_or_garbled_fails():
    figures = whole_bench.printed_figures(STEADY_LOG)
    with pytest.raises(MeasureError, match="window_us"):
        whole_bench.count_gated("steady", {name: value for name, value in figures.items() if name != "window_us"}, 1.0)
    with pytest.raises(MeasureError, match="power_uw"):
        whole_bench.count_gated("quiescent", {"replica_na": 10.4}, 1.0)
    for bad in (-0.1, float("nan"), float("inf")):
        with pytest.raises(MeasureError):
            whole_bench.count_gated("steady", figures, bad)


STEP_LOG = """vout_light_v        =  2.800000e-01 from=  4.000000e-05 to=  5.000000e-05
vout_least          =  2.520000e-01 from=  5.000000e-05 to=  6.000000e-05
step_dip_mv = 28
"""


def test_step_bench_reads_level_and_dip(signoff, monkeypatch):
    caps = fake_ngspice(monkeypatch, [(STEP_LOG, 0)])
    cap, stopped, printed = whole_bench.ladder("step", whole_bench.BENCHES["step"], signoff)
    assert (cap, stopped) == (0.8, 0)
    assert printed["vout_light_v"] == pytest.approx(0.28)
    assert printed["step_dip_mv"] == 28


def test_step_bench_without_its_dip_fails(signoff, monkeypatch):
    fake_ngspice(monkeypatch, [(STEP_LOG.replace("step_dip_mv = 28\n", ""), 0)])
    with pytest.raises(MeasureError):
        whole_bench.ladder("step", whole_bench.BENCHES["step"], signoff)
