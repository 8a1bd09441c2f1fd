# ----------------------------------------------------------------------------
# config.py  Study configuration and cell descriptions
# ----------------------------------------------------------------------------

import dataclasses
import math
import tomllib
from pathlib import Path

from .netlist import NetlistError, check_loop


class ConfigError(ValueError):
    """A configuration that can't be used, named by its key."""


# ---- Schema ----------------------------------------------------------------

# Each key maps to its type. A dict is a table whose keys are fixed.
STUDY = {
    "cells":    list,
    "descriptions": str,
    "workers":  int,
    "decks_per_worker": int,
    "cellsets": {"sample": list, "all": list},
    "corner":   {"name": str, "section": str, "liberty": str},
    "delay":    {"slews": list, "loads": list, "lead_slew": float,
                 "gap_ns": float, "settle_ns": float, "settle_ns_per_pf": float},
    "capacitance": {"slew": float, "settle_ns": float},
    "constraint": {"data_slews": list, "clock_slews": list, "load": float, "gap_ns": float, "pushout": float,
                   "relaxed_ns": float, "resolution_ps": float, "bracket_ps": list, "seed_ps": float,
                   "seed_widths": str, "decided_windows": bool, "widenings": int, "unseen": list},
    "metastability": {"data_slew": float, "clock_slew": float, "load": float, "window_ns": float,
                      "bracket_ps": list, "widenings": int, "resolution_s": float, "fit_offsets_s": list,
                      "check_offsets_s": list, "min_points": int, "residual_ps": float, "check_window_s": float},
    "mtbf": {"clock_hz": float, "data_hz": float, "resolution_ns": float},
    "ita":  {"tolerance_v": float, "max_sweeps": int},
    "motis": {"h_ps": list, "eps_v": list, "default_h_ps": float, "default_eps_v": float, "finest_h_ps": float,
              "ci_points": list, "ci_constraint_pair": list, "relax_step_ns": float, "relax_longest_ns": float,
              "relax_reach_v": float, "relax_tolerance_v": float, "relax_sweeps": int},
    "tables": {"step_v": float, "margin_v": float, "charge_ramp_ns": float, "charge_settle_ns": float},
}

FIT_START_S      = 1e-13   # furthest fit offset from the balance point
BALANCE_MARGIN   = 10      # least ratio of a tail offset to the balance resolution
ITA_LEAST_SWEEPS = 2       # least sweep count of a step that iterates

CELL = {
    "kind":     str,
    "clock":    str,
    "data":     str,
    "outputs":  list,
    "held":     dict,
    "reset":    str,
    "storage":  dict,
    "function": dict,
    "loop":     list,
}

CELL_KINDS = ("flip-flop", "latch")


def _type_name(kind):
    return {list: "a list", int: "a whole number", float: "a number",
            str: "a string", dict: "a table", bool: "true or false"}[kind]


def _check(table, schema, prefix, where):
    for key in table:
        if key not in schema:
            raise ConfigError(f"{where}: unknown key {prefix}{key}")
    for key, kind in schema.items():
        name = prefix + key
        if key not in table:
            raise ConfigError(f"{where}: missing key {name}")
        value = table[key]
        if isinstance(kind, dict):
            if not isinstance(value, dict):
                raise ConfigError(f"{where}: {name} must be a table")
            _check(value, kind, name + ".", where)
            continue
        if kind is float:
            good = isinstance(value, (int, float)) and not isinstance(value, bool)
        elif kind is bool:
            good = isinstance(value, bool)
        else:
            good = isinstance(value, kind) and not isinstance(value, bool)
        if not good:
            raise ConfigError(f"{where}: {name} must be {_type_name(kind)}")
        if kind is float and not math.isfinite(value):
            raise ConfigError(f"{where}: {name} must be a finite number, not {value}")


def _index(values, name, low, high, where):
    if not values or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in values):
        raise ConfigError(f"{where}: {name} must be a list of numbers")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ConfigError(f"{where}: {name} is not sorted in rising order")
    for value in values:
        if not low <= value <= high:
            raise ConfigError(f"{where}: {name} holds {value}, outside the kit's range {low} to {high}")


WORKERS_RULE        = "workers must be 0 (one a core) or a larger whole number"
WORKERS_ENVIRONMENT = "TAUCOMPARE_WORKERS"


