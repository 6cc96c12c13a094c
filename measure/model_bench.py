#!/usr/bin/env python3
"""Model bench: fits the real-number model to the driver at one corner, and compares 1% settling
and 50 Hz rejection."""

import math
import os
import re
import subprocess
import sys

import numpy as np

import loff_thresholds
import model_fit
import step
from showlog import printed_figures
from wrdata import MeasureError, format_figures, read_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ("model/rld_params.sv", "model/rld_amp.sv", "model/rld_follower_tb.sv")
CM_SOURCES = ("model/rld_params.sv", "model/rld_amp.sv", "model/rld_driver.sv",
              "model/rld_cm_loop_tb.sv")
DRIVER = "ip/rld_driver.sp"
PARAMS = "rld_model.params"
SPICE_INIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
              "set ngbehavior=hsa")
SETTLE_STEP = 0.1
SLEW_STEP = 0.4
SLEW_RUNS = 12
SLEW_TOLERANCE = 1e-3
# The first-order check of the VMID filter and of Cf runs up to this frequency.
PASSIVE_BAND_HZ = 1e3
PASSIVE_TOLERANCE = 0.01
INTEGRATOR_STEPS = 50
# The common-mode run steps the model every 20 ns, not 1 ns, to keep 40 ms of mains short. A
# 10 ns step moved the rejection by less than 0.001 dB at tt_1v80_27c.
CM_STEP_NS = 20
CM_END_MS = 40
CM_SAMPLE_US = 10
MAINS_HZ = 50
# A working driver holds the body near mid-rail and draws about 100 uA. An operating point in
# the bias's zero-current state gives neither, and its rejection means nothing.
CM_BODY_ERROR_MV = 50
CM_LEAST_IDD_UA = 10


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    values = {name: os.environ[name] for name in names}
    try:
        values["SIGNOFF_VDD"] = float(values["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {values['SIGNOFF_VDD']!r}")
    return values


def write_deck(name, folder, header, netlist):
    """The committed deck with the corner's header and the cells included after its title, and
    $ROOT resolved as signoff resolves it in a deck bench."""
    with open(os.path.join(ROOT, "benches", f"{name}.sp"), encoding="ascii") as handle:
        lines = re.sub(r"\$ROOT\b|\$\{ROOT\}", ROOT.replace("\\", "/"), handle.read()).split("\n")
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:])
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w", encoding="ascii") as handle:
        handle.write(text)
    return path


def subcircuits(path):
    """Names of the subcircuits that a netlist defines."""
    with open(path, encoding="ascii", errors="replace") as handle:
        return {line.split()[1].lower() for line in handle
                if line.lower().startswith(".subckt") and len(line.split()) > 1}


def check_driver_cells(netlist):
    """Every cell that the driver instantiates must be in the netlist that signoff wrote from
    the bench's cell list, so that a new leaf of the driver is named there before it is run."""
    with open(os.path.join(ROOT, DRIVER), encoding="ascii") as handle:
        used = {line.split()[-1].lower() for line in handle
                if line[:1] in "xX" and len(line.split()) > 1}
    missing = sorted(used - subcircuits(netlist))
    if missing:
        raise BenchError(f"{DRIVER} uses {', '.join(missing)}, which the bench's cell list "
                         "does not name")


def run(command, folder, log, what):
    with open(os.path.join(folder, log), "w") as handle:
        try:
            completed = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise BenchError(f"{what}: missing tool {command[0]}")
    if completed.returncode != 0:
        raise BenchError(f"{what} exited with {completed.returncode}, see {log}")


def simulate(name, environment_values):
    folder = environment_values["SIGNOFF_DIR"]
    path = write_deck(name, folder, environment_values["SIGNOFF_HEADER"],
                      environment_values["SIGNOFF_NETLIST"])
    log = f"{name}.log"
    run(["ngspice", "-b", path], folder, log, f"ngspice {name}")
    with open(os.path.join(folder, log), encoding="ascii", errors="replace") as handle:
        text = handle.read()
    for line in text.splitlines():
        if re.match(r"^\s*error\b", line, re.IGNORECASE):
            raise BenchError(f"ngspice {name}: {line.strip()}")
    return text


