# ----------------------------------------------------------------------------
# test_config.py  Study configuration and cell description checks
# ----------------------------------------------------------------------------

import json
import re
import tomllib

import pytest

from conftest import ROOT
from taucompare.config import ConfigError, load_cells, load_study
from taucompare.kit import KitError

STUDY = ROOT / "config" / "sg13g2_tt.toml"
CELLS = ROOT / "config" / "cells.toml"
PAST  = 1e-6      # share of a range end by which a value lies outside it
DROP  = object()  # removes the key


# ---- Modified copies -------------------------------------------------------

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return "{ " + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + " }"


def toml_text(table):
    lines = [f"{key} = {toml_value(value)}" for key, value in table.items() if not isinstance(value, dict)]
    for name, group in table.items():
        if isinstance(group, dict):
            lines += ["", f"[{name}]"] + [f"{key} = {toml_value(value)}" for key, value in group.items()]
    return "\n".join(lines) + "\n"


def changed(tmp_path, source, dotted, change):
    """A copy of a configuration file with one key set, replaced by a function of its value, or dropped."""
    table = tomllib.loads(source.read_text())
    *parents, key = dotted.split(".")
    group = table
    for name in parents:
        group = group[name]
    if change is DROP:
        del group[key]
    elif callable(change):
        group[key] = change(group[key])
    else:
        group[key] = change
    path = tmp_path / source.name
    path.write_text(toml_text(table))
    return path


def fails(error, key):
    return pytest.raises(error, match=re.escape(key))


# ---- Study -----------------------------------------------------------------

def test_default_configuration_loads(study, header):
    assert study.slews == tuple(sorted(study.slews))
    assert header.slew_range[0] <= study.slews[0] and study.slews[-1] <= header.slew_range[1]


def test_unchanged_copy_loads(tmp_path, kit, study):
    copy = load_study(changed(tmp_path, STUDY, "workers", lambda workers: workers), kit)
    assert (copy.cells, copy.slews, copy.loads) == (study.cells, study.slews, study.loads)


def swapped(values):
    return [values[1], values[0], *values[2:]]


def repeated(values):
    return [values[0], values[0], *values[2:]]


BROKEN = [
    # case                     key                       change                                       named key
    ("missing_workers",        "workers",                DROP,                                        "workers"),
    ("missing_settle",         "delay.settle_ns",        DROP,                                        "delay.settle_ns"),
    ("missing_table",          "capacitance",            DROP,                                        "capacitance"),
    ("unknown_key",            "threads",                1,                                           "threads"),
    ("unknown_nested_key",     "corner.tag",             "typical",                                   "corner.tag"),
    ("workers_text",           "workers",                "0",                                         "workers"),
    ("workers_boolean",        "workers",                True,                                        "workers"),
    ("workers_fraction",       "workers",                1.5,                                         "workers"),
    ("workers_negative",       "workers",                -1,                                          "workers"),
    ("slews_not_list",         "delay.slews",            lambda slews: slews[0],                      "delay.slews"),
    ("slews_text_entry",       "delay.slews",            lambda slews: [str(slews[0]), *slews[1:]],   "delay.slews"),
    ("slews_empty",            "delay.slews",            [],                                          "delay.slews"),
    ("slews_unsorted",         "delay.slews",            swapped,                                     "delay.slews"),
    ("slews_repeated",         "delay.slews",            repeated,                                    "delay.slews"),
    ("loads_unsorted",         "delay.loads",            swapped,                                     "delay.loads"),
    ("loads_repeated",         "delay.loads",            repeated,                                    "delay.loads"),
    ("corner_name_number",     "corner.name",            25,                                          "corner.name"),
    ("section_unknown",        "corner.section",         "mos_nocorner",                              "corner.section"),
    ("gap_text",               "delay.gap_ns",           "0.4",                                       "delay.gap_ns"),
    ("gap_zero",               "delay.gap_ns",           0,                                           "delay.gap_ns"),
    ("settle_per_pf_negative", "delay.settle_ns_per_pf", -1.0,                                        "delay.settle_ns_per_pf"),
    ("cellset_outside_cells",  "cellsets.sample",        lambda names: [*names, "sg13g2_dfrbp_2"],    "cellsets.sample"),
]


@pytest.mark.parametrize("key, change, named", [case[1:] for case in BROKEN], ids=[case[0] for case in BROKEN])
def test_broken_study_names_key(tmp_path, kit, key, change, named):
    with fails(ConfigError, named):
        load_study(changed(tmp_path, STUDY, key, change), kit)


# ---- Kit range -------------------------------------------------------------

def with_ends(tmp_path, kit, key, first, last):
    return load_study(changed(tmp_path, STUDY, key, lambda values: [first, *values[1:-1], last]), kit)


INDEXES = [("delay.slews", "slew_range", "slews"), ("delay.loads", "load_range", "loads")]


@pytest.mark.parametrize("key, span, field", INDEXES)
def test_index_at_kit_range_ends_passes(tmp_path, kit, header, key, span, field):
    low, high = getattr(header, span)
    values = getattr(with_ends(tmp_path, kit, key, low, high), field)
    assert (values[0], values[-1]) == (low, high)


