import math

import pytest

from conftest import assert_fails
import make_cases

LIMITS = ["--pm-min", "55", "--settle-max-ns", "1000"]


def two_pole_margin(p2_hz):
    a0, p1 = make_cases.YIELD_A0, make_cases.YIELD_P1_HZ
    a, b, c = 1 / (p1 * p2_hz) ** 2, 1 / p1**2 + 1 / p2_hz**2, 1 - a0**2
    ugf = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(ugf / p1) + math.atan(ugf / p2_hz))


PASSING_MARGIN = min(two_pole_margin(p2) for p2 in make_cases.YIELD_P2_HZ.values())
FAILING_MARGIN = two_pole_margin(make_cases.YIELD_P2_FAILING_HZ)


def settling(tau_ns):
    # first-order edge, measured from where the 5 ns input ramp leaves by 1%
    return tau_ns * math.log(100) - 0.01 * make_cases.EDGE * 1e9


@pytest.mark.parametrize("sample, passed, margin, settle", [
    ("yield_pass", 1, PASSING_MARGIN, settling(100)),
    ("yield_pm_fail", 0, FAILING_MARGIN, settling(100)),
    ("yield_settle_fail", 0, PASSING_MARGIN, settling(250)),
])
def test_sample(script, sample, passed, margin, settle):
    assert FAILING_MARGIN < 55 < PASSING_MARGIN
    run = script("mismatch_yield.py", sample, *LIMITS)
    assert run.code == 0
    assert run.names() == ["pass", "pm_min_deg", "settle_ns"]
    assert run.figures["pass"] == passed
    assert run.figures["pm_min_deg"] == pytest.approx(margin, abs=0.3)
    assert run.figures["settle_ns"] == pytest.approx(settle, abs=2.0)


def test_missing_file_is_not_a_failed_sample(script):
    run = script("mismatch_yield.py", "yield_missing", *LIMITS)
    assert_fails(run)
    assert "loop_90p.txt" in run.stderr
