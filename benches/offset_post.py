#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# offset_post.py    settled output offset, sampled in phi2
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import capassign  # noqa: E402
import ladder  # noqa: E402
import measure  # noqa: E402


def assigned_poles():
    """Poles of the ladder with the written unit counts."""
    return ladder.poles(capassign.assigned_ladder(ROOT / "design" / "ladder.toml",
                                                  ROOT / "design" / "capset.json"))


def figures(path, first, last, method="settle", poles=None, fclk=1e6):
    time, (vout,) = measure.read_wrdata(path, 1)
    out = measure.sample(time, vout, [(n + 0.95) / fclk for n in range(first, last)])

    # Short record: final value of the settling through the ladder's poles
    if method == "settle":
        offset = measure.settled_value(out, assigned_poles() if poles is None else poles)

    # Long record: mean of the last ten samples
    elif method == "mean":
        offset = float(np.mean(out[-10:]))
    else:
        raise measure.MeasureError(f"unknown method {method}")
    return {"offset_mv": 1e3 * offset}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default="offset.txt")
    parser.add_argument("--first", type=int, default=7)
    parser.add_argument("--last", type=int, default=57)
    parser.add_argument("--method", choices=["settle", "mean"], default="settle")
    parser.add_argument("--long", type=int, help="also the mean method up to this period, as offset_long_mv")
    args = parser.parse_args(argv)

    def compute(path):
        result = figures(path, args.first, args.last, args.method)
        if args.long:
            result["offset_long_mv"] = figures(path, args.first, args.long, "mean")["offset_mv"]
        return result

    return measure.run_post("offset_post", compute, args.file)


if __name__ == "__main__":
    sys.exit(main())
