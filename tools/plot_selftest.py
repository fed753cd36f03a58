#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_selftest.py    datasheet plot of the self-test steps
# ------------------------------------------------------------------------------
"""Test port of the whole filter during the production test, with the model's
prediction for each step.

    plot_selftest.py RUN_DIR PNG

RUN_DIR is one corner's folder of the selftest bench in a signoff run
(build/signoff/tapir_ladder/spec/selftest/tt), holding selftest.txt and the
bench's printed figures in command.log.
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import selftest_post  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

VDDD = 1.2


def printed(log):
    values = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", log.read_text(), re.MULTILINE))
    return {k: float(v) for k, v in values.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_dir", type=Path)
    parser.add_argument("png", type=Path)
    args = parser.parse_args(argv)
    try:
        time, (vdiff, _, base, step, _, _) = measure.read_wrdata(args.run_dir / "selftest.txt", 6)
        base_at, step_at = selftest_post.strobes(time, base, step, VDDD)
    except measure.MeasureError as err:
        print(f"plot_selftest: {err}", file=sys.stderr)
        return 1
    figures = printed(args.run_dir / "command.log")

    figure, axes = plt.subplots(1, 4, figsize=(7.2, 2.6), dpi=100, sharey=False)
    for k, axis in enumerate(axes):
        name = f"int{k + 1}_predicted_mv"
        if name not in figures:
            print(f"plot_selftest: {name} is not in command.log", file=sys.stderr)
            return 1
        window = (time > base_at[k] - 3e-6) & (time < step_at[k] + 2e-6)
        axis.plot(1e6 * time[window], 1e3 * vdiff[window], color="black", lw=0.8, label="transistors")
        first = float(measure.sample(time, vdiff, [base_at[k]])[0])
        axis.plot([1e6 * base_at[k], 1e6 * step_at[k]], [1e3 * first, 1e3 * first + figures[name]],
                  "o", color="tab:red", ms=3, label="strobes, model")
        axis.axhline(1e3 * first + figures[name], color="tab:red", lw=0.5)
        axis.set(title=f"integ{k + 1}", xlabel="time (us)")
        axis.grid(True, lw=0.3)
    axes[0].set_ylabel("test port (mV, differential)")
    axes[0].legend(fontsize=6, loc="lower left")
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
