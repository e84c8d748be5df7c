"""Trim procedure and its datalog command."""

import contextlib
import io
import math
import os
import random
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from trim import TrimError, check_outputs, search  # noqa: E402
from trim.cli import main  # noqa: E402
from trim.datalog import DatalogError, read_datalog  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "trim")

# Divider steps from code k to k + 1, 8.2 mV at the bottom growing to 9.9 mV at the top
STEPS_V = [0.0082 + 0.0017 * k / 14 for k in range(15)]

# Codes that lot_search.dlog's devices must be given
LOT_CODES = {"A-low": 11, "B-high": 5, "C-centre": 8, "D-rail": 15, "E-rail": 0, "F-near": 8}


def device(centre_v, steps=STEPS_V):
    """Outputs of a device at every code, given its output at code 8."""
    outputs = {8: centre_v}
    for code in range(9, 16):
        outputs[code] = outputs[code - 1] + steps[code - 1]
    for code in range(7, -1, -1):
        outputs[code] = outputs[code + 1] - steps[code]
    return outputs


def exhaustive(outputs, target=1.5):
    return min(outputs, key=lambda code: abs(outputs[code] - target))


def reference_search(measure, target=1.5, bits=4):
    """The search as the regulation bench ran it before the procedure checked its measurements."""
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


