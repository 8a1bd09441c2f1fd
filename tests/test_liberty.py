# ----------------------------------------------------------------------------
# test_liberty.py  Liberty writer, read back with liberty-parser
# ----------------------------------------------------------------------------

import random
import re

import numpy as np
import pandas as pd
import pytest
from liberty.parser import parse_liberty

from taucompare.liberty import CONSTRAINT_FIGURES, DELAY_FIGURES, LibertyError, library_name, write

# Made-up indexes, areas and figures, for this test only. Every axis has its
# own length and values, so a transposed table or a swapped axis shows.
SLEWS       = (0.05, 0.4, 1.6)
LOADS       = (0.004, 0.02, 0.06, 0.15)
DATA_SLEWS  = (0.03, 0.9)
CLOCK_SLEWS = (0.06, 0.5, 1.2)
FLOP        = "sg13g2_dfrbp_1"
HIGH_LATCH  = "sg13g2_dlhq_1"
LOW_LATCH   = "sg13g2_dllrq_1"
CELLS       = (FLOP, HIGH_LATCH, LOW_LATCH)
AREAS       = {FLOP: 40.0, HIGH_LATCH: 27.5, LOW_LATCH: 31.25}
TEMPLATE    = f"delay_template_{len(SLEWS)}x{len(LOADS)}"
CONSTRAINT  = f"constraint_template_{len(DATA_SLEWS)}x{len(CLOCK_SLEWS)}"
STEP        = 1e-6    # one unit in the last written digit of a figure from 0.1 to 1

# The arcs each cell must carry, as the kit's Liberty states them
OUTPUT_ARCS = {
    FLOP:       [("CLK", "rising_edge", "non_unate")],
    HIGH_LATCH: [("GATE", "rising_edge", "non_unate"), ("D", "combinational", "positive_unate")],
    LOW_LATCH:  [("GATE_N", "falling_edge", "non_unate"), ("D", "combinational", "positive_unate")],
}
DATA_ARCS = {
    FLOP:       [("CLK", "setup_rising"), ("CLK", "hold_rising")],
    HIGH_LATCH: [("GATE", "setup_falling"), ("GATE", "hold_falling")],
    LOW_LATCH:  [("GATE_N", "setup_rising"), ("GATE_N", "hold_rising")],
}
OUTPUTS = {FLOP: ("Q", "Q_N"), HIGH_LATCH: ("Q",), LOW_LATCH: ("Q",)}
INPUTS  = {FLOP: ("CLK", "D", "RESET_B"), HIGH_LATCH: ("GATE", "D"), LOW_LATCH: ("GATE_N", "D", "RESET_B")}
CLOCKS  = {FLOP: "CLK", HIGH_LATCH: "GATE", LOW_LATCH: "GATE_N"}


# ---- Made-up results -------------------------------------------------------

def _tables():
    """(cell, pin, related pin, timing type, figure) of every table, in a fixed order."""
    found = []
    for name in CELLS:
        for pin in OUTPUTS[name]:
            for related, timing_type, _ in OUTPUT_ARCS[name]:
                found += [(name, pin, related, timing_type, figure) for figure in DELAY_FIGURES]
        for related, timing_type in DATA_ARCS[name]:
            found += [(name, "D", related, timing_type, figure) for figure in CONSTRAINT_FIGURES]
    return found


TABLES = _tables()


def figure_value(table, i, j):
    """A distinct value for each table and grid point. Delays grow with load,
    setup falls along the clock slew and hold is negative and falls too."""
    base = 0.1 + 0.01 * TABLES.index(table)
    timing_type = table[3]
    if timing_type.startswith("hold_"):
        return -base + 0.001 * i - 0.0001 * j
    if timing_type.startswith("setup_"):
        return base + 0.001 * i - 0.0001 * j
    return base + 0.001 * i + 0.0001 * j


def capacitance(name, pin, edge):
    return 0.001 * (CELLS.index(name) + 1) + 0.0001 * INPUTS[name].index(pin) + (0.00002 if edge == "fall" else 0)


