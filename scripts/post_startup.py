"""Start-up figures at 20 uA: V_OUT settling to 5% of final, V_LL's clearance over V_OUT and the efficiency."""

import os
from pathlib import Path

import numpy as np

import waveform

SETTLE_BAND = 0.05
FINAL_SPAN = 20e-6
CLEARANCE_SPAN = 50e-6
EFFICIENCY_SPAN = 25e-6
SHORTEST_RUN = 200e-6   # the trim search takes about 213 us, and a run must read its final value after it


def figures(table):
    """The run ends once the last window after the trim search is read; the release after a 20 uA load is
    judged on the replica bench."""
    time, vll, vout = table["time"], table["v(vll)"], table["v(vout)"]
    end = time[-1]
    if end - time[0] < SHORTEST_RUN:
        raise waveform.MeasureError(f"the run ends at {end * 1e6:.1f} us, before start-up can be judged")

    final = waveform.average(time, vout, end - FINAL_SPAN, end)
    settle = waveform.settle_time(time, vout, final, SETTLE_BAND, 0.0)
    inside = time >= end - CLEARANCE_SPAN
    clearance = float((vll[inside] - vout[inside]).min())

    input_energy, converter_energy = table["v(input_energy)"], table["v(converter_energy)"]
    osc = table["v(osc)"]
    window = waveform.whole_periods(time, osc, 0.5 * float(np.max(osc)), end - EFFICIENCY_SPAN, end)[:2]
    taken = waveform.mean_power(time, input_energy, *window)
    if taken <= 0:
        raise waveform.MeasureError("the input energy does not rise at the end of the run")
    converter = 100 * waveform.mean_power(time, converter_energy, *window) / taken
    return {
        "settle_us": settle * 1e6,
        "clearance_mv": clearance * 1e3,
        "final_vout_v": final,
        "converter_20u_pct": converter,
    }


def main():
    table = waveform.read_table(Path(os.environ["SIGNOFF_DIR"]) / "startup.txt")
    for name, value in figures(table).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
