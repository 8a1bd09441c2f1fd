# ----------------------------------------------------------------------------
# test_config.py  Study configuration and cell description checks
# ----------------------------------------------------------------------------

import json
import math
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


INDEXES = [
    # key                        range          Study field
    ("delay.slews",              "slew_range",  "slews"),
    ("delay.loads",              "load_range",  "loads"),
    ("constraint.data_slews",    "slew_range",  "data_slews"),
    ("constraint.clock_slews",   "slew_range",  "clock_slews"),
]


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


SINGLES = [
    # key                        range          Study field
    ("delay.lead_slew",          "slew_range",  "lead_slew"),
    ("capacitance.slew",         "slew_range",  "cap_slew"),
    ("constraint.load",          "load_range",  "constraint_load"),
]


@pytest.mark.parametrize("end", [0, 1], ids=["low", "high"])
@pytest.mark.parametrize("key, span, field", SINGLES)
def test_single_value_at_kit_range_end_passes(tmp_path, kit, header, key, span, field, end):
    value = getattr(header, span)[end]
    assert getattr(load_study(changed(tmp_path, STUDY, key, value), kit), field) == value


@pytest.mark.parametrize("end, share", [(0, 1 - PAST), (1, 1 + PAST)], ids=["below", "above"])
@pytest.mark.parametrize("key, span, field", SINGLES)
def test_single_value_past_kit_range_end_fails(tmp_path, kit, header, key, span, field, end, share):
    path = changed(tmp_path, STUDY, key, getattr(header, span)[end] * share)
    with fails(ConfigError, key):
        load_study(path, kit)


# ---- Setup and hold --------------------------------------------------------

CONSTRAINT = tomllib.loads(STUDY.read_text())["constraint"]
DATA       = CONSTRAINT["data_slews"]
CLOCK      = CONSTRAINT["clock_slews"]
RESOLUTION = CONSTRAINT["resolution_ps"]
SEED       = CONSTRAINT["seed_ps"]


def between(index, lower):
    return (index[lower] + index[lower + 1]) / 2


def with_grids(tmp_path, data, clock, pairs):
    """A copy with both constraint indexes and the unseen pairs replaced."""
    path = changed(tmp_path, STUDY, "constraint.data_slews", data)
    path = changed(tmp_path, path, "constraint.clock_slews", clock)
    return changed(tmp_path, path, "constraint.unseen", pairs)


def test_study_carries_the_constraint_table(study):
    assert study.data_slews == tuple(DATA) and study.clock_slews == tuple(CLOCK)
    assert (study.constraint_load, study.pushout, study.relaxed_ns) == \
        (CONSTRAINT["load"], CONSTRAINT["pushout"], CONSTRAINT["relaxed_ns"])
    assert (study.resolution_ps, study.seed_ps, study.widenings) == (RESOLUTION, SEED, CONSTRAINT["widenings"])

    # Offsets stay in ps, failing end first
    failing, passing = study.bracket_ps
    assert isinstance(study.bracket_ps, tuple)
    assert [failing, passing] == CONSTRAINT["bracket_ps"]
    assert failing < passing
    assert isinstance(study.unseen, tuple) and all(isinstance(pair, tuple) for pair in study.unseen)
    assert [list(pair) for pair in study.unseen] == CONSTRAINT["unseen"]


def test_whole_numbers_are_carried_as_floats(tmp_path, kit):
    path = changed(tmp_path, with_grids(tmp_path, [0.05, 0.5, 1.5], [0.05, 1.5, 2.5], [[1, 2]]),
                   "constraint.bracket_ps", [-900, 1100])
    study = load_study(path, kit)
    assert study.bracket_ps == (-900.0, 1100.0) and study.unseen == ((1.0, 2.0),)
    assert all(isinstance(value, float) for value in (*study.bracket_ps, *study.unseen[0]))
    assert isinstance(study.widenings, int)


def first(values):
    return values[0]


def first_as_text(values):
    return [str(values[0]), *values[1:]]


def reversed_list(values):
    return values[::-1]


def plus(pair):
    return lambda pairs: [*pairs, pair]


