import math
import os

import numpy as np
import pytest

from conftest import CASES, assert_fails
import loop_gain
import make_cases
import wrdata


def brute_force(model, start=1e-3, stop=1e8):
    """Every 0 dB crossing of a loop-gain model as (frequency, margin), found on a dense
    grid and refined by bisection on the model itself."""
    grid = np.logspace(math.log10(start), math.log10(stop), 200001)
    loop = model(grid)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    above = np.abs(loop) > 1
    crossings = []
    for i in np.flatnonzero(above[:-1] != above[1:]):
        low, high = grid[i], grid[i + 1]
        for _ in range(60):
            middle = math.sqrt(low * high)
            if (abs(model(np.array([middle]))[0]) > 1) == above[i]:
                low = middle
            else:
                high = middle
        frequency = math.sqrt(low * high)
        value = model(np.array([frequency]))[0]
        # wrap the exact phase next to the dense grid's unwrapped one
        exact = math.degrees(np.angle(value))
        exact += 360 * round((phase[i] - exact) / 360)
        crossings.append((frequency, 180 + exact))
    return crossings


def two_pole_closed_form(a0, p1, p2):
    # |T| = 1 gives x^2/(p1 p2)^2 + x (1/p1^2 + 1/p2^2) + 1 - a0^2 = 0 in x = f^2
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1**2 + 1 / p2**2, 1 - a0**2
    ugf = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(ugf / p1) + math.atan(ugf / p2))
    return ugf, margin


