# ilmcap core layout

import collections
import pathlib
import statistics

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "layout" / "core.gds"
GRID = 0.005

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
PSDM = (94, 20)
NSDM = (93, 44)
LVTN = (125, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
PIN = {MET3: (70, 16), MET4: (71, 16)}

PORTS = "vout vss ibias ready c6 c5 c4 c3 c2 c1 c0 m3 m2 m1 m0 inp inn fire clk".split()
SIDE_PORTS = {"inn"}
BLOCKS = {
    "comparator": "vout vss clk inp inn fire",
    "oscillator": "vout vss ibias ready c6 c5 c4 c3 c2 c1 c0 m3 m2 m1 m0 clk",
}

# Transistor rows
# Rows run from the bottom up. A name given k times is drawn as k equal
# units of its schematic width, ~ mirrors a device left to right, and a
# dummy takes the size and type of its neighbour. A segment that starts
# with @axis is centred on the comparator's axis, and one that starts with
# @mirror is also drawn and routed as its own mirror image about it. The
# devices after a bar form a quiet stretch, which other nets' spines keep
# off. A flipped row has its rail on top, so that its devices face those of
# the row above.
# The input pair is split about the axis rather than interleaved: 0.05 fF
# more on one drain gave the comparator an offset of about 1 mV, which only a
# mirrored route holds, while a gradient over the pair's 12 um gives far less.
# The oscillator's capacitor switches sit at the left end beside the base
# capacitor, with the ramp devices and the trigger inputs right after them,
# since each femtofarad on ramp or sch cost code 11 2 to 4% after extraction.
# The trigger's starve devices come before the output inverters, so that
# clk leaves from the row's end and its track never runs beside st, sb or
# their boost nodes: 0.6 fF from clk into st and sb made the trigger and its
# three inverters ring at about 10 ns while the ramp crossed a threshold at
# codes 5 to 7 at fast_hot.
COMPARATOR_AXIS = 76
ROWS = [
    ("n", ["dummy Xnbit3 Xnbit2 Xnbit3 Xnbias Xnbit1 Xnbit0 Xnbias Xnbit3 Xnbit2 Xnbit3 dummy"]),
    ("n", ["dummy Xnbit3 Xnbit2 Xnbit3 dummy Xnref Xnbit1 dummy Xnbit3 Xnbit2 Xnbit3 dummy"]),
    ("n", ["Xndrain0 Xnsource0 Xnsource1 Xnsteer1 Xndump1 Xnidlea1 Xnidleb1 Xnsource2 Xnsteer2"
           " Xndump2 Xnidlea2 Xnidleb2 Xnsource3 Xnsteer3 Xndump3 Xnidlea3 Xnidleb3 Xnm0inv",
           "@axis Xclk1n Xclk2n Xclkkn Xsrq1n Xsrq2n Xsrn2n Xsrn1n Xdummyn Xaoin1 Xaoin2 Xaoin3 Xdrvn"]),
    ("p", ["Xpidlea1 Xpidleb1 Xpidlea2 Xpidleb2 Xpidlea3 Xpidleb3 Xpm0inv",
           "Xpprecharge1 Xpprecharge2",
           "@axis Xresett Xclk1p Xclk2p Xclkkp Xsrq1p Xsrq2p Xsrn2p Xsrn1p Xdummyp Xaoip1 Xaoip2"
           " Xaoip3 Xdrvp"]),
    ("n", ["Xnhold6 Xncinv6 Xnhold5 Xncinv5 Xnhold4 Xncinv4 Xnhold0 Xncinv0 Xnhold1 Xncinv1"
           " Xnhold2 Xncinv2 Xnhold3 Xncinv3 dummy Xnkdiode dummy",
           "Xnrelease Xnfollower Xnlimit Xnlimit Xnlimit Xnlimit Xnlimit",
           "@mirror dummy Xcanceln Xinn ~Xinn Xinp ~Xinp ~Xcancelp dummy"]),
    ("p", ["Xpcinv6 Xpcinv5 Xpcinv4 Xpcinv0 Xpcinv1 Xpcinv2 Xpcinv3 dummy Xpref1 Xpref2 Xpnref Xpref3"
           " Xpref4 Xpdump1 Xpdump2 Xpdump3 Xpdump4 dummy",
           "@mirror Xinvbp Xresetdb Xresetob Xlatchpb ~Xlatchpa ~Xresetoa ~Xresetda ~Xinvap"]),
    ("n", ["Xncon6 ~Xncon5 Xncon4 ~Xncon0 Xncon1 ~Xncon2 Xncon3 ~Xnramp ~Xndir | Xnin1 Xnin2 Xnfb"
           " Xninv1 Xndrop Xnbot Xnboost Xnbotboost Xnboost2 Xnbotboost2 Xninv2 Xninv4",
           "@mirror Xinvbn Xtail Xlatchnb ~Xlatchna ~Xtail ~Xinvan"], "flipped"),
    ("p", ["Xpcon6 ~Xpcon5 Xpcon4 ~Xpcon0 Xpcon1 ~Xpcon2 Xpcon3 ~Xpramp ~Xpdir | Xpin1 Xpin2 Xpfb"
           " Xpinv1 Xpdrop Xptop Xpboost Xptopboost Xpboost2 Xptopboost2 Xpkeeplong Xpkeeper Xpinv2 Xpinv4"]),
]

# Mirrored routing
# Each pair is a left net and its right twin in the mirrored rows. A pair's
# spines stand at equal distances either side of the axis, the axis net's
# spine on the axis, and a twinned net gets one spine each side. A mirrored
# segment is also a quiet stretch, and spines keep KEEP_OUT from its ends.
MIRRORED = [("dinn", "dinp"), ("outb", "outa"), ("decb", "deca"), ("inn", "inp")]
PARTNER = {a: b for pair in MIRRORED for a, b in (pair, pair[::-1])}
AXIS_NET = "tail"
TWINNED = {"clkb", "clkk"}
KEEP_OUT = 1.5


# Capacitor band
# Bit units are 4 x 2.5 um plates. Rows of the bit array run from the
# bottom up, and a row with several bits lists one bit per column. The
# bottom row's bits leave straight down, the small ones nearest the
# switches, and each upper bit leaves through a line on the left.
BIT_UNIT = (4.0, 2.5)
BIT_ROWS = ["0 1 1 2 2 2 2 3 3 3 3 3 3 3 3 -", "4", "5", "5", "6", "6", "6", "6"]
BIT_COLUMNS = 16
DECOUPLING = {"inp": 22.25, "ibias": 22.5}
SMALL = {"held": 5.0, "heldn": 5.0}
BASE = ("ramp", 1.3, 1.6)
SEAM = "ramp"
CAP_GAP = 1.4

# Routing
# The ramp runs on one track in the seam between the rails of its back to
# back rows, with the two tracks next to it in each row kept empty, rather
# than on a track over each rail. A capacitor exit that would cross a quiet
# stretch jogs over the top of the rows in metal 3.
# Source and drain pins sit 0.56 um from the gate, twice the minimum
# spacing of their metal 2 columns, to halve the coupling between them.
# Nets in PRIORITY take the lowest tracks, nearest their pins, and a
# guarded net keeps the tracks beside it empty over its length, because
# neighbouring metal 3 tracks couple about 0.1 fF/um. The comparator's tail
# comes first, so that in the pair's row it lies between the pair's drains
# and the logic's tracks in the row below. The trigger's starved sources are
# guarded too, since a few nanoamperes hold them.
PIN_OFFSET = 0.56
PRIORITY = ["tail", "dinn", "dinp", "outb", "outa", "clkb", "decb", "deca", ("outb", "cross"),
            ("outa", "cross"), "inp", "inn", "sch", "st", "sb", "a", "x", "y", "ctop0", "ctop1", "ctop2",
            "ctop3"]
GUARDED = {"inp", "inn", "sch", "a", "st", "sb", "stboost", "sbboost", "stboost2", "sbboost2"}
TRACK_PITCH = 0.63
SPINE_PITCH = 1.0
LINE_PITCH = 1.0
DEVICE_GAP = 0.3
AXIS_GAP = 1.0
JOIN = 1.2

top = gdstk.Cell("core")


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x0, y0, x1, y1, cell=None):
    (cell or top).add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=layer[0], datatype=layer[1]))


