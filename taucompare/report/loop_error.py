# ----------------------------------------------------------------------------
# loop_error.py  Setup, hold and tau of the MOTIS methods
# ----------------------------------------------------------------------------

import math

import pandas as pd

from ..characterize.common import CharacterizationError
from ..characterize.metastability import SIDES, data_edges
from . import metastability as tau_report
from .motis_error import worst

PICOSECOND = 1e-12
KEYS       = ["cell", "pin", "related_pin", "timing_type", "figure", "index_1", "index_2"]
KINDS      = ("setup", "hold")
SIDE_KEYS  = ["cell", "data_edge", "side"]


# ---- Setup and hold --------------------------------------------------------

def reference_constraints(results):
    """{KEYS: value} of the setup and hold rows of an ngspice results table."""
    if not set(KEYS + ["value"]) <= set(results.columns):
        raise CharacterizationError("the ngspice results table has no setup and hold columns")
    chosen = results[results["timing_type"].fillna("").str.startswith(KINDS)]
    if chosen.empty:
        raise CharacterizationError("the ngspice results table holds no setup or hold row")
    twice = chosen[chosen.duplicated(KEYS)]
    if not twice.empty:
        row = twice.iloc[0]
        raise CharacterizationError(f"the ngspice results give {row['cell']} {row['timing_type']} {row['figure']} "
                                    f"at {row['index_1']:g} and {row['index_2']:g} twice")
    return {tuple(row[key] for key in KEYS): float(row["value"]) for _, row in chosen.iterrows()}


def constraint_frame(values, stopped, setting, reference, seconds):
    """One row an arc: the setting's value, ngspice's and the error in ps, or
    the reason where the setting's search stopped. Values are in s and the
    reference in library time units of `seconds` s."""
    rows = []
    for arc in [*values, *stopped]:
        key = (arc.cell.name, arc.cell.data, arc.cell.clock, arc.timing_type, arc.figure, arc.data_slew,
               arc.clock_slew)
        if key not in reference:
            raise CharacterizationError(f"{setting.label}: ngspice has no {arc.name}")
        ngspice = reference[key] * seconds / PICOSECOND
        value = values[arc] / PICOSECOND if arc in values else math.nan
        rows.append(dict(zip(KEYS, key)) | {
            "kind": arc.kind, "setting": setting.label, "method": setting.method, "h_ps": setting.h / PICOSECOND,
            "eps_v": setting.eps, "value_ps": value, "ngspice_ps": ngspice, "error_ps": value - ngspice,
            "stopped": stopped.get(arc, "")})
    if not rows:
        raise CharacterizationError(f"{setting.label}: no setup or hold to compare")
    return pd.DataFrame(rows)


def constraint_summary(frame):
    """Error of each cell, constraint and setting over its arcs, and the searches that stopped."""
    rows = []
    for (cell, kind, label), group in frame.groupby(["cell", "kind", "setting"], sort=False):
        found = group["error_ps"].dropna()
        rows.append({"cell": cell, "kind": kind, "setting": label, "arcs": len(group),
                     "stopped": int((group["stopped"] != "").sum()),
                     "median_ps": found.median() if len(found) else math.nan,
                     "worst_ps": worst(found) if len(found) else math.nan})
    return pd.DataFrame(rows)


def render_constraints(summary):
    lines = [f"{'cell':<16} {'constraint':<10} {'setting':<28} {'arcs':>5} {'stopped':>8} {'median ps':>10} "
             f"{'worst ps':>9}"]
    for row in summary.itertuples():
        lines.append(f"{row.cell:<16} {row.kind:<10} {row.setting:<28} {row.arcs:>5} {row.stopped:>8} "
                     f"{row.median_ps:>10.2f} {row.worst_ps:>9.2f}")
    return lines


# ---- Tau -------------------------------------------------------------------

def tau_frame(results, study, setting, reference):
    """One row a side of each data edge: the setting's tau, d*(eps) and fit,
    ngspice's tau from its metastability table and the error in percent."""
    frame = tau_report.rows(results, study)
    if not set(SIDE_KEYS + ["tau_ps"]) <= set(reference.columns):
        raise CharacterizationError("the ngspice metastability table has no tau by side")
    base = reference[SIDE_KEYS + ["tau_ps", "cell_tau_ps"]].rename(
        columns={"tau_ps": "ngspice_tau_ps", "cell_tau_ps": "ngspice_cell_tau_ps"})
    joined = frame.merge(base, on=SIDE_KEYS, how="left")
    if joined["ngspice_tau_ps"].isna().any():
        row = joined[joined["ngspice_tau_ps"].isna()].iloc[0]
        raise CharacterizationError(f"{setting.label}: ngspice gives no tau of {row['cell']} after a "
                                    f"{row['data_edge']} on the {row['side']} side")
    d_star = {}
    for name, result in results.items():
        for edge in data_edges(result.cell):
            for side in SIDES:
                found = result.tails[(edge, side)].d_star
                d_star[(name, "rise" if edge.rising else "fall", side)] = math.nan if found is None else found
    joined["d_star_s"] = [d_star[key] for key in zip(joined["cell"], joined["data_edge"], joined["side"])]
    joined["setting"] = setting.label
    joined["method"] = setting.method
    joined["h_ps"] = setting.h / PICOSECOND
    joined["eps_v"] = setting.eps
    joined["tau_error_pct"] = 100 * (joined["tau_ps"] - joined["ngspice_tau_ps"]) / joined["ngspice_tau_ps"]
    joined["cell_tau_error_pct"] = 100 * (joined["cell_tau_ps"] - joined["ngspice_cell_tau_ps"]) \
        / joined["ngspice_cell_tau_ps"]
    return joined


def render_tau(frame):
    lines = [f"{'cell':<16} {'D':<4} {'side':<4} {'setting':<28} {'tau ps':>7} {'ngspice':>8} {'error %':>8} "
             f"{'d* s':>9} {'residual ps':>12}  note"]
    for row in frame.itertuples():
        d_star = "none" if math.isnan(row.d_star_s) else f"{row.d_star_s:.3g}"
        note = row.error.split(": ", 1)[-1] if row.error else ""
        lines.append(f"{row.cell:<16} {row.data_edge:<4} {row.side:<4} {row.setting:<28} {row.tau_ps:>7.2f} "
                     f"{row.ngspice_tau_ps:>8.2f} {row.tau_error_pct:>8.2f} {d_star:>9} {row.residual_ps:>12.2f}  "
                     f"{note[:90]}")
    return lines