def test_two_pole(script):
    ugf, margin = two_pole_closed_form(31623.0, 60.0, 3e6)
    run = script("loop_gain.py", "loop_two_pole.txt")
    assert run.code == 0
    assert run.names() == ["gain_db", "ugf_mhz", "pm_deg"]
    assert run.figures["gain_db"] == pytest.approx(20 * math.log10(31623.0), abs=0.01)
    assert run.figures["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=0.005)
    assert run.figures["pm_deg"] == pytest.approx(margin, abs=0.3)


def test_ifpc_nodal_model(script):
    (ugf, margin), = brute_force(make_cases.ifpc)
    run = script("loop_gain.py", "loop_ifpc.txt")
    assert run.code == 0
    assert run.figures["gain_db"] == pytest.approx(
        20 * math.log10(abs(make_cases.ifpc(np.array([1e-3]))[0])), abs=0.01)
    assert run.figures["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=0.005)
    assert run.figures["pm_deg"] == pytest.approx(margin, abs=0.3)


def test_ifpc_model_zero():
    # With the internal poles and the first stage's own load pushed out, the nodal
    # model must vanish at s = -2 pi z1 with z1 = Gm1 gm13/((gmf - Gm1) Cc).
    ideal = dict(make_cases.IFPC, c1=1e-18, first_stage_db=300.0,
                 nff_pole_hz=1e15, cascode_pole_hz=1e15)
    zero = make_cases.ifpc_zero_hz(ideal)
    assert 4e6 < zero < 6e6
    at_zero, beside = make_cases.ifpc(np.array([1j * zero, 2j * zero]), ideal)
    assert abs(at_zero) < 1e-6 * abs(beside)


def test_multiple_crossings(script):
    crossings = brute_force(make_cases.resonant)
    assert len(crossings) == 3
    run = script("loop_gain.py", "loop_multiple.txt")
    assert run.code == 0
    assert run.figures["ugf_mhz"] == pytest.approx(max(f for f, _ in crossings) / 1e6, rel=0.005)
    assert run.figures["pm_deg"] == pytest.approx(min(m for _, m in crossings), abs=1.0)
    assert "3 times" in run.stderr


@pytest.mark.parametrize("name, reason", [
    ("loop_always_above.txt", "last point"),
    ("loop_below_start.txt", "first point"),
    ("loop_inverted.txt", "positive real"),
    ("loop_truncated.txt", "no newline"),
    ("loop_garbled.txt", "not a number"),
    ("loop_missing.txt", "not found"),
])
def test_bad_input_fails(script, name, reason):
    run = script("loop_gain.py", name)
    assert_fails(run)
    assert reason in run.stderr


def test_double_injection(script):
    ugf, margin = two_pole_closed_form(31623.0, 60.0, 3e6)
    run = script("loop_gain.py", "loop_injected_voltage.txt",
                 "--current", "loop_injected_current.txt", "--single")
    assert run.code == 0
    assert run.figures["gain_db"] == pytest.approx(20 * math.log10(31623.0), abs=0.01)
    assert run.figures["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=0.005)
    assert run.figures["pm_deg"] == pytest.approx(margin, abs=0.3)

    # the voltage injection alone reads the loaded loop, 20 deg too much margin
    alone = script("loop_gain.py", "loop_injected_voltage.txt")
    assert alone.code == 0
    assert alone.figures["pm_deg"] > margin + 15


def test_double_injection_either_order(script):
    forward = script("loop_gain.py", "loop_injected_voltage.txt",
                     "--current", "loop_injected_current.txt")
    backward = script("loop_gain.py", "loop_injected_current.txt",
                      "--current", "loop_injected_voltage.txt")
    assert forward.code == backward.code == 0
    assert forward.figures == pytest.approx(backward.figures, rel=1e-6)


def test_single_refuses_several_crossings(script):
    run = script("loop_gain.py", "loop_multiple.txt", "--single")
    assert_fails(run)
    assert "3 times" in run.stderr


def test_single_takes_one_crossing(script):
    ugf, margin = two_pole_closed_form(31623.0, 60.0, 3e6)
    run = script("loop_gain.py", "loop_two_pole.txt", "--single")
    assert run.code == 0
    assert run.figures["pm_deg"] == pytest.approx(margin, abs=0.3)


@pytest.mark.parametrize("voltage, current, reason", [
    ("loop_injected_voltage.txt", "loop_injected_current_short.txt", "frequencies differ"),
    ("loop_injected_voltage_truncated.txt", "loop_injected_current.txt", "no newline"),
    ("loop_injected_voltage.txt", "loop_garbled.txt", "not a number"),
    ("loop_injected_voltage.txt", "loop_injected_missing.txt", "not found"),
])
def test_bad_injection_fails(script, voltage, current, reason):
    run = script("loop_gain.py", voltage, "--current", current)
    assert_fails(run)
    assert reason in run.stderr


def test_phase_passing_plus_180_above_0db_is_refused():
    # A0 over a right-half-plane pole pair at 200 Hz and a pole at 10 Hz: the phase rises
    # through +180 deg at high gain and the margin would read 270 deg
    frequency = np.logspace(-3, 8, 441)
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * 200
    loop = 1e5 / (1 + s / (2 * np.pi * 10)) * w0 ** 2 / (s ** 2 - s * w0 / 2 + w0 ** 2)
    with pytest.raises(wrdata.MeasureError, match="outside -180 to 180 deg"):
        loop_gain.measure_loop(frequency, loop)


@pytest.mark.parametrize("name, flipped", [("high", "voltage"), ("low", "current")])
def test_injection_records_hold_their_sign(script, name, flipped):
    ugf, margin = two_pole_closed_form(31623.0, 60.0, 3e6)
    right = script("loop_gain.py", f"loop_{name}_voltage.txt",
                   "--current", f"loop_{name}_current.txt")
    assert right.code == 0
    assert right.figures["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert right.figures["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=0.005)

    # one record's sign flipped, in both orders
    records = {"voltage": f"loop_{name}_voltage.txt", "current": f"loop_{name}_current.txt"}
    records[flipped] = f"loop_{name}_{flipped}_flipped.txt"
    for first, second in ((records["voltage"], records["current"]),
                          (records["current"], records["voltage"])):
        run = script("loop_gain.py", first, "--current", second)
        assert_fails(run)
        assert f"loop_{name}_{flipped}_flipped.txt: phase at the first point" in run.stderr


def test_flipped_record_passes_combined_checks():
    # the slip that the check of each record is there for: combined, the flipped pair passes
    # every check on the loop gain itself and reads a margin far from the true 61 deg
    table = wrdata.read_table(os.path.join(CASES, "loop_high_voltage_flipped.txt"), 3)
    other = wrdata.read_table(os.path.join(CASES, "loop_high_current.txt"), 3)
    loop = loop_gain.combine_injections(table[:, 1] + 1j * table[:, 2],
                                        other[:, 1] + 1j * other[:, 2])
    result = loop_gain.measure_loop(table[:, 0], loop)
    assert result["pm_deg"] > 140
