#!/usr/bin/env python3
"""Datasheet curves from the records of a sign-off run of rld_driver, the characterisation runs
and the drawn core and driver."""

import argparse
import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

from loop_gain import measure_loop  # noqa: E402
from mains import BODY, PASSIVE, RLD, SUPPLY, TIME, measure_record  # noqa: E402
from rejection import measure_rejection  # noqa: E402
from startup import measure_startup  # noqa: E402
from step import find_edges, measure_edge  # noqa: E402
from wrdata import MeasureError, read_table  # noqa: E402

LOOP_CORNERS = ["tt_1v80_27c", "ss_1v60_m20c", "ff_1v95_85c"]
STEP_CORNERS = ["tt_1v80_27c", "ss_1v60_m20c"]
STARTUP_CORNERS = ["tt_1v80_27c", "ss_1v60_m20c"]
REJECTION_CORNERS = ["tt_1v80_27c", "ss_1v60_m20c", "ss_1v60_85c", "ff_1v95_m20c", "ff_1v95_85c"]
MAINS_CORNER = "tt_1v80_27c"
COLOURS = {"tt_1v80_27c": "black", "ss_1v60_m20c": "tab:blue", "ss_1v60_85c": "tab:purple",
           "ff_1v95_m20c": "tab:orange", "ff_1v95_85c": "tab:red"}

STEP_SIZE = 0.1
STEP_WINDOW = 0.2
STEP_SPAN = 1.5e-6
SETTLE_BAND = 0.01

MAINS_HZ = 50.0
REJECTION_FLOOR_DB = 30.0
# the part of the 100 ms mains record that measure/mains.py judges
MAINS_PERIODS = 3
MAINS_SETTLE_S = 0.04

CHARACTERISE_CONFIG = "signoff/characterise/rld_characterise.toml"

# name, GDS layer, colour; drawn bottom to top
LAYERS = [
    ("nwell", (64, 20), "#d9d2a0"),
    ("diff", (65, 20), "#3c9a3c"),
    ("poly", (66, 20), "#c0392b"),
    ("li1", (67, 20), "#8e6cc0"),
    ("met1", (68, 20), "#2f6fb5"),
    ("met2", (69, 20), "#d08a2c"),
    ("met3", (70, 20), "#4aa8a8"),
    ("capm", (89, 44), "#7a4a2a"),
    ("met4", (71, 20), "#9a9a9a"),
]
LAYOUT_CELLS = ["rld_core", "rld_driver"]


def record(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: record not found")
    return path


# open-loop gain

def loop_curve(path):
    """Frequency, gain in dB, phase in degrees and the measured crossover of one loop record."""
    table = read_table(record(path), 3)
    frequency = table[:, 0]
    loop = table[:, 1] + 1j * table[:, 2]
    try:
        result = measure_loop(frequency, loop)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}")
    return {
        "frequency": frequency,
        "gain_db": 20 * np.log10(np.abs(loop)),
        "phase_deg": np.degrees(np.unwrap(np.angle(loop))),
        "ugf_hz": result["ugf_hz"],
        "pm_deg": result["pm_deg"],
    }


def loop_folder(run, corner, load="120p"):
    return os.path.join(run, "spec", "open_loop", f"{corner}_cload_{load}")


# follower step

def step_edges(path):
    """The first rising and the first falling 100 mV edge of a step record, each as a dict of
    time from the edge's start, input and output moves from the level before it, and the
    output's final move at the end of its segment."""
    table = read_table(record(path), 3)
    time, source, output = table[:, 0], table[:, 1], table[:, 2]
    edges = find_edges(time, source)
    found = {}
    for k, (start, end) in enumerate(edges):
        step = source[end] - source[start]
        if abs(abs(step) - STEP_SIZE) > STEP_WINDOW * STEP_SIZE:
            continue
        kind = "rising" if step > 0 else "falling"
        if kind in found:
            continue
        segment_end = edges[k + 1][0] - 1 if k + 1 < len(edges) else len(time) - 2
        # checks of the settling script
        try:
            measure_edge(time, source, output, start, end, segment_end)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}")
        before = max(start - 1, 0)
        stop = min(segment_end, int(np.searchsorted(time, time[start] + STEP_SPAN)))
        window = slice(before, stop + 1)
        found[kind] = {
            "start_s": float(time[start]),
            "time": time[window] - time[start],
            "input": source[window] - source[before],
            "output": output[window] - output[before],
            "final": float(output[segment_end] - output[before]),
        }
    if not found:
        raise MeasureError(f"{path}: no 100 mV edge in the record")
    return found


