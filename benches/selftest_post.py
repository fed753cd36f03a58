#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# selftest_post.py    reference-charge steps read at the tester's strobes
# ------------------------------------------------------------------------------
"""Each integrator's step on the test port, strobed as the tester does, less
its baseline strobe, against the model's prediction for the same step."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402

STAGES = ["integ1", "integ2", "integ3", "integ4"]
STROBE_DELAY = 450e-9


def rises(time, signal, threshold):
    """Instants where a strobe rises through the threshold."""
    above = np.asarray(signal) > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return [float(np.interp(threshold, [signal[k], signal[k + 1]], [time[k], time[k + 1]])) for k in index]


def strobes(time, base, step, vddd):
    """Baseline and step sampling instants of the four integrators, in order."""
    base_at, step_at = rises(time, base, vddd / 2), rises(time, step, vddd / 2)
    if len(base_at) != len(STAGES) or len(step_at) != len(STAGES):
        raise measure.MeasureError(f"{len(base_at)} baseline and {len(step_at)} step strobes, "
                                   f"expected {len(STAGES)} of each")
    for k, (before, after) in enumerate(zip(base_at, step_at)):
        following = base_at[k + 1] if k + 1 < len(STAGES) else np.inf
        if not before < after < following:
            raise measure.MeasureError(f"{STAGES[k]}: strobes out of order")
    return [t + STROBE_DELAY for t in base_at], [t + STROBE_DELAY for t in step_at]


def errors(time, vdiff, vcm_port, base, step, sel0, sel1, predicted, vdd, vddd):
    base_at, step_at = strobes(time, base, step, vddd)
    figures = {}
    for k, name in enumerate(STAGES, 1):
        before, after = base_at[k - 1], step_at[k - 1]
        selected = [int(measure.sample(time, s, [before])[0] > vddd / 2) for s in (sel0, sel1)]
        if selected[0] + 2 * selected[1] != k - 1:
            raise measure.MeasureError(f"{name}: test_sel shows integ{selected[0] + 2 * selected[1] + 1}")
        first, stepped = measure.sample(time, vdiff, [before, after])
        measured = stepped - first
        if name not in predicted or predicted[name] == 0:
            raise measure.MeasureError(f"{name}: no prediction")
        if abs(measured) < 0.1 * abs(predicted[name]):
            raise measure.MeasureError(f"{name}: no step on the test port ({measured * 1e3:.2f} mV)")
        figures[f"int{k}_error_pct"] = 100 * (measured / predicted[name] - 1)
        figures[f"int{k}_cm_err_mv"] = 1e3 * (float(measure.sample(time, vcm_port, [before])[0]) - vdd / 2)
        figures[f"int{k}_step_mv"] = 1e3 * measured
        figures[f"int{k}_predicted_mv"] = 1e3 * predicted[name]
    return figures


def figures(path, predicted, vdd, vddd):
    time, (vdiff, vcm_port, base, step, sel0, sel1) = measure.read_wrdata(path, 6)
    return errors(time, vdiff, vcm_port, base, step, sel0, sel1, predicted, vdd, vddd)
