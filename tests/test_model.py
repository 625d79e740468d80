import copy
import json
import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import yersub_model as model  # noqa: E402
from yersub_model import ParameterError, Stage  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_parameters_tt.json"
SCRIPT = ROOT / "model" / "yersub_model.py"


def case_tree():
    return json.loads(CASE.read_text())


def case_parameters(**changes):
    return replace(model.read_parameters(case_tree()), **changes)


def ideal(c_out=1e-6, dead_time=0.0, c_bottom=0.0):
    return Stage(1.2, 1e6, dead_time, 127e-12, c_out, c_bottom, (0.0, 0.0, 0.0, 0.0))


# converter, known answers

@pytest.mark.parametrize("dead_time", [0.0, 50e-9])
def test_ideal_stage_gives_half_the_input_at_zero_load(dead_time):
    assert model.converter(ideal(dead_time=dead_time), 0.0).vll == pytest.approx(0.6, abs=1e-9)


def test_resistive_stage_gives_half_the_input_at_zero_load():
    stage = Stage(1.2, 1e6, 40e-9, 127e-12, 215e-12, 0.0, (300.0, 250.0, 250.0, 150.0))
    assert model.converter(stage, 0.0).vll == pytest.approx(0.6, abs=1e-9)


def test_input_current_is_half_the_load():
    stage = Stage(1.2, 1e6, 40e-9, 127e-12, 215e-12, 0.0, (300.0, 250.0, 700.0, 150.0))
    assert model.converter(stage, 10e-6).input_current == pytest.approx(5e-6, rel=1e-9)


def test_slow_switching_limit():
    stage = ideal(c_out=1e-7)
    assert model.output_resistance(stage, 10e-6) == pytest.approx(1 / (8 * 127e-12 * 1e6), rel=0.01)
    assert model.ssl_resistance(stage) == pytest.approx(984.25, rel=1e-4)

    resistive = Stage(1.2, 1e6, 0.0, 127e-12, 1e-7, 0.0, (1.0, 1.0, 1.0, 1.0))
    assert model.output_resistance(resistive, 10e-6) == pytest.approx(984.25, rel=0.01)


@pytest.mark.parametrize("dead_time", [0.0, 50e-9])
def test_slow_switching_with_finite_output_array(dead_time):
    # Charge sharing at each phase's start, then a droop on the output and both flying arrays
    stage = ideal(c_out=215e-12, dead_time=dead_time)
    c_out, on_time, frequency = 2 * 215e-12, stage.on_time, 1e6
    expected = 1 / (8 * 127e-12 * frequency) - frequency * on_time**2 / (c_out + 2 * 127e-12) + frequency * dead_time**2 / c_out
    assert model.output_resistance(stage, 10e-6) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("connection, expected", [
    ("series", ((1.2 - 0.1 - 0.5) / 100 / 2e-12, ((1.2 - 0.1 - 0.5) / 100 - (0.1 - 0.55) / 300) / 1e-13, (0.1 - 0.55) / 300, 0.006)),
    ("parallel", (-(0.1 + 0.5 - 0.55) / 700 / 2e-12, -((0.1 + 0.5 - 0.55) / 700 + 0.1 / 900) / 1e-13, (0.1 + 0.5 - 0.55) / 700, 0.0)),
    ("open", (0.0, 0.0, 0.0, 0.0)),
])
def test_divider_equations(connection, expected):
    stage = Stage(1.2, 1e6, 0.0, 2e-12, 1e-12, 1e-13, (100.0, 300.0, 700.0, 900.0))
    assert model.divider_rates(stage, connection, 0.5, 0.1, 0.55) == pytest.approx(expected, rel=1e-12)


def test_resistive_stage_with_finite_output_array():
    stage = Stage(1.2, 1e6, 50e-9, 127e-12, 215e-12, 0.0, (1.0, 1.0, 1.0, 1.0))
    c_out, on_time, frequency = 2 * 215e-12, stage.on_time, 1e6
    expected = 1 / (8 * 127e-12 * frequency) - frequency * on_time**2 / (c_out + 2 * 127e-12) + frequency * 50e-9**2 / c_out
    assert model.output_resistance(stage, 10e-6) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("resistance", [0.0, 1.0])
def test_ripple_of_the_droop(resistance):
    # After each phase's charge sharing, V_LL falls on both flying arrays and the output arrays, then
    # on the output arrays alone during the dead time.
    stage = Stage(1.2, 1e6, 50e-9, 127e-12, 215e-12, 0.0, (resistance,) * 4)
    expected = 10e-6 * stage.on_time / (2 * 215e-12 + 2 * 127e-12) + 10e-6 * 50e-9 / (2 * 215e-12)
    assert model.converter(stage, 10e-6).ripple == pytest.approx(expected, rel=0.01)


