# ------------------------------------------------------------------------------
# conftest.py : shared paths and stand-ins for the tests
# ------------------------------------------------------------------------------

import os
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


def fake_ngspice(folder, script):
    """An ngspice on PATH that runs the given shell lines instead of a simulation."""
    folder.mkdir(exist_ok=True)
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script + "\n")
    path.chmod(0o755)
    return f"{folder}:{os.environ['PATH']}"
