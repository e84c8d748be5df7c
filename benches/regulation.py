#!/usr/bin/env python3
"""ilmcap regulation after trim."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
from converter_runs import RunError, log, run_converter, search_trim  # noqa: E402

TRIM_VIN = 3.0
TRIM_TEMP = 27
HEAVY = 20e-6
LIGHT = 1e-6


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vin = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    # Search the trim at 27 C and 3.0 V, 20 uA
    def measure(code):
        figures = run_converter(folder, f"trim{code}", vin=TRIM_VIN, temp=TRIM_TEMP, load=HEAVY,
                                trim=code, settle_fires=8, measured_fires=8)
        log(f"regulation: trim code {code} gives {figures['run_vout']:.4f} V")
        return figures["run_vout"]

    code, _ = search_trim(measure)
    log(f"regulation: trim code {code} chosen")

    # Measure at the corner's temperature and this Vin
    heavy = run_converter(folder, "heavy", vin=vin, temp=temp, load=HEAVY, trim=code,
                          settle_fires=15, measured_fires=20)
    log(f"regulation: 20 uA done, {heavy['run_vout']:.4f} V")
    # Allow a longer step at 1 uA, where the clock period is several microseconds
    light = run_converter(folder, "light", vin=vin, temp=temp, load=LIGHT, trim=code,
                          settle_fires=8, measured_fires=8, max_step=100e-9)
    log(f"regulation: 1 uA done, {light['run_vout']:.4f} V")

    print(f"trim_code = {code}")
    print(f"vout_20u_v = {heavy['run_vout']:.5f}")
    print(f"ripple_20u_mv = {heavy['run_ripple']:.3f}")
    print(f"eff_20u_pct = {heavy['run_efficiency']:.3f}")
    print(f"code_span_20u = {heavy['run_span']:.0f}")
    print(f"vout_1u_v = {light['run_vout']:.5f}")
    print(f"ripple_1u_mv = {light['run_ripple']:.3f}")
    print(f"eff_1u_pct = {light['run_efficiency']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, KeyError, OSError) as error:
        print(f"regulation: {error}", file=sys.stderr)
        sys.exit(1)
