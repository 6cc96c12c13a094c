import os

import pytest

from conftest import CASES, assert_fails
import make_loff_cases

THRESHOLDS = ["upper_rising_mv", "upper_falling_mv", "lower_falling_mv", "lower_rising_mv",
              "hysteresis_mv", "window_mv"]
OPEN = ["--open-ms", "10", "--periods", "3", "--crossing-ms", "1"]


def test_generator_reproduces_committed_files():
    for name, text in make_loff_cases.cases().items():
        with open(os.path.join(CASES, name), encoding="ascii", newline="") as handle:
            assert handle.read() == text, f"{name} differs from its generator's output"


@pytest.mark.parametrize("name, trips", [
    ("sweep_upper_narrow.txt", make_loff_cases.UPPER_NARROW),
    ("sweep_lower_narrow.txt", make_loff_cases.LOWER_NARROW),
])
def test_trip_points(script, name, trips):
    run = script("loff_thresholds.py", f"loff/{name}")
    assert run.code == 0
    assert run.names() == THRESHOLDS
    upper_rise, upper_fall, lower_fall, lower_rise = (1e3 * value for value in trips)
    for figure, expected in zip(THRESHOLDS, trips):
        assert run.figures[figure] == pytest.approx(1e3 * expected, abs=0.05)
    assert run.figures["hysteresis_mv"] == pytest.approx(
        min(upper_rise - upper_fall, lower_rise - lower_fall), abs=0.05)
    assert run.figures["window_mv"] == pytest.approx(min(upper_rise, -lower_fall), abs=0.05)


def test_direction_aware_flag_reads_the_same(script):
    # the generator of the backwards case, run on the right loop, gives upper_narrow's figures
    run = script("loff_thresholds.py", "loff/sweep_by_direction.txt")
    assert run.code == 0
    for figure, expected in zip(THRESHOLDS, make_loff_cases.UPPER_NARROW):
        assert run.figures[figure] == pytest.approx(1e3 * expected, abs=0.05)


def test_backwards_loop_fails(script):
    run = script("loff_thresholds.py", "loff/sweep_backwards.txt")
    assert_fails(run)
    assert "runs backwards" in run.stderr


def test_no_hysteresis_reads_zero(script):
    run = script("loff_thresholds.py", "loff/sweep_no_hysteresis.txt")
    assert run.code == 0
    assert run.figures["hysteresis_mv"] == pytest.approx(0, abs=0.05)


@pytest.mark.parametrize("name", [
    "sweep_lower_only.txt", "sweep_inverted.txt", "sweep_chatter.txt",
    "sweep_garbled.txt", "sweep_truncated.txt", "sweep_missing.txt",
])
def test_bad_sweep_fails(script, name):
    assert_fails(script("loff_thresholds.py", f"loff/{name}"))


@pytest.mark.parametrize("name, duties", [
    ("open_falling.txt", make_loff_cases.DUTIES_FALLING),
    ("open_rising.txt", make_loff_cases.DUTIES_RISING),
])
def test_worst_period(script, name, duties):
    run = script("loff_open.py", f"loff/{name}", *OPEN)
    assert run.code == 0
    assert run.names() == ["open_high_fraction", "open_high_fraction_1", "open_high_fraction_2",
                           "open_high_fraction_3", "open_stray_edges", "detect_ms"]
    for number, duty in enumerate(duties, start=1):
        assert run.figures[f"open_high_fraction_{number}"] == pytest.approx(duty, abs=5e-3)
    assert run.figures["open_high_fraction"] == pytest.approx(min(duties), abs=5e-3)
    assert run.figures["detect_ms"] == pytest.approx(make_loff_cases.DETECT_MS, abs=0.02)


def test_dips_at_the_crossings(script):
    run = script("loff_open.py", "loff/open_dips.txt", *OPEN)
    assert run.code == 0
    share = 1 - 2 * make_loff_cases.DIP_MS / make_loff_cases.PERIOD_MS
    for number in (1, 2, 3):
        assert run.figures[f"open_high_fraction_{number}"] == pytest.approx(share, abs=5e-3)
    assert run.figures["open_stray_edges"] == 0


@pytest.mark.parametrize("name, stray, worst", [
    ("open_chatter.txt", 10, 0.88),
    ("open_double_dip.txt", 1, 0.97),
])
def test_stray_edges_are_counted(script, name, stray, worst):
    # the share of each period stays above 0.75, so only the edges show the flag's fault
    run = script("loff_open.py", f"loff/{name}", *OPEN)
    assert run.code == 0
    assert run.figures["open_high_fraction"] == pytest.approx(worst, abs=5e-3)
    assert run.figures["open_stray_edges"] == stray


def test_never_high_reads_zero(script):
    run = script("loff_open.py", "loff/open_never.txt", *OPEN)
    assert run.code == 0
    assert run.figures["open_high_fraction"] == 0
    assert run.figures["detect_ms"] == pytest.approx(80)
    assert "never went high" in run.stderr


@pytest.mark.parametrize("name, options", [
    ("open_short.txt", OPEN),
    ("open_garbled.txt", OPEN),
    ("open_missing.txt", OPEN),
    ("open_falling.txt", ["--open-ms", "10", "--periods", "0", "--crossing-ms", "1"]),
    ("open_falling.txt", ["--open-ms", "10", "--periods", "3", "--crossing-ms", "5"]),
    ("open_falling.txt", ["--open-ms", "10", "--periods", "3"]),
])
def test_bad_open_record_fails(script, name, options):
    assert_fails(script("loff_open.py", f"loff/{name}", *options))
