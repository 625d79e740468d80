import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import datasheet  # noqa: E402
import model_bench  # noqa: E402
import sweeps  # noqa: E402
from waveform import MeasureError  # noqa: E402


def write_values(folder, lines):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return folder


REPLICA_ROW = {"name": "replica_current", "max": 6}


def test_spread_over_corners_and_draws(tmp_path):
    lines = ["replica_current,tt sample 1,1.5,%,schematic", "replica_current,tt sample 2,0.5,%,schematic",
             "replica_current,ff_hot sample 1,5.5,%,schematic", "replica_current,ss_cold sample 1,0.2,%,schematic"]
    values = datasheet.read_values(write_values(tmp_path / "a", lines))
    assert datasheet.spread(values["replica_current"], REPLICA_ROW) == (0.2, 1.5, 5.5)
    # the same figures in the other order give the same spread
    values = datasheet.read_values(write_values(tmp_path / "b", lines[::-1]))
    assert datasheet.spread(values["replica_current"], REPLICA_ROW) == (0.2, 1.5, 5.5)


def test_tt_figure_is_the_draw_nearest_the_limit():
    assert datasheet.tt_figure({"name": "clearance", "min": 15}, [40.0, 22.0, 31.0]) == 22.0
    assert datasheet.tt_figure({"name": "clearance", "min": 15}, [22.0, 40.0]) == 22.0
    both = {"name": "release_replica", "min": 7.5, "max": 12.5}
    assert datasheet.tt_figure(both, [9.8, 12.1, 8.0]) == 12.1
    assert datasheet.tt_figure(both, [8.0, 12.1, 9.8]) == 12.1
    assert datasheet.tt_figure(both, [7.7, 12.1]) == 7.7
    assert datasheet.tt_figure(both, [4.2]) == 4.2
    with pytest.raises(datasheet.DatasheetError):
        datasheet.tt_figure({"name": "unlimited"}, [1.0, 2.0])


def test_spread_without_typical():
    assert datasheet.spread({"ss_cold": [38.1], "ff_hot": [24.6]}, {"name": "startup", "max": 300}) == (24.6, None, 38.1)
    assert datasheet.spread({}, {"name": "startup", "max": 300}) == (None, None, None)


def test_bias_and_regulator_rows_are_labelled_so():
    row = {"name": "phase_margin", "figure": "loop.pm_deg", "min": 45, "unit": "deg"}
    line = datasheet.electrical_table([row], {"phase_margin": {"tt": [62.0]}}, {"phase_margin": {"status": "pass"}}).splitlines()[-1]
    assert "bias and regulator" in line and "clock" not in line and "extracted" not in line


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write_values(tmp_path / "a", ["startup,tt,fast,us,schematic"]))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "nothing")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write_values(tmp_path / "b", []))


def test_electrical_table_names_missing_corners():
    row = {"name": "startup", "max": 300, "unit": "us", "about": "V_OUT within 5% of final"}
    table = datasheet.electrical_table([row], {"startup": {"ss_cold": [38.1], "ff_hot": [24.6]}},
                                       {"startup": {"status": "error", "pending": "stopped"}})
    line = table.splitlines()[-1]
    assert "| 24.6 |  | 38.1 |" in line
    assert "figures at ss_cold, ff_hot only" in line


