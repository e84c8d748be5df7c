#!/usr/bin/env python3
"""Divider netlist for ilmcap."""

import argparse
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "circuits", "divider.spice")

# String and trim range
STRING_OHMS = 75e6
CENTRE_RATIO = 0.6
CENTRE_CODE = 8
CODES = 16
RATIO_STEP = 0.00363
LOWER_WELL_SHARE = 1 / 6

# Draw the upper string 0.3% short to offset the poly's substrate-voltage term on its n-well
UPPER_SHORTEN = 0.00304

# Poly resistance fit, res_xhigh_po_0p35 sweep at typical
OHMS_PER_UM = 7375.94
HEAD_OHMS = -213.0

# Ratio capacitors
TOTAL_FARADS = 4e-12
LOAD_FARADS = 60e-15
MIM_FARADS_PER_UM2 = 2e-15
MIM_EDGE_UM = 0.15

# Wire loads
LOCAL_FARADS = 1e-15
TERMINAL_FARADS = 0.2e-15
ROUTE_FARADS_PER_UM = 0.1e-15
HELD_FARADS = 100e-15
SUPPLIES = ("vout", "vss")
PIN_ROUTE_UM = 100
ARRAY_ROUTE_UM = 50

# Trim buffers and tap switches
NFET_BUFFER = "sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
PFET_BUFFER = "sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26"
SWITCH = "sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 nf=1 ad=0.5 as=0.5 pd=3 ps=3"

SWITCH_REASON = (
    "* W 1 L 0.9: 18.9 kohm um at slow_cold with Vgs 0.55 V and VSB 0.75 V (nfet_05v0_nvt table, L 0.9), "
    "so 19 kohm on, and off with its gate 0.9 V below the tap"
)
NFET_REASON = (
    "* L 1: 3.9 pA/um off at fast_hot against 28 pA/um at L 0.15, Ron 3.6 kohm um at slow_cold "
    "(nfet_01v8 table, L 1)"
)
PFET_REASON = (
    "* hvt L 1: below the 0.45 pA/um off at fast_hot of the standard device, Ron 31.7 kohm um at slow_cold "
    "(pfet_01v8 table, L 1, no hvt table)"
)


def segment_length(ohms):
    """Drawn length in um of one res_xhigh_po_0p35 segment."""
    return round((ohms - HEAD_OHMS) / OHMS_PER_UM, 2)


def tap_ratios():
    """Divider ratio at each trim code."""
    return [CENTRE_RATIO + (CENTRE_CODE - code) * RATIO_STEP for code in range(CODES)]


def resistor(lines, name, node_a, node_b, well, ohms, reason):
    lines.append(f"{name} {node_a} {node_b} {well} sky130_fd_pr__res_xhigh_po_0p35 l={segment_length(ohms)}")
    lines.append(f"* {reason}")


def string_section(ratios):
    lines = []
    upper_ohms = STRING_OHMS * (1 - ratios[0]) * (1 - UPPER_SHORTEN)
    lower_total = STRING_OHMS * ratios[-1]
    well_ohms = lower_total * LOWER_WELL_SHARE
    substrate_ohms = lower_total - well_ohms

    # Add the string above the taps
    lines.append("* String above the trim taps")
    lines.append(
        "* The string above a ratio of about 0.5 sits on an n-well tied to vout, the rest on the substrate. "
        "Its poly capacitance then splits roughly in the ratio of the string, so a vout step moves the string "
        "nearly as it moves fb."
    )
    lines.append(
        "* Each long run is one instance, since every res_xhigh_po instance is a behavioural element that costs "
        "the converter's transient more than the rest of the divider."
    )
    resistor(
        lines, "Xupper", "vout", "tap0", "vout", upper_ohms,
        f"L {(upper_ohms - HEAD_OHMS) / OHMS_PER_UM:.0f}: {upper_ohms / 1e6:.2f} Mohm at "
        f"{OHMS_PER_UM / 1e3:.2f} kohm/um, the string above code 0, 0.3% short for the poly's "
        f"substrate-voltage term",
    )
    lines.append("")

    # Add the trim segments
    lines.append("* Trim segments")
    lines.append(
        "* Equal segments give equal ratio steps, which the binary trim capacitors can follow exactly. "
        "The output step grows from 8.2 to 9.9 mV across the range."
    )
    for i in range(CODES - 1):
        ohms = STRING_OHMS * (ratios[i] - ratios[i + 1])
        resistor(
            lines, f"Xtrim{i}", f"tap{i}", f"tap{i + 1}", "vout", ohms,
            f"L {(ohms - HEAD_OHMS) / OHMS_PER_UM:.1f}: {ohms / 1e3:.1f} kohm, ratio {ratios[i]:.5f} to {ratios[i + 1]:.5f}",
        )
    lines.append("")

    # Add the string below the taps
    lines.append("* String below the trim taps")
    resistor(
        lines, "Xlowerwell", f"tap{CODES - 1}", "lower", "vout", well_ohms,
        f"L {(well_ohms - HEAD_OHMS) / OHMS_PER_UM:.0f}: {well_ohms / 1e6:.2f} Mohm, the sixth of the "
        f"{lower_total / 1e6:.2f} Mohm below code {CODES - 1} that lies above a ratio of 0.48",
    )
    resistor(
        lines, "Xlowersubstrate", "lower", "vss", "vss", substrate_ohms,
        f"L {(substrate_ohms - HEAD_OHMS) / OHMS_PER_UM:.0f}: {substrate_ohms / 1e6:.2f} Mohm, the rest "
        f"of the string at {OHMS_PER_UM / 1e3:.2f} kohm/um",
    )
    lines.append("")
    return lines


