# ----------------------------------------------------------------------------
# motis_error.py  Errors of the MOTIS methods against ngspice
# ----------------------------------------------------------------------------

import math

import pandas as pd

from ..characterize.common import CharacterizationError

KEYS     = ["cell", "pin", "related_pin", "timing_type", "figure", "index_1", "index_2"]
ARC      = ["cell", "pin", "related_pin", "timing_type", "figure"]
RUN      = ["cell", "related_pin", "index_1", "index_2", "setting"]
WORK     = RUN + ["steps", "updates", "sweeps", "cpu_s"]
FIGURES  = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
            "fall_transition": "transition"}


# ---- Points ----------------------------------------------------------------

def compare(reference, runs, seconds):
    """One row a figure, point and setting: the setting's value, ngspice's and
    the error in ps. `runs` is {setting label: (Setting, rows)} and the rows
    are those of delay.reduce in library time units of `seconds` s."""
    base = pd.DataFrame(reference)
    if base.empty:
        raise CharacterizationError("no ngspice figure to compare with")
    _once(base, "ngspice")
    base = base[KEYS + ["value"]].rename(columns={"value": "ngspice"})
    frames = []
    for label, (setting, rows) in runs.items():
        frame = pd.DataFrame(rows)
        if frame.empty:
            raise CharacterizationError(f"{label}: no figure to compare")
        _once(frame, label)
        joined = frame[KEYS + ["value"]].merge(base, on=KEYS, how="outer", indicator=True)
        unmatched = joined[joined["_merge"] != "both"]
        if not unmatched.empty:
            row = unmatched.iloc[0]
            side = "ngspice" if row["_merge"] == "right_only" else label
            raise CharacterizationError(f"{label}: {row['cell']} {row['pin']} {row['figure']} at "
                                        f"{row['index_1']:g} and {row['index_2']:g} comes only from {side}")
        joined = joined.drop(columns="_merge")
        joined["setting"] = label
        joined["method"] = setting.method
        joined["h_ps"] = setting.h * 1e12
        joined["eps_v"] = setting.eps
        joined["error_ps"] = (joined["value"] - joined["ngspice"]) * seconds * 1e12
        frames.append(joined)
    return pd.concat(frames, ignore_index=True)


def _once(frame, source):
    twice = frame[frame.duplicated(KEYS)]
    if not twice.empty:
        row = twice.iloc[0]
        raise CharacterizationError(f"{source} gave {row['cell']} {row['pin']} {row['figure']} at "
                                    f"{row['index_1']:g} and {row['index_2']:g} twice")


def attach_work(frame, records, points):
    """The node updates, sweeps and CPU seconds of each point's run beside its
    figures. `points` is {(cell, point index): (slew, load, related pin)}."""
    rows = []
    for record in records:
        key = (record["cell"], record["point"])
        if key not in points:
            raise CharacterizationError(f"{record['method']}: a run of {key[0]} point {key[1]} has no point")
        slew, load, related = points[key]
        rows.append({"cell": record["cell"], "related_pin": related, "index_1": slew, "index_2": load,
                     "setting": record["setting"], "steps": record["steps"], "updates": record["updates"],
                     "sweeps": record["sweeps"], "cpu_s": record["cpu_s"]})
    work = pd.DataFrame(rows, columns=WORK)
    twice = work[work.duplicated(RUN)]
    if not twice.empty:
        row = twice.iloc[0]
        raise CharacterizationError(f"{row['setting']}: {row['cell']} at {row['index_1']:g} and "
                                    f"{row['index_2']:g} from {row['related_pin']} ran twice")
    joined = frame.merge(work, on=RUN, how="left")
    if joined["updates"].isna().any():
        row = joined[joined["updates"].isna()].iloc[0]
        raise CharacterizationError(f"{row['setting']}: {row['cell']} at {row['index_1']:g} and "
                                    f"{row['index_2']:g} has figures but no run record")
    return joined


# ---- Split -----------------------------------------------------------------

def worst(values):
    """The value of largest magnitude, with its sign; the first of equal magnitudes."""
    values = list(values)
    if not values:
        raise CharacterizationError("no value to take the worst of")
    for value in values:
        if not math.isfinite(value):
            raise CharacterizationError(f"the worst of {len(values)} values: {value} is not a finite number")
    return max(values, key=abs)


def split(frame, solver_label, reference_label):
    """Per cell, arc and figure, the model error (the reference setting, ita
    at the finest step, against ngspice) and the solver error (the solver
    setting against the reference), each as median and worst in ps."""
    for label in (solver_label, reference_label):
        if label not in set(frame["setting"]):
            raise CharacterizationError(f"the error split needs the setting {label}, which did not run")
    solver = frame[frame["setting"] == solver_label].set_index(KEYS)
    reference = frame[frame["setting"] == reference_label].set_index(KEYS)
    if set(solver.index) != set(reference.index):
        raise CharacterizationError(f"{solver_label} and {reference_label} ran other points")
    reference = reference.loc[solver.index]
    parts = pd.DataFrame({"model_ps": reference["error_ps"],
                          "solver_ps": solver["error_ps"] - reference["error_ps"]}).reset_index()
    rows = []
    for arc, group in parts.groupby(ARC, sort=False):
        rows.append(dict(zip(ARC, arc)) | {
            "points": len(group),
            "model_median_ps": group["model_ps"].median(), "model_worst_ps": worst(group["model_ps"]),
            "solver_median_ps": group["solver_ps"].median(), "solver_worst_ps": worst(group["solver_ps"])})
    return pd.DataFrame(rows)


def render_split(table):
    lines = [f"{'cell':<16} {'arc':<18} {'figure':<16} {'points':>6} {'model median':>13} {'model worst':>12} "
             f"{'solver median':>14} {'solver worst':>13}"]
    for _, row in table.iterrows():
        arc = f"{row['related_pin']} to {row['pin']}"
        lines.append(f"{row['cell']:<16} {arc:<18} {row['figure']:<16} {row['points']:>6} "
                     f"{row['model_median_ps']:>10.2f} ps {row['model_worst_ps']:>9.2f} ps "
                     f"{row['solver_median_ps']:>11.2f} ps {row['solver_worst_ps']:>10.2f} ps")
    return lines


# ---- Settings --------------------------------------------------------------

def summary(frame):
    """Per cell and setting, the error against ngspice and the work a point."""
    rows = []
    for (cell, label), group in frame.groupby(["cell", "setting"], sort=False):
        runs = group.drop_duplicates(["related_pin", "index_1", "index_2"])
        rows.append({"cell": cell, "setting": label, "figures": len(group), "points": len(runs),
                     "median_ps": group["error_ps"].median(), "worst_ps": worst(group["error_ps"]),
                     "updates": runs["updates"].mean(), "sweeps": runs["sweeps"].mean(),
                     "cpu_s": runs["cpu_s"].mean()})
    return pd.DataFrame(rows)


def render_summary(table):
    lines = [f"{'cell':<16} {'setting':<32} {'points':>6} {'median':>10} {'worst':>10} {'updates':>10} "
             f"{'sweeps':>9} {'CPU s':>8}"]
    for _, row in table.iterrows():
        lines.append(f"{row['cell']:<16} {row['setting']:<32} {row['points']:>6} {row['median_ps']:>7.2f} ps "
                     f"{row['worst_ps']:>7.2f} ps {row['updates']:>10.0f} {row['sweeps']:>9.0f} "
                     f"{row['cpu_s']:>8.3f}")
    return lines
