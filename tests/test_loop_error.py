# ----------------------------------------------------------------------------
# test_loop_error.py  Setup, hold and tau of the methods against ngspice
# ----------------------------------------------------------------------------

import math
from types import SimpleNamespace

import pandas as pd
import pytest

from conftest import FLOP, LATCH
from taucompare import methods
from taucompare.characterize.common import CharacterizationError
from taucompare.cli import reference_tables
from taucompare.characterize.constraint import Arc
from taucompare.motis.simulator import Setting
from taucompare.report import loop_error

PICOSECOND = 1e-12
NANOSECOND = 1e-9
CHEAP      = Setting("motis", 1e-12, 1e-6)


# ---- Setup and hold --------------------------------------------------------

def results_table(rows):
    base = {"cell": "sg13g2_dfrbp_1", "pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
            "figure": "rise_constraint", "index_1": 0.08, "index_2": 0.07, "value": 0.05}
    capacitance = {"cell": "sg13g2_dfrbp_1", "pin": "CLK", "related_pin": None, "timing_type": None,
                   "figure": "rise_capacitance", "index_1": None, "index_2": None, "value": 0.0037}
    return pd.DataFrame([capacitance, *(base | row for row in rows)])


def test_reference_takes_the_setup_and_hold_rows_only():
    table = loop_error.reference_constraints(results_table([{}, {"timing_type": "hold_rising", "value": -0.02}]))
    assert table == {("sg13g2_dfrbp_1", "D", "CLK", "setup_rising", "rise_constraint", 0.08, 0.07): 0.05,
                     ("sg13g2_dfrbp_1", "D", "CLK", "hold_rising", "rise_constraint", 0.08, 0.07): -0.02}


@pytest.mark.parametrize("table, complaint", [
    (results_table([{}, {"value": 0.06}]), "twice"),
    (results_table([]), "no setup or hold row"),
    (results_table([{}]).drop(columns="figure"), "no setup and hold columns"),
])
def test_reference_that_is_garbled_fails(table, complaint):
    with pytest.raises(CharacterizationError, match=complaint):
        loop_error.reference_constraints(table)


def arc_of(cells, kind="setup", rising=True, name=FLOP):
    return Arc(cells[name], kind, rising, 0.08, 0.07)


# 50 ps by ngspice against 32.5 ps by the method is an error of -17.5 ps, in ns tables
def test_constraint_error_is_the_method_less_ngspice_in_ps(cells):
    arc = arc_of(cells)
    reference = {("sg13g2_dfrbp_1", "D", "CLK", "setup_rising", "rise_constraint", 0.08, 0.07): 0.05}
    frame = loop_error.constraint_frame({arc: 32.5 * PICOSECOND}, {}, CHEAP, reference, NANOSECOND)
    row = frame.iloc[0]
    assert row["value_ps"] == pytest.approx(32.5) and row["ngspice_ps"] == pytest.approx(50.0)
    assert row["error_ps"] == pytest.approx(-17.5)
    assert (row["setting"], row["method"], row["h_ps"], row["eps_v"]) == (CHEAP.label, "motis", 1.0, 1e-6)


def test_a_stopped_search_gives_its_reason_and_no_value(cells):
    arc = arc_of(cells, rising=False)
    reference = {("sg13g2_dfrbp_1", "D", "CLK", "setup_rising", "fall_constraint", 0.08, 0.07): 0.05}
    frame = loop_error.constraint_frame({}, {arc: "stopped at 12 ps"}, CHEAP, reference, NANOSECOND)
    assert math.isnan(frame.iloc[0]["value_ps"]) and frame.iloc[0]["stopped"] == "stopped at 12 ps"


def test_an_arc_that_ngspice_lacks_fails_by_name(cells):
    with pytest.raises(CharacterizationError, match="ngspice has no sg13g2_dlhq_1 D setup_falling"):
        loop_error.constraint_frame({arc_of(cells, name=LATCH): 1e-11}, {}, CHEAP, {}, NANOSECOND)


def test_no_arc_fails():
    with pytest.raises(CharacterizationError, match="no setup or hold to compare"):
        loop_error.constraint_frame({}, {}, CHEAP, {}, NANOSECOND)


@pytest.mark.parametrize("errors, worst", [((-3.0, 2.0, 1.0), -3.0), ((3.0, -2.0, 1.0), 3.0)])
def test_summary_gives_median_worst_and_stopped(errors, worst):
    rows = [{"cell": "sg13g2_dfrbp_1", "kind": "setup", "setting": CHEAP.label, "error_ps": error, "stopped": ""}
            for error in errors]
    rows.append({"cell": "sg13g2_dfrbp_1", "kind": "setup", "setting": CHEAP.label, "error_ps": math.nan,
                 "stopped": "stopped"})
    found = loop_error.constraint_summary(pd.DataFrame(rows)).iloc[0]
    assert (found["arcs"], found["stopped"]) == (4, 1)
    assert found["median_ps"] == pytest.approx(1.0) and found["worst_ps"] == worst


# ---- Tau of a cell over its sides ------------------------------------------

def tau_rows(taus, errors=("",) * 4, d_star=(math.nan,) * 4, label=CHEAP.label, cell="sg13g2_dfrbp_1"):
    return [{"setting": label, "cell": cell, "tau_ps": tau, "error": error, "d_star_s": star}
            for tau, error, star in zip(taus, errors, d_star)]


