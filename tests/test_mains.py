import math

import pytest

from conftest import assert_fails
from make_cases import MAINS

SETTLE = ["--settle", "0.02"]


def ladder(script, folder, *peaks):
    return script("mains.py", folder, "--peaks", *peaks, *SETTLE)


def test_reference_rung(script):
    run = ladder(script, "mains_ladder", "5", "10", "20")
    assert run.code == 0
    body = MAINS["body_mv_per_v"] * 5
    passive = MAINS["passive_mv_per_v"] * 5
    rld = MAINS["rld_mv_per_v"] * 5
    assert run.names()[:8] == ["body_residue_mv", "passive_residue_mv", "rejection_db",
                               "rld_high_v", "rld_low_v", "rld_peak_mv", "rail_margin_mv",
                               "slope_v_per_us"]
    # the second harmonic on the body must not count
    assert run.figures["body_residue_mv"] == pytest.approx(body, rel=1e-3)
    assert run.figures["passive_residue_mv"] == pytest.approx(passive, rel=1e-3)
    assert run.figures["rejection_db"] == pytest.approx(20 * math.log10(passive / body), abs=0.01)
    assert run.figures["rld_high_v"] == pytest.approx(0.9 + rld / 1e3, abs=1e-4)
    assert run.figures["rld_low_v"] == pytest.approx(0.9 - rld / 1e3, abs=1e-4)
    assert run.figures["rld_peak_mv"] == pytest.approx(rld, abs=0.1)
    slope = 2 * math.pi * MAINS["hz"] * rld * 1e-3 * 1e-6
    assert run.figures["slope_v_per_us"] == pytest.approx(slope, rel=2e-3)


def test_clipping_level(script):
    # 0 dB of excess at 10 V and 3 dB at 20 V put 1 dB a third of the way
    run = ladder(script, "mains_ladder", "5", "10", "20")
    assert run.code == 0
    assert run.figures["rejection_20v_db"] == pytest.approx(run.figures["rejection_db"] - 3,
                                                            abs=0.01)
    assert run.figures["clip_peak_v"] == pytest.approx(10 + 10 / 3, abs=0.05)


@pytest.mark.parametrize("folder, centre, margin_mv", [
    ("mains_near_vdd", 1.55, 1800 - 1550 - 5 * MAINS["rld_mv_per_v"]),
    ("mains_near_vss", 0.2, 200 - 5 * MAINS["rld_mv_per_v"]),
])
def test_nearer_rail(script, folder, centre, margin_mv):
    run = ladder(script, folder, "5", "10")
    assert run.code == 0
    assert run.figures["rail_margin_mv"] == pytest.approx(margin_mv, abs=0.1)
    assert run.figures["clip_peak_v"] == pytest.approx(5 + 5 / 3, abs=0.05)


@pytest.mark.parametrize("folder, peaks", [
    ("mains_linear", ["5", "10"]),
    ("mains_unsettled", ["5", "10"]),
    ("mains_short", ["5", "10"]),
    ("mains_missing", ["5", "10"]),
    ("mains_garbled", ["5", "10"]),
    ("mains_ladder", ["5"]),
    ("mains_ladder", ["10", "5"]),
])
def test_bad_input_fails(script, folder, peaks):
    assert_fails(ladder(script, folder, *peaks))
