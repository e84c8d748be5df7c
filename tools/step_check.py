#!/usr/bin/env python3
"""Step halving check of the whole-converter figures."""

import argparse
import concurrent.futures
import os
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from converter_runs import FIGURE  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/ilmcap.toml"

# Bench, corner and Vin of each run; every figure of a run is compared at both steps
RUNS = (
    ("converter", "typical", None),
    ("converter", "slow_cold", None),
    ("regulation", "typical", 3.0),
    ("regulation", "slow_cold", 3.0),
    ("quiescent", "typical", None),
    ("step", "typical", None),
    ("startup", "typical", None),
    ("startup", "slow_cold", None),
    ("startup", "fast_hot", None),
    ("walkdown", "typical", 2.7),
    ("walkdown", "typical", 3.0),
)

# Allowed movement when the maximum step is halved: output levels and efficiencies
OUTPUT_MV = 2.0
EFFICIENCY_POINTS = 1.0


def read_figures(path):
    """Figures a bench printed as 'name = number' in its command log."""
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise RuntimeError(f"{path} holds no figures")
    return figures


def tolerance(name):
    """Allowed movement of a figure, or None where the check sets no bound."""
    if name.endswith("_v"):
        return OUTPUT_MV / 1000
    if name.startswith("eff"):
        return EFFICIENCY_POINTS
    return None


def run_bench(bench, corner, vin, scale, out):
    """Run one bench through signoff at one step scale and keep its command log."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    if vin is not None:
        command += ["--at", f"vdd={vin}"]
    environment = dict(os.environ, ILMCAP_STEP_SCALE=str(scale))
    print(f"step check: {bench} at {corner}, step scale {scale}", flush=True)
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    where = corner if vin is None else f"{corner}_vdd_{vin}"
    folder = os.path.join(ROOT, "build", "signoff", f"ilmcap.sim.{bench}", "spec", bench, where)
    label = f"{bench}_{corner}_{scale}"
    with open(os.path.join(out, f"{label}.out"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    log = os.path.join(folder, "command.log")
    if not os.path.exists(log):
        raise RuntimeError(f"{bench} at {corner} left no command log (exit {result.returncode})")
    kept = os.path.join(out, f"{label}.log")
    shutil.copy(log, kept)
    return read_figures(kept)


def check_bench(bench, runs, out):
    """Both step scales of every run of one bench, one after the other in its own folder."""
    lines = []
    failures = 0
    for corner, vin in runs:
        try:
            full = run_bench(bench, corner, vin, 1.0, out)
            half = run_bench(bench, corner, vin, 0.5, out)
        except RuntimeError as error:
            lines.append(f"{bench} {corner}: not run, {error}")
            failures += 1
            continue
        for name in sorted(full):
            if name not in half:
                lines.append(f"{bench} {corner} {name}: missing at half step")
                failures += 1
                continue
            allowed = tolerance(name)
            moved = half[name] - full[name]
            verdict = ""
            if allowed is not None:
                verdict = "holds" if abs(moved) <= allowed else "MOVES"
                failures += verdict == "MOVES"
            lines.append(f"{bench} {corner} {name}: {full[name]:.6g} at the bench step, {half[name]:.6g} at half, "
                         f"moved {moved:+.4g} {verdict}")
    return lines, failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "step_check"))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--bench", action="append", help="check only this bench (may be repeated)")
    arguments = parser.parse_args()
    os.makedirs(arguments.out, exist_ok=True)

    # Group runs by bench, since signoff empties a bench's folder at each run
    benches = {}
    for bench, corner, vin in RUNS:
        if arguments.bench and bench not in arguments.bench:
            continue
        benches.setdefault(bench, []).append((corner, vin))

    report = []
    failures = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        jobs = {pool.submit(check_bench, bench, runs, arguments.out): bench for bench, runs in benches.items()}
        for job in concurrent.futures.as_completed(jobs):
            lines, count = job.result()
            report += lines
            failures += count

    report.sort()
    name = "report.txt" if not arguments.bench else f"report_{'_'.join(arguments.bench)}.txt"
    with open(os.path.join(arguments.out, name), "w") as handle:
        handle.write("\n".join(report) + "\n")
    print("\n".join(report))
    print(f"step check: {failures} figures moved past their bound or did not run")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
