# ------------------------------------------------------------------------------
# measure.py    figures from sampled filter waveforms
# ------------------------------------------------------------------------------
"""Measurement code shared by the bench post scripts.

Waveforms come from ngspice's wrdata: one row a time point, each vector as
a (time, value) pair.  The output is taken once a period in phi2, while
integ4 holds it; the input is taken at the end of phi1, when integ1 samples.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def read_wrdata(path, columns):
    """Time and value columns of a wrdata file with the given number of vectors."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * columns:
            raise MeasureError(f"{path}:{number}: expected {2 * columns} fields, got {len(fields)}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is not increasing")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def sample(time, value, instants):
    """Linear interpolation at the sampling instants, all inside the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0 or instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError("sampling instants outside the record")
    return np.interp(instants, time, value)


# ------------------------------------------------------------------------------
# Step response to frequency response
# ------------------------------------------------------------------------------

def impulse_from_step(output, baseline_count, step):
    """h[n] = (y[n] - y[n-1]) / step after the pre-step baseline.

    output holds one sample a period; the first baseline_count samples come
    before the step.  The response must settle to a plateau, otherwise the
    samples are not a step response.
    """
    y = np.asarray(output, dtype=float)
    if baseline_count < 2 or len(y) < baseline_count + 20:
        raise MeasureError("too few samples for a baseline and a response")
    if step == 0 or not math.isfinite(step):
        raise MeasureError("input step is zero")
    y = y - np.mean(y[:baseline_count])
    response = y[baseline_count - 1:]
    tail = response[-max(5, len(response) // 20):]
    plateau = np.mean(tail)
    if abs(plateau) < 1e-3 * abs(step) or np.ptp(tail) > 0.01 * abs(plateau):
        raise MeasureError("the output has not settled to a step plateau")
    return np.diff(response) / step


def dtft(h, freqs_hz, fclk_hz):
    n = np.arange(len(h))
    w = 2 * math.pi * np.atleast_1d(freqs_hz)[:, None] / fclk_hz
    return np.exp(-1j * w * n[None, :]) @ np.asarray(h)


def gain_db(h, freq_hz, fclk_hz):
    return 20 * math.log10(abs(dtft(h, [freq_hz], fclk_hz)[0]))


def f3db_hz(h, fclk_hz, low=10.0, high=None):
    """-3 dB point relative to the DC gain, by bisection."""
    high = high or 0.25 * fclk_hz
    dc = abs(np.sum(h))
    target = dc * 10 ** (-3 / 20)
    if abs(dtft(h, [high], fclk_hz)[0]) > target:
        raise MeasureError("no -3 dB point below the search limit")
    for _ in range(60):
        mid = 0.5 * (low + high)
        if abs(dtft(h, [mid], fclk_hz)[0]) > target:
            low = mid
        else:
            high = mid
    return 0.5 * (low + high)


def response_figures(h, fclk_hz):
    if np.sum(h) <= 0:
        raise MeasureError("the output is inverted or has no DC gain")
    dc_db = 20 * math.log10(abs(np.sum(h)))
    return {
        "gain_1k_db": gain_db(h, 1e3, fclk_hz),
        "f3db_khz": f3db_hz(h, fclk_hz) / 1e3,
        "atten_100k_db": dc_db - gain_db(h, 100e3, fclk_hz),
    }


def check_step(sampled_input, baseline_count, declared):
    """The sampled input step, which must agree with the deck's within 5%."""
    u = np.asarray(sampled_input, dtype=float)
    step = np.mean(u[baseline_count + 1:]) - np.mean(u[:baseline_count])
    if abs(step - declared) > 0.05 * abs(declared):
        raise MeasureError(f"sampled input step {step:.4f} V differs from the declared {declared:.4f} V")
    return step


# ------------------------------------------------------------------------------
# Identified response from a short record
# ------------------------------------------------------------------------------

