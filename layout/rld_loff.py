#!/usr/bin/env python3
"""Layout of rld_loff, the lead-off window comparator, on sky130A."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rld_core as core  # noqa: E402

PORTS = ["VDD", "VSS", "SUM", "VMID", "VBN", "PD", "LOFF"]

TRACK = 600
TRACK_PITCH = 1000
POWER_TRACK = 2000
PAD = 1000
PAD_GAP = 3000          # the top level reaches each pad from below on met3
PAD_TOP = -1000
LINE_GAP = 500          # between two buses on one line


def mos(kind, width, length, fingers, drain, gate, source):
    return core.Unit("device", kind, core.um(width), core.um(length), fingers, drain, gate, source)


def dummy(unit, net):
    return core.Unit("dummy", unit.kind, unit.width, unit.length, unit.fingers, net, net, net)


def small(kind, drain, gate, source, width=0.42, length=0.5):
    return mos(kind, width, length, 1, drain, gate, source)


# Placement

def input_row():
    """Both input pairs, 8/1 um units of two 4/1 fingers sharing their tail strips.

    Upper comparator, left half: dummy, ref, ref, SUM, hys, ref, ref, dummy. The weak unit and
    its switched hysteresis unit sit in the middle with two reference units on each side, so
    the four VMID units and the SUM pair share one centroid. The lower comparator on the right
    half is its mirror image about the cell's axis, with the roles of SUM and VMID exchanged.
    """
    def unit(drain, gate, tail):
        return mos("nfet", 4, 1, 2, drain, gate, tail)

    upper_ref = unit("DU", "VMID", "TU")
    upper = [dummy(upper_ref, "TU"), upper_ref, unit("DU", "VMID", "TU"),
             unit("OU", "SUM", "TU"), unit("XU", "SUM", "TU"),
             unit("DU", "VMID", "TU"), unit("DU", "VMID", "TU"), dummy(upper_ref, "TU")]
    lower_ref = unit("DL", "SUM", "TL")
    lower = [dummy(lower_ref, "TL"), lower_ref, unit("DL", "SUM", "TL"),
             unit("XL", "VMID", "TL"), unit("OL", "VMID", "TL"),
             unit("DL", "SUM", "TL"), unit("DL", "SUM", "TL"), dummy(lower_ref, "TL")]
    return core.Row("input", upper + lower, "VSS", None)


def bias_row():
    """Tails and output pull-downs off NB, 2/8 um, mirror images about the axis, with the
    power-down control and the NOR's NMOS between them."""
    def long(drain, source):
        return mos("nfet", 2, 8, 1, drain, "NB", source)

    # Drain and source are written the other way round where that lets neighbours share a strip.
    units = [small("nfet", "XU", "UP", "OU"), small("nfet", "UP", "PD", "VSS"),
             long("VSS", "UP"), long("TU", "VSS"),
             small("nfet", "VSS", "PD", "PDB"), small("nfet", "NB", "PD", "VSS"),
             small("nfet", "VBN", "PDB", "NB"),
             small("nfet", "VSS", "UP", "INSIDE"), small("nfet", "INSIDE", "LO", "VSS"),
             small("nfet", "LOFF", "INSIDE", "VSS", width=0.5),
             long("VSS", "TL"), long("LO", "VSS"),
             small("nfet", "LO", "PD", "VSS"), small("nfet", "OL", "LO", "XL")]
    return core.Row("bias", units, "VSS", None)


def load_row():
    """PMOS loads, 2/8 um LVT: dummy, diode, mirror on the left for the upper comparator and
    the mirror image on the right for the lower, each pair sharing its VDD strip."""
    upper_diode = mos("plvt", 2, 8, 1, "VDD", "DU", "DU")
    lower_diode = mos("plvt", 2, 8, 1, "DL", "DL", "VDD")
    units = [dummy(upper_diode, "DU"), upper_diode, mos("plvt", 2, 8, 1, "OU", "DU", "VDD"),
             mos("plvt", 2, 8, 1, "VDD", "DL", "OL"), lower_diode, dummy(lower_diode, "DL")]
    return core.Row("load", units, "VDD", "VDD")


def logic_row():
    """Standard-threshold PMOS: power-down holds in pairs on one VDD strip, output stages,
    NOR, inverter and PDB."""
    def pmos(drain, gate, source, width=0.42, length=0.5):
        return small("pfet", drain, gate, source, width, length)

    units = [pmos("VDD", "PDB", "TU"), pmos("DU", "PDB", "VDD"),
             pmos("VDD", "PDB", "OU"), pmos("XU", "PDB", "VDD"),
             pmos("VDD", "OU", "UP", 1, 1), pmos("LO", "OL", "VDD", 1, 1),
             pmos("LOFF", "INSIDE", "VDD", 1),
             pmos("VDD", "PD", "PDB", 0.84), pmos("NOR", "UP", "VDD", 0.84),
             pmos("INSIDE", "LO", "NOR", 0.84),
             pmos("VDD", "PDB", "TL"), pmos("DL", "PDB", "VDD"),
             pmos("VDD", "PDB", "OL"), pmos("XL", "PDB", "VDD")]
    return core.Row("logic", units, "VDD", "VDD")


