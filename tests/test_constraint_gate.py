# ----------------------------------------------------------------------------
# test_constraint_gate.py  Setup and hold gate and second source
# ----------------------------------------------------------------------------
# These tests characterise the sample into the project's build folder, so
# after `make sample` they read its decks from the cache.

import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from taucompare import flow
from taucompare.characterize import constraint
from taucompare.lookup import read_tables
from taucompare.report import constraint_gate

STUDY  = ROOT / "config" / "sg13g2_tt.toml"
BUILD  = ROOT / "build"
FAULT  = ROOT / "tests" / "faults" / "setup_hold_swapped.patch"
PS     = 1e-12
SHORT  = 1.0 * PS

# Positions in the index of the grid pair of the second source
SECOND_SOURCE_PAIR = (2, 1)


@pytest.fixture(scope="module")
def sample(tmp_path_factory):
    """Set-up, simulator, results and written library of the sample."""
    setup = flow.Setup(STUDY, BUILD)
    setup.write_netlists()
    simulator = setup.ngspice()
    results, built, _ = flow.characterize(setup, "sample", simulator)
    library = tmp_path_factory.mktemp("gate") / "sample.lib"
    flow.write_library(setup, "sample", results, built, "tests/test_constraint_gate.py", path=library)
    return setup, simulator, results, built, library


# ---- Own gate --------------------------------------------------------------

def test_unseen_pairs_lie_between_grid_points_and_reach_the_last_interval():
    study = flow.Setup(STUDY, BUILD).study
    for data, clock in study.unseen:
        assert study.data_slews[0] < data < study.data_slews[-1] and data not in study.data_slews
        assert study.clock_slews[0] < clock < study.clock_slews[-1] and clock not in study.clock_slews
    assert any(data > study.data_slews[-2] and clock > study.clock_slews[-2] for data, clock in study.unseen)
    assert len(study.unseen) == 4


def test_setup_and_hold_at_unseen_slew_pairs(sample):
    setup, simulator, results, built, library = sample
    errors = constraint_gate.measure(built, setup.study, setup.header, simulator, results, library)
    print()
    print("\n".join(constraint_gate.render(errors)))
    assert len(errors) == len(built) * 4 * len(setup.study.unseen)
    worst = errors.loc[errors["error_ps"].abs().idxmax()]
    print(f"worst error {worst['error_ps']:+.2f} ps at {worst['cell']} {worst['timing_type']} {worst['figure']} "
          f"{worst['data_slew']:g}/{worst['clock_slew']:g}")
    assert (errors["table_ps"] - errors["direct_ps"]).abs().max() <= 3.0


def test_swapped_setup_and_hold_fail_the_gate(tmp_path):
    """The planted fault, applied to a copy, makes the gate command fail."""
    copy = tmp_path / "copy"
    for part in ("taucompare", "config", "signoff", "tests"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    environment = dict(os.environ, PYTHONPATH=str(copy))
    run = subprocess.run([sys.executable, "-m", "taucompare", "--build", str(BUILD), "constraint-gate",
                          "--cellset", "sample", "--library", str(tmp_path / "swapped.lib")],
                         cwd=copy, env=environment, capture_output=True, text=True)
    print(run.stdout)
    assert run.returncode == 1, run.stdout + run.stderr
    assert "MISSED" in run.stdout and "lie outside the bound" in run.stderr


@pytest.mark.parametrize("error, passed", [(0.0, True), (3.0, True), (-3.0, True), (3.01, False), (-3.01, False)])
def test_bound_holds_on_either_side(error, passed):
    assert constraint_gate.within(error) is passed


# ---- Second source ---------------------------------------------------------

def test_reported_values_pass_and_one_picosecond_short_fail(sample):
    """At one grid pair, a direct run at each written setup and hold passes and one 1 ps shorter fails."""
    setup, simulator, results, built, library = sample
    study, header = setup.study, setup.header
    tables = read_tables(library)
    pair = (study.data_slews[SECOND_SOURCE_PAIR[0]], study.clock_slews[SECOND_SOURCE_PAIR[1]])
    arcs = [arc for cell in built for arc in constraint.arcs(cell, study, [pair])]
    delays = constraint.relaxed(arcs, study, header, simulator)

    requests = []
    for arc in arcs:
        index_1, index_2, values = tables[(arc.cell.name, arc.cell.data, arc.cell.clock, arc.timing_type, arc.figure)]
        reported = values[list(index_1).index(arc.data_slew), list(index_2).index(arc.clock_slew)] * header.seconds
        requests += [(arc, reported), (arc, reported - SHORT)]

    def limits(arc):
        return (1 + study.pushout) * delays[arc.relaxed_key]

    verdicts = constraint.simulate(requests, study, header, simulator, limits)
    failures = []
    for number in range(0, len(requests), 2):
        (arc, reported), at, short = requests[number], verdicts[number], verdicts[number + 1]
        print(f"{arc.name}: {reported / PS:.2f} ps {at.detail}; 1 ps short {short.detail}")
        if not at.passed or short.passed:
            failures.append(arc.name)
    assert not failures
    assert len(requests) == 2 * len(built) * 4
