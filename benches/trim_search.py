#!/usr/bin/env python3
"""ilmcap trim search on the model, one mismatch sample."""

import json
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, ROOT)
import block_runs  # noqa: E402
from converter_runs import RunError, log, settings  # noqa: E402
from model.ilmcap import ModelError, best_code, check_parameters, output_mean, worst_deviation  # noqa: E402
from trim.procedure import search  # noqa: E402

TRIM_VIN = 3.0
TRIM_TEMP = 27
TARGET_V = 1.5
CENTRE_CODE = 8
VINS = (2.7, 3.0, 3.3)
TEMPS = (TRIM_TEMP, -40, 85)
PARAMETER_FILE = "trim_parameters.json"


def sample_parameters(header, netlist, folder):
    """The sample's taps and trip points, and the stage's capacitors; return them and the CPU seconds."""
    cpu = 0.0

    # Read every tap at each temperature
    log(f"trim_search: divider taps at {', '.join(f'{temp:g}' for temp in TEMPS)} C")
    divider, seconds = block_runs.run_deck(folder, "trim_divider", block_runs.divider_deck(header, netlist, TEMPS),
                                           block_runs.divider_names(TEMPS))
    cpu += seconds
    taps, divider_a = block_runs.read_divider(divider, TEMPS)

    # Find the comparator's trip point at each temperature
    log("trim_search: comparator trip points")
    comparator, seconds = block_runs.run_deck(
        folder, "trim_comparator",
        block_runs.comparator_deck(header, netlist, TEMPS, first_trials=10, later_trials=7, decisions=False),
        block_runs.comparator_names(TEMPS, decisions=False))
    cpu += seconds
    trips = block_runs.read_trips(comparator, TEMPS)

    # Take the stage's capacitors, which set the jump of a fire
    log(f"trim_search: power stage from {TRIM_VIN:g} V")
    stage, seconds = block_runs.run_deck(folder, "trim_stage",
                                         block_runs.stage_deck(header, netlist, TRIM_TEMP, [TRIM_VIN]),
                                         block_runs.stage_names([TRIM_VIN]))
    cpu += seconds

    parameters = {
        "generator": "benches/trim_search.py",
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
        "vref_v": float(os.environ["SIGNOFF_VREF"]),
        "bias_a": float(os.environ["SIGNOFF_IBIAS"]),
        "divider": {"tap_ratio": taps, "current_a": divider_a},
        "comparator": {"trip_v": trips},
        "stage": block_runs.read_stage(stage, [TRIM_VIN]),
    }
    return parameters, cpu


def main():
    header, netlist, folder = settings()

    # Simulate the sample's blocks and keep their parameters
    raw, cpu = sample_parameters(header, netlist, folder)
    with open(os.path.join(folder, PARAMETER_FILE), "w") as handle:
        json.dump(raw, handle, indent=1)
    parameters = check_parameters(raw)

    # Search the trim at 27 C and 3.0 V, and find the best code by trying all
    def measure(code):
        return output_mean(parameters, TRIM_VIN, TRIM_TEMP, code)

    code, trials = search(measure, TARGET_V)
    outputs = {trial: measure(trial) for trial in range(16)}
    best = best_code(outputs, TARGET_V)
    log(f"trim_search: search chose code {code} in {len(trials)} trials, best code {best}")

    # Hold the trimmed code across supply and temperature
    trimmed = [output_mean(parameters, vin, temp, code) for vin in VINS for temp in TEMPS]
    _, deviation = worst_deviation(trimmed, TARGET_V)
    log(f"trim_search: trimmed output {min(trimmed):.4f} to {max(trimmed):.4f} V")

    trip = parameters["comparator"]["trip_v"][TRIM_TEMP]
    print(f"code_error = {abs(code - best)}")
    print(f"trim_code = {code}")
    print(f"best_code = {best}")
    print(f"search_trials = {len(trials)}")
    print(f"offset_mv = {-1e3 * trip:.4f}")
    print(f"setpoint_v = {outputs[CENTRE_CODE]:.5f}")
    print(f"vout_trimmed_v = {outputs[code]:.5f}")
    print(f"trimmed_worst_mv = {1e3 * abs(deviation):.3f}")
    print(f"trimmed_low_v = {min(trimmed):.5f}")
    print(f"trimmed_high_v = {max(trimmed):.5f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, ModelError, KeyError, OSError, ValueError) as error:
        print(f"trim_search: {error}", file=sys.stderr)
        sys.exit(1)