def check_workers(value, where):
    """The number of parallel runs, where 0 means one a core."""
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ConfigError(f"{where}: {WORKERS_RULE}, not {value!r}")
    return value


def environment_workers(environment):
    """Workers set by TAUCOMPARE_WORKERS, or None where it is unset or empty."""
    text = environment.get(WORKERS_ENVIRONMENT, "").strip()
    if not text:
        return None
    try:
        value = int(text)
    except ValueError:
        value = text
    return check_workers(value, WORKERS_ENVIRONMENT)


def _positive(value, name, where):
    if value <= 0:
        raise ConfigError(f"{where}: {name} must be positive")


def _pairs(pairs, name, shape, where):
    """A list of one or more pairs of numbers, each a list of two."""
    if not pairs:
        raise ConfigError(f"{where}: {name} must hold {shape} pairs")
    for pair in pairs:
        if (not isinstance(pair, list) or len(pair) != 2
                or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in pair)):
            raise ConfigError(f"{where}: {name} holds {pair!r}, not a {shape} pair")
    return pairs


def _between(value, index):
    """Whether a value lies strictly inside the index and on no grid point."""
    return index[0] < value < index[-1] and value not in index


def _bracket(table, group, ends, where):
    """The first bracket of a search and its widening count, checked."""
    if table["widenings"] < 0:
        raise ConfigError(f"{where}: {group}.widenings must not be negative")
    bracket = table["bracket_ps"]
    if (len(bracket) != 2
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in bracket)
            or not bracket[0] < bracket[1]):
        raise ConfigError(f"{where}: {group}.bracket_ps must be [{ends[0]}, {ends[1]}] with {ends[0]} below "
                          f"{ends[1]}")
    return bracket


def _constraint(table, slew_range, load_range, where):
    """The constraint table, checked against the kit's ranges."""
    _index(table["data_slews"], "constraint.data_slews", *slew_range, where)
    _index(table["clock_slews"], "constraint.clock_slews", *slew_range, where)
    for name in ("data_slews", "clock_slews"):
        if len(table[name]) < 2:
            raise ConfigError(f"{where}: constraint.{name} needs at least two slews to interpolate")
    _index([table["load"]], "constraint.load", *load_range, where)
    for name in ("gap_ns", "pushout", "relaxed_ns", "resolution_ps", "seed_ps"):
        _positive(table[name], f"constraint.{name}", where)
    bracket = _bracket(table, "constraint", ("failing", "passing"), where)
    for name, width in (("seed_ps", table["seed_ps"]), ("bracket_ps", bracket[1] - bracket[0])):
        if table["resolution_ps"] >= width:
            raise ConfigError(f"{where}: constraint.resolution_ps {table['resolution_ps']} is not below "
                              f"the width {width} of constraint.{name}")

    for pair in _pairs(table["unseen"], "constraint.unseen", "[data, clock] slew", where):
        if not (_between(pair[0], table["data_slews"]) and _between(pair[1], table["clock_slews"])):
            raise ConfigError(f"{where}: constraint.unseen pair {pair} is not between grid points in both axes")


def _offsets(values, name, where):
    if (not values or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)
                              for v in values)):
        raise ConfigError(f"{where}: {name} must be a list of finite numbers")
    if any(v <= 0 for v in values):
        raise ConfigError(f"{where}: {name} must hold positive offsets")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ConfigError(f"{where}: {name} is not sorted in rising order")


