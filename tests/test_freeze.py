import os

import pytest

from conftest import CASES, assert_fails
import make_freeze_cases

FIGURES = ["closed_us", "upper_mv", "lower_mv", "open_mv", "open_mv"]


def test_generator_reproduces_committed_files():
    for name, text in make_freeze_cases.cases().items():
        with open(os.path.join(CASES, name), encoding="ascii", newline="") as handle:
            assert handle.read() == text, f"{name} differs from its generator's output"


def test_thresholds(script):
    run = script("freeze_threshold.py", "freeze/sweep_normal.txt")
    assert run.code == 0
    assert run.names() == FIGURES
    assert run.figures["closed_us"] == pytest.approx(1e6 * make_freeze_cases.CLOSED, rel=1e-6)
    assert run.figures["upper_mv"] == pytest.approx(1e3 * make_freeze_cases.UPPER, abs=0.01)
    assert run.figures["lower_mv"] == pytest.approx(1e3 * make_freeze_cases.LOWER, abs=0.01)
    # both sides are printed as open_mv; the dictionary keeps the last, the lower side's
    values = [float(line.split(" = ")[1]) for line in run.stdout.splitlines()
              if line.startswith("open_mv")]
    assert values == pytest.approx([1e3 * make_freeze_cases.UPPER,
                                    -1e3 * make_freeze_cases.LOWER], abs=0.01)


@pytest.mark.parametrize("name, reason", [
    ("sweep_never_opens.txt", "never opens"),
    ("sweep_closes_again.txt", "closes again"),
    ("sweep_open_at_vmid.txt", "with SUM at VMID"),
    ("sweep_narrow.txt", "covers only"),
    ("sweep_garbled.txt", "not a number"),
    ("sweep_truncated.txt", "truncated"),
])
def test_bad_sweep_fails(script, name, reason):
    run = script("freeze_threshold.py", f"freeze/{name}")
    assert_fails(run)
    assert reason in run.stderr
