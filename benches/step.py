#!/usr/bin/env python3
"""ilmcap load step."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
from converter_runs import RunError, log, run_deck, step_deck  # noqa: E402

FIGURES = ("run_vout_before", "run_vout_min")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vin = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    lowest = {}

    # Step from 1 to 20 uA once the loop has walked down at 1 uA
    for floor in (0, 8):
        figures = run_deck(folder, f"floor{floor}", step_deck, FIGURES, vin=vin, temp=temp, floor=floor,
                           light=1e-6, heavy=20e-6, step_at=400e-6, edge=1e-6, after=100e-6)
        lowest[floor] = figures["run_vout_min"]
        log(f"step: floor {floor}, {figures['run_vout_before']:.4f} V before, {lowest[floor]:.4f} V lowest")

    print(f"vout_min_v = {lowest[0]:.5f}")
    print(f"vout_min_floor8_v = {lowest[8]:.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, KeyError, OSError) as error:
        print(f"step: {error}", file=sys.stderr)
        sys.exit(1)
