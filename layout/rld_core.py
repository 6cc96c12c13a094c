#!/usr/bin/env python3
"""Layout of rld_core, both stages of the right-leg driver amplifier, on sky130A."""

import itertools
import math
import os
import sys

import klayout.db as db

# Device table, as in ip/rld_rfc.sp and ip/rld_cs.sp (W and L in um, W per instance)
K = 2    # xm3_* and xm4_*
N = 33   # xm14_*
DEVICES = {
    # name    kind    W      L    nf  instances
    "xm0":   ("plvt", 20,    2,   1,  11),
    "xm1a":  ("plvt", 300,   1,   15, 1),
    "xm1b":  ("plvt", 300,   1,   15, 1),
    "xm2a":  ("plvt", 300,   1,   15, 1),
    "xm2b":  ("plvt", 300,   1,   15, 1),
    "xm3n":  ("nfet", 1.4,   1,   1,  1),
    "xm3":   ("nfet", 1.4,   1,   1,  K),
    "xm4n":  ("nfet", 2.8,   2,   1,  1),
    "xm4":   ("nfet", 2.8,   2,   1,  K),
    "xm14":  ("nfet", 1.4,   1,   1,  N),
    "xm5":   ("nfet", 15,    0.5, 1,  1),
    "xm6":   ("nfet", 15,    0.5, 1,  1),
    "xm7":   ("plvt", 24,    2,   4,  1),
    "xm8":   ("plvt", 24,    2,   4,  1),
    "xm9":   ("plvt", 192,   2,   16, 1),
    "xm10":  ("plvt", 192,   2,   16, 1),
    "xmbp":  ("plvt", 10,    2,   1,  1),
    "xmcn1": ("nfet", 12,    0.5, 1,  1),
    "xmcn2": ("nfet", 0.42,  2.3, 1,  1),
    "xmbn":  ("nfet", 2,     2,   1,  1),
    "xmcp1": ("plvt", 3.5,   4,   1,  1),
    "xm13":  ("plvt", 160,   0.7, 16, 1),
    "xinvp": ("pfet", 0.42,  0.15, 1, 1),
    "xinvn": ("nfet", 0.42,  0.15, 1, 1),
    "xpdout1": ("plvt", 0.42, 1,   1, 1),
    "xpdnff": ("nfet", 0.42, 0.5,  1, 1),
}
CC_W, CC_L, CC_COUNT = 32, 32, 8   # xcc_*, cap_mim_m3_1

# Connectivity: drain, gate, source, bulk
# The load's inner node, PD in ip/rld_rfc.sp, is PL here, apart from the power-down port.
NETS = {
    "xm0": ("TAIL", "VBP", "VDD", "VDD"),
    "xm1a": ("XA", "INP", "TAIL", "TAIL"),
    "xm1b": ("NFF", "INP", "TAIL", "TAIL"),
    "xm2a": ("XB", "INN", "TAIL", "TAIL"),
    "xm2b": ("N4", "INN", "TAIL", "TAIL"),
    "xm3n": ("NFF", "NFF", "VSS", "VSS"),
    "xm3": ("XB", "NFF", "VSS", "VSS"),
    "xm4n": ("N4", "N4", "VSS", "VSS"),
    "xm4": ("XA", "N4", "VSS", "VSS"),
    "xm14": ("OUT", "NFF", "VSS", "VSS"),
    "xm5": ("OUT1", "VCN", "XA", "VSS"),
    "xm6": ("D", "VCN", "XB", "VSS"),
    "xm7": ("PL", "D", "VDD", "VDD"),
    "xm8": ("PO", "D", "VDD", "VDD"),
    "xm9": ("D", "VCP", "PL", "VDD"),
    "xm10": ("OUT1", "VCP", "PO", "VDD"),
    "xmbp": ("VCN", "VBP", "VDD", "VDD"),
    "xmcn1": ("VCN", "VCN", "NCN", "VSS"),
    "xmcn2": ("NCN", "NCN", "VSS", "VSS"),
    "xmbn": ("VCP", "VBN", "VSS", "VSS"),
    "xmcp1": ("VCP", "VCP", "VDD", "VDD"),
    "xm13": ("OUT", "OUT1", "VDD", "VDD"),
    "xinvp": ("PDB", "PD", "VDD", "VDD"),
    "xinvn": ("PDB", "PD", "VSS", "VSS"),
    "xpdout1": ("OUT1", "PDB", "VDD", "VDD"),
    "xpdnff": ("NFF", "PD", "VSS", "VSS"),
}
PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "VBP", "VBN", "PD"]

