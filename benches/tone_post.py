#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tone_post.py    gain of one settled tone against the input
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402
from sfdr_post import settled_record  # noqa: E402


def figures(path, first, tone_bin, vpk):
    # The differential input swings 2 vpk
    gain = measure.tone_gain_db(settled_record(path, first), tone_bin, 2 * vpk)
    return {"tone_gain_db": gain, "tone_atten_db": -gain}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default="sfdr.txt")
    parser.add_argument("--first", type=int, default=145, help="first period of the record")
    parser.add_argument("--bin", type=int, default=10, help="tone bin of the 100-sample record")
    parser.add_argument("--vpk", type=float, default=0.4, help="peak input of each side")
    args = parser.parse_args(argv)
    return measure.run_post("tone_post", lambda path: figures(path, args.first, args.bin, args.vpk), args.file)


if __name__ == "__main__":
    sys.exit(main())