def buffer_section():
    lines = ["* Trim bit buffers"]
    lines.append("* trimnN drives the 0 side of each mux level and the far plates of the trim capacitors. trimpN is the buffered bit.")
    for bit in range(4):
        lines.append(f"Xinvn{bit} trimn{bit} trim{bit} vss vss {NFET_BUFFER}")
        lines.append(NFET_REASON)
        lines.append(f"Xinvp{bit} trimn{bit} trim{bit} vout vout {PFET_BUFFER}")
        lines.append(PFET_REASON)
        lines.append(f"Xbufn{bit} trimp{bit} trimn{bit} vss vss {NFET_BUFFER}")
        lines.append(NFET_REASON)
        lines.append(f"Xbufp{bit} trimp{bit} trimn{bit} vout vout {PFET_BUFFER}")
        lines.append(PFET_REASON)
        lines.append("")
    return lines


def mux_section():
    lines = ["* Tap mux, a binary tree of native switches"]
    lines.append(
        "* A 1.8 V gate at vout leaves 0.56 V of drive on a 0.9 V tap at slow_cold, so every switch is a native "
        "device, which is still fully on there and off with its gate at ground."
    )
    inputs = [f"tap{i}" for i in range(CODES)]
    for level in range(4):
        count = len(inputs) // 2
        outputs = [f"mux{level + 1}_{j}" for j in range(count)] if level < 3 else ["fb"]
        lines.append(f"* Level {level}, trim{level}")
        for j in range(count):
            lines.append(f"Xmux{level}_{2 * j} {outputs[j]} trimn{level} {inputs[2 * j]} vss {SWITCH}")
            lines.append(SWITCH_REASON)
            lines.append(f"Xmux{level}_{2 * j + 1} {outputs[j]} trimp{level} {inputs[2 * j + 1]} vss {SWITCH}")
            lines.append(SWITCH_REASON)
        inputs = outputs
        lines.append("")
    return lines


def capacitor_section(ratios):
    unit_farads = RATIO_STEP * TOTAL_FARADS
    side = math.sqrt(unit_farads / MIM_FARADS_PER_UM2) - MIM_EDGE_UM
    top_units = round(ratios[-1] * TOTAL_FARADS / unit_farads)
    bottom_farads = TOTAL_FARADS - ratios[-1] * TOTAL_FARADS - (CODES - 1) * unit_farads - LOAD_FARADS
    bottom_units = round(bottom_farads / unit_farads)
    total_units = top_units + bottom_units + CODES - 1 + LOAD_FARADS / unit_farads
    cell = f"sky130_fd_pr__cap_mim_m3_1 w={side:.2f} l={side:.2f}"

    lines = ["* Ratio capacitors, all of one unit cell"]
    lines.append(
        "* The far plate of each trim capacitor sits at vout for a 0 bit and at ground for a 1 bit, so the "
        "capacitive ratio follows the tap and a vout step reaches fb at once for every code."
    )
    lines.append(
        "* Every capacitor is a copy of one square cell, since the MIM edge term moves between corners and "
        "would skew a ratio of unequal shapes by several percent."
    )
    lines.append(
        "* Each group of equal cells is one instance with m and mult both set to the count. The kit's mult only "
        "scales the mismatch, as for that many cells drawn apart, and leaves a single cell's capacitance, "
        "which m then multiplies."
    )

    # Add the fixed ratio groups
    lines.append(f"Xcaptop fb vout {cell} m={top_units} mult={top_units}")
    lines.append(f"* {top_units} units to vout, ratio {top_units / total_units:.4f} at code {CODES - 1}")
    lines.append(f"Xcapbottom fb vss {cell} m={bottom_units} mult={bottom_units}")
    lines.append(
        f"* {bottom_units} units to vss, 4 pF in all at fb with the comparator input, about 60 fF, "
        f"so its kickback stays near 1 mV"
    )

    # Add the binary trim groups
    for bit in range(4):
        units = 2 ** bit
        if units == 1:
            lines.append(f"Xcaptrim{bit} fb trimn{bit} {cell}")
            lines.append(f"* {unit_farads * 1e15:.1f} fF: one unit, ratio step {RATIO_STEP:.5f} of 4 pF")
        else:
            lines.append(f"Xcaptrim{bit} fb trimn{bit} {cell} m={units} mult={units}")
            lines.append(f"* {units} units for trim{bit}")
    lines.append("")
    return lines, top_units, bottom_units


