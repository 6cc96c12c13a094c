#!/usr/bin/env python3
"""Layout of rld_bias, the constant-gm beta multiplier with its start-up and power-down, on sky130A."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rld_core as core  # noqa: E402
from rld_core import Row, Unit, um  # noqa: E402

PORTS = ["VSS", "VDD", "VBN", "VBP", "PD"]
PORT_GAP = 3000        # between port pads, for the level above's met3
PORT_TRACK = 1000
PAD_HEIGHT = 1200
PORT_Y = -3000
# The series nodes of the mirror and xpd strings come in symmetric pairs that LVS can't tell
# apart, so they are labelled to keep the schematic's names in the extracted netlist.
NAMED = ["NA1", "NA2", "NB1", "NB2", "NC1", "NC2", "SP1", "SP2"]
RES_LENGTH = 126       # xr1
RES_SEGMENTS = 2
RES_WELL_GAP = 2000    # RPM to the n-well


def chain(kind, width, length, nets, devices):
    """Single-finger units in a line of diffusion whose strips carry nets in order.
    devices gives (name, gate) for each finger; MOS source and drain are interchangeable."""
    return [Unit(name, kind, um(width), um(length), 1, nets[k + 1], gate, nets[k])
            for k, (name, gate) in enumerate(devices)]


def dummy(kind, width, length, net, fingers=1):
    return Unit("dummy", kind, um(width), um(length), fingers, net, net, net)


# Rows

def pair_rows():
    """Reference pair, 5 units of xpa and 20 of xpb (2 x 10.9/2 um each), on three rows.
    Rows 0 and 2 are mirror images and row 1 is symmetric, so xpa and xpb share the centroid
    of the array in both axes (A is xpa, B is xpb):
        row 2   B B B A B B A B
        row 1  B B B B A B B B B
        row 0   B A B B A B B B
    Each row has a dummy at both ends."""
    def unit(letter):
        if letter == "A":
            return Unit("xpa", "plvt", um(10.9), um(2), 2, "G", "G", "VDDB")
        return Unit("xpb", "plvt", um(10.9), um(2), 2, "VBN", "G", "S")

    first = "BABBABBB"
    patterns = [first, "BBBBABBBB", first[::-1]]
    rows = []
    for index, pattern in enumerate(patterns):
        line = [unit(letter) for letter in pattern]
        end = dummy("plvt", 10.9, 2, "VDD", 2)
        rows.append(Row(f"pair{index}", [end] + line + [end], "VDD", "VDD"))
    return rows


def mirror_row():
    """NMOS mirror strings of two 2/4 um units in series, in the order A B C C B A with a
    dummy at each end (A xna, B xnb, C xnc); each pair of strings shares its VSS strip.
    The start-up and power-down nfets follow on the right."""
    mirror = chain("nfet", 2, 4, ["G", "NA1", "VSS", "NB1", "VBN"],
                   [("xna_1", "VBN"), ("xna_2", "VBN"), ("xnb_2", "VBN"), ("xnb_1", "VBN")])
    mirror += chain("nfet", 2, 4, ["VBP", "NC1", "VSS", "NC2", "VBP"],
                    [("xnc_1", "VBN"), ("xnc_2", "VBN"), ("xnc_4", "VBN"), ("xnc_3", "VBN")])
    mirror += chain("nfet", 2, 4, ["VBN", "NB2", "VSS", "NA2", "G"],
                    [("xnb_3", "VBN"), ("xnb_4", "VBN"), ("xna_4", "VBN"), ("xna_3", "VBN")])
    end = dummy("nfet", 2, 4, "VSS")

    misc = chain("nfet", 4, 2, ["VSS", "NS"], [("xms3", "VBN")])
    misc += chain("nfet", 1, 1, ["VSS", "G"], [("xms1", "NS")])
    misc += chain("nfet", 0.42, 0.5, ["VBN", "VSS", "NS"], [("xpdn", "PD"), ("xpdns", "PD")])
    misc += chain("nfet", 0.42, 0.15, ["VSS", "PDB"], [("xinvn", "PD")])
    return Row("mirror", [end] + mirror + [end] + misc, "VSS", None)


def pmos_row():
    """xpd's two strings, VDD to SP1 or SP2 to VBP, sharing their VDD strip between dummies,
    then the supply switch and the start-up and power-down pfets. xpd keeps the 10 um finger
    of the core's tail units that copy it."""
    strings = chain("plvt", 10, 2, ["VBP", "SP1", "VDD", "SP2", "VBP"],
                    [("xpd_2", "VBP"), ("xpd_1", "VBP"), ("xpd_3", "VBP"), ("xpd_4", "VBP")])
    end = dummy("plvt", 10, 2, "VDD")
    switches = chain("pfet", 4, 0.5, ["VDD", "VDDB"], [("xsw", "PD")])
    switches += chain("pfet", 0.42, 0.5, ["G", "VDD", "VBP"], [("xpdg", "PDB"), ("xpdp", "PDB")])
    # The two 0.15 um gates get islands of their own, because their contact pads would
    # sit closer than the poly spacing on one island.
    switches += chain("pfet", 0.42, 0.15, ["VDD", "PDB"], [("xinvp", "PD")])
    switches += chain("pfet", 0.42, 0.15, ["VDD", "NU"], [("xms4", "PD")])
    switches += chain("pfet", 0.42, 20, ["NU", "NS"], [("xms2", "VBN")])
    return Row("pmos", [end] + strings + [end] + switches, "VDD", "VDD")


