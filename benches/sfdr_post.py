#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sfdr_post.py    SFDR of the settled tone record
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402

SAMPLES, TONE_BIN = 100, 1


def settled_record(path, first, fclk=1e6):
    """The phi2 samples of one settled tone period, from period first."""
    time, (vout,) = measure.read_wrdata(path, 1)
    return measure.sample(time, vout, [(first + n + 0.95) / fclk for n in range(SAMPLES)])


def figures(path, first):
    value, spur = measure.sfdr_db(settled_record(path, first), TONE_BIN)
    return {"sfdr_db": value, "spur_harmonic": spur}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default="sfdr.txt")
    parser.add_argument("--first", type=int, default=65, help="first period of the record")
    args = parser.parse_args(argv)
    return measure.run_post("sfdr_post", lambda path: figures(path, args.first), args.file)


if __name__ == "__main__":
    sys.exit(main())