# The temporary folder is named after the test, so a bare "constraint" would
# match its path whatever the message said
BROKEN_CONSTRAINT = [
    # case                     key                         change                                   named key
    ("missing_table",          "constraint",               DROP,                                    "key constraint"),
    ("missing_data_slews",     "constraint.data_slews",    DROP,                                    "constraint.data_slews"),
    ("missing_clock_slews",    "constraint.clock_slews",   DROP,                                    "constraint.clock_slews"),
    ("missing_load",           "constraint.load",          DROP,                                    "constraint.load"),
    ("missing_gap",            "constraint.gap_ns",        DROP,                                    "constraint.gap_ns"),
    ("missing_pushout",        "constraint.pushout",       DROP,                                    "constraint.pushout"),
    ("missing_relaxed",        "constraint.relaxed_ns",    DROP,                                    "constraint.relaxed_ns"),
    ("missing_resolution",     "constraint.resolution_ps", DROP,                                    "constraint.resolution_ps"),
    ("missing_bracket",        "constraint.bracket_ps",    DROP,                                    "constraint.bracket_ps"),
    ("missing_seed",           "constraint.seed_ps",       DROP,                                    "constraint.seed_ps"),
    ("missing_widenings",      "constraint.widenings",     DROP,                                    "constraint.widenings"),
    ("missing_unseen",         "constraint.unseen",        DROP,                                    "constraint.unseen"),
    ("unknown_key",            "constraint.step_ps",       1.0,                                     "constraint.step_ps"),
    ("constraint_not_table",   "constraint",               "setup",                                 "constraint must"),

    # Wrong types
    ("data_slews_not_list",    "constraint.data_slews",    first,                                   "constraint.data_slews"),
    ("data_slews_text_entry",  "constraint.data_slews",    first_as_text,                           "constraint.data_slews"),
    ("clock_slews_not_list",   "constraint.clock_slews",   first,                                   "constraint.clock_slews"),
    ("clock_slews_text_entry", "constraint.clock_slews",   first_as_text,                           "constraint.clock_slews"),
    ("load_text",              "constraint.load",          "0.004",                                 "constraint.load"),
    ("load_list",              "constraint.load",          [0.004],                                 "constraint.load"),
    ("gap_text",               "constraint.gap_ns",        "0.2",                                   "constraint.gap_ns"),
    ("pushout_text",           "constraint.pushout",       "10%",                                   "constraint.pushout"),
    ("pushout_boolean",        "constraint.pushout",       True,                                    "constraint.pushout"),
    ("relaxed_text",           "constraint.relaxed_ns",    "1.0",                                   "constraint.relaxed_ns"),
    ("resolution_text",        "constraint.resolution_ps", "0.1",                                   "constraint.resolution_ps"),
    ("bracket_number",         "constraint.bracket_ps",    1100.0,                                  "constraint.bracket_ps"),
    ("bracket_text_entry",     "constraint.bracket_ps",    ["-900", 1100.0],                        "constraint.bracket_ps"),
    ("bracket_boolean_entry",  "constraint.bracket_ps",    [False, True],                           "constraint.bracket_ps"),
    ("seed_list",              "constraint.seed_ps",       [20.0],                                  "constraint.seed_ps"),
    ("widenings_fraction",     "constraint.widenings",     6.5,                                     "constraint.widenings"),
    ("widenings_float",        "constraint.widenings",     6.0,                                     "constraint.widenings"),
    ("widenings_text",         "constraint.widenings",     "6",                                     "constraint.widenings"),
    ("widenings_boolean",      "constraint.widenings",     True,                                    "constraint.widenings"),
    ("unseen_text",            "constraint.unseen",        "0.04 0.13",                             "constraint.unseen"),

    # Indexes
    ("data_slews_empty",       "constraint.data_slews",    [],                                      "constraint.data_slews"),
    ("data_slews_unsorted",    "constraint.data_slews",    swapped,                                 "constraint.data_slews"),
    ("data_slews_repeated",    "constraint.data_slews",    repeated,                                "constraint.data_slews"),
    ("data_slews_one",         "constraint.data_slews",    [0.2],                                   "constraint.data_slews"),
    ("clock_slews_empty",      "constraint.clock_slews",   [],                                      "constraint.clock_slews"),
    ("clock_slews_unsorted",   "constraint.clock_slews",   swapped,                                 "constraint.clock_slews"),
    ("clock_slews_repeated",   "constraint.clock_slews",   repeated,                                "constraint.clock_slews"),
    ("clock_slews_one",        "constraint.clock_slews",   [0.2],                                   "constraint.clock_slews"),

    # Signs
    ("gap_zero",               "constraint.gap_ns",        0.0,                                     "constraint.gap_ns"),
    ("gap_nan",                "constraint.gap_ns",        float("nan"),                            "constraint.gap_ns"),
    ("pushout_zero",           "constraint.pushout",       0.0,                                     "constraint.pushout"),
    ("pushout_negative",       "constraint.pushout",       -0.1,                                    "constraint.pushout"),
    ("relaxed_zero",           "constraint.relaxed_ns",    0.0,                                     "constraint.relaxed_ns"),
    ("relaxed_negative",       "constraint.relaxed_ns",    -1.0,                                    "constraint.relaxed_ns"),
    ("resolution_zero",        "constraint.resolution_ps", 0.0,                                     "constraint.resolution_ps"),
    ("seed_zero",              "constraint.seed_ps",       0.0,                                     "constraint.seed_ps"),
    ("seed_negative",          "constraint.seed_ps",       -20.0,                                   "constraint.seed_ps"),
    ("widenings_negative",     "constraint.widenings",     -1,                                      "constraint.widenings"),

    # First bracket
    ("bracket_reversed",       "constraint.bracket_ps",    reversed_list,                           "constraint.bracket_ps"),
    ("bracket_closed",         "constraint.bracket_ps",    [100.0, 100.0],                          "constraint.bracket_ps"),
    ("bracket_three",          "constraint.bracket_ps",    [-900.0, 100.0, 1100.0],                 "constraint.bracket_ps"),
    ("bracket_one",            "constraint.bracket_ps",    [1100.0],                                "constraint.bracket_ps"),
    ("bracket_empty",          "constraint.bracket_ps",    [],                                      "constraint.bracket_ps"),

    # Unseen pairs
    ("unseen_empty",           "constraint.unseen",        [],                                      "constraint.unseen"),
    ("unseen_on_data_grid",    "constraint.unseen",        plus([DATA[2], between(CLOCK, 1)]),      "constraint.unseen"),
    ("unseen_on_clock_grid",   "constraint.unseen",        plus([between(DATA, 1), CLOCK[2]]),      "constraint.unseen"),
    ("unseen_on_both_grids",   "constraint.unseen",        plus([DATA[2], CLOCK[3]]),               "constraint.unseen"),
    ("unseen_at_data_end",     "constraint.unseen",        plus([DATA[0], between(CLOCK, 1)]),      "constraint.unseen"),
    ("unseen_at_clock_end",    "constraint.unseen",        plus([between(DATA, 1), CLOCK[-1]]),     "constraint.unseen"),
    ("unseen_below_data",      "constraint.unseen",        plus([DATA[0] / 2, between(CLOCK, 1)]),  "constraint.unseen"),
    ("unseen_beyond_clock",    "constraint.unseen",        plus([between(DATA, 1), CLOCK[-1] * 2]), "constraint.unseen"),
    ("unseen_one_slew",        "constraint.unseen",        plus([0.13]),                            "constraint.unseen"),
    ("unseen_three_slews",     "constraint.unseen",        plus([0.13, 0.8, 1.8]),                  "constraint.unseen"),
    ("unseen_bare_slew",       "constraint.unseen",        plus(0.13),                              "constraint.unseen"),
    ("unseen_text_slew",       "constraint.unseen",        plus(["0.13", 0.8]),                     "constraint.unseen"),
    ("unseen_boolean_slew",    "constraint.unseen",        plus([True, 0.8]),                       "constraint.unseen"),
]


