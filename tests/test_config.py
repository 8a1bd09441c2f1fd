# ----------------------------------------------------------------------------
# test_config.py  Study configuration and cell description checks
# ----------------------------------------------------------------------------

import json
import math
import operator
import re
import tomllib

import pytest

from conftest import ROOT
from taucompare.config import BALANCE_MARGIN, FIT_START_S, ITA_LEAST_SWEEPS, ConfigError, load_cells, load_study
from taucompare.kit import KitError

STUDY = ROOT / "config" / "sg13g2_tt.toml"
CELLS = ROOT / "config" / "cells.toml"
SEEDS = ROOT / "config" / "seed_widths.toml"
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
    seeds = source.parent / SEEDS.name
    if source == STUDY and not (tmp_path / SEEDS.name).exists():
        (tmp_path / SEEDS.name).write_text(seeds.read_text())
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
    # key                          range          Study field
    ("delay.lead_slew",            "slew_range",  "lead_slew"),
    ("capacitance.slew",           "slew_range",  "cap_slew"),
    ("constraint.load",            "load_range",  "constraint_load"),
    ("metastability.data_slew",    "slew_range",  "metastability.data_slew"),
    ("metastability.clock_slew",   "slew_range",  "metastability.clock_slew"),
    ("metastability.load",         "load_range",  "metastability.load"),
]


@pytest.mark.parametrize("end", [0, 1], ids=["low", "high"])
@pytest.mark.parametrize("key, span, field", SINGLES)
def test_single_value_at_kit_range_end_passes(tmp_path, kit, header, key, span, field, end):
    value = getattr(header, span)[end]
    assert operator.attrgetter(field)(load_study(changed(tmp_path, STUDY, key, value), kit)) == value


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
    """A copy with both constraint indexes, the unseen pairs and the CI pair replaced."""
    path = changed(tmp_path, STUDY, "constraint.data_slews", data)
    path = changed(tmp_path, path, "constraint.clock_slews", clock)
    path = changed(tmp_path, path, "motis.ci_constraint_pair", [data[0], clock[0]])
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


# ---- Metastability ---------------------------------------------------------

METASTABILITY      = tomllib.loads(STUDY.read_text())["metastability"]
FIT                = METASTABILITY["fit_offsets_s"]
CHECK              = METASTABILITY["check_offsets_s"]
BALANCE_RESOLUTION = METASTABILITY["resolution_s"]
MARGIN_S           = BALANCE_MARGIN * BALANCE_RESOLUTION   # least first fit offset
INSIDE_MARGIN      = MARGIN_S * (1 - PAST)
BEYOND_START       = FIT_START_S * (1 + PAST)


def starting(value):
    return lambda values: [value, *values[1:]]


def ending(value):
    return lambda values: [*values[:-1], value]


def added(value):
    return lambda values: sorted([*values, value])


def test_study_carries_the_metastability_table(study):
    tail = study.metastability
    assert (tail.data_slew, tail.clock_slew, tail.load, tail.window_ns) == \
        (METASTABILITY["data_slew"], METASTABILITY["clock_slew"], METASTABILITY["load"], METASTABILITY["window_ns"])
    assert (tail.widenings, tail.resolution_s, tail.min_points, tail.residual_ps) == \
        (METASTABILITY["widenings"], BALANCE_RESOLUTION, METASTABILITY["min_points"], METASTABILITY["residual_ps"])

    # Bracket stays in ps, keeping end first
    keeping, capturing = tail.bracket_ps
    assert isinstance(tail.bracket_ps, tuple)
    assert [keeping, capturing] == METASTABILITY["bracket_ps"]
    assert keeping < capturing

    # Offsets stay in seconds
    assert isinstance(tail.fit_offsets, tuple) and list(tail.fit_offsets) == FIT
    assert isinstance(tail.check_offsets, tuple) and list(tail.check_offsets) == CHECK
    assert tail.check_window_s == METASTABILITY["check_window_s"]


# The study's bracket is 6e-10 s wide, far more than any resolution the fit
# offsets allow, so the passing width test narrows it to 1e-6 ps, about 1e-18 s.
NARROW_PS = 1e-6


def narrowed(tmp_path, bracket, resolution):
    path = changed(tmp_path, STUDY, "metastability.bracket_ps", bracket)
    return changed(tmp_path, path, "metastability.resolution_s", resolution)


@pytest.mark.parametrize("bracket", [METASTABILITY["bracket_ps"], [0.0, NARROW_PS]], ids=["study", "narrow"])
def test_resolution_at_bracket_width_names_both_keys(tmp_path, kit, bracket):
    width = (bracket[1] - bracket[0]) * 1e-12
    with pytest.raises(ConfigError) as raised:
        load_study(narrowed(tmp_path, bracket, width), kit)
    assert "metastability.resolution_s" in str(raised.value)
    assert "metastability.bracket_ps" in str(raised.value)


def test_resolution_just_below_bracket_width_passes(tmp_path, kit):
    resolution = NARROW_PS * 1e-12 * (1 - PAST)
    tail = load_study(narrowed(tmp_path, [0.0, NARROW_PS], resolution), kit).metastability
    assert (tail.resolution_s, tail.bracket_ps) == (resolution, (0.0, NARROW_PS))


