# ----------------------------------------------------------------------------
# metastability.py  Tau tables, summary, MTBF curves and the tau check
# ----------------------------------------------------------------------------

import io
import math

import numpy as np
import pandas as pd

from ..characterize.metastability import (MASTER, NANOSECOND, PICOSECOND, SIDES, MetastabilityError, data_edges,
                                          direct_window, failure_window, growth, growth_tau, settling_inside)

MOVE_SHARE   = 0.05   # the committed tau may move by 5%
WINDOW_SHARE = 0.30   # T0 against the direct failure window
GROWTH_SHARE = 0.20   # tau against the growth of the master latch
SUMMARY_COLUMNS = ("cell", "data_edge", "side", "tau_ps", "a_ps", "residual_ps", "t0_s", "mtbf_s")


# ---- Results table ---------------------------------------------------------

def rows(results, study):
    """One row for each side of each data edge of each cell, with the cell's figures."""
    scenario = study.mtbf
    found = []
    for name, result in results.items():
        try:
            cell_figures = {"cell_tau_ps": result.tau / PICOSECOND, "t0_s": result.t0,
                            "mtbf_s": result.mtbf(scenario)}
        except MetastabilityError:
            cell_figures = {"cell_tau_ps": math.nan, "t0_s": math.nan, "mtbf_s": math.nan}
        for edge in data_edges(result.cell):
            for side in SIDES:
                fit = result.fits.get((edge, side))
                check = result.checks.get((edge, side))
                error = result.errors.get((edge, side), "")
                row = {"cell": name, "data_edge": "rise" if edge.rising else "fall", "side": side,
                       "balance_ps": result.balances[edge].offset / PICOSECOND,
                       "tail": fit is not None, "tau_ps": math.nan, "a_ps": math.nan, "residual_ps": math.nan,
                       "check_worst_ps": math.nan, "check_bound_ps": math.nan, "check_tau_ps": math.nan,
                       "check_tau_error_pct": math.nan, "gate": "", "error": error}
                if fit is not None:
                    row |= {"tau_ps": fit.tau / PICOSECOND, "a_ps": fit.a / PICOSECOND,
                            "residual_ps": fit.residual / PICOSECOND}
                if check is not None:
                    worst, bound = check.worst
                    row |= {"check_worst_ps": worst / PICOSECOND, "check_bound_ps": bound / PICOSECOND,
                            "check_tau_ps": check.tau / PICOSECOND, "check_tau_error_pct": 100 * check.tau_error,
                            "gate": "pass" if check.passed else f"miss {check.reason}".strip()}
                found.append(row | cell_figures | {"clock_hz": scenario.clock_hz, "data_hz": scenario.data_hz,
                                                   "resolution_ns": scenario.resolution_ns})
    return pd.DataFrame(found)


def render(frame):
    """Plain-text lines of a results table, one a side."""
    lines = [f"{'cell':<16} {'edge':<4} {'side':<4} {'tau ps':>8} {'a ps':>9} {'res ps':>7} {'check ps':>9} "
             f"{'bound ps':>9} {'tau err %':>9}  gate"]
    for _, row in frame.iterrows():
        lines.append(f"{row['cell']:<16} {row['data_edge']:<4} {row['side']:<4} {row['tau_ps']:>8.2f} "
                     f"{row['a_ps']:>9.2f} {row['residual_ps']:>7.2f} {row['check_worst_ps']:>9.2f} "
                     f"{row['check_bound_ps']:>9.2f} {row['check_tau_error_pct']:>9.2f}  "
                     f"{row['gate'] or 'no tail'}")
    for name, group in frame.groupby("cell", sort=False):
        first = group.iloc[0]
        if math.isnan(first["t0_s"]):
            reasons = [text for text in group["error"] if text]
            lines.append(f"{name}: no tau, T0 or MTBF. {' '.join(reasons)}")
        else:
            lines.append(f"{name}: tau {first['cell_tau_ps']:.2f} ps, T0 {first['t0_s']:.4g} s, MTBF "
                         f"{first['mtbf_s']:.4g} s at {first['resolution_ns']:g} ns, {first['clock_hz']:.4g} Hz "
                         f"clock and {first['data_hz']:.4g} Hz data")
    return lines


# ---- Committed summary -----------------------------------------------------

def summary(frame, provenance):
    """Text of the committed summary: the fitted sides of the cells with every figure and a passed gate."""
    chosen = frame[frame["tail"]]
    complete = [name for name, group in frame.groupby("cell", sort=False)
                if not math.isnan(group.iloc[0]["t0_s"]) and (group[group["tail"]]["gate"] == "pass").all()]
    chosen = chosen[chosen["cell"].isin(complete)]
    table = chosen[list(SUMMARY_COLUMNS)]
    text = io.StringIO()
    table.to_csv(text, index=False, float_format="%.6g")
    return "".join(f"# {line}\n" for line in provenance) + text.getvalue(), \
        sorted(set(frame["cell"]) - set(complete))


