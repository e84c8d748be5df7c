"""Converter run helpers."""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import converter_runs  # noqa: E402
from converter_runs import (SELECT_NETS, RunError, check_start, execute, parse_figures, ramp_node,  # noqa: E402
                            regulated_start, top_netlist, trim_bits)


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


class TopNetlist(unittest.TestCase):
    def project(self, root, built=True):
        os.makedirs(os.path.join(root, "circuits"))
        with open(os.path.join(root, "circuits", "ilmcap.spice"), "w") as handle:
            handle.write('.model s d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]\n'
                         '.include $ROOT/circuits/cells.spice\n')
        if built:
            os.makedirs(os.path.join(root, "build", "rtl"))
            with open(os.path.join(root, "build", "rtl", "sequencer.vvp"), "w") as handle:
                handle.write(":ivl_version\n")

    def test_sequencer_named_inside_the_run_folder(self):
        print("converter runs: the co-simulation's file is named with no folder, as ngspice lowercases it")
        saved = converter_runs.ROOT
        with tempfile.TemporaryDirectory(prefix="Capital") as root, tempfile.TemporaryDirectory() as folder:
            self.project(root)
            converter_runs.ROOT = root
            try:
                path = top_netlist(folder, 5)
            finally:
                converter_runs.ROOT = saved
            with open(path) as handle:
                text = handle.read()
            self.assertIn('sim_args=["sequencer.vvp" "+start_code=5"]', text)
            self.assertIn(f".include {root}/circuits/cells.spice", text)
            self.assertTrue(os.path.exists(os.path.join(folder, "sequencer.vvp")))

    def test_unbuilt_sequencer_fails(self):
        saved = converter_runs.ROOT
        with tempfile.TemporaryDirectory() as root, tempfile.TemporaryDirectory() as folder:
            self.project(root, built=False)
            converter_runs.ROOT = root
            try:
                with self.assertRaises(RunError):
                    top_netlist(folder)
            finally:
                converter_runs.ROOT = saved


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


class RegulatedStart(unittest.TestCase):
    def output(self, release, first_edge, edge_s=2e-5):
        lines = [f"first_edge_s = {edge_s}"]
        for net in SELECT_NETS:
            lines.append(f"release_{net} = {release.get(net, 0.0)}")
            lines.append(f"first_edge_{net} = {first_edge.get(net, 0.0)}")
        return "\n".join(lines) + "\n"

    def test_selects_in_place_pass(self):
        levels = {"cap0": 1.5, "cap1": 1.5, "cap2": 1.49}
        check_start("run", self.output(levels, levels))

    def test_late_select_fails(self):
        print("converter runs: a select that reaches its start level after the ramp's release must stop the run")
        with self.assertRaises(RunError):
            check_start("run", self.output({"cap0": 1.5}, {"cap0": 1.5, "cap1": 1.5}))

    def test_edge_before_release_fails(self):
        levels = {"cap0": 1.5}
        with self.assertRaises(RunError):
            check_start("run", self.output(levels, levels, edge_s=3e-8))

    def test_missing_reading_fails(self):
        text = self.output({}, {}).replace("release_mirror0 = 0.0\n", "")
        with self.assertRaises(RunError):
            check_start("run", text)

    def test_switch_on_the_drawn_ramp(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = os.path.join(folder, "cells.spice")
            with open(netlist, "w") as handle:
                handle.write("* extracted\nC1 xoscillator_ramp vss 1f\n")
            self.assertEqual(ramp_node(netlist), "xdut.xcore.xoscillator_ramp")
            deck = regulated_start(netlist, 1.5)
            self.assertIn("sramp_hold xdut.xcore.xoscillator_ramp ramp_hold ramp_release 0 ramp_hold", deck)
            self.assertIn(".ic v(vout)=1.5000 v(xdut.xcore.xoscillator_ramp)=0.3", deck)

    def test_unreadable_netlist_fails(self):
        with self.assertRaises(RunError):
            ramp_node("/nonexistent/cells.spice")


class TrimBits(unittest.TestCase):
    def test_trim_bits_order(self):
        self.assertEqual(trim_bits(8), [1, 0, 0, 0])
        self.assertEqual(trim_bits(1), [0, 0, 0, 1])


if __name__ == "__main__":
    unittest.main()
