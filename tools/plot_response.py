#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_response.py    datasheet plot of the response at the corners
# ------------------------------------------------------------------------------
"""Magnitude response of the model and of the transistors at each corner.

    plot_response.py RUN_DIR PNG [--corners tt,ss_hot,ss_cold,ff_hot]

RUN_DIR is the model bench's folder of a signoff run (build/signoff/
tapir_ladder/spec/model); each corner's folder holds the impulse responses
that the bench wrote, impulse_model.txt and impulse_transistors.txt.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FCLK_HZ = 1e6
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_hot": "tab:orange"}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_dir", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--corners", default="tt,ss_hot,ss_cold,ff_hot")
    args = parser.parse_args(argv)

    freqs = np.logspace(2, np.log10(4.9e5), 600)
    figure, (whole, band) = plt.subplots(1, 2, figsize=(7.2, 3.2), dpi=100)
    for corner in args.corners.split(","):
        folder = args.run_dir / corner
        for name, style in (("model", "-"), ("transistors", "--")):
            path = folder / f"impulse_{name}.txt"
            if not path.is_file():
                print(f"plot_response: {path} is missing", file=sys.stderr)
                return 1
            h = np.loadtxt(path)
            gain = 20 * np.log10(np.abs(measure.dtft(h, freqs, FCLK_HZ)))
            label = f"{corner}, {name}"
            whole.semilogx(freqs, gain, style, color=COLOURS.get(corner, "grey"), lw=1, label=label)
            band.semilogx(freqs, gain, style, color=COLOURS.get(corner, "grey"), lw=1)
    whole.set(xlabel="frequency (Hz)", ylabel="gain (dB)", ylim=(-80, 5), title="response")
    band.set(xlabel="frequency (Hz)", xlim=(1e3, 3e4), ylim=(-4, 0.5), title="passband and corner")
    band.axhline(-3, color="grey", lw=0.5)
    for axis in (whole, band):
        axis.grid(True, which="both", lw=0.3)
    whole.legend(fontsize=5, ncol=2, loc="lower left")
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
