# ----------------------------------------------------------------------------
# test_liberty.py  Liberty writer, read back with liberty-parser
# ----------------------------------------------------------------------------

import random
import re

import numpy as np
import pandas as pd
import pytest
from liberty.parser import parse_liberty

from taucompare.liberty import DELAY_FIGURES, LibertyError, library_name, write

# Made-up index, area and figures, for this test only
SLEWS       = (0.05, 0.4, 1.6)
LOADS       = (0.004, 0.02, 0.06)
AREA        = 40.0
CAPACITANCE = {"CLK": (0.0021, 0.0023), "D": (0.0011, 0.0012), "RESET_B": (0.0031, 0.0034)}
CELL        = "sg13g2_dfrbp_1"
TEMPLATE    = f"delay_template_{len(SLEWS)}x{len(LOADS)}"
STEP        = 1e-6    # one unit in the last written digit of a figure from 0.1 to 1


def figure_value(pin, figure, i, j):
    """A distinct value for each pin, figure and grid point."""
    return 0.5 * ("Q", "Q_N").index(pin) + 0.1 * (DELAY_FIGURES.index(figure) + 1) + 0.01 * i + 0.001 * j


def results_table():
    rows = []
    for pin, (rise, fall) in CAPACITANCE.items():
        for edge, value in (("rise", rise), ("fall", fall)):
            rows.append({"cell": CELL, "pin": pin, "related_pin": "", "timing_type": "",
                         "figure": f"{edge}_capacitance", "index_1": np.nan, "index_2": np.nan, "value": value})
    for pin in ("Q", "Q_N"):
        for figure in DELAY_FIGURES:
            for i, slew in enumerate(SLEWS):
                for j, load in enumerate(LOADS):
                    rows.append({"cell": CELL, "pin": pin, "related_pin": "CLK", "timing_type": "rising_edge",
                                 "figure": figure, "index_1": slew, "index_2": load,
                                 "value": figure_value(pin, figure, i, j)})
    random.Random(7).shuffle(rows)
    return pd.DataFrame(rows)


def written(path, header, study, cells, results):
    return write(path, header, study.corner, [cells[CELL]], {CELL: AREA}, results, SLEWS, LOADS,
                 ["Written by the Liberty writer test from made-up figures."])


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


@pytest.fixture(scope="module")
def cell(library):
    return library.get_group("cell", CELL)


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
    assert float(library[name]) == pytest.approx(getattr(header, field), rel=1e-6)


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


def test_delay_template(library):
    templates = library.get_groups("lu_table_template")
    assert [group.args for group in templates] == [[TEMPLATE]]
    template = templates[0]
    assert (template["variable_1"], template["variable_2"]) == ("input_net_transition", "total_output_net_capacitance")
    assert template.get_array("index_1")[0] == pytest.approx(SLEWS)
    assert template.get_array("index_2")[0] == pytest.approx(LOADS)


# ---- Cell ------------------------------------------------------------------

def test_area(cell):
    assert float(cell["area"]) == pytest.approx(AREA)


def test_ff_group(cell, cells):
    storage = dict(cells[CELL].storage)
    assert storage.pop("group") == "ff"
    ff = cell.get_groups("ff")
    assert [group.args for group in ff] == [storage.pop("state")]
    assert {key: ff[0][key].value for key in storage} == storage
    assert storage["clocked_on"] == "CLK"


def test_pg_pins(cell):
    found = {group.args[0]: (group["pg_type"], group["voltage_name"]) for group in cell.get_groups("pg_pin")}
    assert found == {"VDD": ("primary_power", "VDD"), "VSS": ("primary_ground", "VSS")}


@pytest.mark.parametrize("pin", CAPACITANCE)
def test_input_pin(cell, pin):
    group = cell.get_group("pin", pin)
    rise, fall = CAPACITANCE[pin]
    assert group["direction"] == "input"
    assert float(group["rise_capacitance"]) == pytest.approx(rise)
    assert float(group["fall_capacitance"]) == pytest.approx(fall)
    assert float(group["capacitance"]) == pytest.approx((rise + fall) / 2)
    assert (group["related_power_pin"], group["related_ground_pin"]) == ("VDD", "VSS")
    assert group.get("clock") == ("true" if pin == "CLK" else None)


@pytest.mark.parametrize("pin, function", [("Q", "IQ"), ("Q_N", "IQN")])
def test_output_pin(cell, pin, function):
    group = cell.get_group("pin", pin)
    assert group["direction"] == "output"
    assert group["function"].value == function
    assert float(group["max_capacitance"]) == pytest.approx(max(LOADS))
    assert (group["related_power_pin"], group["related_ground_pin"]) == ("VDD", "VSS")


@pytest.mark.parametrize("pin", ["Q", "Q_N"])
def test_timing_group(cell, pin):
    timings = cell.get_group("pin", pin).get_groups("timing")
    assert len(timings) == 1
    timing = timings[0]
    assert timing["related_pin"].value == "CLK"
    assert (timing["timing_type"], timing["timing_sense"]) == ("rising_edge", "non_unate")
    assert [group.group_name for group in timing.groups] == list(DELAY_FIGURES)


