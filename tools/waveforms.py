"""Converter waveform measurements."""

import math


class WaveformError(RuntimeError):
    pass


class Waveforms:
    """Columns of one transient run, keyed by vector name, on one time scale."""

    def __init__(self, columns):
        if "time" not in columns:
            raise WaveformError("no time column")
        lengths = {len(values) for values in columns.values()}
        if len(lengths) != 1:
            raise WaveformError("columns differ in length")
        if lengths.pop() < 2:
            raise WaveformError("fewer than two time points")
        time = columns["time"]
        if any(later <= earlier for earlier, later in zip(time, time[1:])):
            raise WaveformError("time does not increase")
        self.columns = columns

    def __getitem__(self, name):
        try:
            return self.columns[name]
        except KeyError as error:
            raise WaveformError(f"no column {name}") from error

    @property
    def time(self):
        return self.columns["time"]


def read_table(path):
    """Read a table that ngspice's wrdata wrote with one time scale and vector names."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise WaveformError(f"{path} is empty")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveformError(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError as error:
                raise WaveformError(f"{path} line {number}: {field!r} is not a number") from error
            if not math.isfinite(value):
                raise WaveformError(f"{path} line {number}: {field!r} is not finite")
            columns[name].append(value)
    return Waveforms(columns)


def crossings(time, values, level, direction):
    """Interpolated times where values cross level, rising (+1) or falling (-1)."""
    found = []
    for index in range(1, len(time)):
        before = values[index - 1] - level
        after = values[index] - level
        if direction > 0 and before < 0 <= after or direction < 0 and before > 0 >= after:
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, instant):
    """Linear interpolation of values at one instant inside the run."""
    if not time[0] <= instant <= time[-1]:
        raise WaveformError(f"{instant:.4g} s lies outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (instant - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def window(time, start, stop):
    """Indices of the points from start to stop, with the points just outside them."""
    if stop <= start:
        raise WaveformError("window ends before it starts")
    first = max(index for index, instant in enumerate(time) if instant <= start)
    last = min(index for index, instant in enumerate(time) if instant >= stop)
    return first, last


def integral(time, values, start, stop):
    """Trapezoidal integral of values from start to stop."""
    first, last = window(time, start, stop)
    total = 0.0
    for index in range(first + 1, last + 1):
        left = max(time[index - 1], start)
        right = min(time[index], stop)
        if right <= left:
            continue
        total += 0.5 * (value_at(time, values, left) + value_at(time, values, right)) * (right - left)
    return total


def mean(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def extremes(time, values, start, stop):
    """Lowest and highest value from start to stop, the window's ends included."""
    first, last = window(time, start, stop)
    inside = [values[index] for index in range(first + 1, last) if start < time[index] < stop]
    inside += [value_at(time, values, start), value_at(time, values, stop)]
    return min(inside), max(inside)


def cycle_starts(waves, gate="v(xdut.g1)", supply="v(battery)"):
    """Times where S1's gate falls through half the battery voltage, each the start of a cycle.

    A short pulse on the comparator's output that starts no switching cycle does not count.
    """
    time = waves.time
    gate_values = waves[gate]
    supply_values = waves[supply]
    half = [gate_value - 0.5 * supply_value for gate_value, supply_value in zip(gate_values, supply_values)]
    return crossings(time, half, 0.0, -1)


def low_half_fires(waves, start, stop, clock="v(xdut.clk)", fire="v(xdut.fire)", supply="v(vout)"):
    """Fires that start while the clock is low, from start to stop.

    A fire starts where fire rises through half the output voltage. The clock is read at that
    instant against the same level.
    """
    time = waves.time
    clock_values = waves[clock]
    supply_values = waves[supply]
    relative = [value - 0.5 * level for value, level in zip(waves[fire], supply_values)]
    count = 0
    for instant in crossings(time, relative, 0.0, 1):
        if not start <= instant <= stop:
            continue
        level = 0.5 * value_at(time, supply_values, instant)
        if value_at(time, clock_values, instant) < level:
            count += 1
    return count


def code_range(waves, start, stop, bits=("v(xdut.code3)", "v(xdut.code2)", "v(xdut.code1)", "v(xdut.code0)"),
               high=1.0):
    """Lowest and highest oscillator code from start to stop, read from the code outputs."""
    time = waves.time
    columns = [waves[bit] for bit in bits]
    first, last = window(time, start, stop)
    codes = []
    for index in range(first, last + 1):
        code = 0
        for column in columns:
            code = 2 * code + (1 if column[index] > 0.5 * high else 0)
        codes.append(code)
    return min(codes), max(codes)


