# ----------------------------------------------------------------------------
# index_error.py  Interpolation error of the delay index
# ----------------------------------------------------------------------------

import dataclasses

import numpy as np
import pandas as pd

from ..characterize import delay
from ..lookup import bilinear

FIGURES    = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
PICOSECOND = 1e-12


def look_up(slews, loads, values, slew, load):
    """The table's value at a point, refused outside the table, where the look-up would extrapolate."""
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise ValueError(f"slew {slew} and load {load} lie outside the table")
    return bilinear(slews, loads, values, slew, load)


def midpoints(values):
    values = np.asarray(values, float)
    return tuple(float(v) for v in (values[:-1] + values[1:]) / 2)


def table(rows, pin, related_pin, figure, slews, loads):
    chosen = rows[(rows["pin"] == pin) & (rows["related_pin"] == related_pin) & (rows["figure"] == figure)]
    grid = chosen.pivot(index="index_1", columns="index_2", values="value")
    return grid.loc[list(slews), list(loads)].to_numpy()


def measure(cell, study, header, simulate, grid_rows):
    """Rows of the error at every midpoint of the index, in both axes at once."""
    middle = dataclasses.replace(study, slews=midpoints(study.slews), loads=midpoints(study.loads))
    found = pd.DataFrame(delay.characterize(cell, middle, header, simulate))
    rows = []
    for (pin, related), arc in found.groupby(["pin", "related_pin"], sort=False):
        for figure in FIGURES:
            grid = table(grid_rows, pin, related, figure, study.slews, study.loads)
            for _, row in arc[arc["figure"] == figure].iterrows():
                stated = look_up(study.slews, study.loads, grid, row["index_1"], row["index_2"])
                error = stated - row["value"]
                rows.append({"cell": cell.name, "pin": pin, "related_pin": related, "figure": figure,
                             "slew": row["index_1"],
                             "load": row["index_2"], "ngspice": row["value"], "table": stated,
                             "error_pct": 100 * error / row["value"],
                             "error_ps": error * header.seconds / PICOSECOND})
    return pd.DataFrame(rows)


def summary(errors, percent, picoseconds):
    """The worst midpoint of each table, and whether it keeps to the bound."""
    lines = []
    for (cell, pin, related, figure), group in errors.groupby(["cell", "pin", "related_pin", "figure"], sort=False):
        # A point passes within the percentage or the absolute bound, whichever is larger,
        # so its share of the bound is the smaller of its two shares
        share = np.minimum(group["error_pct"].abs() / percent, group["error_ps"].abs() / picoseconds).to_numpy()
        worst = group.iloc[int(np.argmax(share))]
        lines.append({"cell": cell, "pin": pin, "related_pin": related, "figure": figure,
                      "slew": worst["slew"], "load": worst["load"],
                      "error_pct": worst["error_pct"], "error_ps": worst["error_ps"],
                      "share_of_bound": float(share.max()), "within": bool(share.max() <= 1)})
    return pd.DataFrame(lines)
