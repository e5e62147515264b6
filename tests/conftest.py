# Shared test fixtures

import os
import shutil
import sys
from pathlib import Path

import pytest

from padmodels import kits, spice

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import fake_ngspice  # noqa: E402


@pytest.fixture(scope="session")
def kit():
    # Fail instead of skipping, because a check that cannot run has not passed
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the sg13g2 kit cannot be read")
    return kits.load("sg13g2")


@pytest.fixture
def runner(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return spice.Runner(tmp_path / "build", jobs=1)


@pytest.fixture
def fake(tmp_path, monkeypatch):
    """Path of the stand-in ngspice's record, with the stand-in first on PATH."""
    folder = fake_ngspice.install(tmp_path / "bin")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    path = tmp_path / "record.txt"
    monkeypatch.setenv(fake_ngspice.RECORD, str(path))
    return path