def converter_figures(waves, settle_cycles, measured_cycles, load, battery="v(battery)",
                      battery_current="i(vbattery)", output="v(vout)"):
    """Output mean, ripple, efficiency, codes and low-half fires over counted cycles."""
    starts = cycle_starts(waves)
    last = settle_cycles + measured_cycles
    if len(starts) < last:
        raise WaveformError(f"the run has {len(starts)} cycles, fewer than {last}")
    start = starts[settle_cycles - 1]
    stop = starts[last - 1]
    time = waves.time
    output_values = waves[output]
    power_in = [-current * voltage for current, voltage in zip(waves[battery_current], waves[battery])]
    energy_in = integral(time, power_in, start, stop)
    energy_out = integral(time, output_values, start, stop) * load
    if energy_in <= 0:
        raise WaveformError("no energy drawn from the battery")
    lowest, highest = extremes(time, output_values, start, stop)
    code_low, code_high = code_range(waves, start, stop)
    return {
        "vout_v": mean(time, output_values, start, stop),
        "ripple_mv": 1e3 * (highest - lowest),
        "vout_low_v": lowest,
        "eff_pct": 100.0 * energy_out / energy_in,
        "iin_a": energy_in / (stop - start) / mean(time, waves[battery], start, stop),
        "code_low": code_low,
        "code_high": code_high,
        "code_span": code_high - code_low + 1,
        "low_half_fires": low_half_fires(waves, start, stop),
        "cycle_rate_hz": measured_cycles / (stop - start),
        "window_s": stop - start,
    }


def handover_figures(waves, ready="v(ready)", output="v(vout)", bias="v(ibias)", level=0.75):
    """First rise of ready, how often it rose, the lowest output from then on and the bias node then."""
    time = waves.time
    rises = crossings(time, waves[ready], level, 1)
    if not rises:
        raise WaveformError("ready never rose")
    first = rises[0]
    lowest, _ = extremes(time, waves[output], first, time[-1])
    return {
        "handover_s": first,
        "ready_rises": len(rises),
        "vout_low_after_ready_v": lowest,
        "bias_at_ready_v": value_at(time, waves[bias], first),
    }


def codes_at(waves, instants, bits=("v(xdut.code3)", "v(xdut.code2)", "v(xdut.code1)", "v(xdut.code0)"),
             high=1.0):
    """Oscillator code read from the code outputs at each instant."""
    time = waves.time
    columns = [waves[bit] for bit in bits]
    codes = []
    for instant in instants:
        code = 0
        for column in columns:
            code = 2 * code + (1 if value_at(time, column, instant) > 0.5 * high else 0)
        codes.append(code)
    return codes


def clock_periods(waves, start, stop, clock="v(xdut.clk)", supply="v(vout)", settle=100e-9):
    """Clock periods from start to stop, each with the code that ran it.

    A period runs from one falling edge of the clock, taken through half the output voltage, to
    the next. The sequencer sets the selects just after a falling edge, so each period's code is
    read settle after the edge that starts it.
    """
    time = waves.time
    relative = [value - 0.5 * level for value, level in zip(waves[clock], waves[supply])]
    edges = [instant for instant in crossings(time, relative, 0.0, -1) if start <= instant <= stop]
    if len(edges) < 2:
        raise WaveformError(f"{len(edges)} falling clock edges from {start:.4g} to {stop:.4g} s")
    codes = codes_at(waves, [min(edge + settle, time[-1]) for edge in edges[:-1]])
    return [(edge, later - edge, code) for edge, later, code in zip(edges, edges[1:], codes)]


def period_spread(periods, least=3, ratio=1.85):
    """Longest and shortest period against its code's median period, with where each starts.

    A code's period is the median of the run's periods at that code. A code with fewer than least
    periods takes the median of the nearest code that has enough, scaled by ratio a code.
    """
    by_code = {}
    for _, length, code in periods:
        by_code.setdefault(code, []).append(length)
    medians = {}
    for code, lengths in by_code.items():
        if len(lengths) >= least:
            ordered = sorted(lengths)
            middle = len(ordered) // 2
            medians[code] = ordered[middle] if len(ordered) % 2 else 0.5 * (ordered[middle - 1] + ordered[middle])
    if not medians:
        raise WaveformError(f"no code ran {least} periods")

    def reference(code):
        if code in medians:
            return medians[code]
        nearest = min(medians, key=lambda known: (abs(known - code), known))
        return medians[nearest] * ratio ** (nearest - code)

    spread = [(length / reference(code), edge, code) for edge, length, code in periods]
    longest = max(spread)
    shortest = min(spread)
    return {"longest": longest, "shortest": shortest, "medians": medians}