def printed(text, names, source):
    """Values of the named 'name = number' lines that a deck echoed (showlog.printed_figures)."""
    try:
        figures = printed_figures(text.splitlines())
    except MeasureError as error:
        raise BenchError(f"{source}: {error}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{source}: not printed: {', '.join(missing)}")
    return {name: figures[name] for name in names}


def passives(folder, text):
    values = printed(text, ("vmid_ratio", "r_eq_ohm"), "model_passives")
    if not 0 < values["vmid_ratio"] < 1:
        raise BenchError(f"model_passives: VMID ratio {values['vmid_ratio']:g} out of range")
    if not values["r_eq_ohm"] > 0:
        raise BenchError(f"model_passives: averaging resistance {values['r_eq_ohm']:g} not positive")

    table = read_table(os.path.join(folder, "model_passives.txt"), 5, min_rows=5)
    frequency = table[:, 0]
    vmid = table[:, 1] + 1j * table[:, 2]
    current = -(table[:, 3] + 1j * table[:, 4])
    band = frequency <= PASSIVE_BAND_HZ
    omega = 2 * math.pi * frequency[band]
    tau = -vmid[band].imag / (omega * vmid[band].real)
    if not np.all(tau > 0):
        raise BenchError("model_passives: VMID filter time constant not positive")
    if np.max(tau) > (1 + PASSIVE_TOLERANCE) * np.min(tau):
        raise BenchError(f"model_passives: VMID filter not first order below {PASSIVE_BAND_HZ:g} Hz")
    values["vmid_tau_s"] = float(tau[0])
    values.update(integrator(2 * math.pi * frequency, current))
    return values


def integrator(omega, admittance):
    """Cf, Rz and Cs from the admittance that RLD sees with SUM held: Cs in parallel with Cf
    in series with Rz. Y (1 + s Rz Cf) = s (Cs + Cf) + s^2 Cs Rz Cf is linear in Rz Cf, Cs + Cf
    and Cs Rz Cf, which gives a start, and Gauss-Newton steps on the relative error finish the
    fit. The fit must then hold within 1% at every frequency."""
    s = 1j * omega
    weight = 1 / np.abs(admittance)

    def model(parameters):
        cs, cf, rz = np.exp(parameters)
        return s * cs + s * cf / (1 + s * rz * cf)

    def residual(parameters):
        error = (model(parameters) - admittance) * weight
        return np.concatenate([error.real, error.imag])

    columns = np.stack([-s * admittance, s, s * s], axis=1) * weight[:, None]
    target = admittance * weight
    system = np.concatenate([columns.real, columns.imag])
    scale = np.max(np.abs(system), axis=0)
    solution, *_ = np.linalg.lstsq(system / scale, np.concatenate([target.real, target.imag]),
                                   rcond=None)
    time_constant, total, product = solution / scale
    if not (time_constant > 0 and total > 0 and product > 0 and total > product / time_constant):
        raise BenchError("model_passives: the integrator's admittance is not Cs across Cf and Rz")
    cs = product / time_constant
    cf = total - cs
    parameters = np.log([cs, cf, time_constant / cf])

    for _ in range(INTEGRATOR_STEPS):
        error = residual(parameters)
        jacobian = np.empty((len(error), 3))
        for k in range(3):
            nudged = parameters.copy()
            nudged[k] += 1e-6
            jacobian[:, k] = (residual(nudged) - error) / 1e-6
        step, *_ = np.linalg.lstsq(jacobian, -error, rcond=None)
        parameters = parameters + step
        if np.max(np.abs(step)) < 1e-9:
            break

    worst = np.max(np.abs(model(parameters) - admittance) * weight)
    if not worst <= PASSIVE_TOLERANCE:
        raise BenchError(f"model_passives: the integrator's admittance fits Cs across Cf and Rz "
                         f"only within {worst:.1%}")
    cs, cf, rz = np.exp(parameters)
    return {"cf_f": float(cf), "rz_ohm": float(rz), "cs_f": float(cs)}


def lead_off_window(trips):
    """The driver model's window from the flag's four trip points: it trips and releases at the
    mean distance of the two sides from VMID."""
    trip = (trips["upper_rising"] - trips["lower_falling"]) / 2
    release = (trips["upper_falling"] - trips["lower_rising"]) / 2
    if not trip > release > 0:
        raise BenchError(f"loff_thresholds: trip point {1e3 * trip:.2f} mV and release point "
                         f"{1e3 * release:.2f} mV do not make a window with hysteresis")
    return {"loff_trip_v": trip, "loff_release_v": release}


