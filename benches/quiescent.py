#!/usr/bin/env python3
"""ilmcap input current at zero load."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
from converter_runs import RunError, log, quiescent_run  # noqa: E402


def main():
    vin = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    # Average over 2 whole pulse intervals after the first burst, at floor 0
    log(f"quiescent: zero load at {vin} V")
    figures = quiescent_run("quiescent", vin=vin, temp=temp, intervals=2)
    log(f"quiescent: done in {figures['cpu_s']:.0f} s of CPU")

    print(f"iin_na = {figures['iin_na']:.3f}")
    print(f"interval_us = {figures['interval_us']:.2f}")
    print(f"cycles_per_burst = {figures['cycles_per_burst']:.2f}")
    print(f"vout_low_v = {figures['vout_low_v']:.4f}")
    print(f"vout_high_v = {figures['vout_high_v']:.4f}")
    print(f"code_highest = {figures['code_high']:.0f}")
    print(f"low_half_fires = {figures['low_half_fires']:.0f}")
    print(f"cpu_s = {figures['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, KeyError, OSError, ValueError) as error:
        print(f"quiescent: {error}", file=sys.stderr)
        sys.exit(1)