def test_dead_time_follows_the_period():
    params = case_parameters()
    stage = model.stage_at(params, 12)
    assert stage.frequency == params.freq_by_code[12]
    assert stage.dead_time == pytest.approx(params.dead_time * params.freq_by_code[8] / params.freq_by_code[12])


def test_fast_switching_limit():
    stage = Stage(1.2, 1e6, 50e-9, 1e-6, 1e-6, 0.0, (300.0, 500.0, 700.0, 900.0))
    expected = 2400 / (8 * 1e6 * 450e-9)
    assert model.fsl_resistance(stage) == pytest.approx(expected, rel=1e-9)
    assert model.output_resistance(stage, 10e-6) == pytest.approx(expected, rel=0.005)


def test_bottom_plate_charge():
    stage = ideal(c_out=215e-12, c_bottom=0.9e-12)
    solution = model.converter(stage, 0.0)
    c_fly, c_bottom = 127e-12, 0.9e-12
    assert solution.vll == pytest.approx(1.2 * 2 * c_fly / (4 * c_fly + c_bottom), rel=1e-9)
    assert 1.2 * solution.input_current == pytest.approx(2 * 1e6 * c_fly * c_bottom * 1.44 / (4 * c_fly + c_bottom), rel=1e-6)


def test_phase_solution_against_time_steps():
    stage = Stage(1.2, 1e6, 40e-9, 127e-12, 215e-12, 0.9e-12, (300.0, 250.0, 250.0, 150.0))
    start = model.converter(stage, 10e-6).start
    exact = model.phase_matrix(stage, "a_series", stage.on_time, 10e-6) @ start

    state, steps = start.copy(), 4000
    step = stage.on_time / steps
    rates = lambda z: model.network_rates(z, stage, "a_series", 10e-6)  # noqa: E731
    for _ in range(steps):
        k1 = rates(state)
        k2 = rates(state + step / 2 * k1)
        k3 = rates(state + step / 2 * k2)
        k4 = rates(state + step * k3)
        state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    assert np.allclose(exact, state, rtol=1e-9, atol=1e-15)


def test_ripple_falls_with_capacitor_size():
    points = model.capacitor_sweep(case_parameters(), factors=(0.5, 1.0, 2.0))
    ripples = [point.ripple for _, point in points]
    assert ripples[0] > 1.6 * ripples[1] > 1.6 * 1.6 * ripples[2]


# efficiency

def test_efficiency_counts_every_loss():
    params = case_parameters(c_bottom=0.0, leak_vll=2e-9, dead_time=0.0, r_on=(100.0, 100.0, 100.0, 100.0))
    point = model.operating_point(params, 10e-6, code=9)
    frequency = params.freq_by_code[9]
    into_regulator = 10e-6 + params.regulator_i_vll
    p_in = (1.2 * (into_regulator + 2e-9) / 2
            + 1.2 * params.q_gate * frequency
            + params.clock_power * frequency / params.freq_by_code[8]
            + params.bias_power
            + 1.2 * params.regulator_i_vin
            + 1.2 * params.leak_vin)
    assert point.p_in == pytest.approx(p_in, rel=1e-9)
    assert point.efficiency == pytest.approx(point.vll * into_regulator / p_in, rel=1e-9)


def test_top_plate_loss():
    bare = model.operating_point(case_parameters(c_top=0.0), 10e-6, code=9)
    loaded = model.operating_point(case_parameters(c_top=0.2e-12), 10e-6, code=9)
    frequency = case_parameters().freq_by_code[9]
    expected = 2 * 0.2e-12 * (1.2 - loaded.vll) ** 2 * frequency
    assert loaded.p_top == pytest.approx(expected, rel=1e-9)
    assert loaded.p_in - bare.p_in == pytest.approx(expected, rel=1e-6)
    assert bare.p_top == 0.0


def test_power_tables_by_code_replace_scaling():
    params = case_parameters(clock_power_by_code=tuple(1e-7 * (code + 1) for code in range(16)),
                             bias_power_by_code=tuple(2e-8 * (code + 1) for code in range(16)))
    assert model.clock_power(params, 9) == pytest.approx(1e-6)
    assert model.bias_power(params, 3) == pytest.approx(8e-8)


def test_load_sweep():
    points = model.load_sweep(case_parameters())
    assert points[0].load == pytest.approx(0.3e-6) and points[-1].load == pytest.approx(30e-6)
    levels = [point.vll for point in points]
    assert all(high > low for high, low in zip(levels, levels[1:]))
    assert points[0].efficiency < points[6].efficiency


# convergence