def write_parameters(path, amplifier, slews, passive):
    rows = [("gain_db", 20 * math.log10(amplifier["a0"])), ("p1_hz", amplifier["p1_hz"]),
            ("p2_hz", amplifier["p2_hz"]), ("z1_hz", amplifier["z1_hz"]),
            ("slew_rise_v_per_s", slews[0]), ("slew_fall_v_per_s", slews[1]),
            ("swing_high_v", amplifier["swing_high_v"]), ("swing_low_v", amplifier["swing_low_v"]),
            ("offset_v", amplifier["offset_v"]), ("r_eq_ohm", passive["r_eq_ohm"]),
            ("rz_ohm", passive["rz_ohm"]), ("cf_f", passive["cf_f"]), ("cs_f", passive["cs_f"]),
            ("vmid_ratio", passive["vmid_ratio"]),
            ("vmid_tau_s", passive["vmid_tau_s"]), ("loff_trip_v", passive["loff_trip_v"]),
            ("loff_release_v", passive["loff_release_v"])]
    lines = [f"# Written by measure/model_bench.py at {os.environ.get('SIGNOFF_CORNER', 'its corner')}"]
    lines += [f"{name} {value:.10g}" for name, value in rows]
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")


def model_step(folder, vdd):
    """Run the follower through the model and return its record's path."""
    record = os.path.join(folder, "step_model.txt")
    if os.path.exists(record):
        os.remove(record)
    run(["vvp", "-n", "follower.vvp", f"+rld_params={PARAMS}", f"+vdd={vdd:.6g}",
         "+record=step_model.txt"], folder, "model_follower.log", "vvp follower")
    return record


def spice_rejection(values):
    """The whole driver's 50 Hz rejection with the body model, from .ac at its operating point."""
    figures = printed(simulate("model_cm_loop", values),
                      ("body_error_mv", "idd_ua", "rejection_db"), "model_cm_loop")
    if not (abs(figures["body_error_mv"]) <= CM_BODY_ERROR_MV
            and figures["idd_ua"] >= CM_LEAST_IDD_UA):
        raise BenchError(f"model_cm_loop: operating point with the body "
                         f"{figures['body_error_mv']:.3g} mV from mid-rail and "
                         f"{figures['idd_ua']:.3g} uA of supply current is not a working driver")
    return figures["rejection_db"]


def model_rejection(folder, vdd):
    """The driver model's 50 Hz rejection with the body model, from a transient in Icarus."""
    record = os.path.join(folder, "cm_loop_model.txt")
    if os.path.exists(record):
        os.remove(record)
    run(["iverilog", "-g2012", f"-Prld_cm_loop_tb.STEP_NS={CM_STEP_NS}", "-o",
         os.path.join(folder, "cm_loop.vvp")] + [os.path.join(ROOT, source) for source in CM_SOURCES],
        folder, "model_cm_build.log", "iverilog")
    run(["vvp", "-n", "cm_loop.vvp", f"+rld_params={PARAMS}", f"+vdd={vdd:.6g}",
         f"+end_ms={CM_END_MS}", f"+sample_us={CM_SAMPLE_US}", f"+mains_hz={MAINS_HZ}",
         "+record=cm_loop_model.txt"], folder, "model_cm_loop.log", "vvp cm_loop")
    table = read_table(record, 3)
    rejection, _ = model_fit.mains_rejection(table[:, 0], table[:, 1], table[:, 2], MAINS_HZ,
                                             CM_END_MS * 1e-3)
    return rejection


def step_figures(path):
    table = read_table(path, 3)
    return dict(step.measure_steps(table[:, 0], table[:, 1], table[:, 2],
                                   settle_step=SETTLE_STEP, slew_step=SLEW_STEP))


def emit(figures):
    sys.stdout.write(format_figures(figures))
    sys.stdout.flush()


