# ----------------------------------------------------------------------------
# metastability.py  Tau tables, summary, second sources and MTBF curves
# ----------------------------------------------------------------------------

import dataclasses
import io
import math

import numpy as np
import pandas as pd

from ..characterize.common import CharacterizationError
from ..characterize.metastability import (NANOSECOND, PICOSECOND, SIDES, MetastabilityError, data_edges,
                                          direct_window, edge_window, growth, growth_tau,
                                          settling_inside, simulate)

MOVE_SHARE   = 0.05   # the committed tau may move by 5%
WINDOW_SHARE = 0.30   # fitted failure window of a data edge against the direct one
MTBF_SHARE   = 0.30   # MTBF of the fits against the one by hand from the direct windows
GROWTH_SHARE = 0.20   # tau against the growth of the loop pair
SUMMARY_COLUMNS  = ("cell", "data_edge", "side", "tau_ps", "a_ps", "residual_ps", "lag_ps", "edge_t0_s",
                    "cell_tau_ps", "t0_s", "mtbf_s")
FIGURE_COLUMNS   = ("tau_ps", "a_ps", "residual_ps", "lag_ps", "edge_t0_s", "cell_tau_ps", "t0_s", "mtbf_s")
POSITIVE_COLUMNS = ("tau_ps", "edge_t0_s", "cell_tau_ps", "t0_s", "mtbf_s")


# ---- Results table ---------------------------------------------------------

def rows(results, study):
    """One row for each side of each data edge of each cell, with the edge's and the cell's figures."""
    scenario = study.mtbf
    found = []
    for name, result in results.items():
        try:
            cell_figures = {"cell_tau_ps": result.tau / PICOSECOND, "t0_s": result.t0(scenario),
                            "mtbf_s": result.mtbf(scenario), "cell_error": ""}
        except MetastabilityError as error:
            cell_figures = {"cell_tau_ps": math.nan, "t0_s": math.nan, "mtbf_s": math.nan, "cell_error": str(error)}
        for edge in data_edges(result.cell):
            try:
                edge_t0 = result.edge_t0(edge)
            except MetastabilityError:
                edge_t0 = math.nan
            for side in SIDES:
                fit = result.fits.get((edge, side))
                check = result.checks.get((edge, side))
                error = result.errors.get((edge, side), result.errors.get((edge, None), ""))
                row = {"cell": name, "data_edge": "rise" if edge.rising else "fall", "side": side,
                       "balance_ps": result.balances[edge].offset / PICOSECOND,
                       "tau_ps": math.nan, "a_ps": math.nan, "residual_ps": math.nan, "lag_ps": math.nan,
                       "lag_side": "", "edge_t0_s": edge_t0, "check_worst_ps": math.nan,
                       "check_bound_ps": math.nan, "check_tau_ps": math.nan, "check_tau_error_pct": math.nan,
                       "gate": "", "error": error}
                if fit is not None:
                    row |= {"tau_ps": fit.tau / PICOSECOND, "a_ps": fit.a / PICOSECOND,
                            "residual_ps": fit.residual / PICOSECOND}
                    if fit.lag_side:
                        row |= {"lag_ps": fit.lag / PICOSECOND, "lag_side": fit.lag_side}
                if check is not None:
                    worst, bound = check.worst
                    row |= {"check_worst_ps": worst / PICOSECOND, "check_bound_ps": bound / PICOSECOND,
                            "check_tau_ps": check.tau / PICOSECOND, "check_tau_error_pct": 100 * check.tau_error,
                            "gate": "pass" if check.passed else f"miss {check.reason}".strip()}
                found.append(row | cell_figures | {"clock_hz": scenario.clock_hz, "data_hz": scenario.data_hz,
                                                   "resolution_ns": scenario.resolution_ns})
    return pd.DataFrame(found)


def render(frame):
    """Plain-text lines of a results table, one a side, then one a cell."""
    lines = [f"{'cell':<16} {'edge':<4} {'side':<4} {'tau ps':>8} {'a ps':>9} {'res ps':>7} {'lag ps':>8} "
             f"{'T0 edge s':>10} {'check ps':>9} {'bound ps':>9} {'tau err %':>9}  gate"]
    for _, row in frame.iterrows():
        lag = f"{row['lag_ps']:>8.2f}" if row["lag_side"] == row["side"] else \
            f"{row['lag_ps']:>7.2f}*" if row["lag_side"] else f"{math.nan:>8.2f}"
        lines.append(f"{row['cell']:<16} {row['data_edge']:<4} {row['side']:<4} {row['tau_ps']:>8.2f} "
                     f"{row['a_ps']:>9.2f} {row['residual_ps']:>7.2f} {lag} {row['edge_t0_s']:>10.4g} "
                     f"{row['check_worst_ps']:>9.2f} {row['check_bound_ps']:>9.2f} "
                     f"{row['check_tau_error_pct']:>9.2f}  {row['gate'] or 'no line'}")
    if (frame["lag_side"].ne("") & frame["lag_side"].ne(frame["side"])).any():
        lines.append("* the side takes the lag of the new side, since Q did not cross on it")
    for name, group in frame.groupby("cell", sort=False):
        first = group.iloc[0]
        if math.isnan(first["t0_s"]):
            lines.append(f"{name}: no tau, T0 or MTBF. {first['cell_error']}")
        else:
            lines.append(f"{name}: tau {first['cell_tau_ps']:.2f} ps, T0 {first['t0_s']:.4g} s, MTBF "
                         f"{first['mtbf_s']:.4g} s at {first['resolution_ns']:g} ns, {first['clock_hz']:.4g} Hz "
                         f"clock and {first['data_hz']:.4g} transitions a second of data")
    return lines


