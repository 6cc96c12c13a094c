import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, os.path.join(ROOT, "doc"))
import plots  # noqa: E402
from wrdata import MeasureError  # noqa: E402

SCRIPT = os.path.join(ROOT, "doc", "plots.py")
A0, P1_HZ, P2_HZ = 31623.0, 60.0, 3e6


def case(name):
    return os.path.join(CASES, name)


def make_gds(path, top="rld_core", skip=()):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for k, (name, (number, datatype), _) in enumerate(plots.LAYERS):
        if name in skip:
            continue
        box = db.DBox(0, 0, 10, 5) if name == "met1" else db.DBox(k, 1, k + 2, 3)
        cell.shapes(layout.layer(number, datatype)).insert(box)
    layout.write(str(path))
    return str(path)


def make_run(root, loop="loop_two_pole.txt", step="step_settle_slow_rise.txt",
             startup="startup_slow.txt"):
    """A run folder laid out as signoff writes it, from the committed cases."""
    spec = root / "run" / "spec"
    for corner in plots.LOOP_CORNERS:
        folder = spec / "open_loop" / f"{corner}_cload_120p"
        folder.mkdir(parents=True)
        shutil.copy(case(loop), folder / "loop.txt")
    for corner in plots.STEP_CORNERS:
        folder = spec / "follower_step" / corner
        folder.mkdir(parents=True)
        shutil.copy(case(step), folder / "step.txt")
    for corner in plots.STARTUP_CORNERS:
        folder = spec / "startup" / corner
        folder.mkdir(parents=True)
        shutil.copy(case(startup), folder / "startup_slow.txt")
    return str(root / "run"), make_gds(root / "rld_core.gds")


def run_script(run, gds, out):
    return subprocess.run([sys.executable, SCRIPT, "--run", run, "--gds", gds, "--out", out],
                          capture_output=True, text=True, timeout=120)


# loop gain

def two_pole_crossover():
    magnitude = lambda f: A0 / math.hypot(1, f / P1_HZ) / math.hypot(1, f / P2_HZ)
    low, high = 1.0, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    margin = 180 - math.degrees(math.atan(low / P1_HZ) + math.atan(low / P2_HZ))
    return low, margin


def test_loop_curve_two_pole():
    curve = plots.loop_curve(case("loop_two_pole.txt"))
    ugf, margin = two_pole_crossover()
    assert curve["gain_db"][0] == pytest.approx(20 * math.log10(A0), abs=0.01)
    assert curve["phase_deg"][0] == pytest.approx(0, abs=0.1)
    assert curve["phase_deg"][-1] == pytest.approx(-180, abs=10)
    assert curve["ugf_hz"] == pytest.approx(ugf, rel=0.01)
    assert curve["pm_deg"] == pytest.approx(margin, abs=0.5)


@pytest.mark.parametrize("name", ["loop_inverted.txt", "loop_garbled.txt", "loop_truncated.txt",
                                  "loop_missing.txt"])
def test_bad_loop_fails(name):
    with pytest.raises(MeasureError):
        plots.loop_curve(case(name))


# follower step

def time_to(edge, share):
    moved = np.abs(edge["output"]) >= share * abs(edge["final"])
    return edge["time"][np.argmax(moved)]


@pytest.mark.parametrize("name, slower", [
    ("step_settle_slow_rise.txt", "rising"),
    ("step_settle_slow_fall.txt", "falling"),
])
def test_step_edges(name, slower):
    edges = plots.step_edges(case(name))
    rising, falling = edges["rising"], edges["falling"]
    assert rising["start_s"] == pytest.approx(1e-6, abs=2e-9)
    assert falling["start_s"] == pytest.approx(5e-6, abs=2e-9)
    assert rising["final"] == pytest.approx(0.1, abs=0.5e-3)
    assert falling["final"] == pytest.approx(-0.1, abs=0.5e-3)
    assert rising["input"][-1] == pytest.approx(0.1, abs=1e-6)
    assert falling["input"][-1] == pytest.approx(-0.1, abs=1e-6)
    faster = "falling" if slower == "rising" else "rising"
    assert time_to(edges[slower], 0.9) > 1.5 * time_to(edges[faster], 0.9)


def test_step_edges_one_kind_only():
    assert list(plots.step_edges(case("step_rising_only.txt"))) == ["rising"]


@pytest.mark.parametrize("name", ["step_garbled.txt", "step_truncated.txt", "step_flat.txt",
                                  "step_short.txt", "step_missing.txt"])
def test_bad_step_fails(name):
    with pytest.raises(MeasureError):
        plots.step_edges(case(name))


