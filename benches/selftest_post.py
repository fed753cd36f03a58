#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# selftest_post.py    reference-charge steps against the ladder equations
# ------------------------------------------------------------------------------
"""Each integrator's step on the test port, less its baseline strobe, against
the ladder equations' prediction for the same reference charge."""

import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import capassign  # noqa: E402
import ladder as lz  # noqa: E402
import measure  # noqa: E402

# block start, baseline strobe and step strobe of each integrator, in us
STROBES = {"integ1": (0, 8.45, 10.45), "integ2": (12, 20.95, 22.95),
           "integ3": (24, 32.45, 34.45), "integ4": (36, 44.95, 46.95)}


def predictions(vdd, ladder_file=ROOT / "design" / "ladder.toml", capset_file=ROOT / "design" / "capset.json"):
    """Differential step of each stage for its reference charge, from the rounded set.

    The reference branch takes its p plate to vss and its n plate to vdd, so
    the differential charge is -Cref vdd.
    """
    ladder = capassign.read_ladder(ladder_file)
    capset = json.loads(Path(capset_file).read_text())
    counts = {n: {"integ": s["integ_units"], "branch": s["branch_units"]} for n, s in capset["stages"].items()}
    rounded = capassign.rounded_ladder(ladder, counts)
    out = {}
    for name in rounded.names:
        k_ref = next(b.ratio for b in rounded.branches if b.into == name and b.source == lz.REFERENCE)
        samples = lz.charge_step(rounded, name, -k_ref * vdd, 2)
        out[name] = next(s for s in samples if s != 0)
    return out


def errors(time, vdiff, vcm_port, vdd):
    predicted = predictions(vdd)
    figures = {}
    for k, (name, (_, before, after)) in enumerate(STROBES.items(), 1):
        base, stepped = measure.sample(time, vdiff, [before * 1e-6, after * 1e-6])
        measured = stepped - base
        if abs(measured) < 0.1 * abs(predicted[name]):
            raise measure.MeasureError(f"{name}: no step on the test port ({measured * 1e3:.2f} mV)")
        figures[f"int{k}_error_pct"] = 100 * (measured / predicted[name] - 1)
        cm = float(measure.sample(time, vcm_port, [before * 1e-6])[0])
        figures[f"int{k}_cm_err_mv"] = 1e3 * (cm - vdd / 2)
        figures[f"int{k}_step_mv"] = 1e3 * measured
    return figures


def figures(path):
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise measure.MeasureError("SIGNOFF_VDD is not set to a number")
    time, (vdiff, vcm_port) = measure.read_wrdata(path, 2)
    return errors(time, vdiff, vcm_port, vdd)


def main():
    return measure.run_post("selftest_post", figures, "selftest.txt",
                            (measure.MeasureError, capassign.InputError))


if __name__ == "__main__":
    sys.exit(main())