@pytest.mark.parametrize("c_fly, c_out, cycles", [(3.0, 1.0, 4), (1.0, 3.0, 4), (1.0, 1.0, 1), (11.0, 9.0, 1), (127.0, 215.0, 2)])
def test_convergence_by_equation_one(c_fly, c_out, cycles):
    assert model.convergence_cycles(c_fly, c_out) == cycles


@pytest.mark.parametrize("c_out", [60e-12, 400e-12])
def test_charge_sharing_ratio_per_phase(c_out):
    stage = ideal(c_out=c_out)
    start = np.zeros(len(model.STATES))
    start[[model.VF_A, model.VLL, model.VF_B, model.VB_B, model.ONE]] = 0.5, 0.5, 0.7, 0.5, 1.0
    after = model.phase_matrix(stage, "a_series", stage.on_time, 0.0) @ start
    ratio = (c_out - 127e-12) / (c_out + 127e-12)
    assert after[model.VLL] - 0.6 == pytest.approx(ratio * (0.5 - 0.6), rel=1e-9)


def test_exact_convergence_is_a_few_cycles():
    stage = model.stage_at(case_parameters(), 8)
    assert 2 <= model.convergence_cycles_exact(stage) <= 6


# oscillator trim

def steps_table(at_eight, step):
    return tuple(at_eight + step * (code - 8) for code in range(16))


@pytest.mark.parametrize("at_eight, code", [(1.0e6, 8), (1.1e6, 6), (0.85e6, 11), (0.6e6, 15)])
def test_osc_search_code(at_eight, code):
    trim = model.osc_search(steps_table(at_eight, 0.05e6))
    assert (trim.code, trim.lowest, trim.highest, trim.done) == (code, code, code, True)


def test_osc_search_keeps_sixty_two_edges():
    keep = 62 / (2 * model.REFERENCE_PERIOD_S) * (1 - 1e-9)
    assert model.osc_search(steps_table(keep, 0.05e6)).code == 8
    clear = 63 / (2 * model.REFERENCE_PERIOD_S) * (1 + 1e-9)
    assert model.osc_search(steps_table(clear, 0.05e6)).code == 7


@pytest.mark.parametrize("edges, code", [(62.3, 8), (62.7, 7)])
def test_osc_search_window_phase(edges, code):
    trim = model.osc_search(steps_table(edges / (2 * model.REFERENCE_PERIOD_S), 0.05e6))
    assert (trim.code, trim.lowest, trim.highest) == (code, 7, 8)


def test_osc_search_stalls_on_a_slow_ring():
    trim = model.osc_search(steps_table(0.2e6, 0.01e6))
    assert not trim.done


# replica trim

def test_nearest_code_with_weights_in_both_orders():
    rising = {0: 8.45e-9, 1: 8.65e-9, 2: 8.85e-9, 4: 9.25e-9, 8: 10.05e-9}
    falling = {0: 8.45e-9, 1: 10.05e-9, 2: 9.25e-9, 4: 8.85e-9, 8: 8.65e-9}
    assert model.nearest_code(model.trim_table(rising)) == 8
    assert model.nearest_code(model.trim_table(falling)) == 1
    reordered = dict(reversed(list(rising.items())))
    assert model.nearest_code(model.trim_table(reordered)) == 8


def test_trim_table_adds_bits():
    table = model.trim_table({0: 1.0, 1: 1.5, 2: 3.0, 4: 5.0, 8: 9.0})
    assert table[0b1011] == pytest.approx(1.0 + 0.5 + 2.0 + 8.0)


def nominal_table(scale=1.0):
    return {code: scale * 20e-9 * (40 + code) / 94 for code in model.ONE_HOT_CODES}


def test_replica_trim_without_mismatch():
    params = case_parameters(replica_sigma=0.0, replica_by_code=nominal_table(), replica_by_temp=None)
    trim = model.replica_trim(params)
    assert trim.residual_worst == pytest.approx(0.0, abs=1e-12)
    assert trim.untrimmed_worst == pytest.approx(48 / 47 - 1, rel=1e-9)
    assert not trim.drift_included


def test_replica_code_held_over_temperature():
    tables = {0.0: nominal_table(), 27.0: nominal_table(), 70.0: nominal_table(1.05)}
    params = case_parameters(replica_sigma=0.0, replica_by_code=nominal_table(), replica_by_temp=tables)
    trim = model.replica_trim(params)
    assert trim.residual_worst == pytest.approx(0.05, rel=1e-9)
    assert (trim.lowest_code, trim.highest_code, trim.drift_included) == (7, 7, True)


