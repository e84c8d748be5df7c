"""Whole-converter runs for command benches."""

import math
import os
import re
import resource
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveforms import (WaveformError, clock_periods, code_range, converter_figures, cycle_starts, extremes,
                       handover_figures, integral, low_half_fires, mean, period_spread, read_table)  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
TARGET_V = 1.5
FLYING_F = 10e-12

# Oscillator codes, nominal: about 5 kHz at code 0 and 1.85 times more each code up
CODE0_HZ = 5e3
CODE_RATIO = 1.85
TOP_CODE = 11

# Oscillator ramp node and a start level below its lower threshold. The operating point puts a
# relaxation oscillator at its balance point, from which the first edge takes a hundred
# microseconds or more at low codes, so every run that starts regulated starts the ramp here.
# d_cosim drives every sequencer output low in the operating point and steps the co-simulation
# only after the first time step, so the start code's selects arrive a few nanoseconds into the
# run, and its bits then join the ramp from their hold level, ground. A bench switch holds the
# ramp at its start level until RAMP_RELEASE_S, so that the joined bits charge to it from the
# bench's source, as they are at that level in a chip that runs at the start code. The slowest
# join, bit 6 at slow_cold, takes about 6 ns a time constant and is within 0.3 mV of the start
# level at the release (probe of the zero-load deck at code 0, 2026-12-25). Open, the switch's
# 1e13 ohm passes under 0.15 pA, against the nanoampere ramp currents that the 10 nA bias sets.
RAMP_START_V = 0.3
RAMP_RELEASE_S = 50e-9

# Sequencer selects of the macro, read at the ramp's release and at the first falling clock edge
SELECT_NETS = tuple(f"cap{bit}" for bit in range(6, -1, -1)) + tuple(f"mirror{bit}" for bit in range(3, -1, -1))

# Hold the charge tolerance at 0.1 fC. The default 10 fC exceeds the whole swing of any node
# under about 7 fF, so a clock edge and a whole comparator decision could pass in one step that
# truncation-error control never saw, and the comparator then decided or flipped at random.
SIMULATION_OPTIONS = ".options method=gear chgtol=1e-16"

# Step halving check: ILMCAP_STEP_SCALE=0.5 halves every maximum step (make step-check)
STEP_SCALE = float(os.environ.get("ILMCAP_STEP_SCALE", "1"))

PROBES = ("v(vout)", "v(battery)", "i(vbattery)", "v(ready)", "v(xdut.clk)", "v(xdut.fire)", "v(xdut.g1)",
          "v(xdut.code3)", "v(xdut.code2)", "v(xdut.code1)", "v(xdut.code0)")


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


def charge_per_cycle(vin):
    return 3 * FLYING_F * max(vin - 1.5 * TARGET_V, 0.1)


def settled_code(vin, load, floor=0):
    """Nominal code whose clock runs at least 1.5 times the cycle rate that the load needs."""
    wanted = 1.5 * load / charge_per_cycle(vin)
    code = math.ceil(math.log(max(wanted, CODE0_HZ) / CODE0_HZ) / math.log(CODE_RATIO))
    return min(max(code, floor), TOP_CODE)


def trim_bits(code):
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