# The temporary folder is named after the test, so a bare "metastability"
# would match its path whatever the message said
BROKEN_METASTABILITY = [
    # case                         key                              change                   named key
    ("missing_table",              "metastability",                 DROP,                    "key metastability"),
    ("missing_data_slew",          "metastability.data_slew",       DROP,                    "metastability.data_slew"),
    ("missing_clock_slew",         "metastability.clock_slew",      DROP,                    "metastability.clock_slew"),
    ("missing_load",               "metastability.load",            DROP,                    "metastability.load"),
    ("missing_window",             "metastability.window_ns",       DROP,                    "metastability.window_ns"),
    ("missing_bracket",            "metastability.bracket_ps",      DROP,                    "metastability.bracket_ps"),
    ("missing_widenings",          "metastability.widenings",       DROP,                    "metastability.widenings"),
    ("missing_resolution",         "metastability.resolution_s",    DROP,                    "metastability.resolution_s"),
    ("missing_fit_offsets",        "metastability.fit_offsets_s",   DROP,                    "metastability.fit_offsets_s"),
    ("missing_check_offsets",      "metastability.check_offsets_s", DROP,                    "metastability.check_offsets_s"),
    ("missing_min_points",         "metastability.min_points",      DROP,                    "metastability.min_points"),
    ("missing_residual",           "metastability.residual_ps",     DROP,                    "metastability.residual_ps"),
    ("missing_check_window",       "metastability.check_window_s",  DROP,                    "metastability.check_window_s"),
    ("unknown_key",                "metastability.step_s",          1e-19,                   "metastability.step_s"),
    ("metastability_not_table",    "metastability",                 "tail",                  "metastability must"),

    # Wrong types
    ("data_slew_text",             "metastability.data_slew",       "0.08",                  "metastability.data_slew"),
    ("data_slew_boolean",          "metastability.data_slew",       True,                    "metastability.data_slew"),
    ("data_slew_list",             "metastability.data_slew",       [0.08],                  "metastability.data_slew"),
    ("clock_slew_text",            "metastability.clock_slew",      "0.07",                  "metastability.clock_slew"),
    ("clock_slew_boolean",         "metastability.clock_slew",      True,                    "metastability.clock_slew"),
    ("load_text",                  "metastability.load",            "0.01",                  "metastability.load"),
    ("load_boolean",               "metastability.load",            True,                    "metastability.load"),
    ("window_text",                "metastability.window_ns",       "3.0",                   "metastability.window_ns"),
    ("window_boolean",             "metastability.window_ns",       True,                    "metastability.window_ns"),
    ("bracket_text",               "metastability.bracket_ps",      "-300 300",              "metastability.bracket_ps"),
    ("bracket_boolean",            "metastability.bracket_ps",      True,                    "metastability.bracket_ps"),
    ("bracket_number",             "metastability.bracket_ps",      300.0,                   "metastability.bracket_ps"),
    ("widenings_text",             "metastability.widenings",       "6",                     "metastability.widenings"),
    ("widenings_boolean",          "metastability.widenings",       True,                    "metastability.widenings"),
    ("widenings_float",            "metastability.widenings",       6.0,                     "metastability.widenings"),
    ("resolution_text",            "metastability.resolution_s",    "1e-19",                 "metastability.resolution_s"),
    ("resolution_boolean",         "metastability.resolution_s",    True,                    "metastability.resolution_s"),
    ("fit_text",                   "metastability.fit_offsets_s",   "1e-17",                 "metastability.fit_offsets_s"),
    ("fit_boolean",                "metastability.fit_offsets_s",   True,                    "metastability.fit_offsets_s"),
    ("fit_number",                 "metastability.fit_offsets_s",   first,                   "metastability.fit_offsets_s"),
    ("check_text",                 "metastability.check_offsets_s", "3.16e-16",              "metastability.check_offsets_s"),
    ("check_boolean",              "metastability.check_offsets_s", True,                    "metastability.check_offsets_s"),
    ("check_number",               "metastability.check_offsets_s", first,                   "metastability.check_offsets_s"),
    ("min_points_text",            "metastability.min_points",      "3",                     "metastability.min_points"),
    ("min_points_boolean",         "metastability.min_points",      True,                    "metastability.min_points"),
    ("min_points_float",           "metastability.min_points",      3.0,                     "metastability.min_points"),
    ("residual_text",              "metastability.residual_ps",     "2.0",                   "metastability.residual_ps"),
    ("residual_boolean",           "metastability.residual_ps",     True,                    "metastability.residual_ps"),
    ("check_window_text",          "metastability.check_window_s",  "1.5e-17",               "metastability.check_window_s"),
    ("check_window_boolean",       "metastability.check_window_s",  True,                    "metastability.check_window_s"),

    # Non-finite numbers
    ("data_slew_nan",              "metastability.data_slew",       math.nan,                "metastability.data_slew"),
    ("data_slew_infinite",         "metastability.data_slew",       math.inf,                "metastability.data_slew"),
    ("clock_slew_nan",             "metastability.clock_slew",      math.nan,                "metastability.clock_slew"),
    ("clock_slew_infinite",        "metastability.clock_slew",      math.inf,                "metastability.clock_slew"),
    ("load_nan",                   "metastability.load",            math.nan,                "metastability.load"),
    ("load_infinite",              "metastability.load",            math.inf,                "metastability.load"),
    ("window_nan",                 "metastability.window_ns",       math.nan,                "metastability.window_ns"),
    ("window_infinite",            "metastability.window_ns",       math.inf,                "metastability.window_ns"),
    ("resolution_nan",             "metastability.resolution_s",    math.nan,                "metastability.resolution_s"),
    ("resolution_infinite",        "metastability.resolution_s",    math.inf,                "metastability.resolution_s"),
    ("residual_nan",               "metastability.residual_ps",     math.nan,                "metastability.residual_ps"),
    ("residual_infinite",          "metastability.residual_ps",     math.inf,                "metastability.residual_ps"),
    ("check_window_nan",           "metastability.check_window_s",  math.nan,                "metastability.check_window_s"),
    ("check_window_infinite",      "metastability.check_window_s",  math.inf,                "metastability.check_window_s"),
    ("bracket_keeping_nan",        "metastability.bracket_ps",      [math.nan, 300.0],       "metastability.bracket_ps"),
    ("bracket_keeping_infinite",   "metastability.bracket_ps",      [-math.inf, 300.0],      "metastability.bracket_ps"),
    ("bracket_capturing_infinite", "metastability.bracket_ps",      [-300.0, math.inf],      "metastability.bracket_ps"),
    ("fit_nan",                    "metastability.fit_offsets_s",   starting(math.nan),      "metastability.fit_offsets_s"),
    ("fit_infinite",               "metastability.fit_offsets_s",   ending(math.inf),        "metastability.fit_offsets_s"),
    ("check_nan",                  "metastability.check_offsets_s", starting(math.nan),      "metastability.check_offsets_s"),
    ("check_infinite",             "metastability.check_offsets_s", ending(math.inf),        "metastability.check_offsets_s"),

    # Signs
    ("window_zero",                "metastability.window_ns",       0.0,                     "metastability.window_ns"),
    ("window_negative",            "metastability.window_ns",       -3.0,                    "metastability.window_ns"),
    ("resolution_zero",            "metastability.resolution_s",    0.0,                     "metastability.resolution_s"),
    ("resolution_negative",        "metastability.resolution_s",    -BALANCE_RESOLUTION,     "metastability.resolution_s"),
    ("residual_zero",              "metastability.residual_ps",     0.0,                     "metastability.residual_ps"),
    ("residual_negative",          "metastability.residual_ps",     -2.0,                    "metastability.residual_ps"),
    ("widenings_negative",         "metastability.widenings",       -1,                      "metastability.widenings"),
    ("check_window_zero",          "metastability.check_window_s",  0.0,                     "metastability.check_window_s"),
    ("check_window_negative",      "metastability.check_window_s",  -1.5e-17,                "metastability.check_window_s"),
    ("check_window_at_last_fit",   "metastability.check_window_s",  FIT[-1],                 "metastability.check_window_s"),

    # First bracket
    ("bracket_one",                "metastability.bracket_ps",      [300.0],                 "metastability.bracket_ps"),
    ("bracket_three",              "metastability.bracket_ps",      [-300.0, 0.0, 300.0],    "metastability.bracket_ps"),
    ("bracket_empty",              "metastability.bracket_ps",      [],                      "metastability.bracket_ps"),
    ("bracket_reversed",           "metastability.bracket_ps",      reversed_list,           "metastability.bracket_ps"),
    ("bracket_closed",             "metastability.bracket_ps",      [100.0, 100.0],          "metastability.bracket_ps"),
    ("bracket_text_entry",         "metastability.bracket_ps",      ["-300", 300.0],         "metastability.bracket_ps"),
    ("bracket_boolean_entry",      "metastability.bracket_ps",      [False, True],           "metastability.bracket_ps"),

    # Fit offsets
    ("fit_empty",                  "metastability.fit_offsets_s",   [],                      "metastability.fit_offsets_s"),
    ("fit_unsorted",               "metastability.fit_offsets_s",   swapped,                 "metastability.fit_offsets_s"),
    ("fit_repeated",               "metastability.fit_offsets_s",   repeated,                "metastability.fit_offsets_s"),
    ("fit_zero",                   "metastability.fit_offsets_s",   starting(0.0),           "metastability.fit_offsets_s"),
    ("fit_negative",               "metastability.fit_offsets_s",   starting(-FIT[0]),       "metastability.fit_offsets_s"),
    ("fit_text_entry",             "metastability.fit_offsets_s",   first_as_text,           "metastability.fit_offsets_s"),
    ("fit_boolean_entry",          "metastability.fit_offsets_s",   starting(True),          "metastability.fit_offsets_s"),
    ("fit_past_start",             "metastability.fit_offsets_s",   ending(BEYOND_START),    "metastability.fit_offsets_s"),
    ("fit_inside_margin",          "metastability.fit_offsets_s",   starting(INSIDE_MARGIN), "metastability.fit_offsets_s"),
    ("min_points_two",             "metastability.min_points",      2,                       "metastability.min_points"),
    ("min_points_past_fit",        "metastability.min_points",      len(FIT) + 1,            "metastability.min_points"),

    # Check offsets
    ("check_empty",                "metastability.check_offsets_s", [],                      "metastability.check_offsets_s"),
    ("check_unsorted",             "metastability.check_offsets_s", swapped,                 "metastability.check_offsets_s"),
    ("check_repeated",             "metastability.check_offsets_s", repeated,                "metastability.check_offsets_s"),
    ("check_zero",                 "metastability.check_offsets_s", starting(0.0),           "metastability.check_offsets_s"),
    ("check_negative",             "metastability.check_offsets_s", starting(-CHECK[0]),     "metastability.check_offsets_s"),
    ("check_text_entry",           "metastability.check_offsets_s", first_as_text,           "metastability.check_offsets_s"),
    ("check_boolean_entry",        "metastability.check_offsets_s", starting(True),          "metastability.check_offsets_s"),
    ("check_one",                  "metastability.check_offsets_s", CHECK[1:2],              "metastability.check_offsets_s"),
    ("check_on_fit",               "metastability.check_offsets_s", added(FIT[1]),           "metastability.check_offsets_s"),
    ("check_at_first_fit",         "metastability.check_offsets_s", added(FIT[0]),           "metastability.check_offsets_s"),
    ("check_at_last_fit",          "metastability.check_offsets_s", added(FIT[-1]),          "metastability.check_offsets_s"),
    ("check_below_fit",            "metastability.check_offsets_s", added(FIT[0] / 2),       "metastability.check_offsets_s"),
    ("check_beyond_fit",           "metastability.check_offsets_s", added(FIT[-1] * 2),      "metastability.check_offsets_s"),
]


