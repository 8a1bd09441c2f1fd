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
