#!/usr/bin/env python3
"""ilmcap start-up from a Vin ramp."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
from converter_runs import RunError, log, run_deck, startup_deck  # noqa: E402

FIGURES = ("run_vout_end", "run_vout_peak")
LATCHES = (("p1h", "p1hn"), ("p2h", "p2hn"))
NUDGE_V = 0.2


def latch_start(toward_on):
    # Nudge each level-shifter latch one way before vin rises
    lines = []
    for set_node, reset_node in LATCHES:
        high, low = (set_node, reset_node) if toward_on else (reset_node, set_node)
        lines.append(f"v(xdut.xdrivers.{high})={NUDGE_V} v(xdut.xdrivers.{low})=0")
    return ".ic " + " ".join(lines)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vin = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    finals = []

    # Ramp Vin from zero in 10 us and 100 us, with each latch started both ways
    for ramp, settle in ((10e-6, 90e-6), (100e-6, 60e-6)):
        for toward_on in (False, True):
            name = f"ramp{ramp * 1e6:.0f}us_{'on' if toward_on else 'off'}"
            figures = run_deck(folder, name, startup_deck, FIGURES, vin=vin, temp=temp, ramp=ramp,
                               load_ohm=75e3, initial=latch_start(toward_on), settle=settle)
            finals.append(figures["run_vout_end"])
            log(f"startup: {name} ends at {figures['run_vout_end']:.4f} V, peak {figures['run_vout_peak']:.4f} V")

    print(f"vout_end_v = {min(finals):.5f}")
    print(f"vout_end_highest_v = {max(finals):.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, KeyError, OSError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
