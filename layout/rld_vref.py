#!/usr/bin/env python3
"""Layout of rld_vref, the mid-rail divider with its power-down switch and RC filter, on sky130A."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rld_core as core  # noqa: E402

# Resistor units as in ip/rld_vref.sp: w 0.35 um, l 900 um, drawn as 18 segments of 50 um
SEGMENTS = 18
SEGMENT_L = 50
HALF = SEGMENTS // 2

# Four 30 x 30 um MIM units from VMID to VSS, two by two
MIM_SIDE = 30
MIM_GRID = 2

PITCH = core.RES_W + core.RES_SPACE
BODY_BOTTOM = 5000
VIA_OFFSET = 1800
PAD = 1000
PAD_BOTTOM = -4500
TAP_TOP = -900
TRACK = 800
PORT_TRACK = 2000
TRACK_SPACE = 400
PAD_SPACE = 3000
ROW_BOTTOM = 3000
PLATE_SPACE = 500

# met2 lines under the resistor row, one a net
CHANNEL = {"VDD": 2200, "BOT": 1400, "DIV": 600, "VMID": -200}








def transistor_rows(canvas):
    """Switch and inverter, NMOS row under the PMOS row, centred on x = 0."""
    switch = [core.Unit("xswitch", "nfet", core.um(5), core.um(0.5), 2, "BOT", "PDB", "VSS")
              for _ in range(2)]
    inverter_n = core.Unit("xinvn", "nfet", core.um(0.42), core.um(0.15), 1, "PDB", "PD", "VSS")
    inverter_p = core.Unit("xinvp", "pfet", core.um(0.42), core.um(0.15), 1, "PDB", "PD", "VDD")
    buses = []
    top, _ = core.draw_row(canvas, core.Row("nmos", switch + [inverter_n], "VSS", None),
                           ROW_BOTTOM, buses)
    _, well = core.draw_row(canvas, core.Row("pmos", [inverter_p], "VDD", "VDD"),
                            top + core.ROW_GAP + 1500, buses)
    canvas.box("nwell", *well)
    return buses


def build(canvas):
    buses = transistor_rows(canvas)
    rows_left = min(bus[3] for bus in buses)
    rows_right = max(bus[4] for bus in buses)

    # met3 tracks: internal nets left of the rows, ports right of them, spaced for their pads
    track = {}
    x = rows_left - 1000
    for net in ("BOT", "PDB"):
        track[net] = (x - TRACK, x)
        x -= TRACK + TRACK_SPACE
    internal_left = x + TRACK_SPACE
    x = rows_right + 1000
    for net, width in (("VSS", PORT_TRACK), ("VDD", PORT_TRACK), ("PD", PAD)):
        track[net] = (x, x + width)
        x += width + PAD_SPACE

    # The MIM plate starts where the row's RPM ends, and the VSS track rises into it
    body_top = BODY_BOTTOM + core.um(SEGMENT_L)
    plate_bottom = body_top + core.RES_RPM[0]

    for net, (x1, x2) in track.items():
        spans = [bus[1:] for bus in buses if bus[0] == net]
        top = max(span[1] for span in spans) + core.TRACK_END
        if net == "VSS":
            top = plate_bottom + core.CAPM_M3_MARGIN // 2
        bottom = PAD_BOTTOM if net in ("VSS", "VDD", "PD") else CHANNEL["BOT"] - 300
        canvas.box("m3", x1, bottom, x2, top)
        for b, t, left, right in spans:
            canvas.box("m2", min(left, x1), b, max(right, x2), t)
            canvas.cuts("via2", x1 + 65, b + 85, x2 - 65, t - 85, core.VIA2, 2 * core.VIA2)

    # Resistor row, left to right:
    #   dummies, filter (F1 F2), dummies, T1 B1 B2 T2, dummies
    # The divider's two units are split in halves placed T B B T, so top and bottom share
    # one centroid, and the filter keeps the divider off the row's far end.
    order = ["dummy"] * 2 + ["F"] * (2 * SEGMENTS) + ["dummy"] * 2
    order += ["T1"] * HALF + ["B"] * SEGMENTS + ["T2"] * HALF + ["dummy"] * 2
    row_width = (len(order) - 1) * PITCH + core.RES_W
    row_left = internal_left - 1500 - row_width

    def seg_x(index):
        return row_left + index * PITCH

    heads = [core.res_high_po(canvas, seg_x(i), BODY_BOTTOM, SEGMENT_L, implants=False)
             for i in range(len(order))]
    core.res_high_po_implants(canvas, row_left, BODY_BOTTOM, row_left + row_width, body_top)

    filter_ends = core.res_chain(canvas, heads, order.index("F"), 2 * SEGMENTS, 1)
    t1 = core.res_chain(canvas, heads, order.index("T1"), HALF, 1)
    bottom = core.res_chain(canvas, heads, order.index("B"), SEGMENTS, 1)
    t2 = core.res_chain(canvas, heads, order.index("T2"), HALF, 0)

    def head_point(index, side):
        x = seg_x(index) + core.RES_W // 2
        y = BODY_BOTTOM - VIA_OFFSET if side == 0 else body_top + VIA_OFFSET
        return x, y

    # T1 to T2 over the bottom unit
    xa, y = head_point(*t1[1])
    xb, _ = head_point(*t2[0])
    core.via_stack(canvas, xa, y, "m2")
    core.via_stack(canvas, xb, y, "m2")
    canvas.box("m2", xa, y - 200, xb, y + 200)

    # terminals drop on met1 to their line under the row
    terminals = {"VMID": [filter_ends[0]], "DIV": [filter_ends[1], bottom[0], t2[1]],
                 "BOT": [bottom[1]], "VDD": [t1[0]]}
    reach = {}
    for net, ends in terminals.items():
        y = CHANNEL[net]
        for index, side in ends:
            head = heads[index][side]
            x = (head[0] + head[2]) // 2
            canvas.box("m1", head[0], y, head[2], head[1] + 100)
            core.via_stack(canvas, x, y, "m2")
            left, right = reach.get(net, (x, x))
            reach[net] = (min(left, x), max(right, x))

    # dummies: met1 over the body joins both heads, and each drops to the VSS tap
    for index, name in enumerate(order):
        if name == "dummy":
            low, high = heads[index]
            canvas.box("m1", low[0], TAP_TOP - 100, low[2], high[3])

    # MIM units above the row, two by two on one VSS plate, with the VMID track beside it
    side = core.um(MIM_SIDE)
    pitch = side + core.CAPM_GAP
    block = MIM_GRID * pitch - core.CAPM_GAP
    vmid_x2 = row_left - 1000
    vmid_x1 = vmid_x2 - PAD
    mim_left = vmid_x2 + PLATE_SPACE + core.CAPM_M3_MARGIN
    mim_bottom = plate_bottom + core.CAPM_M3_MARGIN
    for column in range(MIM_GRID):
        for row in range(MIM_GRID):
            core.cap_mim_m3_1(canvas, mim_left + column * pitch, mim_bottom + row * pitch,
                              MIM_SIDE, MIM_SIDE)
    plate = (mim_left - core.CAPM_M3_MARGIN, plate_bottom,
             mim_left + block + core.CAPM_M3_MARGIN, mim_bottom + block + core.CAPM_M3_MARGIN)
    canvas.box("m3", *plate)
    if plate[2] < track["VSS"][1]:
        raise SystemExit("the MIM plate does not reach the VSS track")

    # VMID: a met4 spine down each column, a strap to the VMID track, and the track down
    spine = core.MIM_SPINE
    strap_y = mim_bottom + side // 2
    for column in range(MIM_GRID):
        middle = mim_left + column * pitch + side // 2
        canvas.box("m4", middle - spine // 2, mim_bottom + core.CAPM_TOP_INSET,
                   middle + spine // 2, mim_bottom + block - core.CAPM_TOP_INSET)
    last = mim_left + (MIM_GRID - 1) * pitch + side // 2
    canvas.box("m4", vmid_x1, strap_y - spine // 2, last + spine // 2, strap_y + spine // 2)
    canvas.cuts("via3", vmid_x1 + 90, strap_y - spine // 2 + 90, vmid_x2 - 90,
                strap_y + spine // 2 - 90, core.VIA3, 2 * core.VIA3)
    canvas.box("m3", vmid_x1, PAD_BOTTOM, vmid_x2, strap_y + spine // 2)
    track["VMID"] = (vmid_x1, vmid_x2)

    # lines under the row, out to their tracks
    for net, y in CHANNEL.items():
        left, right = reach[net]
        if net in track:
            x1, x2 = track[net]
            left, right = min(left, x1), max(right, x2)
            canvas.cuts("via2", x1 + 65, y - 200 + 85, x2 - 65, y + 200 - 85,
                        core.VIA2, 2 * core.VIA2)
        canvas.box("m2", left, y - 200, right, y + 200)

    # substrate tap under the row, joined to the VSS track
    vss_x1, vss_x2 = track["VSS"]
    tap_bottom = TAP_TOP - core.TAP_HEIGHT
    canvas.box("psdm", row_left - core.IMPLANT_ENCLOSURE, tap_bottom - core.IMPLANT_ENCLOSURE,
               vss_x2 + core.IMPLANT_ENCLOSURE, TAP_TOP + core.IMPLANT_ENCLOSURE)
    core.draw_tap(canvas, row_left, tap_bottom, vss_x2, TAP_TOP)
    canvas.cuts("via2", vss_x1 + 65, tap_bottom + 85, vss_x2 - 65, TAP_TOP - 85,
                core.VIA2, 2 * core.VIA2)

    # port pads along the bottom edge
    for net in ("VMID", "VSS", "VDD", "PD"):
        x1, x2 = track[net]
        middle, half = (x1 + x2) // 2, (x2 - x1) // 2
        core.port_pad(canvas, net, middle - half, middle + half, PAD_BOTTOM, PAD_BOTTOM + PAD)


def main():
    core.write_cell("rld_vref", build)
    return 0


if __name__ == "__main__":
    sys.exit(main())
