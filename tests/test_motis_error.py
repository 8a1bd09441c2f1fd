# ----------------------------------------------------------------------------
# test_motis_error.py  Errors of the MOTIS methods against ngspice
# ----------------------------------------------------------------------------

import math

import pytest

from conftest import FLOP, LATCH
from taucompare.characterize.common import CharacterizationError
from taucompare.motis.simulator import Setting
from taucompare.report.motis_error import attach_work, compare, split, summary, worst

# Library times in ns, so that 0.001 of a unit is 1 ps and a scale of 1e-12
# in place of the unit's seconds would show as a factor of 1000
SECONDS = 1e-9

CHEAP     = Setting("motis", 1e-12, 1e-6)
REFERENCE = Setting("ita", 0.125e-12, 0.0)
SLEWS     = (0.07, 0.34, 1.4)
LOAD      = 0.004


def row(value, slew=SLEWS[0], load=LOAD, figure="cell_rise", cell=FLOP, related="CLK", pin="Q"):
    kind = "combinational" if related == "D" else "rising_edge"
    return {"cell": cell, "pin": pin, "related_pin": related, "timing_type": kind, "figure": figure,
            "index_1": slew, "index_2": load, "value": value}


def rows(values, figure="cell_rise"):
    """One figure at the three slews."""
    return [row(value, slew, figure=figure) for value, slew in zip(values, SLEWS)]


def record(point, setting=CHEAP, cell=FLOP, updates=100, sweeps=50, cpu_s=0.01):
    return {"setting": setting.label, "method": setting.method, "cell": cell, "point": point, "steps": 50,
            "updates": updates, "sweeps": sweeps, "cpu_s": cpu_s}


POINTS = {(FLOP, number): (slew, LOAD, "CLK") for number, slew in enumerate(SLEWS)}


# ---- Comparison ------------------------------------------------------------

def test_error_is_the_difference_in_ps_of_library_units():
    # 0.125 - 0.1 ns is 25 ps, and 0.0875 - 0.1 ns is -12.5 ps
    frame = compare([row(0.1), row(0.1, SLEWS[1])], {CHEAP.label: (CHEAP, [row(0.125), row(0.0875, SLEWS[1])])},
                    SECONDS)
    assert list(frame["error_ps"]) == pytest.approx([25.0, -12.5], abs=1e-9)
    assert list(frame["value"]) == [0.125, 0.0875] and list(frame["ngspice"]) == [0.1, 0.1]
    assert set(frame["setting"]) == {CHEAP.label} and set(frame["method"]) == {"motis"}
    assert list(frame["h_ps"]) == pytest.approx([1.0, 1.0], rel=1e-12) and set(frame["eps_v"]) == {1e-6}


def test_error_follows_the_library_time_unit():
    frame = compare([row(100.0)], {CHEAP.label: (CHEAP, [row(125.0)])}, 1e-12)
    assert frame["error_ps"].iloc[0] == pytest.approx(25.0, abs=1e-9)


def test_each_setting_is_compared_with_ngspice():
    runs = {CHEAP.label: (CHEAP, rows([0.101, 0.202, 0.303])),
            REFERENCE.label: (REFERENCE, rows([0.099, 0.2, 0.3]))}
    frame = compare(rows([0.1, 0.2, 0.3]), runs, SECONDS)
    by_setting = frame.groupby("setting")["error_ps"].apply(list)
    assert by_setting[CHEAP.label] == pytest.approx([1.0, 2.0, 3.0], abs=1e-9)
    assert by_setting[REFERENCE.label] == pytest.approx([-1.0, 0.0, 0.0], abs=1e-9)


def test_figure_only_from_ngspice_fails_naming_it():
    reference = [row(0.1), row(0.02, figure="rise_transition")]
    with pytest.raises(CharacterizationError, match=f"^{CHEAP.label}: {FLOP} Q rise_transition at 0.07 and 0.004 "
                                                    "comes only from ngspice$"):
        compare(reference, {CHEAP.label: (CHEAP, [row(0.1)])}, SECONDS)


def test_figure_only_from_a_setting_fails_naming_it():
    ours = [row(0.1), row(0.1, SLEWS[2])]
    with pytest.raises(CharacterizationError, match=f"^{CHEAP.label}: {FLOP} Q cell_rise at 1.4 and 0.004 comes "
                                                    f"only from {CHEAP.label}$"):
        compare([row(0.1)], {CHEAP.label: (CHEAP, ours)}, SECONDS)


