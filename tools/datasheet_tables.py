#!/usr/bin/env python3
"""Datasheet tables for ilmcap."""

import argparse
import csv
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("typical", "slow_cold", "fast_hot")
SAMPLE = re.compile(r"^(\w+) sample (\d+)$")
SIGMA = re.compile(r"^(\w+), sigma of (\d+) samples$")
AT = re.compile(r"^(\w+) vdd=([\d.]+)$")


class TableError(RuntimeError):
    pass


def read_rows(config):
    """Spec rows of a configuration and of the files that it includes, in their order."""
    path = os.path.join(ROOT, config)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {config}: {error}") from error
    rows = []
    if "include" in data:
        rows += read_rows(data["include"])
    return rows + data.get("spec", [])


def read_values(path):
    """Figures of a signoff run by row: (where, value, unit, netlist)."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from error
    values = {}
    for number, record in enumerate(records, start=2):
        try:
            value = float(record["value"])
            values.setdefault(record["row"], []).append((record["where"], value, record["unit"], record["netlist"]))
        except (KeyError, TypeError, ValueError) as error:
            raise TableError(f"{path} line {number} is not a figure: {record}") from error
    return values


def read_pending(path):
    with open(path) as handle:
        return {line.split()[0].rsplit(":", 1)[-1] for line in handle if line.strip()}


def number(value):
    """A figure with four significant digits and an SI prefix for large ones."""
    if value == 0:
        return "0"
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{digits}f}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    unit = row.get("unit", "")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def holds(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def corner_cells(row, figures):
    """One text per corner: the value, the values at each Vin, or a sample summary."""
    cells = {corner: [] for corner in CORNERS}
    samples = {corner: [] for corner in CORNERS}
    for where, value, _, _ in figures:
        sampled = SAMPLE.match(where)
        sigma = SIGMA.match(where)
        at = AT.match(where)
        if sampled:
            samples[sampled.group(1)].append(value)
        elif sigma:
            cells[sigma.group(1)].append(f"σ {number(value)} ({sigma.group(2)} samples)")
        elif at:
            cells[at.group(1)].append(number(value))
        elif where in cells:
            cells[where].append(number(value))
        else:
            raise TableError(f"row {row['name']}: unknown place {where!r}")
    for corner, values in samples.items():
        if values:
            outside = sum(1 for value in values if not holds(row, value))
            cells[corner].append(f"{number(min(values))} to {number(max(values))} ({len(values)} samples,"
                                 f" {outside} outside)")
    return {corner: " / ".join(texts) for corner, texts in cells.items()}


def status(row, figures, pending):
    if not figures:
        return "not run"
    sampled = [value for where, value, _, _ in figures]
    met = all(holds(row, value) for value in sampled)
    if row.get("stretch"):
        return "stretch, met" if met else "stretch, missed"
    if met:
        return "met"
    return "missed, pending" if row["name"] in pending else "missed"


def results_table(rows, values, pending, made_on):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - typical", "     - slow_cold", "     - fast_hot",
             "     - Netlist", "     - Status"]
    for row in rows:
        figures = values.get(row["name"], [])

        # Give frequencies in MHz
        if row.get("unit") == "Hz":
            row = dict(row, unit="MHz", **{key: row[key] / 1e6 for key in ("min", "max") if key in row})
            figures = [(where, value / 1e6, "MHz", netlist) for where, value, _, netlist in figures]
        cells = corner_cells(row, figures)
        netlists = sorted({"extracted" if netlist == "layout" else netlist for _, _, _, netlist in figures}) or ["none"]
        kind = made_on.get(row["name"], ", ".join(netlists))
        about = row.get("about", "")
        supplies = row.get("at", {}).get("vdd")
        if isinstance(supplies, list):
            about += ", Vin " + " / ".join(f"{vdd:g}" for vdd in supplies) + " V"
        lines += [f"   * - {row['name']}: {about}", f"     - {limit_text(row)}"]
        lines += [f"     - {cells[corner] or '–'}" for corner in CORNERS]
        lines += [f"     - {kind}", f"     - {status(row, figures, pending)}"]
    return lines


def oscillator_table(spec):
    """Frequency of every oscillator code at each corner, from the oscillator bench's logs."""
    frequencies = {}
    for corner in CORNERS:
        path = os.path.join(spec, "oscillator", corner, "run.log")
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise TableError(f"cannot read {path}: {error.strerror}") from error
        found = {int(code): float(value) for code, value in
                 re.findall(r"^freq_code(\d+)_hz\s*=\s*(\S+)\s*$", text, re.MULTILINE)}
        if sorted(found) != list(range(12)):
            raise TableError(f"{path} lacks the frequency of some of codes 0 to 11")
        frequencies[corner] = found
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Code"]
    lines += [f"     - {corner} (kHz)" for corner in CORNERS]
    for code in range(12):
        lines.append(f"   * - {code}")
        lines += [f"     - {number(frequencies[corner][code] / 1e3)}" for corner in CORNERS]
    return lines


