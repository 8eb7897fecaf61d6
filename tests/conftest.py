# ---------------------------------------------------------------------------
# conftest.py: shared fixtures of the tests
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ingle.tech import load  # noqa: E402


@pytest.fixture(scope="session")
def tech():
    return load("sky130")


@pytest.fixture(scope="session")
def root():
    return ROOT
