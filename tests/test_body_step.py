import math

import numpy as np
import pytest

from conftest import assert_fails
import make_cases

STEP = make_cases.BODY_STEP
ARGUMENTS = ["--at", str(STEP["at"]), "--step", str(STEP["jump"]), "--least-run-us", "2000"]


def dense(deviation):
    t = np.linspace(1e-9, STEP["end"] - STEP["at"], 2000001)
    return t, deviation(t) / STEP["jump"]


def last_exit(t, shape, band=0.05):
    return t[np.flatnonzero(np.abs(shape) > band)[-1]]


def test_damped_ring(script):
    # extremes of exp(-a t) cos(w t) at w t = k pi - atan(a/w)
    a, w = 1 / STEP["decay_s"], 2 * math.pi * STEP["ring_hz"]
    lead = math.atan(a / w)
    size = w / math.hypot(a, w)
    overshoot = math.exp(-a * (math.pi - lead) / w) * size
    ring = math.exp(-a * (2 * math.pi - lead) / w) * size
    run = script("body_step.py", "body_step_damped.txt", *ARGUMENTS)
    assert run.code == 0
    assert run.names() == ["jump_mv", "overshoot_pct", "ring_pct", "settle_us"]
    assert run.figures["jump_mv"] == pytest.approx(20.0, rel=0.01)
    # the figures are fractions of the jump seen at the first sample after the step
    seen = run.figures["jump_mv"] / 20.0
    assert run.figures["overshoot_pct"] == pytest.approx(100 * overshoot / seen, abs=0.05)
    assert run.figures["ring_pct"] == pytest.approx(100 * ring / seen, abs=0.05)
    settle = last_exit(*dense(make_cases.damped), band=0.05 * seen)
    assert run.figures["settle_us"] == pytest.approx(settle * 1e6, abs=2)


def test_falling_step(script):
    rising = script("body_step.py", "body_step_damped.txt", *ARGUMENTS)
    falling = script("body_step.py", "body_step_falling.txt", "--at", str(STEP["at"]),
                     "--step", str(-STEP["jump"]), "--least-run-us", "2000")
    assert falling.code == 0
    assert falling.figures["jump_mv"] == pytest.approx(-20.0, rel=0.01)
    for name in ("overshoot_pct", "ring_pct", "settle_us"):
        assert falling.figures[name] == pytest.approx(rising.figures[name], rel=1e-3, abs=1e-3)


def test_first_order(script):
    run = script("body_step.py", "body_step_first_order.txt", *ARGUMENTS)
    assert run.code == 0
    assert run.figures["overshoot_pct"] == 0
    assert run.figures["ring_pct"] == 0
    # the band is 5% of the jump at the first sample, 1 us after the step
    assert run.figures["settle_us"] == pytest.approx(
        (STEP["tau_s"] * math.log(20) + 1e-6) * 1e6, abs=1)


@pytest.mark.parametrize("name, first, second", [
    ("body_step_dips_small_first.txt", 0.04, 0.15),
    ("body_step_dips_large_first.txt", 0.15, 0.04),
])
def test_largest_dip_in_either_order(script, name, first, second):
    t, shape = dense(make_cases.late_dips(first, second))
    run = script("body_step.py", name, *ARGUMENTS)
    assert run.code == 0
    seen = run.figures["jump_mv"] / 20.0
    assert run.figures["overshoot_pct"] == pytest.approx(100 * -shape.min() / seen, abs=0.05)
    assert run.figures["overshoot_pct"] == pytest.approx(15, abs=1)
    assert run.figures["settle_us"] == pytest.approx(
        last_exit(t, shape, band=0.05 * seen) * 1e6, abs=2)


@pytest.mark.parametrize("name, arguments, reason", [
    ("body_step_falling.txt", ARGUMENTS, "against the step"),
    ("body_step_unsettled.txt", ARGUMENTS, "at the end of the run"),
    ("body_step_flat.txt", ARGUMENTS, "under 0.3"),
    ("body_step_damped.txt", ["--at", "5e-3", "--step", "0.02", "--least-run-us", "0"],
     "ends before the step"),
    ("body_step_damped.txt", ["--at", "0", "--step", "0.02", "--least-run-us", "0"],
     "fewer than 10 samples"),
    ("body_step_damped.txt", ["--at", "5e-4", "--step", "0.1", "--least-run-us", "0"],
     "under 0.3"),
    ("body_step_cut.txt", ARGUMENTS, "short of 2000 us"),
    ("body_step_damped.txt", ARGUMENTS[:4], "--least-run-us"),
    ("body_step_truncated.txt", ARGUMENTS, "no newline"),
    ("body_step_garbled.txt", ARGUMENTS, "not a number"),
    ("body_step_missing.txt", ARGUMENTS, "not found"),
])
def test_bad_input_fails(script, name, arguments, reason):
    run = script("body_step.py", name, *arguments)
    assert_fails(run)
    assert reason in run.stderr


def test_cut_run_would_read_early(script):
    # without a least run the cut record reads the ring's pass through the band as settled,
    # far earlier than the whole record's figure
    whole = script("body_step.py", "body_step_damped.txt", *ARGUMENTS)
    cut = script("body_step.py", "body_step_cut.txt", *ARGUMENTS[:4], "--least-run-us", "0")
    assert whole.code == cut.code == 0
    assert cut.figures["settle_us"] < 0.5 * whole.figures["settle_us"]


def test_least_run_met_exactly(script):
    run = script("body_step.py", "body_step_damped.txt", *ARGUMENTS[:4], "--least-run-us",
                 str((STEP["end"] - STEP["at"]) * 1e6))
    assert run.code == 0
