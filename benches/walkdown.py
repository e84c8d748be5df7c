#!/usr/bin/env python3
"""ilmcap walk down through the light-load codes at 1 uA."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
from converter_runs import RunError, log, walkdown_run  # noqa: E402

LOAD_A = 1e-6
START_CODE = 6
START_V = 1.53
LIMIT_S = 400e-6


def main():
    vin = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    # Start at code 6 with the output 30 mV above its target; the loop then steps down, each
    # step at the falling clock edge where the trigger switches, to the codes that 1 uA needs
    figures = walkdown_run("walkdown", vin=vin, temp=temp, load=LOAD_A, start_code=START_CODE, start_v=START_V,
                           limit=LIMIT_S)
    periods = ", ".join(f"{code}: {length:.2f}" for code, length in figures["code_periods_us"].items())
    log(f"walkdown: codes {figures['code_low']:.0f} to {figures['code_high']:.0f}, median periods (us) {periods}")
    log(f"walkdown: longest period {figures['period_longest_ratio']:.2f} times code "
        f"{figures['period_longest_code']:.0f}'s at {figures['period_longest_at_us']:.1f} us, shortest "
        f"{figures['period_shortest_ratio']:.3f} times code {figures['period_shortest_code']:.0f}'s at "
        f"{figures['period_shortest_at_us']:.1f} us")
    log(f"walkdown: {figures['vout_v']:.4f} V over {figures['cycles']:.0f} cycles in "
        f"{figures['window_us']:.1f} us, {figures['cpu_s']:.0f} s")

    print(f"vout_1u_v = {figures['vout_v']:.5f}")
    print(f"eff_1u_pct = {figures['eff_pct']:.2f}")
    print(f"vout_low_v = {figures['vout_low_v']:.5f}")
    print(f"vout_low_all_v = {figures['vout_low_all_v']:.5f}")
    print(f"cycles = {figures['cycles']:.0f}")
    print(f"code_lowest = {figures['code_low']:.0f}")
    print(f"code_highest = {figures['code_high']:.0f}")
    print(f"period_longest_ratio = {figures['period_longest_ratio']:.4f}")
    print(f"period_shortest_ratio = {figures['period_shortest_ratio']:.4f}")
    print(f"low_half_fires = {figures['low_half_fires']:.0f}")
    print(f"cpu_s = {figures['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, KeyError, OSError, ValueError) as error:
        print(f"walkdown: {error}", file=sys.stderr)
        sys.exit(1)
