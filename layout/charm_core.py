#!/usr/bin/env python3
# Floorplan and wiring of charm_core, written to build/gds/charm_core.gds
import argparse
import re
from pathlib import Path

import klayout.db as db

import units
from units import MET1, MET2, MET3, MET4, VIA1, VIA2, VIA3, NWELL, HVI, nm

# unit pitches and gaps (um)
RES_PITCH = 1.48
PNP_PITCH = 6.44  # neighbours share one side of the collector ring
MOS_GAP = 0.7  # between tap rings: the implants keep 0.38 um, the wells still merge
RES_TO_CAP = 8.0
SMALL_TO_PNP = 3.0

# routing (um)
LANE_PITCH = 0.56
LANE_WIDTH = 0.2
LANE_MARGIN = 0.6
STUB_WIDTH = 0.23
VIA1_SIZE = 0.15
VIA1_PAD = 0.32
VIA2_SIZE = 0.2
VIA2_PAD = 0.37
VIA3_SIZE = 0.2
VIA3_PAD = 0.38
RISER_WIDTH = 0.4
RISER_PITCH = 0.9
MET1_SPACE = 0.14
JOIN_ZONE = 5.0  # left of the arrays, for risers inside one channel
PNP_LIFT = 1.0  # room under the pnp array for the emitter lines to change layer
PNP_TIE_WIDTH = 1.7
PNP_COLLECTOR_STUB = 0.5  # from the left end of a bottom collector strip, clear of the emitter lines
CAP_PLATE_CLEARANCE = 1.3  # capm.2b asks 1.2 um from the bottom plate to other met3

# R1 ends in one short unit, a step of the PTAT weight finer than a whole unit,
# so its length is the trim (ip/charm_core.spice, xr1t). Magic's DRC passes
# 0.51 um and refuses 0.50 um (P+ poly.1a), above the kit's 0.5 um minimum.
R1_TRIM_L = 0.55
SCHEMATIC = Path(__file__).resolve().parent.parent / "ip" / "charm_core.spice"

# Resistor rows. D is a dummy; the symbols are the strings below them, and a
# lower-case symbol is its string's short trim unit.
DEGENERATION_ROW = ("D XYOCBC CBCOYX XYOCBC CBCOYX XYOCBC "
                    "CBCOYX XYOCBC CBCOYX XYOCBC CBCOYX D")
# R2 (A) and R3 (B) in ABBA groups, R1 (C) symmetric about the centre unit, so
# all three share one centroid. Each string has an odd count, so the lone A
# left of the centre is balanced by the swapped pair BABA on its right. The
# trim unit sits beyond the right dummy, which keeps the long units' ends alike.
CORE_ROW = ("D ABBA ABBA ABBA ABBA ABBA C ABBA ABBA ABBA ABBA ABBA C ABBA ABBA "
            "ACB BABA ABBA C ABBA ABBA ABBA ABBA ABBA C ABBA ABBA ABBA ABBA ABBA D c")
COPY_ROW = ("D MMMSMMMM MMMSMMMM MMMSMMMM MMMSMMMM MMMSMMMM MMMSMMMM "
            "MMMSMMMM MMMSMMMM MMMSMMMM MMMSMMMM MMMSMMMM MMMSMMMM D")

# symbol: (string, start node, end node, side of the start terminal)
DEGENERATION_STRINGS = {
    "X": ("sx", "VDD", "bottom"),
    "Y": ("sy", "VDD", "bottom"),
    "O": ("so", "VDD", "bottom"),
    "C": ("sc", "VDD", "bottom"),  # xdc1 and xdc2, 20 units
    "B": ("sb", "VDD", "bottom"),
}
CORE_STRINGS = {
    "A": ("X", "VSS", "top"),  # R2
    "B": ("Y", "VSS", "top"),  # R3
    "C": ("Y", "E2", "top"),  # R1, the trim unit last
}
COPY_STRINGS = {
    "M": ("VM", "VSS", "top"),  # RM
    "S": ("VCMP", "E3", "top"),  # R6
}

