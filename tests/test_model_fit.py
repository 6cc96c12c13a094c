import os

import numpy as np
import pytest

from conftest import CASES
import make_cases
import model_bench
import model_fit
import wrdata


def fit_file(name):
    table = wrdata.read_table(os.path.join(CASES, name), 3)
    return model_fit.fit_loop(table[:, 0], table[:, 1] + 1j * table[:, 2])


@pytest.mark.parametrize("name, known", [
    ("model_loop_lhp.txt", make_cases.MODEL_LOOP),
    ("model_loop_rhp.txt", make_cases.MODEL_LOOP_RHP),
])
def test_fit_recovers_known_poles_and_zero(name, known):
    result = fit_file(name)
    for key in ("a0", "p1_hz", "p2_hz", "z1_hz"):
        assert result[key] == pytest.approx(known[key], rel=1e-4), key
    assert result["error_db"] < 1e-3 and result["error_deg"] < 1e-2


def test_fit_orders_the_poles():
    # the same response with the poles given the other way round
    grid = make_cases.log_grid(*make_cases.STANDARD_GRID)
    known = dict(make_cases.MODEL_LOOP, p1_hz=2e6, p2_hz=20.0)
    result = model_fit.fit_loop(grid, make_cases.pole_zero(grid, **known))
    assert result["p1_hz"] == pytest.approx(20.0, rel=1e-4)
    assert result["p2_hz"] == pytest.approx(2e6, rel=1e-4)


def test_fit_refuses_a_response_it_cannot_follow():
    # a resonance near crossover is no two-pole response
    table = wrdata.read_table(os.path.join(CASES, "loop_multiple.txt"), 3)
    with pytest.raises(wrdata.MeasureError, match="miss the loop gain"):
        model_fit.fit_loop(table[:, 0], table[:, 1] + 1j * table[:, 2])


def test_fit_refuses_a_zero_out_of_reach():
    grid = make_cases.log_grid(*make_cases.STANDARD_GRID)
    loop = make_cases.two_pole(grid, 1e5, 20.0, 3e6)
    with pytest.raises(wrdata.MeasureError, match="sign is undecided"):
        model_fit.fit_loop(grid, loop)


@pytest.mark.parametrize("name, reason", [
    ("model_loop_truncated.txt", "truncated"),
    ("model_loop_garbled.txt", "not a number"),
    ("model_loop_no_crossing.txt", "no crossover"),
    ("model_loop_missing.txt", "not found"),
])
def test_bad_loop_input_fails(name, reason):
    with pytest.raises(wrdata.MeasureError, match=reason):
        fit_file(name)


def test_fit_refuses_values_that_are_not_finite():
    grid = make_cases.log_grid(*make_cases.STANDARD_GRID)
    loop = make_cases.pole_zero(grid, **make_cases.MODEL_LOOP)
    loop[200] = np.nan
    with pytest.raises(wrdata.MeasureError):
        model_fit.fit_loop(grid, loop)


# slew scaling, rise and fall unequal in both orders

@pytest.mark.parametrize("target, measured, parameters, expected", [
    ((1.0, 0.5), (0.8, 0.5), (1.2, 0.6), (1.5, 0.6)),
    ((0.5, 1.0), (0.5, 0.8), (0.6, 1.2), (0.6, 1.5)),
])
def test_slew_scaling(target, measured, parameters, expected):
    assert model_fit.scale_slews(parameters, target, measured) == pytest.approx(expected)
    assert not model_fit.converged(target, measured, 1e-3)
    assert model_fit.converged(target, target, 1e-3)


# the bench's own parsing

def test_printed_values():
    text = "Doing analysis\noffset_v = 4.5E-04\nswing_high_v = 1.79\n"
    assert model_bench.printed(text, ("offset_v", "swing_high_v"), "deck") == {
        "offset_v": 4.5e-4, "swing_high_v": 1.79}


@pytest.mark.parametrize("text, reason", [
    ("offset_v = 1.2.3\n", "not a number"),
    ("offset_v = 1\noffset_v = 2\n", "printed twice"),
    ("swing_high_v = 1\n", "not printed: offset_v"),
    ("offset_v = nan\n", "not finite"),
])
def test_printed_values_refused(text, reason):
    with pytest.raises(model_bench.BenchError, match=reason):
        model_bench.printed(text, ("offset_v",), "deck")


