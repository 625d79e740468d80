"""Regulator loop gain at one load: .ac of the bias and the regulator on V_LL's Thevenin equivalent.

ngspice has no periodic small-signal analysis, so the converter is replaced by its DC Thevenin equivalent at
the corner (VIN/2 behind 1.25 kOhm and its own output arrays), and benches/loop.sp breaks the loop between vout
and vsense.
"""

import re
from pathlib import Path

import spicerun
import waveform

# a decade below the lowest dominant pole, 3.2 Hz at ss_cold and zero load
START_HZ = 0.3
REPLICA_RANGE = (5.0, 20.0)
NOTE = ("note: V_LL is a DC Thevenin equivalent of the converter (VIN/2 behind 1.25 kOhm with two of the power "
        "stage's output arrays), because ngspice has no periodic small-signal analysis")


def operating_point(log):
    """Replica current (nA), V_OUT and V_LL at the operating point, refused unless the loop is in regulation."""
    found = re.findall(r"(?m)^operating_point (\S+) (\S+) (\S+)\s*$", log)
    if len(found) != 1:
        raise waveform.MeasureError("the loop bench printed no single operating point")
    try:
        replica, vout, vll = (float(value) for value in found[0])
    except ValueError:
        raise waveform.MeasureError(f"unreadable operating point {found[0]}") from None
    if not REPLICA_RANGE[0] <= replica <= REPLICA_RANGE[1]:
        raise waveform.MeasureError(f"the operating point carries {replica:.3g} nA in the replica, so it is not in regulation")
    return replica, vout, vll


def main():
    folder = Path(spicerun.environment("dir"))
    deck = spicerun.deck("benches/loop.sp", {"iload": spicerun.environment("iload"), "start": f"{START_HZ:g}"})
    log = spicerun.run_log(deck, "loop", folder)
    replica, vout, vll = operating_point(log)
    table = waveform.read_table(folder / "loop.txt")
    if abs(table["frequency"][0] / START_HZ - 1) > 1e-6:
        raise waveform.MeasureError(f"the sweep starts at {table['frequency'][0]:g} Hz, not {START_HZ:g} Hz")
    ugf, margin = waveform.phase_margin(table["frequency"], table["gain_real"], table["gain_imag"])
    print(NOTE)
    print(f"pm_deg = {margin:.4g}")
    print(f"ugf_khz = {ugf / 1e3:.4g}")
    print(f"replica_na = {replica:.4g}")
    print(f"vout_v = {vout:.4g}")
    print(f"vll_v = {vll:.4g}")


if __name__ == "__main__":
    main()