def results_table():
    rows = []
    for name in CELLS:
        for pin in INPUTS[name]:
            for edge in ("rise", "fall"):
                rows.append({"cell": name, "pin": pin, "related_pin": "", "timing_type": "",
                             "figure": f"{edge}_capacitance", "index_1": np.nan, "index_2": np.nan,
                             "value": capacitance(name, pin, edge)})
    for table in TABLES:
        name, pin, related, timing_type, figure = table
        first, second = (DATA_SLEWS, CLOCK_SLEWS) if figure in CONSTRAINT_FIGURES else (SLEWS, LOADS)
        for i, one in enumerate(first):
            for j, other in enumerate(second):
                rows.append({"cell": name, "pin": pin, "related_pin": related, "timing_type": timing_type,
                             "figure": figure, "index_1": one, "index_2": other,
                             "value": figure_value(table, i, j)})
    random.Random(7).shuffle(rows)
    return pd.DataFrame(rows)


def written(path, header, study, cells, results, names=CELLS):
    return write(path, header, study.corner, [cells[name] for name in names], AREAS, results,
                 (SLEWS, LOADS), (DATA_SLEWS, CLOCK_SLEWS), ["Written by the Liberty writer test from made-up figures."])


# The made-up header stands in for the kit's here, so that a swap shows
@pytest.fixture(scope="module")
def header(made_up_header):
    return made_up_header


@pytest.fixture(scope="module")
def liberty_file(tmp_path_factory, header, study, cells):
    path = tmp_path_factory.mktemp("liberty") / f"{library_name(study.corner)}.lib"
    written(path, header, study, cells, results_table())
    return path


@pytest.fixture(scope="module")
def library(liberty_file):
    return parse_liberty(liberty_file.read_text())


def cell_of(library, name):
    return library.get_group("cell", name)


# ---- Header ----------------------------------------------------------------

HEADER_NUMBERS = {
    "input_threshold_pct_rise":      "input_rise",
    "input_threshold_pct_fall":      "input_fall",
    "output_threshold_pct_rise":     "output_rise",
    "output_threshold_pct_fall":     "output_fall",
    "slew_lower_threshold_pct_rise": "slew_lower_rise",
    "slew_lower_threshold_pct_fall": "slew_lower_fall",
    "slew_upper_threshold_pct_rise": "slew_upper_rise",
    "slew_upper_threshold_pct_fall": "slew_upper_fall",
    "slew_derate_from_library":      "slew_derate",
    "nom_process":                   "nom_process",
    "nom_temperature":               "nom_temperature",
    "nom_voltage":                   "nom_voltage",
}


def test_library_name(library, study):
    assert library.args == [library_name(study.corner)]


@pytest.mark.parametrize("name, field", HEADER_NUMBERS.items(), ids=HEADER_NUMBERS.keys())
def test_header_number(library, header, name, field):
    assert float(library[name]) == pytest.approx(getattr(header, field), rel=1e-6, abs=0)


@pytest.mark.parametrize("name", ["time_unit", "voltage_unit", "current_unit", "leakage_power_unit"])
def test_header_unit(library, header, name):
    assert library[name].value == getattr(header, name)


def test_header_load_unit(library, header):
    assert library.get_attributes("capacitive_load_unit") == [list(header.capacitive_load_unit)]


def test_voltage_map(library, header):
    assert library.get_attributes("voltage_map") == [["VDD", pytest.approx(header.nom_voltage)], ["VSS", 0.0]]


def test_operating_conditions(library, header, study):
    conditions = library.get_groups("operating_conditions")
    assert [group.args for group in conditions] == [[study.corner]]
    assert library["default_operating_conditions"] == study.corner
    assert float(conditions[0]["voltage"]) == pytest.approx(header.nom_voltage)
    assert float(conditions[0]["temperature"]) == pytest.approx(header.nom_temperature)
    assert float(conditions[0]["process"]) == pytest.approx(header.nom_process)


