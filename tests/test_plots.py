import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, os.path.join(ROOT, "doc"))
import make_cases  # noqa: E402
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


def mains_text(**options):
    """A 100 ms mains record at 5 V peak, as cm_mains writes it."""
    return make_cases.mains_record("5 V peak, 100 ms", 5, end=0.1, **options)


def make_run(root, loop="loop_two_pole.txt", step="step_settle_slow_rise.txt",
             startup="startup_slow.txt", rejection="rejection_integrator.txt"):
    """A sign-off run and the characterisation runs laid out as signoff writes them, from the
    committed cases and a generated mains record."""
    spec = root / "run" / "spec"
    for corner in plots.LOOP_CORNERS:
        folder = spec / "open_loop" / f"{corner}_cload_120p"
        folder.mkdir(parents=True)
        shutil.copy(case(loop), folder / "loop.txt")
    for corner in plots.STEP_CORNERS:
        folder = spec / "follower_step" / corner
        folder.mkdir(parents=True)
        shutil.copy(case(step), folder / "step.txt")
        folder = spec / "model" / corner
        folder.mkdir(parents=True)
        shutil.copy(case("step_settle_slow_fall.txt"), folder / "step_model.txt")
        shutil.copy(case("step_settle_slow_rise.txt"), folder / "step_spice.txt")
    for corner in plots.STARTUP_CORNERS:
        folder = spec / "startup" / corner
        folder.mkdir(parents=True)
        shutil.copy(case(startup), folder / "startup_slow.txt")

    characterise = root / "characterise"
    for corner in plots.REJECTION_CORNERS:
        folder = characterise / "cm_frequency" / "spec" / "cm_frequency" / corner
        folder.mkdir(parents=True)
        shutil.copy(case(rejection), folder / "rejection.txt")
    folder = characterise / "cm_mains" / "spec" / "cm_mains" / plots.MAINS_CORNER
    folder.mkdir(parents=True)
    (folder / "mains_5v.txt").write_text(mains_text())
    (root / "gds").mkdir()
    make_gds(root / "gds" / "rld_core.gds")
    make_gds(root / "gds" / "rld_driver.gds", top="rld_driver")
    return str(root / "run"), str(root / "gds"), str(characterise)


