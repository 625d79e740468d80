"""Start-up figures at 20 uA (V_OUT settling to 5% of final, V_LL's clearance over V_OUT), then a release to zero."""

import os
from pathlib import Path

import numpy as np

import waveform

SETTLE_BAND = 0.05
FINAL_SPAN = 20e-6
CLEARANCE_SPAN = 50e-6
RELEASE_SPAN = 10e-6
EFFICIENCY_SPAN = 25e-6


def release_time(time, load):
    """Time at which the load current last falls through half its usual level.

    The ammeter also carries the 100 pF decoupling's charging current, which spikes at power-up, so the
    level is taken as the 90th percentile of the samples rather than the peak.
    """
    level = float(np.percentile(load, 90)) if len(load) else 0.0
    falls = waveform.crossings(time, load, level / 2, rising=False) if level > 0 else []
    if not len(falls):
        raise waveform.MeasureError("the load is never released")
    return float(falls[-1])


def figures(table):
    time, vll, vout = table["time"], table["v(vll)"], table["v(vout)"]
    load, replica = table["i(vload)"], table["i(vreplica)"]
    released = release_time(time, load)
    before = time <= released - 1e-6
    if time[before][-1] - time[0] < CLEARANCE_SPAN:
        raise waveform.MeasureError(f"the load is released at {released * 1e6:.1f} us, before start-up can be judged")

    end = time[before][-1]
    final = waveform.average(time, vout, end - FINAL_SPAN, end)
    settle = waveform.settle_time(time[before], vout[before], final, SETTLE_BAND, 0.0)
    inside = before & (time >= end - CLEARANCE_SPAN)
    clearance = float((vll[inside] - vout[inside]).min())

    input_energy, converter_energy = table["v(input_energy)"], table["v(converter_energy)"]
    osc = table["v(osc)"]
    window = waveform.whole_periods(time, osc, 0.5 * float(np.max(osc)), end - EFFICIENCY_SPAN, end)[:2]
    taken = waveform.mean_power(time, input_energy, *window)
    if taken <= 0:
        raise waveform.MeasureError("the input energy does not rise before the release")
    converter = 100 * waveform.mean_power(time, converter_energy, *window) / taken

    stop = time[-1]
    if stop - released < 5 * RELEASE_SPAN:
        raise waveform.MeasureError("the run ends too soon after the release")
    after = time > released
    settled = waveform.average(time, vout, stop - RELEASE_SPAN, stop)
    return {
        "settle_us": settle * 1e6,
        "clearance_mv": clearance * 1e3,
        "final_vout_v": final,
        "release_undershoot_mv": (settled - float(vout[after].min())) * 1e3,
        "release_replica_na": waveform.average(time, replica, stop - RELEASE_SPAN, stop) * 1e9,
        "release_us": released * 1e6,
        "converter_20u_pct": converter,
    }


def main():
    table = waveform.read_table(Path(os.environ["SIGNOFF_DIR"]) / "startup.txt")
    for name, value in figures(table).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