# ---- Committed summary -----------------------------------------------------

T0_COLUMNS = ("edge_t0_s", "t0_s", "mtbf_s")   # left blank for a cell whose failure window missed its check
T0_KINDS   = ("window", "mtbf", "lag")          # the second sources of T0, MTBF and the lag


def summary(frame, provenance, checks=()):
    """(text, cells left out, cells without T0) of the committed summary.

    A cell is written when every side fitted and passed its gate and its tau
    agrees with the growth of its loop. Its T0, the T0 of each edge and its
    MTBF are written only when the windows, the MTBF and the lags passed
    their second sources as well.
    """
    missed = {(check.cell, check.kind) for check in checks if not check.passed}
    complete = [name for name, group in frame.groupby("cell", sort=False)
                if not math.isnan(group.iloc[0]["t0_s"]) and (group["gate"] == "pass").all()
                and (name, "growth") not in missed]
    blank = [name for name in complete if any((name, kind) in missed for kind in T0_KINDS)]
    chosen = frame[frame["cell"].isin(complete)][list(SUMMARY_COLUMNS)].copy()
    chosen.loc[chosen["cell"].isin(blank), list(T0_COLUMNS)] = math.nan
    text = io.StringIO()
    chosen.to_csv(text, index=False, float_format="%.6g")
    return ("".join(f"# {line}\n" for line in provenance) + text.getvalue(),
            sorted(set(frame["cell"]) - set(complete)), blank)


def read_summary(path):
    """The committed summary, every column present, every figure readable and one row a side.

    The T0 columns of a cell are all given or all blank.
    """
    try:
        frame = pd.read_csv(path, comment="#", keep_default_na=False, na_values=[""])
    except FileNotFoundError:
        raise MetastabilityError(f"no committed summary at {path}") from None
    except (pd.errors.ParserError, pd.errors.EmptyDataError, UnicodeDecodeError) as error:
        raise MetastabilityError(f"{path}: unreadable summary ({error})") from None
    missing = [column for column in SUMMARY_COLUMNS if column not in frame.columns]
    if missing:
        raise MetastabilityError(f"{path}: the summary has no column {missing[0]}")
    if frame.empty:
        raise MetastabilityError(f"{path}: the summary holds no rows")
    blank = frame[list(T0_COLUMNS)].isna()
    figures = frame[list(FIGURE_COLUMNS)].apply(pd.to_numeric, errors="coerce")
    unreadable = ~np.isfinite(figures.to_numpy(dtype=float, na_value=np.nan))
    unreadable[:, [FIGURE_COLUMNS.index(column) for column in T0_COLUMNS]] &= ~blank.to_numpy()
    if unreadable.any():
        raise MetastabilityError(f"{path}: the summary holds a figure that is not a number")
    frame[list(figures.columns)] = figures
    partial = [name for name, rows_of_cell in blank.groupby(frame["cell"])
               if rows_of_cell.to_numpy().any() and not rows_of_cell.to_numpy().all()]
    if partial:
        raise MetastabilityError(f"{path}: the summary gives some T0 figures of {partial[0]} and leaves others blank")

    # Signs of the figures
    for column in POSITIVE_COLUMNS:
        left_blank = frame[column].isna() if column in T0_COLUMNS else False
        if not ((frame[column] > 0) | left_blank).all():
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
    """A figure of one cell from the fits against its second source, with the bound on their share."""

    cell:     str
    kind:     str             # "window", "mtbf", "lag" or "growth"
    name:     str             # what is compared
    bound:    float           # largest share of the fitted figure off the second source, or the
                              # widening in seconds of a lag's band
    fitted:   float | None    # seconds, a failure window, an MTBF, a crossing of Q or a tau
    measured: float | None
    reason:   str = ""        # why the check could not be made
    sides:    tuple = ()      # (side name, fitted, direct or None, note) of a window, printed and not judged alone
    settling: float | None = None    # seconds, the settling time of a window or an MTBF
    band:     tuple | None = None    # (earliest, latest) seconds, where the measured figure must lie instead

    @property
    def error(self):
        """Share of the fitted figure off the second source, NaN where either figure is unusable."""
        if not (_figure(self.fitted) and _figure(self.measured)):
            return math.nan
        return share(self.fitted, self.measured)

    @property
    def passed(self):
        if self.reason:
            return False
        if self.band is not None:
            return _figure(self.measured) and self.band[0] <= self.measured <= self.band[1]
        return abs(self.error) <= self.bound

    @property
    def verdict(self):
        if self.passed:
            return "pass"
        if self.reason:
            return f"miss, {self.reason}"
        if math.isnan(self.error):
            return f"miss, no usable figure (fitted {self.fitted!r}, measured {self.measured!r})"
        return "miss"