def run_script(run, gds, characterise, out):
    return subprocess.run([sys.executable, SCRIPT, "--run", run, "--gds", gds,
                           "--characterise", characterise, "--out", out],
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


# rejection against frequency

def integrator_db(frequency):
    return 20 * math.log10(abs(1 + make_cases.REJECTION_FC / (1j * frequency)))


def test_rejection_curve_integrator():
    curve = plots.rejection_curve(case("rejection_integrator.txt"))
    assert curve["frequency"][0] == pytest.approx(1.0)
    assert curve["frequency"][-1] == pytest.approx(1e4)
    assert curve["rejection_db"][0] == pytest.approx(integrator_db(1.0), abs=0.01)
    # 50 Hz lies between grid points, so this is the interpolated figure (32.04 dB)
    assert curve["mains_db"] == pytest.approx(integrator_db(50.0), abs=0.01)
    assert curve["floor_hz"] == pytest.approx(make_cases.REJECTION_FC / math.sqrt(999), rel=0.005)


def test_rejection_sweep_without_50hz_fails(tmp_path):
    grid = np.logspace(2, 4, 21)
    passive = np.full(grid.shape, 0.073 + 0j)
    body = passive * 10 ** (-(make_cases.rejection_curve(grid) + 20) / 20)
    path = tmp_path / "rejection.txt"
    path.write_text(make_cases.table(
        "100 Hz to 10 kHz, 20 dB above an integrator", ["frequency", "v(body)", "v(body)",
                                                        "v(body_passive)", "v(body_passive)"],
        [grid, body.real, body.imag, passive.real, passive.imag]))
    with pytest.raises(MeasureError, match="misses 50 Hz"):
        plots.rejection_curve(str(path))


@pytest.mark.parametrize("name", ["rejection_swapped.txt", "rejection_flat.txt",
                                  "rejection_garbled.txt", "rejection_truncated.txt",
                                  "rejection_missing.txt"])
def test_bad_rejection_fails(name):
    with pytest.raises(MeasureError):
        plots.rejection_curve(case(name))


# 50 Hz transient

def write_mains(tmp_path, text):
    path = tmp_path / "mains_5v.txt"
    path.write_text(text)
    return str(path)


def test_mains_curves(tmp_path):
    curve = plots.mains_curves(write_mains(tmp_path, mains_text()))
    mains = make_cases.MAINS
    assert curve["time"][0] == pytest.approx(0.04, abs=1e-6)
    assert curve["time"][-1] == pytest.approx(0.1, abs=1e-6)
    assert curve["body_residue_mv"] == pytest.approx(mains["body_mv_per_v"] * 5, rel=1e-3)
    assert curve["passive_residue_mv"] == pytest.approx(mains["passive_mv_per_v"] * 5, rel=1e-3)
    assert np.max(np.abs(curve["passive"])) * 1e3 == pytest.approx(
        mains["passive_mv_per_v"] * 5, abs=0.1)
    assert np.max(np.abs(curve["rld"])) * 1e3 == pytest.approx(mains["rld_mv_per_v"] * 5, abs=0.1)
    # the residue trace carries its second harmonic, but stays about VDD/2
    assert np.max(np.abs(curve["body"])) * 1e3 < (mains["body_mv_per_v"] * 5
                                                  + mains["harmonic_mv"] + 0.05)
    assert abs(np.mean(curve["body"])) < 0.05e-3


def test_mains_rld_about_half_supply(tmp_path):
    curve = plots.mains_curves(write_mains(tmp_path, mains_text(centre=1.2)))
    assert np.mean(curve["rld"]) == pytest.approx(1.2 - make_cases.MAINS["supply"] / 2, abs=1e-4)
    assert abs(np.mean(curve["passive"])) < 1e-4


@pytest.mark.parametrize("text, reason", [
    (lambda: make_cases.mains_record("5 V peak, 60 ms", 5, end=0.06), "short of"),
    (lambda: mains_text(growth=0.05), "not settled"),
    (lambda: make_cases.garble(mains_text(), 300, token="0.9V"), "not a number"),
    (lambda: mains_text()[:-30], "truncated"),
])
def test_bad_mains_fails(tmp_path, text, reason):
    with pytest.raises(MeasureError, match=reason):
        plots.mains_curves(write_mains(tmp_path, text()))


def test_missing_mains_fails(tmp_path):
    with pytest.raises(MeasureError, match="record not found"):
        plots.mains_curves(str(tmp_path / "mains_5v.txt"))


# layout

def test_layout_shapes(tmp_path):
    shapes, box = plots.layout_shapes(make_gds(tmp_path / "core.gds"), "rld_core")
    assert box == pytest.approx((0, 0, 10, 5))
    assert shapes["met1"] == [[(0, 0), (0, 5), (10, 5), (10, 0)]]
    assert len(shapes) == len(plots.LAYERS)


@pytest.mark.parametrize("options, reason", [
    ({"top": "rld_bias"}, "top cell is rld_bias"),
    ({"skip": ["poly"]}, "no poly"),
])
def test_bad_layout_fails(tmp_path, options, reason):
    with pytest.raises(MeasureError, match=reason):
        plots.layout_shapes(make_gds(tmp_path / "core.gds", **options), "rld_core")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(MeasureError, match="GDS not found"):
        plots.layout_shapes(str(tmp_path / "none.gds"), "rld_core")


# whole script

PLOTS = ["open_loop_120p.png", "step_tt_1v80_27c.png", "step_ss_1v60_m20c.png",
         "startup_slow.png", "rld_core_layout.png", "rld_driver_layout.png",
         "rejection_frequency.png", "mains_50hz.png"]


def test_every_plot_written(tmp_path):
    run, gds, characterise = make_run(tmp_path)
    out = tmp_path / "plots"
    completed = run_script(run, gds, characterise, str(out))
    assert completed.returncode == 0, completed.stderr
    assert sorted(os.listdir(out)) == sorted(PLOTS)
    assert completed.stdout.split() == [str(out / name) for name in PLOTS]
    for name in PLOTS:
        assert os.path.getsize(out / name) < 100_000


def test_model_step_records(tmp_path):
    run, _, _ = make_run(tmp_path)
    records = plots.model_step_records(run, "tt_1v80_27c")
    assert [label for label, *_ in records] == ["model (model bench)",
                                                "transistors (model bench)"]
    assert [os.path.basename(path) for _, path, *_ in records] == ["step_model.txt",
                                                                   "step_spice.txt"]


@pytest.mark.parametrize("removed", ["step_model.txt", "step_spice.txt"])
def test_missing_model_step_fails(tmp_path, removed):
    run, _, _ = make_run(tmp_path)
    os.remove(os.path.join(run, "spec", "model", "tt_1v80_27c", removed))
    with pytest.raises(MeasureError, match=f"{removed}: record not found"):
        plots.model_step_records(run, "tt_1v80_27c")


@pytest.mark.parametrize("removed", [
    "run/spec/open_loop/ff_1v95_85c_cload_120p/loop.txt",
    "run/spec/follower_step/ss_1v60_m20c/step.txt",
    "run/spec/model/ss_1v60_m20c/step_model.txt",
    "run/spec/model/tt_1v80_27c/step_spice.txt",
    "run/spec/startup/tt_1v80_27c/startup_slow.txt",
    "characterise/cm_frequency/spec/cm_frequency/ss_1v60_85c/rejection.txt",
    "characterise/cm_mains/spec/cm_mains/tt_1v80_27c/mains_5v.txt",
])
def test_missing_record_writes_nothing(tmp_path, removed):
    run, gds, characterise = make_run(tmp_path)
    os.remove(tmp_path / removed)
    out = tmp_path / "plots"
    completed = run_script(run, gds, characterise, str(out))
    assert completed.returncode == 2
    assert completed.stdout == ""
    assert len(completed.stderr.strip().splitlines()) == 1
    assert removed in completed.stderr
    assert "record not found" in completed.stderr
    assert not out.exists()


@pytest.mark.parametrize("record, text", [
    ("characterise/cm_frequency/spec/cm_frequency/ff_1v95_m20c/rejection.txt",
     lambda: open(case("rejection_garbled.txt")).read()),
    ("characterise/cm_mains/spec/cm_mains/tt_1v80_27c/mains_5v.txt",
     lambda: make_cases.garble(mains_text(), 300, token="0.9V")),
])
def test_garbled_record_writes_nothing(tmp_path, record, text):
    run, gds, characterise = make_run(tmp_path)
    (tmp_path / record).write_text(text())
    out = tmp_path / "plots"
    completed = run_script(run, gds, characterise, str(out))
    assert completed.returncode == 2
    assert completed.stdout == ""
    assert len(completed.stderr.strip().splitlines()) == 1
    assert record in completed.stderr
    assert not out.exists()


def test_step_without_falling_edge_fails(tmp_path):
    run, gds, characterise = make_run(tmp_path, step="step_rising_only.txt")
    completed = run_script(run, gds, characterise, str(tmp_path / "plots"))
    assert completed.returncode == 2
    assert "no falling 100 mV edge" in completed.stderr
