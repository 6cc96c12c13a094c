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


# wake-up, counted from PD's last fall
WAKE_COLD = 60 * math.log(100)
# body at release: 0.9 V times exp(-500/200), then tau 40 us back to mid-rail
WAKE_TOGGLE = 40 * math.log((0.9 - 0.9 * math.exp(-2.5)) / 0.009)
# the second pulse, 200 us long, counts, not the first
WAKE_TWICE = 40 * math.log((0.9 - 0.9 * math.exp(-1.0)) / 0.009)


@pytest.mark.parametrize("name, expected", [
    ("wake_cold.txt", WAKE_COLD),
    ("wake_toggle.txt", WAKE_TOGGLE),
    ("wake_twice.txt", WAKE_TWICE),
])
def test_wake(script, name, expected):
    run = script("startup.py", "--from-pd", "--least-run-us", "1050", name)
    assert run.code == 0
    assert run.names() == ["start_us", f"start_{name[:-4]}_us"]
    assert run.figures["start_us"] == pytest.approx(expected, abs=0.5)
    assert run.stderr == ""


@pytest.mark.parametrize("files", [
    ["wake_cold.txt", "wake_toggle.txt"],
    ["wake_toggle.txt", "wake_cold.txt"],
])
def test_wake_slower_file(script, files):
    run = script("startup.py", "--from-pd", *files)
    assert run.code == 0
    assert run.figures["start_us"] == pytest.approx(max(WAKE_COLD, WAKE_TOGGLE), abs=0.5)


def test_wake_never_settles(script):
    # the run goes on 1100 us past PD's fall, so the figure fails the 1 ms row
    run = script("startup.py", "--from-pd", "--least-run-us", "1050", "wake_never.txt")
    assert run.code == 0
    assert run.figures["start_us"] == pytest.approx(1100, abs=0.01)
    assert "never settled" in run.stderr


@pytest.mark.parametrize("args, reason", [
    (["wake_stays_high.txt"], "never falls"),
    (["wake_ends_high.txt"], "ends high"),
    (["--least-run-us", "1050", "wake_short.txt"], "short of 1050 us"),
    (["startup_fast.txt"], "expected 4"),
    (["wake_garbled.txt"], "not a number"),
    (["wake_missing.txt"], "not found"),
])
def test_wake_bad_input_fails(script, args, reason):
    run = script("startup.py", "--from-pd", *args)
    assert_fails(run)
    assert reason in run.stderr


def test_wake_record_without_option_fails(script):
    assert_fails(script("startup.py", "wake_cold.txt"))
