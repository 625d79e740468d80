"""Start-up figures: V_OUT settling to 5% of its final value, and V_LL's clearance over V_OUT."""

import os
from pathlib import Path

import waveform

SETTLE_BAND = 0.05
FINAL_SPAN = 20e-6
CLEARANCE_SPAN = 50e-6


def figures(table):
    time, vll, vout = table["time"], table["v(vll)"], table["v(vout)"]
    end = time[-1]
    final = waveform.average(time, vout, end - FINAL_SPAN, end)
    settle = waveform.settle_time(time, vout, final, SETTLE_BAND, 0.0)
    inside = time >= end - CLEARANCE_SPAN
    clearance = float((vll[inside] - vout[inside]).min())
    return {"settle_us": settle * 1e6, "clearance_mv": clearance * 1e3, "final_vout_v": final}


def main():
    table = waveform.read_table(Path(os.environ["SIGNOFF_DIR"]) / "startup.txt")
    for name, value in figures(table).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