def label(layer, text, x, y):
    box(PIN[layer], x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=PIN[layer][0], texttype=PIN[layer][1]))


def via_stack(x, y, first, last, cell=None):
    # Vias between metal levels first and last, each with its landing pads
    cuts = {1: (VIA1, 0.075, MET1, MET2, 0.2), 2: (VIA2, 0.1, MET2, MET3, 0.2),
            3: (VIA3, 0.1, MET3, MET4, 0.2)}
    for level in range(first, last):
        cut, half, below, above, pad = cuts[level]
        box(cut, x - half, y - half, x + half, y + half, cell)
        box(below, x - pad, y - pad, x + pad, y + pad, cell)
        box(above, x - pad, y - pad, x + pad, y + pad, cell)


class Device:
    def __init__(self, name, model, nets, width, length):
        self.name, self.model, self.nets = name, model, nets
        self.width, self.length = width, length
        self.kind = "p" if "pfet" in model else "n"
        self.lvt = model.endswith("_lvt")


def read_schematics():
    devices, capacitors, inner = {}, collections.defaultdict(list), {}
    for block, ports in BLOCKS.items():
        ports = ports.split()
        for line in (ROOT / "circuits" / f"{block}.spice").read_text().splitlines():
            fields = line.split()
            if not fields or not fields[0].startswith("X"):
                continue
            model = next(f for f in fields if f.startswith("sky130_fd_pr__"))
            nets = fields[1:fields.index(model)]
            for net in nets:
                if net not in ports:
                    assert inner.setdefault(net, block) == block, f"net {net} in both blocks"
            params = dict(f.split("=") for f in fields if "=" in f)
            width, length = float(params["w"]), float(params["l"])
            if "cap_mim" in model:
                assert nets[1] == "vss", f"{fields[0]} has its bottom plate off ground"
                capacitors[nets[0]].append(mim_capacitance(width, length))
            else:
                assert fields[0] not in devices, f"{fields[0]} in both blocks"
                devices[fields[0]] = Device(fields[0], model.replace("sky130_fd_pr__", ""),
                                            nets, width, length)
    return devices, capacitors


def mim_capacitance(width, length):
    # Typical cap_mim_m3_1 model, 2 fF/um2 with each edge grown by 0.15 um, in fF
    return 2.0 * (width + 0.15) * (length + 0.15)