def device_nets(line, unit_farads):
    """Nets of one device line that count as terminals, and the kit capacitance it puts on each."""
    fields = line.split()
    model = next(index for index, field in enumerate(fields) if field.startswith("sky130_fd_pr__"))
    nets = fields[1:model]
    if "fet" in fields[model]:
        return nets[:3], 0.0
    if "cap_mim" in fields[model]:
        count = next((int(field[2:]) for field in fields if field.startswith("m=")), 1)
        return nets[:2], count * unit_farads
    return nets[:2], 0.0


def wire_section(device_lines, routes):
    """One estimated wire load per net, in order of first use."""
    unit_farads = RATIO_STEP * TOTAL_FARADS
    terminals = {}
    held = {}
    for line in device_lines:
        if not line.startswith("X"):
            continue
        nets, farads = device_nets(line, unit_farads)
        for net in nets:
            terminals[net] = terminals.get(net, 0) + 1
            held[net] = max(held.get(net, 0.0), farads)

    lines = ["* Wire loads"]
    lines.append(
        "* Each net carries 1 fF of local route plus 0.2 fF for each device terminal beyond its second (bodies "
        "not counted), and fb and trimn3 carry none, as they hold 100 fF or more. The trim inputs run about "
        f"{PIN_ROUTE_UM} um from the macro's pins and the other trimn nets about {ARRAY_ROUTE_UM} um into the "
        "ratio array, at 0.1 fF/um in place of the 1 fF."
    )
    for net, count in terminals.items():
        if net in SUPPLIES or held[net] >= HELD_FARADS:
            continue
        route = routes.get(net)
        farads = route * ROUTE_FARADS_PER_UM if route else LOCAL_FARADS
        farads += TERMINAL_FARADS * max(0, count - 2)
        lines.append(f"Cw_{net} {net} vss {farads * 1e15:.1f}f")
    lines.append("")
    return lines


def netlist():
    ratios = tap_ratios()
    lines = ["* ilmcap divider", "* Generated by tools/divider_netlist.py, do not edit by hand", ""]
    lines.append(".subckt divider vout vss trim3 trim2 trim1 trim0 fb")
    lines.append("")
    lines += string_section(ratios)
    lines += buffer_section()
    lines += mux_section()
    capacitors, top_units, bottom_units = capacitor_section(ratios)
    lines += capacitors

    # Add the wire loads of every net
    routes = {f"trim{bit}": PIN_ROUTE_UM for bit in range(4)}
    routes.update({f"trimn{bit}": ARRAY_ROUTE_UM for bit in range(4)})
    lines += wire_section(lines, routes)
    lines.append(".ends divider")
    return "\n".join(lines) + "\n", top_units, bottom_units


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default=OUTPUT, help="netlist to write")
    parser.add_argument("--check", action="store_true", help="compare with the netlist on disk and write nothing")
    arguments = parser.parse_args()

    text, top_units, bottom_units = netlist()

    # Compare only, for a hand edit or a stale netlist
    if arguments.check:
        try:
            with open(arguments.output) as handle:
                current = handle.read()
        except OSError as error:
            print(f"divider: cannot read {arguments.output}: {error}")
            return 1
        if current != text:
            print(f"divider: {arguments.output} differs from the generated netlist")
            return 1
        print(f"divider: {arguments.output} matches the generated netlist")
        return 0

    with open(arguments.output, "w") as handle:
        handle.write(text)
    print(f"divider: {top_units} top and {bottom_units} bottom units, written to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
