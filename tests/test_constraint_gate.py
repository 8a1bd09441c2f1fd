# ----------------------------------------------------------------------------
# test_constraint_gate.py  Setup and hold gate and second source
# ----------------------------------------------------------------------------
# The tests of the sample characterise it into the project's build folder, so
# after `make sample` they read its decks from the cache. Those on a made-up
# device run no simulation.

import dataclasses
import os
import shutil
import subprocess
import sys

import pandas as pd
import pytest

from conftest import FLOP, ROOT
from taucompare import flow
from taucompare.characterize import constraint
from taucompare.characterize.common import CharacterizationError
from taucompare.lookup import read_tables
from taucompare.measure import Thresholds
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


# ---- Own gate on a made-up device -----------------------------------------
# The made-up header's slews are in ps. Each table is a bilinear surface with
# its own coefficients, which bilinear look-up reproduces exactly, and data
# and clock have unequal terms, so a swapped axis shows.

DATA_SLEWS  = (20.0, 140.0, 600.0)
CLOCK_SLEWS = (30.0, 400.0)
UNSEEN      = ((80.0, 300.0), (450.0, 60.0))
SURFACES    = {                                      # ps, and ps for each 100 ps of slew
    ("setup_rising", "rise_constraint"): (40.0, 9.0, -6.0, 1.5),
    ("setup_rising", "fall_constraint"): (65.0, 7.0, -4.0, 0.8),
    ("hold_rising", "rise_constraint"):  (-20.0, -3.0, 5.0, -0.6),
    ("hold_rising", "fall_constraint"):  (-35.0, -5.0, 2.0, 0.4),
}


def surface_ps(timing_type, figure, data_slew, clock_slew):
    constant, data, clock, both = SURFACES[timing_type, figure]
    x, y = data_slew / 100, clock_slew / 100
    return constant + data * x + clock * y + both * x * y


def value_ps(arc):
    return surface_ps(arc.timing_type, arc.figure, arc.data_slew, arc.clock_slew)


class Device:
    """A simulator whose flip-flop keeps Q below each arc's surface value and
    captures 150 ps after the clock from it on. It keeps the offsets of each round."""

    def __init__(self, vdd, arcs):
        self.vdd, self.arcs, self.rounds = vdd, {arc.name: arc for arc in arcs}, []

    def batch(self, jobs):
        found, asked = [], {}
        for _, _, points, _ in jobs:
            results = {}
            for point in points:
                arc, offset = self.arcs[point.values["arc"]], point.values["offset"]
                asked.setdefault(arc.name, []).append(offset)
                new, old = (self.vdd, 0.0) if arc.new else (0.0, self.vdd)
                if offset < value_ps(arc) * PS:
                    results[point.index] = {"judged": {"end": old, "peak": old}}
                else:
                    results[point.index] = {"judged": {"end": new, "peak": new, "first_ps": 1150.0,
                                                       "last_ps": 1150.0, "reference_ps": 1000.0}}
            found.append(results)
        self.rounds.append(asked)
        return found


def liberty_text(edit=None, clock_slews=CLOCK_SLEWS):
    """A library of the flip-flop's setup and hold tables, in ps, `edit` of
    (timing type, figure, i, j, text) written in place of one value."""
    def row(numbers):
        return '"' + ", ".join(numbers) + '"'

    timings = []
    for timing_type in ("setup_rising", "hold_rising"):
        tables = []
        for figure in ("rise_constraint", "fall_constraint"):
            lines = [[f"{surface_ps(timing_type, figure, data, clock):.12g}" for clock in clock_slews]
                     for data in DATA_SLEWS]
            if edit and edit[:2] == (timing_type, figure):
                lines[edit[2]][edit[3]] = edit[4]
            tables.append(f"{figure} (constraint_3x2) {{\n"
                          f"  index_1 ({row(f'{slew:g}' for slew in DATA_SLEWS)});\n"
                          f"  index_2 ({row(f'{slew:g}' for slew in clock_slews)});\n"
                          f"  values ({', '.join(row(line) for line in lines)});\n}}")
        timings.append(f'timing () {{ related_pin : "CLK"; timing_type : {timing_type};\n'
                       + "\n".join(tables) + "\n}")
    return (f"library (nokit) {{\ncell ({FLOP}) {{\npin (D) {{ direction : input;\n"
            + "\n".join(timings) + "\n}\n}\n}\n")


