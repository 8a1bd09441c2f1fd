# ----------------------------------------------------------------------------
# liberty.py  Liberty writer for the reference results
# ----------------------------------------------------------------------------

import numpy as np
from liberty.types import Attribute, EscapedString, Group

DELAY_TEMPLATE = "delay_template_{}x{}"
DELAY_FIGURES  = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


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


def header_group(header, corner, slews, loads):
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
    template = _group("lu_table_template", [DELAY_TEMPLATE.format(len(slews), len(loads))],
                      variable_1="input_net_transition", variable_2="total_output_net_capacitance")
    _add(template, "index_1", [_row(slews)])
    _add(template, "index_2", [_row(loads)])
    library.groups.append(template)
    return library


# ---- Cells -----------------------------------------------------------------

def _table(rows, arc, figure, slews, loads):
    """One delay or transition table of an arc, a row for each slew."""
    chosen = rows[rows["figure"] == figure]
    grid = np.full((len(slews), len(loads)), np.nan)
    for _, row in chosen.iterrows():
        try:
            place = slews.index(row["index_1"]), loads.index(row["index_2"])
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
    written = np.vectorize(_number)(grid)
    falling = np.argwhere(np.diff(written, axis=1) < 0)
    if len(falling):
        i, j = falling[0]
        raise LibertyError(f"{arc} {figure} falls with load at slew {slews[i]:g}, from {written[i, j]:g} "
                           f"at load {loads[j]:g} to {written[i, j + 1]:g} at load {loads[j + 1]:g}")

    group = _group(figure, [DELAY_TEMPLATE.format(len(slews), len(loads))])
    _add(group, "index_1", [_row(slews)])
    _add(group, "index_2", [_row(loads)])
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


def cell_group(cell, area, results, slews, loads, max_capacitance):
    rows = results[results["cell"] == cell.name]
    group = _group("cell", [cell.name], area=_number(area))
    for port, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        group.groups.append(_group("pg_pin", [port], pg_type=kind, voltage_name=port))
    group.groups.append(_storage(cell))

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
        group.groups.append(pin_group)

    for pin in cell.outputs:
        pin_group = _group("pin", [pin], direction="output", function=EscapedString(cell.function[pin]),
                           max_capacitance=_number(max_capacitance),
                           related_power_pin="VDD", related_ground_pin="VSS")
        arcs = rows[(rows["pin"] == pin) & rows["figure"].isin(DELAY_FIGURES)]
        if arcs.empty:
            raise LibertyError(f"{cell.name} {pin}: no timing arc")
        for (related, timing_type), arc_rows in arcs.groupby(["related_pin", "timing_type"], sort=False):
            timing = _group("timing", [], related_pin=EscapedString(related), timing_type=timing_type,
                            timing_sense="non_unate")
            arc = f"{cell.name} {pin} from {related} ({timing_type})"
            timing.groups += [_table(arc_rows, arc, figure, slews, loads) for figure in DELAY_FIGURES]
            pin_group.groups.append(timing)
        group.groups.append(pin_group)
    return group


# ---- Library ---------------------------------------------------------------

def write(path, header, corner, cells, areas, results, slews, loads, provenance):
    """Write the library of the cells, in the order given, with a generated-by comment first."""
    slews, loads = [float(v) for v in slews], [float(v) for v in loads]
    library = header_group(header, corner, slews, loads)
    for cell in cells:
        library.groups.append(cell_group(cell, areas[cell.name], results, slews, loads, max(loads)))
    text = "/* " + "\n   ".join(provenance) + " */\n" + str(library) + "\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return text
