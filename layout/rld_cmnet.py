#!/usr/bin/env python3
"""Layout of rld_cmnet, the averaging strings, Rz, Cf and Cs of the common-mode loop, on sky130A."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rld_core as core  # noqa: E402

# Resistor units as in ip/rld_cmnet.sp: w 0.35 um, l 900 um, drawn as 18 segments of 50 um
UNIT_L = 900
SEGMENTS = 18
SEGMENT_L = UNIT_L / SEGMENTS
AVERAGING_UNITS = 5
RZ_UNITS = 11
EDGE_DUMMIES = 2
MIDDLE_DUMMIES = 4

# MIM units as in ip/rld_cmnet.sp: twelve for Cf, two for Cs, 30 x 30 um each
MIM_SIDE = 30
MIM_COLUMNS = 7
CS_SLOTS = ((3, 0), (4, 0))   # (column, row); every other slot is Cf

PITCH = core.RES_W + core.RES_SPACE
VIA_OFFSET = 1800      # via stack on a head, from the body's end
PAD = 1000
PAD_BOTTOM = -7000
TAP_TOP = -3400
CHANNEL = 5000         # from the bodies' top to the bottom of the MIM plates
PLATE_MARGIN = 1000    # met3 plate past capm on the outer edges
PLATE_INNER = 300      # met3 plate past capm where it faces the other plate
TRACK = 800


def segment_x(index):
    return index * PITCH




def via3(canvas, x, y):
    canvas.box("m3", x - 200, y - 200, x + 200, y + 200)
    canvas.box("via3", x - 100, y - 100, x + 100, y + 100)
    canvas.box("m4", x - 300, y - 300, x + 300, y + 300)




def head_via(body_top, index, side):
    """Where a stack lands on a segment's head."""
    x = segment_x(index) + core.RES_W // 2
    y = -VIA_OFFSET if side == 0 else body_top + VIA_OFFSET
    return x, y




