# ----------------------------------------------------------------------------
# conftest.py  Shared fixtures of the tests
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

from taucompare.config import load_cells, load_study
from taucompare.kit import Kit
from taucompare.netlist import read_cdl
from taucompare.pending import listed_tests
from taucompare.spice.runner import FAILURES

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


# ---- Plain decks ----------------------------------------------------------

def run_plain_deck(folder, kit, text):
    """The log of one deck run outside the project's runner, which must be clean."""
    folder.mkdir()
    shutil.copy(kit.spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=kit.environment(),
                         capture_output=True, text=True, check=False)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert not [line for line in log.splitlines() if FAILURES.search(line)], log
    return log


# ---- Listed misses ---------------------------------------------------------
# A test listed as test:NODEID on the pending list runs as an expected miss.
# It is strict, so the suite fails once the case passes and its row must go.

def pytest_collection_modifyitems(config, items):
    listed = listed_tests(ROOT / "signoff" / "pending")
    for item in items:
        if item.nodeid in listed:
            item.add_marker(pytest.mark.xfail(reason=f"listed miss: {listed[item.nodeid]}", strict=True))
