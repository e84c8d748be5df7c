#!/usr/bin/env python3
"""ilmcap load step."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
from converter_runs import RunError, log, step_run  # noqa: E402

LIGHT = 1e-6
HEAVY = 20e-6
STEP_AT = 45e-6
EDGE = 1e-6
AFTER = 25e-6


def main():
    vin = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    lowest = {}
    low_half = 0
    cpu = 0.0

    # Step from 1 to 20 uA once the loop has settled at 1 uA, at floor 0 and floor 8
    for floor in (0, 8):
        figures = step_run(f"floor{floor}", vin=vin, temp=temp, floor=floor, light=LIGHT, heavy=HEAVY,
                           step_at=STEP_AT, edge=EDGE, after=AFTER)
        lowest[floor] = figures["vout_min_v"]
        low_half += figures["low_half_fires"]
        cpu += figures["cpu_s"]
        log(f"step: floor {floor}, {figures['vout_before_v']:.4f} V before, {lowest[floor]:.4f} V lowest")

    print(f"vout_min_v = {lowest[0]:.5f}")
    print(f"vout_min_floor8_v = {lowest[8]:.5f}")
    print(f"low_half_fires = {low_half:.0f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, KeyError, OSError, ValueError) as error:
        print(f"step: {error}", file=sys.stderr)
        sys.exit(1)
