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


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def written_ladder():
    return capassign.read_ladder(ROOT / "design" / "ladder.toml")


@pytest.fixture(scope="session")
def assigned_ladder():
    return capassign.assigned_ladder(ROOT / "design" / "ladder.toml", ROOT / "design" / "capset.json")
