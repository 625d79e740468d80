"""Block parameters for the Yersub model at one corner, each from a short simulation of its block."""

import json
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

import spicerun
import waveform

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import yersub_model as model  # noqa: E402

# clock: code 1000 into the power stage after power-up, then every code into the drivers' inputs
# osc starts 9.3 us into the supply ramp at ff_hot and 17.5 us at ss_cold
SETTLE = 25e-6
WINDOW = 5e-6
SWEEP = 25e-6
STARTED_BEFORE = 5e-6
CODE_WINDOW = 5.5e-6
CODE_SETTLE = 1.5e-6
SWEEP_AGREEMENT = 0.01

# Step caps tried in turn on a run that stops in ngspice: at 2 ns the sweep stopped at tt, and at 1 ns it
# stopped once in 86 us, at an osc edge as the kit notes describe.
STEP_CAPS = (1e-9, 0.7e-9)
STOPPED = spicerun.STOPPED

PROBE_CURRENT = 20e-6
PROBE_HZ = 10e3
DRAW_SEEDS = range(1, 11)
NOISE_BAND = (10.0, 1e6)
ONE_HOT = (0, 1, 2, 4, 8)
REPLICA_RANGE = (5e-9, 20e-9)
LOAD = 10e-6
LIGHT_LOAD = 1e-6

# Sections of the kit's corner libraries that carry a mismatch twin, as a sampled sign-off run loads them.
STATISTICAL = re.compile(r"(?im)^(\.lib\s+\S+/corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+?)\s*$")
SEED = re.compile(r"(?im)^(\.option\s+seed=)\d+")
TEMP_LINE = re.compile(r"(?im)^\.temp\s+\S+\s*$")
VDD_LINE = re.compile(r"(?im)^\.param\s+vdd\s*=\s*\S+\s*$")


def figures_named(log, names):
    """The named 'name = number' figures of a log, each of which must be there and finite."""
    found = spicerun.parse_figures(log)
    missing = [name for name in names if name not in found]
    if missing:
        raise waveform.MeasureError(f"the run printed no {', '.join(missing)}")
    values = {name: found[name] for name in names}
    if not all(math.isfinite(value) for value in values.values()):
        raise waveform.MeasureError(f"a figure is not finite: {values}")
    return values


def positive(name, value, low=0.0, high=math.inf):
    if not low < value < high:
        raise waveform.MeasureError(f"{name} = {value:g} lies outside {low:g} to {high:g}")
    return value


def mismatch_header(text, seed):
    """signoff's corner header with the kit's mismatch sections and a fixed seed."""
    text = STATISTICAL.sub(lambda match: match[0] if match[2].endswith("_mismatch") else f"{match[1]}{match[2]}_mismatch", text)
    if not re.search(r"(?im)^\.lib\s+\S+/cornerMOSlv\.lib\s+\w+_mismatch\s*$", text):
        raise waveform.MeasureError("the header loads no MOS corner section to draw mismatch from")
    text, seeds = SEED.subn(lambda match: f"{match[1]}{seed}", text)
    if seeds != 1:
        raise waveform.MeasureError(f"the header sets the seed on {seeds} lines, not one")
    return text


def header_param(text, name):
    found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", text)
    if len(found) != 1:
        raise waveform.MeasureError(f"the header sets {name} on {len(found)} lines, not one")
    return float(found[0])


def trim_header(text):
    """signoff's corner header moved to the trim conditions (ttrim and vtrim, 27 C and 1.2 V) at the corner's
    own process, where the trim search chooses its code. Returns the header and the two conditions."""
    ttrim, vtrim = header_param(text, "ttrim"), header_param(text, "vtrim")
    text, temps = TEMP_LINE.subn(f".temp {ttrim:g}", text)
    text, supplies = VDD_LINE.subn(f".param vdd={vtrim:g}", text)
    if temps != 1 or supplies != 1:
        raise waveform.MeasureError(f"the header sets the temperature on {temps} and vdd on {supplies} lines, not one each")
    return text, ttrim, vtrim


