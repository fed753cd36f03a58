#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# startup_post.py    settling time of the output common modes
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402


def settle_us(time, vcm, modes, window=0.05):
    """Last time any common mode is outside vcm +- window, in us.

    Sampled every 0.25 us, so a settled node that a clock edge kicks for
    a few ns does not count.  A record that ends unsettled is an error.
    """
    grid = np.arange(time[0], time[-1], 0.25e-6)
    reference = np.interp(grid, time, vcm)
    outside = np.zeros(len(grid), dtype=bool)
    for mode in modes:
        outside |= np.abs(np.interp(grid, time, mode) - reference) > window
    if outside[-8:].any():
        raise measure.MeasureError("a common mode is still outside the window at the end of the record")
    if not outside.any():
        return 0.0
    return 1e6 * grid[np.nonzero(outside)[0][-1] + 1]


def figures(path):
    time, (vcm, *modes) = measure.read_wrdata(path, 5)
    return {"settle_us": settle_us(time, vcm, modes)}


def main():
    return measure.run_post("startup_post", figures, "startup.txt")

if __name__ == "__main__":
    sys.exit(main())