@pytest.mark.parametrize("taus", [(44.0, 46.0, 45.0, 45.5), (46.0, 44.0, 45.5, 45.0)])
def test_the_cell_tau_is_the_largest_side_in_either_order(taus):
    found = methods.cell_taus(pd.DataFrame(tau_rows(taus, d_star=(1e-17, math.nan, 3.16e-16, math.nan))))
    assert found[(CHEAP.label, "sg13g2_dfrbp_1")] == (46.0, methods.FITTED, 3.16e-16, "")


def test_a_side_past_its_residual_bound_marks_the_cell():
    errors = ("", "the fit misses a point by 3 ps", "", "")
    tau, mark, _, error = methods.cell_taus(pd.DataFrame(tau_rows((44.0, 46.0, 45.0, 45.5), errors)))[
        (CHEAP.label, "sg13g2_dfrbp_1")]
    assert (tau, mark, error) == (46.0, methods.RESIDUAL, errors[1])


def test_a_side_without_a_line_leaves_the_cell_without_tau():
    errors = ("", "", "tau is not measurable", "")
    tau, mark, _, _ = methods.cell_taus(pd.DataFrame(tau_rows((44.0, 46.0, math.nan, 45.5), errors)))[
        (CHEAP.label, "sg13g2_dfrbp_1")]
    assert math.isnan(tau) and mark == methods.NOT_MEASURABLE


def sweep_rows(cases):
    return pd.DataFrame([{"cell": "sg13g2_dfrbp_1", "h_ps": h, "eps_v": eps, "mark": mark, "error_pct": error}
                         for h, eps, mark, error in cases])


# The bound is 5%, so 4.99% lies inside and 5.01% outside
@pytest.mark.parametrize("cases, expected", [
    ([(1.0, 0.0, "", 4.99), (2.0, 0.0, "", -5.01), (1.0, 1e-6, "", -3.0)], (1.0, 1e-6)),
    ([(2.0, 0.0, "", 4.99), (1.0, 0.0, "", 1.0)], (2.0, 0.0)),
    ([(1.0, 0.0, "", 1.0), (2.0, 0.0, "", 4.99)], (2.0, 0.0)),
    ([(1.0, 0.0, "r", 1.0), (1.0, 1e-6, "n", math.nan)], None),
    ([(1.0, 0.0, "", 5.01)], None),
])
def test_the_largest_setting_within_the_bound(cases, expected):
    assert methods.largest_within(sweep_rows(cases), "error_pct") == {"sg13g2_dfrbp_1": expected}


# ---- Bad settings ----------------------------------------------------------

@pytest.mark.parametrize("eps", [-1e-6, math.nan, math.inf])
def test_a_bad_threshold_names_the_data_edges_method_h_and_eps(eps):
    with pytest.raises(CharacterizationError) as error:
        methods.checked_setting(("motis", 1e-12, eps), ["sg13g2_dfrbp_1 D rise", "sg13g2_dfrbp_1 D fall"])
    for word in ("sg13g2_dfrbp_1 D rise", "sg13g2_dfrbp_1 D fall", "motis", "skip threshold", repr(eps)):
        assert word in str(error.value)


def test_a_good_setting_passes_through():
    assert methods.checked_setting(("ita", 1e-12, 0.0), ["nokit_dff D rise"]) == Setting("ita", 1e-12, 0.0)
    assert methods.checked_setting(CHEAP, ["nokit_dff D rise"]) is CHEAP


# The metastability window of 3 ns holds 3000 steps of 1 ps and no whole number of 0.7 ps
@pytest.mark.parametrize("h, whole", [(1e-12, True), (0.25e-12, True), (0.7e-12, False), (1e-12 * (1 + 1e-5), False)])
def test_the_step_must_divide_the_window(study, h, whole):
    setting = Setting("motis", h, 1e-6)
    if whole:
        methods.whole_steps(setting, study, ["sg13g2_dfrbp_1 D rise"])
        return
    with pytest.raises(CharacterizationError) as error:
        methods.whole_steps(setting, study, ["sg13g2_dfrbp_1 D rise"])
    for word in ("sg13g2_dfrbp_1 D rise", setting.label, "does not divide the metastability window of 3 ns"):
        assert word in str(error.value)


def test_ci_arcs_are_setup_of_both_edges_at_the_ci_pair(study, cells):
    found = methods.constraint_arcs([cells[FLOP], cells[LATCH]], study, "ci")
    assert {(arc.cell.name, arc.kind, arc.rising, arc.data_slew, arc.clock_slew) for arc in found} == \
        {(name, "setup", rising, *study.motis.ci_constraint_pair) for name in (FLOP, LATCH) for rising in (True, False)}
    assert len(methods.constraint_arcs([cells[FLOP]], study, "all")) == \
        4 * len(study.data_slews) * len(study.clock_slews)
    with pytest.raises(CharacterizationError, match="'some' are neither all nor ci"):
        methods.constraint_arcs([cells[FLOP]], study, "some")


# ---- ngspice tables of the build -------------------------------------------

def test_the_comparison_needs_the_ngspice_tables_of_the_build(tmp_path):
    results, metastability = tmp_path / "sample.csv", tmp_path / "sample_metastability.csv"
    setup = SimpleNamespace(results_path=lambda cellset: results, metastability_path=lambda cellset: metastability)
    results.write_text("cell,value\nsg13g2_dfrbp_1,1.0\n")
    with pytest.raises(CharacterizationError, match="sample_metastability.csv does not exist, so run python -m "
                                                    "taucompare characterize --cellset sample first"):
        reference_tables(setup, "sample")
    metastability.write_text("cell,tau_ps\nsg13g2_dfrbp_1,64.5\n")
    found = reference_tables(setup, "sample")
    assert [frame.iloc[0]["cell"] for frame in found] == ["sg13g2_dfrbp_1"] * 2
