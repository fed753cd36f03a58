#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_agreement.py    the real-number model against the transistors
# ------------------------------------------------------------------------------
# The model's parameters come from the block runs at the bench's corner. The
# whole filter then runs on transistors by the response bench's method, and
# both gains at 10 kHz are compared. The noise comparison of the assigned and
# the single-unit capacitor sets is the model's. Every run is made one after
# the other, because signoff counts a bench as one core.

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import response_post  # noqa: E402

FREQ_HZ = 10e3
FCLK_HZ = 1e6


# ------------------------------------------------------------------------------
# Whole filter on transistors
# ------------------------------------------------------------------------------

def transistor_response(workdir, env, header, netlist):
    deck = workdir / "response.sp"
    deck.write_text(blocks.compose(ROOT / "benches" / "response.sp", header, netlist))
    (workdir / "response.txt").unlink(missing_ok=True)
    blocks.run_ngspice(deck, workdir, env)
    out, inp = response_post.records(workdir / "response.txt", 7, 60, FCLK_HZ)
    measure.check_step(inp, 19 - 7, 0.4)
    b, a = measure.identify(out, inp)
    return measure.impulse(b, a, response_post.IMPULSE_LENGTH)


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def main():
    workdir, env, header, netlist, vdd, temp = blocks.environment()
    gain, fits, params, exe, h_model = blocks.fitted_model(workdir, env, header, netlist, vdd, temp,
                                                           response_post.IMPULSE_LENGTH)
    h_transistors = transistor_response(workdir, env, header, netlist)

    single = dict(params)
    for name, value in model.nominal_params(vdd, temp_c=temp, single=True).items():
        if name.endswith(".cint_f"):
            single[name] = value
    model.write_params(workdir / "single.params", single)
    gain_model = measure.gain_db(h_model, FREQ_HZ, FCLK_HZ)
    gain_transistors = measure.gain_db(h_transistors, FREQ_HZ, FCLK_HZ)
    advantage = model.noise_advantage_db(exe, params, single, workdir / "model_noise")
    np.savetxt(workdir / "impulse_model.txt", h_model)
    np.savetxt(workdir / "impulse_transistors.txt", h_transistors)

    blocks.print_blocks(gain, fits, params)
    print(f"model_gain_10k_db = {gain_model:.4f}")
    print(f"transistor_gain_10k_db = {gain_transistors:.4f}")
    print(f"model_f3db_khz = {measure.f3db_hz(h_model, FCLK_HZ) / 1e3:.4f}")
    print(f"transistor_f3db_khz = {measure.f3db_hz(h_transistors, FCLK_HZ) / 1e3:.4f}")
    print(f"noise_advantage_db = {advantage:.3f}")
    print(f"gain_10k_error_db = {gain_model - gain_transistors:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (blocks.BenchError, measure.MeasureError, model.ModelError) as err:
        print(f"model: error: {err}", file=sys.stderr)
        sys.exit(1)
