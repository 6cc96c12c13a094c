import math

import pytest

from conftest import assert_fails

RUN_PAST_RAMP_US = 1100


def closed_form(ramp_us, tau_us):
    # body starts at the true ramp end and the measurement from 99.9% of it
    return ramp_us + tau_us * math.log(100) - 0.999 * ramp_us


FAST = closed_form(1, 80)
SLOW = closed_form(1000, 40)


def test_normal_start(script):
    run = script("startup.py", "startup_fast.txt")
    assert run.code == 0
    assert run.names() == ["start_us", "start_startup_fast_us"]
    assert run.figures["start_us"] == pytest.approx(FAST, abs=0.5)
    assert run.stderr == ""


@pytest.mark.parametrize("files", [
    ["startup_fast.txt", "startup_slow.txt"],
    ["startup_slow.txt", "startup_fast.txt"],
])
def test_slower_file(script, files):
    run = script("startup.py", *files)
    assert run.code == 0
    assert run.names() == ["start_us"] + [f"start_{name[:-4]}_us" for name in files]
    assert run.figures["start_startup_fast_us"] == pytest.approx(FAST, abs=0.5)
    assert run.figures["start_startup_slow_us"] == pytest.approx(SLOW, abs=0.5)
    assert run.figures["start_us"] == pytest.approx(max(FAST, SLOW), abs=0.5)


@pytest.mark.parametrize("name", ["startup_flat.txt", "startup_offset.txt"])
def test_never_settles(script, name):
    # the figure is the whole run past the ramp, which fails the 1 ms row
    run = script("startup.py", name, "startup_fast.txt")
    assert run.code == 0
    assert run.figures["start_us"] == pytest.approx(RUN_PAST_RAMP_US, abs=0.01)
    assert run.figures["start_us"] > 1000
    assert "never settled" in run.stderr


@pytest.mark.parametrize("files", [
    ["startup_garbled.txt"],
    ["startup_fast.txt", "startup_garbled.txt"],
    ["startup_missing.txt"],
])
def test_bad_input_fails(script, files):
    assert_fails(script("startup.py", *files))
