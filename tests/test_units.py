# ----------------------------------------------------------------------------
# test_units.py  Clock-to-Q timeline and index error in any units
# ----------------------------------------------------------------------------

import dataclasses
import math

import pandas as pd
import pytest

from conftest import FLOP
from taucompare.characterize import delay
from taucompare.characterize.common import inverted
from taucompare.report import index_error

# The same made-up index in both units
SLEWS_PS = (20.0, 160.0, 700.0)
SLEWS_NS = (0.02, 0.16, 0.7)
LOADS_FF = (1.0, 25.0, 100.0)
LOADS_PF = (0.001, 0.025, 0.1)


@pytest.fixture(scope="module")
def both(made_up_header, study):
    """(header, study) in ps and fF, and the same in ns and pF."""
    in_ps = made_up_header
    in_ns = dataclasses.replace(in_ps, time_unit="1ns", capacitive_load_unit=(1.0, "pf"),
                                slew_range=(SLEWS_NS[0], SLEWS_NS[-1]), load_range=(LOADS_PF[0], LOADS_PF[-1]))
    study_ps = dataclasses.replace(study, slews=SLEWS_PS, loads=LOADS_FF, lead_slew=SLEWS_PS[0])
    study_ns = dataclasses.replace(study, slews=SLEWS_NS, loads=LOADS_PF, lead_slew=SLEWS_NS[0])
    assert (in_ps.seconds, in_ps.farads) == (1e-12, 1e-15)
    return (in_ps, study_ps), (in_ns, study_ns)


# ---- Timeline --------------------------------------------------------------

def corners(stimulus):
    """Load, window end and every edge of one point, in seconds and farads."""
    edges = [(source.pin, edge.start, edge.ramp) for source in stimulus.sources for edge in source.edges]
    return stimulus.load, stimulus.stop, edges


def test_timeline_is_the_same_in_either_units(both, cells):
    (in_ps, study_ps), (in_ns, study_ns) = both
    cell = cells[FLOP]
    ps_points, ns_points = delay.points(cell, study_ps, in_ps), delay.points(cell, study_ns, in_ns)
    assert len(ps_points) == len(ns_points) == len(SLEWS_PS) * len(LOADS_FF)
    for ps_point, ns_point in zip(ps_points, ns_points):
        ps_load, ps_stop, ps_edges = corners(ps_point.stimulus)
        ns_load, ns_stop, ns_edges = corners(ns_point.stimulus)
        assert (ps_load, ps_stop) == pytest.approx((ns_load, ns_stop), rel=1e-9, abs=0)
        assert [pin for pin, _, _ in ps_edges] == [pin for pin, _, _ in ns_edges]
        for (_, *ps_edge), (_, *ns_edge) in zip(ps_edges, ns_edges):
            assert ps_edge == pytest.approx(ns_edge, rel=1e-9, abs=0)


def test_settling_grows_with_the_load_in_pf(both, cells):
    (in_ps, study_ps), _ = both
    cell = cells[FLOP]
    points = delay.points(cell, study_ps, in_ps)
    lightest = next(point for point in points if point.values == {"slew": SLEWS_PS[0], "load": LOADS_FF[0]})
    heaviest = next(point for point in points if point.values == {"slew": SLEWS_PS[0], "load": LOADS_FF[-1]})
    # Two settling times a point, each longer by settle_ns_per_pf for each pF
    added = 2 * study_ps.settle_ns_per_pf * (LOADS_PF[-1] - LOADS_PF[0]) * 1e-9
    assert heaviest.stimulus.stop - lightest.stimulus.stop == pytest.approx(added, rel=1e-9, abs=0)


# ---- Index error -----------------------------------------------------------

def edge_ps(ramp, load, rising):
    """A made-up clock-to-Q and output slew in ps, curved in both axes."""
    ramp_ps, load_ff = ramp / 1e-12, load / 1e-15
    scale = 1.0 if rising else 1.2
    delay_ps = scale * (35.0 + 0.25 * ramp_ps + 0.0002 * ramp_ps ** 2 + 3.0 * load_ff + 6.0 * math.sqrt(load_ff))
    slew_ps  = scale * (12.0 + 0.02 * ramp_ps + 5.0 * load_ff + 0.01 * load_ff ** 2)
    return delay_ps, slew_ps


def made_up_simulator(cell, vdd):
    """A stand-in for ngspice that reads each point's physical slew and load."""
    def simulate(kind, simulated, points, outputs):
        assert (kind, simulated, outputs) == ("delay", cell, cell.outputs)
        found = {}
        for point in points:
            ramp, load = point.stimulus.source(cell.clock).edges[0].ramp, point.stimulus.load
            found[point.index] = {}
            for data in (1, 0):
                for output in cell.outputs:
                    rising = bool(data) != inverted(cell, output)
                    rail = vdd if rising else 0.0
                    delay_ps, slew_ps = edge_ps(ramp, load, rising)
                    found[point.index][f"{output}_{'rise' if rising else 'fall'}"] = {
                        "end": rail, "peak": rail, "delay_ps": delay_ps, "slew_ps": slew_ps}
        return found
    return simulate


def index_errors(cell, header, study):
    simulate = made_up_simulator(cell, header.nom_voltage)
    grid = pd.DataFrame(delay.characterize(cell, study, header, simulate))
    return index_error.measure(cell, study, header, simulate, grid)


@pytest.fixture(scope="module")
def errors(both, cells):
    (in_ps, study_ps), (in_ns, study_ns) = both
    return index_errors(cells[FLOP], in_ps, study_ps), index_errors(cells[FLOP], in_ns, study_ns)


def test_same_midpoints_in_either_units(errors):
    ps_errors, ns_errors = errors
    # 4 midpoints, 2 outputs and 4 tables
    assert len(ps_errors) == len(ns_errors) == 4 * 2 * 4
    assert list(ps_errors["ngspice"]) == pytest.approx(list(ns_errors["ngspice"] * 1000), rel=1e-9, abs=0)


def test_error_in_ps_is_the_same_in_either_units(errors):
    ps_errors, ns_errors = errors
    assert (ps_errors["error_ps"].abs() > 1).all()
    assert list(ps_errors["error_ps"]) == pytest.approx(list(ns_errors["error_ps"]), rel=1e-9, abs=0)
    assert list(ps_errors["error_pct"]) == pytest.approx(list(ns_errors["error_pct"]), rel=1e-9, abs=0)


# Bounds where the percentage binds, where the picoseconds bind, and where all pass
@pytest.mark.parametrize("percent, picoseconds", [(5, 2), (1, 20), (10, 30)])
def test_bound_is_the_same_in_either_units(errors, percent, picoseconds):
    ps_worst, ns_worst = (index_error.summary(table, percent, picoseconds) for table in errors)
    assert list(ps_worst["share_of_bound"]) == pytest.approx(list(ns_worst["share_of_bound"]), rel=1e-9, abs=0)
    assert list(ps_worst["within"]) == list(ns_worst["within"])
    assert list(ps_worst["error_ps"]) == pytest.approx(list(ns_worst["error_ps"]), rel=1e-9, abs=0)