class Row:
    def __init__(self, kind, index, flipped):
        self.kind, self.index, self.flipped = kind, index, flipped
        self.rail = "vss" if kind == "n" else "vout"
        self.cell = gdstk.Cell(f"row{index}")
        self.pins, self.contacts = [], []
        self.tallest = 0.0
        self.mirrored = None
        self.quiet = []


def footprint(device):
    half = device.length / 2
    column = max(half + 0.14, PIN_OFFSET)
    return max(half + 0.29, column + 0.14)


def transistor(row, x, device, flip):
    # Draw one device with its diffusion from y 0.7 in row coordinates
    cell = row.cell
    width, half = device.width, device.length / 2
    drain, gate, source = device.nets[:3]
    yb = 0.7
    contact = half + 0.14
    column = max(contact, PIN_OFFSET)

    # Draw channel and gate contact
    box(DIFF, x - half - 0.29, yb, x + half + 0.29, yb + width, cell)
    box(POLY, x - half, yb - 0.13, x + half, yb + width + 0.155, cell)
    pad = max(half, 0.165)
    top_edge = yb + width
    box(POLY, x - pad, top_edge + 0.155, x + pad, top_edge + 0.485, cell)
    box(LICON, x - 0.085, top_edge + 0.235, x + 0.085, top_edge + 0.405, cell)
    box(NPC, x - 0.185, top_edge + 0.135, x + 0.185, top_edge + 0.505, cell)
    box(LI, x - 0.17, top_edge + 0.235, x + 0.17, top_edge + 0.405, cell)
    box(MCON, x - 0.085, top_edge + 0.235, x + 0.085, top_edge + 0.405, cell)
    box(MET1, x - 0.16, top_edge + 0.19, x + 0.16, top_edge + 0.45, cell)
    if gate == row.rail and half >= 0.3:
        # Tie a dummy's gate down across its channel, where its long gate leaves room
        box(MET1, x - 0.16, 0.2, x + 0.16, top_edge + 0.45, cell)
    else:
        row.pins.append((gate, x, top_edge + 0.32))
    if device.lvt:
        box(LVTN, x - half - 0.18, yb - 0.18, x + half + 0.18, top_edge + 0.18, cell)

    # Contact source and drain
    # Contacts step at 0.34 um and local-interconnect contacts at 0.36 um, their own minimum pitches.
    licons = max(1, int((width - 0.08 + 0.17) / 0.34 + 1e-6))
    mcons = max(1, int((width - 0.08 + 0.19) / 0.36 + 1e-6))
    middle = yb + width / 2
    licon_y = [middle + (i - (licons - 1) / 2) * 0.34 for i in range(licons)]
    mcon_y = [middle + (i - (mcons - 1) / 2) * 0.36 for i in range(mcons)]
    low = min(mcon_y[0] - 0.145, middle - 0.16)
    high = max(mcon_y[-1] + 0.145, middle + 0.16)
    sides = ((-1, source), (1, drain)) if not flip else ((-1, drain), (1, source))
    for side, net in sides:
        xc = x + side * contact
        for yc in licon_y:
            box(LICON, xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085, cell)
        for yc in mcon_y:
            box(MCON, xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085, cell)
        box(LI, xc - 0.085, min(licon_y[0], mcon_y[0]) - 0.165,
            xc + 0.085, max(licon_y[-1], mcon_y[-1]) + 0.165, cell)
        box(MET1, xc - 0.13, low, xc + 0.13, high, cell)
        if net == row.rail:
            box(MET1, xc - 0.13, 0.2, xc + 0.13, low + 0.05, cell)
        else:
            xp = x + side * column
            box(MET1, min(xc, xp) - 0.13, middle - 0.16, max(xc, xp) + 0.13, middle + 0.16, cell)
            row.contacts.append((net, xp, middle))
    row.tallest = max(row.tallest, width)


def join_contacts(row):
    # Join facing sources and drains of neighbouring devices on one net into a single pin
    joined = []
    for net, x, y in sorted(row.contacts, key=lambda contact: contact[1]):
        if joined and joined[-1][:3] == (net, y, False) and x - joined[-1][3] < JOIN:
            left_x = joined[-1][3]
            box(MET1, left_x - 0.13, y - 0.16, x + 0.13, y + 0.16, row.cell)
            joined[-1] = (net, y, True, (left_x + x) / 2)
        else:
            joined.append((net, y, False, x))
    row.pins.extend((net, x, y) for net, y, _, x in joined)


def expand(devices, names, units):
    entries = []
    for name in names.split():
        flip = name.startswith("~")
        name = name.lstrip("~")
        if name == "dummy":
            entries.append(None)
            continue
        source = devices[name]
        entries.append((Device(name, source.model, source.nets,
                               round(source.width / units[name], 4), source.length), flip))
    for i, entry in enumerate(entries):
        if entry is None:
            after = entries[i + 1] if i + 1 < len(entries) else None
            model = (after or entries[i - 1])[0]
            rail = "vss" if model.kind == "n" else "vout"
            entries[i] = (Device("dummy", model.model, [rail] * 4, model.width, model.length), False)
    return entries