def _metastability(table, slew_range, load_range, where):
    """The metastability table, checked against the kit's ranges and its own bounds."""
    _index([table["data_slew"]], "metastability.data_slew", *slew_range, where)
    _index([table["clock_slew"]], "metastability.clock_slew", *slew_range, where)
    _index([table["load"]], "metastability.load", *load_range, where)
    for name in ("window_ns", "resolution_s", "residual_ps", "check_window_s"):
        _positive(table[name], f"metastability.{name}", where)
    bracket = _bracket(table, "metastability", ("keeping", "capturing"), where)
    if table["resolution_s"] >= (bracket[1] - bracket[0]) * 1e-12:
        raise ConfigError(f"{where}: metastability.resolution_s {table['resolution_s']} is not below the width "
                          "of metastability.bracket_ps")

    fit, check = table["fit_offsets_s"], table["check_offsets_s"]
    _offsets(fit, "metastability.fit_offsets_s", where)
    _offsets(check, "metastability.check_offsets_s", where)
    if fit[-1] > FIT_START_S:
        raise ConfigError(f"{where}: metastability.fit_offsets_s reaches {fit[-1]} s, further from the balance "
                          f"point than {FIT_START_S:g} s")
    if fit[0] < BALANCE_MARGIN * table["resolution_s"]:
        raise ConfigError(f"{where}: metastability.fit_offsets_s starts at {fit[0]} s, less than {BALANCE_MARGIN} "
                          f"times metastability.resolution_s")
    if not 3 <= table["min_points"] <= len(fit):
        raise ConfigError(f"{where}: metastability.min_points must lie between 3 and the {len(fit)} fit offsets")
    if len(check) < 2:
        raise ConfigError(f"{where}: metastability.check_offsets_s needs two offsets to fit a tau of its own")
    for value in check:
        if not (fit[0] < value < fit[-1]) or value in fit:
            raise ConfigError(f"{where}: metastability.check_offsets_s holds {value}, which does not lie between "
                              "the fit offsets")
    if not table["check_window_s"] < fit[-1]:
        raise ConfigError(f"{where}: metastability.check_window_s {table['check_window_s']} s does not lie below the "
                          "largest fit offset")


def _mtbf(table, where):
    for name in ("clock_hz", "data_hz", "resolution_ns"):
        _positive(table[name], f"mtbf.{name}", where)


def _steps(values, name, where):
    if (not values or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)
                              for v in values)):
        raise ConfigError(f"{where}: {name} must be a list of finite numbers")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ConfigError(f"{where}: {name} is not sorted in rising order")


def _motis(table, slews, loads, data_slews, clock_slews, where):
    """The step sizes, skip thresholds, CI points and relaxation of the MOTIS methods."""
    _steps(table["h_ps"], "motis.h_ps", where)
    _steps(table["eps_v"], "motis.eps_v", where)
    if table["h_ps"][0] <= 0:
        raise ConfigError(f"{where}: motis.h_ps must hold positive steps")
    if table["eps_v"][0] < 0:
        raise ConfigError(f"{where}: motis.eps_v must not hold a negative threshold")
    for name, values in (("default_h_ps", table["h_ps"]), ("default_eps_v", table["eps_v"])):
        if table[name] not in values:
            raise ConfigError(f"{where}: motis.{name} {table[name]} is not one of motis.{name.removeprefix('default_')}")
    # A reference at a study step would give that step no solver error by construction
    _positive(table["finest_h_ps"], "motis.finest_h_ps", where)
    if table["finest_h_ps"] >= table["h_ps"][0]:
        raise ConfigError(f"{where}: motis.finest_h_ps {table['finest_h_ps']} is not finer than every step of "
                          "motis.h_ps")
    for name in ("relax_step_ns", "relax_longest_ns", "relax_reach_v", "relax_tolerance_v"):
        _positive(table[name], f"motis.{name}", where)
    if table["relax_longest_ns"] < table["relax_step_ns"]:
        raise ConfigError(f"{where}: motis.relax_longest_ns is shorter than motis.relax_step_ns")
    if table["relax_reach_v"] <= table["relax_tolerance_v"]:
        raise ConfigError(f"{where}: motis.relax_reach_v is not above motis.relax_tolerance_v")
    if table["relax_sweeps"] < 1:
        raise ConfigError(f"{where}: motis.relax_sweeps must be 1 or more")

    points = _pairs(table["ci_points"], "motis.ci_points", "[slew, load]", where)
    for pair in points:
        if pair[0] not in slews or pair[1] not in loads:
            raise ConfigError(f"{where}: motis.ci_points pair {pair} is not a point of delay.slews and delay.loads")
    if len({tuple(pair) for pair in points}) != len(points):
        raise ConfigError(f"{where}: motis.ci_points names a pair twice")
    pair, = _pairs([table["ci_constraint_pair"]], "motis.ci_constraint_pair", "[data slew, clock slew]", where)
    if pair[0] not in data_slews or pair[1] not in clock_slews:
        raise ConfigError(f"{where}: motis.ci_constraint_pair {pair} is not a pair of constraint.data_slews and "
                          "constraint.clock_slews")


