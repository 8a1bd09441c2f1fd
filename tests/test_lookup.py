# ----------------------------------------------------------------------------
# test_lookup.py  Liberty table look-up and reading
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from taucompare.lookup import TableError, bilinear, read_tables

# Unequal spacings on both axes. Bilinear look-up reproduces 1, x, y and xy
# exactly and replaces x^2 by its chord over the interval used, so the hand
# value shows which interval served the point.
INDEX_1 = (0.5, 1.0, 2.5, 4.0)
INDEX_2 = (0.1, 0.3, 1.0)


def surface(x, y):
    return 1 + 2 * x + 3 * y + 5 * x * y + 7 * x ** 2


def chord_value(x, y, lower, upper):
    return 1 + 2 * x + 3 * y + 5 * x * y + 7 * ((lower + upper) * x - lower * upper)


VALUES = np.array([[surface(x, y) for y in INDEX_2] for x in INDEX_1])


# ---- Look-up ---------------------------------------------------------------

@pytest.mark.parametrize("x, y, interval, by_hand", (
    (1.6, 0.2, (1.0, 2.5), 28.1),     # inner interval of both axes
    (3.0, 0.8, (2.5, 4.0), 87.9),     # last interval of both axes
    (5.0, 0.0, (2.5, 4.0), 168.5),    # beyond index_1, below index_2
    (0.2, 1.5, (0.5, 1.0), 6.0),      # below index_1, beyond index_2
))
def test_off_grid(x, y, interval, by_hand):
    assert chord_value(x, y, *interval) == pytest.approx(by_hand)
    assert bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(by_hand, rel=1e-12, abs=0)


def test_outside_grid_extrapolates_linearly():
    # Along index_1 beyond the grid the value is a straight line through the last two rows
    y = INDEX_2[1]
    slope = (VALUES[3, 1] - VALUES[2, 1]) / (INDEX_1[3] - INDEX_1[2])
    for x in (4.5, 6.0, 10.0):
        assert bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(VALUES[3, 1] + slope * (x - INDEX_1[3]))
    clamped = bilinear(INDEX_1, INDEX_2, VALUES, 4.0, y)
    assert bilinear(INDEX_1, INDEX_2, VALUES, 6.0, y) > clamped


def test_exact_at_grid_points():
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(VALUES[i, j], rel=1e-14, abs=0)


def test_corners_of_test_table_all_differ():
    assert len(np.unique(VALUES)) == VALUES.size


@pytest.mark.parametrize("index_1, index_2, complaint", (
    ((0.5, 1.0, 1.0, 4.0), INDEX_2, "index_1 .* strictly rising"),
    ((0.5, 2.5, 1.0, 4.0), INDEX_2, "index_1 .* strictly rising"),
    (INDEX_1, (1.0, 0.3, 0.1), "index_2 .* strictly rising"),
    (INDEX_1, (0.1, np.nan, 1.0), "index_2 .* strictly rising"),
    (INDEX_1, (0.1,), "index_2 needs at least two points"),
))
def test_bad_index(index_1, index_2, complaint):
    values = np.ones((len(index_1), len(index_2)))
    with pytest.raises(TableError, match=complaint):
        bilinear(index_1, index_2, values, 1.0, 0.2)


@pytest.mark.parametrize("x, y", ((np.nan, 0.2), (1.0, np.nan), (np.inf, 0.2), (1.0, -np.inf)))
def test_look_up_off_the_finite_plane(x, y):
    with pytest.raises(TableError, match="not at a finite point"):
        bilinear(INDEX_1, INDEX_2, VALUES, x, y)


@pytest.mark.parametrize("number", (np.nan, np.inf, -np.inf))
def test_values_not_finite(number):
    values = VALUES.copy()
    values[3, 0] = number
    with pytest.raises(TableError, match=f"value {number} at index_1 4 and index_2 0.1 is not a finite number"):
        bilinear(INDEX_1, INDEX_2, values, 1.0, 0.2)


def test_values_not_fitting_index():
    with pytest.raises(TableError, match=r"shape \(3, 4\) don't fit indices of 4 and 3"):
        bilinear(INDEX_1, INDEX_2, VALUES.T, 1.0, 0.2)


# ---- Reading ---------------------------------------------------------------

def row(numbers):
    return '"' + ", ".join(f"{number:g}" for number in numbers) + '"'


