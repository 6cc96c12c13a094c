import math

import pytest

from conftest import assert_fails
from make_cases import BIAS_DELAY, BIAS_OPERATING, BIAS_RUN, BIAS_TAU

KNOWN_US = (BIAS_DELAY + BIAS_TAU * math.log(10)) * 1e6


def run_case(script, name):
    return script("bias_start.py", name, "--min-ua", "0.2")


@pytest.mark.parametrize("name", ["bias_start_normal.txt", "bias_start_spike.txt"])
def test_known_start(script, name):
    # the spike reaches 90% early and falls back, so only the last rise counts
    run = run_case(script, name)
    assert run.code == 0
    assert run.names() == ["start_us", "bias_ua"]
    assert run.figures["start_us"] == pytest.approx(KNOWN_US, abs=0.02)
    assert run.figures["bias_ua"] == pytest.approx(BIAS_OPERATING * 1e6)
    assert run.stderr == ""


def test_bias_that_never_starts(script):
    # judged against the op, not against its own flat final value, so it reads the run's length
    run = run_case(script, "bias_start_dead.txt")
    assert run.code == 0
    assert run.figures["start_us"] == pytest.approx(BIAS_RUN * 1e6)
    assert "never reached" in run.stderr


@pytest.mark.parametrize("name", [
    "bias_start_dead_op.txt",
    "bias_start_other_state.txt",
    "bias_start_from_op.txt",
    "bias_start_garbled.txt",
    "bias_start_missing.txt",
])
def test_bad_record_fails(script, name):
    assert_fails(run_case(script, name))


def test_floor_is_required(script):
    run = script("bias_start.py", "bias_start_normal.txt")
    assert run.code == 2