@pytest.mark.parametrize("key, change, named", [case[1:] for case in BROKEN_METASTABILITY],
                         ids=[case[0] for case in BROKEN_METASTABILITY])
def test_broken_metastability_names_key(tmp_path, kit, key, change, named):
    with fails(ConfigError, named):
        load_study(changed(tmp_path, STUDY, key, change), kit)


PASSING_METASTABILITY = [
    # case                         key                              value                      Study field
    ("window_just_above_zero",     "metastability.window_ns",       PAST,                      "window_ns"),
    ("resolution_just_above_zero", "metastability.resolution_s",    BALANCE_RESOLUTION * PAST, "resolution_s"),
    ("residual_just_above_zero",   "metastability.residual_ps",     PAST,                      "residual_ps"),
    ("widenings_zero",             "metastability.widenings",       0,                         "widenings"),
    ("bracket_of_one_sign",        "metastability.bracket_ps",      [50.0, 250.0],             "bracket_ps"),
    ("fit_at_start",               "metastability.fit_offsets_s",   [*FIT[:-1], FIT_START_S],  "fit_offsets"),
    ("fit_at_margin",              "metastability.fit_offsets_s",   [MARGIN_S, *FIT[1:]],      "fit_offsets"),
    ("min_points_three",           "metastability.min_points",      3,                         "min_points"),
    ("min_points_every_fit",       "metastability.min_points",      len(FIT),                  "min_points"),
    ("check_two",                  "metastability.check_offsets_s", CHECK[:2],                 "check_offsets"),
    ("check_window_above_zero",    "metastability.check_window_s",  1e-30,                     "check_window_s"),
    ("check_window_below_fit",     "metastability.check_window_s",  FIT[-1] * (1 - 1e-9),      "check_window_s"),
]


@pytest.mark.parametrize("key, value, field", [case[1:] for case in PASSING_METASTABILITY],
                         ids=[case[0] for case in PASSING_METASTABILITY])
def test_metastability_value_at_its_limit_passes(tmp_path, kit, key, value, field):
    carried = getattr(load_study(changed(tmp_path, STUDY, key, value), kit).metastability, field)
    assert carried == (tuple(value) if isinstance(value, list) else value)


# ---- MTBF scenario ---------------------------------------------------------

MTBF = tomllib.loads(STUDY.read_text())["mtbf"]


def test_study_carries_the_mtbf_scenario(study):
    scenario = study.mtbf
    assert (scenario.clock_hz, scenario.data_hz, scenario.resolution_ns) == \
        (MTBF["clock_hz"], MTBF["data_hz"], MTBF["resolution_ns"])


WHOLE = [
    # key                         whole number
    ("metastability.data_slew",   1),
    ("metastability.clock_slew",  2),
    ("metastability.window_ns",   3),
    ("metastability.bracket_ps",  [-300, 300]),
    ("metastability.residual_ps", 2),
    ("mtbf.clock_hz",             200000000),
    ("mtbf.data_hz",              20000000),
    ("mtbf.resolution_ns",        2),
]


def test_whole_metastability_and_mtbf_numbers_are_floats(tmp_path, kit):
    path = STUDY
    for key, value in WHOLE:
        path = changed(tmp_path, path, key, value)
    study = load_study(path, kit)
    tail, scenario = study.metastability, study.mtbf
    carried = (tail.data_slew, tail.clock_slew, tail.window_ns, *tail.bracket_ps, tail.residual_ps,
               scenario.clock_hz, scenario.data_hz, scenario.resolution_ns)
    assert carried == (1.0, 2.0, 3.0, -300.0, 300.0, 2.0, 2e8, 2e7, 2.0)
    assert all(isinstance(value, float) for value in carried)
    assert all(isinstance(value, float) for value in (*tail.fit_offsets, *tail.check_offsets, tail.load))
    assert isinstance(tail.widenings, int) and isinstance(tail.min_points, int)


BROKEN_MTBF = [
    # case                  key                   change    named key
    ("missing_table",       "mtbf",               DROP,     "key mtbf"),
    ("missing_clock",       "mtbf.clock_hz",      DROP,     "mtbf.clock_hz"),
    ("missing_data",        "mtbf.data_hz",       DROP,     "mtbf.data_hz"),
    ("missing_resolution",  "mtbf.resolution_ns", DROP,     "mtbf.resolution_ns"),
    ("unknown_key",         "mtbf.period_ns",     5.0,      "mtbf.period_ns"),
    ("mtbf_not_table",      "mtbf",               "2.0e8",  "mtbf must"),

    # Wrong types
    ("clock_text",          "mtbf.clock_hz",      "2.0e8",  "mtbf.clock_hz"),
    ("clock_boolean",       "mtbf.clock_hz",      True,     "mtbf.clock_hz"),
    ("clock_list",          "mtbf.clock_hz",      [2.0e8],  "mtbf.clock_hz"),
    ("data_text",           "mtbf.data_hz",       "2.0e7",  "mtbf.data_hz"),
    ("data_boolean",        "mtbf.data_hz",       True,     "mtbf.data_hz"),
    ("resolution_text",     "mtbf.resolution_ns", "2.0",    "mtbf.resolution_ns"),
    ("resolution_boolean",  "mtbf.resolution_ns", True,     "mtbf.resolution_ns"),

    # Non-finite numbers
    ("clock_nan",           "mtbf.clock_hz",      math.nan, "mtbf.clock_hz"),
    ("clock_infinite",      "mtbf.clock_hz",      math.inf, "mtbf.clock_hz"),
    ("data_nan",            "mtbf.data_hz",       math.nan, "mtbf.data_hz"),
    ("data_infinite",       "mtbf.data_hz",       math.inf, "mtbf.data_hz"),
    ("resolution_nan",      "mtbf.resolution_ns", math.nan, "mtbf.resolution_ns"),
    ("resolution_infinite", "mtbf.resolution_ns", math.inf, "mtbf.resolution_ns"),

    # Signs
    ("clock_zero",          "mtbf.clock_hz",      0.0,      "mtbf.clock_hz"),
    ("clock_negative",      "mtbf.clock_hz",      -2.0e8,   "mtbf.clock_hz"),
    ("data_zero",           "mtbf.data_hz",       0.0,      "mtbf.data_hz"),
    ("data_negative",       "mtbf.data_hz",       -2.0e7,   "mtbf.data_hz"),
    ("resolution_zero",     "mtbf.resolution_ns", 0.0,      "mtbf.resolution_ns"),
    ("resolution_negative", "mtbf.resolution_ns", -2.0,     "mtbf.resolution_ns"),
]