@pytest.mark.parametrize("key, change, named", [case[1:] for case in BROKEN_CONSTRAINT],
                         ids=[case[0] for case in BROKEN_CONSTRAINT])
def test_broken_constraint_names_key(tmp_path, kit, key, change, named):
    with fails(ConfigError, named):
        load_study(changed(tmp_path, STUDY, key, change), kit)


NARROW = [
    # case                       key                         change                 width key
    ("resolution_at_seed",       "constraint.resolution_ps", SEED,                  "constraint.seed_ps"),
    ("seed_at_resolution",       "constraint.seed_ps",       RESOLUTION,            "constraint.seed_ps"),
    ("bracket_at_resolution",    "constraint.bracket_ps",    [0.0, RESOLUTION],     "constraint.bracket_ps"),
    ("bracket_below_resolution", "constraint.bracket_ps",    [0.0, RESOLUTION / 2], "constraint.bracket_ps"),
]


@pytest.mark.parametrize("key, change, width", [case[1:] for case in NARROW], ids=[case[0] for case in NARROW])
def test_resolution_not_below_a_width_names_both_keys(tmp_path, kit, key, change, width):
    with pytest.raises(ConfigError) as raised:
        load_study(changed(tmp_path, STUDY, key, change), kit)
    assert "constraint.resolution_ps" in str(raised.value)
    assert width in str(raised.value)


