"""Waveform measurements for the Yersub benches, on ngspice wrdata tables."""

import math
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A measurement that cannot be made from the data given."""


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: rows[:, index] for index, name in enumerate(names)}


def _window(time, values, start, stop):
    time, values = np.asarray(time, float), np.asarray(values, float)
    if len(time) != len(values) or len(time) < 2:
        raise MeasureError("time and values must be equal vectors of two points or more")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not decrease")
    if not (time[0] <= start < stop <= time[-1] * (1 + 1e-9)):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the data ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return grid, np.interp(grid, time, values)


def average(time, values, start, stop):
    """Time average over [start, stop], by the trapezoid rule on the simulator's own steps."""
    grid, sampled = _window(time, values, start, stop)
    return float(np.trapezoid(sampled, grid) / (stop - start))


def mean_power(time, energy, start, stop):
    """Mean power over [start, stop] from an energy the simulator integrated, in joules."""
    grid, sampled = _window(time, energy, start, stop)
    return float((sampled[-1] - sampled[0]) / (stop - start))


def maximum(time, values, start, stop):
    """Highest value over [start, stop], with the window's ends interpolated."""
    grid, sampled = _window(time, values, start, stop)
    return float(sampled.max())


def peak_to_peak(time, values, start, stop):
    grid, sampled = _window(time, values, start, stop)
    return float(sampled.max() - sampled.min())


def crossings(time, values, level, rising=True):
    """Times at which the waveform crosses level, by linear interpolation."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    above = values >= level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def whole_periods(time, osc, level, start, stop, least=3):
    """First and last rising edge of osc inside the window, and the periods between them. The power stage
    takes most of its charge at the edges, so energy read over a window cut mid-period counts one edge more
    or less."""
    edges = [edge for edge in crossings(time, osc, level) if start <= edge <= stop]
    if len(edges) < least:
        raise MeasureError(f"fewer than {least} osc edges between {start * 1e6:g} and {stop * 1e6:g} us")
    return float(edges[0]), float(edges[-1]), len(edges) - 1


def frequency(time, values, level, start, stop):
    """Mean frequency from the rising crossings inside [start, stop]."""
    edges = [edge for edge in crossings(time, values, level) if start <= edge <= stop]
    if len(edges) < 3:
        raise MeasureError(f"fewer than three rising edges through {level:g} between {start:g} and {stop:g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def transition_times(time, values, low, high, start, stop):
    """Slowest rise and slowest fall between the levels low and high, in seconds."""
    rises, falls = [], []
    for rising, out in ((True, rises), (False, falls)):
        first, second = (low, high) if rising else (high, low)
        starts = crossings(time, values, first, rising)
        ends = crossings(time, values, second, rising)
        for begin in starts:
            later = ends[ends > begin]
            if start <= begin <= stop and len(later):
                out.append(later[0] - begin)
    if not rises or not falls:
        raise MeasureError(f"no complete rising and falling edge between {start:g} and {stop:g} s")
    return max(rises), max(falls)


def dead_time(time, first, second, level, start, stop):
    """Shortest interval in which both phases lie below level, between one phase's fall and the other's rise."""
    gaps = []
    for falling, rising in ((first, second), (second, first)):
        ups = crossings(time, rising, level, rising=True)
        for down in crossings(time, falling, level, rising=False):
            after = ups[ups > down]
            if start <= down <= stop and len(after):
                gaps.append(after[0] - down)
    if not gaps:
        raise MeasureError(f"no phase hand-over between {start:g} and {stop:g} s")
    return min(gaps)


def settle_time(time, values, final, tolerance, start):
    """Time from start until the waveform last enters final*(1 +- tolerance) and stays there to the end."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if final == 0 or tolerance <= 0:
        raise MeasureError("settling needs a non-zero final value and a positive tolerance")
    outside = np.abs(values - final) > abs(final) * tolerance
    if outside[-1]:
        raise MeasureError("the waveform is outside its band at the end of the run")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    band = final + math.copysign(abs(final) * tolerance, values[last] - final)
    fraction = (band - values[last]) / (values[last + 1] - values[last])
    return max(0.0, float(time[last] + fraction * (time[last + 1] - time[last]) - start))


def phase_margin(frequency_hz, gain_real, gain_imag):
    """Unity-gain frequency and phase margin of a return ratio T, which is near 0 degrees at low frequency.

    The loop is stable where 1 + T has no zero, so the margin is 180 degrees plus the phase of T where |T| = 1.
    A T near 180 degrees at low frequency is positive feedback, or a probe read with the wrong sign, and fails.
    """
    frequency_hz = np.asarray(frequency_hz, float)
    gain = np.asarray(gain_real, float) + 1j * np.asarray(gain_imag, float)
    magnitude = np.abs(gain)
    if len(gain) < 2 or magnitude[0] <= 1:
        raise MeasureError("the loop gain is below one at the lowest frequency")
    phase = np.unwrap(np.angle(gain))
    if abs(math.degrees(phase[0])) > 60:
        raise MeasureError(f"the loop gain starts at {math.degrees(phase[0]):.0f} degrees, not near 0: not negative feedback")
    below = np.nonzero(magnitude < 1)[0]
    if not len(below):
        raise MeasureError("the loop gain never falls below one")
    index = below[0]
    low, high = np.log10(magnitude[index - 1]), np.log10(magnitude[index])
    fraction = low / (low - high)
    log_f = np.log10(frequency_hz[index - 1]) + fraction * (np.log10(frequency_hz[index]) - np.log10(frequency_hz[index - 1]))
    phase_at = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return float(10 ** log_f), 180.0 + math.degrees(phase_at)


def worst(values, largest=True):
    """The worst of several figures: the largest, or with largest=False the smallest."""
    values = list(values)
    if not values:
        raise MeasureError("no figures to pick the worst from")
    if any(not math.isfinite(value) for value in values):
        raise MeasureError("a figure is not finite")
    return max(values) if largest else min(values)