def _tables(table, vdd, where):
    """The grid of the device current tables and the swing of the charge runs."""
    for name in ("step_v", "margin_v", "charge_ramp_ns", "charge_settle_ns"):
        _positive(table[name], f"tables.{name}", where)
    span = vdd + 2 * table["margin_v"]
    intervals = span / table["step_v"]
    if abs(intervals - round(intervals)) > 1e-9 * intervals:
        raise ConfigError(f"{where}: tables.step_v {table['step_v']} does not divide the span of {span:g} V "
                          "from the rail less the margin to the supply plus it")

    # Nodes rest at the rails, so both rails must be grid points and read no interpolation
    below = table["margin_v"] / table["step_v"]
    if abs(below - round(below)) > 1e-9 * intervals:
        raise ConfigError(f"{where}: tables.step_v {table['step_v']} does not divide tables.margin_v "
                          f"{table['margin_v']}, so the rails would fall between grid points")


def _ita(table, where):
    _positive(table["tolerance_v"], "ita.tolerance_v", where)
    if table["max_sweeps"] < ITA_LEAST_SWEEPS:
        raise ConfigError(f"{where}: ita.max_sweeps must be {ITA_LEAST_SWEEPS} or more, since one sweep "
                          "a step is the motis method")


# ---- Study -----------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Metastability:
    data_slew:    float
    clock_slew:   float
    load:         float
    window_ns:    float
    bracket_ps:   tuple    # keeping end, capturing end
    widenings:    int
    resolution_s: float
    fit_offsets:  tuple    # seconds from the balance point
    check_offsets: tuple
    min_points:   int
    residual_ps:  float
    check_window_s: float    # the model's window at the settling time of the direct check


@dataclasses.dataclass(frozen=True)
class Mtbf:
    clock_hz:      float
    data_hz:       float
    resolution_ns: float


@dataclasses.dataclass(frozen=True)
class Ita:
    tolerance_v: float
    max_sweeps:  int


@dataclasses.dataclass(frozen=True)
class Motis:
    h_ps:               tuple    # steps of the study sweeps
    eps_v:              tuple    # skip thresholds of the study sweeps
    default_h_ps:       float
    default_eps_v:      float
    finest_h_ps:        float    # the step of the ita runs that split the error
    ci_points:          tuple    # (slew, load) pairs of the delay index that CI runs
    ci_constraint_pair: tuple    # (data slew, clock slew) of the setup searches that CI runs
    relax_step_ns:      float    # first pseudo-time step of the relaxation to the state at t = 0
    relax_longest_ns:   float    # its steps double up to this one
    relax_reach_v:      float    # largest move of a node in one of its sweeps
    relax_tolerance_v:  float
    relax_sweeps:       int


@dataclasses.dataclass(frozen=True)
class Tables:
    step_v:           float    # grid step of the device current tables
    margin_v:         float    # the grid runs from -margin to the supply plus margin
    charge_ramp_ns:   float    # ramp of a terminal in the charge runs
    charge_settle_ns: float    # settling after each ramp


@dataclasses.dataclass(frozen=True)
class Study:
    path:        Path
    cells:       tuple
    descriptions: Path    # cell descriptions, beside the configuration unless absolute
    workers:     int
    decks_per_worker: int    # decks of each batch for each worker, run longest first
    cellsets:    dict
    corner:      str
    section:     str
    liberty:     str
    slews:       tuple
    loads:       tuple
    lead_slew:   float
    gap_ns:      float
    settle_ns:   float
    settle_ns_per_pf: float
    cap_slew:    float
    cap_settle_ns: float
    data_slews:  tuple
    clock_slews: tuple
    constraint_load: float
    constraint_gap_ns: float
    pushout:     float
    relaxed_ns:  float
    resolution_ps: float
    bracket_ps:  tuple    # failing end, passing end
    seed_ps:     float
    seed_widths: tuple | None    # half seed brackets in ps of waves 1 and on, None for the fixed seed_ps
    decided_windows: bool        # a flip-flop's window ends once its point is decided
    widenings:   int
    unseen:      tuple    # (data slew, clock slew) pairs
    metastability: Metastability
    mtbf:        Mtbf
    ita:         Ita
    motis:       Motis
    tables:      Tables

    def cellset(self, name):
        if name not in self.cellsets:
            raise ConfigError(f"{self.path}: no cell set {name!r} under cellsets, which holds "
                              f"{', '.join(self.cellsets)}")
        return self.cellsets[name]