def table(figure, template, values, index_1=None, index_2=None):
    lines = [f"{figure} ({template}) {{"]
    if index_1 is not None:
        lines.append(f"index_1 ({row(index_1)});")
    if index_2 is not None:
        lines.append(f"index_2 ({row(index_2)});")
    lines.append("values (" + ", ".join(row(line) for line in np.atleast_2d(values)) + ");")
    return "\n".join(lines + ["}"])


def timing(related, kind, *tables, when=None):
    condition = f'when : "{when}";' if when else ""
    return (f'timing () {{ related_pin : "{related}"; timing_type : {kind}; {condition}\n'
            + "\n".join(tables) + "\n}")


SETUP   = VALUES
HOLD    = VALUES[:3, :] - 10
DELAY   = np.array([[0.11, 0.12], [0.21, 0.22]])
PULSE   = np.array([0.3, 0.4, 0.5, 0.6])


def library(*pin_groups):
    return ("library (made_up) {\n"
            f"lu_table_template (constraint_4x3) {{ variable_1 : constrained_pin_transition; "
            f"variable_2 : related_pin_transition; index_1 ({row(INDEX_1)}); index_2 ({row(INDEX_2)}); }}\n"
            f"lu_table_template (pulse_4) {{ variable_1 : constrained_pin_transition; index_1 ({row(INDEX_1)}); }}\n"
            "cell (made_up_dff) {\n" + "\n".join(pin_groups) + "\n}\n}\n")


def made_up_library():
    setup = table("rise_constraint", "constraint_4x3", SETUP, INDEX_1, INDEX_2)
    hold = table("fall_constraint", "constraint_4x3", HOLD, INDEX_1[:3])
    data = ("pin (D) { direction : input;\n"
            + timing("CLK", "setup_rising", setup) + "\n"
            + timing("CLK", "hold_rising", hold) + "\n}")
    clock = ("pin (CLK) { direction : input; clock : true;\n"
             + timing("CLK", "min_pulse_width", table("rise_constraint", "pulse_4", PULSE)) + "\n}")
    output = ("pin (Q) { direction : output;\n"
              + timing("CLK", "rising_edge", table("cell_rise", "delay_2x2", DELAY, (0.1, 0.2), (0.01, 0.02))) + "\n"
              + timing("CLK", "rising_edge", table("cell_rise", "delay_2x2", DELAY + 1, (0.1, 0.2), (0.01, 0.02)),
                       when="D") + "\n}")
    return library(data, clock, output)


def test_round_trip(tmp_path):
    path = tmp_path / "made_up.lib"
    path.write_text(made_up_library())
    tables = read_tables(path)

    assert set(tables) == {("made_up_dff", "D", "CLK", "setup_rising", "rise_constraint"),
                           ("made_up_dff", "D", "CLK", "hold_rising", "fall_constraint"),
                           ("made_up_dff", "CLK", "CLK", "min_pulse_width", "rise_constraint"),
                           ("made_up_dff", "Q", "CLK", "rising_edge", "cell_rise")}

    index_1, index_2, values = tables["made_up_dff", "D", "CLK", "setup_rising", "rise_constraint"]
    assert index_1 == INDEX_1 and index_2 == INDEX_2
    np.testing.assert_allclose(values, SETUP, rtol=1e-5)
    assert bilinear(index_1, index_2, values, 1.6, 0.2) == pytest.approx(28.1, rel=1e-5, abs=0)

    # index_2 of the hold table comes from its template
    index_1, index_2, values = tables["made_up_dff", "D", "CLK", "hold_rising", "fall_constraint"]
    assert index_1 == INDEX_1[:3] and index_2 == INDEX_2
    np.testing.assert_allclose(values, HOLD, rtol=1e-5)

    index_1, index_2, values = tables["made_up_dff", "CLK", "CLK", "min_pulse_width", "rise_constraint"]
    assert index_1 == INDEX_1 and index_2 == ()
    np.testing.assert_allclose(values, PULSE)

    # The conditional arc is left out, the unconditional one is kept
    np.testing.assert_allclose(tables["made_up_dff", "Q", "CLK", "rising_edge", "cell_rise"][2], DELAY)


def test_constraint_figures_only(tmp_path):
    path = tmp_path / "made_up.lib"
    path.write_text(made_up_library())
    assert {key[4] for key in read_tables(path, ("rise_constraint", "fall_constraint"))} == \
        {"rise_constraint", "fall_constraint"}