@pytest.mark.parametrize("key, change, named", [case[1:] for case in BROKEN_MTBF],
                         ids=[case[0] for case in BROKEN_MTBF])
def test_broken_mtbf_names_key(tmp_path, kit, key, change, named):
    with fails(ConfigError, named):
        load_study(changed(tmp_path, STUDY, key, change), kit)


@pytest.mark.parametrize("key", ["clock_hz", "data_hz", "resolution_ns"])
def test_mtbf_value_just_above_zero_passes(tmp_path, kit, key):
    assert getattr(load_study(changed(tmp_path, STUDY, f"mtbf.{key}", PAST), kit).mtbf, key) == PAST


# ---- Iterated timing analysis ----------------------------------------------

ITA = tomllib.loads(STUDY.read_text())["ita"]


def test_study_carries_the_ita_settings(study):
    assert (study.ita.tolerance_v, study.ita.max_sweeps) == (ITA["tolerance_v"], ITA["max_sweeps"])
    assert isinstance(study.ita.tolerance_v, float)


BROKEN_ITA = [
    # case                  key                 change            named key
    ("missing_table",       "ita",              DROP,             "key ita"),
    ("missing_tolerance",   "ita.tolerance_v",  DROP,             "ita.tolerance_v"),
    ("missing_sweeps",      "ita.max_sweeps",   DROP,             "ita.max_sweeps"),
    ("unknown_key",         "ita.sweeps",       5,                "ita.sweeps"),
    ("ita_not_table",       "ita",              1e-6,             "ita must"),
    ("tolerance_text",      "ita.tolerance_v",  "1e-6",           "ita.tolerance_v"),
    ("tolerance_boolean",   "ita.tolerance_v",  True,             "ita.tolerance_v"),
    ("tolerance_nan",       "ita.tolerance_v",  math.nan,         "ita.tolerance_v"),
    ("tolerance_infinite",  "ita.tolerance_v",  math.inf,         "ita.tolerance_v"),
    ("tolerance_zero",      "ita.tolerance_v",  0.0,              "ita.tolerance_v"),
    ("tolerance_negative",  "ita.tolerance_v",  -1e-6,            "ita.tolerance_v"),
    ("sweeps_float",        "ita.max_sweeps",   50.0,             "ita.max_sweeps"),
    ("sweeps_boolean",      "ita.max_sweeps",   True,             "ita.max_sweeps"),
    ("sweeps_one",          "ita.max_sweeps",   ITA_LEAST_SWEEPS - 1, "ita.max_sweeps"),
]


@pytest.mark.parametrize("key, change, named", [case[1:] for case in BROKEN_ITA],
                         ids=[case[0] for case in BROKEN_ITA])
def test_broken_ita_names_key(tmp_path, kit, key, change, named):
    with fails(ConfigError, named):
        load_study(changed(tmp_path, STUDY, key, change), kit)


@pytest.mark.parametrize("key, value", [("ita.tolerance_v", PAST), ("ita.max_sweeps", ITA_LEAST_SWEEPS)],
                         ids=["tolerance_just_above_zero", "least_sweeps"])
def test_ita_value_at_its_limit_passes(tmp_path, kit, key, value):
    assert getattr(load_study(changed(tmp_path, STUDY, key, value), kit).ita, key.partition(".")[2]) == value


# ---- MOTIS and ITA on the cells --------------------------------------------

MOTIS = tomllib.loads(STUDY.read_text())["motis"]
H     = MOTIS["h_ps"]
EPS   = MOTIS["eps_v"]
SLEWS = tomllib.loads(STUDY.read_text())["delay"]["slews"]
LOADS = tomllib.loads(STUDY.read_text())["delay"]["loads"]


def with_changes(tmp_path, changes):
    """A copy of the study with several keys changed in turn."""
    path = STUDY
    for key, change in changes:
        path = changed(tmp_path, path, key, change)
    return path


def test_study_carries_the_motis_settings(study):
    motis = study.motis
    assert (motis.h_ps, motis.eps_v) == (tuple(H), tuple(EPS))
    assert (motis.default_h_ps, motis.default_eps_v, motis.finest_h_ps) == \
        (MOTIS["default_h_ps"], MOTIS["default_eps_v"], MOTIS["finest_h_ps"])
    assert motis.ci_points == tuple(tuple(pair) for pair in MOTIS["ci_points"])
    assert motis.ci_constraint_pair == tuple(MOTIS["ci_constraint_pair"])
    assert (motis.relax_step_ns, motis.relax_tolerance_v, motis.relax_sweeps) == \
        (MOTIS["relax_step_ns"], MOTIS["relax_tolerance_v"], MOTIS["relax_sweeps"])
    assert (motis.relax_longest_ns, motis.relax_reach_v) == (MOTIS["relax_longest_ns"], MOTIS["relax_reach_v"])
    assert isinstance(motis.relax_sweeps, int)


def test_whole_motis_numbers_are_floats(tmp_path, kit):
    changes = [("motis.h_ps", [1, 2, 4]), ("motis.default_h_ps", 2), ("motis.eps_v", [0, 1]),
               ("motis.default_eps_v", 0), ("motis.finest_h_ps", 0.5), ("motis.relax_step_ns", 1),
               ("motis.relax_tolerance_v", 1), ("motis.relax_longest_ns", 100000), ("motis.relax_reach_v", 2)]
    motis = load_study(with_changes(tmp_path, changes), kit).motis
    carried = (*motis.h_ps, motis.default_h_ps, *motis.eps_v, motis.default_eps_v, motis.relax_step_ns,
               motis.relax_tolerance_v, motis.relax_longest_ns, motis.relax_reach_v)
    assert carried == (1.0, 2.0, 4.0, 2.0, 0.0, 1.0, 0.0, 1.0, 1.0, 100000.0, 2.0)
    assert all(isinstance(value, float) for value in carried)
    assert all(isinstance(value, float) for pair in motis.ci_points for value in pair)


DEFAULT_H   = MOTIS["default_h_ps"]
DEFAULT_EPS = MOTIS["default_eps_v"]
FINEST      = MOTIS["finest_h_ps"]
RELAX_STEP  = MOTIS["relax_step_ns"]
LONGEST     = MOTIS["relax_longest_ns"]
REACH       = MOTIS["relax_reach_v"]
SETTLED     = MOTIS["relax_tolerance_v"]
SLEW, LOAD  = SLEWS[1], LOADS[1]    # a point of the delay index


def pair_plus(pair):
    return lambda pairs: [*pairs, pair]


def first_again(pairs):
    return [*pairs, pairs[0]]


