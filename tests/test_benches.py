import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import loop_bench  # noqa: E402
import post_osc_trim  # noqa: E402
import post_startup  # noqa: E402
import replica_bench  # noqa: E402
import spicerun  # noqa: E402
import waveform  # noqa: E402
from waveform import MeasureError  # noqa: E402


def startup_table(vout, vll=None, stop=250e-6):
    time = np.linspace(0, stop, 25001)
    vout = np.array(vout(time), float)
    vll = np.full_like(time, 0.58) if vll is None else vll(time)
    # osc at 0.97 MHz; 10 pJ taken from vin at the middle of each period and 7 uW into the regulator, so a
    # window of whole periods reads exactly 70 %
    period = 1 / 0.97e6
    osc = np.where((time % period) < period / 2, 1.2, 0.0)
    steps = np.floor(time / period + 0.5)
    return {"time": time, "v(vll)": vll, "v(vout)": vout, "v(osc)": osc,
            "v(input_energy)": 10e-12 * steps, "v(converter_energy)": 7e-12 * time / period}


def test_startup_figures():
    def rise(time):
        return 0.4 * (1 - np.exp(-np.clip(time - 20e-6, 0, None) / 30e-6))

    result = post_startup.figures(startup_table(rise))
    assert result["converter_20u_pct"] == pytest.approx(70, rel=1e-3)
    assert result["settle_us"] == pytest.approx(20 + 30 * math.log(20), rel=0.01)
    assert result["clearance_mv"] == pytest.approx(180, abs=0.5)
    assert result["final_vout_v"] == pytest.approx(0.4, abs=1e-3)
    result = post_startup.figures(startup_table(rise, vll=lambda time: rise(time) - 0.01))
    assert result["clearance_mv"] == pytest.approx(-10, abs=0.1)


def test_startup_clearance_is_read_at_the_end():
    # V_LL below V_OUT early in the start-up is no loss of clearance, and late in the run it is
    def rise(time):
        return 0.4 * (1 - np.exp(-np.clip(time - 20e-6, 0, None) / 30e-6))

    early = post_startup.figures(startup_table(rise, vll=lambda time: np.where(time < 100e-6, 0.0, 0.58)))
    assert early["clearance_mv"] == pytest.approx(180, abs=0.5)
    late = post_startup.figures(startup_table(rise, vll=lambda time: np.where(time > 240e-6, 0.39, 0.58)))
    assert late["clearance_mv"] == pytest.approx(-10, abs=0.5)


def test_startup_that_never_settles_fails():
    def wobble(time):
        return 0.4 + 0.1 * np.sin(2 * math.pi * time / 30e-6)

    with pytest.raises(MeasureError):
        post_startup.figures(startup_table(wobble, vll=lambda time: wobble(time) + 0.2))


