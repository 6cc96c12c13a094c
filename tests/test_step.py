import os

import numpy as np
import pytest

from conftest import assert_fails
import make_cases
import step
import wrdata

SEGMENT = 4e-6
INPUT_LEAVES = 0.01 * make_cases.EDGE


def settling_brute_force(tau):
    """1% settling of one ringing edge, found on a 10 ps grid against its value 4 us on."""
    t = np.arange(0, SEGMENT + 1e-12, 10e-12)
    error = make_cases.ringing(t, tau) - make_cases.ringing(np.array([SEGMENT]), tau)[0]
    last = t[np.flatnonzero(np.abs(error) > 0.01)[-1]]
    return (last - INPUT_LEAVES) * 1e9


SLOW = settling_brute_force(make_cases.SETTLE_TAU["slow"])
FAST = settling_brute_force(make_cases.SETTLE_TAU["fast"])


def tail_brute_force():
    """1% settling of the slow-tail edge against its value 10 us on, on a 10 ps grid."""
    t = np.arange(0, 10e-6 + 1e-12, 10e-12)
    response = make_cases.tail_edge(t, 1.0)
    error = response - response[-1]
    last = t[np.flatnonzero(np.abs(error) > 0.01)[-1]]
    return (last - INPUT_LEAVES) * 1e9


TAIL = tail_brute_force()


def doublet_brute_force():
    """1% settling of the doublet edge against its final value, on a 10 ps grid to 20 us."""
    t = np.arange(0, 20e-6 + 1e-12, 10e-12)
    response = make_cases.doublet_edge(t, 1.0)
    error = response - 1.0
    last = t[np.flatnonzero(np.abs(error) > 0.01)[-1]]
    return (last - INPUT_LEAVES) * 1e9


DOUBLET = doublet_brute_force()


def test_brute_force_values_differ():
    assert SLOW > 1.5 * FAST


@pytest.mark.parametrize("name, rise, fall", [
    ("step_settle_slow_rise.txt", SLOW, FAST),
    ("step_settle_slow_fall.txt", FAST, SLOW),
    ("step_feedthrough.txt", SLOW, FAST),
    ("step_end_step.txt", SLOW, FAST),
])
def test_settling_worst_edge(script, name, rise, fall):
    run = script("step.py", name, "--settle", "0.1")
    assert run.code == 0
    assert run.names() == ["settle_ns", "settle_rise_ns", "settle_fall_ns"]
    assert run.figures["settle_rise_ns"] == pytest.approx(rise, abs=2.0)
    assert run.figures["settle_fall_ns"] == pytest.approx(fall, abs=2.0)
    assert run.figures["settle_ns"] == pytest.approx(max(rise, fall), abs=2.0)


# A 3% tail of 1 us on 10 us segments, and a 4% doublet tail of 600 ns on 4 us segments whose
# last microsecond moves by 3 times the quiet limit. The doublet's rest is 7 uV at the next edge,
# and its figure comes out against the extrapolated final value.
@pytest.mark.parametrize("name, expected, low, high", [
    ("step_tail_long.txt", TAIL, 1090, 1110),
    ("step_tail_doublet.txt", DOUBLET, 820, 845),
])
def test_slow_tails_measured(script, name, expected, low, high):
    assert low < expected < high
    run = script("step.py", name, "--settle", "0.1")
    assert run.code == 0
    assert run.figures["settle_rise_ns"] == pytest.approx(expected, abs=2.0)
    assert run.figures["settle_fall_ns"] == pytest.approx(expected, abs=2.0)


def test_slow_tail_cut_by_next_edge(script):
    # the same tail 3 us between edges would read about 960 ns against the output at the next
    # edge, and its extrapolated rest could still move the figure by far more than 1%
    run = script("step.py", "step_tail_short.txt", "--settle", "0.1")
    assert_fails(run)
    assert "rising 0.1 V edge at 1 us: output still moving" in run.stderr
    assert "could move the settling time" in run.stderr