# The temporary folder is named after the test, so a bare "motis" would
# match its path whatever the message said
BROKEN_MOTIS = [
    # case                       key                        change                                named key
    ("missing_table",            "motis",                   DROP,                                 "key motis"),
    ("missing_h",                "motis.h_ps",              DROP,                                 "motis.h_ps"),
    ("missing_eps",              "motis.eps_v",             DROP,                                 "motis.eps_v"),
    ("missing_default_h",        "motis.default_h_ps",      DROP,                                 "motis.default_h_ps"),
    ("missing_default_eps",      "motis.default_eps_v",     DROP,                                 "motis.default_eps_v"),
    ("missing_finest",           "motis.finest_h_ps",       DROP,                                 "motis.finest_h_ps"),
    ("missing_ci_points",        "motis.ci_points",         DROP,                                 "motis.ci_points"),
    ("missing_relax_step",       "motis.relax_step_ns",     DROP,                                 "motis.relax_step_ns"),
    ("missing_relax_tolerance",  "motis.relax_tolerance_v", DROP,                                 "motis.relax_tolerance_v"),
    ("missing_relax_sweeps",     "motis.relax_sweeps",      DROP,                                 "motis.relax_sweeps"),
    ("missing_relax_longest",    "motis.relax_longest_ns",  DROP,                                 "motis.relax_longest_ns"),
    ("missing_relax_reach",      "motis.relax_reach_v",     DROP,                                 "motis.relax_reach_v"),
    ("unknown_key",              "motis.step_ps",           1.0,                                  "motis.step_ps"),
    ("motis_not_table",          "motis",                   "fast",                               "motis must"),

    # Wrong types
    ("h_number",                 "motis.h_ps",              first,                                "motis.h_ps"),
    ("h_text",                   "motis.h_ps",              "1.0",                                "motis.h_ps"),
    ("h_text_entry",             "motis.h_ps",              first_as_text,                        "motis.h_ps"),
    ("h_boolean_entry",          "motis.h_ps",              starting(True),                       "motis.h_ps"),
    ("eps_number",               "motis.eps_v",             first,                                "motis.eps_v"),
    ("eps_text_entry",           "motis.eps_v",             first_as_text,                        "motis.eps_v"),
    ("eps_boolean_entry",        "motis.eps_v",             starting(False),                      "motis.eps_v"),
    ("default_h_text",           "motis.default_h_ps",      "1.0",                                "motis.default_h_ps"),
    ("default_h_boolean",        "motis.default_h_ps",      True,                                 "motis.default_h_ps"),
    ("default_h_list",           "motis.default_h_ps",      [1.0],                                "motis.default_h_ps"),
    ("default_eps_text",         "motis.default_eps_v",     "1e-4",                               "motis.default_eps_v"),
    ("default_eps_boolean",      "motis.default_eps_v",     False,                                "motis.default_eps_v"),
    ("finest_text",              "motis.finest_h_ps",       "0.125",                              "motis.finest_h_ps"),
    ("finest_boolean",           "motis.finest_h_ps",       True,                                 "motis.finest_h_ps"),
    ("finest_list",              "motis.finest_h_ps",       [0.125],                              "motis.finest_h_ps"),
    ("ci_points_text",           "motis.ci_points",         "0.07 0.004",                         "motis.ci_points"),
    ("ci_points_number",         "motis.ci_points",         0.07,                                 "motis.ci_points"),
    ("relax_step_text",          "motis.relax_step_ns",     "1.0",                                "motis.relax_step_ns"),
    ("relax_step_boolean",       "motis.relax_step_ns",     True,                                 "motis.relax_step_ns"),
    ("relax_tolerance_text",     "motis.relax_tolerance_v", "1e-6",                               "motis.relax_tolerance_v"),
    ("relax_tolerance_boolean",  "motis.relax_tolerance_v", True,                                 "motis.relax_tolerance_v"),
    ("relax_sweeps_float",       "motis.relax_sweeps",      2000.0,                               "motis.relax_sweeps"),
    ("relax_sweeps_fraction",    "motis.relax_sweeps",      2000.5,                               "motis.relax_sweeps"),
    ("relax_sweeps_text",        "motis.relax_sweeps",      "2000",                               "motis.relax_sweeps"),
    ("relax_sweeps_boolean",     "motis.relax_sweeps",      True,                                 "motis.relax_sweeps"),
    ("relax_longest_text",       "motis.relax_longest_ns",  "1e5",                                "motis.relax_longest_ns"),
    ("relax_longest_boolean",    "motis.relax_longest_ns",  True,                                 "motis.relax_longest_ns"),
    ("relax_longest_list",       "motis.relax_longest_ns",  [LONGEST],                            "motis.relax_longest_ns"),
    ("relax_reach_text",         "motis.relax_reach_v",     "0.05",                               "motis.relax_reach_v"),
    ("relax_reach_boolean",      "motis.relax_reach_v",     True,                                 "motis.relax_reach_v"),
    ("relax_reach_list",         "motis.relax_reach_v",     [REACH],                              "motis.relax_reach_v"),

    # Non-finite numbers
    ("h_nan",                    "motis.h_ps",              starting(math.nan),                   "motis.h_ps"),
    ("h_infinite",               "motis.h_ps",              ending(math.inf),                     "motis.h_ps"),
    ("eps_nan",                  "motis.eps_v",             starting(math.nan),                   "motis.eps_v"),
    ("eps_infinite",             "motis.eps_v",             ending(math.inf),                     "motis.eps_v"),
    ("default_h_nan",            "motis.default_h_ps",      math.nan,                             "motis.default_h_ps"),
    ("default_h_infinite",       "motis.default_h_ps",      math.inf,                             "motis.default_h_ps"),
    ("default_eps_nan",          "motis.default_eps_v",     math.nan,                             "motis.default_eps_v"),
    ("default_eps_infinite",     "motis.default_eps_v",     math.inf,                             "motis.default_eps_v"),
    ("finest_nan",               "motis.finest_h_ps",       math.nan,                             "motis.finest_h_ps"),
    ("finest_infinite",          "motis.finest_h_ps",       math.inf,                             "motis.finest_h_ps"),
    ("relax_step_nan",           "motis.relax_step_ns",     math.nan,                             "motis.relax_step_ns"),
    ("relax_step_infinite",      "motis.relax_step_ns",     math.inf,                             "motis.relax_step_ns"),
    ("relax_tolerance_nan",      "motis.relax_tolerance_v", math.nan,                             "motis.relax_tolerance_v"),
    ("relax_tolerance_infinite", "motis.relax_tolerance_v", math.inf,                             "motis.relax_tolerance_v"),
    ("relax_longest_nan",        "motis.relax_longest_ns",  math.nan,                             "motis.relax_longest_ns"),
    ("relax_longest_infinite",   "motis.relax_longest_ns",  math.inf,                             "motis.relax_longest_ns"),
    ("relax_reach_nan",          "motis.relax_reach_v",     math.nan,                             "motis.relax_reach_v"),
    ("relax_reach_infinite",     "motis.relax_reach_v",     math.inf,                             "motis.relax_reach_v"),
    ("ci_points_nan",            "motis.ci_points",         pair_plus([math.nan, LOAD]),          "motis.ci_points"),

    # Step and threshold lists
    ("h_empty",                  "motis.h_ps",              [],                                   "motis.h_ps"),
    ("h_unsorted",               "motis.h_ps",              swapped,                              "motis.h_ps"),
    ("h_repeated",               "motis.h_ps",              repeated,                             "motis.h_ps"),
    ("h_zero",                   "motis.h_ps",              starting(0.0),                        "h_ps must hold positive"),
    ("h_negative",               "motis.h_ps",              starting(-H[0]),                      "h_ps must hold positive"),
    ("eps_empty",                "motis.eps_v",             [],                                   "motis.eps_v"),
    ("eps_unsorted",             "motis.eps_v",             swapped,                              "motis.eps_v"),
    ("eps_repeated",             "motis.eps_v",             repeated,                             "motis.eps_v"),
    ("eps_just_negative",        "motis.eps_v",             starting(-PAST),                      "motis.eps_v"),

    # Defaults and the finest step
    ("default_h_off_list",       "motis.default_h_ps",      DEFAULT_H * (1 + PAST),               "motis.default_h_ps"),
    ("default_h_between",        "motis.default_h_ps",      (H[1] + H[2]) / 2,                    "motis.default_h_ps"),
    ("default_h_below_list",     "motis.default_h_ps",      H[0] / 2,                             "motis.default_h_ps"),
    ("default_eps_off_list",     "motis.default_eps_v",     DEFAULT_EPS * (1 + PAST),             "motis.default_eps_v"),
    ("default_eps_negative",     "motis.default_eps_v",     -DEFAULT_EPS,                         "motis.default_eps_v"),
    ("eps_without_default",      "motis.eps_v",             [0.0, 1e-5],                          "motis.default_eps_v"),
    ("h_without_default",        "motis.h_ps",              [0.25, 0.5],                          "motis.default_h_ps"),
    ("finest_zero",              "motis.finest_h_ps",       0.0,                                  "motis.finest_h_ps"),
    ("finest_negative",          "motis.finest_h_ps",       -FINEST,                              "motis.finest_h_ps"),
    ("finest_at_finest_h",       "motis.finest_h_ps",       H[0],                                 "motis.finest_h_ps"),
    ("finest_just_coarser",      "motis.finest_h_ps",       H[0] * (1 + PAST),                    "motis.finest_h_ps"),
    ("finest_at_default",        "motis.finest_h_ps",       DEFAULT_H,                            "motis.finest_h_ps"),

    # Relaxation to the state at t = 0
    ("relax_step_zero",          "motis.relax_step_ns",     0.0,                                  "motis.relax_step_ns"),
    ("relax_step_negative",      "motis.relax_step_ns",     -1.0,                                 "motis.relax_step_ns"),
    ("relax_tolerance_zero",     "motis.relax_tolerance_v", 0.0,                                  "motis.relax_tolerance_v"),
    ("relax_tolerance_negative", "motis.relax_tolerance_v", -1e-6,                                "motis.relax_tolerance_v"),
    ("relax_sweeps_zero",        "motis.relax_sweeps",      0,                                    "motis.relax_sweeps"),
    ("relax_sweeps_negative",    "motis.relax_sweeps",      -1,                                   "motis.relax_sweeps"),
    ("relax_longest_zero",       "motis.relax_longest_ns",  0.0,                                  "motis.relax_longest_ns"),
    ("relax_longest_negative",   "motis.relax_longest_ns",  -LONGEST,                             "motis.relax_longest_ns"),
    ("relax_reach_zero",         "motis.relax_reach_v",     0.0,                                  "motis.relax_reach_v"),
    ("relax_reach_negative",     "motis.relax_reach_v",     -REACH,                               "motis.relax_reach_v"),
    ("relax_longest_just_short", "motis.relax_longest_ns",  RELAX_STEP * (1 - PAST),
     "motis.relax_longest_ns is shorter than motis.relax_step_ns"),
    ("relax_step_just_long",     "motis.relax_step_ns",     LONGEST * (1 + PAST),
     "motis.relax_longest_ns is shorter than motis.relax_step_ns"),
    ("relax_reach_at_tolerance", "motis.relax_reach_v",     SETTLED,
     "motis.relax_reach_v is not above motis.relax_tolerance_v"),
    ("relax_reach_just_below",   "motis.relax_reach_v",     SETTLED * (1 - PAST),
     "motis.relax_reach_v is not above motis.relax_tolerance_v"),
    ("relax_tolerance_at_reach", "motis.relax_tolerance_v", REACH,
     "motis.relax_reach_v is not above motis.relax_tolerance_v"),

    # CI points
    ("ci_empty",                 "motis.ci_points",         [],                                   "motis.ci_points"),
    ("ci_twice",                 "motis.ci_points",         first_again,                          "motis.ci_points"),
    ("ci_slew_off_index",        "motis.ci_points",         pair_plus([SLEW * (1 + PAST), LOAD]), "motis.ci_points"),
    ("ci_load_off_index",        "motis.ci_points",         pair_plus([SLEW, LOAD * (1 + PAST)]), "motis.ci_points"),
    ("ci_slew_beyond_index",     "motis.ci_points",         pair_plus([SLEWS[-1] * 2, LOAD]),     "motis.ci_points"),
    ("ci_load_below_index",      "motis.ci_points",         pair_plus([SLEW, LOADS[0] / 2]),      "motis.ci_points"),
    ("ci_load_first",            "motis.ci_points",         pair_plus([LOAD, SLEW]),              "motis.ci_points"),
    ("ci_one_value",             "motis.ci_points",         pair_plus([SLEW]),                    "motis.ci_points"),
    ("ci_three_values",          "motis.ci_points",         pair_plus([SLEW, LOAD, LOADS[2]]),    "motis.ci_points"),
    ("ci_bare_value",            "motis.ci_points",         pair_plus(SLEW),                      "motis.ci_points"),
    ("ci_text_value",            "motis.ci_points",         pair_plus([str(SLEW), LOAD]),         "motis.ci_points"),
    ("ci_boolean_value",         "motis.ci_points",         pair_plus([SLEW, True]),              "motis.ci_points"),

    # CI pair of the setup searches
    ("ci_pair_missing",          "motis.ci_constraint_pair", DROP,                   "motis.ci_constraint_pair"),
    ("ci_pair_data_off_index",   "motis.ci_constraint_pair", [DATA[1] * (1 + PAST), CLOCK[1]],
     "motis.ci_constraint_pair"),
    ("ci_pair_clock_off_index",  "motis.ci_constraint_pair", [DATA[1], CLOCK[1] * (1 + PAST)],
     "motis.ci_constraint_pair"),
    ("ci_pair_swapped",          "motis.ci_constraint_pair", [CLOCK[1], DATA[1]],    "motis.ci_constraint_pair"),
    ("ci_pair_one_value",        "motis.ci_constraint_pair", [DATA[1]],              "motis.ci_constraint_pair"),
    ("ci_pair_text",             "motis.ci_constraint_pair", [str(DATA[1]), CLOCK[1]], "motis.ci_constraint_pair"),
    ("ci_pair_nested",           "motis.ci_constraint_pair", [[DATA[1], CLOCK[1]]],  "motis.ci_constraint_pair"),
]


