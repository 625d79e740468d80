"""The model against the transistors at one corner: block parameters, the model on them, and the whole
circuit's steady state at 10 uA at the oscillator code that the model's trim search picks, with the
converter efficiency of each and their difference."""

import sys
from pathlib import Path

import model_parameters
import spicerun
import waveform

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import yersub_model as model  # noqa: E402

LOAD_A = 10e-6
STEADY_MINUTES = 60


def comparison(model_pct, transistor_pct):
    """Model and transistor efficiencies, and the model's error in points."""
    for name, value in (("model", model_pct), ("transistor", transistor_pct)):
        # a fraction where a percentage belongs would read as a converter under 1 %
        if not 1 < value < 100:
            raise waveform.MeasureError(f"the {name} efficiency {value} % is not a converter efficiency")
    return {"model_converter_pct": model_pct, "transistor_converter_pct": transistor_pct,
            "efficiency_error_pts": abs(model_pct - transistor_pct)}


def main():
    folder = Path(spicerun.environment("dir"))
    tree = model_parameters.measure(folder)[0]
    parameters = model.read_parameters(tree)
    code = model.osc_search(parameters.freq_by_code).code
    point = model.operating_point(parameters, LOAD_A, code)

    deck = spicerun.deck("benches/model.sp", {"iload": f"{LOAD_A:g}", "osc_code": code})
    steady = spicerun.run(deck, "steady", folder, STEADY_MINUTES)
    if "converter_pct" not in steady:
        raise waveform.MeasureError("the steady run printed no converter efficiency")

    print(f"note: the model's figures are the model's, on block parameters of {tree['netlist']}; the transistor "
          f"figures are the whole circuit with the extracted power stage, its oscillator code held at {code:04b}")
    print(f"osc_code = {code}")
    print(f"model_vll_mvpp = {point.ripple * 1e3:.6g}")
    print(f"transistor_vll_mvpp = {steady['vll_mvpp']:.6g}")
    for name, value in comparison(100 * point.efficiency, steady["converter_pct"]).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
