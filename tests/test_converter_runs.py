"""Converter run helpers."""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
from converter_runs import RunError, execute, parse_figures, trim_bits  # noqa: E402


MISSING_LOGIC = """* co-simulation file missing
.model logic d_cosim simulation="ivlng" sim_args=["unbuilt/sequencer.vvp"]
alogic [a] [b] logic
va a 0 1
rb b 0 1k
.control
op
.endc
.end
"""


class Execute(unittest.TestCase):
    def test_unbuilt_cosimulation_fails(self):
        print("converter runs: a missing co-simulation build must stop the run")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(RunError):
                execute(folder, "missing", MISSING_LOGIC)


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


class TrimBits(unittest.TestCase):
    def test_trim_bits_order(self):
        self.assertEqual(trim_bits(8), [1, 0, 0, 0])
        self.assertEqual(trim_bits(1), [0, 0, 0, 1])


if __name__ == "__main__":
    unittest.main()