@pytest.mark.parametrize("pin", ["Q", "Q_N"])
@pytest.mark.parametrize("figure", DELAY_FIGURES)
def test_table_in_index_order(cell, pin, figure):
    table = cell.get_group("pin", pin).get_groups("timing")[0].get_group(figure)
    assert table.args == [TEMPLATE]
    assert table.get_array("index_1")[0] == pytest.approx(SLEWS)
    assert table.get_array("index_2")[0] == pytest.approx(LOADS)
    expected = [[figure_value(pin, figure, i, j) for j in range(len(LOADS))] for i in range(len(SLEWS))]
    assert table.get_array("values") == pytest.approx(np.array(expected))


# ---- Broken results --------------------------------------------------------

def delay_row(results, pin="Q", figure="cell_fall"):
    chosen = results[(results["pin"] == pin) & (results["figure"] == figure)]
    return chosen.index[0]


def test_missing_table_entry_fails(tmp_path, header, study, cells):
    results = results_table()
    results = results.drop(delay_row(results))
    with pytest.raises(LibertyError, match="cell_fall is missing 1 of its 9 entries"):
        written(tmp_path / "broken.lib", header, study, cells, results)


def test_point_off_index_fails(tmp_path, header, study, cells):
    results = results_table()
    results.loc[delay_row(results), "index_1"] = 0.06
    with pytest.raises(LibertyError, match="cell_fall has a point off the index"):
        written(tmp_path / "broken.lib", header, study, cells, results)


def test_repeated_table_entry_fails(tmp_path, header, study, cells):
    results = results_table()
    repeated = results.loc[[delay_row(results)]].assign(value=9.0)
    with pytest.raises(LibertyError, match="cell_fall has two entries"):
        written(tmp_path / "broken.lib", header, study, cells, pd.concat([results, repeated], ignore_index=True))


def test_missing_capacitance_fails(tmp_path, header, study, cells):
    results = results_table()
    results = results[~((results["pin"] == "D") & (results["figure"] == "fall_capacitance"))]
    with pytest.raises(LibertyError, match="D: fall_capacitance has 0 entries"):
        written(tmp_path / "broken.lib", header, study, cells, results)


def test_output_without_arc_fails(tmp_path, header, study, cells):
    results = results_table()
    results = results[~((results["pin"] == "Q_N") & results["figure"].isin(DELAY_FIGURES))]
    with pytest.raises(LibertyError, match="Q_N: no timing arc"):
        written(tmp_path / "broken.lib", header, study, cells, results)


# ---- Tables along the load axis --------------------------------------------

def stated(results, figure, i, j, pin="Q"):
    """The row of one figure at slew index i and load index j."""
    chosen = results[(results["pin"] == pin) & (results["figure"] == figure)
                     & (results["index_1"] == SLEWS[i]) & (results["index_2"] == LOADS[j])]
    assert len(chosen) == 1
    return chosen.index[0]


def at_previous_load(results, figure, j, offset):
    """The results with the value at load j set to the one at load j - 1, plus offset."""
    results = results.copy()
    previous = results.loc[stated(results, figure, 1, j - 1), "value"]
    results.loc[stated(results, figure, 1, j), "value"] = previous + offset
    return results, previous


INTERVALS = {"first_interval": 1, "last_interval": len(LOADS) - 1}


@pytest.mark.parametrize("j", INTERVALS.values(), ids=INTERVALS.keys())
@pytest.mark.parametrize("figure", ["cell_rise", "fall_transition"])
def test_table_falling_with_load_fails(tmp_path, header, study, cells, figure, j):
    results, previous = at_previous_load(results_table(), figure, j, -STEP)
    message = (f"{CELL} Q from CLK (rising_edge) {figure} falls with load at slew {SLEWS[1]:g}, "
               f"from {previous:g} at load {LOADS[j - 1]:g} to {previous - STEP:g} at load {LOADS[j]:g}")
    with pytest.raises(LibertyError, match=re.escape(message)):
        written(tmp_path / "broken.lib", header, study, cells, results)


@pytest.mark.parametrize("j", INTERVALS.values(), ids=INTERVALS.keys())
@pytest.mark.parametrize("figure", ["cell_rise", "fall_transition"])
def test_table_level_with_load_passes(tmp_path, header, study, cells, figure, j):
    results, _ = at_previous_load(results_table(), figure, j, 0.0)
    written(tmp_path / "level.lib", header, study, cells, results)


def test_table_entry_without_number_fails(tmp_path, header, study, cells):
    results = results_table()
    results.loc[stated(results, "cell_rise", 1, len(LOADS) - 1), "value"] = np.inf
    with pytest.raises(LibertyError, match="cell_rise has no number at"):
        written(tmp_path / "broken.lib", header, study, cells, results)
