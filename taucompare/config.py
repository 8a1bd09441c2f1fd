# ----------------------------------------------------------------------------
# config.py  Study configuration and cell descriptions
# ----------------------------------------------------------------------------

import dataclasses
import tomllib
from pathlib import Path


class ConfigError(ValueError):
    """A configuration that can't be used, named by its key."""


# ---- Schema ----------------------------------------------------------------

# Each key maps to its type. A dict is a table whose keys are fixed.
STUDY = {
    "cells":    list,
    "workers":  int,
    "cellsets": {"sample": list, "all": list},
    "corner":   {"name": str, "section": str, "liberty": str},
    "delay":    {"slews": list, "loads": list, "lead_slew": float,
                 "gap_ns": float, "settle_ns": float, "settle_ns_per_pf": float},
    "capacitance": {"slew": float, "settle_ns": float},
}

CELL = {
    "kind":     str,
    "clock":    str,
    "data":     str,
    "outputs":  list,
    "held":     dict,
    "reset":    str,
    "storage":  dict,
    "function": dict,
}

CELL_KINDS = ("flip-flop", "latch")


def _type_name(kind):
    return {list: "a list", int: "a whole number", float: "a number",
            str: "a string", dict: "a table"}[kind]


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
        good = (isinstance(value, (int, float)) and not isinstance(value, bool)
                if kind is float else
                isinstance(value, kind) and not isinstance(value, bool))
        if not good:
            raise ConfigError(f"{where}: {name} must be {_type_name(kind)}")


def _index(values, name, low, high, where):
    if not values or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in values):
        raise ConfigError(f"{where}: {name} must be a list of numbers")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ConfigError(f"{where}: {name} is not sorted in rising order")
    for value in values:
        if not low <= value <= high:
            raise ConfigError(f"{where}: {name} holds {value}, outside the kit's range {low} to {high}")


def check_workers(value, where):
    """The number of parallel runs, where 0 means one a core."""
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ConfigError(f"{where}: workers must be 0 (one a core) or a larger whole number, not {value!r}")
    return value


def _positive(value, name, where):
    if value <= 0:
        raise ConfigError(f"{where}: {name} must be positive")


# ---- Study -----------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Study:
    path:        Path
    cells:       tuple
    workers:     int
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

    def cellset(self, name):
        if name not in self.cellsets:
            raise ConfigError(f"{self.path}: no cell set {name!r} under cellsets")
        return self.cellsets[name]


def read_toml(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ConfigError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None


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

    corner = table["corner"]
    if corner["section"] not in kit.model_sections():
        raise ConfigError(f"{where}: corner.section {corner['section']} is not a section of {kit.models}")

    return Study(
        path=path, cells=tuple(table["cells"]), workers=table["workers"],
        cellsets={name: tuple(names) for name, names in table["cellsets"].items()},
        corner=corner["name"], section=corner["section"], liberty=corner["liberty"],
        slews=tuple(float(v) for v in delay["slews"]), loads=tuple(float(v) for v in delay["loads"]),
        lead_slew=float(delay["lead_slew"]), gap_ns=float(delay["gap_ns"]),
        settle_ns=float(delay["settle_ns"]), settle_ns_per_pf=float(delay["settle_ns_per_pf"]),
        cap_slew=float(capacitance["slew"]), cap_settle_ns=float(capacitance["settle_ns"]))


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
        found[name] = Cell(name=name, kind=entry["kind"], clock=entry["clock"], data=entry["data"],
                           outputs=tuple(entry["outputs"]), held=dict(entry["held"]), reset=entry["reset"],
                           storage=dict(entry["storage"]), function=dict(entry["function"]))
    return found
