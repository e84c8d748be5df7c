"""Sequencer flow report."""

import importlib.util
import os
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))

# Load flow/run.py under its own name, apart from crossings/run.py
SPEC = importlib.util.spec_from_file_location("flow_run", os.path.join(HERE, "..", "flow", "run.py"))
flow_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow_run)
FlowError, parse_report, route_errors, summary = (flow_run.FlowError, flow_run.parse_report, flow_run.route_errors,
                                                  flow_run.summary)


def case(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


class ParseReport(unittest.TestCase):
    def test_clean_run(self):
        report = parse_report(case("flow_report.log"))
        self.assertEqual(report["setup_slack_ns"], 9.8059)
        self.assertEqual(report["hold_slack_ns"], 0.2916)
        self.assertEqual(sum(report[name] for name in report if not name.endswith("_ns")), 0)

    def test_violations_and_negative_slack(self):
        report = parse_report(case("flow_report_violations.log"))
        self.assertEqual(report["setup_slack_ns"], -1.25)
        self.assertEqual(report["hold_violations"], 2)
        self.assertEqual(report["antenna_violations"], 5)
        self.assertEqual(report["constraint_errors"], 1)

    def test_missing_figure_fails(self):
        with self.assertRaises(FlowError):
            parse_report(case("flow_report_truncated.log"))

    def test_infinite_slack_fails(self):
        with self.assertRaises(FlowError):
            parse_report(case("flow_report_garbled.log"))

    def test_unconstrained_slack_fails(self):
        text = case("flow_report.log").replace("setup_slack_ns = 9.8059", "setup_slack_ns = 1e+30")
        with self.assertRaises(FlowError):
            parse_report(text)

    def test_fractional_count_fails(self):
        text = case("flow_report.log").replace("setup_violations = 0", "setup_violations = 0.5")
        with self.assertRaises(FlowError):
            parse_report(text)

    def test_repeated_figure_fails(self):
        with self.assertRaises(FlowError):
            parse_report(case("flow_report.log") + "figure hold_slack_ns = 0.1\n")

    def test_empty_report_fails(self):
        with self.assertRaises(FlowError):
            parse_report("")


class RouteErrors(unittest.TestCase):
    def test_clean_route(self):
        self.assertEqual(route_errors(case("flow_route.json")), 0)

    def test_last_count_not_an_iteration(self):
        self.assertEqual(route_errors(case("flow_route_errors.json")), 17)

    def test_missing_count_fails(self):
        with self.assertRaises(FlowError):
            route_errors(case("flow_route_missing.json"))

    def test_garbled_metrics_fail(self):
        with self.assertRaises(FlowError):
            route_errors(case("flow_route.json")[:-40])


class Summary(unittest.TestCase):
    def test_every_kind_counts(self):
        figures = summary(parse_report(case("flow_report_violations.log")), route_errors(case("flow_route_errors.json")))
        self.assertEqual(figures["violations"], 2 + 5 + 1 + 17)
        self.assertEqual(figures["setup_slack_ns"], -1.25)
        self.assertEqual(figures["hold_slack_ns"], 0.2916)

    def test_clean(self):
        figures = summary(parse_report(case("flow_report.log")), route_errors(case("flow_route.json")))
        self.assertEqual(figures, {"violations": 0, "setup_slack_ns": 9.8059, "hold_slack_ns": 0.2916})


if __name__ == "__main__":
    unittest.main()
