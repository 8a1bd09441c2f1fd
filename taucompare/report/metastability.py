# ----------------------------------------------------------------------------
# metastability.py  Tau tables, summary, second sources and MTBF curves
# ----------------------------------------------------------------------------

import dataclasses
import io
import math
import re

import numpy as np
import pandas as pd

from ..characterize.common import CharacterizationError
from ..characterize.metastability import (NANOSECOND, PICOSECOND, SIDES, MetastabilityError, check_settling,
                                          data_edges, direct_window, growth, growth_tau, simulate)

MOVE_SHARE    = 0.05   # the committed tau may move by 5%
WINDOW_SHARE  = 0.30   # fitted failure window of a side against the direct one
MTBF_SHARE    = 0.30   # MTBF of the fits against the one by hand from the direct windows
GROWTH_SHARE  = 0.20   # tau against the growth of the loop pair
LAG_TAU_SHARE = 0.10   # the lag check's band beyond the residual bound, a share of the side's tau
HEAD_COLUMNS     = ("cell", "data_edge", "side", "tau_ps", "a_ps", "residual_ps", "quiet")
TAIL_COLUMNS     = ("end_s", "end_lag_ps", "edge_t0_s", "cell_tau_ps", "t0_s", "mtbf_s")
FIGURE_COLUMNS   = ("tau_ps", "a_ps", "residual_ps", "edge_t0_s", "cell_tau_ps", "t0_s", "mtbf_s")
POSITIVE_COLUMNS = ("tau_ps", "end_s", "edge_t0_s", "cell_tau_ps", "t0_s", "mtbf_s")
QUIET            = {True: "yes", False: "no"}
LAG_COLUMN       = re.compile(r"^lag_(\d[\d.]*(?:e[+-]?\d+)?)_ps$")


def lag_column(distance):
    """The summary's column of the lag at one fit offset."""
    return f"lag_{distance:g}_ps"


def summary_columns(study):
    return (*HEAD_COLUMNS, *(lag_column(d) for d in study.metastability.fit_offsets), *TAIL_COLUMNS)


# ---- Results table ---------------------------------------------------------

def rows(results, study):
    """One row for each side of each data edge of each cell, with the edge's and the cell's figures."""
    scenario = study.mtbf
    fit_offsets = study.metastability.fit_offsets
    found = []
    for name, result in results.items():
        cell_figures = {"cell_tau_ps": math.nan, "t0_s": math.nan, "mtbf_s": math.nan, "cell_error": ""}
        try:
            cell_figures["cell_tau_ps"] = result.tau / PICOSECOND
            cell_figures |= {"t0_s": result.t0(scenario), "mtbf_s": result.mtbf(scenario)}
        except MetastabilityError as error:
            cell_figures["cell_error"] = str(error)
        for edge in data_edges(result.cell):
            try:
                edge_t0 = result.edge_t0(edge)
            except MetastabilityError:
                edge_t0 = math.nan
            for side in SIDES:
                key = (edge, side)
                fit, check, lag = result.fits.get(key), result.checks.get(key), result.lags.get(key)
                row = {"cell": name, "data_edge": "rise" if edge.rising else "fall", "side": side,
                       "balance_ps": result.balances[edge].offset / PICOSECOND,
                       "tau_ps": math.nan, "a_ps": math.nan, "residual_ps": math.nan, "quiet": "",
                       **{lag_column(d): math.nan for d in fit_offsets},
                       "end_s": result.balances[edge].end_distance, "end_lag_ps": math.nan,
                       "edge_t0_s": edge_t0, "check_worst_ps": math.nan, "check_bound_ps": math.nan,
                       "check_tau_ps": math.nan, "check_tau_error_pct": math.nan, "gate": "",
                       "error": result.errors.get(key, ""), "lag_error": result.lag_errors.get(key, "")}
                if fit is not None:
                    row |= {"tau_ps": fit.tau / PICOSECOND, "a_ps": fit.a / PICOSECOND,
                            "residual_ps": fit.residual / PICOSECOND}
                if lag is not None:
                    row["quiet"] = QUIET[lag.quiet]
                    row |= {lag_column(d): value / PICOSECOND for d, value in lag.points if d in fit_offsets}
                    if lag.end_lag is not None:
                        row["end_lag_ps"] = lag.end_lag / PICOSECOND
                if check is not None:
                    worst, bound = check.worst
                    row |= {"check_worst_ps": worst / PICOSECOND, "check_bound_ps": bound / PICOSECOND,
                            "check_tau_ps": check.tau / PICOSECOND, "check_tau_error_pct": 100 * check.tau_error,
                            "gate": "pass" if check.passed else f"miss {check.reason}".strip()}
                found.append(row | cell_figures | {"clock_hz": scenario.clock_hz, "data_hz": scenario.data_hz,
                                                   "resolution_ns": scenario.resolution_ns})
    return pd.DataFrame(found)


