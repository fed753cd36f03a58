#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_fit.py    the real-number model with the block runs' parameters
# ------------------------------------------------------------------------------
# The block runs at the bench's corner set the model's parameters, and the
# model's -3 dB frequency follows from its impulse response. No whole filter
# runs here, so a wrong count in a block's capacitor set is judged in the
# minutes of the block runs; the model bench compares the same model with
# the whole filter on transistors.

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import response_post  # noqa: E402

FCLK_HZ = 1e6


def main():
    workdir, env, header, netlist, vdd, temp = blocks.environment()
    gain, fits, params, _, h_model = blocks.fitted_model(workdir, env, header, netlist, vdd, temp,
                                                         response_post.IMPULSE_LENGTH)

    blocks.print_blocks(gain, fits, params)
    print(f"model_gain_1k_db = {measure.gain_db(h_model, 1e3, FCLK_HZ):.4f}")
    print(f"model_f3db_khz = {measure.f3db_hz(h_model, FCLK_HZ) / 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.BenchError, measure.MeasureError, model.ModelError) as err:
        print(f"model_fit: error: {err}", file=sys.stderr)
        sys.exit(1)
