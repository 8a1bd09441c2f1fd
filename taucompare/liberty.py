# ----------------------------------------------------------------------------
# liberty.py  Liberty writer for the reference results
# ----------------------------------------------------------------------------

import numpy as np
from liberty.types import Attribute, EscapedString, Group

from .characterize.common import active_level
from .characterize import delay

DELAY_TEMPLATE      = "delay_template_{}x{}"
CONSTRAINT_TEMPLATE = "constraint_template_{}x{}"
DELAY_FIGURES       = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_FIGURES  = ("rise_constraint", "fall_constraint")
TIMING_SENSE        = {"rising_edge": "non_unate", "falling_edge": "non_unate", "combinational": "positive_unate"}


class LibertyError(ValueError):
    """A result table that can't become a complete Liberty group."""


def _number(value):
    return float(f"{value:.6g}")


def _row(values):
    return EscapedString(", ".join(f"{value:.6g}" for value in values))


def _group(name, args=None, **attributes):
    return Group(name, args=list(args or []), attributes=[Attribute(key, value) for key, value in attributes.items()])


def _add(group, key, value):
    group.attributes.append(Attribute(key, value))


# ---- Header ----------------------------------------------------------------

def library_name(corner):
    return f"taucompare_{corner}"


def _template(name, variables, axes):
    group = _group("lu_table_template", [name.format(*(len(axis) for axis in axes))],
                   variable_1=variables[0], variable_2=variables[1])
    _add(group, "index_1", [_row(axes[0])])
    _add(group, "index_2", [_row(axes[1])])
    return group


def header_group(header, corner, delay_index, constraint_index):
    library = _group("library", [library_name(corner)])
    for key, value in (
            ("delay_model", "table_lookup"),
            ("time_unit", EscapedString(header.time_unit)),
            ("voltage_unit", EscapedString(header.voltage_unit)),
            ("current_unit", EscapedString(header.current_unit)),
            ("leakage_power_unit", EscapedString(header.leakage_power_unit)),
            ("capacitive_load_unit", [_number(header.capacitive_load_unit[0]), header.capacitive_load_unit[1]]),
            ("input_threshold_pct_rise", _number(header.input_rise)),
            ("input_threshold_pct_fall", _number(header.input_fall)),
            ("output_threshold_pct_rise", _number(header.output_rise)),
            ("output_threshold_pct_fall", _number(header.output_fall)),
            ("slew_lower_threshold_pct_rise", _number(header.slew_lower_rise)),
            ("slew_lower_threshold_pct_fall", _number(header.slew_lower_fall)),
            ("slew_upper_threshold_pct_rise", _number(header.slew_upper_rise)),
            ("slew_upper_threshold_pct_fall", _number(header.slew_upper_fall)),
            ("slew_derate_from_library", _number(header.slew_derate)),
            ("nom_process", _number(header.nom_process)),
            ("nom_temperature", _number(header.nom_temperature)),
            ("nom_voltage", _number(header.nom_voltage)),
            ("default_operating_conditions", corner)):
        _add(library, key, value)
    _add(library, "voltage_map", ["VDD", _number(header.nom_voltage)])
    _add(library, "voltage_map", ["VSS", 0.0])
    library.groups.append(_group("operating_conditions", [corner], process=_number(header.nom_process),
                                 temperature=_number(header.nom_temperature), voltage=_number(header.nom_voltage)))
    library.groups.append(_template(DELAY_TEMPLATE, ("input_net_transition", "total_output_net_capacitance"),
                                    delay_index))
    library.groups.append(_template(CONSTRAINT_TEMPLATE, ("constrained_pin_transition", "related_pin_transition"),
                                    constraint_index))
    return library


# ---- Tables ----------------------------------------------------------------

def _table(rows, arc, figure, template, index, grows_with_load):
    """One table of an arc, a line for each value of index_1."""
    first, second = index
    chosen = rows[rows["figure"] == figure]
    grid = np.full((len(first), len(second)), np.nan)
    for _, row in chosen.iterrows():
        try:
            place = first.index(row["index_1"]), second.index(row["index_2"])
        except ValueError:
            raise LibertyError(f"{arc} {figure} has a point off the index: "
                               f"{row['index_1']}, {row['index_2']}") from None
        if not np.isnan(grid[place]):
            raise LibertyError(f"{arc} {figure} has two entries at {row['index_1']}, {row['index_2']}")
        if not np.isfinite(row["value"]):
            raise LibertyError(f"{arc} {figure} has no number at {row['index_1']}, {row['index_2']}")
        grid[place] = row["value"]
    if np.isnan(grid).any():
        raise LibertyError(f"{arc} {figure} is missing {int(np.isnan(grid).sum())} of its {grid.size} entries")

    # Delay and transition grow with load. The values are compared as written,
    # so a fall finer than the printed digits reads as equal and passes.
    if grows_with_load:
        written = np.vectorize(_number)(grid)
        falling = np.argwhere(np.diff(written, axis=1) < 0)
        if len(falling):
            i, j = falling[0]
            raise LibertyError(f"{arc} {figure} falls with load at slew {first[i]:g}, from {written[i, j]:g} "
                               f"at load {second[j]:g} to {written[i, j + 1]:g} at load {second[j + 1]:g}")

    group = _group(figure, [template.format(len(first), len(second))])
    _add(group, "index_1", [_row(first)])
    _add(group, "index_2", [_row(second)])
    _add(group, "values", [_row(line) for line in grid])
    return group