def relative_sigma(values):
    """Sample standard deviation over the mean, refused where the draws do not differ."""
    values = np.asarray(values, float)
    if len(values) < 3 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise waveform.MeasureError(f"a spread needs three positive draws or more, not {values}")
    if np.ptp(values) <= 1e-9 * values.mean():
        raise waveform.MeasureError("every draw gave the same value, so mismatch did not act")
    return float(values.std(ddof=1) / values.mean())


def noise_rms(frequency, density, band):
    """RMS noise over band from an amplitude density in V per root hertz."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise waveform.MeasureError("the noise spectrum is not a rising sweep of densities")
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9):
        raise waveform.MeasureError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not span {band}")
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    return float(math.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside])))


def started(time, osc, level, start):
    """Refuse a run whose oscillator started less than STARTED_BEFORE ahead of its first window."""
    edges = waveform.crossings(time, osc, level)
    if not len(edges) or edges[0] > start - STARTED_BEFORE:
        first = f"at {edges[0] * 1e6:.1f} us" if len(edges) else "never"
        raise waveform.MeasureError(f"osc started {first}, too late for a window at {start * 1e6:g} us")


def clock_figures(table, vdd):
    """At code 1000 into the power stage: frequency, dead time, clock and bias power, and the power
    stage's charge per cycle from vin and from V_LL, all over whole periods."""
    time = table["time"]
    if time[-1] < (SETTLE + WINDOW) * (1 - 1e-6):
        raise waveform.MeasureError(f"the clock run ends at {time[-1] * 1e6:.1f} us, before {(SETTLE + WINDOW) * 1e6:.0f} us")
    level = vdd / 2
    started(time, table["v(osc)"], level, SETTLE)
    first, last, periods = waveform.whole_periods(time, table["v(osc)"], level, SETTLE, SETTLE + WINDOW)
    span = last - first
    return {
        "freq_hz": periods / span,
        "dead_time_s": waveform.dead_time(time, table["v(phi1)"], table["v(phi2)"], level, first, last),
        "clock_power_w": waveform.mean_power(time, table["v(clock_energy)"], first, last),
        "bias_power_w": waveform.mean_power(time, table["v(bias_energy)"], first, last),
        "power_charge_c": waveform.mean_power(time, table["v(power_charge)"], first, last) * span / periods,
        "vll_charge_c": waveform.mean_power(time, table["v(vll_charge)"], first, last) * span / periods,
        "vin_v": waveform.average(time, table["v(vin)"], first, last),
        "vll_v": waveform.average(time, table["v(vll)"], first, last),
    }


def code_frequencies(table, vdd, reference):
    """Frequency at each code of the sweep, from the periods after each code's settling time. Code 1000
    must agree with its frequency into the power stage itself, which checks the sweep's load and settling."""
    time = table["time"]
    stop = SWEEP + 16 * CODE_WINDOW
    if time[-1] < stop * (1 - 1e-6):
        raise waveform.MeasureError(f"the sweep ends at {time[-1] * 1e6:.1f} us, before {stop * 1e6:.0f} us")
    started(time, table["v(osc)"], vdd / 2, SWEEP)
    frequencies = []
    for code in range(16):
        start = SWEEP + code * CODE_WINDOW
        first, last, periods = waveform.whole_periods(time, table["v(osc)"], vdd / 2, start + CODE_SETTLE, start + CODE_WINDOW, least=2)
        frequencies.append(periods / (last - first))
    if abs(frequencies[8] / reference - 1) > SWEEP_AGREEMENT:
        raise waveform.MeasureError(f"code 1000 runs at {frequencies[8]:.4g} Hz in the sweep and {reference:.4g} Hz "
                                    "into the power stage")
    return frequencies


def gate_charge(vin_charge, vll_charge, c_bottom, vll, leak, period):
    """Charge per cycle that both dividers' drivers and switch gates take from vin to ground.

    The clock run holds V_LL at VIN/2 at no load and integrates the charge from vin and from V_LL over
    whole cycles. Each flying array ends a cycle where it began, and the top plates only carry charge
    from vin to V_LL, so all that reaches ground is the gate charge, the bottom plates' c_bottom * V_LL
    in each divider and the static leakage. We take the gate charge from that balance and not from vin
    alone, because at ss_cold S2 settles the flying array slowly and vin then feeds part of the bottom
    plates through it.
    """
    charge = vin_charge + vll_charge - 2 * c_bottom * vll - leak * period
    return positive("q_gate_c", charge)


