#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# selftest.py    production self-test against the model's prediction
# ------------------------------------------------------------------------------
# The sequencer runs the test mode on the whole filter on transistors. The
# model, with its parameters from the block runs at the same corner and the
# same sequencer driving it, predicts each integrator's step. Every run is
# made one after the other, because signoff counts a bench as one core.

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import selftest_post  # noqa: E402


def sequencer(workdir):
    result = subprocess.run(["iverilog", "-g2012", "-o", str(workdir / "sequencer.vvp"),
                             str(ROOT / "rtl" / "sequencer.sv")], capture_output=True, text=True)
    if result.returncode != 0:
        raise blocks.BenchError(f"iverilog: {result.stderr.strip()}")


def transistors(workdir, env, header, netlist):
    deck = workdir / "selftest.sp"
    deck.write_text(blocks.compose(ROOT / "benches" / "selftest.sp", header, netlist))
    (workdir / "selftest.txt").unlink(missing_ok=True)
    blocks.run_ngspice(deck, workdir, env)


def main():
    workdir, env, header, netlist, vdd, temp = blocks.environment()
    try:
        vddd = float(os.environ["SIGNOFF_VDDD"])
    except (KeyError, ValueError):
        raise blocks.BenchError("SIGNOFF_VDDD is not set to a number")
    sequencer(workdir)
    gain, fits, params = blocks.block_parameters(workdir, env, header, netlist, vdd, temp)
    model.write_params(workdir / "model.params", params)
    exe = model.build(workdir / "model_build")
    predicted = model.predict_steps(exe, params, workdir / "model_run")
    transistors(workdir, env, header, netlist)

    figures = selftest_post.figures(workdir / "selftest.txt", predicted, vdd, vddd)
    blocks.print_blocks(gain, fits, params)
    for key, value in figures.items():
        print(f"{key} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.BenchError, measure.MeasureError, model.ModelError) as err:
        print(f"selftest: error: {err}", file=sys.stderr)
        sys.exit(1)