@pytest.mark.parametrize("key, span, field", INDEXES)
def test_index_just_below_kit_range_fails(tmp_path, kit, header, key, span, field):
    low, high = getattr(header, span)
    with fails(ConfigError, key):
        with_ends(tmp_path, kit, key, low * (1 - PAST), high)


@pytest.mark.parametrize("key, span, field", INDEXES)
def test_index_just_above_kit_range_fails(tmp_path, kit, header, key, span, field):
    low, high = getattr(header, span)
    with fails(ConfigError, key):
        with_ends(tmp_path, kit, key, low, high * (1 + PAST))


def test_lead_slew_just_above_kit_range_fails(tmp_path, kit, header):
    path = changed(tmp_path, STUDY, "delay.lead_slew", header.slew_range[1] * (1 + PAST))
    with fails(ConfigError, "delay.lead_slew"):
        load_study(path, kit)


def test_capacitance_slew_just_below_kit_range_fails(tmp_path, kit, header):
    path = changed(tmp_path, STUDY, "capacitance.slew", header.slew_range[0] * (1 - PAST))
    with fails(ConfigError, "capacitance.slew"):
        load_study(path, kit)


# ---- Cells and files -------------------------------------------------------

def test_cell_missing_from_kit_fails_naming_cell(tmp_path, kit):
    path = changed(tmp_path, STUDY, "cells", lambda names: [*names, "sg13g2_nocell_1"])
    with fails(KitError, "sg13g2_nocell_1"):
        load_study(path, kit)


def test_kit_liberty_missing_fails_naming_it(tmp_path, kit):
    path = changed(tmp_path, STUDY, "corner.liberty", "sg13g2_stdcell_nokit")
    with fails(KitError, "sg13g2_stdcell_nokit.lib"):
        load_study(path, kit)


def test_missing_configuration_file_fails(tmp_path, kit):
    with fails(ConfigError, "nostudy.toml"):
        load_study(tmp_path / "nostudy.toml", kit)


def test_garbled_toml_fails_naming_file(tmp_path, kit):
    path = tmp_path / STUDY.name
    path.write_text(STUDY.read_text() + "\n[delay\n")
    with fails(ConfigError, str(path)):
        load_study(path, kit)


def test_unknown_cellset_fails(study):
    with fails(ConfigError, "nocellset"):
        study.cellset("nocellset")


# ---- Cell descriptions -----------------------------------------------------

BROKEN_CELLS = [
    # case                     key                               change              named key
    ("pin_not_port",           "sg13g2_dfrbp_1.data",            "DATA",             "pin DATA"),
    ("held_level_two",         "sg13g2_dfrbp_1.held.RESET_B",    2,                  "held.RESET_B"),
    ("held_level_boolean",     "sg13g2_dfrbp_1.held.RESET_B",    True,               "held.RESET_B"),
    ("function_of_non_output", "sg13g2_dfrbp_1.outputs",         ["Q"],              "function.Q_N"),
    ("outputs_text",           "sg13g2_dfrbp_1.outputs",         "Q",                "outputs"),
    ("reset_not_held",         "sg13g2_dlhq_1.reset",            "GATE",             "reset GATE"),
    ("kind_unknown",           "sg13g2_dlhq_1.kind",             "register",         "kind"),
    ("missing_key",            "sg13g2_dlhq_1.reset",            DROP,               "reset"),
    ("unknown_key",            "sg13g2_dlhq_1.corner",           "tt",               "corner"),
]


@pytest.mark.parametrize("key, change, named", [case[1:] for case in BROKEN_CELLS],
                         ids=[case[0] for case in BROKEN_CELLS])
def test_broken_cell_description_names_key(tmp_path, netlists, key, change, named):
    with fails(ConfigError, named):
        load_cells(changed(tmp_path, CELLS, key, change), netlists)


def test_unchanged_cell_copy_loads(tmp_path, netlists, cells):
    assert load_cells(changed(tmp_path, CELLS, "sg13g2_dfrbp_1.kind", lambda kind: kind), netlists) == cells


def test_cell_entry_not_table_fails(tmp_path, netlists):
    path = tmp_path / "cells.toml"
    path.write_text('sg13g2_dfrbp_1 = "flip-flop"\n')
    with fails(ConfigError, "sg13g2_dfrbp_1"):
        load_cells(path, netlists)


def test_cell_outside_study_list_names_the_list(tmp_path, netlists):
    fewer = {name: netlist for name, netlist in netlists.items() if name != "sg13g2_dlhq_1"}
    with pytest.raises(ConfigError) as raised:
        load_cells(changed(tmp_path, CELLS, "sg13g2_dfrbp_1.kind", lambda kind: kind), fewer, STUDY)
    message = str(raised.value)
    assert "[sg13g2_dlhq_1]" in message
    assert f"the list cells of {STUDY}" in message
    assert "no netlist was read for the cell" not in message


def test_cell_descriptions_match_ports(cells, netlists):
    for name, cell in cells.items():
        assert set(cell.inputs) | set(cell.outputs) <= set(netlists[name].ports)
