#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# response_post.py    gain, f3db and attenuation from the step run
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402


def figures(path, first, step_period, last, vstep, fclk=1e6):
    time, (vout, vin) = measure.read_wrdata(path, 2)
    periods = range(first, last)
    out = measure.sample(time, vout, [(n + 0.95) / fclk for n in periods])
    inp = measure.sample(time, vin, [(n + 0.45) / fclk for n in periods])
    baseline = step_period - first
    step = measure.check_step(inp, baseline, vstep)
    h = measure.impulse_from_step(out, baseline, step)
    return measure.response_figures(h, fclk)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default="response.txt")
    parser.add_argument("--first", type=int, default=10, help="first period of the baseline")
    parser.add_argument("--step", type=int, default=21, help="first period that samples the step")
    parser.add_argument("--last", type=int, default=141)
    parser.add_argument("--vstep", type=float, default=0.4)
    args = parser.parse_args(argv)
    return measure.run_post("response_post", lambda path: figures(path, args.first, args.step, args.last, args.vstep),
                            args.file)


if __name__ == "__main__":
    sys.exit(main())