@pytest.mark.parametrize("key, change, named", [case[1:] for case in BROKEN_MOTIS],
                         ids=[case[0] for case in BROKEN_MOTIS])
def test_broken_motis_names_key(tmp_path, kit, key, change, named):
    with fails(ConfigError, named):
        load_study(changed(tmp_path, STUDY, key, change), kit)


CORNERS  = [[SLEWS[0], LOADS[-1]], [SLEWS[-1], LOADS[0]]]
ONE_SLEW = [[SLEWS[2], LOADS[0]], [SLEWS[2], LOADS[1]]]

PASSING_MOTIS = [
    # case                        key                        value                 Motis field
    ("one_step",                  "motis.h_ps",              [DEFAULT_H],          "h_ps"),
    ("eps_without_zero",          "motis.eps_v",             [DEFAULT_EPS],        "eps_v"),
    ("eps_from_zero",             "motis.eps_v",             [0.0, DEFAULT_EPS],   "eps_v"),
    ("default_h_finest",          "motis.default_h_ps",      H[0],                 "default_h_ps"),
    ("default_h_coarsest",        "motis.default_h_ps",      H[-1],                "default_h_ps"),
    ("default_eps_least",         "motis.default_eps_v",     EPS[0],               "default_eps_v"),
    ("default_eps_greatest",      "motis.default_eps_v",     EPS[-1],              "default_eps_v"),
    ("finest_just_finer",         "motis.finest_h_ps",       H[0] * (1 - PAST),    "finest_h_ps"),
    ("finest_just_above_zero",    "motis.finest_h_ps",       PAST,                 "finest_h_ps"),
    ("relax_step_above_zero",     "motis.relax_step_ns",     PAST,                 "relax_step_ns"),
    ("relax_tolerance_above_zero", "motis.relax_tolerance_v", PAST,                "relax_tolerance_v"),
    ("relax_one_sweep",           "motis.relax_sweeps",      1,                    "relax_sweeps"),
    ("relax_longest_at_step",     "motis.relax_longest_ns",  RELAX_STEP,           "relax_longest_ns"),
    ("relax_step_at_longest",     "motis.relax_step_ns",     LONGEST,              "relax_step_ns"),
    ("relax_reach_just_above",    "motis.relax_reach_v",     SETTLED * (1 + PAST), "relax_reach_v"),
    ("relax_tolerance_just_below", "motis.relax_tolerance_v", REACH * (1 - PAST),  "relax_tolerance_v"),
    ("ci_one_point",              "motis.ci_points",         CORNERS[:1],          "ci_points"),
    ("ci_index_corners",          "motis.ci_points",         CORNERS,              "ci_points"),
    ("ci_one_slew_two_loads",     "motis.ci_points",         ONE_SLEW,             "ci_points"),
]