def test_templates(library):
    templates = library.get_groups("lu_table_template")
    assert [group.args for group in templates] == [[TEMPLATE], [CONSTRAINT]]
    delay, constraint = templates
    assert (delay["variable_1"], delay["variable_2"]) == ("input_net_transition", "total_output_net_capacitance")
    assert delay.get_array("index_1")[0] == pytest.approx(SLEWS)
    assert delay.get_array("index_2")[0] == pytest.approx(LOADS)
    assert (constraint["variable_1"], constraint["variable_2"]) == ("constrained_pin_transition",
                                                                    "related_pin_transition")
    assert constraint.get_array("index_1")[0] == pytest.approx(DATA_SLEWS)
    assert constraint.get_array("index_2")[0] == pytest.approx(CLOCK_SLEWS)


# ---- Cells -----------------------------------------------------------------

def test_cells_in_order(library):
    assert [group.args for group in library.get_groups("cell")] == [[name] for name in CELLS]


@pytest.mark.parametrize("name", CELLS)
def test_area(library, name):
    assert float(cell_of(library, name)["area"]) == pytest.approx(AREAS[name])


@pytest.mark.parametrize("name, kind", [(FLOP, "ff"), (HIGH_LATCH, "latch"), (LOW_LATCH, "latch")])
def test_storage_group(library, cells, name, kind):
    storage = dict(cells[name].storage)
    assert storage.pop("group") == kind
    found = cell_of(library, name).get_groups(kind)
    assert [group.args for group in found] == [storage.pop("state")]
    assert {key: found[0][key].value for key in storage} == storage


def test_latch_enable_and_data(library):
    latch = cell_of(library, LOW_LATCH).get_group("latch")
    assert (latch["enable"].value, latch["data_in"].value, latch["clear"].value) == ("!GATE_N", "D", "!RESET_B")


@pytest.mark.parametrize("name", CELLS)
def test_pg_pins(library, name):
    groups = cell_of(library, name).get_groups("pg_pin")
    found = {group.args[0]: (group["pg_type"], group["voltage_name"]) for group in groups}
    assert found == {"VDD": ("primary_power", "VDD"), "VSS": ("primary_ground", "VSS")}


@pytest.mark.parametrize("name, pin", [(name, pin) for name in CELLS for pin in INPUTS[name]])
def test_input_pin(library, name, pin):
    group = cell_of(library, name).get_group("pin", pin)
    rise, fall = capacitance(name, pin, "rise"), capacitance(name, pin, "fall")
    assert group["direction"] == "input"
    assert float(group["rise_capacitance"]) == pytest.approx(rise)
    assert float(group["fall_capacitance"]) == pytest.approx(fall)
    assert float(group["capacitance"]) == pytest.approx((rise + fall) / 2)
    assert (group["related_power_pin"], group["related_ground_pin"]) == ("VDD", "VSS")
    assert group.get("clock") == ("true" if pin == CLOCKS[name] else None)


@pytest.mark.parametrize("name, pin, function", [(FLOP, "Q", "IQ"), (FLOP, "Q_N", "IQN"),
                                                 (HIGH_LATCH, "Q", "IQ"), (LOW_LATCH, "Q", "IQ")])
def test_output_pin(library, name, pin, function):
    group = cell_of(library, name).get_group("pin", pin)
    assert group["direction"] == "output"
    assert group["function"].value == function
    assert float(group["max_capacitance"]) == pytest.approx(max(LOADS))
    assert (group["related_power_pin"], group["related_ground_pin"]) == ("VDD", "VSS")


# ---- Delay arcs ------------------------------------------------------------

def timing(library, name, pin, related, timing_type):
    chosen = [group for group in cell_of(library, name).get_group("pin", pin).get_groups("timing")
              if (group["related_pin"].value, group["timing_type"]) == (related, timing_type)]
    assert len(chosen) == 1
    return chosen[0]


@pytest.mark.parametrize("name, pin", [(name, pin) for name in CELLS for pin in OUTPUTS[name]])
def test_output_timing_groups(library, name, pin):
    timings = cell_of(library, name).get_group("pin", pin).get_groups("timing")
    found = [(group["related_pin"].value, group["timing_type"], group["timing_sense"]) for group in timings]
    assert found == OUTPUT_ARCS[name]
    for group in timings:
        assert [table.group_name for table in group.groups] == list(DELAY_FIGURES)


