# ----------------------------------------------------------------------------
# conftest.py  Shared fixtures of the tests
# ----------------------------------------------------------------------------

import dataclasses
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from expected_misses import mark
from taucompare.config import environment_workers, load_cells, load_study
from taucompare.kit import Kit, read_header
from taucompare.measure import Thresholds, delay_measures
from taucompare.netlist import read_cdl, write_spice
from taucompare.pending import listed_tests
from taucompare.spice.deck import Point, build
from taucompare.spice.runner import SimulationError, check_log
from taucompare.stimulus import Edge, Source, Stimulus

ROOT     = Path(__file__).resolve().parent.parent
CASES    = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
NOKIT    = CASES / "nokit_header.lib"
FLOP     = "sg13g2_dfrbp_1"
LATCH    = "sg13g2_dlhq_1"
NS       = 1e-9


@pytest.fixture(scope="session")
def kit():
    return Kit()


# `make test WORKERS=N` reaches the tests through TAUCOMPARE_WORKERS
@pytest.fixture(scope="session")
def study(kit):
    found = load_study(ROOT / "config" / "sg13g2_tt.toml", kit)
    workers = environment_workers(os.environ)
    return found if workers is None else dataclasses.replace(found, workers=workers)


@pytest.fixture(scope="session")
def header(kit, study):
    return kit.header(study.liberty)


# The made-up header's eight thresholds and derate all differ, and its units
# are ps and fF, where the kit's equal values and ns and pF would hide a slip.
@pytest.fixture(scope="session")
def made_up_header():
    return read_header(NOKIT)


@pytest.fixture(scope="session")
def netlists(kit, study):
    return read_cdl(kit.cdl, study.cells)


@pytest.fixture(scope="session")
def cells(netlists):
    return load_cells(ROOT / "config" / "cells.toml", netlists)


# ---- Latch and flip-flop decks --------------------------------------------

@pytest.fixture(scope="session")
def written(tmp_path_factory, kit, netlists):
    """{cell: path} of the written netlists of the flip-flop and the latch."""
    folder = tmp_path_factory.mktemp("netlists")
    paths = {}
    for name in (FLOP, LATCH):
        paths[name] = folder / f"{name}.sp"
        paths[name].write_text(write_spice(netlists[name], kit.cdl))
    return paths


@pytest.fixture(scope="session")
def thresholds(header):
    return Thresholds.from_header(header)


# GATE starts high, so the open latch sets Q from D at t = 0. Each point
# measures a rise of Q after the first D edge, up to its window end.

def latch_point(index, study, header, thresholds, data_edges, load, stop, gate_fall=None):
    ramp = header.ramp(study.lead_slew) * header.seconds
    gate = Source("GATE", 1, () if gate_fall is None else (Edge(gate_fall, ramp, 0),))
    data = Source("D", 0, tuple(Edge(start, ramp, level) for start, level in data_edges))
    measures = delay_measures(index, "Q_rise", "D", True, "Q", True, data_edges[0][0], stop, thresholds)
    return Point(index, Stimulus((gate, data), load, stop), measures, ("Q_rise",))


def latch_deck(points, netlists, written, kit, study, header, netlist_path=None):
    path = written[LATCH] if netlist_path is None else netlist_path
    return build("delay", netlists[LATCH], path, points, ("Q",), kit, study.section, header)


def captured_point(study, header, thresholds, measures="", tags=()):
    """The open latch passes a D rise at a light load, with extra measure text and tags."""
    point = latch_point(0, study, header, thresholds, ((0.3 * NS, 1),), study.loads[0] * header.farads, 1.0 * NS)
    return dataclasses.replace(point, measures=point.measures + measures, tags=point.tags + tags)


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
    try:
        check_log(log.splitlines(), str(folder / "deck.sp"))
    except SimulationError as error:
        raise AssertionError(f"{error}\n{log}") from None
    return log


# ---- Listed misses ---------------------------------------------------------
# A test listed as test:NODEID on the pending list runs as an expected miss.

def pytest_collection_modifyitems(config, items):
    mark(items, listed_tests(ROOT / "signoff" / "pending"))
