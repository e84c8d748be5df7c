"""Sequencer bench script."""

import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
from sequencer import BenchError, read_count, read_figure, simulate  # noqa: E402


def case(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


class ReadFigure(unittest.TestCase):
    def test_passing_bench(self):
        self.assertEqual(read_figure(case("sequencer_bench_pass.log"), "failures"), 0)

    def test_faulty_bench(self):
        self.assertEqual(read_figure(case("sequencer_bench_fault.log"), "failures"), 26106)

    def test_reset_test(self):
        self.assertEqual(read_figure(case("sequencer_reset_pass.log"), "unknown_outputs"), 0)

    def test_names_are_told_apart(self):
        with self.assertRaises(BenchError):
            read_figure(case("sequencer_bench_pass.log"), "unknown_outputs")

    def test_truncated_output_fails(self):
        with self.assertRaises(BenchError):
            read_figure(case("sequencer_bench_truncated.log"), "failures")

    def test_garbled_count_fails(self):
        with self.assertRaises(BenchError):
            read_figure(case("sequencer_bench_garbled.log"), "failures")

    def test_no_checks_fails(self):
        with self.assertRaises(BenchError):
            read_figure("checks = 0\nfailures = 0\n", "failures")

    def test_repeated_figure_fails(self):
        with self.assertRaises(BenchError):
            read_count("failures = 0\nfailures = 3\n", "failures")

    def test_negative_count_fails(self):
        with self.assertRaises(BenchError):
            read_count("failures = -1\n", "failures")

    def test_figure_inside_a_line_is_ignored(self):
        with self.assertRaises(BenchError):
            read_count("FAIL: failures = 0 expected\n", "failures")


class Simulate(unittest.TestCase):
    def test_missing_source_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(BenchError):
                simulate(folder, "missing", ("rtl/no_such_file.sv",), "sequencer_bench", "failures")

    def test_fatal_simulation_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(BenchError):
                simulate(folder, "fatal", (os.path.join(HERE, "cases", "sequencer_fatal.sv"),), "sequencer_fatal",
                         "failures")

if __name__ == "__main__":
    unittest.main()