def build(canvas):
    body_top = core.um(SEGMENT_L)

    # Segment order along the row, left to right:
    #   dummies, A1 B1 A2 B2 A3 B3 A4 B4 A5 B5, dummies, Rz, dummies
    # The two averaging strings are interleaved unit by unit, so a gradient along the row
    # moves both alike, and the edge dummies give A1 and B5 the same neighbours as the rest.
    order = ["dummy"] * EDGE_DUMMIES
    for k in range(AVERAGING_UNITS):
        order += [f"A{k + 1}"] * SEGMENTS + [f"B{k + 1}"] * SEGMENTS
    order += ["dummy"] * MIDDLE_DUMMIES
    rz_first = len(order)
    order += ["Rz"] * (RZ_UNITS * SEGMENTS)
    order += ["dummy"] * EDGE_DUMMIES

    heads = [core.res_high_po(canvas, segment_x(i), 0, SEGMENT_L, implants=False)
             for i in range(len(order))]
    row_right = segment_x(len(order) - 1) + core.RES_W
    core.res_high_po_implants(canvas, 0, 0, row_right, body_top)

    # Each A unit starts and ends at the bottom and each B unit at the top, so the A links run
    # along the bottom and the B links along the top on met2, each over the other string's unit.
    ends = {}
    for k in range(AVERAGING_UNITS):
        for string, bridge in (("A", 1), ("B", 0)):
            first = order.index(f"{string}{k + 1}")
            ends[f"{string}{k + 1}"] = core.res_chain(canvas, heads, first, SEGMENTS, bridge)
    rz_start, rz_end = core.res_chain(canvas, heads, rz_first, RZ_UNITS * SEGMENTS, 0)

    for string in ("A", "B"):
        for k in range(1, AVERAGING_UNITS):
            (index_a, side_a) = ends[f"{string}{k}"][1]
            (index_b, side_b) = ends[f"{string}{k + 1}"][0]
            xa, y = head_via(body_top, index_a, side_a)
            xb, _ = head_via(body_top, index_b, side_b)
            core.via_stack(canvas, xa, y, "m2")
            core.via_stack(canvas, xb, y, "m2")
            canvas.box("m2", xa, y - 200, xb, y + 200)

    # dummies: met1 over the body joins both heads, and each drops to the VSS tap
    tap_bottom = TAP_TOP - core.TAP_HEIGHT
    for index, name in enumerate(order):
        if name != "dummy":
            continue
        low, high = heads[index]
        canvas.box("m1", low[0], TAP_TOP - 100, low[2], high[3])

    # substrate tap under the row
    tap_left, tap_right = -1000, row_right + 1000
    canvas.box("psdm", tap_left - core.IMPLANT_ENCLOSURE, tap_bottom - core.IMPLANT_ENCLOSURE,
               tap_right + core.IMPLANT_ENCLOSURE, TAP_TOP + core.IMPLANT_ENCLOSURE)
    core.draw_tap(canvas, tap_left, tap_bottom, tap_right, TAP_TOP)

    # SUM drops over the middle dummies, between the last averaging unit and Rz
    middle = order.index("dummy", EDGE_DUMMIES)
    sum_x = (segment_x(middle) + segment_x(middle + 1)) // 2 + core.RES_W // 2
    for unit in ("A5", "B5"):
        index, side = ends[unit][1]
        x, y = head_via(body_top, index, side)
        core.via_stack(canvas, x, y, "m2")
        core.via_stack(canvas, sum_x, y, bottom="m2")
        canvas.box("m2", x, y - 200, sum_x, y + 200)

    # MIM array over the channel above the row
    side = core.um(MIM_SIDE)
    pitch = side + core.CAPM_GAP
    capm_bottom = body_top + CHANNEL + PLATE_MARGIN
    slots = [(column, row) for row in range(2) for column in range(MIM_COLUMNS)]

    def capm_box(column, row):
        x = column * pitch
        y = capm_bottom + row * pitch
        return x, y, x + side, y + side

    for column, row in slots:
        core.cap_mim_m3_1(canvas, *capm_box(column, row)[:2], MIM_SIDE, MIM_SIDE)

    # Cs's plate (RLD) sits in a notch of Cf's plate (ZERO), so each reaches its end of Rz
    # straight down.
    cs_left = capm_box(*CS_SLOTS[0])
    cs_right = capm_box(*CS_SLOTS[-1])
    cs_plate = (cs_left[0] - PLATE_INNER, cs_left[1] - PLATE_MARGIN,
                cs_right[2] + PLATE_INNER, cs_right[3] + PLATE_INNER)
    canvas.box("m3", *cs_plate)
    array_left = -PLATE_MARGIN
    array_right = capm_box(MIM_COLUMNS - 1, 1)[2] + PLATE_MARGIN
    array_top = capm_box(0, 1)[3] + PLATE_MARGIN
    upper_bottom = capm_box(0, 1)[1] - 600
    zero_bottom = capm_bottom - PLATE_MARGIN
    notch_left = cs_left[0] - core.CAPM_GAP + PLATE_INNER
    notch_right = cs_right[2] + core.CAPM_GAP - PLATE_INNER
    canvas.box("m3", array_left, upper_bottom, array_right, array_top)
    canvas.box("m3", array_left, zero_bottom, notch_left, upper_bottom)
    canvas.box("m3", notch_right, zero_bottom, array_right, upper_bottom)

    # top plates: a met4 spine down each column of Cf and of Cs
    spine = core.MIM_SPINE
    inset = core.CAPM_TOP_INSET
    for column in range(MIM_COLUMNS):
        middle_x = column * pitch + side // 2
        rows = [row for row in range(2) if (column, row) not in CS_SLOTS]
        for group in (rows, [row for row in range(2) if (column, row) in CS_SLOTS]):
            if group:
                y1 = capm_box(column, min(group))[1] + inset
                y2 = capm_box(column, max(group))[3] - inset
                canvas.box("m4", middle_x - spine // 2, y1, middle_x + spine // 2, y2)

    # CF: a met4 strap along the upper row to a met3 track right of the array
    strap_y = capm_box(0, 1)[1] + side // 2
    cf_x = array_right + 500 + TRACK // 2
    canvas.box("m4", side // 2, strap_y - spine // 2, cf_x + 300, strap_y + spine // 2)
    via3(canvas, cf_x, strap_y)
    canvas.box("m3", cf_x - TRACK // 2, PAD_BOTTOM, cf_x + TRACK // 2, strap_y + 300)

    # SUM: Cs's spines joined on met4, down into the channel and over to SUM's drop
    cs_y = cs_left[1] + side // 2
    cs_spine_x = cs_left[0] + side // 2
    canvas.box("m4", cs_spine_x - spine // 2, cs_y - spine // 2,
               cs_right[0] + side // 2 + spine // 2, cs_y + spine // 2)
    landing_y = body_top + CHANNEL - 1200
    canvas.box("m4", cs_spine_x - spine // 2, landing_y - spine // 2,
               cs_spine_x + spine // 2, cs_y)
    canvas.box("m4", sum_x - 300, landing_y - spine // 2, cs_spine_x + spine // 2,
               landing_y + spine // 2)
    via3(canvas, sum_x, landing_y)
    canvas.box("m3", sum_x - 250, PAD_BOTTOM, sum_x + 250, landing_y + 200)

    # RLD: Rz's end rises into Cs's plate and jogs right to its drop
    x, y = head_via(body_top, *rz_start)
    core.via_stack(canvas, x, y)
    canvas.box("m3", x - 250, y - 200, x + 250, zero_bottom + 500)
    rld_x = x + 3200
    canvas.box("m3", x - 250, y - 250, rld_x + 250, y + 250)
    canvas.box("m3", rld_x - 250, PAD_BOTTOM, rld_x + 250, y + 250)

    # ZERO: Rz's other end rises into Cf's plate
    x, y = head_via(body_top, *rz_end)
    core.via_stack(canvas, x, y)
    canvas.box("m3", x - 250, y - 200, x + 250, zero_bottom + 500)

    # ELA and ERA drop from the first unit of each string
    ela_x, y = head_via(body_top, *ends["A1"][0])
    core.via_stack(canvas, ela_x, y)
    canvas.box("m3", ela_x - 250, PAD_BOTTOM, ela_x + 250, y + 200)
    era_x, y = head_via(body_top, *ends["B1"][0])
    core.via_stack(canvas, era_x, y)
    canvas.box("m3", era_x - 250, PAD_BOTTOM, era_x + 250, y + 200)

    # port pads along the bottom edge
    vss_x = row_right - 2000
    canvas.box("m1", vss_x - 1000, PAD_BOTTOM, vss_x + 1000, TAP_TOP)
    for net, x, width in (("ELA", ela_x, PAD), ("ERA", era_x, PAD), ("SUM", sum_x, PAD),
                          ("RLD", rld_x, PAD), ("VSS", vss_x, 2000), ("CF", cf_x, PAD)):
        core.port_pad(canvas, net, x - width // 2, x + width // 2, PAD_BOTTOM, PAD_BOTTOM + PAD)


def main():
    core.write_cell("rld_cmnet", build)
    return 0


if __name__ == "__main__":
    sys.exit(main())
