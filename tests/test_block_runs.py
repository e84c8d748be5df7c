"""Block run readings for the model."""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
from block_runs import (  # noqa: E402
    RunError,
    divider_names,
    read_divider,
    read_oscillator,
    read_stage,
    read_trips,
    stage_names,
    temperature_label,
)


def stage_figures(ready=3.0 / 3.0):
    # Three cycles of 500 ns: 45 pC in and 67.5 pC out, with 2 nA and -0.1 nA idle on top
    return {
        "ready_share_0": ready,
        "stage_in_idle_a_0": 2e-9,
        "stage_out_idle_a_0": -0.1e-9,
        "driver_in_idle_a_0": 0.1e-9,
        "driver_out_idle_a_0": 0.3e-9,
        "output_f_0": 800e-12,
        "stage_in_c_0": 45e-12 + 2e-9 * 1.5e-6,
        "stage_out_c_0": 67.5e-12 - 0.1e-9 * 1.5e-6,
        "driver_in_c_0": 1.5e-12 + 0.1e-9 * 1.5e-6,
        "driver_out_c_0": 0.6e-12 + 0.3e-9 * 1.5e-6,
    }


class Readings(unittest.TestCase):
    def test_temperature_label(self):
        self.assertEqual(temperature_label(27), "27c")
        self.assertEqual(temperature_label(-40), "m40c")
        self.assertEqual(temperature_label(85.5), "85p5c")

    def test_stage_charges_per_cycle(self):
        self.assertEqual(set(stage_figures()), set(stage_names([3.0])))
        entry = read_stage(stage_figures(), [3.0])[0]
        self.assertAlmostEqual(entry["charge_in_c"], 15e-12, delta=1e-18)
        self.assertAlmostEqual(entry["charge_out_c"], 22.5e-12, delta=1e-18)
        self.assertAlmostEqual(entry["driver_in_c"], 0.5e-12, delta=1e-18)
        self.assertAlmostEqual(entry["driver_out_c"], 0.2e-12, delta=1e-18)
        self.assertAlmostEqual(entry["idle_in_a"], 2.1e-9, delta=1e-15)
        self.assertAlmostEqual(entry["idle_out_a"], 0.4e-9, delta=1e-15)
        self.assertEqual(entry["vin_v"], 3.0)
        self.assertEqual(entry["output_v"], 1.5)

    def test_stage_without_ready_fails(self):
        with self.assertRaises(RunError):
            read_stage(stage_figures(ready=0.02), [3.0])

    def test_trips_by_temperature(self):
        figures = {"trip_v_27c": -0.002, "trip_margin_v_27c": 0.013, "trip_v_m40c": -0.0025,
                   "trip_margin_v_m40c": 0.0025}
        self.assertEqual(read_trips(figures, [27, -40]), {"27": -0.002, "-40": -0.0025})

    def test_trip_at_the_edge_of_the_span_fails(self):
        figures = {"trip_v_27c": 0.01499, "trip_margin_v_27c": 0.00001}
        with self.assertRaises(RunError):
            read_trips(figures, [27])

    def test_divider_ratios(self):
        figures = {f"tap_v_27c_code{code}": 1.5 * (0.6 + (8 - code) * 0.00363) for code in range(16)}
        figures["divider_a_27c"] = 20e-9
        self.assertEqual(set(figures), set(divider_names([27])))
        taps, current = read_divider(figures, [27])
        self.assertAlmostEqual(taps["27"][8], 0.6, places=12)
        self.assertAlmostEqual(taps["27"][0], 0.62904, places=12)
        self.assertEqual(current, 20e-9)

    def test_oscillator_codes_in_order(self):
        figures = {}
        for code in range(12):
            figures[f"frequency_hz_code{code}"] = 5e3 * 2 ** code
            figures[f"current_a_code{code}"] = 15e-9 + code * 1e-9
        frequencies, currents = read_oscillator(figures)
        self.assertEqual(frequencies[0], 5e3)
        self.assertEqual(frequencies[11], 5e3 * 2048)
        self.assertEqual(currents[3], 18e-9)


if __name__ == "__main__":
    unittest.main()
