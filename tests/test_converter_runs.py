"""Converter run helpers."""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
from converter_runs import RunError, parse_figures, search_trim, trim_bits  # noqa: E402


def exhaustive(measure, target=1.5):
    return min(range(16), key=lambda code: abs(measure(code) - target))


class ParseFigures(unittest.TestCase):
    def test_known_values(self):
        text = "noise line\nrun_vout = 1.4932\n  run_span = 2\nother = 5\n"
        self.assertEqual(parse_figures(text, ("run_vout", "run_span")), {"run_vout": 1.4932, "run_span": 2.0})

    def test_missing_figure_fails(self):
        with self.assertRaises(RunError):
            parse_figures("run_vout = 1.5\n", ("run_vout", "run_span"))

    def test_garbled_figure_fails(self):
        with self.assertRaises(RunError):
            parse_figures("run_vout = 1.5V?\n", ("run_vout",))

    def test_nan_fails(self):
        with self.assertRaises(RunError):
            parse_figures("run_vout = nan\n", ("run_vout",))


class SearchTrim(unittest.TestCase):
    def test_matches_exhaustive_best(self):
        for offset_mv in range(-80, 81, 7):
            def measure(code, offset=offset_mv / 1000):
                return 1.5 + offset + 0.009 * (code - 8)
            code, _ = search_trim(measure)
            self.assertEqual(code, exhaustive(measure), f"offset {offset_mv} mV")

    def test_half_step_between_codes(self):
        def measure(code):
            return 1.4 + 0.0125 * code
        code, _ = search_trim(measure)
        self.assertEqual(code, 8)

    def test_rails(self):
        self.assertEqual(search_trim(lambda code: 1.3 + 0.001 * code)[0], 15)
        self.assertEqual(search_trim(lambda code: 1.7 + 0.001 * code)[0], 0)

    def test_uses_few_runs(self):
        _, outputs = search_trim(lambda code: 1.43 + 0.009 * code)
        self.assertLessEqual(len(outputs), 6)

    def test_trim_bits_order(self):
        self.assertEqual(trim_bits(8), [1, 0, 0, 0])
        self.assertEqual(trim_bits(1), [0, 0, 0, 1])


if __name__ == "__main__":
    unittest.main()
