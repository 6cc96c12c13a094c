#!/usr/bin/env python3
"""Layout of rld_driver: the six drawn cells of the right-leg driver and the straps between them."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rld_core as core  # noqa: E402

# Instances of ip/rld_driver.sp, each cell's ports on the driver's nets
INSTANCES = {
    "xbias": ("rld_bias", {"VDD": "VDD", "VSS": "VSS", "VBP": "VBP", "VBN": "VBN", "PD": "PD"}),
    "xvref": ("rld_vref", {"VDD": "VDD", "VSS": "VSS", "VMID": "VMID", "PD": "PD"}),
    "xcore": ("rld_core", {"VDD": "VDD", "VSS": "VSS", "INP": "VMID", "INN": "SUM", "OUT": "RLD",
                           "VBP": "VBP", "VBN": "VBN", "PD": "PD"}),
    "xcmnet": ("rld_cmnet", {"ELA": "ELA", "ERA": "ERA", "SUM": "SUM", "CF": "CF", "RLD": "RLD",
                             "VSS": "VSS"}),
    "xfreeze": ("rld_freeze", {"VDD": "VDD", "VSS": "VSS", "SUM": "SUM", "CF": "CF",
                               "VMID": "VMID", "VBN": "VBN", "PD": "PD"}),
    "xloff": ("rld_loff", {"VDD": "VDD", "VSS": "VSS", "SUM": "SUM", "VMID": "VMID", "VBN": "VBN",
                           "PD": "PD", "LOFF": "LOFF"}),
}
PORTS = ["VDD", "VSS", "ELA", "ERA", "RLD", "VMID", "PD", "LOFF"]

# Floorplan, left to right: every cell has its pads on its bottom edge, so the upper row
# faces down into one channel and the lower row is mirrored to face up into it. The
# averaging network sits under the core, beside SUM and RLD.
UPPER = ["xcore", "xvref", "xfreeze"]
LOWER = ["xcmnet", "xbias", "xloff"]

# Preferred track order, top to bottom: the logic nets first, then the supplies between them
# and the high-impedance nets SUM, VMID and CF, which Cf and the averaging network leave
# open to coupling.
TRACKS = ["LOFF", "PD", "VDD", "VBP", "VBN", "VSS", "VMID", "SUM", "CF", "RLD", "ELA", "ERA"]

CELL_GAP = 3000       # between neighbouring cells of a row
EDGE_GAP = 1500       # from a row's pads to the nearest track
TRACK = 800
POWER_TRACK = 2000
TRACK_SPACE = 600
DROP_SPACE = 400      # met3 drops of two rows at the same x, as the core's pads are spaced
PORT_PAD = 2000       # length of a port pad at the driver's left edge
PAD_REACH = 1000      # a drop's overlap with its pad


def read_cells(canvas, folder):
    """Read every cell's GDS into the driver's layout; return each cell and its pads."""
    m1_label = canvas.layout.layer(*core.LAYERS["m1_label"])
    m3 = canvas.layout.layer(*core.LAYERS["m3"])
    ports = {}
    for name, pins in INSTANCES.values():
        ports[name] = set(pins)
    cells = {}
    for name in sorted(ports):
        path = os.path.join(folder, f"{name}.gds")
        if not os.path.exists(path):
            raise SystemExit(f"missing layout: {path} (make gds draws the cells first)")
        canvas.layout.read(path)
        cell = canvas.layout.cell(name)
        if cell is None:
            raise SystemExit(f"{path} has no cell {name}")
        metal = db.Region(cell.begin_shapes_rec(m3))
        pads = {}
        for shape in cell.shapes(m1_label).each():
            text = shape.text
            if text.string not in ports[name]:
                continue
            point = db.Point(text.x, text.y)
            # the lowest met3 under the label is the pad; a track may rise from it
            hits = sorted((piece.bbox() for piece in metal.each() if piece.bbox().contains(point)),
                          key=lambda box: box.bottom)
            if not hits or text.string in pads:
                raise SystemExit(f"{name}: port {text.string} has no met3 pad or two labels")
            pad = hits[0]
            pads[text.string] = db.Box(pad.left, pad.bottom, pad.right,
                                       min(pad.top, pad.bottom + PAD_REACH))
        cells[name] = (cell, pads)
    for instance, (name, pins) in INSTANCES.items():
        missing = set(pins) - set(cells[name][1])
        if missing:
            raise SystemExit(f"{name}: no pad for {sorted(missing)}")
    return cells


def place(canvas, cells, channel):
    """Both rows, left-aligned on x = 0, the lower row's pads on y = 0 and the upper row's on
    y = channel; return each instance's pads on the driver's nets."""
    pads = []
    for row, upper in ((UPPER, True), (LOWER, False)):
        x = 0
        for instance in row:
            name, pins = INSTANCES[instance]
            cell, cell_pads = cells[name]
            box = cell.bbox()
            if upper:
                trans = db.Trans(db.Vector(x - box.left, channel - box.bottom))
            else:
                # mirrored about the x axis, so that its pads face up
                trans = db.Trans(db.Trans.M0, db.Vector(x - box.left, box.bottom))
            canvas.cell.insert(db.CellInstArray(cell.cell_index(), trans))
            for pin, net in pins.items():
                pads.append((net, upper, cell_pads[pin].transformed(trans)))
            x += box.width() + CELL_GAP
    return pads


def track_order(pads, nets):
    """Tracks top to bottom, so that no upper drop meets a lower drop of another net. Where the
    drops leave a choice, the nets follow TRACKS."""
    below = {net: set() for net in nets}
    uppers = [(net, box) for net, upper, box in pads if upper]
    lowers = [(net, box) for net, upper, box in pads if not upper]
    for up_net, up_box in uppers:
        for low_net, low_box in lowers:
            if up_net == low_net:
                continue
            if up_box.left < low_box.right + DROP_SPACE and low_box.left < up_box.right + DROP_SPACE:
                below[up_net].add(low_net)
    order = []
    left = list(nets)
    while left:
        free = [net for net in left if not any(net in below[other] for other in left)]
        if not free:
            raise SystemExit(f"drops cross in the channel for nets {left}: move a cell")
        chosen = min(free, key=TRACKS.index)
        order.append(chosen)
        left.remove(chosen)
    return order


def build(canvas, folder):
    cells = read_cells(canvas, folder)

    nets = []
    for _, pins in INSTANCES.values():
        for net in pins.values():
            if net not in nets:
                nets.append(net)
    channel = sum((POWER_TRACK if net in core.POWER else TRACK) + TRACK_SPACE for net in nets)
    channel += 2 * EDGE_GAP - TRACK_SPACE
    pads = place(canvas, cells, channel)

    # tracks, one for each net, top to bottom
    order = track_order(pads, nets)
    left = -EDGE_GAP - PORT_PAD
    tracks = {}
    y = channel - EDGE_GAP
    for net in order:
        width = POWER_TRACK if net in core.POWER else TRACK
        tracks[net] = (y - width, y)
        y -= width + TRACK_SPACE

    for net in order:
        bottom, top = tracks[net]
        on_net = [(box, upper) for name, upper, box in pads if name == net]
        x1 = min(box.left for box, _ in on_net) - core.BUS_END
        x2 = max(box.right for box, _ in on_net) + core.BUS_END
        if net in PORTS:
            x1 = left
        canvas.box("m2", x1, bottom, x2, top)

        # a met3 drop from each pad to the track, with via2 where they cross
        for box, upper in on_net:
            y1, y2 = (bottom, box.top) if upper else (box.bottom, top)
            canvas.box("m3", box.left, y1, box.right, y2)
            canvas.cuts("via2", box.left + 65, bottom + 85, box.right - 65, top - 85,
                        core.VIA2, 2 * core.VIA2)

        # port pad at the driver's left edge
        if net in PORTS:
            pad_right = left + PORT_PAD
            canvas.box("m1", left, bottom, pad_right, top)
            canvas.cuts("via1", left + 85, bottom + 85, pad_right - 85, top - 85,
                        core.VIA1, 2 * core.VIA1 + 20)
            canvas.cuts("via2", left + 65, bottom + 85, pad_right - 65, top - 85,
                        core.VIA2, 2 * core.VIA2)
            canvas.box("m3", left, bottom, pad_right, top)
            canvas.label(net, (left + pad_right) // 2, (bottom + top) // 2)


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    folder = os.path.join(root, "build", "gds")
    canvas = core.Canvas("rld_driver")
    build(canvas, folder)
    output = os.path.join(folder, "rld_driver.gds")
    canvas.layout.write(output)
    box = canvas.cell.bbox()
    area = box.width() * box.height() / 1e12
    print(f"{output}: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um, {area:.4f} mm2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
