#!/usr/bin/env python3
"""Device tables for sizing ilmcap."""

import argparse
import math
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"

CORNERS = {
    "typical": ("tt", 27),
    "slow_cold": ("ss", -40),
    "fast_hot": ("ff", 85),
}

# device: (polarity, lengths in um, drain bias for gm/ID, gate sweep top)
DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.5, 1.0, 2.0, 4.0], 0.75, 1.6),
    "pfet_01v8": ("p", [0.15, 0.5, 1.0, 2.0, 4.0], 0.75, 1.6),
    "nfet_01v8_lvt": ("n", [0.15, 0.5, 1.0, 2.0], 0.75, 1.6),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 2.0], 0.75, 1.6),
    "nfet_g5v0d10v5": ("n", [0.5, 1.0, 2.0, 4.0], 1.5, 3.3),
    "pfet_g5v0d10v5": ("p", [0.5, 1.0, 2.0, 4.0], 1.5, 3.3),
    "nfet_05v0_nvt": ("n", [0.9, 2.0, 4.0], 1.5, 3.3),
}

WIDTH = 5.0
STEP = 0.01
RON_DRAIN = 0.05
SOURCE_BIASES = [0.0, 0.75, 1.5]
ROW_EVERY = 5


def sweeps(device, corner, folder):
    polarity, lengths, drain, top = DEVICES[device]
    sign = 1 if polarity == "n" else -1
    process, temp = CORNERS[corner]
    diffusion = 0.5 if "g5v0" in device or "05v0" in device else 0.29
    area = WIDTH * diffusion
    perimeter = 2 * (WIDTH + diffusion)
    biases = SOURCE_BIASES if polarity == "n" else [0.0]
    cases = [(length, 0.0, drain) for length in lengths]
    cases += [(length, bias, RON_DRAIN) for length in lengths for bias in biases]

    # Give every case its own instance and sources
    netlist, control = [], []
    for index, (length, bias, vds) in enumerate(cases):
        netlist.append(f"xdut{index} d{index} g{index} s{index} 0 sky130_fd_pr__{device} w={WIDTH} l={length} "
                       f"nf=1 ad={area} as={area} pd={perimeter} ps={perimeter}")
        netlist.append(f"vd{index} d{index} 0 {sign * (vds + bias)}")
        netlist.append(f"vg{index} g{index} 0 {sign * bias}")
        netlist.append(f"vs{index} s{index} 0 {sign * bias}")
        control.append(f"dc vg{index} {sign * bias} {sign * (top + bias)} {sign * STEP}")
        control.append(f"let current = abs(i(vd{index}))")
        control.append(f"wrdata case{index}.txt current")
    text = "\n".join([f"device table", f".lib {LIBRARY} {process}", f".temp {temp}", *netlist,
                      ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *control,
                      ".endc", ".end", ""])
    path = os.path.join(folder, "tables.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    results = {}
    for index, (length, bias, vds) in enumerate(cases):
        out = os.path.join(folder, f"case{index}.txt")
        if result.returncode != 0 or not os.path.exists(out):
            raise RuntimeError(f"ngspice failed for {device} {corner}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        rows = []
        with open(out) as handle:
            next(handle)
            for line in handle:
                gate, current = (float(value) for value in line.split())
                rows.append((abs(gate) - bias, current))
        if len(rows) < 10:
            raise RuntimeError(f"short sweep for {device} {corner} L {length}")
        results[(length, bias, vds)] = rows
    return results


def threshold(rows, length):
    # Take the constant-current threshold at 100 nA times W/L.
    target = 100e-9 * WIDTH / length
    for (gate0, current0), (gate1, current1) in zip(rows, rows[1:]):
        if current0 < target <= current1:
            return gate0 + (gate1 - gate0) * math.log(target / current0) / math.log(current1 / current0)
    return float("nan")


def table(device, corner, folder):
    polarity, lengths, drain, top = DEVICES[device]
    lines = [f"# {device} at {corner} ({CORNERS[corner][0]}, {CORNERS[corner][1]} C), W {WIDTH} um, written by tools/device_tables.py"]
    summary = []
    results = sweeps(device, corner, folder)
    for length in lengths:
        rows = results[(length, 0.0, drain)]
        vth = threshold(rows, length)
        lines.append("")
        lines.append(f"## L {length} um, |VDS| {drain} V, VTH {vth:.3f} V (100 nA W/L)")
        lines.append("vgs_v\tid_a_per_um\tgm_id_per_v\tvov_v")
        for index in range(1, len(rows) - 1, ROW_EVERY):
            gate, current = rows[index]
            below, above = rows[index - 1][1], rows[index + 1][1]
            gm_id = (math.log(above) - math.log(below)) / (2 * STEP) if below > 0 and above > 0 else float("nan")
            lines.append(f"{gate:.2f}\t{current / WIDTH:.4e}\t{gm_id:.2f}\t{gate - vth:.3f}")
        biases = SOURCE_BIASES if polarity == "n" else [0.0]
        for source_bias in biases:
            on = results[(length, source_bias, RON_DRAIN)]
            lines.append("")
            lines.append(f"## L {length} um, on-resistance at |VDS| {RON_DRAIN} V, VSB {source_bias} V")
            lines.append("vgs_v\tron_ohm_um")
            for gate, current in on[::ROW_EVERY]:
                ron = RON_DRAIN / current * WIDTH if current > 0 else float("inf")
                lines.append(f"{gate:.2f}\t{ron:.4g}")
            summary.append((length, source_bias, vth, on))
    return "\n".join(lines) + "\n", summary


def ron_at(on, gate):
    for value, current in on:
        if value >= gate - 1e-9:
            return RON_DRAIN / current * WIDTH
    return float("nan")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--devices", nargs="*", default=list(DEVICES))
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)

    # Run each device and corner in its own folder
    jobs = [(device, corner) for device in args.devices for corner in CORNERS]
    summaries = {}
    with tempfile.TemporaryDirectory() as scratch, ThreadPoolExecutor(args.jobs) as pool:
        def work(job):
            device, corner = job
            folder = os.path.join(scratch, f"{device}_{corner}")
            os.makedirs(folder)
            print(f"tables: {device} {corner}", flush=True)
            return job, table(device, corner, folder)

        for (device, corner), (text, summary) in pool.map(work, jobs):
            with open(os.path.join(args.out, f"{device}.{corner}.txt"), "w") as handle:
                handle.write(text)
            summaries[(device, corner)] = summary

    # Write the threshold and switch summary
    lines = ["# Thresholds and on-resistance, written by tools/device_tables.py",
             "device\tcorner\tl_um\tvsb_v\tvth_v\tron_ohm_um_vgs1p2\tron_ohm_um_vgs1p5\tron_ohm_um_vgs2p7"]
    for (device, corner), summary in sorted(summaries.items()):
        for length, source_bias, vth, on in summary:
            lines.append(f"{device}\t{corner}\t{length}\t{source_bias}\t{vth:.3f}\t"
                         f"{ron_at(on, 1.2):.4g}\t{ron_at(on, 1.5):.4g}\t{ron_at(on, 2.7):.4g}")
    with open(os.path.join(args.out, "summary.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"tables: {len(jobs)} tables in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