def read_figures(path):
    """Figures that a bench printed as 'name = number'."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from error
    return {name: float(value) for name, value in
            re.findall(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)}


def spread(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, min(values), max(values)


def trim_table(spec):
    """Offset and setpoint before trim and the output after it, over the trim search's samples."""
    folder = os.path.join(spec, "trim_search")
    try:
        samples = sorted(name for name in os.listdir(folder) if SAMPLE.match(name.replace("_sample_", " sample ")))
    except OSError as error:
        raise TableError(f"cannot read {folder}: {error.strerror}") from error
    if len(samples) < 2:
        raise TableError(f"{folder} holds fewer than two mismatch samples")
    quantities = (("offset_mv", "Comparator offset", "mV", lambda value: value),
                  ("setpoint_v", "Output at the centre code less 1.5 V, before trim", "mV",
                   lambda value: 1e3 * (value - 1.5)),
                  ("vout_trimmed_v", "Output after trim less 1.5 V, 20 µA, 3.0 V, 27 °C", "mV",
                   lambda value: 1e3 * (value - 1.5)),
                  ("trimmed_worst_mv", "Trimmed output furthest from 1.5 V over Vin and temperature", "mV",
                   lambda value: value),
                  ("code_error", "Search code against the exhaustive best", "codes", lambda value: value))
    values = {name: [] for name, _, _, _ in quantities}
    for sample in samples:
        figures = read_figures(os.path.join(folder, sample, "command.log"))
        for name in values:
            if name not in figures:
                raise TableError(f"{sample} of the trim search printed no {name}")
            values[name].append(figures[name])
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Quantity", "     - Mean", "     - σ", "     - Lowest", "     - Highest"]
    for name, label, unit, scale in quantities:
        mean, sigma, low, high = spread([scale(value) for value in values[name]])
        lines += [f"   * - {label} ({unit})"] + [f"     - {number(value)}" for value in (mean, sigma, low, high)]
    return [f"Over {len(samples)} mismatch samples at typical (trim_search bench, model on transistor"
            " block figures):", ""] + lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="name of the signoff run, as the datasheet cites it")
    parser.add_argument("--build", default=os.path.join(ROOT, "build", "signoff"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "datasheet_results.rst"))
    arguments = parser.parse_args()

    # Read both configurations' rows and figures
    pending = read_pending(os.path.join(ROOT, "signoff", "pending"))
    sections = []
    for config, folder, title in (("signoff/ilmcap.toml", "ilmcap", "Converter, blocks, model and logic"),
                                  ("signoff/core.toml", "core", "Drawn core")):
        path = os.path.join(arguments.build, folder, "spec", "values.csv")
        print(f"reading {config} and {path}")
        rows = read_rows(config)
        values = read_values(path)
        made_on = {row["name"]: "model" for row in rows if "(model)" in row.get("about", "")}
        made_on.update({row["name"]: "RTL in Icarus" for row in rows if row["name"].startswith("sequencer_")})
        made_on.update({row["name"]: "routed by OpenROAD" for row in rows if row["name"].startswith("flow_")})
        sections += [title, "^" * len(title), ""] + results_table(rows, values, pending, made_on) + [""]
        if folder == "ilmcap":
            title = "Oscillator frequency per code"
            sections += [title, "^" * len(title), ""]
            sections += oscillator_table(os.path.join(arguments.build, folder, "spec")) + [""]
            title = "Mismatch and trim"
            sections += [title, "^" * len(title), ""]
            sections += trim_table(os.path.join(arguments.build, folder, "spec")) + [""]

    # Write the generated file
    header = [f".. Generated by tools/datasheet_tables.py from the {arguments.run}. Do not edit.", ""]
    with open(arguments.out, "w") as handle:
        handle.write("\n".join(header + sections))
    print(f"wrote {os.path.relpath(arguments.out, ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        sys.exit(f"datasheet tables: {error}")