# start-up

def test_startup_curve():
    curve = plots.startup_curve(case("startup_slow.txt"))
    assert curve["body"][-1] == pytest.approx(0.9, abs=1e-3)
    assert curve["start_s"] == pytest.approx((1 + 40 * math.log(100)) * 1e-6, abs=0.5e-6)


@pytest.mark.parametrize("name", ["startup_flat.txt", "startup_offset.txt", "startup_garbled.txt",
                                  "startup_missing.txt"])
def test_bad_startup_fails(name):
    with pytest.raises(MeasureError):
        plots.startup_curve(case(name))


# layout

def test_layout_shapes(tmp_path):
    shapes, box = plots.layout_shapes(make_gds(tmp_path / "core.gds"))
    assert box == pytest.approx((0, 0, 10, 5))
    assert shapes["met1"] == [[(0, 0), (0, 5), (10, 5), (10, 0)]]
    assert len(shapes) == len(plots.LAYERS)


@pytest.mark.parametrize("options, reason", [
    ({"top": "rld_bias"}, "top cell is rld_bias"),
    ({"skip": ["poly"]}, "no poly"),
])
def test_bad_layout_fails(tmp_path, options, reason):
    with pytest.raises(MeasureError, match=reason):
        plots.layout_shapes(make_gds(tmp_path / "core.gds", **options))


def test_missing_gds_fails(tmp_path):
    with pytest.raises(MeasureError, match="GDS not found"):
        plots.layout_shapes(str(tmp_path / "none.gds"))


# whole script

def test_every_plot_written(tmp_path):
    run, gds = make_run(tmp_path)
    out = tmp_path / "plots"
    completed = run_script(run, gds, str(out))
    assert completed.returncode == 0, completed.stderr
    names = sorted(os.listdir(out))
    assert names == ["open_loop_120p.png", "rld_core_layout.png", "startup_slow.png",
                     "step_ss_1v60_m20c.png", "step_tt_1v80_27c.png"]
    assert completed.stdout.split() == [str(out / name) for name in
                                        ["open_loop_120p.png", "step_tt_1v80_27c.png",
                                         "step_ss_1v60_m20c.png", "startup_slow.png",
                                         "rld_core_layout.png"]]
    for name in names:
        assert os.path.getsize(out / name) < 100_000


def test_model_step_drawn_when_present(tmp_path):
    run, _ = make_run(tmp_path)
    folder = os.path.join(run, "spec", "model", "tt_1v80_27c")
    os.makedirs(folder)
    assert plots.model_step_records(run, "tt_1v80_27c") == []
    shutil.copy(case("step_settle_slow_fall.txt"), os.path.join(folder, "step_model.txt"))
    shutil.copy(case("step_settle_slow_rise.txt"), os.path.join(folder, "step_spice.txt"))
    labels = [label for label, *_ in plots.model_step_records(run, "tt_1v80_27c")]
    assert labels == ["model (model bench)", "transistors (model bench)"]
    assert plots.model_step_records(run, "ss_1v60_m20c") == []


@pytest.mark.parametrize("present", ["step_model.txt", "step_spice.txt"])
def test_model_step_without_its_pair_fails(tmp_path, present):
    run, gds = make_run(tmp_path)
    folder = os.path.join(run, "spec", "model", "ss_1v60_m20c")
    os.makedirs(folder)
    shutil.copy(case("step_settle_slow_rise.txt"), os.path.join(folder, present))
    completed = run_script(run, gds, str(tmp_path / "plots"))
    assert completed.returncode == 2
    assert "record not found" in completed.stderr


@pytest.mark.parametrize("removed", [
    "spec/open_loop/ff_1v95_85c_cload_120p/loop.txt",
    "spec/follower_step/ss_1v60_m20c/step.txt",
    "spec/startup/tt_1v80_27c/startup_slow.txt",
])
def test_missing_record_writes_nothing(tmp_path, removed):
    run, gds = make_run(tmp_path)
    os.remove(os.path.join(run, removed))
    out = tmp_path / "plots"
    completed = run_script(run, gds, str(out))
    assert completed.returncode == 2
    assert completed.stdout == ""
    assert len(completed.stderr.strip().splitlines()) == 1
    assert removed in completed.stderr
    assert not out.exists()


def test_step_without_falling_edge_fails(tmp_path):
    run, gds = make_run(tmp_path, step="step_rising_only.txt")
    completed = run_script(run, gds, str(tmp_path / "plots"))
    assert completed.returncode == 2
    assert "no falling 100 mV edge" in completed.stderr
