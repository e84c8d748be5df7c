"""The regulation bench's trim search, shared by the Vin runs of one corner."""

import importlib.util
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load_bench():
    spec = importlib.util.spec_from_file_location("regulation_bench", os.path.join(ROOT, "benches", "regulation.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def outputs(code):
    """A device whose output rises 9 mV a code and crosses 1.5 V between codes 8 and 9."""
    return 1.4975 + 0.009 * (code - 8)


class SharedSearch(unittest.TestCase):
    def setUp(self):
        self.bench = load_bench()
        self.folder = tempfile.TemporaryDirectory()
        self.netlist = os.path.join(self.folder.name, "cells.spice")
        with open(self.netlist, "w") as stream:
            stream.write("* cells\n.subckt a x\n.ends\n")
        self.saved = {name: os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")}

    def tearDown(self):
        for name, value in self.saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value
        self.folder.cleanup()

    def run_at(self, vdd, models="tt"):
        """Run the shared search as the run of one Vin would, and return the code, trials and calls."""
        run = os.path.join(self.folder.name, f"typical_vdd_{vdd}")
        os.makedirs(run, exist_ok=True)
        header = os.path.join(run, "header.spice")
        with open(header, "w") as stream:
            stream.write(f"* typical vdd={vdd}\n.lib models {models}\n.param vdd={vdd}\n")
        os.environ.update(SIGNOFF_HEADER=header, SIGNOFF_NETLIST=self.netlist, SIGNOFF_DIR=run)
        calls = []
        trials = []

        def measure(code):
            calls.append(code)
            trials.append({"code": code, "vout_v": outputs(code), "low_half_fires": 1 if code == 12 else 0,
                           "cpu_s": 1.0})
            return outputs(code)

        code, used = self.bench.shared_search(measure, trials)
        return code, used, calls

    def test_second_vin_reads_the_first_search(self):
        code, trials, calls = self.run_at(3.0)
        self.assertEqual(code, 8)
        self.assertEqual(calls, [8, 12, 10, 9])
        code_again, shared, calls_again = self.run_at(2.7)
        self.assertEqual(code_again, 8)
        self.assertEqual(calls_again, [])
        self.assertEqual([trial["code"] for trial in shared], [8, 12, 10, 9])
        self.assertTrue(all(trial["shared"] for trial in shared))
        # A fire in the clock's low half during a trial counts in every run that uses the trial
        self.assertEqual(sum(trial["low_half_fires"] for trial in shared), 1)

    def test_another_corner_searches_again(self):
        self.run_at(3.0, models="tt")
        _, _, calls = self.run_at(2.7, models="ss")
        self.assertEqual(calls, [8, 12, 10, 9])


if __name__ == "__main__":
    unittest.main()
