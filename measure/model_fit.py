"""Fits of the amplifier model (two poles and a signed zero, slew scaling) and the driver model's
mains rejection."""

import math

import numpy as np

from loop_gain import measure_loop
from wrdata import MeasureError

# The fit covers the loop gain up to this multiple of the unity-gain frequency. Higher, the
# internal poles above crossover pull p2 and z1 away from the values that set the settling.
SPAN = 1.5
MAX_ITERATIONS = 200
MAX_ERROR_DB = 1.0
MAX_ERROR_DEG = 10.0
# A zero more than this many times the crossover barely touches the band, so its sign is
# left undecided and the fit refused.
MAX_ZERO_OVER_UGF = 100.0
# starting points for p2 (times the crossover) and for the crossover over z1, both signs
STARTS = [(p2, q) for p2 in (1.0, 3.0) for q in (0.3, -0.3)]


def response(frequency, a0, p1_hz, p2_hz, z1_hz):
    """A0 (1 + s/wz)/((1 + s/wp1)(1 + s/wp2)) at the given frequencies."""
    f = 1j * np.asarray(frequency, dtype=float)
    return a0 * (1 + f / z1_hz) / ((1 + f / p1_hz) * (1 + f / p2_hz))


def _solve(frequency, loop, ugf, p2_start, q_start):
    """Levenberg-Marquardt on ln A0, ln p1, ln p2 and q = ugf/z1, against ln of the response.

    The residual is the complex log ratio, so its real part is the gain error in nepers and its
    imaginary part the phase error in radians. q passes through 0 as the zero moves to infinity
    and on into the right half plane.
    """
    jf = 1j * frequency
    target = np.log(loop)

    def residual(theta):
        a, b, c, q = theta
        # a trial step far out gives inf or nan, whose cost is never taken
        with np.errstate(all="ignore"):
            model = (a + np.log(1 + jf * q / ugf) - np.log(1 + jf / np.exp(b))
                     - np.log(1 + jf / np.exp(c)))
        difference = model - target
        # keep the phase error within one turn
        difference = difference.real + 1j * np.angle(np.exp(1j * difference.imag))
        return np.concatenate([difference.real, difference.imag])

    def jacobian(theta):
        _, b, c, q = theta
        pole1 = jf / math.exp(b) / (1 + jf / math.exp(b))
        pole2 = jf / math.exp(c) / (1 + jf / math.exp(c))
        zero = (jf / ugf) / (1 + jf * q / ugf)
        columns = [np.ones_like(jf), pole1, pole2, zero]
        return np.column_stack([np.concatenate([col.real, col.imag]) for col in columns])

    a0 = abs(loop[0])
    theta = np.array([math.log(a0), math.log(ugf / a0), math.log(p2_start * ugf), q_start])
    error = residual(theta)
    cost = float(error @ error)
    damping = 1e-3
    for iteration in range(MAX_ITERATIONS):
        matrix = jacobian(theta)
        normal = matrix.T @ matrix
        gradient = matrix.T @ error
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
        trial = theta + step
        trial_error = residual(trial)
        trial_cost = float(trial_error @ trial_error)
        if math.isfinite(trial_cost) and trial_cost < cost:
            theta, error, cost = trial, trial_error, trial_cost
            damping = max(damping / 3, 1e-12)
            if np.max(np.abs(step)) < 1e-10:
                return theta, error, iteration + 1
        else:
            damping *= 5
            if damping > 1e12:
                return theta, error, iteration + 1
    return theta, error, None