# Template, index and expected values of each kind of table
LAYOUTS = {figure: (TEMPLATE, SLEWS, LOADS) for figure in DELAY_FIGURES} | \
          {figure: (CONSTRAINT, DATA_SLEWS, CLOCK_SLEWS) for figure in CONSTRAINT_FIGURES}


def expected_values(table):
    _, first, second = LAYOUTS[table[4]]
    return np.array([[figure_value(table, i, j) for j in range(len(second))] for i in range(len(first))])


@pytest.mark.parametrize("table", TABLES, ids=["-".join(table) for table in TABLES])
def test_table_in_index_order(library, table):
    name, pin, related, timing_type, figure = table
    template, first, second = LAYOUTS[figure]
    found = timing(library, name, pin, related, timing_type).get_group(figure)
    assert found.args == [template]
    assert found.get_array("index_1")[0] == pytest.approx(first)
    assert found.get_array("index_2")[0] == pytest.approx(second)
    assert found.get_array("values") == pytest.approx(expected_values(table))


# ---- Constraint arcs -------------------------------------------------------

@pytest.mark.parametrize("name", CELLS)
def test_data_pin_timing_groups(library, name):
    timings = cell_of(library, name).get_group("pin", "D").get_groups("timing")
    assert [(group["related_pin"].value, group["timing_type"]) for group in timings] == DATA_ARCS[name]
    for group in timings:
        assert group.get("timing_sense") is None
        assert [table.group_name for table in group.groups] == list(CONSTRAINT_FIGURES)


@pytest.mark.parametrize("name", CELLS)
def test_no_timing_on_other_inputs(library, name):
    for pin in INPUTS[name]:
        if pin != "D":
            assert cell_of(library, name).get_group("pin", pin).get_groups("timing") == []


def constraint_values(library, table):
    name, pin, related, timing_type, figure = table
    return timing(library, name, pin, related, timing_type).get_group(figure).get_array("values")


def test_negative_constraint_falling_along_the_clock_slew_is_written(library):
    values = constraint_values(library, (FLOP, "D", "CLK", "hold_rising", "rise_constraint"))
    assert (values < 0).all()
    assert (np.diff(values, axis=1) < 0).all()


def test_setup_rows_land_in_the_setup_group(tmp_path, library, header, study, cells):
    results = results_table()
    types = {"setup_rising": "hold_rising", "hold_rising": "setup_rising"}
    flop = results["cell"] == FLOP
    results.loc[flop, "timing_type"] = results.loc[flop, "timing_type"].replace(types)
    path = tmp_path / "swapped.lib"
    written(path, header, study, cells, results)
    swapped = parse_liberty(path.read_text())

    for figure in CONSTRAINT_FIGURES:
        setup = (FLOP, "D", "CLK", "setup_rising", figure)
        hold = (FLOP, "D", "CLK", "hold_rising", figure)
        assert constraint_values(library, setup) == pytest.approx(expected_values(setup))
        assert constraint_values(swapped, setup) == pytest.approx(expected_values(hold))
        assert not np.allclose(constraint_values(swapped, setup), constraint_values(library, setup))


# ---- Broken results --------------------------------------------------------

def table_rows(results, table):
    name, pin, related, timing_type, figure = table
    return results[(results["cell"] == name) & (results["pin"] == pin) & (results["related_pin"] == related)
                   & (results["timing_type"] == timing_type) & (results["figure"] == figure)]


def delay_row(results, pin="Q", figure="cell_fall"):
    return table_rows(results, (FLOP, pin, "CLK", "rising_edge", figure)).index[0]


def refused(tmp_path, header, study, cells, results, message):
    with pytest.raises(LibertyError, match=re.escape(message)):
        written(tmp_path / "broken.lib", header, study, cells, results)


def test_missing_table_entry_fails(tmp_path, header, study, cells):
    results = results_table()
    results = results.drop(delay_row(results))
    refused(tmp_path, header, study, cells, results, "cell_fall is missing 1 of its 12 entries")


