import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import waveform  # noqa: E402
from waveform import MeasureError  # noqa: E402


def square(frequency, high=1.2, duty=0.5, rise=2e-9, stop=20e-6, step=0.5e-9, delay=0.0):
    time = np.arange(0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    period = 1 / frequency
    up = np.clip(phase * period / rise, 0, 1)
    down = np.clip((phase * period - duty * period) / rise, 0, 1)
    return time, high * (up - down)


def test_read_table(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a) i(v1)\n 0 0 0\n 1e-9 0.5 -1e-6\n 2e-9 1.0 -2e-6\n")
    table = waveform.read_table(path)
    assert list(table) == ["time", "v(a)", "i(v1)"]
    assert table["i(v1)"][2] == pytest.approx(-2e-6)


@pytest.mark.parametrize("text", ["", " time v(a)\n 0 0\n", " time v(a)\n 0 0\n 1e-9 x\n", " time v(a)\n 0 0 1\n 1 1 1\n", " time v(a)\n 0 nan\n 1 1\n"])
def test_read_table_garbled(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        waveform.read_table(path)


def test_read_table_missing(tmp_path):
    with pytest.raises(MeasureError):
        waveform.read_table(tmp_path / "none.txt")


def test_average_and_ripple():
    time = np.linspace(0, 10e-6, 10001)
    values = 0.6 + 0.005 * np.sin(2 * math.pi * 1e6 * time)
    assert waveform.average(time, values, 1e-6, 9e-6) == pytest.approx(0.6, abs=1e-5)
    assert waveform.peak_to_peak(time, values, 1e-6, 9e-6) == pytest.approx(0.010, rel=1e-3)
    assert waveform.maximum(time, values, 1e-6, 9e-6) == pytest.approx(0.605, rel=1e-4)
    ramp = time / 10e-6
    assert waveform.average(time, ramp, 0, 10e-6) == pytest.approx(0.5, rel=1e-6)
    assert waveform.average(time, ramp, 5e-6, 10e-6) == pytest.approx(0.75, rel=1e-6)
    # the window's end is interpolated, not the nearest sample after it
    assert waveform.maximum(time, ramp, 2e-6, 5.00005e-6) == pytest.approx(0.500005, rel=1e-6)


def test_window_outside_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        waveform.average(time, time, 0.5e-6, 2e-6)
    with pytest.raises(MeasureError):
        waveform.peak_to_peak(time, time[:-1], 0, 1e-6)
    with pytest.raises(MeasureError):
        waveform.maximum(time, time, 0.5e-6, 2e-6)


def test_frequency():
    time, values = square(1e6)
    assert waveform.frequency(time, values, 0.6, 2e-6, 19e-6) == pytest.approx(1e6, rel=1e-3)
    time, values = square(0.5e6)
    assert waveform.frequency(time, values, 0.6, 2e-6, 19e-6) == pytest.approx(0.5e6, rel=1e-3)
    with pytest.raises(MeasureError):
        waveform.frequency(time, np.zeros_like(time), 0.6, 2e-6, 19e-6)


def test_transition_times_tell_rise_from_fall():
    time = np.arange(0, 10e-6, 0.1e-9)
    phase = (time * 1e6) % 1.0 * 1e-6
    values = np.clip(phase / 2e-9, 0, 1) - np.clip((phase - 0.5e-6) / 6e-9, 0, 1)
    rise, fall = waveform.transition_times(time, values, 0.1, 0.9, 1e-6, 9e-6)
    assert rise == pytest.approx(1.6e-9, rel=0.02)
    assert fall == pytest.approx(4.8e-9, rel=0.02)
    rise, fall = waveform.transition_times(time, 1 - values, 0.1, 0.9, 1e-6, 9e-6)
    assert rise == pytest.approx(4.8e-9, rel=0.02)
    assert fall == pytest.approx(1.6e-9, rel=0.02)


def test_dead_time_takes_the_shorter_gap():
    time, phi1 = square(1e6, duty=0.45, delay=0.0)
    _, phi2 = square(1e6, duty=0.45, delay=0.48e-6)
    gap = waveform.dead_time(time, phi1, phi2, 0.6, 1e-6, 18e-6)
    assert gap == pytest.approx(30e-9, abs=2e-9)
    gap = waveform.dead_time(time, phi2, phi1, 0.6, 1e-6, 18e-6)
    assert gap == pytest.approx(30e-9, abs=2e-9)
    _, overlapping = square(1e6, duty=0.6, delay=0.5e-6)
    with pytest.raises(MeasureError):
        waveform.dead_time(time, phi1, np.zeros_like(time), 0.6, 1e-6, 18e-6)
    assert waveform.dead_time(time, phi1, overlapping, 0.6, 1e-6, 18e-6) < 0.06e-6


def test_settle_time():
    time = np.linspace(0, 100e-6, 100001)
    values = 0.4 * (1 - np.exp(-time / 10e-6))
    expected = -10e-6 * math.log(0.05)
    assert waveform.settle_time(time, values, 0.4, 0.05, 0) == pytest.approx(expected, rel=1e-3)
    assert waveform.settle_time(time, values, 0.4, 0.05, 5e-6) == pytest.approx(expected - 5e-6, rel=1e-3)
    overshoot = 0.4 * (1 + np.exp(-time / 10e-6))
    assert waveform.settle_time(time, overshoot, 0.4, 0.05, 0) == pytest.approx(10e-6 * math.log(20), rel=1e-3)
    with pytest.raises(MeasureError):
        waveform.settle_time(time, values, 0.8, 0.05, 0)


def test_phase_margin_of_two_poles():
    frequency = np.logspace(0, 7, 2001)
    s = 2j * math.pi * frequency
    gain = 1000 / ((1 + s / (2 * math.pi * 10)) * (1 + s / (2 * math.pi * 10e3)))
    ugf, margin = waveform.phase_margin(frequency, gain.real, gain.imag)
    # |T| = 1 near 7.86 kHz, where the second pole leaves 180 - 90 - 38.2 degrees
    assert ugf == pytest.approx(7.86e3, rel=0.02)
    assert margin == pytest.approx(51.8, abs=0.5)
    with pytest.raises(MeasureError):
        waveform.phase_margin(frequency, -gain.real, -gain.imag)
    with pytest.raises(MeasureError):
        waveform.phase_margin(frequency, gain.real / 1e4, gain.imag / 1e4)


def test_worst_in_both_orders():
    assert waveform.worst([3.0, -7.0]) == 3.0
    assert waveform.worst([-7.0, 3.0]) == 3.0
    assert waveform.worst([3.0, -7.0], largest=False) == -7.0
    assert waveform.worst([-7.0, 3.0], largest=False) == -7.0
    with pytest.raises(MeasureError):
        waveform.worst([])
    with pytest.raises(MeasureError):
        waveform.worst([1.0, math.nan])


def test_mean_power_from_energy():
    time = np.linspace(0, 10e-6, 1001)
    energy = 2e-6 * time + 1e-6 * np.clip(time - 5e-6, 0, None)
    assert waveform.mean_power(time, energy, 1e-6, 4e-6) == pytest.approx(2e-6, rel=1e-6)
    assert waveform.mean_power(time, energy, 6e-6, 9e-6) == pytest.approx(3e-6, rel=1e-6)
    with pytest.raises(MeasureError):
        waveform.mean_power(time, energy, 6e-6, 12e-6)


def test_whole_periods_of_a_square_wave():
    time = np.arange(0, 20e-6, 1e-9)
    osc = np.where((time % 1e-6) < 0.5e-6, 0.0, 1.2)
    first, last, periods = waveform.whole_periods(time, osc, 0.6, 2.2e-6, 9.9e-6)
    assert first == pytest.approx(2.5e-6, abs=2e-9)
    assert last == pytest.approx(9.5e-6, abs=2e-9)
    assert periods == 7
    with pytest.raises(MeasureError):
        waveform.whole_periods(time, np.zeros_like(time), 0.6, 2.2e-6, 9.9e-6)
