"""Converter model."""

import copy
import os
import sys
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from model.ilmcap import (  # noqa: E402
    ModelError,
    at_temperature,
    best_code,
    charge_in,
    charge_out,
    cycle_point,
    decision_level,
    flying_capacitance,
    load_parameters,
    mean_above_level,
    operating_point,
    output_mean,
    output_noise,
    settled_code,
    worst_deviation,
)

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "model")


def case(name):
    return os.path.join(CASES, name)


class IdealStage(unittest.TestCase):
    def setUp(self):
        self.parameters = load_parameters(case("ideal.json"))

    def test_three_to_two_gives_75_percent_at_3v(self):
        point = cycle_point(self.parameters, 3.0, 1.5, 20e-6)
        self.assertAlmostEqual(point["efficiency"], 0.75, places=9)

    def test_output_charge(self):
        self.assertAlmostEqual(charge_out(10e-12, 3.0, 1.5), 22.5e-12, delta=1e-18)
        self.assertAlmostEqual(charge_out(10e-12, 2.7, 1.5), 13.5e-12, delta=1e-18)
        self.assertAlmostEqual(charge_out(10e-12, 3.3, 1.5), 31.5e-12, delta=1e-18)

    def test_input_charge_is_two_thirds(self):
        self.assertAlmostEqual(charge_in(22.5e-12), 15e-12, delta=1e-18)
        self.assertAlmostEqual(charge_in(22.5e-12, 1e-12), 16e-12, delta=1e-18)

    def test_flying_capacitance_from_the_stage_run(self):
        self.assertAlmostEqual(flying_capacitance(self.parameters["stage"][0]), 10e-12, delta=1e-17)

    def test_output_mean(self):
        # m = 1.5 + (3 * 10 pF * (3.0 - 1.5 m) / 800 pF) / 6 at the hold condition
        self.assertAlmostEqual(output_mean(self.parameters, 3.0, 27, 8), 1.504644, places=6)

    def test_ripple_and_code_at_20ua(self):
        # 22.291 pC a cycle at 1.50464 V, 897 kHz of cycles, code 10 at 2.348 MHz
        point = operating_point(self.parameters, 3.0, 27, 20e-6, 8)
        self.assertEqual(point["code"], 10)
        self.assertAlmostEqual(point["cycle_rate_hz"], 897222, delta=1)
        self.assertAlmostEqual(point["jump_v"], 27.864e-3, delta=1e-6)
        self.assertAlmostEqual(point["ripple_v"], 38.511e-3, delta=1e-6)

    def test_overheads_add_to_the_input(self):
        parameters = copy.deepcopy(self.parameters)
        stage = parameters["stage"][0]
        stage["charge_in_c"] += 1e-12
        stage["driver_in_c"] = 0.5e-12
        stage["idle_in_a"] = 5e-9
        parameters["bias_a"] = 10e-9
        rate = 20e-6 / 22.5e-12
        point = cycle_point(parameters, 3.0, 1.5, 20e-6)
        self.assertAlmostEqual(point["input_a"], rate * 16.5e-12 + 15e-9, delta=1e-12)
        self.assertLess(point["efficiency"], 0.75)

    def test_controller_current_raises_the_cycle_rate(self):
        parameters = copy.deepcopy(self.parameters)
        parameters["divider"]["current_a"] = 2e-6
        point = cycle_point(parameters, 3.0, 1.5, 20e-6)
        self.assertAlmostEqual(point["cycle_rate_hz"], 22e-6 / 22.5e-12, delta=1)
        self.assertAlmostEqual(point["efficiency"], 0.75 * 20 / 22, places=9)

    def test_output_noise_is_referred_through_the_tap(self):
        self.assertAlmostEqual(output_noise(self.parameters, 8, 27), 0.0015, places=9)


