import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import post_osc_trim  # noqa: E402
import post_startup  # noqa: E402
import replica_bench  # noqa: E402
import spicerun  # noqa: E402
from waveform import MeasureError  # noqa: E402


def startup_table(vout, vll=None, release_at=250e-6, stop=350e-6, undershoot=0.0):
    time = np.linspace(0, stop, 35001)
    load = np.where(time < release_at, 20e-6, 0.0)
    vout = np.array(vout(time), float)
    dip = (time > release_at) & (time < release_at + 5e-6)
    vout[dip] -= undershoot
    replica = np.where(time < release_at, 10e-9, 9.5e-9)
    vll = np.full_like(time, 0.58) if vll is None else vll(time)
    return {"time": time, "v(vll)": vll, "v(vout)": vout, "i(vload)": load, "i(vreplica)": replica}


def test_startup_figures():
    def rise(time):
        return 0.4 * (1 - np.exp(-np.clip(time - 20e-6, 0, None) / 30e-6))

    result = post_startup.figures(startup_table(rise, undershoot=0.012))
    assert result["settle_us"] == pytest.approx(20 + 30 * math.log(20), rel=0.01)
    assert result["clearance_mv"] == pytest.approx(180, abs=0.5)
    assert result["release_us"] == pytest.approx(250, abs=0.1)
    assert result["release_undershoot_mv"] == pytest.approx(12, abs=0.3)
    assert result["release_replica_na"] == pytest.approx(9.5, rel=1e-3)
    result = post_startup.figures(startup_table(rise, vll=lambda time: rise(time) - 0.01))
    assert result["clearance_mv"] == pytest.approx(-10, abs=0.1)


def test_startup_that_never_settles_fails():
    def wobble(time):
        return 0.4 + 0.1 * np.sin(2 * math.pi * time / 30e-6)

    with pytest.raises(MeasureError):
        post_startup.figures(startup_table(wobble, vll=lambda time: wobble(time) + 0.2))


def test_startup_without_release_fails():
    table = startup_table(lambda time: np.full_like(time, 0.4))
    table["i(vload)"] = np.full_like(table["time"], 20e-6)
    with pytest.raises(MeasureError):
        post_startup.figures(table)
    table = startup_table(lambda time: np.full_like(time, 0.4), release_at=340e-6)
    with pytest.raises(MeasureError):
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


def replica_table(light, heavy):
    time = np.linspace(0, replica_bench.STOP, 7001)
    replica = np.where(time < replica_bench.STEP_AT, light, heavy)
    vout = np.where(time < replica_bench.STEP_AT, 0.38, 0.37)
    vout[(time > replica_bench.STEP_AT) & (time < replica_bench.STEP_AT + 5e-6)] = 0.30
    return {"time": time, "v(vout)": vout, "i(vreplica)": replica}


def test_replica_error_takes_the_worse_load_in_both_orders():
    windows = [(8, 9.6e-9), (10, 10.0e-9), (11, 10.2e-9)]
    result = replica_bench.figures(windows, 10, replica_table(10.3e-9, 9.5e-9))
    assert result["error_pct"] == pytest.approx(5.0, rel=1e-3)
    result = replica_bench.figures(windows, 10, replica_table(9.5e-9, 10.3e-9))
    assert result["error_pct"] == pytest.approx(5.0, rel=1e-3)
    assert result["untrimmed_error_pct"] == pytest.approx(4.0, rel=1e-3)
    assert result["step_undershoot_mv"] == pytest.approx(80, abs=0.5)


def test_replica_with_a_short_sweep_fails():
    with pytest.raises(MeasureError):
        replica_bench.figures([(8, 1e-8)], 8, replica_table(1e-8, 1e-8))
    windows = [(8, 9.6e-9), (10, 10.0e-9), (11, 10.2e-9)]
    with pytest.raises(MeasureError):
        replica_bench.figures(windows, 3, replica_table(1e-8, 1e-8))


def test_parse_figures():
    assert spicerun.parse_figures("vll_level = 0.58\nnoise here\n x = -1e-3 \n") == {"vll_level": 0.58, "x": -1e-3}
    for log in ("Error: no such vector v(xx)\nvll_level = 1", "doAnalyses: TRAN:  Timestep too small", "meas vll_v failed!"):
        with pytest.raises(MeasureError):
            spicerun.parse_figures(log)


def test_missing_project_file_fails():
    with pytest.raises(MeasureError):
        spicerun.project_file("circuits/none.sp")
