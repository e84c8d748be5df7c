"""Converter waveform measurements."""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
from waveforms import (  # noqa: E402
    WaveformError,
    Waveforms,
    clock_periods,
    converter_figures,
    crossings,
    extremes,
    handover_figures,
    low_half_fires,
    mean,
    period_spread,
    read_table,
    value_at,
)

VIN = 3.0
VOUT = 1.5


def square(time, period, delay, high, low=0.0, duty=0.5):
    """A square wave with straight edges one point wide."""
    phase = ((time - delay) % period) / period
    return high if phase < duty else low


def converter_like(periods=12, period=1e-6, fire_every=1, fire_delay=20e-9, late_fire=None):
    """Synthetic run: a clock, fires shortly after chosen rising edges, S1's gate and the output.

    The output ramps up by 10 mV in each phase 1 and droops by the same amount in between, so
    its mean is 1.5 V and its ripple 10 mV. late_fire adds one fire in the low half of that period.
    """
    columns = {name: [] for name in ("time", "v(xdut.clk)", "v(xdut.fire)", "v(xdut.g1)", "v(battery)",
                                     "i(vbattery)", "v(vout)", "v(xdut.code3)", "v(xdut.code2)",
                                     "v(xdut.code1)", "v(xdut.code0)")}
    points = 200
    for index in range(periods * points + 1):
        time = index * period / points
        cycle = index // points
        phase = (index % points) / points
        firing = cycle % fire_every == 0
        clock = VOUT if phase < 0.5 else 0.0
        fire = VOUT if firing and fire_delay / period <= phase < 0.5 else 0.0
        if late_fire is not None and cycle == late_fire and 0.7 <= phase < 0.8:
            fire = VOUT
        gate = 0.0 if firing and fire_delay / period <= phase < 0.5 else VIN
        current = -4e-6 if gate == 0.0 else 0.0
        ripple = 0.01 * (phase / 0.5 if phase < 0.5 else (1 - phase) / 0.5)
        code = 9
        for name, value in zip(columns, (time, clock, fire, gate, VIN, current, VOUT - 0.005 + ripple,
                                         (code >> 3) & 1, (code >> 2) & 1, (code >> 1) & 1, code & 1)):
            columns[name].append(value)
    return Waveforms(columns)


class Crossings(unittest.TestCase):
    def test_rising_and_falling_are_told_apart(self):
        time = [0.0, 1.0, 2.0, 3.0, 4.0]
        values = [0.0, 1.0, 0.0, 1.0, 0.0]
        self.assertEqual(crossings(time, values, 0.5, 1), [0.5, 2.5])
        self.assertEqual(crossings(time, values, 0.5, -1), [1.5, 3.5])

    def test_interpolation(self):
        self.assertAlmostEqual(value_at([0.0, 2.0], [1.0, 3.0], 0.5), 1.5)
        with self.assertRaises(WaveformError):
            value_at([0.0, 2.0], [1.0, 3.0], 2.5)

    def test_mean_and_extremes_of_a_ramp(self):
        time = [0.0, 1.0, 2.0, 4.0]
        values = [0.0, 1.0, 2.0, 4.0]
        self.assertAlmostEqual(mean(time, values, 1.0, 3.0), 2.0)
        self.assertEqual(extremes(time, values, 0.5, 3.0), (0.5, 3.0))


class ConverterFigures(unittest.TestCase):
    def test_known_run(self):
        figures = converter_figures(converter_like(), 2, 8, load=20e-6)
        self.assertAlmostEqual(figures["vout_v"], 1.5, places=4)
        self.assertAlmostEqual(figures["ripple_mv"], 10.0, delta=0.2)
        self.assertAlmostEqual(figures["cycle_rate_hz"], 1e6, delta=1e3)
        self.assertEqual(figures["low_half_fires"], 0)
        self.assertEqual((figures["code_low"], figures["code_high"], figures["code_span"]), (9, 9, 1))

    def test_efficiency_catches_a_factor_of_two(self):
        # 4 uA from 3 V for 48% of each period against 20 uA at 1.5 V
        figures = converter_figures(converter_like(), 2, 8, load=20e-6)
        self.assertAlmostEqual(figures["eff_pct"], 100 * 30e-6 / (3.0 * 4e-6 * 0.48), delta=0.5)
        doubled = converter_figures(converter_like(), 2, 8, load=40e-6)
        self.assertAlmostEqual(doubled["eff_pct"] / figures["eff_pct"], 2.0, places=6)

    def test_counts_cycles_at_the_gate(self):
        every_other = converter_figures(converter_like(periods=24, fire_every=2), 2, 8, load=20e-6)
        self.assertAlmostEqual(every_other["cycle_rate_hz"], 0.5e6, delta=1e3)

    def test_low_half_fire_is_counted(self):
        waves = converter_like(late_fire=5)
        self.assertEqual(low_half_fires(waves, 0.0, 12e-6), 1)
        self.assertEqual(low_half_fires(waves, 0.0, 5e-6), 0)

    def test_fire_just_after_the_clock_edge_is_not_low_half(self):
        waves = converter_like(fire_delay=1e-9)
        self.assertEqual(low_half_fires(waves, 0.0, 12e-6), 0)

    def test_too_few_cycles_fail(self):
        with self.assertRaises(WaveformError):
            converter_figures(converter_like(periods=5), 2, 8, load=20e-6)


