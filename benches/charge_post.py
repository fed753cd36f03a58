#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# charge_post.py    integ1 branch charge gains against unit counts
# ------------------------------------------------------------------------------
"""Charge gain of each integ1 branch from one record of one-period pulses.

The outputs at the end of each transfer phase follow the integrator's own
recursion, y[n] = c + (1 - a) y[n-1] + sum of k x[n], where x is the signal a
branch samples in phase n. A least-squares fit of that recursion gives the
damping gain a and every other branch's k, each against its unit count over
the 57 of the integrating capacitor.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402

# Unit counts over the integrating capacitor's 57. Branch b enters crossed,
# and the damping gain is the a of the recursion.
IDEAL = {
    "input": +10 / 57,
    "damp":  +9 / 57,
    "b":     -7 / 57,
    "ref":   +7 / 57,
}

SAMPLE_END    = 0.49
TRANSFER_END  = 0.99
PULSE_MIN_V   = 0.05
FIT_TOLERANCE = 2e-3


def period_samples(time, columns, first, fclk=1e6):
    """Output, input, b and reference signals of every whole period from first.

    The reference plates sit at vcm in transfer, so their swing is taken
    between the end of sampling and the end of transfer. The input and b
    plates go to vcm on both sides in transfer, so the pins at the end of
    sampling are the swing.
    """
    output, vin, vb, plates = columns
    last = int(np.floor(time[-1] * fclk - TRANSFER_END))
    periods = np.arange(first, last + 1)
    if len(periods) < 2:
        raise measure.MeasureError("the record ends before the first transfer")
    sampled = (periods + SAMPLE_END) / fclk
    transferred = (periods + TRANSFER_END) / fclk
    y = measure.sample(time, output, transferred)
    x_in = measure.sample(time, vin, sampled)
    x_b = measure.sample(time, vb, sampled)
    x_ref = measure.sample(time, plates, sampled) - measure.sample(time, plates, transferred)
    return y, {"input": x_in, "b": x_b, "ref": x_ref}


def gains(y, inputs):
    """Fitted gain of every branch and the largest residual of the fit."""
    y = np.asarray(y, dtype=float)
    names = ["input", "b", "ref"]
    rows = len(y) - 1
    if rows < 2 * (len(names) + 2):
        raise measure.MeasureError(f"{rows} transfers are too few for the fit")
    for name in names:
        if np.max(np.abs(inputs[name][1:])) < PULSE_MIN_V:
            raise measure.MeasureError(f"no pulse on the {name} branch")
    matrix = np.column_stack([np.ones(rows), y[:-1]] + [np.asarray(inputs[name])[1:] for name in names])
    theta, *_ = np.linalg.lstsq(matrix, y[1:], rcond=None)
    residual = np.max(np.abs(y[1:] - matrix @ theta))
    if not np.isfinite(residual) or residual > FIT_TOLERANCE * np.ptp(y):
        raise measure.MeasureError(f"fit residual {residual:.3g} V is over {FIT_TOLERANCE:g} of the output's range")
    fitted = {"damp": 1 - theta[1]}
    fitted.update(zip(names, theta[2:]))
    return fitted, residual


def errors(fitted):
    """Each branch's error against its ideal ratio, in %, and the worst one."""
    figures = {}
    for name, ideal in IDEAL.items():
        figures[f"{name}_error_pct"] = 100 * (fitted[name] / ideal - 1)
    figures["gain_error_pct"] = max(figures.values(), key=abs)
    return figures


def figures(path, first):
    time, columns = measure.read_wrdata(path, 4)
    y, inputs = period_samples(time, columns, first)
    fitted, residual = gains(y, inputs)
    result = errors(fitted)
    result["fit_residual_uv"] = 1e6 * residual
    return result


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default="charge.txt")
    parser.add_argument("--first", type=int, default=7, help="first period of the fit")
    args = parser.parse_args(argv)
    return measure.run_post("charge_post", lambda path: figures(path, args.first), args.file)


if __name__ == "__main__":
    sys.exit(main())