# Layers
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "capm": (89, 44),
    "rpm": (86, 20), "polyres": (66, 13),
    "m1_label": (68, 5),
}

# Dimensions in nm, at or above the kit's rules
GRID = 5
SD = 340            # source/drain strip between fingers, one licon column
ENDCAP = 150        # poly past diffusion on the far side
GATE_GAP = 300      # diffusion to gate contact bar
BAR = 330           # poly bar height under the licon
ISLAND_GAP = 420
VT_GAP = 1000       # between LVT and standard-threshold islands, for LVTN's spacing to pfet s/d
CUT = 170           # licon and mcon
LICON_PITCH = 340
MCON_PITCH = 360
STRIP_M1 = 290
VIA1 = 150
VIA2 = 200
VIA3 = 200
BUS = 500
LOCAL_BUS = 300
POWER_BUS = 800
BUS_SPACE = 300
TAP_HEIGHT = 410
WELL_ENCLOSURE = 180
IMPLANT_ENCLOSURE = 125
LVTN_ENCLOSURE = 180
ROW_GAP = 600
TRACK = 800
POWER_TRACK = 2000
TRACK_SPACE = 400
CAPM_GAP = 2000
CAPM_M3_MARGIN = 1000
CAPM_M3_SPACE = 1340  # capm to unrelated met3, Magic's capm.11
CAPM_TOP_INSET = 195
MIM_VIA_PITCH = 2000
MIM_SPINE = 1000
POWER = ("VDD", "VSS")
LOCAL = ("NFF", "XA", "XB", "N4")   # first-stage nets, on short straps over the array
STRAP = 400
BUS_END = 200       # met2 past the outermost via1 of a bus
TRACK_END = 100     # met3 past the outermost via2 of a track

# res_high_po of w 0.35 um, as the kit's res_high_po_0p35 draws it
RES_W = 350
RES_HEAD = 2100     # poly past the body at each end
RES_SLOT = (20, 2000, 190)   # licon slot: start past the body, length, width
RES_LI = (-60, 2100)         # li from and to, past the body
RES_M1 = (-35, 2070, 250)    # met1 from, to and width
RES_MCON_START = 35
RES_RPM = (2300, 460)        # RPM past the body's end and past its side
RES_PSDM = (2210, 110)
RES_NPC = (2195, 95)
RES_SPACE = 210     # poly to poly between segments


def um(value):
    return int(round(value * 1000 / GRID)) * GRID