def _all_pole(a, x):
    """y[n] = x[n] - a1 y[n-1] - ... - ak y[n-k], from rest."""
    y = np.zeros(len(x))
    for n in range(len(x)):
        acc = x[n]
        for k in range(1, min(n, len(a) - 1) + 1):
            acc -= a[k] * y[n - k]
        y[n] = acc
    return y


def _output_fit(a, output, inputs):
    """Best b, constant and initial state for given poles: residual and those."""
    count, order = len(output), len(a) - 1
    columns = [_all_pole(a, np.r_[np.zeros(k), inputs[:count - k]]) for k in range(order + 1)]
    columns.append(_all_pole(a, np.ones(count)))
    for k in range(order):
        columns.append(_all_pole(a, np.eye(count)[k]))
    matrix = np.column_stack(columns)
    theta, *_ = np.linalg.lstsq(matrix, output, rcond=None)
    return output - matrix @ theta, theta


def _fit(output, inputs, order, fit_tolerance, iterations):
    """a(q) y = b(q) u + c from a free initial state: a and the linear terms.

    An equation-error fit gives the first poles, and a fixed number of
    Levenberg-Marquardt steps on the poles then minimises the output error,
    which the simulator's numerical noise does not bias.  The largest
    residual must stay under fit_tolerance of the output's range.
    """
    y = np.asarray(output, dtype=float)
    u = np.asarray(inputs, dtype=float)

    # Equation error: first poles
    rows = len(y) - order
    matrix = np.column_stack([-y[order - k:len(y) - k] for k in range(1, order + 1)]
                             + [u[order - k:len(y) - k] for k in range(order + 1)] + [np.ones(rows)])
    theta, *_ = np.linalg.lstsq(matrix, y[order:], rcond=None)
    a = np.r_[1.0, theta[:order]]

    # Output error: poles refined
    residual, linear = _output_fit(a, y, u)
    cost, damping = residual @ residual, 1e-2
    for _ in range(iterations):
        jacobian = np.empty((len(y), order))
        for k in range(order):
            nudge = np.zeros(order + 1)
            nudge[k + 1] = 1e-7
            jacobian[:, k] = (_output_fit(a + nudge, y, u)[0] - residual) / 1e-7
        normal = jacobian.T @ jacobian
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -jacobian.T @ residual)
        trial = a + np.r_[0.0, step]
        trial_residual, trial_linear = _output_fit(trial, y, u)
        if trial_residual @ trial_residual < cost:
            a, residual, linear = trial, trial_residual, trial_linear
            cost, damping = residual @ residual, damping / 3
        else:
            damping *= 10

    worst = np.max(np.abs(residual))
    if not np.isfinite(worst) or worst > fit_tolerance * np.ptp(y):
        raise MeasureError(f"fit residual {worst:.3g} V is over {fit_tolerance:g} of the record's range")
    if np.max(np.abs(np.roots(a))) >= 1:
        raise MeasureError("the identified response is unstable")
    return a, linear


def identify(output, inputs, order=4, fit_tolerance=1e-3, iterations=40):
    """Difference equation b(z)/a(z) of the sampled filter from a short record.

    The model is a(q) y = b(q) u + c from a free initial state, so the record
    may start a few periods after reset release, before the offset and the
    modes left by the reset have settled.  A record that is not the response
    of a filter of that order is refused.
    """
    y = np.asarray(output, dtype=float)
    u = np.asarray(inputs, dtype=float)
    if y.shape != u.shape or y.ndim != 1:
        raise MeasureError("output and input records differ in length")
    if len(y) < 4 * (2 * order + 2):
        raise MeasureError(f"{len(y)} samples are too few to identify order {order}")
    if np.ptp(u) <= 0 or np.ptp(y) <= 0:
        raise MeasureError("the record holds no step")
    a, linear = _fit(y, u, order, fit_tolerance, iterations)
    return linear[:order + 1], a