def test_bench_needs_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main() == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "not set: SIGNOFF_DIR" in captured.err


# integrator of the common-mode network, seen from RLD with SUM held

def integrator_admittance(cs, cf, rz, frequency=np.logspace(2, 5, 16)):
    s = 2j * np.pi * frequency
    return 2 * np.pi * frequency, s * cs + s * cf / (1 + s * rz * cf)


@pytest.mark.parametrize("cs, cf, rz", [
    (3.6e-12, 21.9e-12, 9.9e6),
    (21.9e-12, 3.6e-12, 9.9e6),
    (3.6e-12, 21.9e-12, 2.0e6),
])
def test_integrator_recovers_cs_cf_and_rz(cs, cf, rz):
    omega, admittance = integrator_admittance(cs, cf, rz)
    values = model_bench.integrator(omega, admittance)
    assert values["cs_f"] == pytest.approx(cs, rel=1e-4)
    assert values["cf_f"] == pytest.approx(cf, rel=1e-4)
    assert values["rz_ohm"] == pytest.approx(rz, rel=1e-4)


def test_integrator_refuses_a_network_of_another_shape():
    # Rz in series with both capacitors: no frequency gives back a capacitive admittance
    frequency = np.logspace(2, 5, 16)
    s = 2j * np.pi * frequency
    admittance = 1 / (9.9e6 + 1 / (s * 25.5e-12))
    with pytest.raises(model_bench.BenchError, match="integrator"):
        model_bench.integrator(2 * np.pi * frequency, admittance)


def test_integrator_refuses_a_garbled_point():
    omega, admittance = integrator_admittance(3.6e-12, 21.9e-12, 9.9e6)
    admittance[5] *= 1.2
    with pytest.raises(model_bench.BenchError, match="only within"):
        model_bench.integrator(omega, admittance)


# lead-off window of the driver model

def test_lead_off_window_averages_both_sides():
    trips = {"upper_rising": 0.056, "upper_falling": 0.029, "lower_falling": -0.054,
             "lower_rising": -0.031}
    window = model_bench.lead_off_window(trips)
    assert window["loff_trip_v"] == pytest.approx(0.055)
    assert window["loff_release_v"] == pytest.approx(0.030)


def test_lead_off_window_refuses_no_hysteresis():
    # release points outside the trip points, as with the rising and falling edges swapped
    trips = {"upper_rising": 0.029, "upper_falling": 0.056, "lower_falling": -0.031,
             "lower_rising": -0.054}
    with pytest.raises(model_bench.BenchError, match="do not make a window"):
        model_bench.lead_off_window(trips)


# mains rejection of the driver model's record

def cm_record(name):
    table = wrdata.read_table(os.path.join(CASES, "model", name), 3)
    return model_fit.mains_rejection(table[:, 0], table[:, 1], table[:, 2],
                                     make_cases.MODEL_CM["hz"], make_cases.MODEL_CM["end_s"])


def test_mains_rejection_known_ratio():
    rejection, change = cm_record("cm_loop_settled.txt")
    known = 20 * np.log10(make_cases.MODEL_CM["passive_v"] / make_cases.MODEL_CM["driven_v"])
    assert rejection == pytest.approx(known, abs=1e-4)
    # the start-up transient still leaks 0.5 uV into the earlier window, at 10 ms
    assert abs(change) < 1e-3


@pytest.mark.parametrize("name, reason", [
    ("cm_loop_unsettled.txt", "not settled"),
    ("cm_loop_short.txt", "record ends at 30 ms"),
    ("cm_loop_truncated.txt", "truncated"),
    ("cm_loop_garbled.txt", "not a number"),
])
def test_mains_rejection_refuses(name, reason):
    with pytest.raises(wrdata.MeasureError, match=reason):
        cm_record(name)


def test_mains_rejection_needs_whole_periods():
    time = np.arange(401) * 1.5e-4
    tone = np.sin(2 * np.pi * 50 * time)
    with pytest.raises(wrdata.MeasureError, match="even number of samples"):
        model_fit.mains_rejection(time, tone, 2 * tone, 50.0, time[-1])
