import math

import pytest

from conftest import assert_fails
from make_cases import OFFSET, clipped_fundamental

SETTLE = ["--settle", "0.02"]


def test_linear_record(script):
    run = script("cm_offset.py", "offset_sine.txt", *SETTLE)
    assert run.code == 0
    assert run.names()[:2] == ["rejection_db", "loff_peak_pct"]
    assert run.figures["rejection_db"] == pytest.approx(
        20 * math.log10(OFFSET["passive_mv"] / OFFSET["body_mv"]), abs=0.01)
    assert run.figures["loff_peak_pct"] == pytest.approx(
        100 * OFFSET["loff_v"] / OFFSET["supply"], rel=1e-3)
    low = OFFSET["centre"] - OFFSET["rld_mv"] * 1e-3
    assert run.figures["rail_margin_mv"] == pytest.approx(1e3 * low, abs=0.5)


def test_clipped_record(script):
    run = script("cm_offset.py", "offset_clipped.txt", *SETTLE)
    assert run.code == 0
    body = clipped_fundamental(20 * OFFSET["body_mv"], OFFSET["clip_ratio"])
    assert run.figures["body_residue_mv"] == pytest.approx(body, rel=2e-3)
    assert run.figures["rejection_db"] == pytest.approx(
        20 * math.log10(OFFSET["passive_mv"] / body), abs=0.02)
    assert run.figures["rejection_db"] < 30
    assert run.figures["loff_peak_pct"] == pytest.approx(100)


@pytest.mark.parametrize("name", ["offset_short.txt", "offset_truncated.txt",
                                  "offset_no_flag.txt", "offset_missing.txt"])
def test_bad_record_fails(script, name):
    assert_fails(script("cm_offset.py", name, *SETTLE))