def model_step_records(run, corner):
    """The model bench's step records at a corner: the model's step and the transistor step that
    the model is fitted against."""
    folder = os.path.join(run, "spec", "model", corner)
    return [("model (model bench)", record(os.path.join(folder, "step_model.txt")),
             "tab:orange", "--"),
            ("transistors (model bench)", record(os.path.join(folder, "step_spice.txt")),
             "tab:green", ":")]


# start-up

def startup_curve(path):
    table = read_table(record(path), 3, min_rows=100)
    time, supply, body = table[:, 0], table[:, 1], table[:, 2]
    start_s, settled = measure_startup(time, supply, body)
    if not settled:
        raise MeasureError(f"{path}: body never settled within 1% of mid-rail")
    ramp_end = time[int(np.argmax(supply >= 0.999 * supply[-1]))]
    return {"time": time, "supply": supply, "body": body,
            "settled_s": float(ramp_end + start_s), "start_s": start_s}


# common-mode rejection and the 50 Hz transient

def rejection_curve(path):
    """Rejection in dB against frequency from a cm_frequency record, its value at 50 Hz
    interpolated in log frequency, and the frequency at which it first falls below 30 dB."""
    table = read_table(record(path), 5)
    frequency = table[:, 0]
    body = table[:, 1] + 1j * table[:, 2]
    passive = table[:, 3] + 1j * table[:, 4]
    try:
        figures = dict(measure_rejection(frequency, body, passive, [], REJECTION_FLOOR_DB))
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}")
    if not frequency[0] <= MAINS_HZ <= frequency[-1]:
        raise MeasureError(f"{path}: sweep from {frequency[0]:g} to {frequency[-1]:g} Hz "
                           f"misses {MAINS_HZ:g} Hz")
    rejection = 20 * np.log10(np.abs(passive) / np.abs(body))
    return {
        "frequency": frequency,
        "rejection_db": rejection,
        "mains_db": float(np.interp(np.log(MAINS_HZ), np.log(frequency), rejection)),
        "floor_hz": figures[f"above_{REJECTION_FLOOR_DB:g}db_to_hz"],
    }


def mains_curves(path):
    """The last three 50 Hz periods of a cm_mains record, with the passive body, the driven body
    and RLD about VDD/2, and the figures of measure/mains.py over the same periods."""
    table = read_table(record(path), 5)
    try:
        figures = measure_record(table, MAINS_HZ, MAINS_PERIODS, MAINS_SETTLE_S)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}")
    time = table[:, TIME]
    step = float(np.median(np.diff(time)))
    window = time >= time[-1] - MAINS_PERIODS / MAINS_HZ - step / 2
    middle = table[window, SUPPLY] / 2
    return {
        "time": time[window],
        "passive": table[window, PASSIVE] - middle,
        "body": table[window, BODY] - middle,
        "rld": table[window, RLD] - middle,
        **figures,
    }


# layout