def test_ngspice_figure_given_twice_fails_naming_it():
    with pytest.raises(CharacterizationError, match=f"^ngspice gave {FLOP} Q cell_rise at 0.07 and 0.004 twice$"):
        compare([row(0.1), row(0.1)], {CHEAP.label: (CHEAP, [row(0.1)])}, SECONDS)


def test_setting_figure_given_twice_fails_naming_it():
    with pytest.raises(CharacterizationError, match=f"^{CHEAP.label} gave {FLOP} Q cell_rise at 0.07 and 0.004 "
                                                    "twice$"):
        compare([row(0.1)], {CHEAP.label: (CHEAP, [row(0.1), row(0.11)])}, SECONDS)


def test_comparison_without_ngspice_figures_fails():
    with pytest.raises(CharacterizationError, match="^no ngspice figure to compare with$"):
        compare([], {CHEAP.label: (CHEAP, [row(0.1)])}, SECONDS)


def test_setting_without_figures_fails_naming_it():
    with pytest.raises(CharacterizationError, match=f"^{REFERENCE.label}: no figure to compare$"):
        compare([row(0.1)], {CHEAP.label: (CHEAP, [row(0.1)]), REFERENCE.label: (REFERENCE, [])}, SECONDS)


# ---- Work of each run ------------------------------------------------------

def compared():
    return compare(rows([0.1, 0.2, 0.3]), {CHEAP.label: (CHEAP, rows([0.1, 0.2, 0.3]))}, SECONDS)


def test_work_stands_beside_the_figures_of_its_point():
    records = [record(2, updates=300, cpu_s=0.03), record(0, updates=100, cpu_s=0.01), record(1, updates=200)]
    frame = attach_work(compared(), records, POINTS)
    assert [(slew, updates) for slew, updates in zip(frame["index_1"], frame["updates"])] == \
        [(0.07, 100), (0.34, 200), (1.4, 300)]
    assert list(frame["cpu_s"]) == [0.01, 0.01, 0.03]


def test_work_of_a_latch_goes_to_the_arc_of_its_point():
    # The enable and data arcs of one slew and load are two points of the latch
    points = {(LATCH, 0): (SLEWS[0], LOAD, "GATE"), (LATCH, 1): (SLEWS[0], LOAD, "D")}
    figures = [row(0.1, cell=LATCH, related="GATE"), row(0.2, cell=LATCH, related="D")]
    frame = compare(figures, {CHEAP.label: (CHEAP, figures)}, SECONDS)
    records = [record(1, cell=LATCH, updates=700), record(0, cell=LATCH, updates=500)]
    joined = attach_work(frame, records, points)
    assert dict(zip(joined["related_pin"], joined["updates"])) == {"GATE": 500, "D": 700}


def test_record_of_no_point_fails_naming_it():
    records = [record(0), record(1), record(2), record(7)]
    with pytest.raises(CharacterizationError, match=f"^motis: a run of {FLOP} point 7 has no point$"):
        attach_work(compared(), records, POINTS)


def test_point_run_twice_fails_naming_it():
    records = [record(0), record(1), record(2), record(1)]
    with pytest.raises(CharacterizationError, match=f"^{CHEAP.label}: {FLOP} at 0.34 and 0.004 from CLK ran "
                                                    "twice$"):
        attach_work(compared(), records, POINTS)


def test_figure_without_a_record_fails_naming_it():
    with pytest.raises(CharacterizationError, match=f"^{CHEAP.label}: {FLOP} at 1.4 and 0.004 has figures but no "
                                                    "run record$"):
        attach_work(compared(), [record(0), record(1)], POINTS)


def test_figures_without_any_record_fail():
    with pytest.raises(CharacterizationError, match=f"^{CHEAP.label}: {FLOP} at 0.07 and 0.004 has figures but no "
                                                    "run record$"):
        attach_work(compared(), [], POINTS)


# ---- Worst -----------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [
    ([-3.0, 2.0], -3.0), ([2.0, -3.0], -3.0),
    ([3.0, -2.0], 3.0), ([-2.0, 3.0], 3.0),
    ([1.0, -2.0, 2.0], -2.0), ([1.0, 2.0, -2.0], 2.0),
    ([-0.5], -0.5),
], ids=["negative_first", "negative_last", "positive_first", "positive_last", "tie_negative_first",
        "tie_positive_first", "one"])
