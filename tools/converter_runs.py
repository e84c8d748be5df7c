"""Whole-converter runs for command benches."""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
TARGET_V = 1.5
FLYING_F = 10e-12


class RunError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def parse_figures(text, names):
    """Return the named figures that a run printed as 'name = number'."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise RunError(f"figure {match.group(1)} is not a number: {match.group(2)!r}") from error
        if not math.isfinite(value):
            raise RunError(f"figure {match.group(1)} is not finite: {match.group(2)!r}")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"run printed no {', '.join(missing)}")
    return found


def top_netlist(folder):
    # Point the sequencer's co-simulation at the built RTL
    with open(os.path.join(ROOT, "circuits", "ilmcap.spice")) as handle:
        text = handle.read().replace("$ROOT", ROOT)
    path = os.path.join(folder, "ilmcap.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def charge_per_fire(vin):
    return 3 * FLYING_F * max(vin - 1.5 * TARGET_V, 0.1)


def trim_bits(code):
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


def preamble(header, netlist, top, temp, trim, floor):
    """Models, cells, the macro and its bench references."""
    ties = []
    for name, code in (("trim", trim), ("floor", floor)):
        for bit, level in zip((3, 2, 1, 0), trim_bits(code)):
            ties.append(f"r{name}{bit} {name}{bit} {'vout' if level else '0'} 10k")
    ties = "\n".join(ties)
    return f"""ilmcap converter run
.include {header}
.include {netlist}
.include {top}
.temp {temp}

rbattery battery vin 0.5
vreference reference 0 {{vref}}
rreference reference vref 10k
creference vref 0 20p
ibias_source vin ibias {{ibias}}

xdut vin vout 0 vref ibias trim3 trim2 trim1 trim0 floor3 floor2 floor1 floor0 ready ilmcap
{ties}

* Use Gear integration, since trapezoidal ringing at long steps upsets the comparator
.options method=gear
"""


def converter_deck(header, netlist, top, vin, temp, load, trim, settle_fires, measured_fires, floor=0,
                   max_step=20e-9):
    """Deck of one converter run, measured over a stated number of fires.

    A fire is counted where S1's gate falls, so a short pulse on the comparator's output that
    starts no switching cycle is not counted.
    """
    last = settle_fires + measured_fires
    stop = 1.3 * (last + 3) * charge_per_fire(vin) / load + 5e-6
    return preamble(header, netlist, top, temp, trim, floor) + f"""
vbattery battery 0 {vin}
iload vout 0 {load}

* Start from a regulated output, with the sequencer passing through reset
.ic v(vout)={TARGET_V}

.control
save vout battery xdut.g1 xdut.code3 xdut.code2 xdut.code1 xdut.code0 i(vbattery)
tran {max_step:.3g} {stop:.4g}
let code = 8*v(xdut.code3) + 4*v(xdut.code2) + 2*v(xdut.code1) + v(xdut.code0)
meas tran t_first when v(xdut.g1)=1 fall={settle_fires}
meas tran t_last when v(xdut.g1)=1 fall={last}
meas tran vout_mean avg v(vout) from=t_first to=t_last
meas tran vout_high max v(vout) from=t_first to=t_last
meas tran vout_low min v(vout) from=t_first to=t_last
meas tran code_high max code from=t_first to=t_last
meas tran code_low min code from=t_first to=t_last
meas tran iin_mean avg i(vbattery) from=t_first to=t_last
meas tran vbattery_mean avg v(battery) from=t_first to=t_last
let ripple = 1000*(vout_high - vout_low)
let efficiency = 100*vout_mean*{load}/(-iin_mean*vbattery_mean)
let span = floor(code_high + 0.5) - floor(code_low + 0.5) + 1
echo "run_vout = $&vout_mean"
echo "run_ripple = $&ripple"
echo "run_efficiency = $&efficiency"
echo "run_span = $&span"
.endc
.end
"""


def startup_deck(header, netlist, top, vin, temp, ramp, load_ohm, initial, settle, max_step=40e-9):
    """Deck of a Vin ramp from zero into a resistive load."""
    stop = ramp + settle
    return preamble(header, netlist, top, temp, 8, 0) + f"""
vbattery battery 0 pwl(0 0 {ramp:.4g} {vin})
rload vout 0 {load_ohm}
{initial}

.control
save vout xdut.fire ready
tran {max_step:.3g} {stop:.4g}
meas tran vout_end avg v(vout) from={stop - 10e-6:.4g} to={stop:.4g}
meas tran vout_peak max v(vout)
echo "run_vout_end = $&vout_end"
echo "run_vout_peak = $&vout_peak"
.endc
.end
"""


def step_deck(header, netlist, top, vin, temp, floor, light, heavy, step_at, edge, after):
    """Deck of a load step from light to heavy once the loop has settled."""
    stop = step_at + after
    return preamble(header, netlist, top, temp, 8, floor) + f"""
vbattery battery 0 {vin}
iload vout 0 pwl(0 {light} {step_at:.4g} {light} {step_at + edge:.4g} {heavy})
.ic v(vout)={TARGET_V}

.control
save vout xdut.fire
tran 20n {stop:.4g}
meas tran vout_before avg v(vout) from={step_at - 20e-6:.4g} to={step_at:.4g}
meas tran vout_min min v(vout) from={step_at:.4g} to={stop:.4g}
echo "run_vout_before = $&vout_before"
echo "run_vout_min = $&vout_min"
.endc
.end
"""


RUN_FIGURES = ("run_vout", "run_ripple", "run_efficiency", "run_span")


def run_converter(folder, name, **settings):
    """Run one converter deck in folder and return its figures."""
    return run_deck(folder, name, converter_deck, RUN_FIGURES, **settings)


def run_deck(folder, name, builder, figures, **settings):
    """Write a deck with builder, run it in folder and return its figures."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    top = top_netlist(folder)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(builder(header, netlist, top, **settings))
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"ngspice exited {result.returncode} on {name}")
    for line in result.stdout.splitlines():
        if line.lower().startswith("error") or "failed" in line.lower():
            raise RunError(f"{name}: {line.strip()}")
    return parse_figures(result.stdout, figures)


def search_trim(measure, target=TARGET_V, bits=4):
    """Binary search for the code whose output lies nearest the target.

    A higher code gives a higher output. measure(code) returns the output.
    """
    code = 0
    outputs = {}
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        outputs[trial] = measure(trial)
        if outputs[trial] <= target:
            code = trial
    if code not in outputs:
        outputs[code] = measure(code)
    neighbour = code + 1
    if outputs[code] < target and neighbour < (1 << bits):
        if neighbour not in outputs:
            outputs[neighbour] = measure(neighbour)
        if abs(outputs[neighbour] - target) < abs(outputs[code] - target):
            code = neighbour
    return code, outputs