def read_toml(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ConfigError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None


def read_seed_widths(path):
    """Half seed brackets in ps of the constraint waves 1 and on, from their generated file."""
    table = read_toml(path)
    seed = table.get("seed")
    widths = seed.get("half_widths_ps") if isinstance(seed, dict) else None
    if not isinstance(widths, list) or not widths:
        raise ConfigError(f"{path}: needs [seed] half_widths_ps, a list of one or more numbers")
    for value in widths:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise ConfigError(f"{path}: half_widths_ps holds {value!r}, not a positive number")
    return tuple(float(value) for value in widths)


def load_study(path, kit):
    """The study configuration, checked against its schema and the kit's ranges."""
    path = Path(path)
    table = read_toml(path)
    where = str(path)
    _check(table, STUDY, "", where)

    for name in table["cells"]:
        kit.confirm_cell(name)
    for set_name, names in table["cellsets"].items():
        for name in names:
            if name not in table["cells"]:
                raise ConfigError(f"{where}: cellsets.{set_name} names {name}, which is not in cells")
    check_workers(table["workers"], where)
    if isinstance(table["decks_per_worker"], bool) or table["decks_per_worker"] < 1:
        raise ConfigError(f"{where}: decks_per_worker must be a whole number of at least 1, "
                          f"not {table['decks_per_worker']!r}")

    header = kit.header(table["corner"]["liberty"])
    slew_low, slew_high = header.slew_range
    load_low, load_high = header.load_range
    delay = table["delay"]
    _index(delay["slews"], "delay.slews", slew_low, slew_high, where)
    _index(delay["loads"], "delay.loads", load_low, load_high, where)
    _index([delay["lead_slew"]], "delay.lead_slew", slew_low, slew_high, where)
    capacitance = table["capacitance"]
    _index([capacitance["slew"]], "capacitance.slew", slew_low, slew_high, where)
    for name, value in (("delay.gap_ns", delay["gap_ns"]), ("delay.settle_ns", delay["settle_ns"]),
                        ("delay.settle_ns_per_pf", delay["settle_ns_per_pf"]),
                        ("capacitance.settle_ns", capacitance["settle_ns"])):
        _positive(value, name, where)

    constraint = table["constraint"]
    _constraint(constraint, (slew_low, slew_high), (load_low, load_high), where)

    _metastability(table["metastability"], (slew_low, slew_high), (load_low, load_high), where)
    _mtbf(table["mtbf"], where)
    _ita(table["ita"], where)
    _motis(table["motis"], delay["slews"], delay["loads"], constraint["data_slews"], constraint["clock_slews"],
           where)
    _tables(table["tables"], header.nom_voltage, where)

    corner = table["corner"]
    if corner["section"] not in kit.model_sections():
        raise ConfigError(f"{where}: corner.section {corner['section']} is not a section of {kit.models}")

    return Study(
        path=path, cells=tuple(table["cells"]), descriptions=path.parent / table["descriptions"],
        workers=table["workers"], decks_per_worker=table["decks_per_worker"],
        cellsets={name: tuple(names) for name, names in table["cellsets"].items()},
        corner=corner["name"], section=corner["section"], liberty=corner["liberty"],
        slews=tuple(float(v) for v in delay["slews"]), loads=tuple(float(v) for v in delay["loads"]),
        lead_slew=float(delay["lead_slew"]), gap_ns=float(delay["gap_ns"]),
        settle_ns=float(delay["settle_ns"]), settle_ns_per_pf=float(delay["settle_ns_per_pf"]),
        cap_slew=float(capacitance["slew"]), cap_settle_ns=float(capacitance["settle_ns"]),
        data_slews=tuple(float(v) for v in constraint["data_slews"]),
        clock_slews=tuple(float(v) for v in constraint["clock_slews"]),
        constraint_load=float(constraint["load"]), constraint_gap_ns=float(constraint["gap_ns"]),
        pushout=float(constraint["pushout"]),
        relaxed_ns=float(constraint["relaxed_ns"]), resolution_ps=float(constraint["resolution_ps"]),
        bracket_ps=tuple(float(v) for v in constraint["bracket_ps"]), seed_ps=float(constraint["seed_ps"]),
        seed_widths=read_seed_widths(path.parent / constraint["seed_widths"]),
        decided_windows=constraint["decided_windows"],
        widenings=constraint["widenings"], unseen=tuple(tuple(float(v) for v in pair) for pair in constraint["unseen"]),
        metastability=_read_metastability(table["metastability"]),
        mtbf=Mtbf(**{key: float(value) for key, value in table["mtbf"].items()}),
        ita=Ita(tolerance_v=float(table["ita"]["tolerance_v"]), max_sweeps=table["ita"]["max_sweeps"]),
        motis=_read_motis(table["motis"]),
        tables=Tables(**{key: float(value) for key, value in table["tables"].items()}))


def _read_motis(table):
    return Motis(
        h_ps=tuple(float(v) for v in table["h_ps"]), eps_v=tuple(float(v) for v in table["eps_v"]),
        default_h_ps=float(table["default_h_ps"]), default_eps_v=float(table["default_eps_v"]),
        finest_h_ps=float(table["finest_h_ps"]),
        ci_points=tuple(tuple(float(v) for v in pair) for pair in table["ci_points"]),
        ci_constraint_pair=tuple(float(v) for v in table["ci_constraint_pair"]),
        relax_step_ns=float(table["relax_step_ns"]), relax_longest_ns=float(table["relax_longest_ns"]),
        relax_reach_v=float(table["relax_reach_v"]), relax_tolerance_v=float(table["relax_tolerance_v"]),
        relax_sweeps=table["relax_sweeps"])


def _read_metastability(table):
    return Metastability(
        data_slew=float(table["data_slew"]), clock_slew=float(table["clock_slew"]), load=float(table["load"]),
        window_ns=float(table["window_ns"]), bracket_ps=tuple(float(v) for v in table["bracket_ps"]),
        widenings=table["widenings"], resolution_s=float(table["resolution_s"]),
        fit_offsets=tuple(float(v) for v in table["fit_offsets_s"]),
        check_offsets=tuple(float(v) for v in table["check_offsets_s"]),
        min_points=table["min_points"], residual_ps=float(table["residual_ps"]),
        check_window_s=float(table["check_window_s"]))


# ---- Cells -----------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Cell:
    name:     str
    kind:     str
    clock:    str
    data:     str
    outputs:  tuple
    held:     dict
    reset:    str
    storage:  dict
    function: dict
    loop:     tuple    # storage nets, the one at D first

    @property
    def inputs(self):
        return (self.clock, self.data, *self.held)


def load_cells(path, netlists, study=None):
    """{name: Cell} for every described cell, each checked against the netlist read for the study's cells."""
    path = Path(path)
    listed = f"the list cells of {study}" if study is not None else "the study's list cells"
    table = read_toml(path)
    found = {}
    for name, entry in table.items():
        where = f"{path} [{name}]"
        if not isinstance(entry, dict):
            raise ConfigError(f"{where}: must be a table")
        _check(entry, CELL, "", where)
        if entry["kind"] not in CELL_KINDS:
            raise ConfigError(f"{where}: kind must be one of {', '.join(CELL_KINDS)}")
        if name not in netlists:
            raise ConfigError(f"{where}: the cell is not in {listed} ({', '.join(netlists)}), so no netlist "
                              "was read to check its pins; add it there or drop its description")
        ports = netlists[name].ports
        pins = [entry["clock"], entry["data"], *entry["outputs"], *entry["held"]]
        for pin in pins:
            if pin not in ports:
                raise ConfigError(f"{where}: pin {pin} is not a port of the netlist")
        for pin, level in entry["held"].items():
            if isinstance(level, bool) or level not in (0, 1):
                raise ConfigError(f"{where}: held.{pin} must be 0 or 1")
        if entry["reset"] and entry["reset"] not in entry["held"]:
            raise ConfigError(f"{where}: reset {entry['reset']} must be a held pin")
        for pin in entry["function"]:
            if pin not in entry["outputs"]:
                raise ConfigError(f"{where}: function.{pin} is not an output")

        loop = entry["loop"]
        if len(loop) != 2 or not all(isinstance(net, str) for net in loop):
            raise ConfigError(f"{where}: loop must be a list of two net names, not {loop!r}")
        try:
            loop = check_loop(netlists[name], loop)
        except NetlistError as error:
            raise ConfigError(f"{where}: {error}") from None

        found[name] = Cell(name=name, kind=entry["kind"], clock=entry["clock"], data=entry["data"],
                           outputs=tuple(entry["outputs"]), held=dict(entry["held"]), reset=entry["reset"],
                           storage=dict(entry["storage"]), function=dict(entry["function"]), loop=loop)
    return found
