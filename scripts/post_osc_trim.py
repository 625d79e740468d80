"""Oscillator figures after the trim search: frequency, edges, dead time and the clock's own power."""

import os
from pathlib import Path

import waveform

SETTLE_AFTER_DONE = 5e-6


def figures(table, vdd):
    time = table["time"]
    finished = waveform.crossings(time, table["v(done)"], vdd / 2)
    if not len(finished):
        raise waveform.MeasureError("the trim search never asserted done")
    start, stop = finished[0] + SETTLE_AFTER_DONE, time[-1]
    if stop - start < 10e-6:
        raise waveform.MeasureError(f"done came at {finished[0] * 1e6:.1f} us, too late to measure the trimmed frequency")

    edges = []
    for name in ("v(phi1)", "v(phi2)", "v(osc)"):
        edges += waveform.transition_times(time, table[name], 0.1 * vdd, 0.9 * vdd, start, stop)
    code = sum(1 << bit for bit in range(4) if table[f"v(osc_trim_{bit})"][-1] > vdd / 2)
    return {
        "freq_mhz": waveform.frequency(time, table["v(osc)"], vdd / 2, start, stop) / 1e6,
        "edge_ns": waveform.worst(edges) * 1e9,
        "dead_ns": waveform.dead_time(time, table["v(phi1)"], table["v(phi2)"], vdd / 2, start, stop) * 1e9,
        "clock_uw": waveform.mean_power(time, table["v(clock_energy)"], start, stop) * 1e6,
        "bias_uw": waveform.mean_power(time, table["v(bias_energy)"], start, stop) * 1e6,
        "done_us": finished[0] * 1e6,
        "code": code,
    }


def main():
    table = waveform.read_table(Path(os.environ["SIGNOFF_DIR"]) / "osc_trim.txt")
    for name, value in figures(table, float(os.environ["SIGNOFF_VDD"])).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