# Floorplan


def lane(row_buses, row, net):
    """Centre y of a net's met2 bus in a row."""
    for name, bottom, top, _, _ in row_buses[row]:
        if name == net:
            return (bottom + top) // 2, (bottom, top)
    raise KeyError(f"{net} has no bus in row {row}")


def via_on_head(canvas, head, y):
    """Via1 from a resistor head to the met2 bus at y, on a met1 pad joined to the head."""
    x = (head[0] + head[2]) // 2
    half = core.STRIP_M1 // 2
    bottom = y - core.VIA1 // 2 - 85
    top = y + core.VIA1 // 2 + 85
    canvas.box("m1", x - half, bottom, x + half, top)
    canvas.box("m1", head[0], min(head[1], bottom), head[2], max(head[3], top))
    canvas.box("via1", x - core.VIA1 // 2, y - core.VIA1 // 2, x + core.VIA1 // 2,
               y + core.VIA1 // 2)
    return x


def resistor(canvas, row_buses, buses, well_left):
    """xr1 as two straight segments hanging from the top pair row, on the substrate left of
    the n-well and joined in met1 at the bottom. Each extra segment adds a contact head to the
    model's resistance (about 1 um of body), so the fewest that fit the cell's height are used.
    The upper heads sit on that row's S and VDDB buses, which run left to them."""
    length = RES_LENGTH / RES_SEGMENTS
    pitch = core.RES_W + core.RES_SPACE
    x_inner = well_left - RES_WELL_GAP - core.RES_RPM[1] - core.RES_W
    x_outer = x_inner - pitch
    s_y, s_bus = lane(row_buses, "pair2", "S")
    vddb_y, vddb_bus = lane(row_buses, "pair2", "VDDB")

    # the upper heads' met1 reaches both buses
    top = s_y - 215
    y = top - um(length)
    inner = core.res_high_po(canvas, x_inner, y, length, implants=False)
    outer = core.res_high_po(canvas, x_outer, y, length, implants=False)
    core.res_high_po_implants(canvas, x_outer, y, x_inner + core.RES_W, top)
    canvas.box("m1", outer[0][0], outer[0][1], inner[0][2], inner[0][3])

    x = via_on_head(canvas, inner[1], s_y)
    buses.append(("S", s_bus[0], s_bus[1], x - core.BUS_END, x))
    x = via_on_head(canvas, outer[1], vddb_y)
    buses.append(("VDDB", vddb_bus[0], vddb_bus[1], x - core.BUS_END, x))


def track_plan(nets, x):
    """Met3 tracks right of the rows. Port tracks sit PORT_GAP apart so that their pads do,
    and up to two other tracks fill each gap."""
    others = [net for net in nets if net not in PORTS]
    track = {}
    for index, port in enumerate(PORTS):
        width = core.POWER_TRACK if port in core.POWER else PORT_TRACK
        track[port] = (x, x + width)
        x += width
        if index + 1 < len(PORTS):
            gap_end = x + PORT_GAP
            slot = x + core.TRACK_SPACE + 100
            for _ in range(2):
                if others and slot + core.TRACK + core.TRACK_SPACE + 100 <= gap_end:
                    track[others.pop(0)] = (slot, slot + core.TRACK)
                    slot += core.TRACK + core.TRACK_SPACE
            x = gap_end
    for net in others:
        x += core.TRACK_SPACE
        track[net] = (x, x + core.TRACK)
        x += core.TRACK
    return track


def wire(canvas, buses, track):
    """Each bus runs right on met2 to its net's track; every port track runs down to its pad."""
    for net, b, t, left, right in buses:
        if net not in track:
            canvas.box("m2", left, b, right, t)

    core.join_tracks(canvas, buses, track, PORTS, PORT_Y)

    # on the met1 strip under the bus's first via
    for net, b, t, left, _ in buses:
        if net in NAMED:
            canvas.label(net, left + core.BUS_END, (b + t) // 2)

    for net in PORTS:
        x1, x2 = track[net]
        core.port_pad(canvas, net, x1, x2, PORT_Y, PORT_Y + PAD_HEIGHT)


def build(canvas):
    rows = [mirror_row(), pmos_row()] + pair_rows()
    buses = []
    row_buses, wells, _ = core.stack_rows(canvas, rows, buses)
    resistor(canvas, row_buses, buses, wells[0][0])
    right = max(bus[4] for bus in buses)

    # a track for every net that leaves its row, and for every port
    rows_of = {}
    for row in rows:
        for unit in row.units:
            for net in (unit.drain, unit.gate, unit.source):
                rows_of.setdefault(net, set()).add(row.name)
    nets = [net for net in rows_of if len(rows_of[net]) > 1 or net in PORTS]
    track = track_plan(nets, right + 1500)
    wire(canvas, buses, track)


def main():
    core.write_cell("rld_bias", build)
    return 0


if __name__ == "__main__":
    sys.exit(main())