# Wiring

def track_slots(buses, ports):
    """x of each net's met3 track over the rows, ports first and spread over the width."""
    left = min(bus[3] for bus in buses)
    right = max(bus[4] for bus in buses)
    nets = []
    for net, *_ in buses:
        if net not in nets:
            nets.append(net)

    def preferred(net):
        spans = [(bus[3] + bus[4]) / 2 for bus in buses if bus[0] == net]
        return sum(spans) / len(spans)

    def width(net):
        return POWER_TRACK if net in core.POWER else TRACK

    # port tracks, in the order of their buses, at least PAD_GAP apart
    placed = {}
    order = sorted(ports, key=preferred)
    widths = [max(width(net), PAD) for net in order]
    needed = sum(widths) + PAD_GAP * (len(order) - 1)
    spare = max(0, (right - left) - needed) // (len(order) - 1)
    x = left + ((right - left) - needed - spare * (len(order) - 1)) // 2
    for net, size in zip(order, widths):
        placed[net] = (core.snap(x), core.snap(x + width(net)))
        x += size + PAD_GAP + spare

    # other nets on the nearest free slot
    for net in sorted(nets, key=preferred):
        if net in placed:
            continue
        if sum(bus[0] == net for bus in buses) < 2:
            continue
        best = None
        x = left
        while x + TRACK <= right:
            free = all(x + TRACK + TRACK_PITCH - TRACK <= a or b + TRACK_PITCH - TRACK <= x
                       for a, b in placed.values())
            if free and (best is None or abs(x - preferred(net)) < abs(best - preferred(net))):
                best = x
            x += core.GRID * 20
        if best is None:
            raise RuntimeError(f"no track left for {net}")
        placed[net] = (best, best + TRACK)
    return placed



def pack(rows, ports):
    """Tracks, and each row's bus lines: buses that do not overlap, once stretched to their
    net's track, share a line."""
    scratch = core.Canvas("scratch")
    found = []
    for row in rows:
        buses = []
        core.draw_row(scratch, row, 0, buses)
        found.append(buses)
    tracks = track_slots([bus for buses in found for bus in buses], ports)

    lines = {}
    for row, buses in zip(rows, found):
        gates, strips = core.bus_nets(row)
        keys = [("gate", net) for net in gates] + [("sd", net) for net in strips]
        lines[row.name] = {}
        for kind in ("gate", "sd"):
            spans = []
            for key, bus in zip(keys, buses):
                if key[0] != kind:
                    continue
                left, right = bus[3], bus[4]
                if key[1] in tracks:
                    left, right = min(left, tracks[key[1]][0]), max(right, tracks[key[1]][1])
                spans.append((left, right, key))
            ends = []
            for left, right, key in sorted(spans):
                for index, end in enumerate(ends):
                    if end + LINE_GAP <= left:
                        break
                else:
                    index = len(ends)
                    ends.append(None)
                ends[index] = right
                lines[row.name][key] = index
    return tracks, lines


def wire(canvas, buses, ports, tracks):
    """Each net's buses joined by its met3 track; each port's track runs down to its pad."""
    pad_bottom = PAD_TOP - PAD
    for _, b, t, left, right in buses:
        canvas.box("m2", left, b, right, t)
    core.join_tracks(canvas, buses, tracks, ports, pad_bottom)

    # pads, met1 to met3, labelled on met1
    for net in ports:
        x1, x2 = tracks[net]
        if x2 - x1 < PAD:
            middle = (x1 + x2) // 2
            x1, x2 = middle - PAD // 2, middle + PAD // 2
        core.port_pad(canvas, net, x1, x2, pad_bottom, PAD_TOP)


def draw(name, rows, ports):
    tracks, lines = pack(rows, ports)

    def build(canvas):
        buses = []
        core.stack_rows(canvas, rows, buses, lines)
        wire(canvas, buses, ports, tracks)

    core.write_cell(name, build)
    for net in ports:
        x1, x2 = tracks[net]
        print(f"  pad {net}: ({(x1 + x2) / 2000:.3f}, {(2 * PAD_TOP - PAD) / 2000:.3f}) um")
    return 0


def main():
    return draw("rld_loff", [input_row(), bias_row(), load_row(), logic_row()], PORTS)


if __name__ == "__main__":
    sys.exit(main())
