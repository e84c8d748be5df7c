#!/usr/bin/env python3
"""ilmcap converter at 20 uA and the centre trim code."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
from converter_runs import RunError, converter_run, log  # noqa: E402

LOAD = 20e-6
CENTRE_CODE = 8


def main():
    vin = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    # Settle over 5 cycles from the code that the load needs, then measure 10
    log(f"converter: {LOAD * 1e6:.0f} uA at {vin} V, trim code {CENTRE_CODE}")
    figures = converter_run("converter", vin=vin, temp=temp, load=LOAD, trim=CENTRE_CODE,
                            settle_cycles=5, measured_cycles=10)
    log(f"converter: done in {figures['cpu_s']:.0f} s of CPU")

    print(f"vout_v = {figures['vout_v']:.5f}")
    print(f"code_span = {figures['code_span']:.0f}")
    print(f"code_highest = {figures['code_high']:.0f}")
    print(f"ripple_mv = {figures['ripple_mv']:.3f}")
    print(f"eff_pct = {figures['eff_pct']:.3f}")
    print(f"cycle_rate_hz = {figures['cycle_rate_hz']:.5g}")
    print(f"low_half_fires = {figures['low_half_fires']:.0f}")
    print(f"cpu_s = {figures['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, KeyError, OSError, ValueError) as error:
        print(f"converter: {error}", file=sys.stderr)
        sys.exit(1)