def test_point_off_index_fails(tmp_path, header, study, cells):
    results = results_table()
    results.loc[delay_row(results), "index_1"] = 0.06
    refused(tmp_path, header, study, cells, results, "cell_fall has a point off the index")


def test_repeated_table_entry_fails(tmp_path, header, study, cells):
    results = results_table()
    repeated = results.loc[[delay_row(results)]].assign(value=9.0)
    refused(tmp_path, header, study, cells, pd.concat([results, repeated], ignore_index=True),
            "cell_fall has two entries")


def test_missing_capacitance_fails(tmp_path, header, study, cells):
    results = results_table()
    results = results[~((results["cell"] == FLOP) & (results["pin"] == "D")
                        & (results["figure"] == "fall_capacitance"))]
    refused(tmp_path, header, study, cells, results, f"{FLOP} D: fall_capacitance has 0 entries")


def test_output_without_arc_fails(tmp_path, header, study, cells):
    results = results_table()
    results = results[~((results["cell"] == FLOP) & (results["pin"] == "Q_N") & results["figure"].isin(DELAY_FIGURES))]
    refused(tmp_path, header, study, cells, results, f"{FLOP} Q_N: no timing arc from CLK (rising_edge)")


@pytest.mark.parametrize("name, related, timing_type", [(HIGH_LATCH, "D", "combinational"),
                                                        (LOW_LATCH, "GATE_N", "falling_edge")])
def test_latch_without_one_of_its_arcs_fails(tmp_path, header, study, cells, name, related, timing_type):
    results = results_table()
    results = results[~((results["cell"] == name) & (results["related_pin"] == related)
                        & (results["timing_type"] == timing_type))]
    refused(tmp_path, header, study, cells, results, f"{name} Q: no timing arc from {related} ({timing_type})")


def test_arc_the_cell_does_not_have_fails(tmp_path, header, study, cells):
    results = results_table()
    chosen = (results["cell"] == FLOP) & (results["pin"] == "Q") & (results["timing_type"] == "rising_edge")
    results.loc[chosen, "timing_type"] = "falling_edge"
    refused(tmp_path, header, study, cells, results, f"{FLOP} Q from CLK (falling_edge) is not an arc of the cell")


# ---- Broken constraint results ---------------------------------------------

HOLD_FALL = (FLOP, "D", "CLK", "hold_rising", "fall_constraint")
ARC       = f"{FLOP} D from CLK (hold_rising) fall_constraint"


def test_missing_constraint_entry_fails(tmp_path, header, study, cells):
    results = results_table()
    results = results.drop(table_rows(results, HOLD_FALL).index[0])
    refused(tmp_path, header, study, cells, results, f"{ARC} is missing 1 of its 6 entries")


def test_constraint_point_off_index_fails(tmp_path, header, study, cells):
    results = results_table()
    results.loc[table_rows(results, HOLD_FALL).index[0], "index_2"] = SLEWS[0]
    refused(tmp_path, header, study, cells, results, f"{ARC} has a point off the index")


def test_constraint_point_on_the_delay_index_fails(tmp_path, header, study, cells):
    results = results_table()
    chosen = table_rows(results, HOLD_FALL).index[0]
    results.loc[chosen, ["index_1", "index_2"]] = results.loc[chosen, ["index_2", "index_1"]].to_numpy()
    refused(tmp_path, header, study, cells, results, f"{ARC} has a point off the index")


def test_repeated_constraint_entry_fails(tmp_path, header, study, cells):
    results = results_table()
    repeated = results.loc[[table_rows(results, HOLD_FALL).index[0]]].assign(value=-9.0)
    refused(tmp_path, header, study, cells, pd.concat([results, repeated], ignore_index=True),
            f"{ARC} has two entries")


def test_constraint_entry_without_number_fails(tmp_path, header, study, cells):
    results = results_table()
    results.loc[table_rows(results, HOLD_FALL).index[-1], "value"] = np.nan
    refused(tmp_path, header, study, cells, results, f"{ARC} has no number at")