def _reason(error):
    return " ".join([str(error), *getattr(error, "__notes__", ())])


QUIET_NOTE = "Q settles in time even at the nearest fit offset, counted by design and not judged"


def quiet_by_design(direct):
    """A side where Q settles in time even at the nearest fit offset and whose lag is the other
    side's: the model counts it as a failure by design (a runt can upset the next stage),
    while Q itself shows none."""
    return direct.quiet and direct.fit.lag_side != direct.fit.side


def _window_checks(name, result, study, header, simulator):
    """The window of each data edge against its direct search, and the MTBF by hand from
    the direct windows, at one settling time inside every fitted side.

    Both are judged on the sides where Q itself fails. A side that the model
    counts by design while Q settles in time there is printed with its fitted
    window, and not judged.
    """
    scenario = study.mtbf
    try:
        fits = result.fitted
        settling = settling_inside(fits)
        direct = direct_window(result, settling, study, header, simulator)
    except CharacterizationError as error:
        return [Agreement(name, "window", f"{name} failure windows", WINDOW_SHARE, None, None, _reason(error)),
                Agreement(name, "mtbf", f"{name} MTBF", MTBF_SHARE, None, None, _reason(error))]
    found, fitted_windows, direct_windows, reasons = [], [], [], []
    for edge in data_edges(result.cell):
        sides = [direct[(fit.edge, fit.side)] for fit in fits if fit.edge == edge]
        judged = [side for side in sides if side.distance is not None]
        failed = [side for side in sides if side.distance is None and not quiet_by_design(side)]
        printed = tuple((side.name, side.fit.window(settling), side.distance,
                         QUIET_NOTE if quiet_by_design(side) else "no direct window") for side in sides)
        title = f"{edge.name} failure window at {settling / PICOSECOND:.2f} ps"
        if failed or not judged:
            reason = "; ".join(side.reason for side in failed) or "Q fails on neither side"
            reasons.append(reason)
            found.append(Agreement(name, "window", title, WINDOW_SHARE, None, None, reason, printed, settling))
            continue
        fitted = edge_window([side.fit for side in judged], settling)
        measured = sum(side.distance for side in judged)
        fitted_windows.append(fitted)
        direct_windows.append(measured)
        found.append(Agreement(name, "window", title, WINDOW_SHARE, fitted, measured, "", printed, settling))

    # MTBF = 1 / (f_clock f_data W), W the mean of the edges' windows
    title = f"{name} MTBF at {settling / PICOSECOND:.2f} ps"
    if reasons:
        found.append(Agreement(name, "mtbf", title, MTBF_SHARE, None, None, "; ".join(reasons), settling=settling))
        return found
    rates = scenario.clock_hz * scenario.data_hz
    found.append(Agreement(name, "mtbf", title, MTBF_SHARE, len(fitted_windows) / (rates * sum(fitted_windows)),
                           len(direct_windows) / (rates * sum(direct_windows)), settling=settling))
    return found


