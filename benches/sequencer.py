#!/usr/bin/env python3
"""ilmcap sequencer bench and reset test in Icarus."""

import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Name, sources, top module and the count that each simulation prints
SIMULATIONS = (
    ("bench", ("benches/sequencer_model.sv", "rtl/sequencer.sv", "benches/sequencer_bench.sv"),
     "sequencer_bench", "failures"),
    ("reset", ("rtl/sequencer.sv", "benches/sequencer_reset.sv"), "sequencer_reset", "unknown_outputs"),
)


class BenchError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def read_count(text, name):
    """Return the count printed once as 'name = N' on a line of its own."""
    values = re.findall(rf"^{re.escape(name)} = (.*?)\s*$", text, re.MULTILINE)
    if not values:
        raise BenchError(f"simulation printed no {name}")
    if len(values) > 1:
        raise BenchError(f"simulation printed {name} {len(values)} times")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"{name} is not a count: {values[0]!r}")
    return int(values[0])


def read_figure(text, name):
    """Return a simulation's figure, after checking that it reached its checks."""
    if read_count(text, "checks") == 0:
        raise BenchError("simulation made no checks")
    return read_count(text, name)


def run(command, folder, log_name):
    """Run one tool in folder, keep its output in a log, and fail on a non-zero exit."""
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, log_name), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited {result.returncode}, see {os.path.join(folder, log_name)}")
    return result.stdout


def simulate(folder, name, sources, top, figure):
    """Build and run one simulation and return its figure."""
    image = os.path.join(folder, f"{name}.vvp")
    if os.path.exists(image):
        os.unlink(image)
    paths = [os.path.join(ROOT, source) for source in sources]
    run(["iverilog", "-g2012", "-s", top, "-o", image] + paths, folder, f"{name}_build.log")
    output = run(["vvp", "-n", image], folder, f"{name}.log")
    return read_figure(output, figure)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "sequencer")
    os.makedirs(folder, exist_ok=True)

    # Build and run each simulation
    figures = {}
    for name, sources, top, figure in SIMULATIONS:
        log(f"sequencer: {name} in {folder}")
        figures[figure] = simulate(folder, name, sources, top, figure)
        log(f"sequencer: {name} done, {figure} = {figures[figure]}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for _, _, _, figure in SIMULATIONS:
        print(f"{figure} = {figures[figure]}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"sequencer: {error}", file=sys.stderr)
        sys.exit(1)