def settled_value(output, poles, fit_tolerance=1e-2):
    """Final value of an unforced record that settles through known poles.

    The record is y[n] = y_final + sum of the poles' modes from a free initial
    state, a linear least-squares fit once the poles are given.  Fitting the
    poles as well was ill-conditioned on 50 samples: the slow pair and the
    final value are nearly alike there, and one mismatch sample read an
    unstable pole.  The largest residual must stay under fit_tolerance of the
    record's range.
    """
    y = np.asarray(output, dtype=float)
    p = np.asarray(poles, dtype=complex)
    if p.ndim != 1 or len(p) == 0:
        raise MeasureError("no poles given")
    if np.max(np.abs(p)) >= 1:
        raise MeasureError("a pole on or outside the unit circle does not settle")
    if y.ndim != 1 or len(y) < 4 * (len(p) + 1):
        raise MeasureError(f"{len(y)} samples are too few to settle {len(p)} poles")
    if not np.all(np.isfinite(y)):
        raise MeasureError("the record holds a value that is not finite")
    if np.ptp(y) <= 0:
        raise MeasureError("the record is constant")
    n = np.arange(len(y))
    columns = [np.ones(len(y))]
    for pole in p[p.imag >= 0]:
        mode = pole ** n
        columns += [mode.real, mode.imag] if pole.imag > 0 else [mode.real]
    basis = np.column_stack(columns)
    theta, *_ = np.linalg.lstsq(basis, y, rcond=None)
    worst = np.max(np.abs(y - basis @ theta))
    if worst > fit_tolerance * np.ptp(y):
        raise MeasureError(f"fit residual {worst:.3g} V is over {fit_tolerance:g} of the record's range")
    return float(theta[0])


def impulse(b, a, length):
    """Impulse response of b(z)/a(z), a[0] = 1."""
    h = np.zeros(length)
    for n in range(length):
        acc = b[n] if n < len(b) else 0.0
        for k in range(1, min(n, len(a) - 1) + 1):
            acc -= a[k] * h[n - k]
        h[n] = acc
    return h


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def _spectrum(samples, tone_bin):
    """Magnitude spectrum of a coherent record with its mean removed."""
    x = np.asarray(samples, dtype=float)
    if len(x) < 8 or not 0 < tone_bin < len(x) // 2:
        raise MeasureError("record too short or tone bin out of range")
    return np.abs(np.fft.rfft(x - np.mean(x)))


def sfdr_db(samples, tone_bin):
    """Fundamental against the largest other bin of a coherent record, DC left out."""
    spectrum = _spectrum(samples, tone_bin)
    fundamental = spectrum[tone_bin]
    others = np.delete(spectrum[1:], tone_bin - 1)
    spur = np.max(others)
    if fundamental <= 0 or spur <= 0:
        raise MeasureError("no tone or a spectrum without spurs")
    return 20 * math.log10(fundamental / spur), int(np.argmax(others) + 1 + (np.argmax(others) + 1 >= tone_bin))


def tone_gain_db(samples, tone_bin, amplitude):
    """Amplitude of a coherent tone against the input amplitude, DC left out."""
    spectrum = _spectrum(samples, tone_bin)
    if not amplitude > 0:
        raise MeasureError("the input amplitude must be positive")
    if not spectrum[tone_bin] > 0:
        raise MeasureError("no tone in the record")
    return 20 * math.log10(2 * spectrum[tone_bin] / len(samples) / amplitude)


def worst(values, lowest=True):
    """The worst of named figures: (name, value); the lowest by default."""
    if not values:
        raise MeasureError("no values to choose from")
    pick = min if lowest else max
    name = pick(values, key=lambda k: values[k])
    return name, values[name]


# ------------------------------------------------------------------------------
# Post-script entry
# ------------------------------------------------------------------------------

def run_post(name, compute, filename, errors=(MeasureError,)):
    """Read SIGNOFF_DIR/filename through compute(path) and print its figures.

    compute returns a dict of figures.  Any listed error, a missing file among
    them, is printed and gives exit status 1, so signoff voids the run.
    """
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / filename
    try:
        figures = compute(path)
    except errors as err:
        print(f"{name}: error: {err}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}")
    return 0