def top_netlist(folder, start_code=None):
    """Copy the top level, pointing the sequencer's co-simulation at the built RTL.

    start_code starts the co-simulated sequencer at that code after its reset.
    The built sequencer is copied into the run folder, where ngspice runs, and named there
    without a folder: ngspice lowercases the co-simulation's arguments, so a path with capitals
    named no file, and the co-simulation then hung rather than failing.
    """
    built = os.path.join(ROOT, "build", "rtl", "sequencer.vvp")
    if not os.path.exists(built):
        raise RunError(f"{built} is not built; run make rtl")
    shutil.copyfile(built, os.path.join(folder, "sequencer.vvp"))
    with open(os.path.join(ROOT, "circuits", "ilmcap.spice")) as handle:
        text = handle.read()
    vvp = '"$ROOT/build/rtl/sequencer.vvp"'
    if vvp not in text:
        raise RunError("circuits/ilmcap.spice names no $ROOT/build/rtl/sequencer.vvp")
    local = '"sequencer.vvp"'
    if start_code is not None:
        local += f' "+start_code={start_code}"'
    text = text.replace(vvp, local).replace("$ROOT", ROOT)
    path = os.path.join(folder, "ilmcap.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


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

{SIMULATION_OPTIONS}
"""


def transient(max_step, limit, cycles=None, arm="v(xdut.g1) > 2", table="run.txt", cold=False, probes=PROBES,
              regulated=False):
    """Control block that runs the transient and writes the probes to a table.

    With cycles, the run stops once S1's gate has fallen that many times after the arm
    condition first held, so that no run simulates a margin of time past its last cycle.
    The gate swings between ground and vin, and vin is at least 2.7 V once cycles run.
    A cold run starts every node at 0 V, as an unpowered chip does, with no operating point.
    A regulated run, one that starts with regulated_start, also reads the selects for check_start.
    """
    saved = " ".join(probes + tuple(f"v(xdut.{net})" for net in SELECT_NETS) if regulated else probes)
    probes = " ".join(probes)
    start = " uic" if cold else ""
    lines = [".control", f"save {saved}"]
    if cycles is not None:
        lines += [f"stop when {arm}", f"tran {max_step * STEP_SCALE:.4g} {limit:.5g}{start}",
                  f"repeat {cycles}", "delete all", "stop when v(xdut.g1) < 1", "resume",
                  "delete all", "stop when v(xdut.g1) > 2", "resume", "end"]
    else:
        lines.append(f"tran {max_step * STEP_SCALE:.4g} {limit:.5g}{start}")
    if regulated:
        lines += start_checks()
    lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {table} {probes}", ".endc", ".end", ""]
    return "\n" + "\n".join(lines)


def execute(folder, name, text):
    """Write a deck to folder, run ngspice on it and keep its log; return its output and CPU seconds."""
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"ngspice exited {result.returncode} on {name}")

    # Fail on a file that ngspice or the co-simulation could not open, such as an unbuilt sequencer
    for line in (result.stdout + result.stderr).splitlines():
        if "unable to open" in line.lower():
            raise RunError(f"{name}: {line.strip()}")
    return result, seconds


def run_ngspice(folder, name, text, regulated=False):
    """Run one deck in folder and return the table it wrote and its CPU seconds.

    A regulated run's selects must be in place when its ramp is released (check_start).
    """
    table = os.path.join(folder, f"{name}.txt")
    if os.path.exists(table):
        os.unlink(table)
    result, seconds = execute(folder, name, text.replace("wrdata run.txt", f"wrdata {name}.txt"))
    for line in result.stdout.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "failed" in lowered or "timestep too small" in lowered:
            raise RunError(f"{name}: {line.strip()}")
    if regulated:
        check_start(name, result.stdout)
    try:
        waves = read_table(table)
    except (OSError, WaveformError) as error:
        raise RunError(f"{name}: {error}") from error
    return waves, seconds


def ramp_node(netlist):
    """The oscillator's ramp net under the name that the netlist gives it.

    Magic flattens the drawn core, so its nets read xoscillator_ramp; the schematic keeps the
    oscillator as a subcircuit.
    """
    try:
        with open(netlist) as stream:
            extracted = "xoscillator_ramp" in stream.read()
    except OSError as error:
        raise RunError(f"cannot read the cell netlist {netlist}: {error}") from error
    return "xdut.xcore.xoscillator_ramp" if extracted else "xdut.xcore.xoscillator.ramp"


def regulated_start(netlist, start_v):
    """Deck lines that start the converter regulated: vout at start_v, the ramp at its start level.

    The bench switch holds the ramp until RAMP_RELEASE_S and then opens for the rest of the run.
    """
    ramp = ramp_node(netlist)
    release = RAMP_RELEASE_S
    return f"""
* Start regulated, with the ramp held at its start level until the start code's selects are in place
.ic v(vout)={start_v:.4f} v({ramp})={RAMP_START_V}
vramp_hold ramp_hold 0 {RAMP_START_V}
sramp_hold {ramp} ramp_hold ramp_release 0 ramp_hold
vramp_release ramp_release 0 pwl(0 1 {release:.4g} 1 {release + 1e-9:.4g} 0)
.model ramp_hold sw(vt=0.5 ron=10 roff=1e13)
"""


def start_checks():
    """Control lines that read every select at the ramp's release and at the first falling clock edge."""
    lines = ["meas tran first_edge_s when v(xdut.clk)=0.75 fall=1"]
    for net in SELECT_NETS:
        lines.append(f"meas tran release_{net} find v(xdut.{net}) at={RAMP_RELEASE_S:.4g}")
        lines.append(f"meas tran first_edge_{net} find v(xdut.{net}) when v(xdut.clk)=0.75 fall=1")
    return lines


def check_start(name, output):
    """Fail a run whose selects at the ramp's release differ from those at its first falling clock edge.

    While ready is high the selects change only at falling clock edges, so those just before the
    first one are the start code's, as the built sequencer decodes it, provided that edge comes
    after the release. Each select is read as set above 0.75 V.
    """
    names = ["first_edge_s"] + [f"{when}_{net}" for net in SELECT_NETS for when in ("release", "first_edge")]
    try:
        found = parse_figures(output, names)
    except RunError as error:
        raise RunError(f"{name}: {error}") from error
    if found["first_edge_s"] <= RAMP_RELEASE_S:
        raise RunError(f"{name}: the first falling clock edge, at {found['first_edge_s']:.3g} s, "
                       "comes before the ramp is released")
    late = [net for net in SELECT_NETS if (found[f"release_{net}"] > 0.75) != (found[f"first_edge_{net}"] > 0.75)]
    if late:
        raise RunError(f"{name}: {', '.join(late)} not yet at the start code's level when the ramp is released")


def settings():
    """Header, cell netlist and run folder that signoff gives a command bench."""
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"]
    except KeyError as error:
        raise RunError(f"{error.args[0]} is not set; run the bench through signoff") from error


def converter_run(name, vin, temp, load, trim, settle_cycles, measured_cycles, floor=0, max_step=10e-9,
                  start_code=None, start_v=TARGET_V):
    """Run the converter at a steady load and measure it over counted switching cycles.

    The run starts regulated at start_v, with the sequencer at the code that the load needs, and lasts
    long enough for the counted cycles at the plan's charge per cycle with 40% to spare.
    """
    header, netlist, folder = settings()
    if start_code is None:
        start_code = settled_code(vin, load, floor)
    top = top_netlist(folder, start_code)
    cycles = settle_cycles + measured_cycles
    limit = 3 * cycles * charge_per_cycle(vin) / load + 10e-6
    text = preamble(header, netlist, top, temp, trim, floor) + f"""
vbattery battery 0 {vin}
iload vout 0 {load}
{regulated_start(netlist, start_v)}""" + transient(max_step, limit, cycles, regulated=True)
    waves, seconds = run_ngspice(folder, name, text, regulated=True)
    try:
        figures = converter_figures(waves, settle_cycles, measured_cycles, load)
    except WaveformError as error:
        raise RunError(f"{name}: {error}") from error
    figures["cpu_s"] = seconds
    figures["start_code"] = start_code
    return figures


def quiescent_run(name, vin, temp, intervals, max_step=50e-9, limit=2.6e-3, gap=20e-6):
    """Run the converter with no load at floor 0 and average the input over whole pulse intervals.

    At zero load the output droops for hundreds of microseconds between bursts of cycles. A
    burst starts at a cycle more than gap after the one before it, and the input is averaged
    from the second burst to the last one that the run reaches.
    """
    header, netlist, folder = settings()
    top = top_netlist(folder, 0)
    text = preamble(header, netlist, top, temp, 8, 0) + f"""
vbattery battery 0 {vin}
{regulated_start(netlist, TARGET_V)}""" + transient(max_step, limit, regulated=True)
    waves, seconds = run_ngspice(folder, name, text, regulated=True)
    starts = cycle_starts(waves)
    bursts = [instant for index, instant in enumerate(starts) if index == 0 or instant - starts[index - 1] > gap]
    if len(bursts) < intervals + 2:
        raise RunError(f"{name}: {len(bursts)} bursts in {limit * 1e3:.3g} ms, fewer than {intervals + 2}")
    start, end = bursts[1], bursts[intervals + 1]
    time = waves.time
    power_in = [-current * voltage for current, voltage in zip(waves["i(vbattery)"], waves["v(battery)"])]
    lowest, highest = extremes(time, waves["v(vout)"], start, end)
    code_low, code_high = code_range(waves, start, end)
    return {
        "iin_na": 1e9 * integral(time, power_in, start, end) / (end - start) / vin,
        "interval_us": 1e6 * (end - start) / intervals,
        "cycles_per_burst": sum(1 for instant in starts if start <= instant < end) / intervals,
        "vout_low_v": lowest,
        "vout_high_v": highest,
        "code_high": code_high,
        "low_half_fires": low_half_fires(waves, start, end),
        "cpu_s": seconds,
    }


def step_run(name, vin, temp, floor, light, heavy, step_at, edge, after, max_step=10e-9):
    """Run a load step once the loop has settled at the light load; return the output around it."""
    header, netlist, folder = settings()
    top = top_netlist(folder, settled_code(vin, light, floor))
    stop = step_at + after
    text = preamble(header, netlist, top, temp, 8, floor) + f"""
vbattery battery 0 {vin}
iload vout 0 pwl(0 {light} {step_at:.5g} {light} {step_at + edge:.5g} {heavy})
{regulated_start(netlist, TARGET_V)}""" + transient(max_step, stop, regulated=True)
    waves, seconds = run_ngspice(folder, name, text, regulated=True)
    time = waves.time
    output = waves["v(vout)"]
    before = [value for instant, value in zip(time, output) if step_at - 20e-6 <= instant <= step_at]
    after_step = [value for instant, value in zip(time, output) if instant >= step_at]
    if not before or not after_step:
        raise RunError(f"{name}: the run does not reach past the step")
    return {
        "vout_before_v": sum(before) / len(before),
        "vout_min_v": min(after_step),
        "low_half_fires": low_half_fires(waves, step_at - 20e-6, stop),
        "cpu_s": seconds,
    }


def startup_run(name, vin, temp, ramp, load, initial, settle_cycles, measured_cycles, max_step=50e-9,
                limit=400e-6, cold=False):
    """Ramp vin from zero into a load and measure counted cycles after hand-over.

    load is the load's netlist line on vout. The run stops once S1's gate has fallen the
    counted number of times after ready first rose, and reports the lowest output from then on
    and the bias node at that rise. A cold run starts from an unpowered chip, every node at 0 V
    with the bias current flowing from the first instant.
    """
    header, netlist, folder = settings()
    top = top_netlist(folder)
    probes = PROBES + ("v(ibias)",)
    text = preamble(header, netlist, top, temp, 8, 0) + f"""
vbattery battery 0 pwl(0 0 {ramp:.5g} {vin})
{load}
{initial}
""" + transient(max_step, limit, settle_cycles + measured_cycles, arm="v(ready) > 0.75", cold=cold, probes=probes)
    waves, seconds = run_ngspice(folder, name, text)
    output = waves["v(vout)"]
    starts = cycle_starts(waves)
    last = settle_cycles + measured_cycles
    if len(starts) < last:
        raise RunError(f"{name}: {len(starts)} cycles after the ramp, fewer than {last}")
    start, end = starts[settle_cycles - 1], starts[last - 1]
    try:
        handover = handover_figures(waves)
    except WaveformError as error:
        raise RunError(f"{name}: {error}") from error
    return {
        "vout_end_v": mean(waves.time, output, start, end),
        "vout_peak_v": max(output),
        "handover_us": 1e6 * handover["handover_s"],
        "ready_rises": handover["ready_rises"],
        "vout_low_after_ready_v": handover["vout_low_after_ready_v"],
        "bias_at_ready_v": handover["bias_at_ready_v"],
        "low_half_fires": low_half_fires(waves, start, end),
        "cpu_s": seconds,
    }


def walkdown_run(name, vin, temp, load, start_code, start_v, limit, max_step=10e-9):
    """Start regulated above the target at start_code and follow the loop's walk down at a light load.

    The sequencer starts at start_code with the output at start_v, so the loop steps down one
    code at a time, each step at a falling clock edge, until the codes that the load needs. The
    output mean and the efficiency are taken over whole fire cycles in the second half of the
    run, and every clock period from the first falling edge on is set against its code's median
    period in the run.
    """
    header, netlist, folder = settings()
    top = top_netlist(folder, start_code)
    text = preamble(header, netlist, top, temp, 8, 0) + f"""
vbattery battery 0 {vin}
iload vout 0 {load}
{regulated_start(netlist, start_v)}""" + transient(max_step, limit, regulated=True)
    waves, seconds = run_ngspice(folder, name, text, regulated=True)
    time = waves.time
    try:
        half = 0.5 * time[-1]
        starts = [instant for instant in cycle_starts(waves) if instant >= half]
        if len(starts) < 2:
            raise WaveformError(f"{len(starts)} fire cycles in the second half of the run, fewer than 2")
        start, stop = starts[0], starts[-1]
        output = waves["v(vout)"]
        power_in = [-current * voltage for current, voltage in zip(waves["i(vbattery)"], waves["v(battery)"])]
        energy_in = integral(time, power_in, start, stop)
        if energy_in <= 0:
            raise WaveformError("no energy drawn from the battery")
        periods = clock_periods(waves, time[0], time[-1])
        spread = period_spread(periods)
        lowest, _ = extremes(time, output, start, stop)
        lowest_all, _ = extremes(time, output, periods[0][0], time[-1])
        code_low, code_high = code_range(waves, periods[0][0], time[-1])
    except WaveformError as error:
        raise RunError(f"{name}: {error}") from error
    longest, longest_at, longest_code = spread["longest"]
    shortest, shortest_at, shortest_code = spread["shortest"]
    return {
        "vout_v": mean(time, output, start, stop),
        "eff_pct": 100.0 * integral(time, output, start, stop) * load / energy_in,
        "cycles": len(starts) - 1,
        "window_us": 1e6 * (stop - start),
        "vout_low_v": lowest,
        "vout_low_all_v": lowest_all,
        "code_low": code_low,
        "code_high": code_high,
        "period_longest_ratio": longest,
        "period_longest_at_us": 1e6 * longest_at,
        "period_longest_code": longest_code,
        "period_shortest_ratio": shortest,
        "period_shortest_at_us": 1e6 * shortest_at,
        "period_shortest_code": shortest_code,
        "code_periods_us": {code: 1e6 * length for code, length in sorted(spread["medians"].items())},
        "low_half_fires": low_half_fires(waves, periods[0][0], time[-1]),
        "cpu_s": seconds,
    }