def _storage(cell):
    storage = dict(cell.storage)
    kind = storage.pop("group")
    state = storage.pop("state")
    group = _group(kind, state)
    for key, value in storage.items():
        _add(group, key, EscapedString(value))
    return group


# ---- Arcs ------------------------------------------------------------------

def delay_arcs(cell):
    """(related pin, timing type) of the delay arcs of each output, in written order."""
    pins = (cell.clock, cell.data) if cell.kind == "latch" else (cell.clock,)
    return [(pin, delay.timing_type(cell, pin)) for pin in pins]


def constraint_arcs(cell):
    """(related pin, timing type) of the setup and hold of the data pin."""
    # A flip-flop captures at its active edge, a latch at the edge that closes it
    active = active_level(cell)
    rising = active == 1 if cell.kind == "flip-flop" else active == 0
    edge = "rising" if rising else "falling"
    return [(cell.clock, f"setup_{edge}"), (cell.clock, f"hold_{edge}")]


def _timing_groups(cell, pin, rows, expected, figures, template, index, grows_with_load):
    """The timing groups of one pin, one for each expected arc, in that order."""
    found = {arc: arc_rows for arc, arc_rows in rows.groupby(["related_pin", "timing_type"], sort=False)}
    for related, timing_type in found:
        if (related, timing_type) not in expected:
            named = ", ".join(f"{other} ({kind})" for other, kind in expected)
            raise LibertyError(f"{cell.name} {pin} from {related} ({timing_type}) is not an arc of the cell, "
                               f"whose arcs are {named}")
    groups = []
    for related, timing_type in expected:
        if (related, timing_type) not in found:
            raise LibertyError(f"{cell.name} {pin}: no timing arc from {related} ({timing_type})")
        arc = f"{cell.name} {pin} from {related} ({timing_type})"
        timing = _group("timing", [], related_pin=EscapedString(related), timing_type=timing_type)

        # Setup and hold groups carry no timing sense
        if timing_type in TIMING_SENSE:
            _add(timing, "timing_sense", TIMING_SENSE[timing_type])
        timing.groups += [_table(found[(related, timing_type)], arc, figure, template, index, grows_with_load)
                          for figure in figures]
        groups.append(timing)
    return groups


# ---- Cells -----------------------------------------------------------------

def cell_group(cell, area, results, delay_index, constraint_index):
    rows = results[results["cell"] == cell.name]
    group = _group("cell", [cell.name], area=_number(area))
    for port, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        group.groups.append(_group("pg_pin", [port], pg_type=kind, voltage_name=port))
    group.groups.append(_storage(cell))

    # Setup and hold of the data pin
    constraints = rows[rows["figure"].isin(CONSTRAINT_FIGURES)]
    elsewhere = sorted(set(constraints["pin"]) - {cell.data})
    if elsewhere:
        raise LibertyError(f"{cell.name} {elsewhere[0]}: constraint rows on a pin other than "
                           f"the data pin {cell.data}")

    for pin in cell.inputs:
        found = {}
        for edge in ("rise", "fall"):
            chosen = rows[(rows["pin"] == pin) & (rows["figure"] == f"{edge}_capacitance")]
            if len(chosen) != 1:
                raise LibertyError(f"{cell.name} {pin}: {edge}_capacitance has {len(chosen)} entries, not one")
            found[edge] = float(chosen["value"].iloc[0])
        pin_group = _group("pin", [pin], direction="input")
        if pin == cell.clock:
            _add(pin_group, "clock", "true")
        for key, value in (("capacitance", (found["rise"] + found["fall"]) / 2),
                           ("rise_capacitance", found["rise"]), ("fall_capacitance", found["fall"])):
            _add(pin_group, key, _number(value))
        _add(pin_group, "related_power_pin", "VDD")
        _add(pin_group, "related_ground_pin", "VSS")
        if pin == cell.data:
            pin_group.groups += _timing_groups(cell, pin, constraints, constraint_arcs(cell), CONSTRAINT_FIGURES,
                                               CONSTRAINT_TEMPLATE, constraint_index, grows_with_load=False)
        group.groups.append(pin_group)

    # Clock-to-Q, and data-to-Q of a latch
    for pin in cell.outputs:
        pin_group = _group("pin", [pin], direction="output", function=EscapedString(cell.function[pin]),
                           max_capacitance=_number(max(delay_index[1])),
                           related_power_pin="VDD", related_ground_pin="VSS")
        arcs = rows[(rows["pin"] == pin) & rows["figure"].isin(DELAY_FIGURES)]
        pin_group.groups += _timing_groups(cell, pin, arcs, delay_arcs(cell), DELAY_FIGURES,
                                           DELAY_TEMPLATE, delay_index, grows_with_load=True)
        group.groups.append(pin_group)
    return group


# ---- Library ---------------------------------------------------------------

def write(path, header, corner, cells, areas, results, delay_index, constraint_index, provenance):
    """Write the library of the cells, in the order given, with a generated-by comment first.

    delay_index is (input slews, output loads), constraint_index is
    (data slews, clock slews), each in library units.
    """
    delay_index = tuple([float(value) for value in axis] for axis in delay_index)
    constraint_index = tuple([float(value) for value in axis] for axis in constraint_index)
    library = header_group(header, corner, delay_index, constraint_index)
    for cell in cells:
        library.groups.append(cell_group(cell, areas[cell.name], results, delay_index, constraint_index))
    text = "/* " + "\n   ".join(provenance) + " */\n" + str(library) + "\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return text
