#!/usr/bin/env python3
"""Behavioural model of Yersub: the 2:1 converter, the oscillator trim and the replica-current trim."""

import argparse
import json
import math
import sys
from dataclasses import dataclass, replace

import numpy as np

REFERENCE_PERIOD_S = 1 / 32768
KEEP_MAX = 62
START_MIN = 16
START_CODE = 0b1000
REPLICA_TARGET_A = 10e-9
UNTRIMMED_CODE = 0b1000
TRIM_TEMP_C = 27.0
KELVIN = 273.15
DRAWS = 200
SEED = 1
CONVERGENCE_TOLERANCE = 0.01
CONVERGENCE_LIMIT = 100000
SUBSTEPS = 100
LOAD_SWEEP_A = tuple(np.geomspace(0.3e-6, 30e-6, 13))
CAPACITOR_FACTORS = (0.25, 0.5, 1.0, 2.0, 4.0)
ONE_HOT_CODES = (0, 1, 2, 4, 8)


class ParameterError(ValueError):
    """A parameter that is missing or cannot be used."""


# parameters file

def _lookup(tree, path):
    node, walked = tree, []
    for key in path.split("."):
        if not isinstance(node, dict):
            raise ParameterError(f"{'.'.join(walked)}: {node!r} is not an object")
        if key not in node:
            raise ParameterError(f"{path}: missing")
        node = node[key]
        walked.append(key)
    return node


def _present(tree, path):
    try:
        _lookup(tree, path)
    except ParameterError:
        return False
    return True