@pytest.fixture
def made_up(tmp_path, made_up_header, study, cells):
    """Study, results, device and Liberty writer of the made-up gate."""
    small = dataclasses.replace(study, data_slews=DATA_SLEWS, clock_slews=CLOCK_SLEWS, unseen=UNSEEN)
    grid = constraint.arcs(cells[FLOP], small)
    results = pd.DataFrame(constraint.rows({arc: value_ps(arc) * PS for arc in grid}, made_up_header))
    device = Device(Thresholds.from_header(made_up_header).vdd, grid + constraint.arcs(cells[FLOP], small, UNSEEN))

    def library(**options):
        path = tmp_path / "made_up.lib"
        path.write_text(liberty_text(**options))
        return path

    return small, results, device, library


def test_grid_values_of_the_made_up_tables_all_differ(made_up):
    _, results, _, _ = made_up
    assert len(set(results["value"])) == len(results) == 4 * len(DATA_SLEWS) * len(CLOCK_SLEWS)


def test_gate_on_a_made_up_device(made_up, made_up_header, cells):
    study, results, device, library = made_up
    errors = constraint_gate.measure([cells[FLOP]], study, made_up_header, device, results, library())
    assert len(errors) == 4 * len(UNSEEN)
    for _, row in errors.iterrows():
        expected = surface_ps(row["timing_type"], row["figure"], row["data_slew"], row["clock_slew"])
        assert row["table_ps"] == pytest.approx(expected, abs=1e-9)
        assert 0 <= row["direct_ps"] - expected <= study.resolution_ps
        assert row["error_ps"] == pytest.approx(row["table_ps"] - row["direct_ps"])
        assert row["within"]

    # The searches start round the grid's interpolation, in seconds, with the
    # seed width of the last wave, since they lie between grid points
    relaxed, first = device.rounds[:2]
    assert len(relaxed) == 2 * len(UNSEEN)
    half = study.seed_widths[-1] * PS
    for arc in constraint.arcs(cells[FLOP], study, UNSEEN):
        assert first[arc.name] == pytest.approx([value_ps(arc) * PS + half, value_ps(arc) * PS - half],
                                                abs=1e-18)


@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_table_holding_no_number_fails_before_any_run(made_up, made_up_header, cells, text):
    study, results, device, library = made_up
    path = library(edit=("hold_rising", "fall_constraint", 2, 1, text))
    with pytest.raises(CharacterizationError, match=rf"{FLOP} D from CLK \(hold_rising\) fall_constraint: "
                                                    rf"value {text} at index_1 600 and index_2 400 is not a finite"):
        constraint_gate.measure([cells[FLOP]], study, made_up_header, device, results, path)
    assert device.rounds == []


def test_library_without_a_table_fails_before_any_run(made_up, made_up_header, cells):
    study, results, device, library = made_up
    path = library()
    path.write_text(path.read_text().replace("fall_constraint", "rise_transition"))
    with pytest.raises(CharacterizationError, match=f"no setup_rising fall_constraint table of {FLOP} D"):
        constraint_gate.measure([cells[FLOP]], study, made_up_header, device, results, path)
    assert device.rounds == []


def test_table_that_cannot_be_looked_up_is_named(made_up, made_up_header, cells):
    study, results, device, library = made_up
    path = library(clock_slews=CLOCK_SLEWS[::-1])
    with pytest.raises(CharacterizationError, match=f"setup_rising rise_constraint table of {FLOP} D: index_2 "
                                                    r"\[400.0, 30.0\] is not finite and strictly rising"):
        constraint_gate.measure([cells[FLOP]], study, made_up_header, device, results, path)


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