def layout_shapes(path, top_cell):
    """Merged polygons of each drawn layer of the top cell and its subcells, in um, and the
    cell's box."""
    try:
        import klayout.db as db
    except ImportError:
        raise MeasureError("the klayout module is missing from this Python")

    if not os.path.isfile(path):
        raise MeasureError(f"{path}: GDS not found")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MeasureError(f"{path}: cannot read ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != top_cell:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise MeasureError(f"{path}: top cell is {names}, expected {top_cell}")
    top = tops[0]

    shapes = {}
    for name, (number, datatype), _ in LAYERS:
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        if region.is_empty():
            raise MeasureError(f"{path}: no {name} ({number}/{datatype}) in {top_cell}")
        polygons = []
        for polygon in region.merged().each():
            points = [(point.x * layout.dbu, point.y * layout.dbu)
                      for point in polygon.to_simple_polygon().each_point()]
            polygons.append(points)
        shapes[name] = polygons
    box = top.dbbox()
    return shapes, (box.left, box.bottom, box.right, box.top)


# figures

def figure(width=6.0, height=3.5, rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=(width, height), **options)


def save(fig, path, note=None):
    if note:
        fig.text(0.01, 0.01, note, fontsize=6, color="dimgrey")
        fig.tight_layout(rect=(0, 0.035, 1, 1))
    else:
        fig.tight_layout()
    fig.savefig(path, dpi=100, metadata={"Description": "Generated by doc/plots.py"})
    plt.close(fig)


def draw_loop(curves, path):
    fig, (gain, phase) = figure(height=4.5, rows=2, sharex=True)
    for corner, curve in curves.items():
        colour = COLOURS[corner]
        label = f"{corner}: {curve['ugf_hz'] / 1e6:.3g} MHz, {curve['pm_deg']:.1f} deg"
        gain.semilogx(curve["frequency"], curve["gain_db"], color=colour, lw=1, label=label)
        phase.semilogx(curve["frequency"], curve["phase_deg"], color=colour, lw=1)
        phase.plot([curve["ugf_hz"]], [curve["pm_deg"] - 180], "o", color=colour, ms=3)
    gain.axhline(0, color="grey", lw=0.5)
    phase.axhline(-180, color="grey", lw=0.5)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title("Open-loop gain, 120 pF, extracted cells", fontsize=10)
    gain.legend(fontsize=7, loc="lower left")
    for axis in (gain, phase):
        axis.grid(True, which="major", lw=0.3)
    save(fig, path)


def draw_step(corner, edges, extra, path):
    fig, axes = figure(height=5.0, rows=2, columns=2, sharex=True)
    for column, kind in enumerate(("rising", "falling")):
        move, error = axes[0][column], axes[1][column]
        edge = edges[kind]
        move.set_title(f"{kind} edge, {corner}", fontsize=9)
        move.plot(edge["time"] * 1e9, edge["input"] * 1e3, color="grey", lw=0.8, ls="--",
                  label="input (src)")
        curves = [("transistors (follower_step)", edge, "black", "-")]
        curves += [(label, other[kind], colour, style)
                   for label, other, colour, style in extra if kind in other]
        for label, curve, colour, style in curves:
            move.plot(curve["time"] * 1e9, curve["output"] * 1e3, color=colour, lw=1, ls=style,
                      label=label)
            error.plot(curve["time"] * 1e9, (curve["output"] - curve["final"]) * 1e3,
                       color=colour, lw=1, ls=style)
        band = SETTLE_BAND * STEP_SIZE * 1e3
        error.axhspan(-band, band, color="grey", alpha=0.25, lw=0)
        error.set_ylim(-5 * band, 5 * band)
        error.set_xlabel("time from the edge (ns)")
        for axis in (move, error):
            axis.grid(True, lw=0.3)
    axes[0][0].set_ylabel("output move (mV)")
    axes[1][0].set_ylabel("from final, 1% band (mV)")
    axes[0][1].legend(fontsize=7, loc="center right")
    save(fig, path)


def draw_startup(curves, path):
    fig, axis = figure()
    for corner, curve in curves.items():
        colour = COLOURS[corner]
        axis.plot(curve["time"] * 1e6, curve["supply"], color=colour, lw=0.8, ls="--")
        axis.plot(curve["time"] * 1e6, curve["body"], color=colour, lw=1.2,
                  label=f"{corner}: body within 1% {curve['start_s'] * 1e6:.0f} us after the ramp")
        axis.axvline(curve["settled_s"] * 1e6, color=colour, lw=0.5, ls=":")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V(VDD) dashed, V(body) solid (V)")
    axis.set_title("Start-up, 1 ms supply ramp, extracted cells", fontsize=10)
    axis.legend(fontsize=7, loc="lower right")
    axis.grid(True, lw=0.3)
    save(fig, path)


def draw_rejection(curves, path):
    fig, axis = figure(height=4.0)
    for corner, curve in curves.items():
        label = (f"{corner}: {curve['mains_db']:.1f} dB at 50 Hz, "
                 f"30 dB up to {curve['floor_hz']:.0f} Hz")
        # the hot corners nearly cover the cold ones, so they are dashed
        style = "--" if corner.endswith("_85c") else "-"
        axis.semilogx(curve["frequency"], curve["rejection_db"], color=COLOURS[corner], lw=1,
                      ls=style, label=label)
    axis.axhline(REJECTION_FLOOR_DB, color="grey", lw=1.2, alpha=0.6,
                 label="specification: at least 30 dB at 50 Hz")
    axis.axvline(MAINS_HZ, color="grey", lw=0.8, ls=":")
    axis.plot([MAINS_HZ], [REJECTION_FLOOR_DB], "o", color="grey", ms=4)
    axis.annotate("50 Hz", (MAINS_HZ, 0), xycoords=("data", "axes fraction"),
                  xytext=(3, 4), textcoords="offset points", fontsize=7, color="dimgrey")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("rejection (dB)")
    axis.set_title("Common-mode rejection, driven against passive right leg, extracted cells",
                   fontsize=10)
    axis.legend(fontsize=7, loc="upper right")
    axis.grid(True, which="major", lw=0.3)
    save(fig, path, f"make characterise: signoff sim {CHARACTERISE_CONFIG} cm_frequency "
                    "(records cm_frequency/CORNER/rejection.txt)")


def draw_mains(corner, curve, path):
    fig, (swing, residue) = figure(height=4.8, rows=2, sharex=True)
    time = curve["time"] * 1e3
    swing.plot(time, curve["passive"] * 1e3, color="tab:blue", lw=1,
               label=f"passive body, {curve['passive_residue_mv']:.1f} mV at 50 Hz")
    swing.plot(time, curve["rld"] * 1e3, color="tab:red", lw=1,
               label=f"RLD, {curve['rld_peak_mv']:.1f} mV peak")
    residue.plot(time, curve["body"] * 1e3, color="black", lw=1,
                 label=f"driven body, {curve['body_residue_mv']:.2f} mV at 50 Hz "
                       f"({curve['rejection_db']:.1f} dB below the passive body)")
    swing.set_title(f"Mains as a 5 V peak 50 Hz sine through 200 pF, {corner}, extracted cells",
                    fontsize=10)
    swing.set_ylabel("about VDD/2 (mV)")
    residue.set_ylabel("driven body about VDD/2 (mV)")
    residue.set_xlabel("time (ms)")
    for axis in (swing, residue):
        # room above the traces for the legend
        low, high = axis.get_ylim()
        axis.set_ylim(low, high + 0.4 * (high - low))
        axis.legend(fontsize=7, loc="upper right", ncol=2)
        axis.grid(True, lw=0.3)
    save(fig, path, f"make characterise: signoff sim {CHARACTERISE_CONFIG} cm_mains "
                    f"(record cm_mains/{corner}/mains_5v.txt)")


def draw_layout(name, shapes, box, path):
    left, bottom, right, top = box
    fig, axis = figure(height=4.4)
    handles = []
    for layer, _, colour in LAYERS:
        axis.add_collection(PolyCollection(shapes[layer], facecolors=colour, edgecolors="none",
                                           alpha=0.55))
        handles.append(Patch(color=colour, alpha=0.55, label=layer))
    axis.set_xlim(left, right)
    axis.set_ylim(bottom, top)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title(f"{name}, {right - left:.0f} x {top - bottom:.0f} um", fontsize=10)
    axis.legend(handles=handles, fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    save(fig, path)


def make_plots(run, gds, out, characterise):
    """Read every record first, so that a missing one writes no plot at all. gds is the folder
    of the drawn cells."""
    loops = {corner: loop_curve(os.path.join(loop_folder(run, corner), "loop.txt"))
             for corner in LOOP_CORNERS}
    steps = {}
    for corner in STEP_CORNERS:
        path = os.path.join(run, "spec", "follower_step", corner, "step.txt")
        edges = step_edges(path)
        for kind in ("rising", "falling"):
            if kind not in edges:
                raise MeasureError(f"{path}: no {kind} 100 mV edge")
        extra = [(label, step_edges(path), colour, style)
                 for label, path, colour, style in model_step_records(run, corner)]
        steps[corner] = (edges, extra)
    startups = {corner: startup_curve(os.path.join(run, "spec", "startup", corner,
                                                   "startup_slow.txt"))
                for corner in STARTUP_CORNERS}
    rejections = {corner: rejection_curve(os.path.join(characterise, "cm_frequency", "spec",
                                                       "cm_frequency", corner, "rejection.txt"))
                  for corner in REJECTION_CORNERS}
    mains = mains_curves(os.path.join(characterise, "cm_mains", "spec", "cm_mains", MAINS_CORNER,
                                      "mains_5v.txt"))
    layouts = {cell: layout_shapes(os.path.join(gds, f"{cell}.gds"), cell) for cell in LAYOUT_CELLS}

    plots = [("open_loop_120p.png", draw_loop, (loops,))]
    plots += [(f"step_{corner}.png", draw_step, (corner, edges, extra))
              for corner, (edges, extra) in steps.items()]
    plots += [("startup_slow.png", draw_startup, (startups,)),
              ("rld_core_layout.png", draw_layout, ("rld_core", *layouts["rld_core"])),
              ("rld_driver_layout.png", draw_layout, ("rld_driver", *layouts["rld_driver"])),
              ("rejection_frequency.png", draw_rejection, (rejections,)),
              ("mains_50hz.png", draw_mains, (MAINS_CORNER, mains))]

    os.makedirs(out, exist_ok=True)
    written = []
    for name, draw, arguments in plots:
        path = os.path.join(out, name)
        draw(*arguments, path)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/rld_driver",
                        help="folder of a run of signoff/rld_driver.toml")
    parser.add_argument("--characterise", default="build/characterise",
                        help="folder of the runs of make characterise")
    parser.add_argument("--gds", default="build/gds", help="folder of the drawn cells")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)
    try:
        written = make_plots(args.run, args.gds, args.out, args.characterise)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
