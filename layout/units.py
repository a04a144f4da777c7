# Unit devices of the CHARM core, drawn on the SKY130 rules with klayout.db

import klayout.db as db

# layers (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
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
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
RPM = (86, 20)
HVI = (75, 20)
HVNTM = (125, 20)
PNP_ID = (82, 44)

# label text and pin purposes of the routing layers
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {LI: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

GRID = 0.005

# front end rules (um)
GATE_WIDTH_MIN = 0.42  # difftap.2
GATE_LENGTH_MIN = 0.5  # hvpoly.13
POLY_ENDCAP = 0.13  # poly.8
POLY_TAP_SPACE = 0.055  # poly.5
MV_DIFF_TAP_SPACE = 0.37  # hvdifftap.15b
MV_NWELL_TAP_ENCLOSURE = 0.33  # hvdifftap.19
HVI_ENCLOSURE = 0.18  # hvdifftap.22
HVNTM_ENCLOSURE = 0.185  # hvntm.3
IMPLANT_ENCLOSURE = 0.125  # n/psdm.5a
NWELL_TAP_ENCLOSURE = 0.18  # difftap.10
NWELL_PTAP_SPACE = 0.13  # difftap.11
TAP_WIDTH = 0.29  # difftap.14, a licon with 0.06 each side
SD_EXTENSION = 0.29  # licon.5c + licon.1 + licon.11, rounded up as in the netlist

# contacts
LICON_SIZE = 0.17  # licon.1
LICON_SPACE = 0.17  # licon.2
DIFF_LICON_ENCLOSURE = 0.06  # licon.5c
TAP_LICON_ENCLOSURE = 0.12  # licon.7
POLY_LICON_ENCLOSURE = 0.05  # licon.8
POLY_LICON_END_ENCLOSURE = 0.08  # licon.8a
LICON_GATE_SPACE = 0.055  # licon.11
POLY_LICON_DIFF_SPACE = 0.235  # licon.14, Magic's value for 5 V diffusion
NPC_LICON_ENCLOSURE = 0.1  # licon.15
NPC_GATE_SPACE = 0.09  # npc.4

# local interconnect and metal
LI_SPACE = 0.17  # li.3
LI_LICON_ENCLOSURE = 0.08  # li.5
MCON_SIZE = 0.17  # ct.1
MCON_SPACE = 0.19  # ct.2
MET1_MCON_ENCLOSURE = 0.03  # m1.4
MET1_MCON_END_ENCLOSURE = 0.06  # m1.5
MET1_SPACE = 0.14  # m1.2
VIA3_SIZE = 0.2  # via3.1a
VIA3_SPACE = 0.2  # via3.2

# precision poly resistor
RES_LICON_WIDTH = 0.19  # licon.1b
RES_LICON_LENGTH = 2.0  # licon.1c
RES_LICON_SPACE = 0.52  # licon.2c asks 0.51, Magic's slots use 0.52
RPM_ENCLOSURE = 0.2  # rpm.3
RPM_WIDTH = 1.27  # rpm.1a
RES_NPC_ENCLOSURE = 0.1  # rpm.5 and licon.15
RES_POLY_SPACE = 0.48  # poly.9, between resistor units too

# Each unit's rpm and psdm reach halfway to a neighbour at the closest pitch, so
# the implants of a row merge (rpm.2 asks 0.84 um between separate ones).
RES_IMPLANT_ENCLOSURE = RES_POLY_SPACE / 2

# MiM capacitor
MET3_CAPM_ENCLOSURE = 0.14  # capm.3
CAPM_VIA3_ENCLOSURE = 0.14  # capm.4
MET4_VIA3_ENCLOSURE = 0.065  # m4.3

# The pnp is a fixed device whose model fits the kit's own drawing, so the
# emitter and its base ring keep the kit's dimensions.
PNP_EMITTER = 3.4
PNP_EMITTER_BASE_SPACE = 0.345
PNP_BASE_TAP_WIDTH = 0.36

# A collector ring this wide lets two units share one side and still keep their
# wells 1.27 um apart (nwell.2a, with difftap.11 on each side).
PNP_COLLECTOR_WIDTH = 1.01

BAR_WIDTH = 0.4


def nm(value):
    """Length in um to database units (nm), refused if off the 5 nm grid."""
    units = round(value * 1000)
    if abs(units - value * 1000) > 1e-6 or units % 5:
        raise ValueError(f"{value} um is off the {GRID} um grid")
    return units


class _Drawing:
    def __init__(self, layout, name):
        if layout.dbu != 0.001:
            raise ValueError("the layout must use a 1 nm database unit")
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pins = {}
        self.outline = None

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*layer)).insert(
            db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def ring(self, layer, x0, y0, x1, y1, width):
        """Ring of the given width around the inner box (x0, y0, x1, y1)."""
        self.box(layer, x0 - width, y0 - width, x0, y1 + width)
        self.box(layer, x1, y0 - width, x1 + width, y1 + width)
        self.box(layer, x0, y0 - width, x1, y0)
        self.box(layer, x0, y1, x1, y1 + width)

    def cuts(self, layer, x0, y0, x1, y1, size, space, margin_x, margin_y=None):
        """Array of square cuts centred in a box, kept margin_x and margin_y inside it."""
        margin_y = margin_x if margin_y is None else margin_y
        count_x, start_x = _fit(x1 - x0, size, space, margin_x)
        count_y, start_y = _fit(y1 - y0, size, space, margin_y)
        for i in range(count_x):
            for j in range(count_y):
                x = x0 + start_x + i * (size + space)
                y = y0 + start_y + j * (size + space)
                self.box(layer, x, y, x + size, y + size)
        return count_x * count_y

    def set_outline(self, x0, y0, x1, y1):
        self.outline = db.DBox(x0 / 1000, y0 / 1000, x1 / 1000, y1 / 1000)

    def pin(self, name, layer, x0, y0, x1, y1):
        self.pins[name] = (layer, db.DBox(x0 / 1000, y0 / 1000, x1 / 1000, y1 / 1000))

    def finish(self):
        """Move the bounding box to the origin and record the pins on the cell."""
        box = self.cell.bbox()
        shift = db.Trans(-box.left, -box.bottom)
        self.cell.transform(shift)
        for name, (layer, pin) in self.pins.items():
            moved = pin.moved(-box.left / 1000, -box.bottom / 1000)
            self.cell.set_property(f"pin {name}", [list(layer), moved])
        if self.outline is not None:
            self.cell.set_property("outline", self.outline.moved(-box.left / 1000, -box.bottom / 1000))
        return self.cell


def _fit(length, size, space, margin):
    """Number of cuts that fit a span, and the offset of the first one."""
    count = (length - 2 * margin + space) // (size + space)
    if count < 1:
        raise ValueError(f"no {size} nm cut fits in {length} nm with {margin} nm margins")
    used = count * size + (count - 1) * space
    return count, (length - used) // 2 // 5 * 5


def _existing(layout, name):
    return layout.cell(name)


def _tag(value):
    return f"{value:g}".replace(".", "p")


def pins(cell):
    """Pins of a unit cell as {name: (layer, DBox)} in the cell's own um."""
    found = {}
    for key, value in cell.properties().items():
        if isinstance(key, str) and key.startswith("pin "):
            layer, box = value
            found[key[4:]] = (tuple(layer), box)
    return found


def outline(cell):
    """Outer edge of a unit's tap ring, the box that neighbours share or abut (DBox)."""
    box = cell.property("outline")
    if box is None:
        raise ValueError(f"{cell.name} has no tap ring outline")
    return box


def label(cell, name, layer, box):
    """Pin shape and text for a port, on a routing layer, in the given cell."""
    layout = cell.layout()
    cell.shapes(layout.layer(*PIN[layer])).insert(box)
    cell.shapes(layout.layer(*LABEL[layer])).insert(db.DText(name, db.DTrans(box.center().to_v())))


def _tap_strip_contacts(drawing, x0, y0, x1, y1, vertical):
    """Licons along a tap strip, kept clear of the strip's ends and of crossing strips."""
    if vertical:
        drawing.cuts(LICON, x0, y0, x1, y1, nm(LICON_SIZE), nm(LICON_SPACE),
                     nm(DIFF_LICON_ENCLOSURE), nm(TAP_LICON_ENCLOSURE))
    else:
        drawing.cuts(LICON, x0, y0, x1, y1, nm(LICON_SIZE), nm(LICON_SPACE),
                     nm(TAP_LICON_ENCLOSURE), nm(DIFF_LICON_ENCLOSURE))


def _tap_ring(drawing, x0, y0, x1, y1, implant, width=None, corners=True):
    """Contacted tap ring on li around the inner box, with its implant.

    Without corner contacts, rings of neighbours that share a side put their
    licons in exactly the same places.
    """
    width = nm(TAP_WIDTH) if width is None else width
    enclosure = nm(IMPLANT_ENCLOSURE)
    drawing.ring(TAP, x0, y0, x1, y1, width)
    drawing.ring(LI, x0, y0, x1, y1, width)
    drawing.ring(implant, x0 + enclosure, y0 + enclosure, x1 - enclosure, y1 - enclosure,
                 width + 2 * enclosure)

    # Licons on the sides run the full height; on the top and bottom they stop
    # short of the side strips, so the corners never hold two cuts too close.
    reach = width if corners else 0
    _tap_strip_contacts(drawing, x0 - width, y0 - reach, x0, y1 + reach, True)
    _tap_strip_contacts(drawing, x1, y0 - reach, x1 + width, y1 + reach, True)
    _tap_strip_contacts(drawing, x0, y0 - width, x1, y0, False)
    _tap_strip_contacts(drawing, x0, y1, x1, y1 + width, False)


def _metal_strip(drawing, x0, y0, x1, y1):
    """Mcons and met1 over a li strip at least one mcon plus 0.06 um wide."""
    end = nm(MET1_MCON_END_ENCLOSURE)
    drawing.cuts(MCON, x0, y0, x1, y1, nm(MCON_SIZE), nm(MCON_SPACE), end)
    drawing.box(MET1, x0, y0, x1, y1)


def substrate_tap(layout, length=2.0, vertical=False):
    """Contacted p+ tap strip on li and met1, tying the substrate (pin B)."""
    name = f"substrate_tap_{_tag(length)}{'_v' if vertical else ''}"
    if _existing(layout, name):
        return layout.cell(name)
    drawing = _Drawing(layout, name)
    width = nm(TAP_WIDTH)
    size = nm(length)
    x1, y1 = (width, size) if vertical else (size, width)
    enclosure = nm(IMPLANT_ENCLOSURE)

    drawing.box(TAP, 0, 0, x1, y1)
    drawing.box(PSDM, -enclosure, -enclosure, x1 + enclosure, y1 + enclosure)
    drawing.box(LI, 0, 0, x1, y1)
    if vertical:
        drawing.cuts(LICON, 0, 0, x1, y1, nm(LICON_SIZE), nm(LICON_SPACE),
                     nm(DIFF_LICON_ENCLOSURE), nm(TAP_LICON_ENCLOSURE))
    else:
        drawing.cuts(LICON, 0, 0, x1, y1, nm(LICON_SIZE), nm(LICON_SPACE),
                     nm(TAP_LICON_ENCLOSURE), nm(DIFF_LICON_ENCLOSURE))
    _metal_strip(drawing, 0, 0, x1, y1)
    drawing.pin("B", MET1, 0, 0, x1, y1)
    return drawing.finish()


def res_high_po(layout, length=20.0, width=1.0):
    """sky130_fd_pr__res_high_po with l = length between the contact slots (pins A, B)."""
    name = f"res_high_po_w{_tag(width)}_l{_tag(length)}"
    if _existing(layout, name):
        return layout.cell(name)
    drawing = _Drawing(layout, name)
    body = nm(length)
    wide = nm(width)
    slot_width = nm(RES_LICON_WIDTH)
    slot_length = nm(RES_LICON_LENGTH)
    head = slot_length + nm(POLY_LICON_END_ENCLOSURE)

    # poly with its marker between the slots' inner edges, which is where Magic
    # measures l
    drawing.box(POLY, 0, -head, wide, body + head)
    drawing.box(POLY_RES, 0, 0, wide, body)
    rpm = max(nm(RPM_ENCLOSURE), nm(RES_IMPLANT_ENCLOSURE))
    if wide + 2 * rpm < nm(RPM_WIDTH):
        raise ValueError("resistor too narrow for rpm.1a")
    drawing.box(RPM, -rpm, -head - rpm, wide + rpm, body + head + rpm)
    drawing.box(PSDM, -rpm, -head - rpm, wide + rpm, body + head + rpm)
    npc = nm(RES_NPC_ENCLOSURE)
    drawing.box(NPC, -npc, -head - npc, wide + npc, body + head + npc)

    # 0.19 by 2.0 um slots across each head
    count, start = _fit(wide, slot_width, nm(RES_LICON_SPACE), nm(POLY_LICON_ENCLOSURE))
    pitch = slot_width + nm(RES_LICON_SPACE)
    slots = [start + i * pitch for i in range(count)]
    enclosure = nm(LI_LICON_ENCLOSURE)
    for y0, y1, pin in ((-slot_length, 0, "A"), (body, body + slot_length, "B")):
        for x in slots:
            drawing.box(LICON, x, y0, x + slot_width, y1)
        li = (slots[0] - enclosure, y0 - enclosure, slots[-1] + slot_width + enclosure,
              y1 + enclosure)
        drawing.box(LI, *li)
        _metal_strip(drawing, *li)
        drawing.pin(pin, MET1, *li)
    return drawing.finish()


def pnp_05v5_W3p40L3p40(layout, collector=True):
    """The kit's 3.4 um pnp: emitter E, base ring B and, optionally, collector ring C."""
    name = f"pnp_05v5_W3p40L3p40{'' if collector else '_open'}"
    if _existing(layout, name):
        return layout.cell(name)
    drawing = _Drawing(layout, name)
    emitter = nm(PNP_EMITTER)
    implant = nm(IMPLANT_ENCLOSURE)

    # emitter
    drawing.box(DIFF, 0, 0, emitter, emitter)
    drawing.box(PSDM, -implant, -implant, emitter + implant, emitter + implant)
    drawing.box(LI, 0, 0, emitter, emitter)
    drawing.cuts(LICON, 0, 0, emitter, emitter, nm(LICON_SIZE), nm(LICON_SPACE),
                 nm(LI_LICON_ENCLOSURE))
    inset = nm(MET1_MCON_END_ENCLOSURE)
    _metal_strip(drawing, inset, inset, emitter - inset, emitter - inset)
    drawing.pin("E", MET1, inset, inset, emitter - inset, emitter - inset)

    # base ring in the well
    base_in = -nm(PNP_EMITTER_BASE_SPACE)
    base_width = nm(PNP_BASE_TAP_WIDTH)
    low, high = base_in, emitter - base_in
    drawing.ring(TAP, low, low, high, high, base_width)
    drawing.ring(LI, low, low, high, high, base_width)
    drawing.ring(NSDM, low + implant, low + implant, high - implant, high - implant,
                 base_width + 2 * implant)
    _tap_strip_contacts(drawing, low - base_width, low - base_width, low, high + base_width, True)
    _tap_strip_contacts(drawing, high, low - base_width, high + base_width, high + base_width, True)
    _tap_strip_contacts(drawing, low, low - base_width, high, low, False)
    _tap_strip_contacts(drawing, low, high, high, high + base_width, False)
    _metal_strip(drawing, low, high, high, high + base_width)
    drawing.pin("B", MET1, low, high, high, high + base_width)

    well = base_width + nm(NWELL_TAP_ENCLOSURE)
    drawing.box(NWELL, low - well, low - well, high + well, high + well)
    outer = well
    if collector:
        space = nm(NWELL_PTAP_SPACE)
        ring_low, ring_high = low - well - space, high + well + space
        width = nm(PNP_COLLECTOR_WIDTH)
        _tap_ring(drawing, ring_low, ring_low, ring_high, ring_high, PSDM, width, corners=False)
        drawing.set_outline(ring_low - width, ring_low - width, ring_high + width,
                            ring_high + width)
        _metal_strip(drawing, ring_low, ring_low - width, ring_high, ring_low)
        _metal_strip(drawing, ring_low, ring_high, ring_high, ring_high + width)
        drawing.pin("C", MET1, ring_low, ring_low - width, ring_high, ring_low)
        drawing.pin("C_top", MET1, ring_low, ring_high, ring_high, ring_high + width)
        outer = well + space + width
    drawing.box(PNP_ID, low - outer, low - outer, high + outer, high + outer)
    return drawing.finish()


def _mosfet(layout, name, w, l, fingers, pmos):
    if fingers < 1:
        raise ValueError("at least one finger")
    if l < GATE_LENGTH_MIN:
        raise ValueError(f"l = {l} um is under the 5 V minimum of {GATE_LENGTH_MIN} um")
    finger = nm(w) // fingers
    if finger * fingers != nm(w) or finger % 5:
        raise ValueError(f"w = {w} um does not split into {fingers} fingers on the grid")
    if finger < nm(GATE_WIDTH_MIN):
        raise ValueError(f"a finger of {finger / 1000} um is under {GATE_WIDTH_MIN} um")
    if _existing(layout, name):
        return layout.cell(name)
    drawing = _Drawing(layout, name)
    gate = nm(l)
    licon = nm(LICON_SIZE)
    licon_space = nm(LICON_SPACE)
    to_gate = nm(LICON_GATE_SPACE)
    diff_enclosure = nm(DIFF_LICON_ENCLOSURE)
    strip_half = licon // 2 + nm(MET1_MCON_ENCLOSURE)
    implant = nm(IMPLANT_ENCLOSURE)

    # columns of source and drain contacts between the gates, sources even; the
    # end columns keep the netlist's 0.29 um of diffusion beyond the gate
    end_column = nm(SD_EXTENSION)
    end_gap = end_column - diff_enclosure - licon
    inner_column = to_gate + licon + to_gate
    columns = [diff_enclosure]
    gates = []
    x = end_column
    for index in range(fingers):
        gates.append(x)
        x += gate
        last = index == fingers - 1
        columns.append(x + (end_gap if last else to_gate))
        x += end_column if last else inner_column
    length = x
    top = finger

    drawing.box(DIFF, 0, 0, length, top)
    drawing.box(PSDM if pmos else NSDM, -implant, -implant, length + implant, top + implant)

    # source and drain contacts on li, with a met1 strip each
    count, start = _fit(top, licon, licon_space, diff_enclosure)
    li_bottom = min(0, start - nm(LI_LICON_ENCLOSURE))
    li_top = max(top, start + count * licon + (count - 1) * licon_space + nm(LI_LICON_ENCLOSURE))
    for column in columns:
        for j in range(count):
            y = start + j * (licon + licon_space)
            drawing.box(LICON, column, y, column + licon, y + licon)
        drawing.box(LI, column, li_bottom, column + licon, li_top)
        drawing.cuts(MCON, column, li_bottom, column + licon, li_top, nm(MCON_SIZE),
                     nm(MCON_SPACE), 0, nm(MET1_MCON_END_ENCLOSURE))

    # gates joined by a poly bar above the diffusion, contacted on li
    bar_licon = top + max(nm(POLY_LICON_DIFF_SPACE),
                          nm(NPC_GATE_SPACE) + nm(NPC_LICON_ENCLOSURE),
                          nm(LI_SPACE) + li_top - top)
    bar_bottom = bar_licon - nm(POLY_LICON_END_ENCLOSURE)
    bar_top = bar_licon + licon + nm(POLY_LICON_END_ENCLOSURE)
    for x0 in gates:
        drawing.box(POLY, x0, -nm(POLY_ENDCAP), x0 + gate, bar_top)
        gate_count, gate_start = _fit(gate, licon, licon_space, nm(POLY_LICON_ENCLOSURE))
        for i in range(gate_count):
            x = x0 + gate_start + i * (licon + licon_space)
            drawing.box(LICON, x, bar_licon, x + licon, bar_licon + licon)

    # gate pin to the left, clear of the first source strip's met1
    pad_right = columns[0] + licon // 2 - strip_half - nm(MET1_SPACE) \
        - nm(MET1_MCON_END_ENCLOSURE)
    pad_left = pad_right - licon
    drawing.box(LICON, pad_left, bar_licon, pad_right, bar_licon + licon)
    drawing.box(MCON, pad_left, bar_licon, pad_right, bar_licon + licon)
    poly_left = pad_left - nm(POLY_LICON_END_ENCLOSURE)
    drawing.box(POLY, poly_left, bar_bottom, gates[-1] + gate, bar_top)
    li_left = pad_left - nm(LI_LICON_ENCLOSURE)
    last_licon = gates[-1] + gate - _fit(gate, licon, licon_space, nm(POLY_LICON_ENCLOSURE))[1]
    drawing.box(LI, li_left, bar_licon, last_licon + nm(LI_LICON_ENCLOSURE), bar_licon + licon)
    npc = nm(NPC_LICON_ENCLOSURE)
    drawing.box(NPC, pad_left - npc, bar_licon - npc, last_licon + npc, bar_licon + licon + npc)

    # tap ring on li, clear of the diffusion, the poly and the li bar
    ring_left = min(-nm(MV_DIFF_TAP_SPACE), poly_left - nm(POLY_TAP_SPACE), li_left - nm(LI_SPACE),
                    pad_left - nm(POLY_LICON_DIFF_SPACE))
    ring_right = length + nm(MV_DIFF_TAP_SPACE)
    ring_bottom = min(-nm(MV_DIFF_TAP_SPACE), -nm(POLY_ENDCAP) - nm(POLY_TAP_SPACE),
                      li_bottom - nm(LI_SPACE))
    ring_top = max(top + nm(MV_DIFF_TAP_SPACE), bar_top + nm(POLY_TAP_SPACE),
                   bar_licon + licon + max(nm(LI_SPACE), nm(POLY_LICON_DIFF_SPACE)))
    _tap_ring(drawing, ring_left, ring_bottom, ring_right, ring_top, NSDM if pmos else PSDM)
    width = nm(TAP_WIDTH)
    _metal_strip(drawing, ring_right, ring_bottom - width, ring_right + width, ring_top + width)
    drawing.pin("B", MET1, ring_right, ring_bottom - width, ring_right + width, ring_top + width)
    outer = (ring_left - width, ring_bottom - width, ring_right + width, ring_top + width)
    drawing.set_outline(*outer)

    # gate strip out over the left side of the ring
    end = nm(MET1_MCON_END_ENCLOSURE)
    gate_end = outer[0] - nm(BAR_WIDTH)
    drawing.box(MET1, gate_end, bar_licon - end, pad_right + end, bar_licon + licon + end)
    drawing.pin("G", MET1, gate_end, bar_licon - end, outer[0], bar_licon + licon + end)

    # sources down to a bar under the ring, drains up to a bar over it
    bar = nm(BAR_WIDTH)
    for index, column in enumerate(columns):
        centre = column + licon // 2
        if index % 2 == 0:
            drawing.box(MET1, centre - strip_half, outer[1] - bar, centre + strip_half, li_top)
        else:
            drawing.box(MET1, centre - strip_half, li_bottom, centre + strip_half, outer[3] + bar)
    sources = columns[0::2]
    drains = columns[1::2]
    x0 = sources[0] + licon // 2 - strip_half
    x1 = sources[-1] + licon // 2 + strip_half
    drawing.box(MET1, x0, outer[1] - bar, x1, outer[1])
    drawing.pin("S", MET1, x0, outer[1] - bar, x1, outer[1])
    x0 = drains[0] + licon // 2 - strip_half
    x1 = drains[-1] + licon // 2 + strip_half
    drawing.box(MET1, x0, outer[3], x1, outer[3] + bar)
    drawing.pin("D", MET1, x0, outer[3], x1, outer[3] + bar)

    # wells and 5 V markers
    if pmos:
        well = nm(MV_NWELL_TAP_ENCLOSURE)
        drawing.box(NWELL, outer[0] - well, outer[1] - well, outer[2] + well, outer[3] + well)
        drawing.box(HVI, outer[0] - well, outer[1] - well, outer[2] + well, outer[3] + well)
    else:
        hvi = nm(HVI_ENCLOSURE)
        drawing.box(HVI, outer[0] - hvi, outer[1] - hvi, outer[2] + hvi, outer[3] + hvi)
        hvntm = nm(HVNTM_ENCLOSURE)
        drawing.box(HVNTM, -hvntm, -hvntm, length + hvntm, top + hvntm)
    return drawing.finish()


def pfet_g5v0d10v5(layout, w, l, fingers=1):
    """5 V pmos of total width w in equal fingers, in its n-well with a tap ring (D, G, S, B)."""
    name = f"pfet_g5v0d10v5_w{_tag(w)}_l{_tag(l)}_f{fingers}"
    return _mosfet(layout, name, w, l, fingers, pmos=True)


def nfet_g5v0d10v5(layout, w, l, fingers=1):
    """5 V nmos of total width w in equal fingers, with a substrate tap ring (D, G, S, B)."""
    name = f"nfet_g5v0d10v5_w{_tag(w)}_l{_tag(l)}_f{fingers}"
    return _mosfet(layout, name, w, l, fingers, pmos=False)


def cap_mim_m3_1(layout, w=32.0, l=32.0):
    """MiM capacitor, top plate T on met4 through via3, bottom plate on met3 (pins T, B)."""
    name = f"cap_mim_m3_1_w{_tag(w)}_l{_tag(l)}"
    if _existing(layout, name):
        return layout.cell(name)
    drawing = _Drawing(layout, name)
    x1, y1 = nm(w), nm(l)

    drawing.box(CAPM, 0, 0, x1, y1)
    plate = nm(MET3_CAPM_ENCLOSURE)
    tab = nm(BAR_WIDTH) * 2
    drawing.box(MET3, -plate, -plate - tab, x1 + plate, y1 + plate)
    drawing.pin("B", MET3, -plate, -plate - tab, x1 + plate, -plate)

    inset = nm(CAPM_VIA3_ENCLOSURE)
    drawing.cuts(VIA3, inset, inset, x1 - inset, y1 - inset, nm(VIA3_SIZE), nm(VIA3_SPACE), 0)
    top = inset - nm(MET4_VIA3_ENCLOSURE)
    drawing.box(MET4, top, top, x1 - top, y1 - top)
    drawing.pin("T", MET4, top, top, x1 - top, y1 - top)
    return drawing.finish()