def bench():
    values = environment()
    folder = values["SIGNOFF_DIR"]
    vdd = values["SIGNOFF_VDD"]
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="ascii") as handle:
        handle.write("\n".join(SPICE_INIT) + "\n")

    # Transistor runs
    check_driver_cells(values["SIGNOFF_NETLIST"])
    simulate("model_open_loop", values)
    dc = printed(simulate("model_dc", values), ("offset_v", "swing_high_v", "swing_low_v"),
                 "model_dc")
    passive = passives(folder, simulate("model_passives", values))
    simulate("loff_thresholds", values)
    try:
        trips = loff_thresholds.measure_file(os.path.join(folder, "loff_sweep.txt"))
    except MeasureError as error:
        raise BenchError(f"loff_thresholds: {error}")
    passive.update(lead_off_window(trips))
    simulate("model_step", values)
    rejection_spice = spice_rejection(values)

    # Amplifier fit
    loop = read_table(os.path.join(folder, "model_loop.txt"), 3)
    amplifier = model_fit.fit_loop(loop[:, 0], loop[:, 1] + 1j * loop[:, 2])
    if not dc["swing_high_v"] > dc["swing_low_v"]:
        raise BenchError("model_dc: the swing's top is not above its bottom")
    amplifier.update(dc)
    emit([("gain_db", 20 * math.log10(amplifier["a0"])), ("p1_mhz", amplifier["p1_hz"] / 1e6),
          ("p2_mhz", amplifier["p2_hz"] / 1e6), ("z1_mhz", amplifier["z1_hz"] / 1e6),
          ("fit_error_db", amplifier["error_db"]), ("fit_error_deg", amplifier["error_deg"]),
          ("swing_high_v", dc["swing_high_v"]), ("swing_low_v", dc["swing_low_v"]),
          ("offset_mv", dc["offset_v"] * 1e3), ("rejection_spice_db", rejection_spice)])

    # Without a transistor record that step.py accepts there is nothing to fit the slews to.
    try:
        spice = step_figures(os.path.join(folder, "step_spice.txt"))
    except MeasureError as error:
        print(f"transistor step record refused: {error}", file=sys.stderr)
        return
    target = (spice["slew_rise_v_per_us"] * 1e6, spice["slew_fall_v_per_us"] * 1e6)

    # Model build
    run(["iverilog", "-g2012", "-o", os.path.join(folder, "follower.vvp")]
        + [os.path.join(ROOT, source) for source in SOURCES],
        folder, "model_build.log", "iverilog")

    # Slew limits, scaled until the model's 20% to 80% slews match the transistors'
    slews = target
    for _ in range(SLEW_RUNS):
        write_parameters(os.path.join(folder, PARAMS), amplifier, slews, passive)
        record = model_step(folder, vdd)
        try:
            model = step_figures(record)
        except MeasureError as error:
            print(f"model step record refused: {error}", file=sys.stderr)
            return
        measured = (model["slew_rise_v_per_us"] * 1e6, model["slew_fall_v_per_us"] * 1e6)
        if model_fit.converged(target, measured, SLEW_TOLERANCE):
            break
        slews = model_fit.scale_slews(slews, target, measured)
    else:
        raise BenchError(f"model slews not within {SLEW_TOLERANCE:.1%} of the transistors' "
                         f"after {SLEW_RUNS} runs")

    emit([("slew_rise_v_per_us", slews[0] / 1e6), ("slew_fall_v_per_us", slews[1] / 1e6),
          ("r_eq_mohm", passive["r_eq_ohm"] / 1e6), ("rz_mohm", passive["rz_ohm"] / 1e6),
          ("cf_pf", passive["cf_f"] * 1e12), ("cs_pf", passive["cs_f"] * 1e12),
          ("vmid_ratio", passive["vmid_ratio"]), ("vmid_tau_us", passive["vmid_tau_s"] * 1e6),
          ("loff_trip_mv", passive["loff_trip_v"] * 1e3),
          ("loff_release_mv", passive["loff_release_v"] * 1e3)])

    # Settling comparison
    settle_spice = spice["settle_ns"]
    settle_model = model["settle_ns"]
    emit([("settle_spice_ns", settle_spice), ("settle_model_ns", settle_model),
          ("settle_error_pct", 100 * abs(settle_model - settle_spice) / settle_spice)])

    # Common-mode loop comparison
    rejection = model_rejection(folder, vdd)
    emit([("rejection_model_db", rejection),
          ("model_cm_rejection_error_db", abs(rejection - rejection_spice))])


def main():
    try:
        bench()
    except (BenchError, MeasureError, OSError) as error:
        sys.stdout.flush()
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
