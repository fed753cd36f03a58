#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# response_post.py    gain, f3db and attenuation from the step run
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402

IMPULSE_LENGTH = 4000


def records(path, first, last, fclk):
    time, (vout, vin) = measure.read_wrdata(path, 2)
    periods = range(first, last)
    out = measure.sample(time, vout, [(n + 0.95) / fclk for n in periods])
    inp = measure.sample(time, vin, [(n + 0.45) / fclk for n in periods])
    return out, inp


def figures(path, first, step_period, last, vstep, method="identify", fclk=1e6):
    out, inp = records(path, first, last, fclk)
    baseline = step_period - first
    step = measure.check_step(inp, baseline, vstep)

    # Short record: the difference equation carries the response past its end
    if method == "identify":
        b, a = measure.identify(out, inp)
        h = measure.impulse(b, a, IMPULSE_LENGTH)

    # Long record: the step response differenced, settled within the record
    elif method == "difference":
        h = measure.impulse_from_step(out, baseline, step)
    else:
        raise measure.MeasureError(f"unknown method {method}")
    return measure.response_figures(h, fclk)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default="response.txt")
    parser.add_argument("--first", type=int, default=7, help="first period used, after reset release")
    parser.add_argument("--step", type=int, default=19, help="first period that samples the step")
    parser.add_argument("--last", type=int, default=60)
    parser.add_argument("--vstep", type=float, default=0.4)
    parser.add_argument("--method", choices=["identify", "difference"], default="identify")
    parser.add_argument("--long", type=int, help="also the difference method up to this period, as *_long")
    args = parser.parse_args(argv)

    def compute(path):
        result = figures(path, args.first, args.step, args.last, args.vstep, args.method)
        if args.long:
            long = figures(path, args.first, args.step, args.long, args.vstep, "difference")
            result.update({f"{key}_long": value for key, value in long.items()})
        return result

    return measure.run_post("response_post", compute, args.file)


if __name__ == "__main__":
    sys.exit(main())