class ReadTable(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_reads_named_columns(self):
        path = self.write(" time v(vout)\n 0 1.5\n 1e-9 1.49\n")
        waves = read_table(path)
        self.assertEqual(waves["v(vout)"], [1.5, 1.49])

    def test_garbled_value_fails(self):
        with self.assertRaises(WaveformError):
            read_table(self.write(" time v(vout)\n 0 1.5\n 1e-9 1.4x9\n"))

    def test_short_line_fails(self):
        with self.assertRaises(WaveformError):
            read_table(self.write(" time v(vout)\n 0 1.5\n 1e-9\n"))

    def test_missing_column_fails(self):
        waves = read_table(self.write(" time v(vout)\n 0 1.5\n 1e-9 1.49\n"))
        with self.assertRaises(WaveformError):
            waves["v(xdut.fire)"]

    def test_empty_file_fails(self):
        with self.assertRaises(WaveformError):
            read_table(self.write(""))

    def test_nan_fails(self):
        with self.assertRaises(WaveformError):
            read_table(self.write(" time v(vout)\n 0 nan\n 1e-9 1.49\n"))


if __name__ == "__main__":
    unittest.main()


def startup_like(ready_pulses=((10.05e-6, 30.05e-6),), dip=(40e-6, 1.2)):
    """Synthetic start-up on a 0.1 us grid: ready high over each pulse, the output at 1.5 V but for
    one dip, and the bias node rising by 10 mV a microsecond from 0 V."""
    columns = {"time": [], "v(ready)": [], "v(vout)": [], "v(ibias)": []}
    for index in range(601):
        time = index * 0.1e-6
        ready = VOUT if any(start <= time < stop for start, stop in ready_pulses) else 0.0
        output = dip[1] if abs(time - dip[0]) < 0.05e-6 else VOUT
        for name, value in zip(columns, (time, ready, output, 1e4 * time)):
            columns[name].append(value)
    return Waveforms(columns)


class Handover(unittest.TestCase):
    def test_known_run(self):
        print("handover: first rise, count, dip after it and bias then")
        figures = handover_figures(startup_like(ready_pulses=((10.05e-6, 20.05e-6), (35.05e-6, 60.05e-6))))
        self.assertAlmostEqual(figures["handover_s"], 10.05e-6, delta=0.01e-6)
        self.assertEqual(figures["ready_rises"], 2)
        self.assertAlmostEqual(figures["vout_low_after_ready_v"], 1.2, places=6)
        self.assertAlmostEqual(figures["bias_at_ready_v"], 0.1005, delta=0.0001)

    def test_dip_before_ready_is_not_counted(self):
        figures = handover_figures(startup_like(ready_pulses=((45.05e-6, 60.05e-6),), dip=(40e-6, 1.2)))
        self.assertAlmostEqual(figures["vout_low_after_ready_v"], VOUT, places=6)
        self.assertAlmostEqual(figures["bias_at_ready_v"], 0.4505, delta=0.0001)

    def test_ready_that_never_rises_fails(self):
        with self.assertRaises(WaveformError):
            handover_figures(startup_like(ready_pulses=()))

    def test_missing_bias_column_fails(self):
        waves = startup_like()
        del waves.columns["v(ibias)"]
        with self.assertRaises(WaveformError):
            handover_figures(waves)


class ClockPeriods(unittest.TestCase):
    def test_known_run(self):
        print("clock periods: falling edge to falling edge, with the code after the first")
        periods = clock_periods(converter_like(periods=6), 0.0, 6e-6)
        self.assertEqual(len(periods), 5)
        for edge, length, code in periods:
            self.assertAlmostEqual(length, 1e-6, delta=0.01e-6)
            self.assertEqual(code, 9)
        self.assertAlmostEqual(periods[0][0], 0.5e-6, delta=0.01e-6)

    def test_window_with_one_edge_fails(self):
        with self.assertRaises(WaveformError):
            clock_periods(converter_like(periods=6), 0.0, 1e-6)


class PeriodSpread(unittest.TestCase):
    def test_stall_is_the_longest(self):
        periods = [(index * 1e-6, 1e-6, 5) for index in range(6)] + [(7e-6, 3.5e-6, 5)]
        spread = period_spread(periods)
        self.assertAlmostEqual(spread["longest"][0], 3.5, places=6)
        self.assertAlmostEqual(spread["longest"][1], 7e-6, places=12)
        self.assertAlmostEqual(spread["shortest"][0], 1.0, places=6)

    def test_chatter_is_the_shortest(self):
        periods = [(index * 2e-6, 2e-6, 4) for index in range(5)] + [(11e-6, 0.1e-6, 4)]
        spread = period_spread(periods)
        self.assertAlmostEqual(spread["shortest"][0], 0.05, places=6)
        self.assertEqual(spread["shortest"][2], 4)

    def test_rare_code_takes_its_neighbour_scaled(self):
        periods = [(index * 1e-6, 1e-6, 6) for index in range(4)] + [(5e-6, 1.85e-6, 5)]
        spread = period_spread(periods)
        self.assertAlmostEqual(spread["longest"][0], 1.0, places=6)
        self.assertNotIn(5, spread["medians"])

    def test_no_code_with_enough_periods_fails(self):
        with self.assertRaises(WaveformError):
            period_spread([(0.0, 1e-6, 5), (1e-6, 1e-6, 5), (2e-6, 0.5e-6, 6)])