def _check_number(path, value, above=None, least=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{path}: {value!r} is not a number")
    if above is not None and not value > above:
        raise ParameterError(f"{path}: {value!r} must be above {above:g}")
    if least is not None and value < least:
        raise ParameterError(f"{path}: {value!r} must be at least {least:g}")
    return float(value)


def _number(tree, path, above=None, least=None):
    return _check_number(path, _lookup(tree, path), above, least)


def _text(tree, path):
    value = _lookup(tree, path)
    if not isinstance(value, str) or not value.strip():
        raise ParameterError(f"{path}: {value!r} is not a name")
    return value


def _numbers(tree, path, count, above=None):
    values = _lookup(tree, path)
    if not isinstance(values, list) or len(values) != count:
        raise ParameterError(f"{path}: needs a list of {count} numbers")
    return tuple(_check_number(f"{path}[{index}]", value, above) for index, value in enumerate(values))


def _one_hot(tree, path):
    table = _lookup(tree, path)
    if not isinstance(table, dict):
        raise ParameterError(f"{path}: needs the replica current at codes {', '.join(map(str, ONE_HOT_CODES))}")
    return {code: _number(tree, f"{path}.{code}", above=0) for code in ONE_HOT_CODES}


@dataclass(frozen=True)
class Parameters:
    corner: str
    vin: float
    temp_c: float
    freq_by_code: tuple
    dead_time: float
    clock_power: float
    clock_power_by_code: tuple
    bias_power: float
    bias_power_by_code: tuple
    c_fly: float
    c_out: float
    c_bottom: float
    c_top: float
    r_on: tuple
    q_gate: float
    leak_vin: float
    leak_vll: float
    regulator_i_vin: float
    regulator_i_vll: float
    replica_by_code: dict
    replica_by_temp: dict
    replica_sigma: float
    replica_draws: int
    noise_vrms: float
    noise_band: tuple


def read_parameters(tree):
    """Checked parameters from the parsed JSON of the model parameters bench."""
    if not isinstance(tree, dict):
        raise ParameterError("the parameters file holds no JSON object")
    _text(tree, "process")
    _text(tree, "netlist")

    clock_by_code = _numbers(tree, "clock.power_by_code_w", 16, 0) if _present(tree, "clock.power_by_code_w") else None
    bias_by_code = _numbers(tree, "bias.power_by_code_w", 16, 0) if _present(tree, "bias.power_by_code_w") else None

    replica_by_temp = None
    if _present(tree, "regulator.replica_a_by_code_by_temp_c"):
        path = "regulator.replica_a_by_code_by_temp_c"
        tables = _lookup(tree, path)
        if not isinstance(tables, dict) or not tables:
            raise ParameterError(f"{path}: needs one-hot tables keyed by temperature in C")
        replica_by_temp = {}
        for key in tables:
            try:
                temperature = float(key)
            except ValueError:
                raise ParameterError(f"{path}.{key}: the key is not a temperature") from None
            replica_by_temp[temperature] = _one_hot(tree, f"{path}.{key}")
        if TRIM_TEMP_C not in replica_by_temp:
            raise ParameterError(f"{path}: needs the table at the trim temperature, {TRIM_TEMP_C:g} C")

    draws = _number(tree, "regulator.replica_draws", least=2)
    if draws != int(draws):
        raise ParameterError(f"regulator.replica_draws: {draws!r} is not a whole number")

    noise_vrms, noise_band = None, None
    if _present(tree, "regulator.noise_vrms"):
        noise_vrms = _number(tree, "regulator.noise_vrms", least=0)
        if _present(tree, "regulator.noise_band_hz"):
            noise_band = _numbers(tree, "regulator.noise_band_hz", 2, 0)

    leak_vin = _number(tree, "powerstage.leak_a", least=0) if _present(tree, "powerstage.leak_a") else 0.0
    leak_vll = _number(tree, "powerstage.leak_vll_a", least=0) if _present(tree, "powerstage.leak_vll_a") else 0.0

    r_on = tuple(_number(tree, f"powerstage.r_on_ohm.{switch}", least=0) for switch in ("s1", "s2", "s3", "s4"))
    if 0 < sum(value == 0 for value in r_on) < 4:
        raise ParameterError("powerstage.r_on_ohm: a switch of 0 Ohm needs all four at 0 (ideal switches)")

    return Parameters(
        corner=_text(tree, "corner"),
        vin=_number(tree, "vin_v", above=0),
        temp_c=_number(tree, "temp_c", above=-KELVIN),
        freq_by_code=_numbers(tree, "clock.freq_by_code_hz", 16, 0),
        dead_time=_number(tree, "clock.dead_time_s", least=0),
        clock_power=_number(tree, "clock.power_w", least=0),
        clock_power_by_code=clock_by_code,
        bias_power=_number(tree, "bias.power_w", least=0),
        bias_power_by_code=bias_by_code,
        c_fly=_number(tree, "powerstage.c_fly_f", above=0),
        c_out=_number(tree, "powerstage.c_out_f", above=0),
        c_bottom=_number(tree, "powerstage.c_bottom_f", least=0),
        c_top=_number(tree, "powerstage.c_top_f", least=0) if _present(tree, "powerstage.c_top_f") else 0.0,
        r_on=r_on,
        q_gate=_number(tree, "powerstage.q_gate_c", least=0),
        leak_vin=leak_vin,
        leak_vll=leak_vll,
        regulator_i_vin=_number(tree, "regulator.i_vin_a", least=0),
        regulator_i_vll=_number(tree, "regulator.i_vll_overhead_a", least=0),
        replica_by_code=_one_hot(tree, "regulator.replica_a_by_code"),
        replica_by_temp=replica_by_temp,
        replica_sigma=_number(tree, "regulator.replica_sigma_rel", least=0),
        replica_draws=int(draws),
        noise_vrms=noise_vrms,
        noise_band=noise_band,
    )


def load_parameters(path):
    try:
        with open(path, encoding="utf-8") as handle:
            tree = json.load(handle)
    except OSError as error:
        raise ParameterError(f"{path}: cannot be read ({error.strerror})") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    return read_parameters(tree)


# switched network of the two dividers

@dataclass(frozen=True)
class Stage:
    vin: float
    frequency: float
    dead_time: float
    c_fly: float
    c_out: float
    c_bottom: float
    r_on: tuple

    @property
    def on_time(self):
        return 1 / (2 * self.frequency) - self.dead_time

    @property
    def ideal(self):
        return all(value == 0 for value in self.r_on)


STATES = ("vf_a", "vb_a", "vf_b", "vb_b", "vll", "q_in", "vll_area", "one")
VF_A, VB_A, VF_B, VB_B, VLL, Q_IN, VLL_AREA, ONE = range(len(STATES))

# Each phase names which divider has its flying array in series from vin; the other one is across vll.
CYCLE = ("a_series", "open", "b_series", "open")


def divider_rates(stage, connection, vf, vb, vll):
    """dvf/dt, dvb/dt, current into vll and current from vin of one divider.

    vf is the flying array's voltage, top plate to bottom plate, and vb the bottom plate's voltage
    across its parasitic to gnd.
    """
    r1, r2, r3, r4 = stage.r_on
    cf, cb, vin = stage.c_fly, stage.c_bottom, stage.vin
    if connection == "open":
        return 0.0, 0.0, 0.0, 0.0

    if connection == "series":
        if cb == 0:
            current = (vin - vf - vll) / (r1 + r2)
            return current / cf, 0.0, current, current
        into_top = (vin - vb - vf) / r1
        out_bottom = (vb - vll) / r2
        return into_top / cf, (into_top - out_bottom) / cb, out_bottom, into_top

    if cb == 0:
        current = (vf - vll) / (r3 + r4)
        return -current / cf, 0.0, current, 0.0
    out_top = (vb + vf - vll) / r3
    out_bottom = vb / r4
    return -out_top / cf, -(out_top + out_bottom) / cb, out_top, 0.0


def _divider_connections(connection):
    if connection == "a_series":
        return "series", "parallel"
    if connection == "b_series":
        return "parallel", "series"
    return "open", "open"


def network_rates(z, stage, connection, load):
    """Time derivative of the state vector in one connection, with load amperes drawn from vll."""
    a, b = _divider_connections(connection)
    dvf_a, dvb_a, into_vll_a, from_vin_a = divider_rates(stage, a, z[VF_A], z[VB_A], z[VLL])
    dvf_b, dvb_b, into_vll_b, from_vin_b = divider_rates(stage, b, z[VF_B], z[VB_B], z[VLL])
    rates = np.zeros(len(STATES))
    rates[[VF_A, VB_A, VF_B, VB_B]] = dvf_a, dvb_a, dvf_b, dvb_b
    rates[VLL] = (into_vll_a + into_vll_b - load * z[ONE]) / (2 * stage.c_out)
    rates[Q_IN] = from_vin_a + from_vin_b
    rates[VLL_AREA] = z[VLL]
    return rates


def ideal_phase(z, stage, connection, duration, load):
    """State after one phase with ideal switches: charge sharing at its start, then the load's droop."""
    z = np.array(z, dtype=float)
    c_out = 2 * stage.c_out
    if connection == "open":
        droop = load * duration / c_out
        z[VLL_AREA] += z[VLL] * duration - z[ONE] * droop * duration / 2
        z[VLL] -= z[ONE] * droop
        return z

    series, across = (VF_A, VB_A), (VF_B, VB_B)
    if connection == "b_series":
        series, across = across, series
    cf, cb, vin = stage.c_fly, stage.c_bottom, stage.vin * z[ONE]

    # charge on the vll node: output arrays, the bottom plate of the series array with its parasitic,
    # and the top plate of the array across vll
    charge = c_out * z[VLL] - cf * z[series[0]] + cb * z[series[1]] + cf * z[across[0]]
    c_total = c_out + 2 * cf + cb
    shared = (charge + cf * vin) / c_total
    droop = load * duration / c_total
    end = shared - z[ONE] * droop

    z[Q_IN] += cf * ((vin - end) - z[series[0]])
    z[VLL_AREA] += shared * duration - z[ONE] * droop * duration / 2
    z[VLL] = end
    z[series[0]], z[series[1]] = vin - end, end
    z[across[0]], z[across[1]] = end, 0.0
    return z


def affine_matrix(function):
    """Matrix of an affine function of the state, read off by evaluating it on unit vectors."""
    size = len(STATES)
    base = np.zeros(size)
    base[ONE] = 1.0
    offset = np.asarray(function(base), dtype=float)
    matrix = np.zeros((size, size))
    for index in range(size):
        if index == ONE:
            matrix[:, index] = offset
        else:
            step = base.copy()
            step[index] = 1.0
            matrix[:, index] = np.asarray(function(step), dtype=float) - offset
    return matrix


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.linalg.norm(matrix, 1)
    squarings = max(0, math.ceil(math.log2(norm / 0.25))) if norm > 0.25 else 0
    scaled = matrix / 2.0 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 18):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def phase_matrix(stage, connection, duration, load):
    """Exact affine map of the state over one phase of the given length."""
    # We solve every phase exactly, with its exponential settling, rather than combining R_SSL and
    # R_FSL in quadrature. Both limits then fall out of the one solution and are printed only beside it.
    if stage.ideal:
        return affine_matrix(lambda z: ideal_phase(z, stage, connection, duration, load))
    generator = affine_matrix(lambda z: network_rates(z, stage, connection, load))
    return expm(generator * duration)