# Mirror legs and their cascodes, one column each; B is the replica leg. The
# copy runs at half the leg current in two half-width units, so that B and both
# halves of C sit on the centroid of the X, Y and O legs.
MIRROR_ROW = "D X Y O C B C O Y X D"
MIRROR_SIZE = (14, 14)
CASCODE_SIZE = (16, 4)
HALF_UNITS = {"C"}  # w/2 for the mirror unit and its cascode
CASCODE_NETS = {"X": ("mx", "X"), "Y": ("my", "Y"), "O": ("mo", "IOUT"), "C": ("mc", "VM")}
MIRROR_SOURCES = {"X": "sx", "Y": "sy", "O": "so", "C": "sc", "B": "sb"}

# pnp array: Q1 in the centre of eight Q2, Q3 beside, dummies around
PNP_ROWS = [
    "D D D D D D D",
    "D 2 2 2 D D D",
    "D 2 1 2 D 3 D",
    "D 2 2 2 D D D",
    "D D D D D D D",
]
PNP_NETS = {"1": "X", "2": "E2", "3": "E3"}
# emitter lines down each column: (net, offset from the column centre in um)
PNP_LINES = {1: [("E2", 0.0)], 2: [("E2", -1.0), ("X", 1.0)], 3: [("E2", 0.0)], 5: [("E3", 0.0)]}

# Small devices: (name, kind, w, l, flip, D, G, S); bulk is VDD for pmos, VSS for nmos.
# A flipped unit has its source on top and its drain and gate below.
UPPER_ROW = [
    ("xij", "p", 2, 20, False, "X", "OKH", "isw"),
    ("xbp1", "p", 0.42, 20, False, "bp1", "ENB", "VDD"),
    ("xbp2", "p", 0.42, 20, True, "bp2", "ENB", "bp1"),
    ("xbp3", "p", 0.42, 20, False, "bp3", "ENB", "bp2"),
    ("xbp4", "p", 0.42, 20, True, "buf", "ENB", "bp3"),
]
MIDDLE_ROW = [
    ("xbc2", "p", 1, 6, False, "VBPC", "VBPC", "sb"),
    ("xti", "p", 4, 8, False, "VCMP", "VBP", "VDD"),
    ("xct", "p", 4, 8, False, "ctail", "VBP", "VDD"),
    ("xca1", "p", 4, 4, False, "cna", "VM", "ctail"),  # comparator pair, A B B A
    ("xcb1", "p", 4, 4, False, "cout", "VCMP", "ctail"),
    ("xcb2", "p", 4, 4, False, "cout", "VCMP", "ctail"),
    ("xca2", "p", 4, 4, False, "cna", "VM", "ctail"),
    ("xis", "p", 2, 1, False, "isw", "ENB", "VDD"),
    ("xbr", "p", 1, 1, False, "buf", "ENA", "VDD"),
    ("xop", "p", 2, 1, False, "OKH", "buf", "VDD"),
]
LOWER_ROW = [
    ("xnb1", "n", 2, 8, False, "nb", "nb", "VSS"),
    ("xnb2", "n", 2, 8, False, "VBPC", "nb", "VSS"),
    ("xbc1", "n", 1, 20, False, "VBPC", "VBN", "VSS"),
    ("xcla", "n", 2, 8, False, "cna", "cna", "VSS"),
    ("xclb", "n", 2, 8, False, "cout", "cna", "VSS"),
    ("xcr", "n", 1, 1, False, "cout", "ENB", "VSS"),
    ("xbn", "n", 8, 1, False, "buf", "cout", "VSS"),
    ("xon", "n", 1, 1, False, "OKH", "buf", "VSS"),
]