def net_names(netlist):
    """Divider A's plates as the netlist names them: xa_top when extracted, xa.top in the schematic."""
    body = re.search(r"(?ims)^\.subckt\s+yersub_powerstage\s.*?^\.ends", netlist)
    if not body:
        raise waveform.MeasureError("the netlist holds no yersub_powerstage")
    if re.search(r"\bxa_top\b", body[0]) and re.search(r"\bxb_bottom\b", body[0]):
        return "extracted"
    if re.search(r"(?im)^x\S*\s.*\byersub_powerstage_divider\s*$", body[0]):
        return "schematic"
    raise waveform.MeasureError("the power stage names its plates neither as extracted nor as in the schematic")


def block_deck(relative, values, naming):
    text = spicerun.deck(relative, values)
    if naming == "schematic":
        text = re.sub(r"\bxpower\.x([ab])_", r"xpower.x\1.", text)
    return text.replace("$KIT_CELLS", spicerun.kit_cells())


def number(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


def powerstage(folder, naming, vdd):
    log = spicerun.run_log(block_deck("benches/model/switches.sp", {"probe": number(PROBE_CURRENT)}, naming), "switches", folder, 5)
    switches = figures_named(log, ["r_s1", "r_s2", "r_s3", "r_s4", "leak_phase1", "leak_phase2"])
    log = spicerun.run_log(block_deck("benches/model/capacitors.sp", {"frequency": number(PROBE_HZ)}, naming), "capacitors", folder, 5)
    capacitors = figures_named(log, ["c_fly", "c_bottom", "c_top", "c_out_both"])
    return {
        "c_fly_f": positive("c_fly", capacitors["c_fly"], 1e-12, 1e-9),
        "c_out_f": positive("c_out", capacitors["c_out_both"] / 2, 1e-12, 1e-9),
        "c_bottom_f": positive("c_bottom", capacitors["c_bottom"], 1e-15, 1e-10),
        "c_top_f": positive("c_top", capacitors["c_top"], 1e-16, 1e-10),
        "r_on_ohm": {name: positive(name, switches[f"r_{name}"], 1.0, 1e6) for name in ("s1", "s2", "s3", "s4")},
        "leak_a": positive("leak", (switches["leak_phase1"] + switches["leak_phase2"]) / 2, 0.0, 1e-3),
    }


def regulator(folder, naming):
    values = {"iload": number(LOAD), "light": number(LIGHT_LOAD), "noise_low": number(NOISE_BAND[0]),
              "noise_high": number(NOISE_BAND[1])}
    log = spicerun.run_log(block_deck("benches/model/regulator.sp", values, naming), "regulator", folder, 5)
    names = ["regulator_vin_a", "regulator_vll_a", "load_a", "replica_loaded_a", "vout_v", "vll_v"]
    names += [f"{kind}_code_{code}" for code in ONE_HOT for kind in ("replica", "light_load")]
    found = figures_named(log, names)
    for name in ["load_a"] + [f"light_load_code_{code}" for code in ONE_HOT]:
        wanted = LOAD if name == "load_a" else LIGHT_LOAD
        positive(name, found[name], 0.99 * wanted, 1.01 * wanted)
    for name in ["replica_loaded_a"] + [f"replica_code_{code}" for code in ONE_HOT]:
        positive(name, found[name], *REPLICA_RANGE)
    spectrum = waveform.read_table(folder / "noise.txt")

    # The same one-hot table at the trim conditions: the trim chooses its code there and holds it at the corner.
    header = Path(spicerun.environment("header"))
    moved, ttrim, vtrim = trim_header(header.read_text())
    (folder / "header_trim.spice").write_text(moved)
    text = block_deck("benches/model/regulator.sp", values, naming).replace(str(header), str(folder / "header_trim.spice"))
    trim_names = [f"{kind}_code_{code}" for code in ONE_HOT for kind in ("replica", "light_load")]
    at_trim = figures_named(spicerun.run_log(text, "regulator_trim", folder, 5), trim_names)
    for code in ONE_HOT:
        positive(f"light_load_code_{code} at the trim conditions", at_trim[f"light_load_code_{code}"], 0.99 * LIGHT_LOAD, 1.01 * LIGHT_LOAD)
        positive(f"replica_code_{code} at the trim conditions", at_trim[f"replica_code_{code}"], *REPLICA_RANGE)

    return {
        "replica_a_by_code_by_temp_c": {f"{ttrim:g}": {str(code): at_trim[f"replica_code_{code}"] for code in ONE_HOT}},
        "replica_trim_vin_v": vtrim,
        "i_vin_a": positive("regulator_vin_a", found["regulator_vin_a"], 0.0, 1e-5),
        "i_vll_overhead_a": positive("vll overhead", found["regulator_vll_a"] - found["load_a"], 0.0, 1e-4),
        "replica_a_by_code": {str(code): found[f"replica_code_{code}"] for code in ONE_HOT},
        "noise_vrms": noise_rms(spectrum["frequency"], spectrum["onoise_spectrum"], NOISE_BAND),
        "noise_band_hz": list(NOISE_BAND),
        "vout_v": found["vout_v"],
        "vll_v": found["vll_v"],
    }


def replica_spread(folder, naming):
    """Replica current at code 1000 over fixed-seed mismatch draws of the bias and the regulator.

    A corner run of this bench has no mismatch, so each draw loads the kit's mismatch sections with a
    seed of its own, as a sampled sign-off run does.
    """
    header = Path(spicerun.environment("header"))
    currents = []
    for seed in DRAW_SEEDS:
        drawn = folder / f"header_draw{seed}.spice"
        drawn.write_text(mismatch_header(header.read_text(), seed))
        text = block_deck("benches/model/replica_draw.sp", {"iload": number(LIGHT_LOAD)}, naming)
        log = spicerun.run_log(text.replace(str(header), str(drawn)), f"replica_draw{seed}", folder, 5)
        found = figures_named(log, ["replica_a", "load_a"])
        positive("load_a", found["load_a"], 0.99 * LIGHT_LOAD, 1.01 * LIGHT_LOAD)
        currents.append(positive("replica_a", found["replica_a"], *REPLICA_RANGE))
    return {"replica_sigma_rel": relative_sigma(currents), "replica_draws": len(currents),
            "replica_draw_a": currents}


def transient(folder, name, deck, values, naming):
    """A clock transient at the first step cap that runs to its end, with the caps that stopped."""
    stopped = []
    for cap in STEP_CAPS:
        try:
            spicerun.run_log(block_deck(deck, values | {"step_cap": number(cap)}, naming), name, folder, 15)
            return waveform.read_table(folder / f"{name}.txt"), cap, stopped
        except waveform.MeasureError:
            log = folder / f"{name}.log"
            if not (log.is_file() and STOPPED.search(log.read_text())):
                raise
            stopped.append(cap)
    raise waveform.MeasureError(f"{name} stopped in ngspice at every step cap {STEP_CAPS}")


def clock(folder, naming, vdd):
    values = {"settle": number(SETTLE), "window": number(WINDOW)}
    table, cap, stopped = transient(folder, "clock", "benches/model/clock.sp", values, naming)
    result = clock_figures(table, vdd) | {"stage_step_cap_s": cap, "stage_stopped_caps_s": stopped}
    values = {"sweep": number(SWEEP), "code_window": number(CODE_WINDOW)}
    table, cap, stopped = transient(folder, "clock_codes", "benches/model/clock_codes.sp", values, naming)
    result["freq_by_code_hz"] = code_frequencies(table, vdd, result["freq_hz"])
    return result | {"sweep_step_cap_s": cap, "sweep_stopped_caps_s": stopped}


def measure(folder):
    """Block parameters at signoff's corner, written to model_parameters.json in folder; returns them and the
    block figures to print."""
    vdd = float(spicerun.environment("vdd"))
    netlist = Path(spicerun.environment("netlist")).read_text()
    naming = net_names(netlist)
    start = resource.getrusage(resource.RUSAGE_CHILDREN)

    stage = powerstage(folder, naming, vdd)
    regulation = regulator(folder, naming)
    regulation.update(replica_spread(folder, naming))
    oscillator = clock(folder, naming, vdd)
    stage["q_gate_c"] = gate_charge(oscillator["power_charge_c"], oscillator["vll_charge_c"], stage["c_bottom_f"],
                                    oscillator["vll_v"], stage["leak_a"], 1 / oscillator["freq_hz"])
    stage["q_vin_per_cycle_c"] = oscillator["power_charge_c"]
    stage["q_vll_per_cycle_c"] = oscillator["vll_charge_c"]

    parameters = {
        "corner": spicerun.environment("corner"),
        "process": spicerun.environment("process"),
        "vin_v": vdd,
        "temp_c": float(spicerun.environment("temp")),
        "netlist": ("extracted power stage, schematic bias, clock and regulator" if naming == "extracted"
                    else "schematic power stage, bias, clock and regulator"),
        "clock": {"freq_by_code_hz": oscillator["freq_by_code_hz"], "dead_time_s": oscillator["dead_time_s"],
                  "power_w": oscillator["clock_power_w"], "freq_code8_hz": oscillator["freq_hz"],
                  "step_cap_s": {"stage": oscillator["stage_step_cap_s"], "sweep": oscillator["sweep_step_cap_s"]},
                  "stopped_at_step_cap_s": {"stage": oscillator["stage_stopped_caps_s"],
                                            "sweep": oscillator["sweep_stopped_caps_s"]}},
        "bias": {"power_w": oscillator["bias_power_w"]},
        "powerstage": stage,
        "regulator": regulation,
    }
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=2) + "\n")
    end = resource.getrusage(resource.RUSAGE_CHILDREN)

    return parameters, oscillator, regulation, stage, end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime


def report(parameters, oscillator, regulation, stage, cpu):
    """Block figures, then the model's own on them, each printed as a figure."""
    print("note: V_LL is held at VIN/2 for the clock and switch runs and is the converter's Thevenin equivalent "
          "for the regulator; V_OUT noise is a .noise estimate on that equivalent; the replica spread comes "
          f"from {regulation['replica_draws']} fixed-seed draws of the kit's mismatch sections")
    for part in ("stage", "sweep"):
        for cap in oscillator[f"{part}_stopped_caps_s"]:
            print(f"note: the clock {part} run stopped in ngspice under a {cap * 1e9:g} ns step cap and was rerun under a smaller one")
    lines = {f"freq_code{code}_mhz": frequency / 1e6 for code, frequency in enumerate(oscillator["freq_by_code_hz"])}
    lines |= {
        "dead_ns": oscillator["dead_time_s"] * 1e9,
        "clock_uw": oscillator["clock_power_w"] * 1e6,
        "bias_uw": oscillator["bias_power_w"] * 1e6,
        "c_fly_pf": stage["c_fly_f"] * 1e12,
        "c_out_pf": stage["c_out_f"] * 1e12,
        "c_bottom_pf": stage["c_bottom_f"] * 1e12,
        "c_top_pf": stage["c_top_f"] * 1e12,
        **{f"r_{name}_ohm": value for name, value in stage["r_on_ohm"].items()},
        "q_gate_pc": stage["q_gate_c"] * 1e12,
        "vin_charge_pc": oscillator["power_charge_c"] * 1e12,
        "vll_charge_pc": oscillator["vll_charge_c"] * 1e12,
        "leak_na": stage["leak_a"] * 1e9,
        "regulator_vin_na": regulation["i_vin_a"] * 1e9,
        "vll_overhead_na": regulation["i_vll_overhead_a"] * 1e9,
        **{f"replica_code{code}_na": value * 1e9 for code, value in regulation["replica_a_by_code"].items()},
        **{f"replica_trim_code{code}_na": value * 1e9
           for table in regulation["replica_a_by_code_by_temp_c"].values() for code, value in table.items()},
        "replica_sigma_pct": regulation["replica_sigma_rel"] * 100,
        "noise_uvrms": regulation["noise_vrms"] * 1e6,
        "cpu_s": cpu,
    }
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")

    params = model.read_parameters(parameters)
    for name, value in model.figures(params, LOAD):
        print(f"model_{name} = {value:.6g}")


def main():
    folder = Path(spicerun.environment("dir"))
    report(*measure(folder))


if __name__ == "__main__":
    os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
    main()