def test_values_not_matching_index(tmp_path):
    path = tmp_path / "short.lib"
    pin = ("pin (D) { direction : input;\n"
           + timing("CLK", "setup_rising", table("rise_constraint", "constraint_4x3", SETUP[:, :2], INDEX_1,
                                                 INDEX_2)) + "\n}")
    path.write_text(library(pin))
    with pytest.raises(TableError, match=r"made_up_dff D from CLK \(setup_rising\) rise_constraint: values of "
                                         r"shape \(4, 2\) don't fit indices of 4 and 3 points"):
        read_tables(path)


def test_one_axis_values_as_column(tmp_path):
    path = tmp_path / "column.lib"
    text = made_up_library().replace(row(PULSE), ", ".join(f'"{value:g}"' for value in PULSE))
    path.write_text(text)
    with pytest.raises(TableError, match=r"values of shape \(4, 1\) don't fit indices of 4 points"):
        read_tables(path)


def test_values_not_numbers(tmp_path):
    path = tmp_path / "letters.lib"
    text = made_up_library().replace(row(PULSE), '"0.3, 0.4, x, 0.6"')
    path.write_text(text)
    with pytest.raises(TableError, match="min_pulse_width.*values are missing or not numbers"):
        read_tables(path)


def test_unconditional_arc_given_twice(tmp_path):
    path = tmp_path / "twice.lib"
    arc = timing("CLK", "setup_rising", table("rise_constraint", "constraint_4x3", SETUP))
    path.write_text(library("pin (D) { direction : input;\n" + arc + "\n" + arc + "\n}"))
    with pytest.raises(TableError, match="given twice"):
        read_tables(path)


def test_missing_file(tmp_path):
    with pytest.raises(TableError, match="missing Liberty file"):
        read_tables(tmp_path / "absent.lib")


@pytest.mark.parametrize("text", (
    "library (made_up) { cell (made_up_dff) { pin (D) { ",
    "this is not a Liberty file",
    "",
))
def test_garbled_file(tmp_path, text):
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    with pytest.raises(TableError, match="not a readable Liberty file"):
        read_tables(path)


def test_top_group_not_library(tmp_path):
    path = tmp_path / "cell.lib"
    path.write_text("cell (made_up_dff) { area : 1; }")
    with pytest.raises(TableError, match="top group is not a library"):
        read_tables(path)


@pytest.mark.parametrize("number", (np.nan, np.inf, -np.inf))
def test_two_axis_value_not_finite(tmp_path, number):
    path = tmp_path / "unfinite.lib"
    values = SETUP.copy()
    values[2, 1] = number
    pin = ("pin (D) { direction : input;\n"
           + timing("CLK", "setup_rising", table("rise_constraint", "constraint_4x3", values, INDEX_1, INDEX_2))
           + "\n}")
    path.write_text(library(pin))
    with pytest.raises(TableError, match=rf"made_up_dff D from CLK \(setup_rising\) rise_constraint: value "
                                         rf"{number} at index_1 2.5 and index_2 0.3 is not a finite number"):
        read_tables(path)


@pytest.mark.parametrize("text", ("nan", "inf", "-inf"))
def test_one_axis_value_not_finite(tmp_path, text):
    path = tmp_path / "unfinite.lib"
    path.write_text(made_up_library().replace(row(PULSE), f'"0.3, 0.4, {text}, 0.6"'))
    with pytest.raises(TableError, match=rf"made_up_dff CLK from CLK \(min_pulse_width\) rise_constraint: "
                                         rf"value {text} at index_1 2.5 is not a finite number"):
        read_tables(path)


@pytest.mark.parametrize("key, text", (("index_1", "nan"), ("index_2", "inf")))
def test_index_not_finite(tmp_path, key, text):
    path = tmp_path / "unfinite.lib"
    index = {"index_1": INDEX_1, "index_2": INDEX_2}[key]
    broken = row(index).replace(f"{index[1]:g}", text)
    pin = ("pin (D) { direction : input;\n"
           + timing("CLK", "setup_rising", table("rise_constraint", "constraint_4x3", SETUP, INDEX_1, INDEX_2)
                    .replace(f"{key} ({row(index)})", f"{key} ({broken})"))
           + "\n}")
    path.write_text(library(pin))
    with pytest.raises(TableError, match=rf"made_up_dff D from CLK \(setup_rising\) rise_constraint: {key} .* "
                                         rf"holds a number that is not finite"):
        read_tables(path)
