# ------------------------------------------------------------------------------
# conftest.py    shared fixtures of the Python tests
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import capassign  # noqa: E402
import ladder as lz  # noqa: E402


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def written_ladder():
    return capassign.read_ladder(ROOT / "design" / "ladder.toml")


@pytest.fixture(scope="session")
def assigned_ladder():
    return capassign.assigned_ladder(ROOT / "design" / "ladder.toml", ROOT / "design" / "capset.json")


@pytest.fixture(scope="session")
def scaled_ladder():
    """A function: the ladder with the ratios of the given stages, all by default,
    multiplied by factor."""
    def scaled(ladder, factor, stages=None):
        branches = [lz.Branch(b.into, b.source, b.ratio * (factor if stages is None or b.into in stages else 1.0),
                              b.sign, b.switched) for b in ladder.branches]
        return lz.Ladder(ladder.names, ladder.phases, branches, ladder.fclk_hz, ladder.output)
    return scaled