def read_summary(path):
    """The committed summary, every column present and every figure readable."""
    try:
        frame = pd.read_csv(path, comment="#")
    except FileNotFoundError:
        raise MetastabilityError(f"no committed summary at {path}") from None
    except (pd.errors.ParserError, pd.errors.EmptyDataError, UnicodeDecodeError) as error:
        raise MetastabilityError(f"{path}: unreadable summary ({error})") from None
    missing = [column for column in SUMMARY_COLUMNS if column not in frame.columns]
    if missing:
        raise MetastabilityError(f"{path}: the summary has no column {missing[0]}")
    figures = frame[["tau_ps", "a_ps", "t0_s"]].apply(pd.to_numeric, errors="coerce")
    if frame.empty or not np.all(np.isfinite(figures.to_numpy(dtype=float, na_value=np.nan))):
        raise MetastabilityError(f"{path}: the summary holds no rows or a figure that is not a number")
    frame[list(figures.columns)] = figures
    return frame


def moves(committed, result):
    """[(side name, committed tau, tau now, move)] of each side of one cell with a line, against the summary.

    A side with a line now but not in the summary, or the reverse, is a move
    of infinite size, since the set of tails itself changed. A line that
    misses its residual bound still gives its tau here, and the caller judges
    the cell's errors apart.
    """
    rows_of_cell = committed[committed["cell"] == result.cell.name]
    if rows_of_cell.empty:
        raise MetastabilityError(f"the committed summary holds no row of {result.cell.name}")
    before = {(row["data_edge"], row["side"]): row["tau_ps"] * PICOSECOND for _, row in rows_of_cell.iterrows()}
    now = {("rise" if found.edge.rising else "fall", found.side): found.tau
           for found in result.fits.values() if found is not None}
    found = []
    for key in sorted(set(before) | set(now)):
        name = f"{result.cell.name} {result.cell.data} {key[0]} {key[1]} side"
        old, new = before.get(key, math.nan), now.get(key, math.nan)
        move = (new - old) / old if key in before and key in now else math.inf
        found.append((name, old, new, move))
    return found


# ---- Second sources --------------------------------------------------------

def second_sources(result, study, header, simulator):
    """The direct failure window at one settling time, and, for a cell whose master
    latch nodes are known, the growth tau of each data edge against its fitted sides.

    Returns {"window": (settling, direct, fitted), "growth": [(side name, fitted tau, growth tau)]}.
    """
    fits = result.fitted
    settling = settling_inside(fits)
    direct = direct_window(result, settling, study, header, simulator)
    found = {"window": (settling, sum(direct.values()), failure_window(fits, settling)), "growth": []}
    nodes = MASTER.get(result.cell.name)
    if nodes is None:
        return found
    distance = study.metastability.fit_offsets[0]
    for edge, balance in result.balances.items():
        times, volts = growth(edge, balance, distance, nodes, study, header, simulator)
        measured = growth_tau(times, volts, header.nom_voltage)
        found["growth"] += [(fit.name, fit.tau, measured) for fit in fits if fit.edge == edge]
    return found


def share(measured, reference):
    return (measured - reference) / reference


def render_second_sources(found):
    settling, direct, fitted = found["window"]
    error = share(fitted, direct)
    lines = [f"failure window at {settling / PICOSECOND:.2f} ps: fitted {fitted:.4g} s, direct {direct:.4g} s, "
             f"{100 * error:+.2f}% (bound {100 * WINDOW_SHARE:g}%)"]
    for name, fitted_tau, measured in found["growth"]:
        lines.append(f"{name}: tau {fitted_tau / PICOSECOND:.2f} ps, master growth {measured / PICOSECOND:.2f} ps, "
                     f"{100 * share(fitted_tau, measured):+.2f}% (bound {100 * GROWTH_SHARE:g}%)")
    return lines


# ---- MTBF curve ------------------------------------------------------------

def plot_mtbf(result, scenario, path, note):
    """A small PNG of MTBF over settling time, the scenario marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fits = result.fitted
    settling = np.linspace(0.0, 2 * scenario.resolution_ns, 200) * NANOSECOND
    years = 365.25 * 24 * 3600
    mtbf = np.array([1.0 / (scenario.clock_hz * scenario.data_hz * sum(fit.window(t) for fit in fits))
                     for t in settling])
    marked = result.mtbf(scenario)

    figure, axes = plt.subplots(figsize=(4.8, 3.2), dpi=100)
    low = min(min(fit.delays) for fit in fits) / NANOSECOND
    high = max(max(fit.delays) for fit in fits) / NANOSECOND
    axes.axvspan(low, high, color="0.9", label="span of the fitted clock-to-Q")
    axes.semilogy(settling / NANOSECOND, mtbf / years, color="C0")
    axes.plot([scenario.resolution_ns], [marked / years], "o", color="C3")
    axes.annotate(f"{marked / years:.3g} years at {scenario.resolution_ns:g} ns",
                  (scenario.resolution_ns, marked / years), textcoords="offset points", xytext=(-120, 8),
                  fontsize=7)
    axes.set_xlabel("settling time after the clock edge (ns)")
    axes.set_ylabel("MTBF (years)")
    axes.set_title(f"{result.cell.name}, {scenario.clock_hz / 1e6:g} MHz clock, "
                   f"{scenario.data_hz / 1e6:g} MHz data", fontsize=8)
    axes.grid(True, which="major", linewidth=0.4)
    axes.legend(loc="lower right", fontsize=7)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Description": note})
    plt.close(figure)
    return path