def lag_columns(frame):
    """[(distance, column)] of the lag columns of a table, by rising distance."""
    return sorted((float(match[1]), column) for column in frame.columns if (match := LAG_COLUMN.match(column)))


def _lags_text(row, columns):
    if row["quiet"] == "yes":
        return "quiet"
    given = [f"{row[column]:.2f}" for _, column in columns if not math.isnan(row[column])]
    return " ".join(given) if given else "none"


def render(frame):
    """Plain-text lines of a results table, one a side, then the quiet sides and one line a cell."""
    columns = lag_columns(frame)
    offsets = ", ".join(f"{d:g}" for d, _ in columns)
    lines = [f"{'cell':<16} {'edge':<4} {'side':<4} {'tau ps':>8} {'a ps':>9} {'res ps':>7} {'T0 edge s':>10} "
             f"{'check ps':>9} {'bound ps':>9} {'tau err %':>9}  gate; lag ps at {offsets} s; lag ps at the end point"]
    for _, row in frame.iterrows():
        end = "none" if math.isnan(row["end_lag_ps"]) else f"{row['end_lag_ps']:.2f}"
        lines.append(f"{row['cell']:<16} {row['data_edge']:<4} {row['side']:<4} {row['tau_ps']:>8.2f} "
                     f"{row['a_ps']:>9.2f} {row['residual_ps']:>7.2f} {row['edge_t0_s']:>10.4g} "
                     f"{row['check_worst_ps']:>9.2f} {row['check_bound_ps']:>9.2f} "
                     f"{row['check_tau_error_pct']:>9.2f}  {row['gate'] or 'no line'}; {_lags_text(row, columns)}; "
                     f"{end}")
        if row["lag_error"]:
            lines.append(f"    no lag: {row['lag_error']}")
    quiet = [f"{row['cell']} {row['data_edge']} {row['side']}" for _, row in frame.iterrows() if row["quiet"] == "yes"]
    if quiet:
        lines.append("Quiet sides, which add no window: " + ", ".join(quiet))
    ends = [f"{row['cell']} {row['data_edge']} {row['side']} ({row['end_lag_ps']:.2f} ps)"
            for _, row in frame.iterrows()
            if row["quiet"] == "no" and all(math.isnan(row[column]) for _, column in columns)]
    if ends:
        lines.append("Sides that leave their band only at the balance end point, counted with the lag there: "
                     + ", ".join(ends))
    for name, group in frame.groupby("cell", sort=False):
        first = group.iloc[0]
        if math.isnan(first["t0_s"]):
            tau = "no tau" if math.isnan(first["cell_tau_ps"]) else f"tau {first['cell_tau_ps']:.2f} ps"
            lines.append(f"{name}: {tau}, no T0 or MTBF. {first['cell_error']}")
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
    MTBF are written only when every side has a lag and the windows, the MTBF
    and the lags passed their second sources as well.
    """
    missed = {(check.cell, check.kind) for check in checks if not check.passed}
    complete = [name for name, group in frame.groupby("cell", sort=False)
                if not math.isnan(group.iloc[0]["cell_tau_ps"]) and (group["gate"] == "pass").all()
                and (name, "growth") not in missed]
    blank = [name for name in complete if math.isnan(frame[frame["cell"] == name].iloc[0]["t0_s"])
             or any((name, kind) in missed for kind in T0_KINDS)]
    columns = [*HEAD_COLUMNS, *(column for _, column in lag_columns(frame)), *TAIL_COLUMNS]
    chosen = frame[frame["cell"].isin(complete)][columns].copy()
    chosen.loc[chosen["cell"].isin(blank), list(T0_COLUMNS)] = math.nan
    text = io.StringIO()
    chosen.to_csv(text, index=False, float_format="%.6g")
    return ("".join(f"# {line}\n" for line in provenance) + text.getvalue(),
            sorted(set(frame["cell"]) - set(complete)), blank)


def read_summary(path, fit_offsets=None):
    """The committed summary, every column present, every figure readable and one row a side.

    The T0 columns of a cell are all given or all blank. A cell with T0 says
    of every side whether it is quiet, and a side that is not quiet has a lag.
    Where the configuration's fit offsets are given, the lag columns are
    those of the fit offsets.
    """
    try:
        frame = pd.read_csv(path, comment="#", keep_default_na=False, na_values=[""])
    except FileNotFoundError:
        raise MetastabilityError(f"no committed summary at {path}") from None
    except (pd.errors.ParserError, pd.errors.EmptyDataError, UnicodeDecodeError) as error:
        raise MetastabilityError(f"{path}: unreadable summary ({error})") from None
    missing = [column for column in (*HEAD_COLUMNS, *TAIL_COLUMNS) if column not in frame.columns]
    if missing:
        raise MetastabilityError(f"{path}: the summary has no column {missing[0]}")
    lags = [column for _, column in lag_columns(frame)]
    if not lags:
        raise MetastabilityError(f"{path}: the summary has no column of the lag at a fit offset")
    if fit_offsets is not None:
        wanted = [lag_column(d) for d in fit_offsets]
        if lags != wanted:
            missing = [column for column in wanted if column not in lags]
            raise MetastabilityError(f"{path}: the summary has no column {missing[0]}" if missing else
                                     f"{path}: the summary's lag columns {', '.join(lags)} are not those of the "
                                     f"fit offsets")
    if frame.empty:
        raise MetastabilityError(f"{path}: the summary holds no rows")

    # Figures, each a number where given
    blank = frame[list(T0_COLUMNS)].isna()
    figures = frame[list(FIGURE_COLUMNS)].apply(pd.to_numeric, errors="coerce")
    unreadable = ~np.isfinite(figures.to_numpy(dtype=float, na_value=np.nan))
    unreadable[:, [FIGURE_COLUMNS.index(column) for column in T0_COLUMNS]] &= ~blank.to_numpy()
    optional = frame[[*lags, "end_lag_ps", "end_s"]]
    numbers = optional.apply(pd.to_numeric, errors="coerce")
    if unreadable.any() or (numbers.isna() & optional.notna()).any().any() or \
            not np.isfinite(numbers.to_numpy(dtype=float, na_value=0.0)).all():
        raise MetastabilityError(f"{path}: the summary holds a figure that is not a number")
    frame[list(figures.columns)] = figures
    frame[list(numbers.columns)] = numbers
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

    # Quiet sides and lags
    quiet = frame["quiet"].fillna("")
    given = ~blank["t0_s"]
    if not quiet.isin(("", *QUIET.values())).all() or not quiet[given].isin(QUIET.values()).all():
        row = frame[~quiet.isin(QUIET.values()) & (given | (quiet != ""))].iloc[0]
        raise MetastabilityError(f"{path}: the summary says {row['quiet']!r} of whether {row['cell']} "
                                 f"{row['data_edge']} {row['side']} is quiet, not yes or no")
    lagged = frame[[*lags, "end_lag_ps"]].notna().any(axis=1)
    wrong = frame[((quiet == "yes") & lagged) | ((quiet == "no") & ~lagged)]
    if not wrong.empty:
        row = wrong.iloc[0]
        raise MetastabilityError(f"{path}: the summary gives {row['cell']} {row['data_edge']} {row['side']} as "
                                 f"{'quiet with' if row['quiet'] == 'yes' else 'not quiet without'} a lag")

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
                              # half width in seconds of a lag's band
    fitted:   float | None    # seconds, a failure window, an MTBF, a settling time or a tau
    measured: float | None
    reason:   str = ""        # why the check could not be made
    settling: float | None = None    # seconds, the settling time of a window or an MTBF
    band:     tuple | None = None    # (earliest, latest) seconds, where the measured figure must lie instead
    quiet:    bool = False           # no failure in the model, so the direct figure must be zero
    note:     str = ""               # what the second source found where it gave no figure to compare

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
        if self.quiet:
            return self.measured == 0.0
        if self.band is not None:
            return _figure(self.measured) and self.band[0] <= self.measured <= self.band[1]
        return abs(self.error) <= self.bound

    @property
    def verdict(self):
        if self.passed:
            return "pass"
        if self.reason:
            return f"miss, {self.reason}"
        if self.note:
            return f"miss, {self.note}"
        if self.quiet:
            return "miss, the direct search found a window"
        if math.isnan(self.error):
            return f"miss, no usable figure (fitted {self.fitted!r}, measured {self.measured!r})"
        return "miss"


def _reason(error):
    return " ".join([str(error), *getattr(error, "__notes__", ())])


def _direct_note(direct):
    """Why the direct window of a side that is not quiet in the model is zero, or empty."""
    if direct.reason or direct.distance != 0.0:
        return ""
    if direct.quiet:
        return "no output left its band at the balance end point, so the direct window is zero"
    return (f"the outputs settled at {direct.settled / PICOSECOND:.2f} ps even at the balance end point, so the "
            "direct window is zero")


def _window_checks(name, result, study, header, simulator):
    """The window of each side against its direct search, and the MTBF by hand from the direct
    windows, at the settling time at which the model's window of the cell is `check_window_s`.

    A side quiet in the model must be quiet at its direct balance end point.
    """
    settings, scenario = study.metastability, study.mtbf
    try:
        sides = result.sides
        settling = check_settling(sides, settings.check_window_s, settings.window_ns * NANOSECOND)
        direct = direct_window(result, settling, study, header, simulator)
    except CharacterizationError as error:
        return [Agreement(name, "window", f"{name} failure windows", WINDOW_SHARE, None, None, _reason(error)),
                Agreement(name, "mtbf", f"{name} MTBF", MTBF_SHARE, None, None, _reason(error))]
    found, reasons, windows = [], [], {}
    for side in sides:
        found_side = direct[(side.edge, side.side)]
        title = f"{side.name} failure window at {settling / PICOSECOND:.2f} ps"
        if side.quiet:
            measured, note = 0.0, ""
            if not found_side.quiet and not found_side.distance:
                measured = math.nan
                note = (f"an output left its band at the balance end point and settled at "
                        f"{found_side.settled / PICOSECOND:.2f} ps")
            elif not found_side.quiet:
                measured = found_side.distance
            found.append(Agreement(name, "window", title, WINDOW_SHARE, 0.0, measured, found_side.reason,
                                   settling=settling, quiet=True, note=note))
        else:
            found.append(Agreement(name, "window", title, WINDOW_SHARE, side.window(settling), found_side.distance,
                                   found_side.reason, settling=settling, note=_direct_note(found_side)))
        if found_side.reason:
            reasons.append(found_side.reason)
        elif found_side.distance is not None:
            windows[side.edge] = windows.get(side.edge, 0.0) + found_side.distance

    # MTBF = 1 / (f_clock f_data W), W the mean of the edges' windows
    title = f"{name} MTBF at {settling / PICOSECOND:.2f} ps"
    rates = scenario.clock_hz * scenario.data_hz
    window = sum(windows.values()) / len(data_edges(result.cell))
    if not reasons and not window > 0:
        reasons.append("no direct window of any side")
    measured = None if reasons else 1.0 / (rates * window)
    found.append(Agreement(name, "mtbf", title, MTBF_SHARE, result.mtbf(scenario, settling), measured,
                           "; ".join(reasons), settling=settling))
    return found


def lag_offset(study):
    """The offset of the lag check: the check offset nearest the balance point, which no fit uses."""
    return min(study.metastability.check_offsets)


def _lag_checks(name, result, study, header, simulator):
    """A direct run's t_q on each side that is not quiet against t_r + L_s at the lag offset,
    within the fit's residual bound plus a tenth of the side's tau.

    Where the lag offset lies at or beyond the side's cap, the model has no
    failure there, and the direct run must show no output leaving its band.
    """
    distance = lag_offset(study)
    residual = study.metastability.residual_ps * PICOSECOND
    try:
        sides = [side for side in result.sides if not side.quiet]
        requests = [(side.edge, side.side, result.balances[side.edge].at(side.side, distance)) for side in sides]
        samples = simulate(requests, study, header, simulator)
    except CharacterizationError as error:
        return [Agreement(name, "lag", f"{name} output lags", residual, None, None, _reason(error))]
    found = []
    for side, sample in zip(sides, samples):
        reason = "" if sample.new == (side.side == "new") else \
            f"the loop pair ended at {sample.pair:.4g} V, not on the side's value"
        title = f"{side.name} settling at {distance:.3g} s"
        if side.lag.cap is not None and distance >= side.lag.cap:
            found.append(Agreement(name, "lag", f"{title}, beyond the cap of {side.lag.cap:.3g} s", 0.0, 0.0,
                                   sample.settled if sample.left else 0.0, reason, quiet=True))
            continue
        predicted = side.settling(distance)
        bound = residual + LAG_TAU_SHARE * side.tau
        found.append(Agreement(name, "lag", title, bound, predicted, sample.settled if sample.left else None, reason,
                               band=(predicted - bound, predicted + bound),
                               note="" if sample.left else "no output left its band in the direct run"))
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
        if found.reason or found.note:
            bound = f"band of {found.bound / PICOSECOND:.2f} ps" if found.kind == "lag" else \
                f"bound {100 * found.bound:g}%"
            lines.append(f"{found.name}: {bound}, {found.verdict}")
        elif found.quiet and found.kind == "lag":
            direct = "no output left its band" if found.measured == 0.0 else \
                f"t_q {_scaled(found.measured, PICOSECOND)} ps"
            lines.append(f"{found.name}: no failure in the model, direct {direct}, {found.verdict}")
        elif found.quiet:
            direct = "quiet" if found.measured == 0.0 else f"{found.measured:.4g} s"
            lines.append(f"{found.name}: quiet in the model, direct {direct}, {found.verdict}")
        elif found.kind in ("window", "mtbf"):
            fitted, direct = (f"{value:.4g} s" if _figure(value) else "none"
                              for value in (found.fitted, found.measured))
            source = "direct" if found.kind == "window" else "by hand from the direct windows"
            lines.append(f"{found.name}: fitted {fitted}, {source} {direct}, {error}, bound "
                         f"{100 * found.bound:g}%, {found.verdict}")
        elif found.kind == "lag":
            low, high = (_scaled(value, PICOSECOND) for value in found.band)
            lines.append(f"{found.name}: t_r + L {_scaled(found.fitted, PICOSECOND)} ps, direct t_q "
                         f"{_scaled(found.measured, PICOSECOND)} ps, band {low} to {high} ps, {found.verdict}")
        else:
            lines.append(f"{found.name}: tau {_scaled(found.fitted, PICOSECOND)} ps, loop growth "
                         f"{_scaled(found.measured, PICOSECOND)} ps, {error}, bound {100 * found.bound:g}%, "
                         f"{found.verdict}")
    return lines


# ---- MTBF curve ------------------------------------------------------------

def plot_mtbf(result, scenario, path, note, commit):
    """A small PNG of MTBF over settling time, the scenario marked and the commit named."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    sides = [side for side in result.sides if not side.quiet]
    settling = np.linspace(0.0, 2 * scenario.resolution_ns, 200) * NANOSECOND
    years = 365.25 * 24 * 3600
    mtbf = np.array([result.mtbf(scenario, t) for t in settling])
    marked = result.mtbf(scenario)

    # The settling times of the simulated lag points
    figure, axes = plt.subplots(figsize=(4.8, 3.2), dpi=100)
    times = [side.settling(d) / NANOSECOND for side in sides for d, _ in side.lag.points]
    axes.axvspan(min(times), max(times), color="0.9", label="span of the simulated lag points")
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
    figure.text(0.01, 0.01, f"commit {commit}", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Description": note, "Source": f"commit {commit}"})
    plt.close(figure)
    return path