def _durations(stage):
    if not stage.on_time > 0:
        raise ParameterError(f"clock: a dead time of {stage.dead_time:g} s leaves no on-time at {stage.frequency:g} Hz")
    return {"a_series": stage.on_time, "b_series": stage.on_time, "open": stage.dead_time}


def _active_states(stage):
    # A bottom plate with no parasitic has no state of its own, so it is left out of the solve.
    return [VF_A, VF_B, VLL] + ([VB_A, VB_B] if stage.c_bottom > 0 else [])


@dataclass(frozen=True)
class Converter:
    vll: float
    ripple: float
    input_current: float
    start: np.ndarray


def converter(stage, load):
    """Periodic steady state of the two dividers with a constant load current on vll."""
    durations = _durations(stage)
    full = np.eye(len(STATES))
    for connection in CYCLE:
        full = phase_matrix(stage, connection, durations[connection], load) @ full

    active = _active_states(stage)
    start = np.zeros(len(STATES))
    start[ONE] = 1.0
    start[active] = np.linalg.solve(np.eye(len(active)) - full[np.ix_(active, active)], full[active, ONE])

    samples = [start[VLL]]
    state = start.copy()
    for connection in CYCLE:
        steps = SUBSTEPS if connection != "open" else max(1, SUBSTEPS // 10)
        step = phase_matrix(stage, connection, durations[connection] / steps, load)
        for _ in range(steps):
            state = step @ state
            samples.append(state[VLL])

    period = 1 / stage.frequency
    return Converter(
        vll=state[VLL_AREA] / period,
        ripple=max(samples) - min(samples),
        input_current=state[Q_IN] / period,
        start=start,
    )


def ssl_resistance(stage):
    """Slow-switching limit of the output resistance, two interleaved 2:1 dividers (k = 8)."""
    return 1 / (8 * stage.c_fly * stage.frequency)


def fsl_resistance(stage):
    """Fast-switching limit: each switch carries a quarter of the output charge in its own on-time."""
    return sum(stage.r_on) / (8 * stage.frequency * stage.on_time)


def output_resistance(stage, load):
    """Fall of the average V_LL per ampere of load, from the exact switched solution."""
    return (converter(stage, 0.0).vll - converter(stage, load).vll) / load


def convergence_cycles(c_fly, c_out, tolerance=CONVERGENCE_TOLERANCE):
    """Cycles until V_LL is within tolerance of VIN/2 from 0 V, by equation (1) of the reference."""
    ratio = abs((c_fly - c_out) / (c_fly + c_out))
    if ratio == 0:
        return 1
    return max(1, math.ceil(math.log(tolerance) / (2 * math.log(ratio)) - 1e-12))


def convergence_cycles_exact(stage, tolerance=CONVERGENCE_TOLERANCE):
    """Cycles from all capacitors at 0 V until V_LL at a cycle's end is within tolerance of its final value."""
    final = converter(stage, 0.0).start[VLL]
    durations = _durations(stage)
    full = np.eye(len(STATES))
    for connection in CYCLE:
        full = phase_matrix(stage, connection, durations[connection], 0.0) @ full
    state = np.zeros(len(STATES))
    state[ONE] = 1.0
    for cycle in range(1, CONVERGENCE_LIMIT + 1):
        state = full @ state
        if abs(state[VLL] - final) <= tolerance * final:
            return cycle
    raise ArithmeticError(f"V_LL did not converge in {CONVERGENCE_LIMIT} cycles")


# oscillator trim

def window_edges(frequency):
    """Expected count of both edges of osc over one clk_ref period."""
    return 2 * frequency * REFERENCE_PERIOD_S


@dataclass(frozen=True)
class OscTrim:
    code: int
    lowest: int
    highest: int
    frequency: float
    done: bool


def osc_search(freq_by_code):
    """The 4-bit successive approximation of the oscillator bias, as the trim logic runs it.

    A window holds the edges of one clk_ref period, so its count is the floor or the ceiling of
    2 f T_ref with the window's phase. A frequency with 62 to 63 edges a window can therefore go
    either way. The code reported is the likelier outcome (62.5 edges or fewer kept), and lowest and
    highest bound every outcome the phases allow.
    """
    def search(decide):
        # The guard window runs at code 1000 like the first step, so the step's own check covers it.
        code = START_CODE
        for bit in (3, 2, 1, 0):
            code |= 1 << bit
            edges = window_edges(freq_by_code[code])
            if edges < START_MIN:
                return code, False
            if not decide(edges, bit):
                code &= ~(1 << bit)
        return code, True

    code, done = search(lambda edges, bit: edges <= KEEP_MAX + 0.5)

    outcomes = set()
    for choices in range(16):
        outcomes.add(search(lambda edges, bit: edges <= KEEP_MAX or (edges < KEEP_MAX + 1 and bool(choices >> bit & 1))))
    codes = [outcome for outcome, _ in outcomes]
    return OscTrim(code, min(codes), max(codes), freq_by_code[code], done)


def clock_power(params, code):
    # Without a table, the starved clock's power is taken to scale with its frequency.
    if params.clock_power_by_code is not None:
        return params.clock_power_by_code[code]
    return params.clock_power * params.freq_by_code[code] / params.freq_by_code[START_CODE]


def bias_power(params, code):
    if params.bias_power_by_code is not None:
        return params.bias_power_by_code[code]
    return params.bias_power


def stage_at(params, code):
    # The non-overlap delay comes from the same starved gates as the ring, so the dead time
    # measured at code 1000 is taken to scale with the period.
    frequency = params.freq_by_code[code]
    dead_time = params.dead_time * params.freq_by_code[START_CODE] / frequency
    return Stage(params.vin, frequency, dead_time, params.c_fly, params.c_out, params.c_bottom, params.r_on)


# converter efficiency

@dataclass(frozen=True)
class OperatingPoint:
    load: float
    vll: float
    ripple: float
    efficiency: float
    p_out: float
    p_in: float
    p_stage: float
    p_bottom: float
    p_gate: float
    p_clock: float
    p_bias: float
    p_regulator: float
    p_leak: float
    p_top: float
    r_out: float


def operating_point(params, load, code=None):
    """V_LL, ripple and converter efficiency at a load current on vout, as the steady bench measures them.

    The output is V_LL times the current into the regulator (load and the regulator's own draw from
    vll). The input is everything taken from vin by the dividers, their gate drive, the clock, the
    bias, the regulator and the stage's leakage.
    """
    if code is None:
        code = osc_search(params.freq_by_code).code
    stage = stage_at(params, code)
    into_regulator = load + params.regulator_i_vll
    from_vll = into_regulator + params.leak_vll
    solution = converter(stage, from_vll)
    without_bottom = converter(replace(stage, c_bottom=0.0), from_vll)

    p_stage = params.vin * solution.input_current
    p_gate = params.vin * params.q_gate * stage.frequency
    p_clock = clock_power(params, code)
    p_bias = bias_power(params, code)
    p_regulator = params.vin * params.regulator_i_vin
    p_leak = params.vin * params.leak_vin
    # Each top plate's parasitic is charged from V_LL to vin in the series phase and gives its charge back
    # to vll in the parallel one, which loses c_top (vin - V_LL)^2 f a divider.
    p_top = 2 * params.c_top * (params.vin - solution.vll) ** 2 * stage.frequency
    p_in = p_stage + p_gate + p_clock + p_bias + p_regulator + p_leak + p_top
    p_out = solution.vll * into_regulator
    unloaded = converter(stage, 0.0).vll
    return OperatingPoint(
        load=load,
        vll=solution.vll,
        ripple=solution.ripple,
        efficiency=p_out / p_in,
        p_out=p_out,
        p_in=p_in,
        p_stage=p_stage,
        p_bottom=p_stage - params.vin * without_bottom.input_current,
        p_gate=p_gate,
        p_clock=p_clock,
        p_bias=p_bias,
        p_regulator=p_regulator,
        p_leak=p_leak,
        p_top=p_top,
        r_out=(unloaded - solution.vll) / from_vll if from_vll > 0 else math.nan,
    )


def load_sweep(params, loads=LOAD_SWEEP_A):
    """Operating points from 0.3 to 30 uA at the trimmed oscillator code."""
    code = osc_search(params.freq_by_code).code
    return [operating_point(params, load, code) for load in loads]


def capacitor_sweep(params, factors=CAPACITOR_FACTORS, load=10e-6, flying=True, output=True):
    """Operating points with the flying and output arrays scaled by each factor, for ripple against size."""
    points = []
    for factor in factors:
        scaled = replace(
            params,
            c_fly=params.c_fly * factor if flying else params.c_fly,
            c_out=params.c_out * factor if output else params.c_out,
            c_bottom=params.c_bottom * factor if flying else params.c_bottom,
        )
        points.append((factor, operating_point(scaled, load)))
    return points


# replica-current trim

def trim_table(one_hot):
    """Replica current at all 16 codes from the currents at the one-hot codes, each bit adding its own step."""
    base = one_hot[0]
    steps = [one_hot[1 << bit] - base for bit in range(4)]
    return np.array([base + sum(steps[bit] for bit in range(4) if code >> bit & 1) for code in range(16)])


def nearest_code(currents, target=REPLICA_TARGET_A):
    return int(np.argmin(np.abs(np.asarray(currents) - target)))


@dataclass(frozen=True)
class ReplicaTrim:
    untrimmed_worst: float
    untrimmed_sigma: float
    residual_worst: float
    lowest_code: int
    highest_code: int
    drift_included: bool
    untrimmed: tuple = ()
    residuals: tuple = ()


def replica_trim(params, draws=DRAWS, seed=SEED):
    """Replica-current error over mismatch draws at code 1000 and after the nearest-code trim.

    A draw scales the replica current at every code by exp(e), e normal with replica_sigma_rel at the
    corner's temperature. In weak inversion e comes from threshold offsets, so it scales with 1/T.
    The code is chosen at 27 C when tables at other temperatures are given (the bench reads the 27 C one at
    1.2 V too, where the trim runs) and held at each of them;
    otherwise it is chosen and judged on the corner's own table, with no drift term.
    """
    corner_table = trim_table(params.replica_by_code)
    if params.replica_by_temp is None:
        tables = {params.temp_c: corner_table}
        trim_temp = params.temp_c
    else:
        tables = {temp: trim_table(table) for temp, table in params.replica_by_temp.items()}
        tables.setdefault(params.temp_c, corner_table)
        trim_temp = TRIM_TEMP_C

    def scale(temp):
        return (trim_temp + KELVIN) / (temp + KELVIN)

    rng = np.random.default_rng(seed)
    offsets = rng.normal(0.0, params.replica_sigma / scale(params.temp_c), draws)

    untrimmed = corner_table[UNTRIMMED_CODE] * np.exp(offsets * scale(params.temp_c)) / REPLICA_TARGET_A - 1
    codes = [nearest_code(tables[trim_temp] * math.exp(offset)) for offset in offsets]
    residuals = [
        max(abs(table[code] * math.exp(offset * scale(temp)) / REPLICA_TARGET_A - 1) for temp, table in tables.items())
        for code, offset in zip(codes, offsets)
    ]
    residual = max(residuals)
    return ReplicaTrim(
        untrimmed_worst=float(np.max(np.abs(untrimmed))),
        untrimmed_sigma=float(np.std(untrimmed)),
        residual_worst=residual,
        lowest_code=min(codes),
        highest_code=max(codes),
        drift_included=params.replica_by_temp is not None,
        untrimmed=tuple(float(value) for value in untrimmed),
        residuals=tuple(residuals),
    )


# report

def figures(params, load):
    """The model's figures at one load current, as (name, value) pairs."""
    osc = osc_search(params.freq_by_code)
    point = operating_point(params, load, osc.code)
    stage = stage_at(params, osc.code)
    trim = replica_trim(params)
    rows = [
        ("iload_ua", load * 1e6),
        ("vll_v", point.vll),
        ("vll_ripple_mvpp", point.ripple * 1e3),
        ("converter_pct", point.efficiency * 100),
        ("r_out_ohm", point.r_out),
        ("r_ssl_ohm", ssl_resistance(stage)),
        ("r_fsl_ohm", fsl_resistance(stage)),
        ("p_out_uw", point.p_out * 1e6),
        ("p_in_uw", point.p_in * 1e6),
        ("p_stage_uw", point.p_stage * 1e6),
        ("p_bottom_uw", point.p_bottom * 1e6),
        ("p_gate_uw", point.p_gate * 1e6),
        ("p_clock_uw", point.p_clock * 1e6),
        ("p_bias_uw", point.p_bias * 1e6),
        ("p_regulator_uw", point.p_regulator * 1e6),
        ("p_leak_uw", point.p_leak * 1e6),
        ("p_top_uw", point.p_top * 1e6),
        ("osc_code", osc.code),
        ("osc_code_lowest", osc.lowest),
        ("osc_code_highest", osc.highest),
        ("osc_done", int(osc.done)),
        ("osc_freq_mhz", osc.frequency * 1e-6),
        ("dead_time_ns", stage.dead_time * 1e9),
        ("convergence_cycles", convergence_cycles(params.c_fly, params.c_out)),
        ("convergence_cycles_exact", convergence_cycles_exact(stage)),
        ("replica_untrimmed_pct", trim.untrimmed_worst * 100),
        ("replica_untrimmed_sigma_pct", trim.untrimmed_sigma * 100),
        ("trim_residual_pct", trim.residual_worst * 100),
        ("trim_code_lowest", trim.lowest_code),
        ("trim_code_highest", trim.highest_code),
        ("trim_drift_included", int(trim.drift_included)),
    ]
    if params.noise_vrms is not None:
        rows.append(("vout_noise_estimate_uvrms", params.noise_vrms * 1e6))
        if params.noise_band is not None:
            rows.append(("vout_noise_band_low_hz", params.noise_band[0]))
            rows.append(("vout_noise_band_high_hz", params.noise_band[1]))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Yersub model figures from a model parameters file")
    parser.add_argument("parameters", help="JSON file written by the model parameters bench")
    parser.add_argument("--iload", type=float, default=10e-6, help="load current on vout in A (default 10e-6)")
    options = parser.parse_args(argv)
    if not (math.isfinite(options.iload) and options.iload > 0):
        parser.error(f"--iload: {options.iload!r} must be a positive current")

    try:
        params = load_parameters(options.parameters)
        rows = figures(params, options.iload)
    except (ParameterError, ArithmeticError, np.linalg.LinAlgError) as error:
        print(f"yersub_model: {error}", file=sys.stderr)
        return 2

    print(f"model: {params.corner}, {params.vin:g} V, {params.temp_c:g} C, from {options.parameters}", file=sys.stderr)
    if params.noise_vrms is None:
        print("model: no regulator.noise_vrms in the parameters, so no noise figure is printed", file=sys.stderr)
    if params.replica_by_temp is None:
        print("model: no replica tables at other temperatures, so the trim residual has no drift term", file=sys.stderr)
    for name, value in rows:
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"model_{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
