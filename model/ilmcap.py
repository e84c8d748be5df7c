"""ilmcap converter model."""

import json
import math

TARGET_V = 1.5

# Series-parallel 3:2 stage: each cycle takes 2q from vin and gives 3q to vout
OUTPUT_SHARE = 3.0
INPUT_SHARE = 2.0

# Share of a cycle's output charge that arrives in phase 2, after the falling clock edge
PHASE2_SHARE = 1.0 / 3.0

# The double-half rule holds its code when fires come on every other edge
HOLD_FIRES_PER_EDGE = 0.5

VIN_TOLERANCE_V = 1e-3


class ModelError(RuntimeError):
    pass


# Parameter file

STAGE_KEYS = ("vin_v", "output_v", "charge_in_c", "charge_out_c", "driver_in_c", "driver_out_c", "idle_in_a",
              "idle_out_a", "output_f")


def _number(value, where, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"parameter {where} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ModelError(f"parameter {where} is not finite: {value!r}")
    if positive and value <= 0:
        raise ModelError(f"parameter {where} must be positive: {value!r}")
    return float(value)


def _field(table, key, where):
    if not isinstance(table, dict):
        raise ModelError(f"parameter {where} is not a table")
    if key not in table:
        raise ModelError(f"parameter file has no {where}.{key}" if where else f"parameter file has no {key}")
    return table[key]


def _list(value, where, length=None, positive=False):
    if not isinstance(value, list) or not value:
        raise ModelError(f"parameter {where} is not a list of numbers")
    if length is not None and len(value) != length:
        raise ModelError(f"parameter {where} has {len(value)} entries, not {length}")
    return [_number(item, f"{where}[{index}]", positive) for index, item in enumerate(value)]


def _by_temperature(value, where, length=None):
    """Table keyed by temperature in C, as the benches write it ("27", "-40")."""
    if not isinstance(value, dict) or not value:
        raise ModelError(f"parameter {where} is not a table by temperature")
    table = {}
    for key, item in value.items():
        try:
            temp = float(key)
        except ValueError as error:
            raise ModelError(f"parameter {where} has a key that is not a temperature: {key!r}") from error
        if length is None:
            table[temp] = _number(item, f"{where}[{key}]")
        else:
            table[temp] = _list(item, f"{where}[{key}]", length, positive=True)
    return table


def check_parameters(raw):
    """Check a parameter table and return it with numbers in place; anything missing or garbled fails."""
    if not isinstance(raw, dict):
        raise ModelError("parameter file does not hold a table")
    divider = _field(raw, "divider", "")
    comparator = _field(raw, "comparator", "")
    stages = _field(raw, "stage", "")
    if not isinstance(stages, list) or not stages:
        raise ModelError("parameter stage is not a list of stage runs")
    checked = {
        "vref_v": _number(_field(raw, "vref_v", ""), "vref_v", positive=True),
        "bias_a": _number(_field(raw, "bias_a", ""), "bias_a"),
        "divider": {"tap_ratio": _by_temperature(_field(divider, "tap_ratio", "divider"), "divider.tap_ratio", 16)},
        "comparator": {"trip_v": _by_temperature(_field(comparator, "trip_v", "comparator"), "comparator.trip_v")},
        "stage": [],
    }
    if "current_a" in divider:
        checked["divider"]["current_a"] = _number(divider["current_a"], "divider.current_a")
    for key in ("decision_charge_c", "leakage_a", "noise_v_rms", "noise_bandwidth_hz"):
        if key in comparator:
            checked["comparator"][key] = _number(comparator[key], f"comparator.{key}")
    if "oscillator" in raw:
        oscillator = raw["oscillator"]
        frequencies = _list(_field(oscillator, "frequency_hz", "oscillator"), "oscillator.frequency_hz", positive=True)
        currents = _list(_field(oscillator, "current_a", "oscillator"), "oscillator.current_a", len(frequencies))
        if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
            raise ModelError("parameter oscillator.frequency_hz does not rise with the code")
        checked["oscillator"] = {"frequency_hz": frequencies, "current_a": currents}
    for index, stage in enumerate(stages):
        where = f"stage[{index}]"
        entry = {key: _number(_field(stage, key, where), f"{where}.{key}") for key in STAGE_KEYS}
        for key in ("vin_v", "output_v", "charge_out_c", "output_f"):
            _number(entry[key], f"{where}.{key}", positive=True)
        if entry["vin_v"] <= 1.5 * entry["output_v"]:
            raise ModelError(f"parameter {where} was run from {entry['vin_v']} V, too low for a 3:2 stage")
        checked["stage"].append(entry)
    for key in ("corner", "generator"):
        if key in raw:
            checked[key] = raw[key]
    return checked


def load_parameters(path):
    """Read and check the parameter file that the model bench writes."""
    try:
        with open(path) as handle:
            raw = json.load(handle)
    except FileNotFoundError as error:
        raise ModelError(f"no parameter file {path}; run the model bench, which writes it") from error
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"can't read parameter file {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise ModelError(f"parameter file {path} is not valid JSON: {error}") from error
    return check_parameters(raw)


def require(parameters, block, key):
    if block not in parameters or key not in parameters[block]:
        raise ModelError(f"parameter file has no {block}.{key}, which this figure needs")
    return parameters[block][key]


def at_temperature(table, temp, what):
    """Value at temp, interpolated linearly between the temperatures that were simulated."""
    temps = sorted(table)
    for known in temps:
        if abs(known - temp) < 1e-9:
            return table[known]
    below = [known for known in temps if known < temp]
    above = [known for known in temps if known > temp]
    if not below or not above:
        raise ModelError(f"{what} was simulated at {', '.join(f'{t:g}' for t in temps)} C, not around {temp:g} C")
    low, high = below[-1], above[0]
    share = (temp - low) / (high - low)
    if isinstance(table[low], list):
        return [a + share * (b - a) for a, b in zip(table[low], table[high])]
    return table[low] + share * (table[high] - table[low])


# Power stage

def charge_out(flying_f, vin, vout):
    """Output charge of one full cycle, q_out = 3 C (Vin - 1.5 Vout)."""
    return OUTPUT_SHARE * flying_f * (vin - OUTPUT_SHARE / INPUT_SHARE * vout)


def charge_in(output_c, loss_c=0.0):
    """Input charge of one cycle: two thirds of the output charge, and the charge that never reaches vout."""
    return INPUT_SHARE / OUTPUT_SHARE * output_c + loss_c


def flying_capacitance(stage):
    """Each flying capacitor's value as the stage run delivered it."""
    return stage["charge_out_c"] / (OUTPUT_SHARE * (stage["vin_v"] - OUTPUT_SHARE / INPUT_SHARE * stage["output_v"]))


def charge_loss(stage):
    return stage["charge_in_c"] - charge_in(stage["charge_out_c"])


def nearest_stage(parameters, vin):
    return min(parameters["stage"], key=lambda stage: abs(stage["vin_v"] - vin))


def stage_at(parameters, vin):
    stage = nearest_stage(parameters, vin)
    if abs(stage["vin_v"] - vin) > VIN_TOLERANCE_V:
        runs = ", ".join(f"{entry['vin_v']:g}" for entry in parameters["stage"])
        raise ModelError(f"the stage was run from {runs} V, not from {vin:g} V")
    return stage


def jump(parameters, vin, vout):
    """Output step of one fire, q_out / Cout. The capacitors come from the run nearest vin."""
    stage = nearest_stage(parameters, vin)
    output_c = charge_out(flying_capacitance(stage), vin, vout)
    if output_c <= 0:
        raise ModelError(f"a 3:2 stage from {vin:g} V can't lift {vout:.3f} V")
    return output_c / stage["output_f"]


# Regulation

def decision_level(vref, trip, ratio):
    """Output at which the comparator stops firing, (vref + trip) / ratio."""
    return (vref + trip) / ratio


def mean_above_level(jump_v, fires_per_edge=HOLD_FIRES_PER_EDGE):
    """Mean output above the decision level.

    A fire lifts the output by a jump, so the output sits half a jump above its level at the fire
    edge on average. Two things lower that: the output at the fire edge lies on average half the
    droop between edges below the decision level, and the phase 2 third of the jump comes half a
    clock period late. With r fires per edge the droop between edges is r jumps, and the two come
    to r/2 + r/6 of a jump.
    """
    lag = fires_per_edge / 2 + PHASE2_SHARE * fires_per_edge / 2
    return jump_v * (0.5 - lag)


def output_mean(parameters, vin, temp, trim):
    """Output mean, (vref + trip + ratio (jump/2 - lag)) / ratio, at the hold condition of the loop."""
    ratio = at_temperature(parameters["divider"]["tap_ratio"], temp, "the divider")[trim]
    trip = at_temperature(parameters["comparator"]["trip_v"], temp, "the comparator")
    level = decision_level(parameters["vref_v"], trip, ratio)
    vout = level
    for _ in range(4):
        vout = level + mean_above_level(jump(parameters, vin, vout))
    return vout


def settled_code(cycle_rate, frequencies):
    """Lowest code whose clock reaches twice the cycle rate, where the double-half rule holds."""
    if cycle_rate > frequencies[-1]:
        raise ModelError(f"{cycle_rate:.4g} cycles/s exceeds the top code's {frequencies[-1]:.4g} Hz")
    for code, frequency in enumerate(frequencies):
        if frequency >= 2 * cycle_rate:
            return code
    return len(frequencies) - 1


def controller_current(parameters, code, stage):
    """Current that the controller, divider and stage draw from vout at a code, between cycles."""
    oscillator = require(parameters, "oscillator", "current_a")[code]
    frequency = require(parameters, "oscillator", "frequency_hz")[code]
    decisions = frequency * require(parameters, "comparator", "decision_charge_c")
    comparator = require(parameters, "comparator", "leakage_a") + decisions
    divider = require(parameters, "divider", "current_a")
    return oscillator + comparator + divider + stage["idle_out_a"]


def cycle_point(parameters, vin, vout, load):
    """Code, cycle rate, ripple and input current at one load with the output at vout."""
    stage = stage_at(parameters, vin)
    frequencies = require(parameters, "oscillator", "frequency_hz")
    output_c = charge_out(flying_capacitance(stage), vin, vout)
    delivered_c = output_c - stage["driver_out_c"]
    if delivered_c <= 0:
        raise ModelError(f"the stage from {vin:g} V delivers no charge at {vout:.3f} V")

    # Settle the code and the cycle rate together
    code = settled_code(load / delivered_c, frequencies)
    for _ in range(len(frequencies)):
        demand = load + controller_current(parameters, code, stage)
        cycle_rate = demand / delivered_c
        following = settled_code(cycle_rate, frequencies)
        if following == code:
            break
        code = following
    else:
        raise ModelError(f"the code does not settle at {load:.3g} A")

    # Ripple is a jump and the droop between edges
    step = output_c / stage["output_f"]
    droop = demand / (stage["output_f"] * frequencies[code])

    # Input: cycles, idle currents and the bias
    cycle_c = charge_in(output_c, charge_loss(stage)) + stage["driver_in_c"]
    input_a = cycle_rate * cycle_c + stage["idle_in_a"] + parameters["bias_a"]
    return {
        "ripple_v": step + droop,
        "jump_v": step,
        "droop_v": droop,
        "code": code,
        "cycle_rate_hz": cycle_rate,
        "controller_a": demand - load,
        "input_a": input_a,
        "efficiency": load * vout / (vin * input_a),
    }


def operating_point(parameters, vin, temp, load, trim):
    """Output mean, ripple, cycle rate, code and efficiency at one load."""
    vout = output_mean(parameters, vin, temp, trim)
    point = cycle_point(parameters, vin, vout, load)
    point["vout_v"] = vout
    return point


def output_noise(parameters, trim, temp):
    """Comparator input noise referred to the output (an estimate from .noise)."""
    ratio = at_temperature(parameters["divider"]["tap_ratio"], temp, "the divider")[trim]
    return require(parameters, "comparator", "noise_v_rms") / ratio


def best_code(outputs, target=TARGET_V):
    """Code whose output lies nearest the target, from a table of outputs by code."""
    if not outputs:
        raise ModelError("no outputs to compare")
    return min(outputs, key=lambda code: abs(outputs[code] - target))


def worst_deviation(outputs, target=TARGET_V):
    """Output furthest from the target, and its signed distance."""
    if not outputs:
        raise ModelError("no outputs to compare")
    worst = max(outputs, key=lambda value: abs(value - target))
    return worst, worst - target