def test_worst_is_the_largest_magnitude_with_its_sign(values, expected):
    assert worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(CharacterizationError, match="^no value to take the worst of$"):
        worst([])


@pytest.mark.parametrize("values", [[math.nan, 1.0], [1.0, math.nan], [2.0, math.inf]],
                         ids=["nan_first", "nan_last", "infinite"])
def test_worst_of_a_value_that_is_not_finite_fails(values):
    with pytest.raises(CharacterizationError, match="is not a finite number"):
        worst(values)


# ---- Split -----------------------------------------------------------------
# ngspice 0.100, 0.200, 0.300 ns; ita at the finest step 0.101, 0.197, 0.302;
# motis 0.105, 0.196, 0.302. The model errors are 1, -3 and 2 ps (median 1,
# worst -3), the solver errors 4, -1 and 0 ps (median 0, worst 4). The
# transitions give model errors 0, 0, -1 and solver errors 5, -6, 1.

NGSPICE = rows([0.1, 0.2, 0.3]) + rows([0.02, 0.03, 0.04], "rise_transition")
ITA     = rows([0.101, 0.197, 0.302]) + rows([0.02, 0.03, 0.039], "rise_transition")
MOTIS   = rows([0.105, 0.196, 0.302]) + rows([0.025, 0.024, 0.04], "rise_transition")


def split_frame(order=1):
    runs = {CHEAP.label: (CHEAP, MOTIS[::order]), REFERENCE.label: (REFERENCE, ITA[::order])}
    return compare(NGSPICE[::order], runs, SECONDS)


@pytest.mark.parametrize("order", [1, -1], ids=["rising_slews", "falling_slews"])
def test_split_by_hand(order):
    table = split(split_frame(order), CHEAP.label, REFERENCE.label).set_index("figure")
    assert list(table["points"]) == [3, 3]
    expected = {"cell_rise":       (1.0, -3.0, 0.0, 4.0),
                "rise_transition": (0.0, -1.0, 1.0, -6.0)}
    for figure, values in expected.items():
        found = table.loc[figure, ["model_median_ps", "model_worst_ps", "solver_median_ps", "solver_worst_ps"]]
        assert list(found) == pytest.approx(values, abs=1e-9), figure


@pytest.mark.parametrize("labels, missing", [
    ((CHEAP.label, "ita h 0.0625 ps eps 0 V"), "ita h 0.0625 ps eps 0 V"),
    (("motis h 2 ps eps 1e-06 V", REFERENCE.label), "motis h 2 ps eps 1e-06 V"),
], ids=["reference", "solver"])
def test_split_of_a_setting_that_did_not_run_fails_naming_it(labels, missing):
    with pytest.raises(CharacterizationError, match=f"^the error split needs the setting {missing}, which did not "
                                                    "run$"):
        split(split_frame(), *labels)


@pytest.mark.parametrize("dropped", [CHEAP.label, REFERENCE.label])
def test_split_of_settings_that_ran_other_points_fails(dropped):
    frame = split_frame()
    last = frame[frame["setting"] == dropped].index[-1]
    with pytest.raises(CharacterizationError, match=f"^{CHEAP.label} and {REFERENCE.label} ran other points$"):
        split(frame.drop(index=last), CHEAP.label, REFERENCE.label)


# ---- Summary ---------------------------------------------------------------

def test_summary_gives_the_error_and_the_work_a_point():
    records = [record(number, setting, updates=updates, sweeps=updates // 2, cpu_s=updates / 1000)
               for setting in (CHEAP, REFERENCE) for number, updates in enumerate((100, 200, 600))]
    frame = attach_work(split_frame(), records, POINTS)
    table = summary(frame).set_index("setting")
    cheap = table.loc[CHEAP.label]
    # The six motis errors are 5, -4, 2, 5, -6, 0 ps
    assert (cheap["figures"], cheap["points"]) == (6, 3)
    assert (cheap["median_ps"], cheap["worst_ps"]) == pytest.approx((1.0, -6.0), abs=1e-9)
    assert (cheap["updates"], cheap["sweeps"], cheap["cpu_s"]) == pytest.approx((300.0, 150.0, 0.3), rel=1e-12)
    # ita's errors are 1, -3, 2, 0, 0, -1 ps
    reference = table.loc[REFERENCE.label]
    assert (reference["median_ps"], reference["worst_ps"]) == pytest.approx((0.0, -3.0), abs=1e-9)