def place_rows(devices):
    units = collections.Counter(name.lstrip("~") for _, segments, *_ in ROWS for segment in segments
                                for name in segment.split() if name[0] in "X~")
    for name, count in units.items():
        assert devices[name].width / count >= 0.42, f"{name} units under the minimum width"
    missing = set(devices) - set(units)
    assert not missing, f"not placed: {sorted(missing)}"

    rows = []
    for index, (kind, segments, *flag) in enumerate(ROWS):
        row = Row(kind, index, bool(flag))
        cursor = 0.5
        for segment in segments:
            anchor, names = segment.split(" ", 1) if segment.startswith("@") else ("", segment)
            loud, _, quiet = names.partition("|")
            entries = expand(devices, loud + quiet, units)
            quiet_from = len(entries) - len(quiet.split())
            gaps = [DEVICE_GAP] * (len(entries) - 1)
            if anchor == "@mirror":
                # Leave room at the axis for the two halves' pins to keep apart on one track
                gaps[len(gaps) // 2] = AXIS_GAP
            if anchor:
                span = sum(2 * footprint(d) for d, _ in entries) + sum(gaps)
                assert COMPARATOR_AXIS - span / 2 >= cursor, "comparator segment overlaps"
                cursor = COMPARATOR_AXIS - span / 2
            if anchor == "@mirror":
                assert all(footprint(a) == footprint(b) and (a.name == "dummy" or fa != fb)
                           for (a, fa), (b, fb) in zip(entries, reversed(entries))), \
                    f"row {index} is not its own mirror image"
                row.mirrored = (cursor, cursor + span)
                row.quiet.append(row.mirrored)
            assert all(d.kind == kind for d, _ in entries), f"wrong device kind in {segment}"
            for position, ((device, flip), gap) in enumerate(zip(entries, gaps + [DEVICE_GAP])):
                if position == quiet_from:
                    quiet_start = cursor
                half = footprint(device)
                transistor(row, cursor + half, device, flip)
                cursor += 2 * half + gap
            if quiet:
                row.quiet.append((quiet_start, cursor - DEVICE_GAP))
        join_contacts(row)
        row.right = cursor
        rows.append(row)
    return rows


def net_of(key):
    return key[0] if isinstance(key, tuple) else key


def split_crossings(runs):
    # Split each crossing pair of a mirrored row into mirrored home runs and short crossing runs
    # Each net keeps the pins on its own side of the axis on one run, and its
    # pins across the axis go on a second run with its home pin nearest the
    # axis, so that only that short stretch is not its partner's mirror image.
    for a, b in MIRRORED:
        if a not in runs or b not in runs:
            continue
        if max(runs[a]) + 0.75 <= min(runs[b]) - 0.4 or max(runs[b]) + 0.75 <= min(runs[a]) - 0.4:
            continue
        for net, side in ((a, -1), (b, 1)):
            home = [x for x in runs[net] if (x - COMPARATOR_AXIS) * side > 0]
            far = [x for x in runs[net] if (x - COMPARATOR_AXIS) * side <= 0]
            link = min(home, key=lambda x: abs(x - COMPARATOR_AXIS))
            runs[net] = home
            runs[(net, "cross")] = far + [link]


def intervals_to_tracks(intervals, lower_first, kept=()):
    # Pack net intervals onto tracks, priority nets first, then leftmost first
    # A mirrored pair shares one track where its intervals stay apart. Where
    # they cross, the pair takes two neighbouring tracks, and lower_first
    # says whether the pair's left net takes the lower one, so that rows
    # that alternate it give both nets the same drops on average.
    spans = {key: (left, right) for left, right, key in intervals}

    def partner(key):
        return (PARTNER.get(key[0]), key[1]) if isinstance(key, tuple) else PARTNER.get(key)

    def rank(interval):
        key = interval[2]
        return (PRIORITY.index(key), 0) if key in PRIORITY else (len(PRIORITY), interval[0])

    # A track keeps 0.75 um between pieces of metal, and a track kept empty
    # beside a guarded net takes no metal over that net's length
    def free(index, left, right, nets=()):
        return index >= 0 and not any(left < r + margin and l < right + margin
                                      for l, r, net, margin in taken[index] if net not in nets)

    def empty(index, left, right, nets=()):
        return not any(left < r and l < right for l, r, net, margin in taken[index]
                       if net not in nets and margin)

    def fits(key, index):
        if not free(index, *spans[key]):
            return False
        return net_of(key) not in GUARDED or all(empty(i, *spans[key]) for i in (index - 1, index + 1)
                                                 if i >= 0)

    def take(key, index):
        tracks[key] = index
        taken[index].append((*spans[key], net_of(key), 0.75))
        if net_of(key) in GUARDED:
            for i in (index - 1, index + 1):
                if i >= 0:
                    taken[i].append((*spans[key], net_of(key), 0))

    tracks, taken = {}, collections.defaultdict(list)
    for index, left, right in kept:
        taken[index].append((left, right, None, 0))
    for _, _, key in sorted(intervals, key=rank):
        if key in tracks:
            continue
        other = partner(key)
        if other not in spans:
            index = 0
            while not fits(key, index):
                index += 1
            take(key, index)
            continue
        (left, right), (other_left, other_right) = spans[key], spans[other]
        if right + 0.75 <= other_left or other_right + 0.75 <= left:
            index = 0
            while not (fits(key, index) and fits(other, index)):
                index += 1
            take(key, index)
            take(other, index)
            continue
        # Keep other nets off the tracks either side, which would lie next to one net only
        assert net_of(key) not in GUARDED, f"crossing pair {key} {other} is guarded"
        left_key = key if net_of(key) in dict(MIRRORED) else other
        lower, upper = (left_key, partner(left_key)) if lower_first else (partner(left_key), left_key)
        pair = (net_of(key), net_of(other))
        reach = (min(left, other_left), max(right, other_right))
        index = 0
        while not (fits(lower, index) and fits(upper, index + 1) and (index == 0 or empty(
                index - 1, *reach, pair)) and empty(index + 2, *reach, pair)):
            index += 1
        take(lower, index)
        take(upper, index + 1)
        for i in (index - 1, index + 2):
            if i >= 0:
                taken[i].append((*reach, net_of(key), 0))
    return tracks, max(taken) + 1


class Band:
    """Capacitor band above the rows, on one ground plate in metal 3."""

    def __init__(self, capacitors, left, right):
        self.right = right
        self.bottom = 0.0
        unit_w, unit_h = BIT_UNIT
        self.step = (unit_w + CAP_GAP, unit_h + CAP_GAP)

        # Check the drawn plates against the schematic's capacitance
        drawn = collections.Counter()
        for row in BIT_ROWS:
            for bit in self.cells(row):
                if bit != "-":
                    drawn[f"ctop{bit}"] += mim_capacitance(unit_w, unit_h)
        for net, size in DECOUPLING.items():
            drawn[net] = 4 * mim_capacitance(size, size)
        for net, size in SMALL.items():
            drawn[net] = mim_capacitance(size, size)
        drawn[BASE[0]] = mim_capacitance(BASE[1], BASE[2])
        for net, values in capacitors.items():
            assert abs(sum(values) - drawn[net]) <= 0.01 * sum(values), \
                f"{net}: {drawn[net]:.1f} fF drawn against {sum(values):.1f} fF"
        assert set(drawn) == set(capacitors), "capacitor nets differ from the schematic"

        # Nest the side lines, the lowest connection innermost
        self.exits, self.reach = {}, {}
        lines = [f"ctop{row}" for row in dict.fromkeys(BIT_ROWS[1:])][::-1]
        first_line = left + 0.6
        self.line_x = {net: first_line + k * LINE_PITCH for k, net in enumerate(lines)}
        self.exits.update(self.line_x)
        self.array_x = first_line + len(lines) * LINE_PITCH + 0.2
        self.array_y = 1.6
        self.array_right = self.array_x + BIT_COLUMNS * self.step[0] - CAP_GAP
        self.array_top = self.array_y + len(BIT_ROWS) * self.step[1] - CAP_GAP

        # Let the bottom row's groups leave straight down
        bottom = self.cells(BIT_ROWS[0])
        for bit in dict.fromkeys(bottom):
            if bit != "-":
                self.exits[f"ctop{bit}"] = self.array_x + bottom.index(bit) * self.step[0] + unit_w / 2

        # Place the bias exit and the hold plates right of the array, the reference exit at the edge
        # The reference comes down outside the comparator's columns, away from its clocked nets.
        self.exits["ibias"] = self.array_right + 0.8
        self.exits["inp"] = right - 0.8
        x = self.exits["ibias"] + 0.8
        self.small = {}
        for net in SMALL:
            self.small[net] = (x, 0.6)
            self.exits[net] = x + SMALL[net] / 2
            x += SMALL[net] + CAP_GAP
        assert x <= self.exits["inp"] - 0.8, "hold plates overhang the reference exit"

        # Place the decoupling arrays above the bit array
        # The bias array's feed runs right under the reference array to its exit, inside the reference's.
        span = {net: 2 * size + CAP_GAP for net, size in DECOUPLING.items()}
        self.decoupling = {"ibias": (self.array_x, self.array_top + CAP_GAP),
                           "inp": (right - 0.4 - span["inp"], self.array_top + CAP_GAP)}
        assert self.array_x + span["ibias"] + CAP_GAP <= right - 0.4 - span["inp"], "decoupling arrays overlap"
        self.height = self.array_top + CAP_GAP + max(span.values()) + 0.6

    @staticmethod
    def cells(row):
        return row.split() if " " in row else [row] * BIT_COLUMNS

    def plate(self, x, y, width, height, contact_pitch=0.8):
        # Draw one plate with its top contacts and top metal
        box(CAPM, x, y, x + width, y + height)
        box(MET4, x, y, x + width, y + height)
        columns = int((width - 0.6) / contact_pitch) + 1
        rows = int((height - 0.6) / contact_pitch) + 1
        x0 = x + (width - (columns - 1) * contact_pitch) / 2
        y0 = y + (height - (rows - 1) * contact_pitch) / 2
        for i in range(columns):
            for j in range(rows):
                cx, cy = x0 + i * contact_pitch, y0 + j * contact_pitch
                box(VIA3, cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)

    def draw(self, strap_x):
        base = self.bottom
        box(MET3, strap_x - 0.45, base, self.right, base + self.height)
        unit_w, unit_h = BIT_UNIT
        step_x, step_y = self.step

        # Draw the small plates
        for net, (x, y) in self.small.items():
            size = SMALL[net]
            self.plate(x, base + y, size, size, 0.6)
            self.reach[net] = y + size / 2

        # Draw the bit array, joining each bit's units in metal 4
        for r, row in enumerate(BIT_ROWS):
            y = base + self.array_y + r * step_y
            cells = self.cells(row)
            for c, bit in enumerate(cells):
                self.plate(self.array_x + c * step_x, y, unit_w, unit_h)
            for bit in dict.fromkeys(cells):
                first = cells.index(bit)
                last = len(cells) - 1 - cells[::-1].index(bit)
                box(MET4, self.array_x + first * step_x, y,
                    self.array_x + last * step_x + unit_w, y + unit_h)
            if r and BIT_ROWS[r - 1] == row:
                box(MET4, self.array_x, y - CAP_GAP, self.array_right, y)

        # Tie the spare plate to the ground plate below it
        bottom = self.cells(BIT_ROWS[0])
        spare = self.array_x + bottom.index("-") * step_x + unit_w / 2
        box(MET4, spare - 0.2, base + 0.6, spare + 0.2, base + self.array_y)
        via_stack(spare, base + 0.6, 3, 4)

        # Join the bottom row's groups to their exits
        for bit in dict.fromkeys(bottom):
            if bit != "-":
                net = f"ctop{bit}"
                self.reach[net] = self.array_y + 0.4

        # Join the upper bits to their side lines
        for r, row in enumerate(BIT_ROWS):
            net = f"ctop{row}"
            if r and net not in self.reach:
                y = base + self.array_y + r * step_y
                box(MET4, self.line_x[net] - 0.165, y + 0.8, self.array_x, y + 1.7)
                self.reach[net] = y + 1.25 - base

        # Draw the decoupling arrays and join them to their exits
        for net, (x, y) in self.decoupling.items():
            size = DECOUPLING[net]
            for i in range(2):
                for j in range(2):
                    self.plate(x + i * (size + CAP_GAP), base + y + j * (size + CAP_GAP),
                               size, size, 2.0)
            box(MET4, x, base + y, x + 2 * size + CAP_GAP, base + y + 2 * size + CAP_GAP)
        x, y = self.decoupling["ibias"]
        feed = y - CAP_GAP / 2
        box(MET4, x, base + feed, x + 2 * DECOUPLING["ibias"] + CAP_GAP, base + y)
        box(MET4, x, base + feed - 0.2, self.exits["ibias"] + 0.165, base + feed + 0.2)
        self.reach["ibias"] = feed
        self.reach["inp"] = self.decoupling["inp"][1] + 1.0


def main():
    devices, capacitors = read_schematics()
    print(f"read {len(devices)} transistors and the capacitors of {len(capacitors)} nets")
    rows = place_rows(devices)
    left, right = 0.0, max(row.right for row in rows) + 0.2
    print(f"placed {len(rows)} rows, {right:.1f} um wide")

    # Plan the capacitor band and its connection points
    band = Band(capacitors, left, right)

    # Allocate spines
    rows_of = collections.defaultdict(set)
    for row in rows:
        for net, _, _ in row.pins:
            rows_of[net].add(row.index)
    bottom, above = -1, len(rows)
    seam_rows = next((low.index, high.index) for low, high in zip(rows, rows[1:])
                     if low.flipped and not high.flipped and rows_of[SEAM] == {low.index, high.index})
    assert BASE[0] == SEAM, "the base capacitor leaves its ramp"
    spans, spine_x = {}, {}
    for net, members in rows_of.items():
        if net in ("vss", "vout", SEAM):
            continue
        low, high = min(members), max(members)
        if net in PORTS and net not in SIDE_PORTS:
            low = bottom
        if net in band.exits:
            high = above
        if low != high:
            spans[net] = (low, high)

    slots = [left + 0.6 + k * SPINE_PITCH for k in range(int((right - left - 1.2) / SPINE_PITCH) + 1)]
    pins_in = collections.defaultdict(list)
    for row in rows:
        for net, x, _ in row.pins:
            pins_in[net, row.index].append(x)
    quiet = [(row.index, low_x, high_x) for row in rows for low_x, high_x in row.quiet]

    def disturbs(net, x, span):
        # A spine may cross a quiet stretch, and a margin, only where its net has a pin in it
        return any(span[0] <= index <= span[1] and low_x - KEEP_OUT < x < high_x + KEEP_OUT
                   and not any(low_x <= pin <= high_x for pin in pins_in[net, index])
                   for index, low_x, high_x in quiet)

    def free(x, span, net=None):
        if net is not None and disturbs(net, x, span):
            return False
        return all(abs(x - other) >= SPINE_PITCH or spans[n][1] < span[0] or spans[n][0] > span[1]
                   for n, xs in spine_x.items() for other in xs)

    def beyond(net, x):
        for index, low_x, high_x in quiet:
            if pins_in[net, index]:
                pin = min(pins_in[net, index], key=lambda p: abs(p - x))
                if min(pin, x) < low_x and high_x < max(pin, x):
                    return True
        return False

    # Jog a capacitor exit that stands in a quiet stretch, or past one from its pins, over the rows
    jogs = {}
    for net, x in band.exits.items():
        if beyond(net, x) or disturbs(net, x, spans[net]):
            jogs[net] = x
            continue
        assert free(x, spans[net], net), f"capacitor exit of {net} collides"
        spine_x[net] = [x]

    # Place the mirrored spines, the nearest pairs first
    axis = COMPARATOR_AXIS
    spine_x[AXIS_NET] = [axis]
    extent = max(row.mirrored[1] for row in rows if row.mirrored) + KEEP_OUT - axis
    offsets = [0.5 * k for k in range(2, int(2 * extent))]
    symmetric = [(a, b) for a, b in MIRRORED if a not in spine_x and b not in spine_x and a in spans]
    symmetric += [(net, net) for net in sorted(TWINNED)]

    def distance(pair):
        return statistics.median(abs(x - axis) for row in rows if row.mirrored
                                 for n, x, _ in row.pins if n in pair)

    for a, b in sorted(symmetric, key=distance):
        span = (min(spans[a][0], spans[b][0]), max(spans[a][1], spans[b][1]))
        target = distance((a, b))
        offset = min((d for d in offsets if free(axis - d, span) and free(axis + d, span)),
                     key=lambda d: abs(d - target))
        if a == b:
            spine_x[a] = [axis - offset, axis + offset]
        else:
            spine_x[a], spine_x[b] = [axis - offset], [axis + offset]

    # Place the other spines, nets in PRIORITY first, then the longest first
    def rank(net):
        return (PRIORITY.index(net) if net in PRIORITY else len(PRIORITY), spans[net][0] - spans[net][1])

    order = sorted((n for n in spans if n not in spine_x), key=rank)
    for net in order:
        target = statistics.median(x for row in rows for n, x, _ in row.pins if n == net)
        x = min((s for s in slots if free(s, spans[net], net)), key=lambda s: abs(s - target))
        spine_x[net] = [x]
    print(f"allocated {len(spine_x)} spines")

    # Draw rails, wells and implants in each row's own coordinates
    strap_vss, strap_vout = left - 1.5, right + 1.5
    for row in rows:
        cell = row.cell
        box(TAP, left + 0.2, 0.07, right - 0.2, 0.41, cell)
        box(LI, left + 0.2, 0.07, right - 0.2, 0.41, cell)
        box(MET1, strap_vss - 0.4, 0, strap_vout + 0.4, 0.48, cell)
        for k in range(int((right - left - 0.7) / 0.36)):
            x = left + 0.45 + k * 0.36
            box(LICON, x - 0.085, 0.155, x + 0.085, 0.325, cell)
            box(MCON, x - 0.085, 0.155, x + 0.085, 0.325, cell)
        strap = strap_vss if row.kind == "n" else strap_vout
        for dx in (-0.2, 0.2):
            via_stack(strap + dx, 0.24, 1, 3, cell)
        device_top = 0.7 + row.tallest
        tap_implant, device_implant = (PSDM, NSDM) if row.kind == "n" else (NSDM, PSDM)
        box(tap_implant, left + 0.075, -0.055, right - 0.075, 0.535, cell)
        box(device_implant, left + 0.2, 0.575, right - 0.2, device_top + 0.125, cell)
        if row.kind == "p":
            box(NWELL, left, -0.11, right, device_top + 0.18, cell)

    # Assign tracks and stack the rows
    y = 0.0
    via3_points = collections.defaultdict(list)
    seam_x = [x for row in rows if row.index in seam_rows for n, x, _ in row.pins if n == SEAM]
    seam_x.append(left - 0.2)
    seam_span = (min(seam_x) - 0.2, max(seam_x) + 0.2)
    for row in rows:
        reach = collections.defaultdict(list)
        for net, x, _ in row.pins:
            if not (net == SEAM and row.index in seam_rows):
                reach[net].append(x)
        runs = {}
        for net, xs in reach.items():
            xs.extend(spine_x.get(net, []))
            if net == "vss":
                xs.append(strap_vss)
            if net == "vout":
                xs.append(strap_vout)
            if net in SIDE_PORTS:
                xs.append(left - 0.2)
            if len(xs) > 1:
                runs[net] = xs
        if row.mirrored:
            split_crossings(runs)
        intervals = []
        for key, xs in runs.items():
            middle, half = (min(xs) + max(xs)) / 2, max((max(xs) - min(xs)) / 2 + 0.2, 0.4)
            intervals.append((middle - half, middle + half, key))
        kept = [(index, *seam_span) for index in (0, 1)] if row.index in seam_rows else []
        tracks, count = intervals_to_tracks(intervals, row.index % 2 == 0, kept)
        row.height = max(row.tallest + 2.0, 0.75 + count * TRACK_PITCH)
        row.y0 = y
        y += row.height + (0.6 if row.flipped else 0.0)
        if row.flipped:
            top.add(gdstk.Reference(row.cell, (0, snap(row.y0 + row.height)), x_reflection=True))
            place = lambda local, row=row: row.y0 + row.height - local
        else:
            top.add(gdstk.Reference(row.cell, (0, snap(row.y0))))
            place = lambda local, row=row: row.y0 + local
        row.place = place
        track_y = {key: place(0.4 + index * TRACK_PITCH) for key, index in tracks.items()}
        for left_end, right_end, key in intervals:
            ty = track_y[key]
            box(MET3, left_end, ty - 0.165, right_end, ty + 0.165)
            for x in spine_x.get(net_of(key), []):
                if x in runs[key]:
                    box(VIA3, x - 0.1, ty - 0.1, x + 0.1, ty + 0.1)
                    via3_points[net_of(key)].append(ty)
        for net, x, pin_y in row.pins:
            ys = [track_y[key] for key in runs if net_of(key) == net and x in runs[key]]
            if not ys:
                continue
            py = place(pin_y)
            box(VIA1, x - 0.075, py - 0.075, x + 0.075, py + 0.075)
            for ty in ys:
                box(VIA2, x - 0.1, ty - 0.1, x + 0.1, ty + 0.1)
            box(MET2, x - 0.14, min(py, *ys) - 0.19, x + 0.14, max(py, *ys) + 0.19)
        if row.index == seam_rows[1]:
            base_y = row.y0 - 0.3
            box(MET3, seam_span[0], base_y - 0.165, seam_span[1], base_y + 0.165)
            for seam_row in (rows[seam_rows[0]], row):
                for net, x, pin_y in seam_row.pins:
                    if net == SEAM:
                        py = seam_row.place(pin_y)
                        box(VIA1, x - 0.075, py - 0.075, x + 0.075, py + 0.075)
                        box(VIA2, x - 0.1, base_y - 0.1, x + 0.1, base_y + 0.1)
                        box(MET2, x - 0.14, min(py, base_y) - 0.19, x + 0.14, max(py, base_y) + 0.19)
        for net in SIDE_PORTS & set(track_y):
            via_stack(left - 0.2, track_y[net], 3, 4)
            box(MET4, strap_vss - 1.0, track_y[net] - 0.2, left - 0.2, track_y[net] + 0.2)
            label(MET4, net, strap_vss - 0.8, track_y[net])
        row.tracks = count
    block_top = y

    # Stack the jogs above the rows, those that overlap on separate levels
    levels, jog_y = [], {}
    for net, exit_x in sorted(jogs.items()):
        ends = sorted((spine_x[net][0], exit_x))
        level = next((i for i, used in enumerate(levels)
                      if all(ends[1] + 0.75 < a or b + 0.75 < ends[0] for a, b in used)), len(levels))
        if level == len(levels):
            levels.append([])
        levels[level].append(ends)
        jog_y[net] = block_top + 0.6 + level * TRACK_PITCH
        box(MET3, ends[0] - 0.2, jog_y[net] - 0.165, ends[1] + 0.2, jog_y[net] + 0.165)
        for x in ends:
            box(VIA3, x - 0.1, jog_y[net] - 0.1, x + 0.1, jog_y[net] + 0.1)
    band.bottom = block_top + max(1.6, 1.2 + len(levels) * TRACK_PITCH)
    print(f"stacked the rows, {block_top:.1f} um tall, {sum(r.tracks for r in rows)} tracks")

    # Draw the base capacitor left of the ground strap, at the end of its ramp track
    # Its lead is a narrow strip, since the plate's metal 3 reaches the strap
    # under it and a lead as wide as the plate gave ramp 0.9 fF there.
    size, height = BASE[1], BASE[2]
    plate_x = strap_vss - 0.45 - 1.0 - size
    box(MET3, plate_x - 0.3, base_y - height / 2 - 0.3, strap_vss, base_y + height / 2 + 0.3)
    box(CAPM, plate_x, base_y - height / 2, plate_x + size, base_y + height / 2)
    box(MET4, plate_x, base_y - height / 2, plate_x + size, base_y + height / 2)
    box(MET4, plate_x + size, base_y - 0.2, left - 0.2, base_y + 0.2)
    for cx in (plate_x + 0.4, plate_x + size - 0.4):
        for cy in (base_y - 0.25, base_y + 0.25):
            box(VIA3, cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)
    via_stack(left - 0.2, base_y, 3, 4)

    # Draw straps
    box(MET3, strap_vss - 0.45, -1.0, strap_vss + 0.45, band.bottom + 1.0)
    box(MET3, strap_vout - 0.45, -1.0, strap_vout + 0.45, block_top)
    label(MET3, "vss", strap_vss, -0.5)
    label(MET3, "vout", strap_vout, -0.5)

    # Draw the capacitor band, spines and ports
    band.draw(strap_vss)
    for net, xs in spine_x.items():
        ys = via3_points[net]
        low = -1.0 if net in PORTS else min(ys) - 0.2
        high = band.bottom + band.reach[net] if net in band.exits else max(ys) + 0.2
        if net in jogs:
            box(MET4, jogs[net] - 0.165, jog_y[net] - 0.2, jogs[net] + 0.165, high)
            high = jog_y[net] + 0.2
        for x in xs:
            box(MET4, x - 0.165, low, x + 0.165, high)
        if net in PORTS:
            label(MET4, net, xs[0], -0.5)
    missing = set(PORTS) - set(spine_x) - SIDE_PORTS - {"vss", "vout"}
    assert not missing, f"ports without a spine: {sorted(missing)}"

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("ilmcap", unit=1e-6, precision=1e-9)
    top.flatten()
    library.add(top)
    library.write_gds(OUTPUT)
    low, high = top.bounding_box()
    area = (high[0] - low[0]) * (high[1] - low[1])
    print(f"wrote {OUTPUT.relative_to(ROOT)}, {high[0] - low[0]:.1f} x {high[1] - low[1]:.1f} um,"
          f" {area:.0f} um2")


if __name__ == "__main__":
    main()