def as_carried(value):
    return tuple(as_carried(item) for item in value) if isinstance(value, list) else value


@pytest.mark.parametrize("key, value, field", [case[1:] for case in PASSING_MOTIS],
                         ids=[case[0] for case in PASSING_MOTIS])
def test_motis_value_at_its_limit_passes(tmp_path, kit, key, value, field):
    assert getattr(load_study(changed(tmp_path, STUDY, key, value), kit).motis, field) == as_carried(value)


def test_first_step_just_above_zero_passes(tmp_path, kit):
    path = with_changes(tmp_path, [("motis.finest_h_ps", PAST / 2), ("motis.h_ps", starting(PAST))])
    motis = load_study(path, kit).motis
    assert (motis.h_ps, motis.finest_h_ps) == ((PAST, *H[1:]), PAST / 2)


# ---- Device tables and node charges ----------------------------------------

TABLES = tomllib.loads(STUDY.read_text())["tables"]
STEP   = TABLES["step_v"]
MARGIN = TABLES["margin_v"]


def test_study_carries_the_table_settings(study):
    tables = study.tables
    assert (tables.step_v, tables.margin_v, tables.charge_ramp_ns, tables.charge_settle_ns) == \
        (STEP, MARGIN, TABLES["charge_ramp_ns"], TABLES["charge_settle_ns"])


def test_whole_table_numbers_are_floats(tmp_path, kit):
    changes = [("tables.margin_v", 1), ("tables.charge_ramp_ns", 1), ("tables.charge_settle_ns", 2)]
    tables = load_study(with_changes(tmp_path, changes), kit).tables
    carried = (tables.margin_v, tables.charge_ramp_ns, tables.charge_settle_ns)
    assert carried == (1.0, 1.0, 2.0)
    assert all(isinstance(value, float) for value in carried)


def test_study_grid_puts_both_rails_on_grid_points(study, header):
    assert round(MARGIN / STEP) * STEP == pytest.approx(MARGIN, rel=1e-12, abs=0)
    assert round(header.nom_voltage / STEP) * STEP == pytest.approx(header.nom_voltage, rel=1e-12, abs=0)


BROKEN_TABLES = [
    # case                      key                        change              named key
    ("missing_table",           "tables",                  DROP,               "key tables"),
    ("missing_step",            "tables.step_v",           DROP,               "tables.step_v"),
    ("missing_margin",          "tables.margin_v",         DROP,               "tables.margin_v"),
    ("missing_ramp",            "tables.charge_ramp_ns",   DROP,               "tables.charge_ramp_ns"),
    ("missing_settle",          "tables.charge_settle_ns", DROP,               "tables.charge_settle_ns"),
    ("unknown_key",             "tables.points",           57,                 "tables.points"),
    ("tables_not_table",        "tables",                  0.025,              "tables must"),

    # Wrong types
    ("step_text",               "tables.step_v",           "0.025",            "tables.step_v"),
    ("step_boolean",            "tables.step_v",           True,               "tables.step_v"),
    ("step_list",               "tables.step_v",           [0.025],            "tables.step_v"),
    ("margin_text",             "tables.margin_v",         "0.1",              "tables.margin_v"),
    ("margin_boolean",          "tables.margin_v",         True,               "tables.margin_v"),
    ("ramp_text",               "tables.charge_ramp_ns",   "0.1",              "tables.charge_ramp_ns"),
    ("ramp_boolean",            "tables.charge_ramp_ns",   True,               "tables.charge_ramp_ns"),
    ("settle_text",             "tables.charge_settle_ns", "0.2",              "tables.charge_settle_ns"),
    ("settle_list",             "tables.charge_settle_ns", [0.2],              "tables.charge_settle_ns"),

    # Non-finite numbers
    ("step_nan",                "tables.step_v",           math.nan,           "tables.step_v"),
    ("step_infinite",           "tables.step_v",           math.inf,           "tables.step_v"),
    ("margin_nan",              "tables.margin_v",         math.nan,           "tables.margin_v"),
    ("margin_infinite",         "tables.margin_v",         math.inf,           "tables.margin_v"),
    ("ramp_nan",                "tables.charge_ramp_ns",   math.nan,           "tables.charge_ramp_ns"),
    ("ramp_infinite",           "tables.charge_ramp_ns",   math.inf,           "tables.charge_ramp_ns"),
    ("settle_nan",              "tables.charge_settle_ns", math.nan,           "tables.charge_settle_ns"),
    ("settle_infinite",         "tables.charge_settle_ns", math.inf,           "tables.charge_settle_ns"),

    # Signs
    ("step_zero",               "tables.step_v",           0.0,                "tables.step_v"),
    ("step_negative",           "tables.step_v",           -STEP,              "tables.step_v"),
    ("margin_zero",             "tables.margin_v",         0.0,                "tables.margin_v"),
    ("margin_negative",         "tables.margin_v",         -MARGIN,            "tables.margin_v"),
    ("ramp_zero",               "tables.charge_ramp_ns",   0.0,                "tables.charge_ramp_ns"),
    ("ramp_negative",           "tables.charge_ramp_ns",   -0.1,               "tables.charge_ramp_ns"),
    ("settle_zero",             "tables.charge_settle_ns", 0.0,                "tables.charge_settle_ns"),
    ("settle_negative",         "tables.charge_settle_ns", -0.2,               "tables.charge_settle_ns"),

    # Grid
    ("step_just_past_divisor",  "tables.step_v",           STEP * (1 + PAST),  "does not divide the span"),
    ("step_not_divisor",        "tables.step_v",           0.03,               "does not divide the span"),
    ("step_beyond_span",        "tables.step_v",           2.0,                "does not divide the span"),
    ("margin_just_past",        "tables.margin_v",         MARGIN * (1 + PAST), "does not divide the span"),
    ("margin_half_step",        "tables.margin_v",         STEP / 2,           "does not divide tables.margin_v"),
    ("margin_off_grid",         "tables.margin_v",         MARGIN + STEP / 2,  "does not divide tables.margin_v"),
]


@pytest.mark.parametrize("key, change, named", [case[1:] for case in BROKEN_TABLES],
                         ids=[case[0] for case in BROKEN_TABLES])
def test_broken_tables_names_key(tmp_path, kit, key, change, named):
    with fails(ConfigError, named):
        load_study(changed(tmp_path, STUDY, key, change), kit)