def snap(value):
    return int(math.floor(value / GRID)) * GRID


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(db.Box(left, bottom, right, top))

    def label(self, text, x, y):
        self.cell.shapes(self.index["m1_label"]).insert(db.Text(text, db.Trans(snap(x), snap(y))))

    def cuts(self, layer, x1, y1, x2, y2, size, pitch):
        """Fill a box, already inset by the enclosure, with a centred array of square cuts."""
        columns = max(1, (x2 - x1 - size) // pitch + 1)
        rows = max(1, (y2 - y1 - size) // pitch + 1)
        x0 = snap((x1 + x2 - (columns - 1) * pitch - size) / 2)
        y0 = snap((y1 + y2 - (rows - 1) * pitch - size) / 2)
        for i in range(columns):
            for j in range(rows):
                x = x0 + i * pitch
                y = y0 + j * pitch
                self.box(layer, x, y, x + size, y + size)


# Unit devices

class Unit:
    """A one- or two-finger slice of a device; two fingers share the drain."""

    def __init__(self, name, kind, width, length, fingers, drain, gate, source):
        self.name = name
        self.kind = kind
        self.width = width
        self.length = length
        self.fingers = fingers
        self.drain = drain
        self.gate = gate
        self.source = source

    def strips(self, flipped=False):
        if self.fingers == 2:
            return [self.source, self.drain, self.source]
        return [self.drain, self.source] if flipped else [self.source, self.drain]


def finger_split(name, multiple=2):
    """Fingers per instance and finger width for a device of the table."""
    _, width, length, nf, _ = DEVICES[name]
    fingers = nf if nf > 1 else (2 if width >= 1.0 else 1)
    if fingers > 1:
        fingers = multiple * math.ceil(fingers / multiple)
    return fingers, um(width / fingers), um(length)


def units_of(name, multiple=2):
    kind = DEVICES[name][0]
    drain, gate, source, _ = NETS[name]
    fingers, width, length = finger_split(name, multiple)
    per_instance = max(1, fingers // 2)
    count = per_instance * DEVICES[name][4]
    return [Unit(name, kind, width, length, min(fingers, 2), drain, gate, source)
            for _ in range(count)]


def dummy_like(unit, net):
    return Unit("dummy", unit.kind, unit.width, unit.length, 2, net, net, net)


# Unit devices

class Frame:
    """Where a row puts its diffusion, its gate bars and its buses."""

    def __init__(self, diff_bottom, bar_bottom, bus_y):
        self.diff_bottom = diff_bottom
        self.bar_bottom = bar_bottom
        self.bus_y = bus_y
        self.reach = {}

    def touch(self, key, x):
        left, right = self.reach.get(key, (x, x))
        self.reach[key] = (min(left, x), max(right, x))


def mos_island(canvas, island, x, frame):
    """Fingers of one diffusion island, their contacts and their met1; returns the right edge."""
    width = island[0][0].width
    strips = [island[0][1][0]]
    fingers = []
    for unit, unit_strips in island:
        for k in range(unit.fingers):
            fingers.append(unit)
            strips.append(unit_strips[k + 1])

    strip_x = []
    finger_x = []
    left = x
    for k in range(len(strips)):
        strip_x.append(x)
        x += SD
        if k < len(fingers):
            finger_x.append(x)
            x += fingers[k].length
    bottom = frame.diff_bottom
    canvas.box("diff", left, bottom, x, bottom + width)

    for k, net in enumerate(strips):
        draw_strip(canvas, strip_x[k], bottom, width, frame.bus_y[("sd", net)])
        frame.touch(("sd", net), strip_x[k] + SD // 2)
    for k, unit in enumerate(fingers):
        canvas.box("poly", finger_x[k], frame.bar_bottom, finger_x[k] + unit.length,
                   bottom + width + ENDCAP)

    # one gate contact per unit, under its drain or on its finger
    k = 0
    for unit, _ in island:
        last = k + unit.fingers - 1
        right = finger_x[last] + fingers[last].length
        draw_gate_contact(canvas, finger_x[k], right, frame.bar_bottom,
                          frame.bus_y[("gate", unit.gate)])
        frame.touch(("gate", unit.gate), (finger_x[k] + right) // 2)
        k += unit.fingers
    return x


def nfet_01v8(canvas, island, x, frame):
    left = x
    right = mos_island(canvas, island, x, frame)
    top = frame.diff_bottom + island[0][0].width
    # Implants reach halfway into the gap, so neighbouring islands share one.
    canvas.box("nsdm", left - ISLAND_GAP // 2, frame.diff_bottom - IMPLANT_ENCLOSURE,
               right + ISLAND_GAP // 2, top + IMPLANT_ENCLOSURE)
    return right


def pfet_01v8(canvas, island, x, frame):
    left = x
    right = mos_island(canvas, island, x, frame)
    top = frame.diff_bottom + island[0][0].width
    canvas.box("psdm", left - ISLAND_GAP // 2, frame.diff_bottom - IMPLANT_ENCLOSURE,
               right + ISLAND_GAP // 2, top + IMPLANT_ENCLOSURE)
    return right


def pfet_01v8_lvt(canvas, island, x, frame):
    right = pfet_01v8(canvas, island, x, frame)
    top = frame.diff_bottom + island[0][0].width
    canvas.box("lvtn", x - ISLAND_GAP // 2, frame.diff_bottom - LVTN_ENCLOSURE,
               right + ISLAND_GAP // 2, top + LVTN_ENCLOSURE)
    return right


def res_high_po(canvas, x, y, length, implants=True):
    """One straight res_high_po body of w 0.35 um and the given length in um, running up from
    (x, y) at its lower left, with a slotted contact head at each end. Returns the met1 of the
    lower and the upper head as boxes. LVS reads l as the length of the body (POLYRES)."""
    top = y + um(length)
    centre = x + RES_W // 2
    canvas.box("poly", x, y - RES_HEAD, x + RES_W, top + RES_HEAD)
    canvas.box("polyres", x, y, x + RES_W, top)

    # heads, measured outward from each end of the body
    heads = []
    for sign, end in ((-1, y), (1, top)):
        def box(layer, start, stop, width):
            canvas.box(layer, centre - width // 2, end + sign * start,
                       centre + width // 2, end + sign * stop)

        start, slot, width = RES_SLOT
        box("licon", start, start + slot, width)
        box("li", RES_LI[0], RES_LI[1], RES_W)
        for k in range(6):
            offset = RES_MCON_START + k * MCON_PITCH
            box("mcon", offset, offset + CUT, CUT)
        begin, stop, width = RES_M1
        box("m1", begin, stop, width)
        low, high = sorted((end + sign * begin, end + sign * stop))
        heads.append((centre - width // 2, low, centre + width // 2, high))
    if implants:
        res_high_po_implants(canvas, x, y, x + RES_W, top)
    return heads


def res_high_po_implants(canvas, x1, y1, x2, y2):
    """RPM, PSDM and NPC over resistor bodies that span x1 to x2 and y1 to y2."""
    for layer, (along, across) in (("rpm", RES_RPM), ("psdm", RES_PSDM), ("npc", RES_NPC)):
        canvas.box(layer, x1 - across, y1 - along, x2 + across, y2 + along)


def cap_mim_m3_1(canvas, x, y, width=CC_W, length=CC_L):
    """One MIM unit of width x length um: capm on a met3 plate, via3 down its middle to a
    met4 spine."""
    side_x, side_y = um(width), um(length)
    canvas.box("capm", x, y, x + side_x, y + side_y)
    middle = x + side_x // 2
    canvas.cuts("via3", middle - VIA3 // 2, y + CAPM_TOP_INSET + 200, middle + VIA3 // 2,
                y + side_y - CAPM_TOP_INSET - 200, VIA3, MIM_VIA_PITCH)


def res_chain(canvas, heads, first, count, first_bridge):
    """Join count resistor segments from index first in series, bridging their heads on met1 in
    turn at the bottom (0) and the top (1), starting with first_bridge. Returns the free head at
    each end as (index, side)."""
    for k in range(count - 1):
        side = (first_bridge + k) % 2
        left, right = heads[first + k][side], heads[first + k + 1][side]
        canvas.box("m1", left[0], left[1], right[2], left[3])
    start_side = 1 - first_bridge
    end_side = 1 - (first_bridge + count - 2) % 2
    return (first, start_side), (first + count - 1, end_side)


def via_stack(canvas, x, y, top="m3", bottom="m1"):
    """Vias from met1 (or met2) up to met2 or met3 centred at (x, y), with a landing on each."""
    if bottom == "m1":
        canvas.box("m1", x - 160, y - 160, x + 160, y + 160)
        canvas.box("via1", x - 75, y - 75, x + 75, y + 75)
    canvas.box("m2", x - 200, y - 200, x + 200, y + 200)
    if top == "m3":
        canvas.box("via2", x - 100, y - 100, x + 100, y + 100)
        canvas.box("m3", x - 200, y - 200, x + 200, y + 200)


def port_pad(canvas, net, x1, x2, bottom, top):
    """Port pad on met1, met2 and met3 with their vias, labelled on met1."""
    for layer in ("m1", "m2", "m3"):
        canvas.box(layer, x1, bottom, x2, top)
    canvas.cuts("via1", x1 + 85, bottom + 85, x2 - 85, top - 85, VIA1, 2 * VIA1 + 20)
    canvas.cuts("via2", x1 + 65, bottom + 85, x2 - 65, top - 85, VIA2, 2 * VIA2)
    canvas.label(net, (x1 + x2) // 2, (bottom + top) // 2)


DEVICE_KINDS = {"nfet": nfet_01v8, "plvt": pfet_01v8_lvt, "pfet": pfet_01v8}
PMOS = ("plvt", "pfet")


# Rows

class Row:
    """Units in a line with gate buses below and drain/source buses above."""

    def __init__(self, name, units, tap_net, well):
        self.name = name
        self.units = units
        self.tap_net = tap_net
        self.well = well
        self.kind = units[0].kind


def islands_of(units):
    """Group units into diffusion islands that share their end strips."""
    islands = []
    for unit in units:
        last = islands[-1] if islands else None
        joined = False
        if last and last[-1][0].width == unit.width and last[-1][0].kind == unit.kind:
            end = last[-1][1][-1]
            for flipped in (False, True):
                strips = unit.strips(flipped)
                if strips[0] == end:
                    last.append((unit, strips))
                    joined = True
                    break
        if not joined:
            islands.append([(unit, unit.strips())])
    return islands


def island_gap(left, right):
    return VT_GAP if left[0][0].kind != right[0][0].kind else ISLAND_GAP


def island_length(island):
    fingers = [unit for unit, _ in island for _ in range(unit.fingers)]
    return (len(fingers) + 1) * SD + sum(unit.length for unit in fingers)


def row_length(units):
    islands = islands_of(units)
    length = sum(island_length(island) for island in islands)
    return length + sum(island_gap(a, b) for a, b in zip(islands, islands[1:]))


def unit_centres(units):
    """x of each unit's finger centre in a row centred on x = 0, in the order of units."""
    centres = []
    x = -row_length(units) / 2
    islands = islands_of(units)
    for index, island in enumerate(islands):
        x += SD
        for unit, _ in island:
            span = unit.fingers * unit.length + (unit.fingers - 1) * SD
            centres.append(x + span / 2)
            x += span + SD
        if index + 1 < len(islands):
            x += island_gap(island, islands[index + 1])
    return centres


def bus_width(net):
    if net in POWER:
        return POWER_BUS
    return LOCAL_BUS if net in LOCAL else BUS


def place_buses(bus_y, kind, nets, y, lines=None):
    """Stack the buses of one kind from y upward, one line a net, or the nets that lines maps
    to one line index side by side on that line; return the y above them."""
    if lines is None:
        groups = [[net] for net in nets]
    else:
        groups = [[net for net in nets if lines[(kind, net)] == index]
                  for index in sorted({lines[(kind, net)] for net in nets})]
    for group in groups:
        width = max(bus_width(net) for net in group)
        for net in group:
            bus_y[(kind, net)] = (y + width // 2, bus_width(net))
        y += width + BUS_SPACE
    return y


def bus_nets(row):
    """Gate and source/drain nets of a row, in the order draw_row gives them buses."""
    gates, strips = [], []
    for unit in row.units:
        if unit.gate not in gates:
            gates.append(unit.gate)
        for net in (unit.source, unit.drain):
            if net not in strips:
                strips.append(net)
    return gates, strips


def draw_row(canvas, row, y0, buses, lines=None):
    """Draw one row from y0 upward, centred on x = 0; record its buses, return its top and well."""
    gate_nets, sd_nets = bus_nets(row)

    # gate buses, over a tap stripe of their own
    y = y0 + IMPLANT_ENCLOSURE
    lower_tap = (y, y + TAP_HEIGHT)
    y += TAP_HEIGHT + 400
    bus_y = {}
    y = place_buses(bus_y, "gate", gate_nets, y, lines)
    bar_bottom = y + 200
    diff_bottom = bar_bottom + BAR + GATE_GAP
    tallest = max(unit.width for unit in row.units)

    # drain and source buses
    y = diff_bottom + tallest + ENDCAP + 450
    y = place_buses(bus_y, "sd", sd_nets, y, lines)
    tap_bottom = y + 100
    tap_top = tap_bottom + TAP_HEIGHT

    # islands, each drawn by the function of its device kind
    frame = Frame(diff_bottom, bar_bottom, bus_y)
    x_start = snap(-row_length(row.units) / 2)
    x = x_start
    islands = islands_of(row.units)
    for index, island in enumerate(islands):
        x = DEVICE_KINDS[island[0][0].kind](canvas, island, x, frame)
        if index + 1 < len(islands):
            x += island_gap(island, islands[index + 1])
    x_end = x

    # each bus spans only the contacts on it
    for key, (centre, width) in bus_y.items():
        left, right = frame.reach[key]
        buses.append((key[1], centre - width // 2, centre + width // 2,
                      left - BUS_END, right + BUS_END))

    # tap stripes, above and below, to keep every diffusion within latch-up reach
    for bottom, top in (lower_tap, (tap_bottom, tap_top)):
        draw_tap(canvas, x_start, bottom, x_end, top)
        buses.append((row.tap_net, bottom, top, x_start, x_end))

    # tap implant and well
    tap_implant = "nsdm" if row.kind in PMOS else "psdm"
    for bottom, top in (lower_tap, (tap_bottom, tap_top)):
        canvas.box(tap_implant, x_start - IMPLANT_ENCLOSURE, bottom - IMPLANT_ENCLOSURE,
                   x_end + IMPLANT_ENCLOSURE, top + IMPLANT_ENCLOSURE)
    well = None
    if row.well:
        well = (x_start - WELL_ENCLOSURE, lower_tap[0] - WELL_ENCLOSURE,
                x_end + WELL_ENCLOSURE, tap_top + WELL_ENCLOSURE)
    return tap_top + IMPLANT_ENCLOSURE, well


def draw_tap(canvas, left, bottom, right, top):
    canvas.box("tap", left, bottom, right, top)
    canvas.cuts("licon", left + 120, bottom + 120, right - 120, top - 120, CUT, LICON_PITCH)
    canvas.box("li", left, bottom + 40, right, top - 40)
    canvas.cuts("mcon", left + 120, bottom + 120, right - 120, top - 120, CUT, MCON_PITCH)
    canvas.box("m1", left, bottom, right, top)
    canvas.cuts("via1", left + 120, bottom + 130, right - 120, top - 130, VIA1, 400)
    canvas.box("m2", left, bottom, right, top)


def draw_strip(canvas, x, diff_bottom, width, bus):
    """Contacts on one source/drain strip and its met1 up to the bus of its net."""
    centre = x + SD // 2
    half = CUT // 2
    canvas.cuts("licon", centre - half, diff_bottom + 80, centre + half,
                diff_bottom + width - 80, CUT, LICON_PITCH)
    canvas.box("li", centre - half, diff_bottom, centre + half, diff_bottom + width)
    canvas.cuts("mcon", centre - half, diff_bottom + 100, centre + half,
                diff_bottom + width - 100, CUT, MCON_PITCH)
    bus_centre, _ = bus
    top = bus_centre + VIA1 // 2 + 85
    canvas.box("m1", centre - STRIP_M1 // 2, diff_bottom + 40, centre + STRIP_M1 // 2, top)
    canvas.box("via1", centre - VIA1 // 2, bus_centre - VIA1 // 2,
               centre + VIA1 // 2, bus_centre + VIA1 // 2)


def draw_gate_contact(canvas, left, right, bar_bottom, bus):
    """Poly bar under a unit's fingers, its contact, and met1 down to the gate bus."""
    centre = (left + right) // 2
    half = CUT // 2
    pad_half = max((right - left) // 2, 165)
    canvas.box("poly", centre - pad_half, bar_bottom, centre + pad_half, bar_bottom + BAR)
    cut_y = bar_bottom + BAR // 2
    canvas.box("licon", centre - half, cut_y - half, centre + half, cut_y + half)
    canvas.box("npc", centre - half - 100, cut_y - half - 100, centre + half + 100,
               cut_y + half + 100)
    canvas.box("li", centre - half - 80, cut_y - half - 80, centre + half + 80, cut_y + half + 80)
    canvas.box("mcon", centre - half, cut_y - half, centre + half, cut_y + half)
    bus_centre, _ = bus
    canvas.box("m1", centre - STRIP_M1 // 2, bus_centre - VIA1 // 2 - 85,
               centre + STRIP_M1 // 2, cut_y + half + 60)
    canvas.box("via1", centre - VIA1 // 2, bus_centre - VIA1 // 2,
               centre + VIA1 // 2, bus_centre + VIA1 // 2)


def stack_rows(canvas, rows, buses, lines=None):
    """Rows bottom to top from y = 0, one n-well over each run of rows on the same well net.
    Returns the buses of each row, the n-well boxes and the y above the last row."""
    row_buses = {}
    wells = []
    y = 0
    previous_well = None
    for row in rows:
        if previous_well is not None and row.well != previous_well:
            y += 1500
        first = len(buses)
        top, well = draw_row(canvas, row, y, buses, lines[row.name] if lines else None)
        row_buses[row.name] = buses[first:]
        if well and row.well == previous_well:
            wells[-1] = (min(wells[-1][0], well[0]), wells[-1][1],
                         max(wells[-1][2], well[2]), well[3])
        elif well:
            wells.append(well)
        previous_well = row.well
        y = top + ROW_GAP
    for well in wells:
        canvas.box("nwell", *well)
    return row_buses, wells, y


def join_tracks(canvas, buses, tracks, ports=(), port_bottom=None):
    """Each net's met3 track over the buses of its net, with each bus stretched on met2 to the
    track and via2 where they meet. The track of a port runs down to port_bottom."""
    for net, (x1, x2) in tracks.items():
        spans = [bus[1:] for bus in buses if bus[0] == net]
        bottom = min(span[0] for span in spans) - TRACK_END
        top = max(span[1] for span in spans) + TRACK_END
        if net in ports:
            bottom = port_bottom
        canvas.box("m3", x1, bottom, x2, top)
        for b, t, left, right in spans:
            canvas.box("m2", min(left, x1), b, max(right, x2), t)
            canvas.cuts("via2", x1 + 65, b + 85, x2 - 65, t - 85, VIA2, 2 * VIA2)


def write_cell(name, build):
    """Draw one cell with build(canvas) into build/gds/NAME.gds; returns the canvas."""
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    output = os.path.join(root, "build", "gds", f"{name}.gds")
    os.makedirs(os.path.dirname(output), exist_ok=True)
    canvas = Canvas(name)
    build(canvas)
    canvas.layout.write(output)
    box = canvas.cell.bbox()
    print(f"{output}: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")
    return canvas


# Floorplan

def quad_rows():
    """Input cross-quad: two rows, the second the first reversed, so INP sits over INN."""
    devices = ["xm1a", "xm2a", "xm1b", "xm2b"]
    units = {name: units_of(name, multiple=4) for name in devices}
    per_row = len(units["xm1a"]) // 2
    pattern = devices * per_row
    first = [units[name].pop() for name in pattern]
    second = [units[name].pop() for name in reversed(pattern)]
    rows = []
    for index, line in enumerate((first, second)):
        dummy = dummy_like(line[0], "TAIL")
        rows.append(Row(f"quad{index}", [dummy] + line + [dummy], "TAIL", "TAIL"))
    return rows


def mirror_rows():
    """NMOS mirror array: M3N and M4N at the centre of two rows, M3/M4 beside them, M14 around."""
    total = 2 + 2 * K + N
    slots = math.ceil(total / 2)
    slots += 1 - slots % 2
    centre = slots // 2
    grid = {("A", centre): units_of("xm3n")[0], ("B", centre): units_of("xm4n")[0]}
    order = []
    for distance in range(1, centre + 1):
        order += [("A", centre - distance), ("B", centre + distance),
                  ("A", centre + distance), ("B", centre - distance)]
    for name, row in (("xm3", "A"), ("xm4", "B")):
        free = [slot for slot in order if slot[0] == row and slot not in grid]
        for unit, slot in zip(units_of(name), free):
            grid[slot] = unit
    template = grid[("A", centre)]
    free = [slot for slot in order if slot not in grid]
    spares = spare_slots(grid, free, template, slots, len(free) - N)
    for unit, slot in zip(units_of("xm14"), [slot for slot in free if slot not in spares]):
        grid[slot] = unit
    rows = []
    for row in ("B", "A"):
        line = [grid.get((row, i)) or dummy_like(template, "VSS") for i in range(slots)]
        dummy = dummy_like(template, "VSS")
        rows.append(Row(f"mirror{row}", [dummy] + line + [dummy], "VSS", None))
    return rows


def spare_slots(grid, free, template, slots, count):
    """The free slots left to dummies. With N odd no placement is symmetric, so M14 takes every
    free slot of M3N's row and the spares go where M14's centroid along the rows lands nearest
    M3N's, the outermost such set first. M14's centroid still sits between the two rows."""
    x = {}
    for row in ("A", "B"):
        line = [grid.get((row, i)) or template for i in range(slots)]
        centres = unit_centres([template] + line + [template])[1:-1]
        x.update({(row, i): centre for i, centre in enumerate(centres)})
    best = None
    for chosen in itertools.combinations(free, count):
        in_row_a = sum(slot[0] == "A" for slot in chosen)
        taken = [x[slot] for slot in free if slot not in chosen]
        offset = abs(sum(taken) - len(taken) * x[("A", slots // 2)])
        key = (in_row_a, round(offset), -sum(abs(x[slot]) for slot in chosen))
        if best is None or key < best[0]:
            best = (key, set(chosen))
    return best[1]


def interdigitate(first, second):
    """ABBA order of two devices with equal unit counts."""
    a, b = units_of(first), units_of(second)
    line = []
    for i in range(len(a)):
        line += [a[i], b[i]] if i % 2 == 0 else [b[i], a[i]]
    return line


def build(canvas):
    nmos_misc = units_of("xm5") + units_of("xm6") + units_of("xmbn") + \
        units_of("xmcn2") + units_of("xmcn1") + units_of("xinvn") + units_of("xpdnff")
    tail = units_of("xm0")
    tail = [dummy_like(tail[0], "VDD")] + tail + [dummy_like(tail[0], "VDD")]
    tail += units_of("xmbp") + units_of("xmcp1")
    load = interdigitate("xm7", "xm8")
    load = [dummy_like(load[0], "VDD")] + load + [dummy_like(load[0], "VDD")]
    load += units_of("xm9") + units_of("xm10")
    output = units_of("xm13")
    output = [dummy_like(output[0], "VDD")] + output + [dummy_like(output[0], "VDD")]
    output += units_of("xpdout1") + units_of("xinvp")

    # The quad sits on the mirror rows, so the first-stage nets stay short, and the
    # PMOS rows of the second stage go on top.
    quad = quad_rows()
    rows = [Row("bias_n", nmos_misc, "VSS", None)] + mirror_rows() + quad
    if row_length(load + tail) <= row_length(output):
        rows.append(Row("load", load + tail, "VDD", "VDD"))
    else:
        rows += [Row("tail", tail, "VDD", "VDD"), Row("load", load, "VDD", "VDD")]
    rows.append(Row("output", output, "VDD", "VDD"))

    buses = []
    _, _, stack_top = stack_rows(canvas, rows, buses)
    right = max(b[4] for b in buses)

    # first-stage straps, spread over the quad's width
    half = row_length(quad[0].units) // 2
    strap = {}
    for index, net in enumerate(LOCAL):
        middle = snap(-half + (2 * index + 1) * half / len(LOCAL))
        strap[net] = (middle - STRAP // 2, middle + STRAP // 2)

    # one met3 track per other net, right of the rows
    nets = []
    for net, *_ in buses:
        if net not in nets and net not in LOCAL:
            nets.append(net)
    nets.sort(key=lambda net: (net == "OUT", net == "OUT1", net))
    track = {}
    x = right + 1500
    for net in nets:
        width = POWER_TRACK if net in POWER else TRACK
        track[net] = (x, x + width)
        x += width + TRACK_SPACE
    tracks_right = x - TRACK_SPACE

    port_y = -3000
    strap_y = CAPM_M3_MARGIN + um(CC_L) // 2
    for net in nets + list(LOCAL):
        x1, x2 = track[net] if net in track else strap[net]
        spans = [bus[1:] for bus in buses if bus[0] == net]
        bottom = min(span[0] for span in spans) - TRACK_END
        top = max(span[1] for span in spans) + TRACK_END
        if net in PORTS:
            bottom = port_y
        if net == "OUT1":
            bottom = min(bottom, strap_y - MIM_SPINE)
            top = max(top, strap_y + MIM_SPINE)
        canvas.box("m3", x1, bottom, x2, top)
        for b, t, left, right in spans:
            canvas.box("m2", min(left, x1), b, max(right, x2), t)
            canvas.cuts("via2", x1 + 65, b + 85, x2 - 65, t - 85, VIA2, 2 * VIA2)

    # port pads, met1 under the bottom of each port track
    for net in PORTS:
        x1, x2 = track[net]
        port_pad(canvas, net, x1, x2, port_y, port_y + 1000)

    draw_mim_array(canvas, track, tracks_right, stack_top)


def draw_mim_array(canvas, track, x_start, stack_top):
    """Cc as a MIM array: met3 bottom plates on OUT, met4 top plates on OUT1."""
    side_x, side_y = um(CC_W), um(CC_L)
    pitch_x = side_x + CAPM_GAP
    pitch_y = side_y + CAPM_GAP
    rows = max(1, min(CC_COUNT, (stack_top - 2 * CAPM_M3_MARGIN) // pitch_y))
    columns = math.ceil(CC_COUNT / rows)
    rows = math.ceil(CC_COUNT / columns)
    x0 = x_start + CAPM_M3_SPACE
    y0 = CAPM_M3_MARGIN

    # bottom plate, joined to the OUT track
    out_x1, _ = track["OUT"]
    canvas.box("m3", out_x1, 0, x0 + columns * pitch_x - CAPM_GAP + CAPM_M3_MARGIN,
               y0 + rows * pitch_y - CAPM_GAP + CAPM_M3_MARGIN)

    # Each top plate is reached by one met4 spine down the middle of its column, not a full
    # met4 plate, because Magic adds met4 over met3 as wiring capacitance on top of the MIM's
    # own, though the capm plate between them shields it.
    inset = CAPM_TOP_INSET
    spine = MIM_SPINE
    for index in range(CC_COUNT):
        column, row = divmod(index, rows)
        cap_mim_m3_1(canvas, x0 + column * pitch_x, y0 + row * pitch_y)
    for column in range(columns):
        in_column = min(rows, CC_COUNT - column * rows)
        middle = x0 + column * pitch_x + side_x // 2
        canvas.box("m4", middle - spine // 2, y0 + inset, middle + spine // 2,
                   y0 + (in_column - 1) * pitch_y + side_y - inset)

    # strap to the OUT1 track
    strap = MIM_SPINE
    y = y0 + side_y // 2
    x1, x2 = track["OUT1"]
    canvas.box("m4", x1, y - strap // 2, x0 + (columns - 1) * pitch_x + side_x // 2, y + strap // 2)
    canvas.cuts("via3", x1 + 90, y - strap // 2 + 90, x2 - 90, y + strap // 2 - 90, VIA3, 2 * VIA3)


def main():
    write_cell("rld_core", build)
    return 0


if __name__ == "__main__":
    sys.exit(main())