def test_replica_mismatch_drift_with_temperature():
    # A corner at 0 C: the draws' sigma is given there, the code is chosen at 27 C, and a threshold
    # offset's share of ln(I) scales with 1/T.
    tables = {0.0: nominal_table(), 27.0: nominal_table()}
    params = case_parameters(temp_c=0.0, replica_sigma=0.05, replica_by_code=nominal_table(), replica_by_temp=tables)
    trim = model.replica_trim(params)

    cold, trim_temp = 273.15, 300.15
    offsets = np.random.default_rng(model.SEED).normal(0.0, 0.05 * cold / trim_temp, model.DRAWS)
    currents = model.trim_table(nominal_table())
    errors = []
    for offset in offsets:
        code = int(np.argmin(np.abs(currents * math.exp(offset) - 10e-9)))
        errors.append(abs(currents[code] * math.exp(offset) / 10e-9 - 1))
        errors.append(abs(currents[code] * math.exp(offset * trim_temp / cold) / 10e-9 - 1))
    assert trim.residual_worst == pytest.approx(max(errors), rel=1e-9)
    untrimmed = currents[8] * np.exp(offsets * trim_temp / cold) / 10e-9 - 1
    assert trim.untrimmed_worst == pytest.approx(np.max(np.abs(untrimmed)), rel=1e-9)


def test_replica_trim_residual_within_quantisation():
    params = case_parameters(replica_sigma=0.03, replica_by_code=nominal_table(), replica_by_temp=None)
    trim = model.replica_trim(params)
    assert trim.residual_worst <= 1 / 94 + 1e-9
    assert trim.untrimmed_worst > 3 * trim.residual_worst


# parameters

def without(tree, path):
    tree = copy.deepcopy(tree)
    node = tree
    keys = path.split(".")
    for key in keys[:-1]:
        node = node[key]
    del node[keys[-1]]
    return tree


def with_value(tree, path, value):
    tree = copy.deepcopy(tree)
    node = tree
    keys = path.split(".")
    for key in keys[:-1]:
        node = node[key]
    node[keys[-1]] = value
    return tree


@pytest.mark.parametrize("path", ["vin_v", "clock.freq_by_code_hz", "clock.dead_time_s", "bias.power_w",
                                  "powerstage.c_fly_f", "powerstage.r_on_ohm.s3", "regulator.replica_a_by_code.4",
                                  "regulator.replica_sigma_rel", "regulator.i_vll_overhead_a", "corner"])
def test_missing_parameter(path):
    with pytest.raises(ParameterError, match=f"^{path.replace('.', '[.]')}: missing"):
        model.read_parameters(without(case_tree(), path))


@pytest.mark.parametrize("path, value", [
    ("vin_v", "1.2"), ("vin_v", None), ("vin_v", True), ("powerstage.c_fly_f", -1e-12),
    ("powerstage.c_out_f", 0), ("clock.freq_by_code_hz", [1e6] * 15), ("powerstage.r_on_ohm", [1, 2, 3, 4]),
    ("regulator.replica_a_by_code", [1e-9] * 5), ("regulator.replica_draws", 2.5), ("powerstage.q_gate_c", "0.3p"),
    ("regulator.replica_a_by_code_by_temp_c", {"hot": {}}), ("regulator.noise_band_hz", [10.0]),
])
def test_garbled_parameter(path, value):
    with pytest.raises(ParameterError, match=f"^{path.split('.')[0]}"):
        model.read_parameters(with_value(case_tree(), path, value))


def test_partly_ideal_switches_are_refused():
    tree = with_value(case_tree(), "powerstage.r_on_ohm.s2", 0)
    with pytest.raises(ParameterError, match="r_on_ohm"):
        model.read_parameters(tree)


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def figures_of(output):
    rows = dict(line.split(" = ") for line in output.splitlines())
    return {name: float(value) for name, value in rows.items()}


def test_command_line_figures():
    result = run(CASE, "--iload", "10e-6")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert all(name.startswith("model_") for name in figures)
    assert 0.55 < figures["model_vll_v"] < 0.6
    assert 60 < figures["model_converter_pct"] < 90
    assert figures["model_osc_code"] == 8
    assert figures["model_vout_noise_estimate_uvrms"] == pytest.approx(120)


def test_command_line_without_noise(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(without(case_tree(), "regulator.noise_vrms")))
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert "noise" not in result.stdout
    assert "noise_vrms" in result.stderr


def test_command_line_missing_parameter(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(without(case_tree(), "powerstage.c_bottom_f")))
    result = run(path)
    assert result.returncode != 0 and result.stdout == ""
    assert "powerstage.c_bottom_f: missing" in result.stderr


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", "{\"corner\": \"tt\"}"])
def test_command_line_garbled_file(tmp_path, text):
    path = tmp_path / "parameters.json"
    path.write_text(text)
    result = run(path)
    assert result.returncode != 0 and result.stdout == ""
    assert "yersub_model:" in result.stderr


def test_command_line_no_file(tmp_path):
    result = run(tmp_path / "none.json")
    assert result.returncode != 0 and "cannot be read" in result.stderr
