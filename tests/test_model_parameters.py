import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_parameters as mp  # noqa: E402
from waveform import MeasureError  # noqa: E402

HEADER = """.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerHBT.lib hbt_wcs
.lib /kit/models/cornerDIO.lib dio_ss
.option seed=1 reltol=1e-3
.temp 0
.param vdd=1.1
"""


def waveforms(time, frequency, vdd, dead):
    """osc and non-overlapping phases for a frequency that may change with time."""
    phase = np.concatenate(([0.0], np.cumsum(frequency[1:] * np.diff(time)))) % 1.0
    half = dead * frequency / 2
    return {
        "v(osc)": vdd * (phase < 0.5),
        "v(phi1)": vdd * ((phase > half) & (phase < 0.5 - half)),
        "v(phi2)": vdd * ((phase > 0.5 + half) & (phase < 1 - half)),
    }


def clock_table(frequency=1e6, vdd=1.2, dead=40e-9, clock_w=0.5e-6, bias_w=0.2e-6, charge=0.3e-12, step=2e-9):
    time = np.arange(0, mp.SETTLE + mp.WINDOW + step, step)
    table = {"time": time, **waveforms(time, np.full_like(time, frequency), vdd, dead)}
    table |= {
        "v(vin)": np.full_like(time, vdd), "v(vll)": np.full_like(time, vdd / 2),
        "v(clock_energy)": clock_w * time, "v(bias_energy)": bias_w * time,
        "v(power_charge)": charge * frequency * time, "v(vll_charge)": -0.1 * charge * frequency * time,
    }
    return table


def sweep_table(frequencies, vdd=1.2, step=2e-9):
    """osc following the code bus of the sweep, with a slow start after every code change."""
    time = np.arange(0, mp.SWEEP + 16 * mp.CODE_WINDOW + step, step)
    frequency = np.full_like(time, frequencies[8])
    for code in range(16):
        start = mp.SWEEP + code * mp.CODE_WINDOW
        inside = (time >= start) & (time < start + mp.CODE_WINDOW)
        frequency[inside] = frequencies[code] * np.where(time[inside] < start + 0.5e-6, 0.7, 1.0)
    return {"time": time, **waveforms(time, frequency, vdd, 40e-9)}


def test_clock_figures_at_code_1000():
    result = mp.clock_figures(clock_table(), 1.2)
    assert result["freq_hz"] == pytest.approx(1e6, rel=0.005)
    assert result["dead_time_s"] == pytest.approx(40e-9, abs=3e-9)
    assert result["clock_power_w"] == pytest.approx(0.5e-6, rel=1e-6)
    assert result["bias_power_w"] == pytest.approx(0.2e-6, rel=1e-6)
    assert result["power_charge_c"] == pytest.approx(0.3e-12, rel=1e-3)
    assert result["vll_charge_c"] == pytest.approx(-0.03e-12, rel=1e-3)
    assert result["vll_v"] == pytest.approx(0.6)


