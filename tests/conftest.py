# ---------------------------------------------------------------------------
# conftest.py  shared build and sandbox fixtures
# ---------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from wicklay.__main__ import main

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def repo():
    return REPO


@pytest.fixture(scope="session")
def cases():
    return CASES


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Views of the real cells, built once for the session."""
    out = tmp_path_factory.mktemp("build")
    assert main(["--root", str(REPO), "--out", str(out), "build", "--all"]) == 0
    return out


@pytest.fixture
def sandbox(tmp_path):
    """A private copy of the descriptions, free to edit and build."""
    folder = tmp_path / "cells"
    folder.mkdir()
    for path in sorted((REPO / "cells").glob("*.yaml")):
        shutil.copy(path, folder / path.name)
    return tmp_path
