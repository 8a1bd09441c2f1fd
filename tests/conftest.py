# ----------------------------------------------------------------------------
# conftest.py  Shared fixtures of the tests
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from taucompare.config import load_cells, load_study
from taucompare.kit import Kit
from taucompare.netlist import read_cdl

ROOT     = Path(__file__).resolve().parent.parent
CASES    = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"


@pytest.fixture(scope="session")
def kit():
    return Kit()


@pytest.fixture(scope="session")
def study(kit):
    return load_study(ROOT / "config" / "sg13g2_tt.toml", kit)


@pytest.fixture(scope="session")
def header(kit, study):
    return kit.header(study.liberty)


@pytest.fixture(scope="session")
def netlists(kit, study):
    return read_cdl(kit.cdl, study.cells)


@pytest.fixture(scope="session")
def cells(netlists):
    return load_cells(ROOT / "config" / "cells.toml", netlists)


# ---- Listed misses ---------------------------------------------------------
# A test listed as test:NODEID on the pending list runs as an expected miss.
# It is strict, so the suite fails once the case passes and its row must go.

def _listed_misses():
    path = ROOT / "signoff" / "pending"
    found = {}
    for line in path.read_text().splitlines():
        key, _, reason = line.strip().partition(" ")
        if key.startswith("test:"):
            found[key.removeprefix("test:")] = reason.strip()
    return found


def pytest_collection_modifyitems(config, items):
    listed = _listed_misses()
    for item in items:
        if item.nodeid in listed:
            item.add_marker(pytest.mark.xfail(reason=f"listed miss: {listed[item.nodeid]}", strict=True))
