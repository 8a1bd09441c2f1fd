# ----------------------------------------------------------------------------
# metastability.py  Tau tables, summary, second sources and MTBF curves
# ----------------------------------------------------------------------------

import dataclasses
import io
import math

import numpy as np
import pandas as pd

from ..characterize.common import CharacterizationError
from ..characterize.metastability import (MASTER, NANOSECOND, PICOSECOND, SIDES, MetastabilityError, data_edges,
                                          direct_window, failure_window, growth, growth_tau, settling_inside)

MOVE_SHARE   = 0.05   # the committed tau may move by 5%
WINDOW_SHARE = 0.30   # fitted failure window against the direct one
GROWTH_SHARE = 0.20   # tau against the growth of the master latch
SUMMARY_COLUMNS  = ("cell", "data_edge", "side", "tau_ps", "a_ps", "residual_ps", "t0_s", "mtbf_s")
FIGURE_COLUMNS   = ("tau_ps", "a_ps", "residual_ps", "t0_s", "mtbf_s")
POSITIVE_COLUMNS = ("tau_ps", "t0_s", "mtbf_s")


# ---- Results table ---------------------------------------------------------

def rows(results, study):
    """One row for each side of each data edge of each cell, with the cell's figures."""
    scenario = study.mtbf
    found = []
    for name, result in results.items():
        try:
            cell_figures = {"cell_tau_ps": result.tau / PICOSECOND, "t0_s": result.t0,
                            "mtbf_s": result.mtbf(scenario), "cell_error": ""}
        except MetastabilityError as error:
            cell_figures = {"cell_tau_ps": math.nan, "t0_s": math.nan, "mtbf_s": math.nan, "cell_error": str(error)}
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
            lines.append(f"{name}: no tau, T0 or MTBF. {first['cell_error']}")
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
    """The committed summary, every column present, every figure readable and one row a side."""
    try:
        frame = pd.read_csv(path, comment="#")
    except FileNotFoundError:
        raise MetastabilityError(f"no committed summary at {path}") from None
    except (pd.errors.ParserError, pd.errors.EmptyDataError, UnicodeDecodeError) as error:
        raise MetastabilityError(f"{path}: unreadable summary ({error})") from None
    missing = [column for column in SUMMARY_COLUMNS if column not in frame.columns]
    if missing:
        raise MetastabilityError(f"{path}: the summary has no column {missing[0]}")
    figures = frame[list(FIGURE_COLUMNS)].apply(pd.to_numeric, errors="coerce")
    if frame.empty or not np.all(np.isfinite(figures.to_numpy(dtype=float, na_value=np.nan))):
        raise MetastabilityError(f"{path}: the summary holds no rows or a figure that is not a number")
    frame[list(figures.columns)] = figures

    # Signs of the figures
    for column in POSITIVE_COLUMNS:
        if not (frame[column] > 0).all():
            raise MetastabilityError(f"{path}: the summary holds a {column} that is not positive")
    if not (frame["residual_ps"] >= 0).all():
        raise MetastabilityError(f"{path}: the summary holds a negative residual_ps")

    # One row a side
    strange = frame[~frame["data_edge"].isin(("rise", "fall")) | ~frame["side"].isin(SIDES)]
    if not strange.empty:
        row = strange.iloc[0]
        raise MetastabilityError(f"{path}: the summary names data edge {row['data_edge']!r} and side "
                                 f"{row['side']!r}, not rise or fall and {' or '.join(SIDES)}")
    repeated = frame[frame.duplicated(["cell", "data_edge", "side"])]
    if not repeated.empty:
        row = repeated.iloc[0]
        raise MetastabilityError(f"{path}: the summary holds {row['cell']} {row['data_edge']} {row['side']} "
                                 "more than once")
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

def share(measured, reference):
    return (measured - reference) / reference


def _figure(value):
    return isinstance(value, (int, float, np.floating)) and not isinstance(value, bool) \
        and math.isfinite(value) and value > 0


