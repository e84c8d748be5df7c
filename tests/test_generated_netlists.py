"""Generated netlists are current."""

import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class GeneratedNetlists(unittest.TestCase):
    def check(self, generator):
        result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", generator), "--check"],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)

    def test_divider(self):
        self.check("divider_netlist.py")

    def test_core(self):
        self.check("core_netlist.py")


if __name__ == "__main__":
    unittest.main()
