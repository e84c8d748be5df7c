#!/usr/bin/env python3
"""Datasheet plots for ilmcap."""

import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveforms import WaveformError, read_table  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("typical", "slow_cold", "fast_hot")
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SIZE = (4.6, 2.8)


def table(runs, bench, folder, name):
    """Waveforms that one run of a command bench wrote."""
    path = os.path.join(runs, bench, folder, f"{name}.txt")
    try:
        return read_table(path)
    except OSError as error:
        sys.exit(f"datasheet plots: {path} is missing ({error.strerror}); run signoff first")
    except WaveformError as error:
        sys.exit(f"datasheet plots: {error}")


def save(figure, out, name):
    path = os.path.join(out, f"{name}.png")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {os.path.relpath(path, ROOT)}")


def microseconds(values, start=0.0):
    return [1e6 * (value - start) for value in values]


def ripple_plot(runs, out):
    """Output at 20 uA, Vin 3.0 V, typical, over the last cycles of the regulation run."""
    waves = table(runs, "regulation", "typical_vdd_3.0", "heavy")
    end = waves.time[-1]
    start = end - 5e-6
    points = [(t, v, c) for t, v, c in zip(waves.time, waves["v(vout)"], waves["v(xdut.clk)"]) if t >= start]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(microseconds([p[0] for p in points], start), [p[1] for p in points], color="tab:blue", lw=1)
    axis.set_xlabel("time (µs)")
    axis.set_ylabel("vout (V)")
    axis.set_title("Output at 20 µA, Vin 3.0 V, typical", fontsize=9)
    axis.grid(alpha=0.3)
    save(figure, out, "ripple")


def startup_plot(runs, out):
    """Vin and vout on the 10 us ramp from an unpowered chip at each corner."""
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        waves = table(runs, "startup", corner, "cold")
        axis.plot(microseconds(waves.time), waves["v(vout)"], color=COLOURS[corner], lw=1, label=f"vout, {corner}")
    axis.plot(microseconds(waves.time), waves["v(battery)"], color="grey", lw=1, ls="--", label="vin, fast_hot")
    axis.set_xlabel("time (µs)")
    axis.set_ylabel("V")
    axis.set_title("Start-up from an unpowered chip, 10 µs Vin ramp, 20 µA load", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    save(figure, out, "startup")


def step_plot(runs, out, step_at):
    """Output through the 1 to 20 uA step at floor 0 and floor 8, typical."""
    figure, axis = plt.subplots(figsize=SIZE)
    for name, colour in (("floor0", "tab:red"), ("floor8", "tab:blue")):
        waves = table(runs, "step", "typical", name)
        axis.plot(microseconds(waves.time, step_at), waves["v(vout)"], color=colour, lw=1,
                  label=name.replace("floor", "floor "))
    axis.set_xlabel("time from the step (µs)")
    axis.set_ylabel("vout (V)")
    axis.set_title("Load step 1 to 20 µA, Vin 3.0 V, typical", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    save(figure, out, "load_step")


def transistor_points(runs):
    """Efficiency and output at 1 and 20 uA, Vin 3.0 V, from the regulation runs."""
    points = {}
    for corner in CORNERS:
        path = os.path.join(runs, "regulation", f"{corner}_vdd_3.0", "command.log")
        try:
            with open(path) as handle:
                lines = handle.read().splitlines()
        except OSError as error:
            sys.exit(f"datasheet plots: {path} is missing ({error.strerror}); run signoff first")
        figures = {}
        for line in lines:
            name, equals, value = line.partition("=")
            if equals:
                try:
                    figures[name.strip()] = float(value)
                except ValueError:
                    continue
        try:
            points[corner] = [(1.0, figures["eff_1u_pct"], figures["vout_1u_v"]),
                              (20.0, figures["eff_20u_pct"], figures["vout_20u_v"])]
        except KeyError as error:
            sys.exit(f"datasheet plots: {path} lacks {error.args[0]}")
    return points


def model_curves(runs, name):
    """Efficiency and output against load from the model bench's CSV at each corner."""
    curves = {}
    for corner in CORNERS:
        path = os.path.join(runs, "model", corner, name)
        try:
            with open(path) as handle:
                rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
        except OSError as error:
            sys.exit(f"datasheet plots: {path} is missing ({error.strerror}); run signoff first")
        if not rows:
            sys.exit(f"datasheet plots: {path} is empty")
        curves[corner] = rows
    return curves


def load_plots(runs, out, curves, load_key, efficiency_key, output_key):
    points = transistor_points(runs)
    for key, index, label, name in ((efficiency_key, 1, "efficiency (%)", "efficiency"),
                                    (output_key, 2, "output mean (V)", "output")):
        figure, axis = plt.subplots(figsize=SIZE)
        for corner in CORNERS:
            rows = curves[corner]
            axis.plot([float(row[load_key]) for row in rows], [float(row[key]) for row in rows],
                      color=COLOURS[corner], lw=1, label=f"model, {corner}")
            axis.plot([p[0] for p in points[corner]], [p[index] for p in points[corner]], "o",
                      color=COLOURS[corner], ms=4)
        axis.set_xscale("log")
        axis.set_xlabel("load (µA)")
        axis.set_ylabel(label)
        axis.set_title(f"{label.split(' (')[0].capitalize()} against load, Vin 3.0 V (dots: transistors)",
                       fontsize=9)
        axis.legend(fontsize=7)
        axis.grid(alpha=0.3, which="both")
        save(figure, out, name)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=os.path.join(ROOT, "build", "signoff", "ilmcap", "spec"),
                        help="the spec folder of a signoff run of signoff/ilmcap.toml")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "plots"))
    parser.add_argument("--step-at", type=float, default=45e-6)
    arguments = parser.parse_args()
    os.makedirs(arguments.out, exist_ok=True)

    # Draw each plot from the runs
    print(f"reading runs in {arguments.runs}")
    ripple_plot(arguments.runs, arguments.out)
    startup_plot(arguments.runs, arguments.out)
    step_plot(arguments.runs, arguments.out, arguments.step_at)
    curves = model_curves(arguments.runs, "model_load_curve.csv")
    load_plots(arguments.runs, arguments.out, curves, "load_ua", "efficiency_pct", "vout_v")


if __name__ == "__main__":
    main()
