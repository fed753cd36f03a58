#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sfdr_post.py    SFDR of the settled tone record
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402

FIRST, SAMPLES, TONE_BIN = 146, 100, 1


def figures(path, fclk=1e6):
    time, (vout,) = measure.read_wrdata(path, 1)
    record = measure.sample(time, vout, [(FIRST + n + 0.95) / fclk for n in range(SAMPLES)])
    value, spur = measure.sfdr_db(record, TONE_BIN)
    return {"sfdr_db": value, "spur_harmonic": spur}


def main():
    return measure.run_post("sfdr_post", figures, "sfdr.txt")

if __name__ == "__main__":
    sys.exit(main())
