# ----------------------------------------------------------------------------
# lookup.py  Liberty table reading and OpenSTA-style look-up
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
from liberty.parser import LibertyParserError, parse_liberty

CONSTRAINT_FIGURES = ("rise_constraint", "fall_constraint")
DELAY_FIGURES      = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class TableError(ValueError):
    """A Liberty file or table that can't be read or looked up."""


# ---- Look-up ---------------------------------------------------------------

def _axis(index, name):
    index = np.asarray(index, dtype=float)
    if index.ndim != 1 or len(index) < 2:
        raise TableError(f"{name} needs at least two points, not {index.tolist()}")
    if not np.isfinite(index).all() or not (np.diff(index) > 0).all():
        raise TableError(f"{name} {index.tolist()} is not finite and strictly rising")
    return index


def _interval(index, value):
    """The interval that serves `value`, the outer one outside the grid."""
    lower = int(np.searchsorted(index, value, side="right")) - 1
    lower = min(max(lower, 0), len(index) - 2)
    return lower, (value - index[lower]) / (index[lower + 1] - index[lower])


def bilinear(index_1, index_2, values, x, y):
    """The table's value at x on index_1 and y on index_2, as OpenSTA finds it."""
    index_1, index_2 = _axis(index_1, "index_1"), _axis(index_2, "index_2")
    values = np.asarray(values, dtype=float)
    if values.shape != (len(index_1), len(index_2)):
        raise TableError(f"values of shape {values.shape} don't fit indices of {len(index_1)} and {len(index_2)}")
    if not (np.isfinite(x) and np.isfinite(y)):
        raise TableError(f"look-up at {x!r}, {y!r} is not at a finite point")
    unreadable = np.argwhere(~np.isfinite(values))
    if len(unreadable):
        i, j = unreadable[0]
        raise TableError(f"value {values[i, j]} at index_1 {index_1[i]:g} and index_2 {index_2[j]:g} "
                         f"is not a finite number")

    # Outside the grid the fraction leaves 0 to 1, which extrapolates linearly
    i, u = _interval(index_1, x)
    j, v = _interval(index_2, y)
    corners = values[i:i + 2, j:j + 2]
    return float((1 - u) * (1 - v) * corners[0, 0] + u * (1 - v) * corners[1, 0]
                 + (1 - u) * v * corners[0, 1] + u * v * corners[1, 1])


# ---- Reading ---------------------------------------------------------------

def _text(value):
    return str(value).strip().strip('"')


def _index(table, templates, key, where):
    """An index of a table, or of its template where the table has none."""
    for group in (table, templates.get(_text(table.args[0])) if table.args else None):
        if group is not None and group.get_attributes(key):
            try:
                return tuple(float(number) for number in group.get_array(key).ravel())
            except (ValueError, TypeError) as error:
                raise TableError(f"{where}: {key} is not a list of numbers ({error})") from None
    return ()


def _table(table, templates, where):
    index_1 = _index(table, templates, "index_1", where)
    index_2 = _index(table, templates, "index_2", where)
    if not index_1:
        raise TableError(f"{where}: no index_1 in the table or its template")
    try:
        values = table.get_array("values")
    except (KeyError, ValueError, TypeError) as error:
        raise TableError(f"{where}: values are missing or not numbers ({error})") from None

    # A table of one axis, such as min_pulse_width, writes one row of values
    sizes = (len(index_1), len(index_2)) if index_2 else (len(index_1),)
    if values.shape != (sizes if index_2 else (1, *sizes)):
        raise TableError(f"{where}: values of shape {values.shape} don't fit indices of "
                         f"{' and '.join(str(size) for size in sizes)} points")
    values = values.reshape(sizes).astype(float)

    # The parser reads nan and inf as numbers
    for key, numbers in (("index_1", index_1), ("index_2", index_2)):
        if not np.isfinite(numbers).all():
            raise TableError(f"{where}: {key} {list(numbers)} holds a number that is not finite")
    unreadable = np.argwhere(~np.isfinite(values))
    if len(unreadable):
        place = tuple(unreadable[0])
        axes = zip(("index_1", "index_2"), (index_1, index_2), place)
        at = " and ".join(f"{key} {axis[i]:g}" for key, axis, i in axes)
        raise TableError(f"{where}: value {values[place]} at {at} is not a finite number")
    return index_1, index_2, values


def read_tables(path, figures=CONSTRAINT_FIGURES + DELAY_FIGURES):
    """{(cell, pin, related_pin, timing_type, figure): (index_1, index_2, values)} of a Liberty file.

    Values keep the library's units. A table of one axis has an empty index_2
    and one-dimensional values. Conditional arcs (with a when) are left out,
    since the kit gives each of them beside its unconditional default arc.
    """
    path = Path(path)
    if not path.is_file():
        raise TableError(f"missing Liberty file: {path}")
    try:
        library = parse_liberty(path.read_text())
    except (LibertyParserError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: not a readable Liberty file ({error})") from None
    if getattr(library, "group_name", None) != "library":
        raise TableError(f"{path}: the top group is not a library")

    templates = {_text(group.args[0]): group for group in library.get_groups("lu_table_template") if group.args}
    tables = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                if timing.get_attributes("when"):
                    continue
                related = timing.get_attributes("related_pin")
                kinds = timing.get_attributes("timing_type")
                for table in timing.groups:
                    if table.group_name not in figures:
                        continue
                    key = (_text(cell.args[0]), _text(pin.args[0]), _text(related[0]) if related else "",
                           _text(kinds[0]) if kinds else "combinational", table.group_name)
                    where = f"{path}: {' '.join(key[:2])} from {key[2]} ({key[3]}) {key[4]}"
                    if key in tables:
                        raise TableError(f"{where}: given twice")
                    tables[key] = _table(table, templates, where)
    return tables