@dataclasses.dataclass(frozen=True)
class Agreement:
    """A fitted figure of one cell against its second source, with the bound on their share."""

    cell:     str
    kind:     str             # "window" or "growth"
    name:     str             # what is compared
    bound:    float           # largest share of the fitted figure off the second source
    fitted:   float | None    # seconds, a failure window or a tau
    measured: float | None
    reason:   str = ""        # why the check could not be made
    sides:    tuple = ()      # (side name, fitted, direct) of a window, printed and not judged
    settling: float | None = None    # seconds, the settling time of a window

    @property
    def error(self):
        """Share of the fitted figure off the second source, NaN where either figure is unusable."""
        if not (_figure(self.fitted) and _figure(self.measured)):
            return math.nan
        return share(self.fitted, self.measured)

    @property
    def passed(self):
        return not self.reason and abs(self.error) <= self.bound

    @property
    def verdict(self):
        if self.passed:
            return "pass"
        if self.reason:
            return f"miss, {self.reason}"
        if math.isnan(self.error):
            return f"miss, no usable figure (fitted {self.fitted!r}, measured {self.measured!r})"
        return "miss"


def _window_name(cell, settling):
    return f"{cell} failure window at {settling / PICOSECOND:.2f} ps"


def _reason(error):
    return " ".join([str(error), *getattr(error, "__notes__", ())])


def _window_check(name, result, study, header, simulator):
    """The failure window against its direct search, at a settling time inside every fitted side."""
    try:
        fits = result.fitted
        settling = settling_inside(fits)
        direct = direct_window(result, settling, study, header, simulator)
        fitted = failure_window(fits, settling)
    except CharacterizationError as error:
        return Agreement(name, "window", f"{name} failure window", WINDOW_SHARE, None, None, _reason(error))
    sides = tuple((fit.name, fit.window(settling), direct[(fit.edge, fit.side)]) for fit in fits)
    return Agreement(name, "window", _window_name(name, settling), WINDOW_SHARE, fitted, sum(direct.values()),
                     sides=sides, settling=settling)


def _growth_checks(name, result, study, header, simulator):
    """tau of each fitted side against the growth of its master latch, none where the
    nodes of the master latch are not known."""
    nodes = MASTER.get(result.cell.name)
    if nodes is None:
        return []

    # Nearest the balance point, the differential stays small longest
    distance = min(study.metastability.fit_offsets)
    found = []
    try:
        fits = result.fitted
        for edge, balance in result.balances.items():
            sides = [fit for fit in fits if fit.edge == edge]
            if not sides:
                continue
            times, volts = growth(edge, balance, distance, nodes, study, header, simulator)
            measured = growth_tau(times, volts, header.nom_voltage)
            found += [Agreement(name, "growth", fit.name, GROWTH_SHARE, fit.tau, measured) for fit in sides]
    except CharacterizationError as error:
        return [Agreement(name, "growth", f"{name} master growth", GROWTH_SHARE, None, None, _reason(error))]
    return found


def second_source_checks(results, study, header, simulator):
    """[Agreement] of the second sources of every cell in {cell name: Result}.

    A check that cannot be made, as where a search or the growth fit fails,
    is a missed row with its reason, so the caller can judge every cell before
    writing anything.
    """
    found = []
    for name, result in results.items():
        found.append(_window_check(name, result, study, header, simulator))
        found += _growth_checks(name, result, study, header, simulator)
    return found


def all_passed(checks):
    """True only where there is a check and every one passed."""
    checks = list(checks)
    return bool(checks) and all(found.passed for found in checks)


def _scaled(value, unit):
    return f"{value / unit:.2f}" if _figure(value) else "none"


def render_checks(checks):
    """Plain-text lines of second-source checks, one a row with its verdict."""
    lines = []
    for found in checks:
        error = "none" if math.isnan(found.error) else f"{100 * found.error:+.2f}%"
        if found.reason:
            lines.append(f"{found.name}: bound {100 * found.bound:g}%, {found.verdict}")
        elif found.kind == "window":
            fitted, direct = (f"{value:.4g} s" if _figure(value) else "none"
                              for value in (found.fitted, found.measured))
            lines.append(f"{found.name}: fitted {fitted}, direct {direct}, {error}, "
                         f"bound {100 * found.bound:g}%, {found.verdict}")
            for side, side_fitted, side_direct in found.sides:
                lines.append(f"    {side}: fitted {side_fitted:.4g} s, direct {side_direct:.4g} s, "
                             f"{100 * share(side_fitted, side_direct):+.2f}%, not judged alone")
        else:
            lines.append(f"{found.name}: tau {_scaled(found.fitted, PICOSECOND)} ps, master growth "
                         f"{_scaled(found.measured, PICOSECOND)} ps, {error}, bound {100 * found.bound:g}%, "
                         f"{found.verdict}")
    for cell in dict.fromkeys(found.cell for found in checks):
        if not any(found.cell == cell and found.kind == "growth" for found in checks):
            lines.append(f"{cell}: growth not checked, since the nodes of its master latch are "
                         "not known")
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