def run(*arguments):
    """Run the command in this process; return its exit status, stdout and stderr."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        try:
            status = main([str(argument) for argument in arguments])
        except SystemExit as stop:
            status = stop.code
    return status, out.getvalue(), err.getvalue()


def case(name):
    return os.path.join(CASES, name)


class Search(unittest.TestCase):
    def test_known_answers(self):
        print("search: known answers from a device model", file=sys.stderr)
        for centre_v, expected in ((1.4716, 11), (1.5231, 5), (1.5004, 8), (1.4958, 8), (1.43, 15), (1.57, 0)):
            code, _ = search(device(centre_v).get)
            self.assertEqual(code, expected, f"centre {centre_v} V")

    def test_matches_exhaustive_best(self):
        for offset_mv in range(-80, 81, 7):
            outputs = {code: 1.5 + offset_mv / 1000 + 0.009 * (code - 8) for code in range(16)}
            code, _ = search(outputs.get)
            self.assertEqual(code, exhaustive(outputs), f"offset {offset_mv} mV")

    def test_half_step_between_codes(self):
        self.assertEqual(search(lambda code: 1.4 + 0.0125 * code)[0], 8)

    def test_rails(self):
        self.assertEqual(search(lambda code: 1.36 + 0.009 * code)[0], 15)
        self.assertEqual(search(lambda code: 1.51 + 0.009 * code)[0], 0)

    def test_uses_few_runs(self):
        _, outputs = search(lambda code: 1.43 + 0.009 * code)
        self.assertLessEqual(len(outputs), 6)

    def test_same_as_reference(self):
        print("search: 2000 devices against the reference search", file=sys.stderr)
        generator = random.Random(5)
        for _ in range(2000):
            steps = [generator.uniform(0.0082, 0.0099) for _ in range(15)]
            outputs = device(1.5 + generator.uniform(-0.075, 0.075), steps)
            measured = {code: value + generator.gauss(0, 0.0005) for code, value in outputs.items()}
            self.assertEqual(search(measured.get), reference_search(measured.get))

    def test_missing_measurement(self):
        outputs = device(1.4716)
        with self.assertRaisesRegex(TrimError, "no output arrived for trim code 12"):
            search(lambda code: None if code == 12 else outputs[code])
        with self.assertRaisesRegex(TrimError, "not a number"):
            search(lambda code: math.nan)

    def test_output_out_of_range(self):
        with self.assertRaisesRegex(TrimError, "outside 1.30 to 1.70 V"):
            search(lambda code: 2 * device(1.4716)[code])
        with self.assertRaisesRegex(TrimError, "outside 1.30 to 1.70 V"):
            search(lambda code: -device(1.4716)[code])

    def test_falling_output(self):
        outputs = device(1.4716)
        with self.assertRaisesRegex(TrimError, "does not rise with code"):
            search(lambda code: 2 * outputs[8] - outputs[code])

    def test_step_twice_or_half(self):
        with self.assertRaisesRegex(TrimError, "18.4 mV a code"):
            search(lambda code: 1.4716 + 0.0184 * (code - 8))
        with self.assertRaisesRegex(TrimError, "4.6 mV a code"):
            search(lambda code: 1.4716 + 0.0046 * (code - 8))

    def test_reversed_bus(self):
        print("search: reversed trim bus at every offset", file=sys.stderr)
        for offset_mv in range(-75, 76, 5):
            outputs = device(1.5 + offset_mv / 1000)
            with self.assertRaises(TrimError, msg=f"offset {offset_mv} mV"):
                search(lambda code: outputs[int(f"{code:04b}"[::-1], 2)])

    def test_check_outputs_both_orders(self):
        rising = device(1.5)
        check_outputs(rising)
        check_outputs(dict(reversed(list(rising.items()))))
        with self.assertRaisesRegex(TrimError, "outside 0 to 15"):
            check_outputs({**rising, 16: 1.57})
        with self.assertRaisesRegex(TrimError, "outside 0 to 15"):
            check_outputs({-1: 1.42, **rising})


class OneSearch(unittest.TestCase):
    def test_regulation_bench_runs_this_search(self):
        sys.path.insert(0, os.path.join(ROOT, "benches"))
        import regulation
        import trim
        self.assertIs(regulation.search, trim.search)
        self.assertEqual((regulation.VIN_V, regulation.TEMP_C, regulation.LOAD_A), (3.0, 27.0, 20e-6))


class Datalog(unittest.TestCase):
    def test_reads_lot(self):
        records = read_datalog(case("lot_search.dlog"))
        self.assertEqual([record.device for record in records], list(LOT_CODES))
        first = records[0]
        self.assertEqual((first.vin_v, first.temp_c, first.load_ua, first.line), (3.0, 27.0, 20.0, 6))
        self.assertEqual(first.outputs, {8: 1.4716, 12: 1.50901, 10: 1.49006, 11: 1.49948})

    def test_garbled_files_fail(self):
        expected = {
            "garbled_binary.dlog": "not a text file",
            "garbled_code.dlog": "'8.0:1.47160' is not a code:vout_V pair",
            "garbled_comma.dlog": "vin_V '3,000' is not a number",
            "garbled_nan.dlog": "'nan' is not a number",
            "garbled_pair.dlog": "'8=1.47160' is not a code:vout_V pair",
            "garbled_short.dlog": "load_uA '8:1.47160' is not a number",
            "garbled_truncated.dlog": ":4: 3 fields",
            "garbled_unit.dlog": "'1.47160V' is not a number",
            "no_format.dlog": "expected the format line",
            "wrong_version.dlog": "expected the format line",
            "wrong_columns.dlog": "expected the column line",
            "no_records.dlog": "no records",
            "duplicate_device.dlog": "device A-low already has a record on line 3",
            "duplicate_code.dlog": "code 10 appears twice",
        }
        for name, message in expected.items():
            print(f"datalog: {name} must fail", file=sys.stderr)
            with self.assertRaisesRegex(DatalogError, re.escape(message)):
                read_datalog(case(name))

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(DatalogError, "nothere.dlog"):
            read_datalog(case("nothere.dlog"))


class Command(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.out = os.path.join(self.folder.name, "code.txt")

    def tearDown(self):
        self.folder.cleanup()

    def result(self):
        with open(self.out) as handle:
            lines = handle.read().splitlines()
        self.assertTrue(lines[0].startswith("# ilmcap trim code, written by python3 -m trim"))
        return dict(line.split(" = ") for line in lines[1:])

    def test_lot_in_both_orders(self):
        for name in ("lot_search.dlog", "lot_search_reversed.dlog"):
            for serial, code in LOT_CODES.items():
                print(f"command: {name} {serial} gives {code}", file=sys.stderr)
                status, stdout, _ = run(case(name), "--device", serial, "--out", self.out)
                self.assertEqual(status, 0)
                self.assertIn(f"trim_code = {code}\n", stdout)
                self.assertEqual(self.result()["trim_code"], str(code))
                self.assertEqual(self.result()["trim_bits"], f"{code:04b}")

    def test_all_codes_in_both_orders(self):
        for name in ("all_codes_ascending.dlog", "all_codes_descending.dlog"):
            status, stdout, _ = run(case(name), "--out", self.out)
            self.assertEqual(status, 0, name)
            self.assertEqual(self.result(), {"device": "A-low", "trim_code": "11", "trim_bits": "1011",
                                             "vout_v": "1.49948"})

    def test_refusals(self):
        expected = {
            "missing-10": "the search asks for trim code 10, which the record on line 6 lacks",
            "missing-9": "the search asks for trim code 9, which the record on line 7 lacks",
            "output-low": "output 1.295 V at trim code 8 is outside 1.30 to 1.70 V",
            "output-high": "output 1.71 V at trim code 8 is outside",
            "millivolts": "output 1472 V at trim code 8 is outside",
            "doubled": "output 2.943 V at trim code 8 is outside",
            "step-doubled": "output rises 18.4 mV a code from code 8 to code 12",
            "step-halved": "output rises 4.6 mV a code from code 8 to code 15",
            "falling": "output does not rise with code: 1.4716 V at code 8, 1.4342 V at code 12",
            "reversed-bus": "output rises 18.2 mV a code from code 8 to code 15",
            "flat": "output does not rise with code: 1.4901 V at code 10, 1.4901 V at code 11",
            "code-16": "trim code 16 is outside 0 to 15",
            "code-negative": "trim code -1 is outside 0 to 15",
            "vin-high": "vin 3.3 V is outside the trim conditions",
            "hot": "temperature 85 C is outside the trim conditions",
            "light": "load 1 uA is outside the trim conditions",
        }
        for name, message in expected.items():
            print(f"command: {name} must be refused", file=sys.stderr)

            # Leave an earlier code at the output, which a refusal must remove
            with open(self.out, "w") as handle:
                handle.write("trim_code = 8\n")
            status, stdout, stderr = run(case("refused.dlog"), "--device", name, "--out", self.out)
            self.assertEqual(status, 1, name)
            self.assertEqual(stdout, "", name)
            self.assertIn(f"refused: device {name}: {message}", stderr)
            self.assertIn("no trim code written", stderr)
            self.assertFalse(os.path.exists(self.out), name)

    def test_garbled_file_refused(self):
        status, stdout, stderr = run(case("garbled_unit.dlog"), "--out", self.out)
        self.assertEqual((status, stdout), (1, ""))
        self.assertIn("is not a number", stderr)
        self.assertFalse(os.path.exists(self.out))

    def test_device_choice(self):
        status, _, stderr = run(case("lot_search.dlog"), "--out", self.out)
        self.assertEqual(status, 1)
        self.assertIn("holds 6 records; name the device with --device", stderr)
        status, _, stderr = run(case("lot_search.dlog"), "--device", "A-lo", "--out", self.out)
        self.assertEqual(status, 1)
        self.assertIn("holds no record of device A-lo", stderr)
        self.assertFalse(os.path.exists(self.out))

    def test_output_on_datalog_refused(self):
        datalog = os.path.join(self.folder.name, "lot.dlog")
        with open(case("lot_search.dlog")) as source, open(datalog, "w") as copy:
            copy.write(source.read())
        status, _, _ = run(datalog, "--device", "A-low", "--out", datalog)
        self.assertEqual(status, 2)
        self.assertTrue(os.path.exists(datalog))

    def test_module_entry(self):
        print("command: python3 -m trim as a process", file=sys.stderr)
        result = subprocess.run([sys.executable, "-m", "trim", case("lot_search.dlog"), "--device", "B-high",
                                 "--out", self.out], cwd=ROOT, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("trim_code = 5", result.stdout)
        result = subprocess.run([sys.executable, "-m", "trim", case("refused.dlog"), "--device", "falling",
                                 "--out", self.out], cwd=ROOT, capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertFalse(os.path.exists(self.out))


if __name__ == "__main__":
    unittest.main()
