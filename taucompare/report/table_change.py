# ----------------------------------------------------------------------------
# table_change.py  Setup and hold tables before and after a change
# ----------------------------------------------------------------------------

import math

import numpy as np
import pandas as pd

from ..characterize.common import CharacterizationError
from ..lookup import CONSTRAINT_FIGURES, read_tables

KEY     = ("cell", "timing_type", "figure", "index_1", "index_2")
COLUMNS = (*KEY, "before_ps", "after_ps", "change_ps", "within")


def _frame(entries, resolution_ps):
    frame = pd.DataFrame(entries, columns=list(COLUMNS[:-1]))

    # Two searches end within one resolution of each other, which the
    # difference of their printed values meets only to rounding
    frame["within"] = frame["change_ps"].abs().round(6) <= resolution_ps
    return frame


def _changes(before, after, name_before, name_after, resolution_ps):
    """Entries of two {key: ps} maps, which must hold the same keys and finite values."""
    for missing, left, right in ((sorted(set(before) - set(after)), name_after, name_before),
                                 (sorted(set(after) - set(before)), name_before, name_after)):
        if missing:
            raise CharacterizationError(f"{left} has no entry {' '.join(map(str, missing[0]))}, which {right} has")
    if not before:
        raise CharacterizationError(f"{name_before} holds no setup or hold entry")
    entries = []
    for key in sorted(before):
        old, new = before[key], after[key]
        if not (math.isfinite(old) and math.isfinite(new)):
            raise CharacterizationError(f"{' '.join(map(str, key))}: {old!r} before and {new!r} after, "
                                        "not both numbers")
        entries.append((*key, old, new, new - old))
    return _frame(entries, resolution_ps)


def compare_rows(before, after, resolution_ps, seconds=1e-9):
    """Change of each constraint entry between two sets of results rows, values in `seconds`."""
    def entries(rows):
        found = {}
        for row in rows:
            key = tuple(row[name] for name in KEY)
            if key in found:
                raise CharacterizationError(f"{' '.join(map(str, key))} is given twice")
            found[key] = row["value"] * seconds * 1e12
        return found
    return _changes(entries(before), entries(after), "before", "after", resolution_ps)


def compare_libraries(before, after, resolution_ps):
    """Change of each constraint entry between two Liberty files in ns."""
    def entries(path):
        found = {}
        for (cell, _, _, timing_type, figure), (index_1, index_2, values) in read_tables(path, CONSTRAINT_FIGURES).items():
            values = np.asarray(values, dtype=float)
            for row, data in enumerate(index_1):
                for column, clock in enumerate(index_2):
                    found[(cell, timing_type, figure, float(data), float(clock))] = values[row, column] * 1e3
        return found
    return _changes(entries(before), entries(after), str(before), str(after), resolution_ps)


def render(changes, resolution_ps):
    """Lines of the largest change of each table, then a last line of PASS or FAIL."""
    lines = [f"{'cell':<16} {'timing type':<13} {'figure':<16} {'entries':>7} {'largest ps':>11} {'at slews':>16}"]
    for (cell, timing_type, figure), group in changes.groupby(["cell", "timing_type", "figure"], sort=True):
        worst = group.loc[group["change_ps"].abs().idxmax()]
        lines.append(f"{cell:<16} {timing_type:<13} {figure:<16} {len(group):>7} {worst['change_ps']:>+11.3f} "
                     f"{worst['index_1']:>7g} {worst['index_2']:>8g}")
    outside = int((~changes["within"]).sum())
    verdict = "PASS" if outside == 0 else "FAIL"
    lines.append(f"{verdict}: {len(changes) - outside} of {len(changes)} entries within the resolution of "
                 f"{resolution_ps:g} ps")
    return lines