def lag_offset(study):
    """The offset of the lag check: the middle check offset, which no fit uses."""
    offsets = sorted(study.metastability.check_offsets)
    return offsets[len(offsets) // 2]


def _lag_checks(name, result, study, header, simulator):
    """Q's crossing on the new side of each data edge in a direct run against t_r + L from the fit.

    The lag is the largest over the fit offsets, so the crossing at an unseen
    offset must lie between t_r plus the least and t_r plus the largest lag,
    widened by the fit's residual bound on each end.
    """
    distance = lag_offset(study)
    widening = study.metastability.residual_ps * PICOSECOND
    try:
        fits = {fit.edge: fit for fit in result.fitted if fit.side == "new"}
        requests = [(edge, "new", result.balances[edge].at("new", distance)) for edge in fits]
        samples = simulate(requests, study, header, simulator)
    except CharacterizationError as error:
        return [Agreement(name, "lag", f"{name} output lags", widening, None, None, _reason(error))]
    found = []
    for (edge, _, _), sample in zip(requests, samples):
        fit = fits[edge]
        resolution = fit.delay(distance)
        found.append(Agreement(name, "lag", f"{fit.name} Q crossing at {distance:.3g} s", widening,
                               resolution + fit.lag, sample.delay,
                               "" if sample.delay is not None else "Q did not cross the output threshold",
                               band=(resolution + fit.lag_least - widening, resolution + fit.lag + widening)))
    return found


def _growth_checks(name, result, study, header, simulator):
    """tau of each fitted side against the growth of the loop pair after its data edge."""

    # Nearest the balance point, the differential stays small longest
    distance = min(study.metastability.fit_offsets)
    found = []
    try:
        fits = result.fitted
        for edge, balance in result.balances.items():
            sides = [fit for fit in fits if fit.edge == edge]
            times, volts = growth(edge, balance, distance, result.cell.loop, study, header, simulator)
            measured = growth_tau(times, volts, header.nom_voltage)
            found += [Agreement(name, "growth", fit.name, GROWTH_SHARE, fit.tau, measured) for fit in sides]
    except CharacterizationError as error:
        return [Agreement(name, "growth", f"{name} loop growth", GROWTH_SHARE, None, None, _reason(error))]
    return found


def second_source_checks(results, study, header, simulator):
    """[Agreement] of the second sources of every cell in {cell name: Result}.

    A check that cannot be made, as where a search or the growth fit fails,
    is a missed row with its reason, so the caller can judge every cell before
    writing anything.
    """
    found = []
    for name, result in results.items():
        found += _window_checks(name, result, study, header, simulator)
        found += _lag_checks(name, result, study, header, simulator)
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
        bound = f"widening {found.bound / PICOSECOND:g} ps" if found.kind == "lag" else f"bound {100 * found.bound:g}%"
        if found.reason:
            lines.append(f"{found.name}: {bound}, {found.verdict}")
        elif found.kind in ("window", "mtbf"):
            fitted, direct = (f"{value:.4g} s" if _figure(value) else "none"
                              for value in (found.fitted, found.measured))
            source = "direct" if found.kind == "window" else "by hand from the direct windows"
            lines.append(f"{found.name}: fitted {fitted}, {source} {direct}, {error}, {bound}, {found.verdict}")
        elif found.kind == "lag":
            low, high = (_scaled(value, PICOSECOND) for value in found.band)
            lines.append(f"{found.name}: t_r + L {_scaled(found.fitted, PICOSECOND)} ps, direct "
                         f"{_scaled(found.measured, PICOSECOND)} ps, {error}, band {low} to {high} ps, "
                         f"{found.verdict}")
        else:
            lines.append(f"{found.name}: tau {_scaled(found.fitted, PICOSECOND)} ps, loop growth "
                         f"{_scaled(found.measured, PICOSECOND)} ps, {error}, {bound}, {found.verdict}")
        for side, side_fitted, side_direct, note in found.sides:
            if side_direct is None:
                lines.append(f"    {side}: fitted {side_fitted:.4g} s, {note}")
            else:
                lines.append(f"    {side}: fitted {side_fitted:.4g} s, direct {side_direct:.4g} s, "
                             f"{100 * share(side_fitted, side_direct):+.2f}%, not judged alone")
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
    mtbf = np.array([result.mtbf(scenario, t) for t in settling])
    marked = result.mtbf(scenario)

    # Clock-to-Q of a fitted point is its resolution time plus the side's lag
    figure, axes = plt.subplots(figsize=(4.8, 3.2), dpi=100)
    low = min(min(fit.delays) + fit.lag for fit in fits) / NANOSECOND
    high = max(max(fit.delays) + fit.lag for fit in fits) / NANOSECOND
    axes.axvspan(low, high, color="0.9", label="span of the fitted clock-to-Q")
    axes.semilogy(settling / NANOSECOND, mtbf / years, color="C0")
    axes.plot([scenario.resolution_ns], [marked / years], "o", color="C3")
    axes.annotate(f"{marked / years:.3g} years at {scenario.resolution_ns:g} ns",
                  (scenario.resolution_ns, marked / years), textcoords="offset points", xytext=(-120, 8),
                  fontsize=7)
    axes.set_xlabel("settling time after the clock edge (ns)")
    axes.set_ylabel("MTBF (years)")
    axes.set_title(f"{result.cell.name}, {scenario.clock_hz / 1e6:g} MHz clock, "
                   f"{scenario.data_hz / 1e6:g} M data transitions a second", fontsize=8)
    axes.grid(True, which="major", linewidth=0.4)
    axes.legend(loc="lower right", fontsize=7)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Description": note})
    plt.close(figure)
    return path
