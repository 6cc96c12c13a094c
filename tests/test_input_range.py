import pytest

from conftest import assert_fails
import make_cases

ARGS = ["--step-top", "0.05"]
TOP = make_cases.RANGE_MID["level"] + 0.05


@pytest.mark.parametrize("folder, upper, cause", [
    ("range_current", 0.877, "core current"),
    ("range_ugf", 0.864, "unity-gain frequency"),
    ("range_no_gain", 0.861, "unity-gain frequency"),
])
def test_upper_limit(script, folder, upper, cause):
    run = script("input_range.py", folder, *ARGS)
    assert run.code == 0
    assert run.names() == ["upper_v", "headroom_mv", "idd_mid_ua", "ugf_mid_mhz"]
    assert run.figures["upper_v"] == pytest.approx(upper, abs=1e-4)
    assert run.figures["headroom_mv"] == pytest.approx((upper - TOP) * 1e3, abs=0.1)
    assert run.figures["idd_mid_ua"] == pytest.approx(66.0, rel=1e-4)
    assert run.figures["ugf_mid_mhz"] == pytest.approx(1.5, rel=0.005)
    assert f"set by the {cause}" in run.stderr


@pytest.mark.parametrize("folder, reason", [
    ("range_never", "fell 10% up to 0.850 V"),
    ("range_missing", "loop_4.txt: file not found"),
    ("range_absent", "ladder.txt: file not found"),
])
def test_bad_input_fails(script, folder, reason):
    run = script("input_range.py", folder, *ARGS)
    assert_fails(run)
    assert reason in run.stderr
