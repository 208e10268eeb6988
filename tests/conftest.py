# ------------------------------------------------------------------------------
# conftest.py : shared paths for the tests
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))

BUILD = ROOT / "build" / "lib"


@pytest.fixture(scope="session")
def built() -> Path:
    """The library that `make cells` built; its absence is a failure."""
    if not (BUILD / "gds").is_dir():
        pytest.fail(f"{BUILD} is missing; run make cells first")
    return BUILD