PASSING = [
    # case                       key                         value                           Study field
    ("pushout_just_above_zero",  "constraint.pushout",       PAST,                           "pushout"),
    ("widenings_zero",           "constraint.widenings",     0,                              "widenings"),
    ("resolution_below_seed",    "constraint.resolution_ps", SEED * (1 - PAST),              "resolution_ps"),
    ("bracket_above_resolution", "constraint.bracket_ps",    [0.0, RESOLUTION * (1 + PAST)], "bracket_ps"),
    ("bracket_of_one_sign",      "constraint.bracket_ps",    [50.0, 250.0],                  "bracket_ps"),
]


@pytest.mark.parametrize("key, value, field", [case[1:] for case in PASSING], ids=[case[0] for case in PASSING])
def test_constraint_value_at_its_limit_passes(tmp_path, kit, key, value, field):
    carried = getattr(load_study(changed(tmp_path, STUDY, key, value), kit), field)
    assert carried == (tuple(value) if isinstance(value, list) else value)


# The study's two indexes are equal, so a check that swapped the axes of an
# unseen pair would pass there. Here 0.6 is a clock grid point only.
UNEQUAL = ([0.05, 0.2, 0.5, 1.2], [0.05, 0.2, 0.6, 1.2])


def test_unseen_pair_is_read_data_slew_first(tmp_path, kit):
    assert load_study(with_grids(tmp_path, *UNEQUAL, [[0.6, 0.3]]), kit).unseen == ((0.6, 0.3),)


def test_unseen_pair_on_the_clock_grid_only_fails(tmp_path, kit):
    with fails(ConfigError, "constraint.unseen"):
        load_study(with_grids(tmp_path, *UNEQUAL, [[0.3, 0.6]]), kit)


# NaN and infinity are valid TOML, and a comparison with NaN is always false
NONFINITE = [
    # case                       key                         value
    ("load_nan",                 "constraint.load",          math.nan),
    ("pushout_nan",              "constraint.pushout",       math.nan),
    ("pushout_infinite",         "constraint.pushout",       math.inf),
    ("relaxed_nan",              "constraint.relaxed_ns",    math.nan),
    ("relaxed_infinite",         "constraint.relaxed_ns",    math.inf),
    ("resolution_nan",           "constraint.resolution_ps", math.nan),
    ("seed_nan",                 "constraint.seed_ps",       math.nan),
    ("seed_infinite",            "constraint.seed_ps",       math.inf),
    ("bracket_failing_nan",      "constraint.bracket_ps",    [math.nan, 1100.0]),
    ("bracket_failing_infinite", "constraint.bracket_ps",    [-math.inf, 1100.0]),
    ("bracket_passing_infinite", "constraint.bracket_ps",    [-900.0, math.inf]),
    ("unseen_nan",               "constraint.unseen",        plus([math.nan, 0.8])),
]


@pytest.mark.parametrize("key, value", [case[1:] for case in NONFINITE], ids=[case[0] for case in NONFINITE])
def test_nonfinite_constraint_value_names_key(tmp_path, kit, key, value):
    with fails(ConfigError, key):
        load_study(changed(tmp_path, STUDY, key, value), kit)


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
