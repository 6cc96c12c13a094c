import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, ROOT
import make_cases
import model_bench
import model_fit
import step
import wrdata

MODEL = os.path.join(ROOT, "model")
PARAMS = os.path.join(CASES, "model")
TWO_PI = 2 * math.pi


def compile_bench(folder, name, *sources, options=()):
    """Build a testbench with Icarus. A missing iverilog fails the test, never skips it."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"missing tool: {tool}"
    binary = os.path.join(folder, f"{name}.vvp")
    completed = subprocess.run(["iverilog", "-g2012", *options, "-o", binary, *sources],
                               capture_output=True, text=True, timeout=60)
    assert completed.returncode == 0, completed.stderr
    return binary


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    amp = [os.path.join(MODEL, name) for name in ("rld_params.sv", "rld_amp.sv")]
    return {
        "amp": compile_bench(folder, "amp", *amp, os.path.join(ROOT, "tests", "rld_amp_tb.sv")),
        "follower": compile_bench(folder, "follower", *amp,
                                  os.path.join(MODEL, "rld_follower_tb.sv")),
        "driver": compile_bench(folder, "driver", *amp, os.path.join(MODEL, "rld_driver.sv"),
                                os.path.join(ROOT, "tests", "rld_driver_tb.sv")),
        "cm_loop": compile_bench(folder, "cm_loop", *amp, os.path.join(MODEL, "rld_driver.sv"),
                                 os.path.join(MODEL, "rld_cm_loop_tb.sv"),
                                 options=[f"-Prld_cm_loop_tb.STEP_NS={model_bench.CM_STEP_NS}"]),
    }


def simulate(binary, params, record, **plusargs):
    arguments = [f"+rld_params={params}", f"+record={record}"]
    arguments += [f"+{name}={value}" for name, value in plusargs.items()]
    return subprocess.run(["vvp", "-n", binary, *arguments], capture_output=True, text=True,
                          timeout=120)


def open_loop(benches, tmp_path, name, low, high, up_ns=100, down_ns=4000, end_ns=8000,
              inn=0.9):
    record = tmp_path / "open_loop.txt"
    completed = simulate(benches["amp"], os.path.join(PARAMS, name), record, inn=inn, low=low,
                         high=high, up_ns=up_ns, down_ns=down_ns, end_ns=end_ns)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    table = wrdata.read_table(str(record), 3)
    return table[:, 0], table[:, 1], table[:, 2]


def at(time, values, seconds):
    return values[int(np.argmin(np.abs(time - seconds)))]


# linear response

def test_dc_gain(benches, tmp_path):
    # A0 = 100, so 1 mV in gives 0.1 V out, and 25 tau after each edge it has settled
    time, _, out = open_loop(benches, tmp_path, "one_pole.txt", 0.9, 0.901)
    assert at(time, out, 3.99e-6) == pytest.approx(0.1, rel=1e-4)
    assert at(time, out, 7.99e-6) == pytest.approx(0.0, abs=1e-6)


def test_offset_adds_to_the_input(benches, tmp_path):
    time, _, out = open_loop(benches, tmp_path, "offset.txt", 0.9, 0.901)
    assert at(time, out, 3.99e-6) == pytest.approx(0.3, rel=1e-4)
    assert at(time, out, 7.99e-6) == pytest.approx(0.2, rel=1e-4)


def test_one_pole_time_constant(benches, tmp_path):
    time, _, out = open_loop(benches, tmp_path, "one_pole.txt", 0.9, 0.901)
    # ln of the distance to the final value falls at 1/tau between 20% and 95% of the move
    final = 0.1
    rise = (time > 0.2e-6) & (time < 3.9e-6) & (out > 0.2 * final) & (out < 0.95 * final)
    slope = np.polyfit(time[rise], np.log(final - out[rise]), 1)[0]
    assert -1 / slope == pytest.approx(1 / (TWO_PI * 1e6), rel=2e-3)


def pole_zero_ramp(time, start, size, a0, p1, p2, z1, edge=5e-9):
    """Exact response of A0 (1 + s/wz)/((1 + s/wp1)(1 + s/wp2)) to a linear ramp of 5 ns."""
    w1, w2, wz = TWO_PI * p1, TWO_PI * p2, TWO_PI * z1
    r1 = (1 - w1 / wz) / (1 - w1 / w2)
    r2 = (1 - w2 / wz) / (1 - w2 / w1)

    def integral(t):
        t = np.maximum(t, 0)
        return a0 * (t + r1 / w1 * (np.exp(-w1 * t) - 1) + r2 / w2 * (np.exp(-w2 * t) - 1))

    return size * (integral(time - start) - integral(time - start - edge)) / edge


@pytest.mark.parametrize("name, z1", [("zero_left.txt", 2e6), ("zero_right.txt", -2e6)])
def test_poles_and_signed_zero(benches, tmp_path, name, z1):
    time, _, out = open_loop(benches, tmp_path, name, 0.9, 0.91, down_ns=3000, end_ns=3000)
    exact = pole_zero_ramp(time, 100e-9, 0.01, 1.0, 1e6, 1e7, z1)
    # within 2% of the step, the most that the input's hold over one 1 ns model step can move
    # it against a 16 ns pole
    assert np.max(np.abs(out - exact)) < 0.02 * 0.01
    first = out[(time > 100e-9) & (time < 150e-9)]
    if z1 < 0:
        # a right-half-plane zero starts the output the wrong way
        assert np.min(first) < -1e-4
    else:
        assert np.min(first) >= 0


# slew and swing

SLEW_CASES = [("slew_fast_rise.txt", 1.0, 0.5), ("slew_slow_rise.txt", 0.5, 1.0)]


def slope(time, out, first, last, low, high):
    """Output slope in V/us over the samples between two levels, inside a time window."""
    window = (time > first) & (time < last) & (out > low) & (out < high)
    assert np.count_nonzero(window) > 100
    return np.polyfit(time[window], out[window], 1)[0] / 1e6


@pytest.mark.parametrize("name, rise, fall", SLEW_CASES)
def test_slew_limited_edges(benches, tmp_path, name, rise, fall):
    # 0.5 V is three times the 0.16 V at which a gain-bandwidth of 1 MHz reaches 1 V/us, so
    # both edges slew from rail to rail
    time, _, out = open_loop(benches, tmp_path, name, 0.4, 1.4, down_ns=4000, end_ns=8000,
                             inn=0.9)
    assert slope(time, out, 0.1e-6, 4e-6, 0.5, 1.3) == pytest.approx(rise, rel=2e-3)
    assert slope(time, out, 4e-6, 8e-6, 0.5, 1.3) == pytest.approx(-fall, rel=2e-3)


@pytest.mark.parametrize("name, rise, fall", SLEW_CASES)
def test_clipping_without_windup(benches, tmp_path, name, rise, fall):
    time, _, out = open_loop(benches, tmp_path, name, 0.4, 1.4, down_ns=4000, end_ns=8000,
                             inn=0.9)
    assert np.max(out) == pytest.approx(1.6, abs=1e-9)
    assert np.min(out[time > 0.1e-6]) == pytest.approx(0.2, abs=1e-9)
    assert at(time, out, 3.99e-6) == pytest.approx(1.6, abs=1e-9)
    # the output leaves the rail as soon as the input turns, at the falling slew
    assert at(time, out, 4.2e-6) == pytest.approx(1.6 - fall * 0.195, abs=0.01)
    assert at(time, out, 7.99e-6) == pytest.approx(0.2, abs=1e-9)


# follower and driver

def follower_settling_ns(a0, p1, p2, size, edge=5e-9):
    """1% settling of a follower around A0/((1 + s/wp1)(1 + s/wp2)) after a 5 ns ramp, from its
    two closed-loop poles, timed from where the input has moved 1% as step.py times it."""
    w1, w2 = TWO_PI * p1, TWO_PI * p2
    s1, s2 = np.roots([1 / (w1 * w2), 1 / w1 + 1 / w2, 1 + a0])
    final = a0 / (1 + a0)

    def integral(t):
        t = np.maximum(t, 0)
        return final * (t + (s2 / s1 * (np.exp(s1 * t) - 1) - s1 / s2 * (np.exp(s2 * t) - 1))
                        / (s1 - s2))

    time = np.arange(0, 3e-6, 10e-12)
    response = size * (integral(time) - integral(time - edge)).real / edge
    last = time[np.flatnonzero(np.abs(response - size * final) > 0.01 * size)[-1]]
    return (last - 0.01 * edge) * 1e9


def test_follower_record_settles(benches, tmp_path):
    record = tmp_path / "follower.txt"
    completed = simulate(benches["follower"], os.path.join(PARAMS, "slew_fast_rise.txt"), record,
                         vdd=1.8, end_us=14)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    table = wrdata.read_table(str(record), 3)
    assert table[-1, 0] == pytest.approx(14e-6)
    figures = dict(step.measure_steps(table[:, 0], table[:, 1], table[:, 2], settle_step=0.1))
    # A gain-bandwidth of 1 MHz stays linear for 100 mV, so the record is the closed loop's
    expected = follower_settling_ns(1e4, 100.0, 1e8, 0.1)
    assert figures["settle_rise_ns"] == pytest.approx(expected, abs=3)
    assert figures["settle_fall_ns"] == pytest.approx(expected, abs=3)
    assert table[-1, 2] == pytest.approx(0.85, abs=1e-4)


def driver_record(benches, tmp_path, **plusargs):
    record = tmp_path / "driver.txt"
    completed = simulate(benches["driver"], os.path.join(PARAMS, "driver.txt"), record,
                         vdd=1.8, **plusargs)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    table = wrdata.read_table(str(record), 5)
    return {name: table[:, k] for k, name in enumerate(("time", "vmid", "rld", "loff", "pd"))}


def test_driver_holds_the_body_at_vmid(benches, tmp_path):
    # Cf charges through R_eq and Rz, 0.36 ms here, so the run lasts 1.5 ms
    record = driver_record(benches, tmp_path, end_us=1500)
    values = make_cases.MODEL_DRIVER
    tau = values["vmid_tau_s"]
    vmid = at(record["time"], record["vmid"], tau)
    assert vmid == pytest.approx(0.9 * (1 - math.exp(-1)), rel=2e-3)
    assert record["vmid"][-1] == pytest.approx(0.9, abs=1e-6)
    # RLD settles where SUM sits at VMID less the input offset
    assert record["rld"][-1] == pytest.approx(0.9 + values["offset_v"], abs=5e-5)
    # a working loop is never flagged once it has settled
    assert not np.any(record["loff"][record["time"] > 100e-6])


def test_power_down_releases_rld_and_wakes(benches, tmp_path):
    record = driver_record(benches, tmp_path, end_us=900, pd_from_us=300, pd_to_us=500)
    time, rld, loff, pd = record["time"], record["rld"], record["loff"], record["pd"]
    assert np.all(pd[(time > 301e-6) & (time < 500e-6)] == 1)
    assert np.all(pd[time > 501e-6] == 0)
    # the cable load discharges the released RLD with 120 us
    start = at(time, rld, 300e-6)
    assert at(time, rld, 420e-6) == pytest.approx(start * math.exp(-1), rel=0.02)
    assert at(time, rld, 500e-6) == pytest.approx(start * math.exp(-200 / 120), rel=0.02)
    # the divider's lower end opens, so VMID rises to VDD
    assert at(time, record["vmid"], 500e-6) > 1.79
    assert not np.any(loff[(time > 300e-6) & (time <= 500e-6)])
    # awake again: RLD back at VMID less the offset, and no flag once settled
    assert rld[-1] == pytest.approx(0.9 + make_cases.MODEL_DRIVER["offset_v"], abs=1e-3)
    assert not np.any(loff[time > 700e-6])


def test_open_lead_raises_the_flag(benches, tmp_path):
    # Mains at 1 kHz keeps the run short; the body no longer follows RLD from 300 us on. Much
    # higher, Cs and Rz pull SUM towards RLD and the flag drops for much of each period.
    record = driver_record(benches, tmp_path, end_us=2500, open_from_us=300, mains_v=0.5,
                           mains_hz=1000)
    time, loff = record["time"], record["loff"]
    assert not np.any(loff[(time > 100e-6) & (time < 300e-6)])
    open_share = np.mean(loff[time > 500e-6])
    assert open_share > 0.5


def test_open_lead_in_power_down_stays_low(benches, tmp_path):
    record = driver_record(benches, tmp_path, end_us=1300, open_from_us=300, mains_v=0.5,
                           mains_hz=5000, pd_from_us=250, pd_to_us=5000)
    assert not np.any(record["loff"][record["time"] > 251e-6])


def closed_form_rejection(values, frequency, with_cs=True):
    """50 Hz rejection of the driver model's loop with the body model, solved by hand: the
    amplifier's own response, R_eq with the buffers' 10 kOhm, and Cs across Cf and Rz."""
    s = 2j * math.pi * frequency
    a0 = 10 ** (values["gain_db"] / 20)
    amplifier = (a0 * (1 + s / (TWO_PI * values["z1_hz"]))
                 / ((1 + s / (TWO_PI * values["p1_hz"])) * (1 + s / (TWO_PI * values["p2_hz"]))))
    cf, rz = values["cf_f"], values["rz_ohm"]
    feedback = (s * values["cs_f"] if with_cs else 0) + s * cf / (1 + s * rz * cf)
    averaging = 1 / (values["r_eq_ohm"] + 10e3 / 2)
    # RLD is -gain times the body, and the mains current through 200 pF meets the right leg's
    # path of 200 kOhm and the electrode
    gain = amplifier * averaging / (averaging + (1 + amplifier) * feedback)
    path = 200e3 + 1 / (1 / 51e3 + s * 47e-9)
    body = s * 200e-12 * path
    return 20 * math.log10(abs(1 + body + gain) / abs(1 + body))


def test_cm_loop_rejection_against_closed_form(benches, tmp_path):
    record = tmp_path / "cm_loop.txt"
    completed = simulate(benches["cm_loop"], os.path.join(PARAMS, "driver.txt"), record,
                         vdd=1.8, end_ms=model_bench.CM_END_MS,
                         sample_us=model_bench.CM_SAMPLE_US, mains_hz=50)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    table = wrdata.read_table(str(record), 3)
    rejection, change = model_fit.mains_rejection(table[:, 0], table[:, 1], table[:, 2], 50.0,
                                                  model_bench.CM_END_MS * 1e-3)
    expected = closed_form_rejection(make_cases.MODEL_DRIVER, 50.0)
    # Cs left out moves the answer by 1.3 dB, far outside the tolerance
    assert abs(closed_form_rejection(make_cases.MODEL_DRIVER, 50.0, with_cs=False)
               - expected) > 1.0
    assert rejection == pytest.approx(expected, abs=0.02)
    assert abs(change) < 0.005


# parameter files that must stop the run

@pytest.mark.parametrize("bench, name, reason", [
    ("amp", "missing_field.txt", "missing field p2_hz"),
    ("amp", "unknown_field.txt", "unknown field gain"),
    ("amp", "garbled.txt", "p1_hz is not a number: 1.0e6x"),
    ("amp", "twice.txt", "p1_hz given twice"),
    ("amp", "no_value.txt", "expected a name and one number"),
    ("amp", "equal_poles.txt", "p1_hz and p2_hz must differ"),
    ("amp", "absent.txt", "cannot open"),
    ("driver", "one_pole.txt", "missing field r_eq_ohm"),
    ("driver", "no_cs.txt", "missing field cs_f"),
    ("driver", "loff_inverted.txt", "loff_trip_v must exceed loff_release_v"),
])
def test_bad_parameter_file_stops(benches, tmp_path, bench, name, reason):
    record = tmp_path / "record.txt"
    completed = simulate(benches[bench], os.path.join(PARAMS, name), record, inn=0.9, low=0.9,
                         high=0.91, up_ns=100, down_ns=200, end_ns=300, vdd=1.8, end_us=1)
    assert completed.returncode != 0
    fatal = [line for line in completed.stdout.splitlines() if line.startswith("FATAL")]
    assert len(fatal) == 1 and reason in fatal[0], completed.stdout


def test_no_parameter_file_stops(benches, tmp_path):
    completed = subprocess.run(["vvp", "-n", benches["amp"], f"+record={tmp_path / 'r.txt'}",
                                "+inn=0.9", "+low=0.9", "+high=0.91", "+up_ns=1", "+down_ns=2",
                                "+end_ns=3"], capture_output=True, text=True, timeout=60)
    assert completed.returncode != 0
    assert "no parameter file" in completed.stdout