# Lanes of each channel, top to bottom: those reached from the row above,
# then those reached from the row below.
CHANNELS = {
    "top": ([], ["X", "Y", "O", "C", "B", "VSS"]),
    "degeneration": (["X", "Y", "O", "C", "B", "VM", "VSS", "VDD", "sx", "sy", "so", "sc", "sb"],
                     ["sx", "sy", "so", "sc", "sb", "VDD"]),
    "mirror": (["GATE", "nb", "VDD", "mx", "my", "mo", "mc"], ["VDD", "VBPC"]),
    "cascode": (["X", "Y", "IOUT", "VM", "VDD"], ["X", "OKH", "ENB", "bp1", "bp3", "VDD"]),
    "upper": (["isw", "VDD", "bp2", "ENB", "buf"],
              ["isw", "ENB", "buf", "ENA", "OKH", "VCMP", "VBP", "ctail", "cna", "cout", "VM",
               "VBPC", "VDD"]),
    "lower": (["VDD", "ctail", "sb"], ["nb", "VBPC", "VBN", "cna", "cout", "ENB", "buf", "OKH"]),
    "core": (["X", "E2", "E3", "VSS"], ["A", "B", "C", "X", "Y", "E2", "VSS"]),
    "middle": (["A", "B", "C", "VSS"], ["M", "S", "VM", "VSS", "VCMP", "E3"]),
    "bottom": (["M", "S", "VSS"], []),
}

# Nets joined by a met3 riser on the left, from the arrays outwards
SPINE = ["VSS", "VDD", "X", "Y", "VM", "VCMP", "E2", "E3", "sx", "sy", "so", "sc", "sb", "nb",
         "VBPC", "ENB", "OKH", "buf", "cna", "cout", "ctail"]
PORTS = ["VDD", "VSS", "ENA", "ENB", "GATE", "VBP", "VBN", "X", "Y", "IOUT", "OKH"]


class Placed:
    """A unit placed in the top cell with its lower left bounding-box corner at (x, y)."""

    def __init__(self, top, cell, x, y, flip=False):
        box = cell.bbox()
        if flip:
            self.trans = db.Trans(0, True, x - box.left, y + box.top)
        else:
            self.trans = db.Trans(x - box.left, y - box.bottom)
        top.insert(db.CellInstArray(cell.cell_index(), self.trans))
        self.cell = cell
        self.box = self.trans * box

    def pin(self, name):
        layer, box = units.pins(self.cell)[name]
        return self.trans * db.Box(nm(box.left), nm(box.bottom), nm(box.right), nm(box.top))

    def outline(self):
        box = units.outline(self.cell)
        return self.trans * db.Box(nm(box.left), nm(box.bottom), nm(box.right), nm(box.top))