def test_doublet_tail_moves_past_quiet_limit():
    # the case reaches the extrapolation only if its last microsecond moves past the quiet limit
    path = os.path.join(os.path.dirname(make_cases.__file__), "step_tail_doublet.txt")
    table = wrdata.read_table(path, 3)
    time, output = table[:, 0], table[:, 2]
    last = np.flatnonzero(time < 5e-6)[-2]
    window = output[(time >= time[last] - step.QUIET_WINDOW) & (time <= time[last])]
    drift = np.max(np.abs(window - output[last]))
    assert drift > 2 * step.QUIET_SHARE * step.SETTLE_BAND * 0.1


def test_segment_shorter_than_quiet_window():
    # an ideal follower is quiet at once, but 0.5 us after the edge proves nothing
    time = np.arange(0, 3e-6, 1e-9)
    source = 0.85 + 0.1 * np.clip((time - 1e-6) / 5e-9, 0, 1) \
        - 0.1 * np.clip((time - 1.5e-6) / 5e-9, 0, 1)
    with pytest.raises(wrdata.MeasureError, match="too short"):
        step.measure_steps(time, source, source.copy(), settle_step=0.1)


@pytest.mark.parametrize("name, rise, fall", [
    ("step_combined.txt", 0.8, 0.5),
    ("step_slew_slow_rise.txt", 0.5, 0.8),
])
def test_slew_slower_edge(script, name, rise, fall):
    run = script("step.py", name, "--slew", "0.4")
    assert run.code == 0
    assert run.names() == ["slew_v_per_us", "slew_rise_v_per_us", "slew_fall_v_per_us"]
    assert run.figures["slew_rise_v_per_us"] == pytest.approx(rise, rel=0.002)
    assert run.figures["slew_fall_v_per_us"] == pytest.approx(fall, rel=0.002)
    assert run.figures["slew_v_per_us"] == pytest.approx(min(rise, fall), rel=0.002)


def test_settling_and_slew_together(script):
    # the 0.3 V edge between the two groups belongs to neither kind
    run = script("step.py", "step_combined.txt", "--settle", "0.1", "--slew", "0.4")
    assert run.code == 0
    assert run.names() == ["settle_ns", "settle_rise_ns", "settle_fall_ns",
                           "slew_v_per_us", "slew_rise_v_per_us", "slew_fall_v_per_us"]
    assert run.figures["settle_ns"] == pytest.approx(SLOW, abs=2.0)
    assert run.figures["slew_v_per_us"] == pytest.approx(0.5, rel=0.002)


@pytest.mark.parametrize("name, args, reason", [
    ("step_flat.txt", ["--settle", "0.1"], "output moved"),
    ("step_short.txt", ["--settle", "0.1"], "output moved"),
    ("step_clipped.txt", ["--slew", "0.4"], "output moved"),
    ("step_truncated.txt", ["--settle", "0.1"], "still moving"),
    ("step_garbled.txt", ["--settle", "0.1"], "not a number"),
    ("step_rising_only.txt", ["--settle", "0.1"], "no falling edge"),
    ("step_settle_slow_rise.txt", ["--slew", "0.4"], "no rising edge"),
    ("step_missing.txt", ["--settle", "0.1"], "not found"),
])
def test_bad_input_fails(script, name, args, reason):
    run = script("step.py", name, *args)
    assert_fails(run)
    assert reason in run.stderr


def test_edges_found_in_combined_run():
    path = os.path.join(os.path.dirname(make_cases.__file__), "step_combined.txt")
    table = wrdata.read_table(path, 3)
    edges = step.find_edges(table[:, 0], table[:, 1])
    sizes = [round(table[end, 1] - table[start, 1], 6) for start, end in edges]
    assert sizes == [0.1, -0.1, -0.3, 0.4, -0.4]
    starts = [table[start, 0] for start, _ in edges]
    assert starts == pytest.approx([1e-6, 5e-6, 9e-6, 13e-6, 17e-6], abs=1e-12)
