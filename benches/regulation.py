#!/usr/bin/env python3
"""ilmcap regulation after trim."""

import fcntl
import hashlib
import json
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, ROOT)
from converter_runs import STEP_SCALE, RunError, converter_run, log, settings  # noqa: E402
from trim import LOAD_A, TARGET_V, TEMP_C, VIN_V, TrimError, search  # noqa: E402

HEAVY = 20e-6
LIGHT = 1e-6

# Nominal output step of one trim code, and the centre code
TRIM_STEP = 0.006
CENTRE_CODE = 8


def shared_search(measure, trials):
    """Run the trim search once for the Vin runs of one corner, and return the code and its trials.

    The search runs at the tester's 27 C and Vin 3.0 V whatever the run's own Vin, so the runs of
    one corner would repeat the same trials. Their decks differ only in the header's vdd line, which
    no deck reads. The first run of a corner in this sign-off run searches and leaves the result
    beside the runs' folders, which each sign-off run empties; the others wait for it and read it.
    """
    header, netlist, folder = settings()
    with open(header) as stream:
        key_text = "".join(line for line in stream if not line.startswith(("*", ".param vdd=")))
    with open(netlist) as stream:
        key_text += stream.read()
    key_text += f"step scale {STEP_SCALE}"
    key = hashlib.sha256(key_text.encode()).hexdigest()[:16]
    path = os.path.join(os.path.dirname(os.path.abspath(folder)), f"trim_search_{key}.json")
    with open(path + ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if os.path.exists(path):
            with open(path) as stream:
                result = json.load(stream)
            for trial in result["trials"]:
                trial["shared"] = True
                log(f"regulation: trim code {trial['code']} gives {trial['vout_v']:.4f} V "
                    f"(trial of {result['folder']})")
            return result["code"], result["trials"]
        code, _ = search(measure)
        with open(path + ".part", "w") as stream:
            json.dump({"code": code, "trials": trials, "folder": os.path.basename(folder)}, stream)
        os.replace(path + ".part", path)
        return code, trials


def main():
    vin = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    low_half = 0
    cpu = 0.0

    # Search the trim at the tester's conditions, over 3 cycles a trial
    # Start each trial near the level that its code settles at. From 1.5 V the output had not
    # climbed to code 12's level within the trial at fast_hot, and read below code 10's.
    trials = []

    def measure(code):
        start = TARGET_V * (1 + TRIM_STEP * (code - CENTRE_CODE))
        figures = converter_run(f"trim{code}", vin=VIN_V, temp=TEMP_C, load=LOAD_A, trim=code,
                                settle_cycles=1, measured_cycles=3, start_v=start)
        trials.append({"code": code, "vout_v": figures["vout_v"], "low_half_fires": figures["low_half_fires"],
                       "cpu_s": figures["cpu_s"]})
        log(f"regulation: trim code {code} gives {figures['vout_v']:.4f} V")
        return figures["vout_v"]

    code, trials = shared_search(measure, trials)
    low_half += sum(trial["low_half_fires"] for trial in trials)
    cpu += sum(trial["cpu_s"] for trial in trials if not trial.get("shared"))
    log(f"regulation: trim code {code} chosen")

    # Measure at the corner's temperature and this Vin
    heavy = converter_run("heavy", vin=vin, temp=temp, load=HEAVY, trim=code, settle_cycles=2,
                          measured_cycles=8)
    log(f"regulation: 20 uA gives {heavy['vout_v']:.4f} V")

    # Hold 10 ns at 1 uA too. With the extracted core a 20 ns step stretched single clock periods
    # at codes 5 and 6 by up to 60%, which moved the output by 3.7 mV.
    light = converter_run("light", vin=vin, temp=temp, load=LIGHT, trim=code, settle_cycles=2,
                          measured_cycles=5)
    log(f"regulation: 1 uA gives {light['vout_v']:.4f} V")
    low_half += heavy["low_half_fires"] + light["low_half_fires"]
    cpu += heavy["cpu_s"] + light["cpu_s"]

    print(f"trim_code = {code}")
    print(f"vout_20u_v = {heavy['vout_v']:.5f}")
    print(f"ripple_20u_mv = {heavy['ripple_mv']:.3f}")
    print(f"eff_20u_pct = {heavy['eff_pct']:.3f}")
    print(f"code_span_20u = {heavy['code_span']:.0f}")
    print(f"vout_1u_v = {light['vout_v']:.5f}")
    print(f"ripple_1u_mv = {light['ripple_mv']:.3f}")
    print(f"eff_1u_pct = {light['eff_pct']:.3f}")
    print(f"code_1u_highest = {light['code_high']:.0f}")
    print(f"low_half_fires = {low_half:.0f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, TrimError, KeyError, OSError, ValueError) as error:
        print(f"regulation: {error}", file=sys.stderr)
        sys.exit(1)