def fit_loop(frequency, loop, span=SPAN):
    """Fit A0, p1, p2 and a signed z1 to a loop gain sampled at increasing frequencies.

    Returns a dict with a0, p1_hz (the dominant pole), p2_hz, z1_hz (negative in the right half
    plane), ugf_hz and the fit's worst gain and phase errors, or raises MeasureError.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise MeasureError("loop gain has a value that is not finite")
    ugf = measure_loop(frequency, loop)["ugf_hz"]
    band = frequency <= span * ugf
    if np.count_nonzero(band & (frequency >= ugf / 10)) < 10:
        raise MeasureError(f"fewer than 10 points between ugf/10 and {span:g} ugf")

    best = None
    for p2_start, q_start in STARTS:
        theta, error, iterations = _solve(frequency[band], loop[band], ugf, p2_start, q_start)
        if iterations is None:
            continue
        cost = float(error @ error)
        if best is None or cost < best[0]:
            best = (cost, theta, error)
    if best is None:
        raise MeasureError(f"loop fit did not converge in {MAX_ITERATIONS} iterations")

    _, theta, error = best
    half = len(error) // 2
    error_db = float(np.max(np.abs(error[:half]))) * 20 / math.log(10)
    error_deg = math.degrees(float(np.max(np.abs(error[half:]))))
    a, b, c, q = theta
    if not all(math.isfinite(value) for value in (*theta, error_db, error_deg)):
        raise MeasureError("loop fit gave a value that is not finite")
    if error_db > MAX_ERROR_DB or error_deg > MAX_ERROR_DEG:
        raise MeasureError(
            f"two poles and a zero miss the loop gain by up to {error_db:.2f} dB and "
            f"{error_deg:.1f} deg (at most {MAX_ERROR_DB:g} dB and {MAX_ERROR_DEG:g} deg)")
    if abs(q) < 1 / MAX_ZERO_OVER_UGF:
        raise MeasureError(f"loop fit puts the zero beyond {MAX_ZERO_OVER_UGF:g} times the "
                           "crossover, so its sign is undecided")

    p1, p2 = sorted((math.exp(b), math.exp(c)))
    return {"a0": math.exp(a), "p1_hz": p1, "p2_hz": p2, "z1_hz": ugf / q, "ugf_hz": ugf,
            "error_db": error_db, "error_deg": error_deg}


def scale_slews(parameters, target, measured):
    """Next (rise, fall) slew parameters: each scaled by the ratio of the slew wanted to the slew
    the model gave, which is how the model's 20% to 80% slew moves with its limit."""
    return tuple(parameter * want / got
                 for parameter, want, got in zip(parameters, target, measured))


def converged(target, measured, tolerance):
    return all(abs(got / want - 1) <= tolerance for want, got in zip(target, measured))


# The rejection over the record's last period must agree within this with the rejection over
# the period that ends half a period earlier, or the record has not settled.
SETTLED_DB = 0.01


def tone(time, values, frequency):
    """Peak amplitude of one frequency over samples that span whole periods."""
    return 2 * abs(np.sum(values * np.exp(-2j * math.pi * frequency * time))) / len(time)


def mains_rejection(time, driven, passive, frequency, end_s):
    """Rejection in dB, the passive leg's body amplitude over the driven body's, at one frequency
    over the last period of a record that must reach end_s on an even grid. Returns the
    rejection and its change from the period that ends half a period earlier."""
    time = np.asarray(time, dtype=float)
    if abs(time[-1] - end_s) > 1e-9 * end_s:
        raise MeasureError(f"record ends at {time[-1] * 1e3:.6g} ms, not at {end_s * 1e3:.6g} ms")
    sample = (time[-1] - time[0]) / (len(time) - 1)
    if np.max(np.abs(np.diff(time) - sample)) > 1e-6 * sample:
        raise MeasureError("record's samples are not evenly spaced")
    per_period = 1 / (frequency * sample)
    count = int(round(per_period))
    if abs(per_period - count) > 1e-6 * per_period or count % 2:
        raise MeasureError(f"{frequency:g} Hz is not an even number of samples a period")
    if len(time) < 3 * count // 2 + 1:
        raise MeasureError(f"record shorter than one and a half periods of {frequency:g} Hz")

    figures = []
    for end in (len(time), len(time) - count // 2):
        window = slice(end - count, end)
        body = tone(time[window], driven[window], frequency)
        reference = tone(time[window], passive[window], frequency)
        if not body > 0 or not reference > 0:
            raise MeasureError(f"no {frequency:g} Hz on a body in the record")
        figures.append(20 * math.log10(reference / body))
    change = figures[0] - figures[1]
    if abs(change) > SETTLED_DB:
        raise MeasureError(f"rejection moved {change:.3g} dB in the last half period, "
                           f"not settled")
    return figures[0], change
