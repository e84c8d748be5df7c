#!/usr/bin/env python3
"""ilmcap start-up from a Vin ramp."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
from converter_runs import RunError, log, startup_run  # noqa: E402

LATCHES = (("p1h", "p1hn"), ("p2h", "p2hn"))
NUDGE_V = 0.2
LOAD_OHM = 75e3
COLD_LOAD_A = 20e-6
COLD_RAMP_S = 10e-6


def latch_start(toward_on):
    # Nudge each level-shifter latch one way before vin rises
    lines = []
    for set_node, reset_node in LATCHES:
        high, low = (set_node, reset_node) if toward_on else (reset_node, set_node)
        lines.append(f"v(xdut.xdrivers.{high})={NUDGE_V} v(xdut.xdrivers.{low})=0")
    return ".ic " + " ".join(lines)


def main():
    vin = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    finals = []
    peaks = []
    low_half = 0
    cpu = 0.0

    # Ramp Vin from zero in 10 us with each latch started toward on, and in 100 us toward off
    for ramp, toward_on in ((10e-6, True), (100e-6, False)):
        name = f"ramp{ramp * 1e6:.0f}us_{'on' if toward_on else 'off'}"
        figures = startup_run(name, vin=vin, temp=temp, ramp=ramp, load=f"rload vout 0 {LOAD_OHM}",
                              initial=latch_start(toward_on), settle_cycles=6, measured_cycles=3)
        finals.append(figures["vout_end_v"])
        peaks.append(figures["vout_peak_v"])
        low_half += figures["low_half_fires"]
        cpu += figures["cpu_s"]
        log(f"startup: {name} hands over at {figures['handover_us']:.1f} us, ends at "
            f"{figures['vout_end_v']:.4f} V, peak {figures['vout_peak_v']:.4f} V, {figures['cpu_s']:.0f} s")

    # Start an unpowered chip on a 10 us ramp into 20 uA, with the bias current from the first instant
    cold = startup_run("cold", vin=vin, temp=temp, ramp=COLD_RAMP_S, load=f"iload vout 0 {COLD_LOAD_A}",
                       initial="", settle_cycles=6, measured_cycles=3, limit=800e-6, cold=True)
    finals.append(cold["vout_end_v"])
    peaks.append(cold["vout_peak_v"])
    low_half += cold["low_half_fires"]
    cpu += cold["cpu_s"]
    log(f"startup: cold hands over at {cold['handover_us']:.1f} us with the bias node at "
        f"{cold['bias_at_ready_v']:.3f} V, ready rises {cold['ready_rises']:.0f} times, lowest output after "
        f"{cold['vout_low_after_ready_v']:.4f} V, ends at {cold['vout_end_v']:.4f} V, {cold['cpu_s']:.0f} s")

    print(f"vout_end_v = {min(finals):.5f}")
    print(f"vout_end_highest_v = {max(finals):.5f}")
    print(f"vout_peak_v = {max(peaks):.5f}")
    print(f"cold_vout_end_v = {cold['vout_end_v']:.5f}")
    print(f"cold_low_after_ready_v = {cold['vout_low_after_ready_v']:.5f}")
    print(f"cold_ready_rises = {cold['ready_rises']:.0f}")
    print(f"cold_bias_at_ready_v = {cold['bias_at_ready_v']:.4f}")
    print(f"low_half_fires = {low_half:.0f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, KeyError, OSError, ValueError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