def test_startup_efficiency_over_whole_periods():
    def flat(time):
        return np.full_like(time, 0.4)

    table = startup_table(flat)
    assert post_startup.figures(table)["converter_20u_pct"] == pytest.approx(70, rel=2e-3)
    # an efficiency read over the bare 25 us window would count 24 or 25 steps, a 2 % error
    inside = table["time"] >= table["time"][-1] - 25e-6
    taken, given = table["v(input_energy)"][inside], table["v(converter_energy)"][inside]
    assert (given[-1] - given[0]) / (taken[-1] - taken[0]) != pytest.approx(0.70, rel=5e-3)
    table["v(osc)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        post_startup.figures(table)


def test_startup_run_that_ends_before_the_search_fails():
    table = startup_table(lambda time: np.full_like(time, 0.4), stop=150e-6)
    with pytest.raises(MeasureError):
        post_startup.figures(table)
    table = startup_table(lambda time: np.full_like(time, 0.4))
    del table["v(vll)"]
    with pytest.raises(KeyError):
        post_startup.figures(table)


def clock_table(frequency=1e6, done_at=150e-6, vdd=1.2):
    time = np.arange(0, 200e-6, 0.5e-9)
    phase = (time * frequency) % 1.0 / frequency
    period = 1 / frequency
    ramp = 2e-9

    def pulse(start, width, edge=ramp):
        return vdd * (np.clip((phase - start) / edge, 0, 1) - np.clip((phase - start - width) / edge, 0, 1))

    table = {
        "time": time,
        "v(phi1)": pulse(0, 0.45 * period),
        "v(phi2)": pulse(0.5 * period, 0.45 * period),
        "v(osc)": pulse(0, 0.5 * period, 1e-9),
        "v(done)": vdd * (time > done_at),
        "v(clock_energy)": 0.6e-6 * time,
        "v(bias_energy)": 0.2e-6 * time,
    }
    for bit in range(4):
        table[f"v(osc_trim_{bit})"] = np.full_like(time, vdd * (bit in (0, 3)))
    return table


def test_osc_trim_figures():
    result = post_osc_trim.figures(clock_table(), 1.2)
    assert result["freq_mhz"] == pytest.approx(1.0, rel=1e-3)
    assert result["edge_ns"] == pytest.approx(1.6, rel=0.05)
    assert result["dead_ns"] == pytest.approx(50, abs=2)
    assert result["clock_uw"] == pytest.approx(0.6, rel=1e-3)
    assert result["bias_uw"] == pytest.approx(0.2, rel=1e-3)
    assert result["code"] == 9
    assert result["done_us"] == pytest.approx(150, abs=0.01)
    result = post_osc_trim.figures(clock_table(frequency=0.5e6), 1.2)
    assert result["freq_mhz"] == pytest.approx(0.5, rel=1e-3)


def test_osc_trim_without_done_fails():
    with pytest.raises(MeasureError):
        post_osc_trim.figures(clock_table(done_at=1.0), 1.2)
    with pytest.raises(MeasureError):
        post_osc_trim.figures(clock_table(done_at=195e-6), 1.2)


def replica_table(light, heavy, dip=0.030, vll=0.58, released=9.7e-9, rise=0.0, fall=0.0, rise_first=True):
    """1 uA, 20 uA from STEP_AT, zero from RELEASE_AT; after the release V_OUT rises by rise and dips by fall,
    in either order, and settles at 0.381 V."""
    time = np.linspace(0, replica_bench.STOP, 30001)
    step, release = replica_bench.STEP_AT, replica_bench.RELEASE_AT
    replica = np.where(time < step, light, np.where(time < release, heavy, released))
    vout = np.where(time < step, 0.38, np.where(time < release, 0.375, 0.381))
    vout[(time > step) & (time < step + 5e-6)] = 0.38 - dip
    first = (time > release + 1e-6) & (time < release + 4e-6)
    second = (time > release + 6e-6) & (time < release + 9e-6)
    vout[first if rise_first else second] = 0.381 + rise
    vout[second if rise_first else first] = 0.381 - fall
    return {"time": time, "v(vout)": vout, "v(vll)": np.full_like(time, vll), "i(vreplica)": replica}


def replica_log(first, second=None, best=None, reading=1.032e-8):
    lines = [f"trim_read 0 8 {reading:.5E}", f"trim_read 1 {first[0]} {first[1]:.5E}"]
    if second:
        lines.append(f"trim_read 2 {second[0]} {second[1]:.5E}")
    lines.append(f"trim_best {best}")
    return "\n".join(lines) + "\n"


def test_trim_law_predicts_the_code():
    # 48 fingers at code 1000; 10.32 nA there asks for 48/1.032 = 46.5 fingers, rounded to 47 (code 7)
    assert replica_bench.predicted_code(10.32e-9) == 7
    assert replica_bench.predicted_code(10e-9 * 48 / 44) == 4
    assert replica_bench.predicted_code(10e-9 * 48 / 52) == 12
    assert replica_bench.predicted_code(5e-9) == 15
    assert replica_bench.predicted_code(20e-9) == 0
    with pytest.raises(MeasureError):
        replica_bench.predicted_code(0.0)


def test_trim_search_keeps_the_nearer_code():
    readings, best = replica_bench.trim_search(replica_log((7, 10.15e-9), (6, 9.93e-9), best=6))
    assert best == 6 and readings[0] == (8, 1.032e-8)
    readings, best = replica_bench.trim_search(replica_log((7, 10.05e-9), (6, 9.80e-9), best=7))
    assert best == 7
    # below 10 nA the neighbour is the code above
    _, best = replica_bench.trim_search(replica_log((7, 9.90e-9), (8, 10.05e-9), best=8, reading=1.032e-8))
    assert best == 8


def test_trim_search_without_a_neighbour_at_the_end_of_the_range():
    _, best = replica_bench.trim_search(replica_log((15, 9.5e-9), best=15, reading=5e-9))
    assert best == 15


def test_trim_search_that_breaks_its_rules_fails():
    cases = [
        replica_log((7, 10.15e-9), (6, 9.93e-9), best=7),          # kept the farther code
        replica_log((6, 10.15e-9), (5, 9.93e-9), best=5),          # not the trim law's code
        replica_log((7, 10.15e-9), (8, 10.3e-9), best=7),          # neighbour on the wrong side
        replica_log((7, 10.15e-9), best=7),                         # neighbour never read
        replica_log((7, 10.15e-9), (6, 9.93e-9), best=6).replace("trim_best 6\n", ""),
        replica_log((7, 10.15e-9), (6, 9.93e-9), best=6).replace("trim_read 0", "trim_read 3"),
    ]
    for log in cases:
        with pytest.raises(MeasureError):
            replica_bench.trim_search(log)


def test_replica_error_takes_the_worse_load_in_both_orders():
    readings = [(8, 9.6e-9), (10, 10.0e-9), (11, 10.2e-9)]
    result = replica_bench.figures(readings, 10, replica_table(10.3e-9, 9.5e-9))
    assert result["error_pct"] == pytest.approx(5.0, rel=1e-3)
    result = replica_bench.figures(readings, 10, replica_table(9.5e-9, 10.3e-9))
    assert result["error_pct"] == pytest.approx(5.0, rel=1e-3)
    assert result["untrimmed_error_pct"] == pytest.approx(4.0, rel=1e-3)
    assert result["replica_light_na"] == pytest.approx(9.5, rel=1e-3)
    assert result["replica_heavy_na"] == pytest.approx(10.3, rel=1e-3)
    assert result["trim_code"] == 10


def test_replica_dip_and_clearance():
    result = replica_bench.figures([(8, 1e-8), (8, 1e-8)], 8, replica_table(1e-8, 1e-8, dip=0.030, vll=0.40))
    assert result["step_dip_mv"] == pytest.approx(30, abs=0.1)
    assert result["clearance_mv"] == pytest.approx(25, abs=0.1)
    # V_OUT at 1 uA is the level before the step, not the dip or the level at 20 uA
    assert result["vout_light_v"] == pytest.approx(0.38, abs=1e-4)
    result = replica_bench.figures([(8, 1e-8), (8, 1e-8)], 8, replica_table(1e-8, 1e-8, dip=0.060, vll=0.37))
    assert result["step_dip_mv"] == pytest.approx(60, abs=0.1)
    assert result["clearance_mv"] == pytest.approx(-5, abs=0.1)


def step_table(dip, overshoot, overshoot_first=False):
    """V_OUT at 0.38 V before the step and 0.375 V settled after it, with a dip and an overshoot in either order."""
    table = replica_table(1e-8, 1e-8, dip=0.0)
    time, vout = table["time"], table["v(vout)"]
    first = (time > replica_bench.STEP_AT + 1e-6) & (time < replica_bench.STEP_AT + 3e-6)
    second = (time > replica_bench.STEP_AT + 5e-6) & (time < replica_bench.STEP_AT + 8e-6)
    vout[second if overshoot_first else first] = 0.38 - dip
    vout[first if overshoot_first else second] = 0.375 + overshoot
    return table


def test_replica_overshoot_from_the_settled_level():
    # 25 mV above the 20 uA level is 20 mV above the level before the step
    result = replica_bench.figures([(8, 1e-8), (8, 1e-8)], 8, step_table(dip=0.030, overshoot=0.025))
    assert result["step_overshoot_mv"] == pytest.approx(25, abs=0.1)
    assert result["step_dip_mv"] == pytest.approx(30, abs=0.1)
    # a dip alone, and the level before the step, are no overshoot
    result = replica_bench.figures([(8, 1e-8), (8, 1e-8)], 8, replica_table(1e-8, 1e-8, dip=0.030))
    assert result["step_overshoot_mv"] == pytest.approx(0, abs=0.1)


def test_replica_dip_and_overshoot_in_both_orders():
    for overshoot_first in (False, True):
        table = step_table(dip=0.035, overshoot=0.060, overshoot_first=overshoot_first)
        result = replica_bench.figures([(8, 1e-8), (8, 1e-8)], 8, table)
        assert result["step_overshoot_mv"] == pytest.approx(60, abs=0.1)
        assert result["step_dip_mv"] == pytest.approx(35, abs=0.1)


def test_replica_overshoot_without_vout_fails():
    table = step_table(dip=0.030, overshoot=0.025)
    del table["v(vout)"]
    with pytest.raises(MeasureError):
        replica_bench.figures([(8, 1e-8), (8, 1e-8)], 8, table)
    with pytest.raises(MeasureError):
        replica_bench.step_overshoot(table["time"][:100], table["v(vll)"][:100])


def test_replica_release_figures_in_both_orders():
    for rise_first in (True, False):
        table = replica_table(1e-8, 1.02e-8, rise=0.060, fall=0.004, rise_first=rise_first)
        result = replica_bench.figures([(8, 1e-8), (8, 1e-8)], 8, table)
        assert result["release_overshoot_mv"] == pytest.approx(60, abs=0.1)
        assert result["release_undershoot_mv"] == pytest.approx(4, abs=0.1)
        assert result["release_replica_na"] == pytest.approx(9.7, rel=1e-3)
        # the 20 uA reading is taken before the release, not after it
        assert result["replica_heavy_na"] == pytest.approx(10.2, rel=1e-3)
        # neither the release's rise nor its dip counts as the step's
        assert result["step_overshoot_mv"] == pytest.approx(0, abs=0.1)
        assert result["step_dip_mv"] == pytest.approx(30, abs=0.1)


def test_replica_release_without_a_change_is_zero():
    result = replica_bench.figures([(8, 1e-8), (8, 1e-8)], 8, replica_table(1e-8, 1e-8))
    assert result["release_overshoot_mv"] == pytest.approx(0, abs=0.05)
    assert result["release_undershoot_mv"] == pytest.approx(0, abs=0.05)


def test_replica_run_that_ends_early_fails():
    table = replica_table(1e-8, 1e-8)
    short = table["time"] < replica_bench.STOP * 0.9
    with pytest.raises(MeasureError):
        replica_bench.figures([(8, 1e-8), (8, 1e-8)], 8, {name: values[short] for name, values in table.items()})
    table["i(vreplica)"][-5] = np.nan
    with pytest.raises(MeasureError):
        replica_bench.figures([(8, 1e-8), (8, 1e-8)], 8, table)


def rest_table(mean, swing=0.0, period=33e-6, pull_gate=0.0, stop=None):
    """1 uA held to the end: a replica current of the given mean, V_OUT swinging by swing peak to peak with
    the replica current in step with it, and pull_gate at its level from the middle of the run on."""
    stop = replica_bench.REST_STOP if stop is None else stop
    time = np.linspace(0, stop, 20001)
    phase = np.sin(2 * np.pi * time / period)
    # a whole number of periods in the window, so the mean is the mean given
    window = (replica_bench.REST_STOP - replica_bench.REST_SPAN, replica_bench.REST_STOP)
    assert round((window[1] - window[0]) / period, 6).is_integer() or swing == 0
    return {"time": time, "v(vout)": 0.47 + swing / 2 * phase, "v(vll)": np.full_like(time, 0.62),
            "i(vreplica)": mean * (1 + (0.5 if swing else 0.0) * phase), "v(xregulator.pull_gate)": np.where(time > stop / 2, pull_gate, 0.0)}


def test_replica_rest_mean_error_in_both_directions():
    result = replica_bench.rest_figures([(8, 10.6e-9), (5, 9.98e-9)], 5, rest_table(10.5e-9))
    assert result["error_pct"] == pytest.approx(5.0, rel=1e-3)
    assert result["replica_rest_na"] == pytest.approx(10.5, rel=1e-3)
    assert result["untrimmed_error_pct"] == pytest.approx(6.0, rel=1e-3)
    assert result["trim_code"] == 5
    result = replica_bench.rest_figures([(8, 10.6e-9), (5, 9.98e-9)], 5, rest_table(9.5e-9))
    assert result["error_pct"] == pytest.approx(5.0, rel=1e-3)
    assert result["replica_rest_na"] == pytest.approx(9.5, rel=1e-3)


def test_replica_rest_reads_the_mean_of_a_cycle_and_its_swing():
    # a cycle of 25 us with the current swinging by half its mean: the mean is read, not a peak
    table = rest_table(19.6e-9, swing=0.060, period=25e-6, pull_gate=0.42)
    result = replica_bench.rest_figures([(8, 10.6e-9), (5, 9.98e-9)], 5, table)
    assert result["error_pct"] == pytest.approx(96, rel=2e-3)
    assert result["vout_rest_mvpp"] == pytest.approx(60, rel=2e-3)
    assert result["pull_gate_rest_v"] == pytest.approx(0.42, rel=1e-6)
    quiet = replica_bench.rest_figures([(8, 10.6e-9), (5, 9.98e-9)], 5, rest_table(10.0e-9, pull_gate=0.0))
    assert quiet["vout_rest_mvpp"] == pytest.approx(0, abs=1e-9)
    assert quiet["pull_gate_rest_v"] == pytest.approx(0, abs=1e-9)


def test_replica_rest_ignores_the_power_up():
    # pull_gate high and the current far off before the window, as at power-up, are not read
    table = rest_table(10.1e-9)
    early = table["time"] < replica_bench.REST_STOP - replica_bench.REST_SPAN - 1e-6
    table["i(vreplica)"][early] = 40e-9
    table["v(xregulator.pull_gate)"][early] = 1.2
    result = replica_bench.rest_figures([(8, 10.6e-9), (5, 9.98e-9)], 5, table)
    assert result["error_pct"] == pytest.approx(1.0, rel=1e-2)
    assert result["pull_gate_rest_v"] == pytest.approx(0, abs=1e-9)


def test_replica_rest_run_that_ends_early_or_lacks_a_trace_fails():
    with pytest.raises(MeasureError):
        replica_bench.rest_figures([(8, 1e-8), (8, 1e-8)], 8, rest_table(1e-8, stop=150e-6))
    table = rest_table(1e-8)
    del table["v(xregulator.pull_gate)"]
    with pytest.raises(MeasureError):
        replica_bench.rest_figures([(8, 1e-8), (8, 1e-8)], 8, table)
    table = rest_table(1e-8)
    table["i(vreplica)"][-5] = np.nan
    with pytest.raises(MeasureError):
        replica_bench.rest_figures([(8, 1e-8), (8, 1e-8)], 8, table)


def test_loop_operating_point():
    assert loop_bench.operating_point("x\noperating_point 10.28 0.4676 0.5496\n") == (10.28, 0.4676, 0.5496)
    for log in ("operating_point 74.05 0.5376 0.5478\n", "operating_point 0.3 0.1 0.5\n", "no point here\n",
                "operating_point 10 0.4 0.5\noperating_point 10 0.4 0.5\n", "operating_point 10 x 0.5\n"):
        with pytest.raises(MeasureError):
            loop_bench.operating_point(log)


def loop_table(pole_hz, dc_gain, second_hz, sign=1.0):
    frequency = np.logspace(np.log10(loop_bench.START_HZ), 8, 400)
    s = 2j * np.pi * frequency
    gain = sign * dc_gain / ((1 + s / (2 * np.pi * pole_hz)) * (1 + s / (2 * np.pi * second_hz)))
    return frequency, gain.real, gain.imag


def test_loop_margin_of_a_two_pole_loop():
    # unity gain near dc_gain * pole = 12.5 kHz; the second pole at 12.5 kHz takes 45 degrees there
    frequency, real, imag = loop_table(3.2, 3900, 1e9)
    ugf, margin = waveform.phase_margin(frequency, real, imag)
    assert ugf == pytest.approx(12.48e3, rel=0.01)
    assert margin == pytest.approx(90, abs=0.5)
    frequency, real, imag = loop_table(3.2, 3900 * np.sqrt(2), 12.48e3)
    ugf, margin = waveform.phase_margin(frequency, real, imag)
    assert ugf == pytest.approx(12.48e3, rel=0.02)
    assert margin == pytest.approx(45, abs=1)


def test_loop_that_starts_above_its_pole_or_inverted_fails():
    for frequency, real, imag in (loop_table(0.03, 3900, 1e9), loop_table(3.2, 3900, 1e9, sign=-1.0)):
        with pytest.raises(MeasureError):
            waveform.phase_margin(frequency, real, imag)


def test_deck_parameters(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    text = spicerun.deck("benches/loop.sp", {"iload": "20u", "start": "0.3"})
    assert f".include {tmp_path / 'header.spice'}" in text and f".include {tmp_path / 'cells.spice'}" in text
    assert re.search(r"(?m)^\.param iload=20u load_later=\{iload\} load_change=1 start=0.3$", text)
    assert "$SIGNOFF" not in text and "load_domain" in text
    with pytest.raises(MeasureError):
        spicerun.deck("benches/loop.sp", {"missing": "1"})
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(MeasureError):
        spicerun.deck("benches/loop.sp")


def test_parse_figures():
    assert spicerun.parse_figures("vll_level = 0.58\nnoise here\n x = -1e-3 \n") == {"vll_level": 0.58, "x": -1e-3}
    for log in ("Error: no such vector v(xx)\nvll_level = 1", "doAnalyses: TRAN:  Timestep too small", "meas vll_v failed!"):
        with pytest.raises(MeasureError):
            spicerun.parse_figures(log)


def test_missing_project_file_fails():
    with pytest.raises(MeasureError):
        spicerun.project_file("circuits/none.sp")