# 0.02 V and 0.05 V divide the 1.2 V supply and the 0.1 V margin. A step
# within floating-point error of the study's still divides the span.
PASSING_TABLES = [
    # case                      key                        value                Tables field
    ("step_of_20_mv",           "tables.step_v",           0.02,                "step_v"),
    ("step_of_50_mv",           "tables.step_v",           0.05,                "step_v"),
    ("step_within_rounding",    "tables.step_v",           STEP * (1 + 1e-12),  "step_v"),
    ("margin_of_one_step",      "tables.margin_v",         STEP,                "margin_v"),
    ("margin_of_many_steps",    "tables.margin_v",         STEP * 12,           "margin_v"),
    ("ramp_just_above_zero",    "tables.charge_ramp_ns",   PAST,                "charge_ramp_ns"),
    ("settle_just_above_zero",  "tables.charge_settle_ns", PAST,                "charge_settle_ns"),
]


@pytest.mark.parametrize("key, value, field", [case[1:] for case in PASSING_TABLES],
                         ids=[case[0] for case in PASSING_TABLES])
def test_tables_value_at_its_limit_passes(tmp_path, kit, key, value, field):
    assert getattr(load_study(changed(tmp_path, STUDY, key, value), kit).tables, field) == value


# A step of 0.25 V divides a margin of 0.25 V but not the 1.2 V supply
def test_step_that_divides_the_margin_but_not_the_supply_fails(tmp_path, kit, header):
    assert (header.nom_voltage / 0.25) % 1 == pytest.approx(0.8, rel=1e-12, abs=0)
    path = with_changes(tmp_path, [("tables.margin_v", 0.25), ("tables.step_v", 0.25)])
    with fails(ConfigError, "tables.step_v 0.25 does not divide the span"):
        load_study(path, kit)


# A margin of 0.0125 V makes the span 1.225 V, 49 steps of 0.025 V, with
# each rail half a step off the grid
def test_step_that_divides_the_span_but_not_the_margin_names_both(tmp_path, kit, header):
    margin = STEP / 2
    assert (header.nom_voltage + 2 * margin) / STEP == pytest.approx(49, rel=1e-12, abs=0)
    with pytest.raises(ConfigError) as raised:
        load_study(changed(tmp_path, STUDY, "tables.margin_v", margin), kit)
    assert "tables.step_v" in str(raised.value) and "tables.margin_v" in str(raised.value)
    assert "rails would fall between grid points" in str(raised.value)


# ---- Cells and files -------------------------------------------------------

def test_cell_missing_from_kit_fails_naming_cell(tmp_path, kit):
    path = changed(tmp_path, STUDY, "cells", lambda names: [*names, "sg13g2_nocell_1"])
    with fails(KitError, "sg13g2_nocell_1"):
        load_study(path, kit)


def test_kit_liberty_missing_fails_naming_it(tmp_path, kit):
    path = changed(tmp_path, STUDY, "corner.liberty", "sg13g2_stdcell_nokit")
    with fails(KitError, "sg13g2_stdcell_nokit.lib"):
        load_study(path, kit)


def test_seed_widths_are_read_in_order(study):
    assert study.seed_widths == tuple(tomllib.loads(SEEDS.read_text())["seed"]["half_widths_ps"])
    assert len(study.seed_widths) >= 1 and all(width > 0 for width in study.seed_widths)


@pytest.mark.parametrize("text, message", [
    (None,                                   "no such file"),
    ("[seed\n",                              "seed_widths.toml"),
    ("[seed]\n",                             "needs [seed] half_widths_ps"),
    ("[seed]\nhalf_widths_ps = []\n",        "needs [seed] half_widths_ps"),
    ("[seed]\nhalf_widths_ps = 1.3\n",       "needs [seed] half_widths_ps"),
    ("[seed]\nhalf_widths_ps = [1.3, 0.0]\n", "holds 0.0, not a positive number"),
    ("[seed]\nhalf_widths_ps = [-1.3]\n",    "holds -1.3, not a positive number"),
    ("[seed]\nhalf_widths_ps = [nan]\n",     "holds nan, not a positive number"),
    ("[seed]\nhalf_widths_ps = [true]\n",    "holds True, not a positive number"),
    ("[seed]\nhalf_widths_ps = [\"1.3\"]\n", "holds '1.3', not a positive number"),
])
def test_missing_or_garbled_seed_widths_fail(tmp_path, kit, text, message):
    (tmp_path / SEEDS.name).write_text(text or "")
    if text is None:
        (tmp_path / SEEDS.name).unlink()
    path = tmp_path / STUDY.name
    path.write_text(STUDY.read_text())
    with fails(ConfigError, message):
        load_study(path, kit)


def test_seed_widths_of_a_small_number_load(tmp_path, kit):
    (tmp_path / SEEDS.name).write_text("[seed]\nhalf_widths_ps = [0.001, 3]\n")
    path = tmp_path / STUDY.name
    path.write_text(STUDY.read_text())
    assert load_study(path, kit).seed_widths == (0.001, 3.0)


@pytest.mark.parametrize("value", (0, -1, True, DROP))
def test_decks_per_worker_must_be_a_whole_number_of_at_least_one(tmp_path, kit, value):
    with fails(ConfigError, "decks_per_worker"):
        load_study(changed(tmp_path, STUDY, "decks_per_worker", value), kit)


@pytest.mark.parametrize("value", (1, "true", DROP))
def test_decided_windows_must_be_true_or_false(tmp_path, kit, value):
    with fails(ConfigError, "decided_windows"):
        load_study(changed(tmp_path, STUDY, "constraint.decided_windows", value), kit)


def test_one_deck_per_worker_loads(tmp_path, kit):
    assert load_study(changed(tmp_path, STUDY, "decks_per_worker", 1), kit).decks_per_worker == 1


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


# ---- Loop pair -------------------------------------------------------------

def test_cells_carry_their_loop_pair(cells):
    assert cells["sg13g2_sdfbbp_1"].loop == ("DbLatchM", "DbbTG")
    assert cells["sg13g2_dllrq_1"].loop == ("qint", "qint_b")


# On sg13g2_dfrbp_1, D reaches Db through the input NAND, and Db gates no device
BROKEN_LOOPS = [
    # case                   cell               change                      named
    ("net_absent",           "sg13g2_dfrbp_1",  ["net4", "net99"],          "loop net net99 is not a net"),
    ("data_first",           "sg13g2_dfrbp_1",  ["D", "Db"],                "loop net Db does not reach D"),
    ("data_second",          "sg13g2_dfrbp_1",  ["Db", "D"],                "loop net Db does not reach D"),
    ("neither_way",          "sg13g2_dlhq_1",   ["D", "Q"],                 "loop net D does not reach Q"),
    ("rail",                 "sg13g2_dlhq_1",   ["qint", "VDD"],            "loop net qint does not reach VDD"),
    ("same_net",             "sg13g2_dlhq_1",   ["qint", "qint"],           "loop names qint twice"),
    ("one_net",              "sg13g2_dllrq_1",  ["qint"],                   "loop must be a list of two"),
    ("three_nets",           "sg13g2_dllrq_1",  ["qint", "qint_b", "Db"],   "loop must be a list of two"),
    ("number_entry",         "sg13g2_dllrq_1",  ["qint", 4],                "loop must be a list of two"),
    ("text",                 "sg13g2_sdfbbp_1", "DbLatchM",                 "loop must be a list"),
    ("missing",              "sg13g2_sdfbbp_1", DROP,                       "missing key loop"),
]


@pytest.mark.parametrize("cell, change, named", [case[1:] for case in BROKEN_LOOPS],
                         ids=[case[0] for case in BROKEN_LOOPS])
def test_broken_loop_names_the_cell(tmp_path, netlists, cell, change, named):
    with pytest.raises(ConfigError) as raised:
        load_cells(changed(tmp_path, CELLS, f"{cell}.loop", change), netlists)
    message = str(raised.value)
    assert message.startswith(f"{tmp_path / CELLS.name} [{cell}]: ")
    assert named in message
