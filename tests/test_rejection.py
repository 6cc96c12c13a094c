import math

import numpy as np
import pytest

from conftest import assert_fails
import make_cases

POINTS = ["1", "10", "100", "1000", "10000"]
DIPS = {
    "rejection_low_dip.txt": ((2e3, 8.0), (6e3, 4.5)),
    "rejection_high_dip.txt": ((2e3, 6.0), (6e3, 6.0)),
}


def run_case(script, name):
    return script("rejection.py", name, "--at", *POINTS, "--floor", "30")


def test_integrator(script):
    run = run_case(script, "rejection_integrator.txt")
    assert run.code == 0
    assert run.names() == [f"rejection_{point}hz_db" for point in POINTS] + [
        "rejection_least_db", "least_at_hz", "above_30db_to_hz"]
    for point in POINTS:
        expected = 20 * math.log10(abs(1 + make_cases.REJECTION_FC / (1j * float(point))))
        assert run.figures[f"rejection_{point}hz_db"] == pytest.approx(expected, abs=0.01)
    # |1 + fc/(jf)| = 10^1.5 where f = fc/sqrt(999)
    assert run.figures["above_30db_to_hz"] == pytest.approx(
        make_cases.REJECTION_FC / math.sqrt(999), rel=0.005)


@pytest.mark.parametrize("name", sorted(DIPS))
def test_least_of_two_dips(script, name):
    # the deeper dip is at 2 kHz in one case and at 6 kHz in the other
    grid = make_cases.log_grid(*make_cases.REJECTION_GRID)
    curve = make_cases.rejection_curve(grid, DIPS[name])
    run = run_case(script, name)
    assert run.code == 0
    assert run.figures["rejection_least_db"] == pytest.approx(np.min(curve), abs=0.01)
    assert run.figures["least_at_hz"] == pytest.approx(grid[np.argmin(curve)], rel=1e-4)


def test_swapped_bodies_fail(script):
    # a driven body larger than the passive one reads as negative rejection at 1 Hz
    assert_fails(run_case(script, "rejection_swapped.txt"))


def test_missing_point_fails(script):
    assert_fails(script("rejection.py", "rejection_integrator.txt", "--at", "50",
                        "--floor", "30"))


@pytest.mark.parametrize("name", [
    "rejection_flat.txt",
    "rejection_garbled.txt",
    "rejection_truncated.txt",
    "rejection_missing.txt",
])
def test_bad_input_fails(script, name):
    assert_fails(run_case(script, name))