def test_figures_of_a_stopped_row_from_the_post_script(tmp_path):
    row = {"name": "startup", "figure": "startup.settle_us", "max": 300, "unit": "us"}
    for corner, text in (("tt", "settle_us = 34.6\nclearance_mv = 196.8\n"), ("ss_cold", "settle_us = 63.3\n")):
        (tmp_path / "spec" / "startup" / corner).mkdir(parents=True)
        (tmp_path / "spec" / "startup" / corner / "post.log").write_text(text)
    values = {}
    printed = datasheet.printed_values(tmp_path, [row], values, {"startup": {"status": "error"}})
    assert values == {"startup": {"tt": [34.6], "ss_cold": [63.3]}}
    assert printed == {"startup": ["tt", "ss_cold"]}
    line = datasheet.electrical_table([row], values, {"startup": {"status": "error"}}, printed).splitlines()[-1]
    assert "| 34.6 | 34.6 | 63.3 |" in line
    assert "tt and ss_cold read from the bench's own output" in line
    # a row that signoff judged keeps its own figures only
    kept = {}
    assert datasheet.printed_values(tmp_path, [row], kept, {"startup": {"status": "pass"}}) == {}
    assert kept == {}
    (tmp_path / "spec" / "startup" / "tt" / "post.log").write_text("settle_us = fast\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.printed_values(tmp_path, [row], {}, {"startup": {"status": "error"}})


def test_figures_of_a_stopped_row_from_a_command_bench(tmp_path):
    row = {"name": "startup", "figure": "startup.settle_us", "max": 300, "unit": "us"}
    folder = tmp_path / "spec" / "startup" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("note: the attempt at a 1 ns step cap stopped at 45.000 us\n"
                                        "settle_us = 34.6\nstep_cap_ns = 1.2\nstopped_attempts = 1\n")
    values = {}
    assert datasheet.printed_values(tmp_path, [row], values, {"startup": {"status": "error"}}) == {"startup": ["tt"]}
    assert values == {"startup": {"tt": [34.6]}}


def test_model_comparison():
    result = model_bench.comparison(73.1, 72.5)
    assert result["efficiency_error_pts"] == pytest.approx(0.6)
    # the error is a distance, whichever side the model lies on
    assert model_bench.comparison(70.0, 72.5)["efficiency_error_pts"] == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        model_bench.comparison(0.731, 72.5)
    with pytest.raises(MeasureError):
        model_bench.comparison(73.1, float("nan"))


def test_sweep_figures_from_a_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("note: a note\nconverter_pct = 72.5\nvll_mvpp = 6.1e+00\nmeas from=1 to=2\n")
    assert sweeps.figures_of(log) == {"converter_pct": 72.5, "vll_mvpp": 6.1}
    with pytest.raises(sweeps.SweepError):
        sweeps.figures_of(tmp_path / "missing.log")
    with pytest.raises(sweeps.SweepError):
        sweeps.run_figures(tmp_path / "empty")


def test_transistor_points_from_a_run(tmp_path):
    (tmp_path / "run/spec/steady/tt").mkdir(parents=True)
    (tmp_path / "run/spec/startup/tt").mkdir(parents=True)
    (tmp_path / "run/spec/steady/tt/run.log").write_text("converter_pct = 72.5\nvll_mvpp = 6\n")
    (tmp_path / "run/spec/startup/tt/post.log").write_text("settle_us = 30\n")
    with pytest.raises(sweeps.SweepError):
        sweeps.transistor_points(tmp_path / "run", {})
    (tmp_path / "run/spec/startup/tt/post.log").write_text("converter_20u_pct = 78.1\n")
    temperatures = {}
    for corner in sweeps.CORNERS:
        for temp in sweeps.TEMPERATURES:
            folder = tmp_path / "temp" / corner / f"{corner}_temp_{float(temp)}"
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(f"vout_light_v = {0.4 - temp / 1000}\nreplica_light_na = 10\n"
                                                "replica_heavy_na = 9.9\ntrim_code = 7\n")
        temperatures[corner] = tmp_path / "temp" / corner
    efficiency, temperature = sweeps.transistor_points(tmp_path / "run", temperatures)
    assert efficiency["iload_a"] == [10e-6, 20e-6] and efficiency["converter_pct"] == [72.5, 78.1]
    # the whole-circuit command benches print their figures into command.log
    (tmp_path / "run/spec/steady/tt/command.log").write_text("converter_pct = 70.5\nvll_mvpp = 6\n")
    (tmp_path / "run/spec/startup/tt/command.log").write_text("converter_20u_pct = 77.9\n")
    efficiency, _ = sweeps.transistor_points(tmp_path / "run", temperatures)
    assert efficiency["converter_pct"] == [70.5, 77.9]
    # the temperatures stay in order, 0 C first
    assert temperature["tt"]["vout_v"] == pytest.approx([0.4, 0.373, 0.33])


def write_printed(folder, runs):
    for run, text in runs.items():
        (folder / "spec" / "replica" / run).mkdir(parents=True, exist_ok=True)
        (folder / "spec" / "replica" / run / "command.log").write_text(text)
    return folder


def test_unjudged_figure_from_each_draw(tmp_path):
    runs = {"tt_sample_1": "release_overshoot_mv = 79.5\n", "tt_sample_2": "x = 1\nrelease_overshoot_mv = 81.25\n",
            "ff_hot_sample_1": "release_overshoot_mv = 92.3\n"}
    found = datasheet.bench_printed(write_printed(tmp_path, runs), "replica.release_overshoot_mv")
    assert found == {"tt": [79.5, 81.25], "ff_hot": [92.3]}
    row = datasheet.UNJUDGED["step_overshoot"]
    line = datasheet.electrical_table([row], {row["name"]: found}, {}).splitlines()[-1]
    assert "| 79.5 | 81.25 | 92.3 | mV | none |" in line and "no row judges it" in line


def test_unjudged_figure_missing_twice_or_garbled_fails(tmp_path):
    for number, text in enumerate(["", "release_overshoot_mv = 1\nrelease_overshoot_mv = 2\n", "release_overshoot_mv = high\n"]):
        folder = write_printed(tmp_path / str(number), {"tt_sample_1": text})
        with pytest.raises(datasheet.DatasheetError):
            datasheet.bench_printed(folder, "replica.release_overshoot_mv")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.bench_printed(tmp_path / "nothing", "replica.release_overshoot_mv")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.bench_printed(write_printed(tmp_path / "odd", {"nokit_sample_1": "release_overshoot_mv = 1\n"}),
                                "replica.release_overshoot_mv")
