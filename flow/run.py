#!/usr/bin/env python3
"""ilmcap sequencer through the stock OpenROAD flow on sky130hd."""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow")
LIBRARY = os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
SLOW_LIB = "sky130_fd_sc_hd__ss_n40C_1v40.lib"
FAST_LIB = "sky130_fd_sc_hd__ff_n40C_1v65.lib"

SLACKS = ("setup_slack_ns", "hold_slack_ns")
COUNTS = ("setup_violations", "hold_violations", "slew_violations", "capacitance_violations", "fanout_violations",
          "antenna_violations", "constraint_errors")
ROUTE_ERRORS = "detailedroute__route__drc_errors"


class FlowError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def parse_report(text):
    """Return the figures that report.tcl printed as 'figure NAME = VALUE', each exactly once."""
    found = {}
    for name, value in re.findall(r"^figure (\w+) = (.*?)\s*$", text, re.MULTILINE):
        if name in found:
            raise FlowError(f"report printed {name} twice")
        found[name] = value
    figures = {}
    for name in SLACKS:
        if name not in found:
            raise FlowError(f"report printed no {name}")
        try:
            figures[name] = float(found[name])
        except ValueError as error:
            raise FlowError(f"{name} is not a number: {found[name]!r}") from error
        if not math.isfinite(figures[name]) or abs(figures[name]) > 1e6:
            raise FlowError(f"{name} is not a slack: {found[name]!r}")
    for name in COUNTS:
        if name not in found:
            raise FlowError(f"report printed no {name}")
        if not re.fullmatch(r"\d+", found[name]):
            raise FlowError(f"{name} is not a count: {found[name]!r}")
        figures[name] = int(found[name])
    return figures


def route_errors(text):
    """Return the detailed router's last count of design-rule errors from its metrics."""
    try:
        value = json.loads(text)[ROUTE_ERRORS]
    except (ValueError, TypeError, KeyError) as error:
        raise FlowError(f"route metrics hold no {ROUTE_ERRORS}") from error
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"{ROUTE_ERRORS} is not a count: {value!r}")
    return value


def summary(report, route):
    """Return the bench's figures: every violation counted together, and the worst slacks."""
    violations = sum(report[name] for name in COUNTS) + route
    return {"violations": violations, "setup_slack_ns": report["setup_slack_ns"],
            "hold_slack_ns": report["hold_slack_ns"]}


def run(command, log_path, env):
    """Run one tool, keep its output, and fail on a non-zero exit."""
    with open(log_path, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited {result.returncode}, see {log_path}")


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"can't read {path}: {error.strerror}") from error


def main():
    try:
        flow_home = os.environ["FLOW_HOME"]
        kit = os.path.join(os.environ["PDK_ROOT"], LIBRARY)
    except KeyError as error:
        raise FlowError(f"{error.args[0]} is not set") from error
    for path in (os.path.join(flow_home, "Makefile"), os.path.join(kit, SLOW_LIB), os.path.join(kit, FAST_LIB)):
        if not os.path.isfile(path):
            raise FlowError(f"missing {path}")

    # Start from an empty work folder
    work = os.path.join(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build"), "flow")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    results = os.path.join(work, "results", "sky130hd", "sequencer", "base")
    logs = os.path.join(work, "logs", "sky130hd", "sequencer", "base")

    # Run the stock flow on one core
    log(f"flow: synthesis to routed layout in {work}")
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={os.path.join(FLOW, 'config.mk')}", f"WORK_HOME={work}",
         "NUM_CORES=1", "finish"], os.path.join(work, "make.log"), dict(os.environ))

    # Time the routed design at both corners
    log("flow: timing the routed design at ss_n40C_1v40 and ff_n40C_1v65")
    env = dict(os.environ, SEQUENCER_SLOW_LIB=os.path.join(kit, SLOW_LIB),
               SEQUENCER_FAST_LIB=os.path.join(kit, FAST_LIB), SEQUENCER_RESULTS=results,
               SEQUENCER_SDC=os.path.join(FLOW, "sequencer.sdc"))
    report_log = os.path.join(work, "report.log")
    run(["openroad", "-exit", "-no_init", "-threads", "1", os.path.join(FLOW, "report.tcl")], report_log, env)

    report = parse_report(read(report_log))
    route = route_errors(read(os.path.join(logs, "5_2_route.json")))
    for name in COUNTS:
        log(f"flow: {name} {report[name]}")
    log(f"flow: route_drc_errors {route}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = summary(report, route)
    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