class Wiring:
    """Shapes of the routing layers in the top cell."""

    def __init__(self, top):
        self.top = top
        self.layout = top.layout()

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*layer)).insert(
            db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        half = size // 2
        self.box(layer, x - half, y - half, x - half + size, y - half + size)

    def via1(self, x, y):
        self.square(VIA1, x, y, nm(VIA1_SIZE))
        self.square(MET1, x, y, nm(VIA1_PAD))
        self.square(MET2, x, y, nm(VIA1_PAD))

    def via2(self, x, y):
        self.square(VIA2, x, y, nm(VIA2_SIZE))
        self.square(MET2, x, y, nm(VIA2_PAD))
        self.square(MET3, x, y, nm(VIA2_PAD))

    def via3(self, x, y):
        self.square(VIA3, x, y, nm(VIA3_SIZE))
        self.square(MET3, x, y, nm(VIA3_PAD))
        self.square(MET4, x, y, nm(VIA3_PAD))

    def vertical(self, layer, x, y0, y1, width):
        half = width // 2
        self.box(layer, x - half, y0, x - half + width, y1)

    def horizontal(self, layer, y, x0, x1, width):
        half = width // 2
        self.box(layer, x0, y - half, x1, y - half + width)


class Channel:
    """Horizontal met2 lanes between two rows, reached by met1 stubs from the pins."""

    def __init__(self, name, upper, lower):
        self.name = name
        self.upper = upper
        self.lower = lower
        count = len(upper) + len(lower)
        self.height = 2 * nm(LANE_MARGIN) + (count - 1) * nm(LANE_PITCH)
        self.segments = {}
        self.stubs = []

    def place(self, bottom):
        self.bottom = bottom
        self.top = bottom + self.height
        self.lanes = {}
        for index, lane in enumerate(self.upper):
            self.lanes["upper", lane] = self.top - nm(LANE_MARGIN) - index * nm(LANE_PITCH)
        for index, lane in enumerate(self.lower):
            self.lanes["lower", lane] = (self.top - nm(LANE_MARGIN)
                                         - (len(self.upper) + index) * nm(LANE_PITCH))
        return self.top

    def drop(self, pin, lane, net=None, x=None):
        """Stub from a pin above or below the channel to one of its lanes."""
        net = lane if net is None else net
        x = pin.center().x if x is None else x
        above = pin.center().y > self.top
        side = "upper" if above else "lower"
        if (side, lane) not in self.lanes:
            raise KeyError(f"channel {self.name} has no {side} lane {lane} for {net}")
        y = self.lanes[side, lane]
        start = pin.bottom if above else pin.top
        self.stubs.append((x, min(start, y), max(start, y), net, y))
        self.segments.setdefault((side, lane), {}).setdefault(net, []).append(x)

    def strap(self, x, y0, y1, lane):
        """Straight met1 across the channel between two pins, tapped by a lane."""
        self.stubs.append((x, y0, y1, lane, None))
        y = self.lanes["upper", lane]
        self.stubs.append((x, y, y, lane, y))
        self.segments.setdefault(("upper", lane), {}).setdefault(lane, []).append(x)

    def reach(self, side, lane, net, x):
        """Extend a lane segment to x without a stub (a riser or a port)."""
        self.segments.setdefault((side, lane), {}).setdefault(net, []).append(x)

    def sides(self, net):
        return [side for side, lane in self.segments
                for segment_net in self.segments[side, lane] if segment_net == net]

    def draw(self, wiring):
        half_pad = nm(VIA1_PAD) // 2

        # stubs of different nets must keep the met1 space
        for index, (x, y0, y1, net, _) in enumerate(self.stubs):
            for other_x, other_y0, other_y1, other_net, _ in self.stubs[index + 1:]:
                if net == other_net:
                    continue
                apart = abs(x - other_x) - 2 * half_pad
                overlap = min(y1, other_y1) - max(y0, other_y0) + 2 * half_pad
                if apart < nm(MET1_SPACE) and overlap > -nm(MET1_SPACE):
                    raise ValueError(f"channel {self.name}: stubs of {net} and {other_net} "
                                     f"collide near x = {x / 1000} um")
        for x, y0, y1, net, via_y in self.stubs:
            wiring.vertical(MET1, x, y0, y1, nm(STUB_WIDTH))
            if via_y is not None:
                wiring.via1(x, via_y)

        # lane segments, one per net, never overlapping on a lane
        for (side, lane), nets in self.segments.items():
            y = self.lanes[side, lane]
            spans = sorted((min(xs), max(xs), net) for net, xs in nets.items())
            for (x0, x1, net), (next_x0, _, next_net) in zip(spans, spans[1:]):
                if next_x0 - x1 < 2 * half_pad + nm(MET1_SPACE):
                    raise ValueError(f"channel {self.name}: lane {lane} segments of {net} and "
                                     f"{next_net} overlap")
            for x0, x1, net in spans:
                wiring.horizontal(MET2, y, x0 - half_pad, x1 + half_pad, nm(LANE_WIDTH))


def resistor_row(top, cell, pattern, x0, y0, trim=None):
    """Units left to right as the pattern reads, spaces ignored; returns (symbol, unit) pairs.

    A lower-case symbol takes the trim cell, on the row's bottom edge, and joins
    the string of its upper-case symbol.
    """
    row = []
    for index, symbol in enumerate(pattern.replace(" ", "")):
        unit_cell = trim if symbol.islower() else cell
        row.append((symbol, Placed(top, unit_cell, x0 + index * nm(RES_PITCH), y0)))
    return row


def string_links(row, strings, above, below):
    """Serpentine each string through its units; lanes named by symbol carry the links."""
    for symbol, (start_net, end_net, start_side) in strings.items():
        chain = [unit for unit_symbol, unit in row if unit_symbol.upper() == symbol]
        side = start_side
        terminal = {"top": "B", "bottom": "A"}
        channel = {"top": above, "bottom": below}
        channel[side].drop(chain[0].pin(terminal[side]), start_net)
        link_side = "bottom" if side == "top" else "top"
        for index, (first, second) in enumerate(zip(chain, chain[1:])):
            net = f"{symbol}{start_net}.{index}"
            channel[link_side].drop(first.pin(terminal[link_side]), symbol, net)
            channel[link_side].drop(second.pin(terminal[link_side]), symbol, net)
            link_side = "bottom" if link_side == "top" else "top"
        channel[link_side].drop(chain[-1].pin(terminal[link_side]), end_net)
    for symbol, unit in row:
        if symbol == "D":
            above.drop(unit.pin("B"), "VSS")
            below.drop(unit.pin("A"), "VSS")


def mos_unit(layout, kind, w, l):
    maker = units.pfet_g5v0d10v5 if kind == "p" else units.nfet_g5v0d10v5
    return maker(layout, w, l)


def mos_row(top, layout, devices, x0, y0):
    """Small devices left to right on a common bottom edge; returns {name: (unit, kind, D, G, S)}."""
    placed = {}
    x = x0
    for name, kind, w, l, flip, drain, gate, source in devices:
        cell = mos_unit(layout, kind, w, l)
        unit = Placed(top, cell, x, y0, flip)
        placed[name] = (unit, kind, drain, gate, source)
        x = unit.outline().right + nm(MOS_GAP) - (unit.outline().left - unit.box.left)
    return placed


def strip_end(unit, upward):
    """The end of a unit's bulk strip that faces a channel, as a pin to drop from."""
    strip = unit.pin("B")
    if upward:
        return db.Box(strip.left, strip.top - 1, strip.right, strip.top)
    return db.Box(strip.left, strip.bottom, strip.right, strip.bottom + 1)


def mos_drops(placed, above, below):
    """Each pin to the channel it faces; pmos bulks go up to VDD, nmos bulks down to VSS."""
    for unit, kind, drain, gate, source in placed.values():
        for pin, net in (("D", drain), ("G", gate), ("S", source)):
            box = unit.pin(pin)
            channel = above if box.center().y > unit.box.center().y else below
            channel.drop(box, net)
        if kind == "p":
            above.drop(strip_end(unit, upward=True), "VDD")
        else:
            below.drop(strip_end(unit, upward=False), "VSS")


def check_trim():
    """Refuse a trim length that differs from the schematic's.

    LVS merges R1 in series and allows 1%, so it passes a trim unit up to about
    1 um off.
    """
    for line in SCHEMATIC.read_text().splitlines():
        if line.startswith("xr1t "):
            length = float(re.search(r"\bl=([0-9.]+)", line).group(1))
            if abs(length - R1_TRIM_L) > 1e-6:
                raise ValueError(f"R1_TRIM_L = {R1_TRIM_L} um, but xr1t has l = {length} um")
            return
    raise ValueError(f"{SCHEMATIC} has no trim unit xr1t")


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("charm_core")
    wiring = Wiring(top)
    channels = {name: Channel(name, *lanes) for name, lanes in CHANNELS.items()}

    # unit devices
    res20 = units.res_high_po(layout, 20.0)
    res40 = units.res_high_po(layout, 40.0)
    res_trim = units.res_high_po(layout, R1_TRIM_L)
    pnp = units.pnp_05v5_W3p40L3p40(layout)
    mirror = units.pfet_g5v0d10v5(layout, *MIRROR_SIZE)
    cascode = units.pfet_g5v0d10v5(layout, *CASCODE_SIZE)
    half_mirror = units.pfet_g5v0d10v5(layout, MIRROR_SIZE[0] / 2, MIRROR_SIZE[1])
    half_cascode = units.pfet_g5v0d10v5(layout, CASCODE_SIZE[0] / 2, CASCODE_SIZE[1])
    cap = units.cap_mim_m3_1(layout, 32, 32)

    # rows from the bottom up
    y = channels["bottom"].place(0)
    copy_row = resistor_row(top, res20, COPY_ROW, 0, y)
    y = channels["middle"].place(copy_row[0][1].box.top)
    core_row = resistor_row(top, res20, CORE_ROW, 0, y, trim=res_trim)
    y = channels["core"].place(core_row[0][1].box.top)

    # analog row: small devices stacked on the left, pnp array on the right
    analog_bottom = y
    lower = mos_row(top, layout, LOWER_ROW, 0, analog_bottom)
    y = channels["lower"].place(max(unit.box.top for unit, *_ in lower.values()))
    middle = mos_row(top, layout, MIDDLE_ROW, 0, y)
    y = channels["upper"].place(max(unit.box.top for unit, *_ in middle.values()))
    upper = mos_row(top, layout, UPPER_ROW, 0, y)
    small_right = max(unit.box.right for row in (lower, middle, upper)
                      for unit, *_ in row.values())
    pnp_x = small_right + nm(SMALL_TO_PNP)
    pnp_outline = units.outline(pnp)
    pnp_margin = nm(pnp_outline.left)
    pnps = {}
    for row_index, text in enumerate(reversed(PNP_ROWS)):
        for column, symbol in enumerate(text.split()):
            x = pnp_x + column * nm(PNP_PITCH) - pnp_margin
            unit_y = analog_bottom + nm(PNP_LIFT) + row_index * nm(PNP_PITCH) - pnp_margin
            pnps[row_index, column] = (symbol, Placed(top, pnp, x, unit_y))
    pnp_top = max(unit.box.top for _, unit in pnps.values())
    analog_top = max(pnp_top, max(unit.box.top for unit, *_ in upper.values()))
    y = channels["cascode"].place(analog_top)

    # cascode and mirror rows, each cascode under its mirror's drain; half
    # units keep the full units' columns and bottom edges, so only their
    # sources lie lower
    for small, large in ((half_mirror, mirror), (half_cascode, cascode)):
        if units.outline(small).width() != units.outline(large).width():
            raise ValueError(f"{small.name} and {large.name} differ in width")
    mirror_pitch = nm(units.outline(mirror).width() + MOS_GAP)
    mirror_drain = units.pins(mirror)["D"][1].center().x
    cascode_source = units.pins(cascode)["S"][1].center().x
    cascode_offset = nm(round((mirror_drain - cascode_source) * 200) / 200)
    legs = MIRROR_ROW.split()
    cascode_height = cascode.bbox().height()
    mirror_y = y + cascode_height + channels["mirror"].height
    cascodes = []
    mirrors = []
    for index, symbol in enumerate(legs):
        x = index * mirror_pitch
        half = symbol in HALF_UNITS
        mirror_cell = half_mirror if half else mirror
        cascode_cell = half_cascode if half else cascode
        mirrors.append((symbol, Placed(top, mirror_cell, x, mirror_y, flip=True)))
        cascodes.append((symbol, Placed(top, cascode_cell, x + cascode_offset, y, flip=True)))
    channels["mirror"].place(y + cascode_height)
    y = channels["degeneration"].place(mirror_y + mirror.bbox().height())
    degeneration_row = resistor_row(top, res40, DEGENERATION_ROW, 0, y)
    cap_x = degeneration_row[-1][1].box.right + nm(RES_TO_CAP)
    cap_unit = Placed(top, cap, cap_x, y + nm(CAP_PLATE_CLEARANCE + 2 * LANE_MARGIN))
    y = channels["top"].place(degeneration_row[0][1].box.top)

    # wells and 5 V markers over whole mos rows, so that the gaps between units merge
    blocks = [([unit for _, unit in mirrors + cascodes], True)]
    for row, pmos in ((lower, False), (middle, True), (upper, True)):
        blocks.append(([unit for unit, *_ in row.values()], pmos))
    for block, pmos in blocks:
        outline = db.Box()
        for unit in block:
            outline += unit.outline()
        enclosure = nm(units.MV_NWELL_TAP_ENCLOSURE if pmos else units.HVI_ENCLOSURE)
        marker = outline.enlarged(enclosure, enclosure)
        wiring.box(HVI, marker.left, marker.bottom, marker.right, marker.top)
        if pmos:
            wiring.box(NWELL, marker.left, marker.bottom, marker.right, marker.top)

    # resistor strings
    string_links(degeneration_row, DEGENERATION_STRINGS, channels["top"],
                 channels["degeneration"])
    string_links(core_row, CORE_STRINGS, channels["core"], channels["middle"])
    string_links(copy_row, COPY_STRINGS, channels["middle"], channels["bottom"])

    # mirror and cascode legs; dummies and the cascode under the replica are tied to VDD
    between = channels["mirror"]
    for (symbol, unit), (_, cascode_unit) in zip(mirrors, cascodes):
        between.drop(strip_end(unit, upward=False), "VDD")
        between.drop(strip_end(cascode_unit, upward=True), "VDD")
        if symbol == "D":
            channels["degeneration"].drop(unit.pin("S"), "VDD")
            between.drop(unit.pin("D"), "VDD")
            between.drop(unit.pin("G"), "VDD")
        else:
            channels["degeneration"].drop(unit.pin("S"), MIRROR_SOURCES[symbol])
            between.drop(unit.pin("G"), "GATE")
        if symbol in CASCODE_NETS:
            middle_net, drain_net = CASCODE_NETS[symbol]
            drain = unit.pin("D")
            between.strap(drain.center().x, cascode_unit.pin("S").top, drain.bottom, middle_net)
            between.drop(cascode_unit.pin("G"), "VBPC")
            channels["cascode"].drop(cascode_unit.pin("D"), drain_net)
        else:
            if symbol == "B":
                between.drop(unit.pin("D"), "nb")
            for pin in ("S", "G"):
                between.drop(cascode_unit.pin(pin), "VDD")
            channels["cascode"].drop(cascode_unit.pin("D"), "VDD")

    # pnp array: bases tied to the collectors, dummy emitters to their bases,
    # emitters down met2 lines that turn to met1 under the array
    turn_y = analog_bottom + nm(PNP_LIFT) // 2
    tie = nm(PNP_TIE_WIDTH) // 2
    for (row_index, column), (symbol, unit) in pnps.items():
        base = unit.pin("B")
        middle_x = base.center().x
        wiring.box(MET1, middle_x - tie, base.top - 1, middle_x + tie, unit.pin("C_top").bottom + 1)
        if symbol == "D":
            wiring.box(MET1, middle_x - tie, unit.pin("E").top - 1, middle_x + tie, base.bottom + 1)
        if row_index == 0:
            bottom = unit.pin("C")
            channels["core"].drop(bottom, "VSS", x=bottom.left + nm(PNP_COLLECTOR_STUB))
    for column, lines in PNP_LINES.items():
        for net, offset in lines:
            vias = [unit for (row_index, unit_column), (symbol, unit) in pnps.items()
                    if unit_column == column and PNP_NETS.get(symbol) == net]
            x = vias[0].pin("E").center().x + nm(offset)
            highest = max(unit.pin("E").center().y for unit in vias)
            wiring.vertical(MET2, x, turn_y, highest, nm(LANE_WIDTH))
            for unit in vias:
                wiring.via1(x, unit.pin("E").center().y)
            wiring.via1(x, turn_y)
            channels["core"].drop(db.Box(x - 1, turn_y, x + 1, turn_y + 1), net)

    # small devices
    mos_drops(upper, channels["cascode"], channels["upper"])
    mos_drops(middle, channels["upper"], channels["lower"])
    mos_drops(lower, channels["lower"], channels["core"])

    # MiM capacitor: bottom plate down to VSS on met3, top plate over a met4 tab to VM
    plate = cap_unit.pin("B")
    degeneration = channels["degeneration"]
    vss_x = plate.left + nm(2.0)
    vm_x = plate.right - nm(2.0)
    vss_y = degeneration.lanes["upper", "VSS"]
    vm_y = degeneration.lanes["upper", "VM"]
    wiring.vertical(MET3, vss_x, vss_y, plate.bottom + 1, nm(RISER_WIDTH))
    wiring.via2(vss_x, vss_y)
    degeneration.reach("upper", "VSS", "VSS", vss_x)
    plate_top = cap_unit.pin("T")
    tab_y = plate.bottom - nm(CAP_PLATE_CLEARANCE) - nm(VIA3_PAD) // 2
    wiring.vertical(MET4, vm_x, tab_y - nm(VIA3_PAD) // 2, plate_top.bottom + 1, nm(VIA3_PAD))
    wiring.via3(vm_x, tab_y)
    wiring.vertical(MET3, vm_x, vm_y, tab_y, nm(RISER_WIDTH))
    wiring.via2(vm_x, vm_y)
    degeneration.reach("upper", "VM", "VM", vm_x)

    # spine of risers on the left, and a riser inside a channel for a local net
    # that reaches both of its sides
    spine_right = -nm(JOIN_ZONE)
    spine = {net: spine_right - index * nm(RISER_PITCH) for index, net in enumerate(SPINE)}
    left_edge = spine_right - len(SPINE) * nm(RISER_PITCH) - nm(1.0)
    for net, x in spine.items():
        ys = []
        for channel in channels.values():
            for (side, lane), nets in channel.segments.items():
                if net in nets:
                    channel.reach(side, lane, net, x)
                    ys.append(channel.lanes[side, lane])
        if len(ys) < 2:
            raise ValueError(f"spine net {net} reaches {len(ys)} lane")
        wiring.vertical(MET3, x, min(ys) - nm(VIA2_PAD) // 2, max(ys) + nm(VIA2_PAD) // 2,
                        nm(RISER_WIDTH))
        for y in ys:
            wiring.via2(x, y)
        if net in PORTS:
            units.label(top, net, MET3, db.DBox((x - 200) / 1000, min(ys) / 1000,
                                                (x + 200) / 1000, max(ys) / 1000))
    join_x = -nm(1.0)
    for channel in channels.values():
        count = 0
        local = {net for nets in channel.segments.values() for net in nets} - set(SPINE)
        for net in sorted(local):
            sides = set(channel.sides(net))
            if len(sides) < 2:
                continue
            x = join_x - count * nm(RISER_PITCH)
            if x <= spine_right + nm(RISER_PITCH):
                raise ValueError(f"channel {channel.name} has too many local risers")
            count += 1
            ys = []
            for side in ("upper", "lower"):
                for (lane_side, lane), nets in channel.segments.items():
                    if lane_side == side and net in nets:
                        channel.reach(side, lane, net, x)
                        ys.append(channel.lanes[side, lane])
            wiring.vertical(MET3, x, min(ys), max(ys), nm(RISER_WIDTH))
            for y in ys:
                wiring.via2(x, y)

    # ports off the spine are labelled where their lanes reach the left edge
    for net in PORTS:
        if net in spine:
            continue
        found = [(channel, side, lane) for channel in channels.values()
                 for (side, lane), nets in channel.segments.items() if net in nets]
        if not found:
            raise ValueError(f"port {net} is on no lane")
        channel, side, lane = found[0]
        channel.reach(side, lane, net, left_edge)
        y = channel.lanes[side, lane]
        units.label(top, net, MET2, db.DBox(left_edge / 1000, (y - 100) / 1000,
                                            (left_edge + 1000) / 1000, (y + 100) / 1000))

    for channel in channels.values():
        channel.draw(wiring)

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return layout


def main():
    parser = argparse.ArgumentParser(description="Draw charm_core and write its GDS.")
    parser.add_argument("--out", type=Path, default=Path("build/gds/charm_core.gds"))
    args = parser.parse_args()
    check_trim()
    layout = build(args.out)
    box = layout.top_cell().dbbox()
    print(f"{args.out}: charm_core, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