class Equations(unittest.TestCase):
    def test_trip_raises_the_output(self):
        self.assertAlmostEqual(decision_level(0.9, 0.003, 0.6), 1.505, places=9)
        self.assertAlmostEqual(decision_level(0.9, -0.003, 0.6), 1.495, places=9)

    def test_mean_above_level(self):
        self.assertAlmostEqual(mean_above_level(0.030), 0.005, places=9)
        self.assertAlmostEqual(mean_above_level(0.030, fires_per_edge=0.0), 0.015, places=9)
        self.assertAlmostEqual(mean_above_level(0.030, fires_per_edge=1.0), -0.005, places=9)

    def test_settled_code(self):
        frequencies = [1.0, 2.0, 4.0, 8.0]
        self.assertEqual(settled_code(1.5, frequencies), 2)
        self.assertEqual(settled_code(2.0, frequencies), 2)
        self.assertEqual(settled_code(0.4, frequencies), 0)
        self.assertEqual(settled_code(6.0, frequencies), 3)
        with self.assertRaises(ModelError):
            settled_code(9.0, frequencies)

    def test_worst_deviation_both_orders(self):
        self.assertEqual(worst_deviation([1.49, 1.52]), (1.52, 1.52 - 1.5))
        self.assertEqual(worst_deviation([1.52, 1.49]), (1.52, 1.52 - 1.5))
        self.assertEqual(worst_deviation([1.47, 1.51]), (1.47, 1.47 - 1.5))
        self.assertEqual(worst_deviation([1.51, 1.47]), (1.47, 1.47 - 1.5))
        with self.assertRaises(ModelError):
            worst_deviation([])

    def test_best_code_both_orders(self):
        self.assertEqual(best_code({7: 1.4961, 8: 1.5053}), 7)
        self.assertEqual(best_code({8: 1.5053, 7: 1.4961}), 7)
        self.assertEqual(best_code({7: 1.4938, 8: 1.5031}), 8)
        self.assertEqual(best_code({8: 1.5031, 7: 1.4938}), 8)
        with self.assertRaises(ModelError):
            best_code({})

    def test_temperature_interpolation(self):
        table = {27.0: 0.0, 85.0: 0.003}
        self.assertAlmostEqual(at_temperature(table, 56, "trip"), 0.0015, places=9)
        self.assertEqual(at_temperature(table, 85, "trip"), 0.003)
        with self.assertRaises(ModelError):
            at_temperature(table, -40, "trip")

    def test_trip_temperature_reaches_the_mean(self):
        parameters = load_parameters(case("ideal.json"))
        shift = output_mean(parameters, 3.0, 85, 8) - output_mean(parameters, 3.0, 27, 8)
        self.assertAlmostEqual(shift, 0.005, delta=1e-4)

    def test_stage_from_another_vin_fails(self):
        parameters = load_parameters(case("ideal.json"))
        with self.assertRaises(ModelError):
            cycle_point(parameters, 3.3, 1.5, 20e-6)


class ParameterFile(unittest.TestCase):
    def test_missing_file(self):
        with self.assertRaises(ModelError) as caught:
            load_parameters(case("absent.json"))
        self.assertIn("no parameter file", str(caught.exception))

    def test_garbled_file(self):
        with self.assertRaises(ModelError) as caught:
            load_parameters(case("garbled.json"))
        self.assertIn("not valid JSON", str(caught.exception))

    def test_missing_stage(self):
        with self.assertRaises(ModelError) as caught:
            load_parameters(case("no_stage.json"))
        self.assertIn("stage", str(caught.exception))

    def test_charge_as_text(self):
        with self.assertRaises(ModelError):
            load_parameters(case("charge_as_text.json"))

    def test_trip_not_finite(self):
        with self.assertRaises(ModelError):
            load_parameters(case("trip_not_finite.json"))

    def test_fifteen_taps(self):
        with self.assertRaises(ModelError):
            load_parameters(case("fifteen_taps.json"))

    def test_oscillator_needed_for_efficiency(self):
        parameters = load_parameters(case("ideal.json"))
        del parameters["oscillator"]
        self.assertAlmostEqual(output_mean(parameters, 3.0, 27, 8), 1.504644, places=6)
        with self.assertRaises(ModelError):
            operating_point(parameters, 3.0, 27, 20e-6, 8)


if __name__ == "__main__":
    unittest.main()
