# ilmcap datasheet tables

import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
from datasheet_tables import TableError, corner_cells, read_values, status  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "datasheet")
VOUT = {"name": "vout_20u", "min": 1.46, "max": 1.54}
FREQUENCY = {"name": "code11_frequency", "min": 3e6}


class DatasheetTablesTest(unittest.TestCase):
    def setUp(self):
        self.values = read_values(os.path.join(CASES, "values.csv"))

    def test_values_by_supply(self):
        print("datasheet tables: figures at each Vin in their order")
        cells = corner_cells(VOUT, self.values["vout_20u"])
        self.assertEqual(cells["typical"], "1.499 / 1.552")
        self.assertEqual(cells["fast_hot"], "")

    def test_status_catches_a_high_value(self):
        self.assertEqual(status(VOUT, self.values["vout_20u"], set()), "missed")
        self.assertEqual(status(VOUT, self.values["vout_20u"], {"vout_20u"}), "missed, pending")
        self.assertEqual(status(VOUT, self.values["vout_20u"][:1], set()), "met")

    def test_samples_counted_outside(self):
        cells = corner_cells(FREQUENCY, self.values["code11_frequency"])
        self.assertIn("2 samples, 1 outside", cells["typical"])
        reversed_order = corner_cells(FREQUENCY, self.values["code11_frequency"][::-1])
        self.assertEqual(cells, reversed_order)

    def test_sigma_row(self):
        cells = corner_cells({"name": "comparator_offset", "max": 3}, self.values["comparator_offset"])
        self.assertEqual(cells["typical"], "σ 3.100 (20 samples)")

    def test_garbled_figure_fails(self):
        with self.assertRaises(TableError):
            read_values(os.path.join(CASES, "garbled.csv"))

    def test_missing_file_fails(self):
        with self.assertRaises(TableError):
            read_values(os.path.join(CASES, "absent.csv"))

    def test_unknown_place_fails(self):
        with self.assertRaises(TableError):
            corner_cells(VOUT, [("nowhere", 1.5, "V", "schematic")])


if __name__ == "__main__":
    unittest.main()