def test_clock_run_that_ends_early_or_stops_fails():
    table = clock_table()
    short = {name: values[: len(values) // 2] for name, values in table.items()}
    with pytest.raises(MeasureError):
        mp.clock_figures(short, 1.2)
    stopped = dict(table)
    stopped["v(osc)"] = np.where(table["time"] > mp.SETTLE + 1e-6, 0.0, table["v(osc)"])
    with pytest.raises(MeasureError):
        mp.clock_figures(stopped, 1.2)


def test_late_start_fails():
    table = clock_table()
    late = dict(table)
    late["v(osc)"] = np.where(table["time"] < mp.SETTLE - 2e-6, 0.0, table["v(osc)"])
    with pytest.raises(MeasureError):
        mp.clock_figures(late, 1.2)
    sweep = sweep_table([1e6] * 16)
    late = dict(sweep)
    late["v(osc)"] = np.where(sweep["time"] < mp.SWEEP - 1e-6, 0.0, sweep["v(osc)"])
    with pytest.raises(MeasureError):
        mp.code_frequencies(late, 1.2, 1e6)
    early = dict(sweep)
    early["v(osc)"] = np.where(sweep["time"] < mp.SWEEP - 8e-6, 0.0, sweep["v(osc)"])
    assert mp.code_frequencies(early, 1.2, 1e6) == pytest.approx([1e6] * 16, rel=0.005)


def test_code_frequencies_follow_the_code_bus():
    frequencies = [0.55e6 + 0.05e6 * code for code in range(16)]
    result = mp.code_frequencies(sweep_table(frequencies), 1.2, frequencies[8])
    assert result == pytest.approx(frequencies, rel=0.005)
    falling = frequencies[::-1]
    assert mp.code_frequencies(sweep_table(falling), 1.2, falling[8]) == pytest.approx(falling, rel=0.005)


def test_code_sweep_that_disagrees_stops_or_ends_early_fails():
    frequencies = [1e6] * 16
    with pytest.raises(MeasureError):
        mp.code_frequencies(sweep_table(frequencies), 1.2, 1.05e6)
    table = sweep_table(frequencies)
    stopped = dict(table)
    stopped["v(osc)"] = np.where(table["time"] > mp.SWEEP + 3.2 * mp.CODE_WINDOW, 0.0, table["v(osc)"])
    with pytest.raises(MeasureError):
        mp.code_frequencies(stopped, 1.2, 1e6)
    short = {name: values[: len(values) * 3 // 4] for name, values in table.items()}
    with pytest.raises(MeasureError):
        mp.code_frequencies(short, 1.2, 1e6)


def test_gate_charge_from_the_charge_balance():
    # 0.64 pC from vin and 0.82 pC from V_LL, less 2 x 0.87 pF x 0.6 V of bottom plates and 1 nA for 1 us
    assert mp.gate_charge(0.64e-12, 0.82e-12, 0.87e-12, 0.6, 1e-9, 1e-6) == pytest.approx(0.415e-12)
    assert mp.gate_charge(0.64e-12, 0.82e-12, 0.87e-12, 0.6, 0.0, 1e-6) == pytest.approx(0.416e-12)
    with pytest.raises(MeasureError):
        mp.gate_charge(0.64e-12, -0.82e-12, 0.87e-12, 0.6, 0.0, 1e-6)


def test_mismatch_header():
    text = mp.mismatch_header(HEADER, 7)
    assert "cornerMOSlv.lib mos_ss_mismatch" in text
    assert "cornerMOShv.lib mos_ss_mismatch" in text
    assert "cornerRES.lib res_wcs_mismatch" in text
    assert "cornerCAP.lib cap_wcs_mismatch" in text
    assert "cornerDIO.lib dio_ss\n" in text
    assert ".option seed=7 reltol=1e-3" in text
    assert ".option seed=1" not in text
    assert mp.mismatch_header(text, 7) == text


def test_mismatch_header_without_models_or_seed_fails():
    with pytest.raises(MeasureError):
        mp.mismatch_header(HEADER.replace("cornerMOSlv.lib mos_ss", "nokit.lib mos_ss"), 2)
    with pytest.raises(MeasureError):
        mp.mismatch_header(HEADER.replace(".option seed=1 ", ".option "), 2)


def test_relative_sigma():
    assert mp.relative_sigma([9e-9, 10e-9, 11e-9]) == pytest.approx(0.1)
    assert mp.relative_sigma([11e-9, 10e-9, 9e-9]) == pytest.approx(0.1)
    for values in ([10e-9] * 5, [10e-9, 11e-9], [10e-9, float("nan"), 9e-9], [10e-9, -1e-9, 9e-9]):
        with pytest.raises(MeasureError):
            mp.relative_sigma(values)


def test_noise_rms_of_a_flat_density():
    frequency = np.logspace(0, 7, 701)
    density = np.full_like(frequency, 1e-6)
    assert mp.noise_rms(frequency, density, (10.0, 1e6)) == pytest.approx(1e-6 * math.sqrt(1e6 - 10), rel=1e-3)
    with pytest.raises(MeasureError):
        mp.noise_rms(frequency, density, (0.1, 1e6))
    with pytest.raises(MeasureError):
        mp.noise_rms(frequency[::-1], density, (10.0, 1e6))


def test_figures_named():
    log = "r_s1 = 250.2\nr_s2 = 2.9E+02\nnote: something\n"
    assert mp.figures_named(log, ["r_s1", "r_s2"]) == {"r_s1": 250.2, "r_s2": 290.0}
    with pytest.raises(MeasureError):
        mp.figures_named(log, ["r_s1", "r_s3"])
    with pytest.raises(MeasureError):
        mp.figures_named(log + "Error: no such plot named noise2\n", ["r_s1"])


def test_positive_bounds():
    assert mp.positive("c", 1e-10, 1e-12, 1e-9) == 1e-10
    for value in (-1e-10, 0.0, 2e-9, float("nan")):
        with pytest.raises(MeasureError):
            mp.positive("c", value, 0.0, 1e-9)


def test_net_names():
    extracted = ".subckt yersub_powerstage vin gnd vll phi1 phi2\nX0 xb_top xb_bottom cap_cmim\nX1 xa_top xa_bottom cap_cmim\n.ends\n"
    schematic = (".subckt yersub_powerstage vin gnd vll phi1 phi2\nXA vin gnd vll phi1 phi2 yersub_powerstage_divider\n"
                 "XB vin gnd vll phi2 phi1 yersub_powerstage_divider\n.ends yersub_powerstage\n")
    assert mp.net_names(extracted) == "extracted"
    assert mp.net_names(schematic) == "schematic"
    with pytest.raises(MeasureError):
        mp.net_names(".subckt yersub_bias vin gnd\n.ends\n")
    with pytest.raises(MeasureError):
        mp.net_names(".subckt yersub_powerstage vin gnd vll phi1 phi2\nX0 top bottom cap_cmim\n.ends\n")


TRIM_HEADER = HEADER + ".param vtrim=1.2\n.param ttrim=27\n"


def test_trim_header_moves_temperature_and_supply_only():
    text, ttrim, vtrim = mp.trim_header(TRIM_HEADER)
    assert (ttrim, vtrim) == (27.0, 1.2)
    assert ".temp 27\n" in text and ".temp 0" not in text
    assert ".param vdd=1.2\n" in text and "vdd=1.1" not in text
    assert "cornerMOSlv.lib mos_ss" in text and "res_wcs" in text


def test_trim_header_without_conditions_fails():
    with pytest.raises(MeasureError, match="ttrim"):
        mp.trim_header(HEADER + ".param vtrim=1.2\n")
    with pytest.raises(MeasureError, match="vtrim"):
        mp.trim_header(TRIM_HEADER.replace(".param vtrim=1.2\n", ".param vtrim=1.2\n.param vtrim=1.3\n"))
    with pytest.raises(MeasureError, match="temperature"):
        mp.trim_header(TRIM_HEADER.replace(".temp 0\n", ""))
