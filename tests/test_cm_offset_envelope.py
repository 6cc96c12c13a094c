import pytest

from conftest import assert_fails

SETTLE = ["--settle", "0.02"]


def envelope(script, folder, *offsets):
    return script("cm_offset_envelope.py", folder, "--offsets", *offsets, *SETTLE)


def test_ladder(script):
    run = envelope(script, "offset_ladder", "0", "0.025", "0.05", "0.075", "-0.025", "-0.05")
    assert run.code == 0
    assert run.figures["held_positive_mv"] == pytest.approx(50)
    assert run.figures["held_negative_mv"] == pytest.approx(25)
    assert run.figures["held_mv"] == pytest.approx(25)
    assert run.figures["loff_peak_pct"] < 10
    assert run.figures["zero_held"] == 1


def test_clipped_with_no_offset(script):
    run = envelope(script, "offset_ladder_clipped", "0", "0.025", "-0.025")
    assert run.code == 0
    assert run.figures["zero_held"] == 0
    assert run.figures["held_mv"] == 0
    assert run.figures["rejection_db"] < 30


@pytest.mark.parametrize("folder, offsets", [
    # the positive side never fails, so the envelope is not bracketed
    ("offset_ladder", ["0", "0.025", "0.05", "-0.025", "-0.05"]),
    ("offset_ladder", ["0", "0.1", "-0.025", "-0.05"]),
    ("offset_ladder", ["0.025", "0", "-0.05"]),
    ("offset_ladder", ["0", "0.05", "0.025", "-0.05"]),
    ("offset_ladder", ["0", "0.025", "0.05", "0.075"]),
    ("offset_ladder_truncated", ["0", "0.025", "-0.025"]),
])
def test_bad_ladder_fails(script, folder, offsets):
    assert_fails(envelope(script, folder, *offsets))