def test_missing_constraint_figure_fails(tmp_path, header, study, cells):
    results = results_table()
    results = results.drop(table_rows(results, HOLD_FALL).index)
    refused(tmp_path, header, study, cells, results, f"{ARC} is missing 6 of its 6 entries")


@pytest.mark.parametrize("name, related, timing_type", [arc for name in CELLS
                                                        for arc in [(name, *found) for found in DATA_ARCS[name]]])
def test_missing_setup_or_hold_fails(tmp_path, header, study, cells, name, related, timing_type):
    results = results_table()
    results = results[~((results["cell"] == name) & (results["timing_type"] == timing_type))]
    refused(tmp_path, header, study, cells, results, f"{name} D: no timing arc from {related} ({timing_type})")


def test_constraint_on_the_wrong_edge_fails(tmp_path, header, study, cells):
    results = results_table()
    chosen = (results["cell"] == HIGH_LATCH) & (results["timing_type"] == "setup_falling")
    results.loc[chosen, "timing_type"] = "setup_rising"
    refused(tmp_path, header, study, cells, results,
            f"{HIGH_LATCH} D from GATE (setup_rising) is not an arc of the cell")


def test_constraint_on_another_pin_fails(tmp_path, header, study, cells):
    results = results_table()
    moved = results.loc[table_rows(results, HOLD_FALL).index].assign(pin="RESET_B")
    refused(tmp_path, header, study, cells, pd.concat([results, moved], ignore_index=True),
            f"{FLOP} RESET_B: constraint rows on a pin other than the data pin D")


# ---- Tables along the load axis --------------------------------------------

def stated(results, figure, i, j, table=None):
    """The row of one delay figure at slew index i and load index j."""
    table = table or (FLOP, "Q", "CLK", "rising_edge", figure)
    chosen = table_rows(results, table)
    chosen = chosen[(chosen["index_1"] == SLEWS[i]) & (chosen["index_2"] == LOADS[j])]
    assert len(chosen) == 1
    return chosen.index[0]


def at_previous_load(results, figure, j, offset, table=None):
    """The results with the value at load j set to the one at load j - 1, plus offset."""
    results = results.copy()
    previous = results.loc[stated(results, figure, 1, j - 1, table), "value"]
    results.loc[stated(results, figure, 1, j, table), "value"] = previous + offset
    return results, previous


INTERVALS = {"first_interval": 1, "last_interval": len(LOADS) - 1}


@pytest.mark.parametrize("j", INTERVALS.values(), ids=INTERVALS.keys())
@pytest.mark.parametrize("figure", ["cell_rise", "fall_transition"])
def test_table_falling_with_load_fails(tmp_path, header, study, cells, figure, j):
    results, previous = at_previous_load(results_table(), figure, j, -STEP)
    message = (f"{FLOP} Q from CLK (rising_edge) {figure} falls with load at slew {SLEWS[1]:g}, "
               f"from {previous:g} at load {LOADS[j - 1]:g} to {previous - STEP:g} at load {LOADS[j]:g}")
    refused(tmp_path, header, study, cells, results, message)


def test_data_arc_falling_with_load_fails(tmp_path, header, study, cells):
    table = (LOW_LATCH, "Q", "D", "combinational", "cell_fall")
    results, _ = at_previous_load(results_table(), "cell_fall", 2, -STEP, table)
    refused(tmp_path, header, study, cells, results, f"{LOW_LATCH} Q from D (combinational) cell_fall falls with load")


@pytest.mark.parametrize("j", INTERVALS.values(), ids=INTERVALS.keys())
@pytest.mark.parametrize("figure", ["cell_rise", "fall_transition"])
def test_table_level_with_load_passes(tmp_path, header, study, cells, figure, j):
    results, _ = at_previous_load(results_table(), figure, j, 0.0)
    written(tmp_path / "level.lib", header, study, cells, results)


def test_table_entry_without_number_fails(tmp_path, header, study, cells):
    results = results_table()
    results.loc[stated(results, "cell_rise", 1, len(LOADS) - 1), "value"] = np.inf
    refused(tmp_path, header, study, cells, results, "cell_rise has no number at")
