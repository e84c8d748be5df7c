#!/usr/bin/env python3
"""Crossing runs of the controller blocks."""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "crossings/crossings.toml"
OUTPUT = "build/crossings"
BENCHES = ["offset", "ratios", "divider"]
CORNERS = [
    "ss_cold", "ff_hot", "ss_cold_rc_low", "ff_hot_rc_high",
    "ss_cold_1v40", "ff_hot_1v40", "ss_cold_1v15", "ff_hot_1v15",
]
BROWN_OUT = ("ss_cold_1v15", "ff_hot_1v15")

# Figures that every run must print
FIGURES = {
    "offset": ["offset_mv", "decisions_ok", "tdecide_ns"],
    "ratios": ["freq_code11_hz", "ratio_min", "ratio_max"],
    "divider": ["ratio_code0", "ratio_code8", "ratio_code15", "settle_us_code0", "settle_us_code15"],
}

# Limits of the crossing table
CODE11_MIN_HZ = 3e6
RATIO_MIN = 1.6
RATIO_MAX = 2.2
DECISION_MAX_NS = 20
SETTLE_MAX_US = 5


def read_figures(path):
    """Figures printed as 'name = number' in one run log."""
    figures = {}
    try:
        with open(path) as handle:
            for line in handle:
                match = re.match(r"^([A-Za-z_0-9]+) = (\S+)\s*$", line)
                if match:
                    try:
                        figures[match.group(1)] = float(match.group(2))
                    except ValueError:
                        pass
    except OSError:
        pass
    return figures


def judge(corner, figures):
    """Failed checks of one corner, as short phrases."""
    failures = []
    for bench, names in FIGURES.items():
        missing = [name for name in names if name not in figures.get(bench, {})]
        if missing:
            failures.append(f"{bench} printed no {', '.join(missing)}")
    offset = figures.get("offset", {})
    ratios = figures.get("ratios", {})
    divider = figures.get("divider", {})
    if offset.get("decisions_ok", 1) != 1:
        failures.append("comparator decided wrongly at 1 mV")
    if corner not in BROWN_OUT:
        if offset.get("tdecide_ns", 0) > DECISION_MAX_NS:
            failures.append(f"decision {offset['tdecide_ns']:.1f} ns")
        if ratios.get("freq_code11_hz", CODE11_MIN_HZ) < CODE11_MIN_HZ:
            failures.append(f"code 11 at {ratios['freq_code11_hz'] / 1e6:.2f} MHz")
        if ratios.get("ratio_min", RATIO_MIN) < RATIO_MIN or ratios.get("ratio_max", RATIO_MAX) > RATIO_MAX:
            failures.append(f"ratios {ratios['ratio_min']:.3f} to {ratios['ratio_max']:.3f}")
    elif ratios.get("ratio_min", 2) <= 1:
        failures.append(f"frequency not monotonic in the code (ratio {ratios['ratio_min']:.3f})")
    for code in (0, 15):
        settle = divider.get(f"settle_us_code{code}", 0)
        if settle > SETTLE_MAX_US:
            failures.append(f"code {code} settles in {settle:.1f} us")
    return failures


def cell(value, scale=1.0, digits=3):
    return "-" if value is None else f"{value * scale:.{digits}f}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas between them")
    parser.add_argument("--table-only", action="store_true", help="tabulate the last runs and simulate nothing")
    arguments = parser.parse_args()
    corners = arguments.corners.split(",")
    os.chdir(ROOT)

    # Run every bench at every crossing corner, two simulations at a time
    if not arguments.table_only:
        command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(corners), "-j", "2", "--out", OUTPUT]
        print("crossings: " + " ".join(command), flush=True)
        subprocess.run(command, check=False)

    # Collect the figures and judge each corner
    rows = []
    failed = False
    for corner in corners:
        figures = {
            bench: read_figures(os.path.join(OUTPUT, "spec", bench, corner, "run.log")) for bench in BENCHES
        }
        failures = judge(corner, figures)
        failed = failed or bool(failures)
        offset, ratios, divider = figures["offset"], figures["ratios"], figures["divider"]
        rows.append([
            corner,
            cell(offset.get("offset_mv"), digits=2),
            cell(offset.get("tdecide_ns"), digits=1),
            cell(ratios.get("freq_code11_hz"), 1e-6, 2),
            cell(ratios.get("ratio_min")),
            cell(ratios.get("ratio_max")),
            cell(divider.get("ratio_code8"), digits=4),
            cell(max(divider.get("settle_us_code0", 0), divider.get("settle_us_code15", 0)), digits=2),
            "; ".join(failures) if failures else "pass",
        ])
        print(f"crossings: {corner}: {rows[-1][-1]}", flush=True)

    # Write the table
    header = ["Corner", "Offset (mV)", "Decision (ns)", "Code 11 (MHz)", "Ratio min", "Ratio max",
              "Ratio at code 8", "Settling (us)", "Result"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    table = os.path.join(OUTPUT, "table.md")
    os.makedirs(OUTPUT, exist_ok=True)
    with open(table, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"crossings: table written to {table}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
