# ----------------------------------------------------------------------------
# metastability.py  Balance point, tail fit, T0 and MTBF
# ----------------------------------------------------------------------------

import dataclasses
import math

import numpy as np

from ..measure import Thresholds, crossing_after, edge_name, window
from ..spice.deck import INSTANCE, Point, node, render
from ..spice.runner import SimulationError
from ..stimulus import Stimulus
from . import constraint
from .bisection import Search, SearchError, Terms, lockstep
from .common import CharacterizationError, inverted

SIDES          = ("new", "old")   # where the loop takes the data edge's value, and where it keeps the other
KIND           = "metastability"
TAG            = "tail"
PAIR_TAG       = "tail_pair"
HALF_SUPPLY    = 0.5       # the loop pair's level, an internal one and not a header threshold
DIGITS         = 15        # printed time digits, for offsets of 1e-19 s on a few ns
NANOSECOND     = 1e-9
PICOSECOND     = 1e-12
REFERENCE_LEAD = 10e-12    # the reference measure starts this far ahead of the planned crossing


class MetastabilityError(CharacterizationError):
    """A balance point, tail or fit that gives no figure, named by cell, data edge and side."""


# ---- Data edges ------------------------------------------------------------

@dataclasses.dataclass(frozen=True, eq=False)
class DataEdge:
    """One data edge of one cell, known by its name."""

    cell:   object
    rising: bool

    @property
    def name(self):
        return f"{self.cell.name} {self.cell.data} {edge_name(self.rising)}"

    @property
    def new(self):
        return 1 if self.rising else 0

    def __eq__(self, other):
        return isinstance(other, DataEdge) and self.name == other.name

    def __hash__(self):
        return hash(self.name)


def data_edges(cell):
    return [DataEdge(cell, True), DataEdge(cell, False)]


@dataclasses.dataclass(frozen=True)
class Balance:
    """The last bracket of a balance search: the loop takes the new value at one end and keeps the old at the other."""

    edge:      DataEdge
    capturing: float    # data-to-reference offsets in seconds
    keeping:   float

    @property
    def offset(self):
        return (self.capturing + self.keeping) / 2

    def at(self, side, distance):
        """The offset `distance` from the balance point on one side."""
        if side not in SIDES:
            raise ValueError(f"{self.edge.name}: no side {side!r}")
        sign = 1.0 if self.capturing > self.keeping else -1.0
        return self.offset + (sign if side == "new" else -sign) * distance


# ---- Points ----------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Sample:
    """One point: where its loop pair ended and when it left half the supply, and what Q did."""

    offset:     float           # seconds, data crossing ahead of the reference crossing
    pair:       float           # volts of the pair's differential where the loop opens again or the window ends
    new:        bool | None     # the pair ended on the new value's side, None where it stayed within half the supply
    resolution: float | None    # t_r, seconds from the reference crossing to the pair's last outward crossing
    end:        float           # volts of Q at the window end
    delay:      float | None    # seconds from the reference crossing to Q's last crossing of the output threshold
    settled:    float           # seconds from the reference crossing after which Q stays within the far slew
                                # threshold of the rail it ends at, -inf if it never left and inf if it never came


def _arc(edge, study):
    settings = study.metastability
    return constraint.Arc(edge.cell, "setup", edge.rising, settings.data_slew, settings.clock_slew)


def stimulus(edge, offset, study, header):
    """(Stimulus, reference crossing time) of one data edge at one offset.

    The set-up cycle is the setup point's, with the metastability load, and the
    window runs `window_ns` past the crossing of the reference edge or the end
    of the data edge, whichever is later.
    """
    settings = study.metastability
    arc = _arc(edge, study)
    local = dataclasses.replace(study, constraint_load=settings.load)
    found, _ = constraint.stimulus(arc, offset, local, header)
    thresholds = Thresholds.from_header(header)
    last = found.source(edge.cell.clock).edges[-1]
    share = thresholds.input_rise if arc.reference_level else 1 - thresholds.input_fall
    reference_at = last.start + share * last.ramp
    sources = tuple(dataclasses.replace(source, digits=DIGITS) for source in found.sources)

    # A data edge after the reference, as at a widened keeping end, moves the window's start
    last_end = max(item.start + item.ramp for source in sources for item in source.edges)
    stop = max(reference_at, last_end) + settings.window_ns * NANOSECOND
    return Stimulus(sources, found.load, stop), reference_at


def loop_until(sources, clock, reference_at):
    """End of the loop pair's search: the start of the clock's next edge after the reference crossing,
    where the loop opens again and its pair follows D, or the window end."""
    later = [item.start for item in sources.source(clock).edges if item.start > reference_at]
    return min([sources.stop, *later])


def levels(header):
    """{tag: volts} of Q's crossings that a point prints."""
    thresholds = Thresholds.from_header(header)
    return {"upper": thresholds.upper_rise * thresholds.vdd, "lower": thresholds.lower_fall * thresholds.vdd}


def measures(index, edge, reference_rising, reference_at, until, header, pair_until=None):
    thresholds = Thresholds.from_header(header)
    output = edge.cell.outputs[0]
    output_rising = bool(edge.new) != inverted(edge.cell, output)
    share = thresholds.input_rise if reference_rising else thresholds.input_fall
    output_share = thresholds.output_rise if output_rising else thresholds.output_fall
    first, second = (f"v({INSTANCE}.{node(net)})" for net in edge.cell.loop)
    half = HALF_SUPPLY * thresholds.vdd
    far = levels(header)
    return render("metastability.edge.sp", index=index, tag=TAG, output=node(output),
                  reference=node(edge.cell.clock), since=f"{reference_at:.15e}", until=f"{until:.15e}",
                  reference_since=f"{reference_at - REFERENCE_LEAD:.15e}",
                  input_volts=f"{share * thresholds.vdd:.6g}", reference_edge=edge_name(reference_rising),
                  output_volts=f"{output_share * thresholds.vdd:.6g}", upper_volts=f"{far['upper']:.6g}",
                  lower_volts=f"{far['lower']:.6g}", first=first, second=second,
                  loop_until=f"{until if pair_until is None else pair_until:.15e}",
                  half_volts=f"{half:.6g}", negative_half_volts=f"{-half:.6g}")


@dataclasses.dataclass(frozen=True)
class TailMeasure:
    """Q and the loop pair of one point, which a deck measures with the
    lines of `measures` and a MOTIS run on its waveforms."""

    edge:             DataEdge
    reference_rising: bool
    reference_at:     float    # s, the planned crossing of the reference edge
    until:            float    # s, the window end
    pair_until:       float    # s, where the loop opens again or the window ends

    tags = (TAG, PAIR_TAG)

    def deck(self, index, header):
        return measures(index, self.edge, self.reference_rising, self.reference_at, self.until, header,
                        self.pair_until)

    def printed(self, times, waves, thresholds):
        """{tag: values} of the lines that the deck prints, by straight lines between samples."""
        t, cell = thresholds, self.edge.cell
        output = cell.outputs[0]
        volts = waves[output]
        output_rising = bool(self.edge.new) != inverted(cell, output)
        output_volts = (t.output_rise if output_rising else t.output_fall) * t.vdd
        input_volts = (t.input_rise if self.reference_rising else t.input_fall) * t.vdd
        span = window(times, volts, self.reference_at, self.until)
        high, low = float(span.max()), float(span.min())
        reference = crossing_after(times, waves[cell.clock], input_volts, self.reference_rising,
                                   self.reference_at - REFERENCE_LEAD, cell.clock)
        found = {TAG: {"end": float(span[-1]), "high": high, "low": low, "reference_ps": reference * 1e12}}

        # Last crossings of Q, in either direction and on past the window end, as the deck's
        far = {"upper": t.upper_rise * t.vdd, "lower": t.lower_fall * t.vdd}
        for name, level in (("last", output_volts), *far.items()):
            if high > level > low:
                at = crossing_after(times, volts, level, None, self.reference_at, output, last=True)
                found[f"{TAG}_{name}"] = {"at_ps": at * 1e12}

        # Loop pair from the start of the run
        first, second = cell.loop
        pair = waves[first] - waves[second]
        span = window(times, pair, 0.0, self.pair_until)
        end = float(span[-1])
        found[PAIR_TAG] = {"end": end, "high": float(span.max()), "low": float(span.min())}
        half = HALF_SUPPLY * t.vdd
        for level in (half, -half):
            outward = end > level > float(span.min()) if level > 0 else end < level < float(span.max())
            if outward:
                name = f"the loop pair {first} - {second}"
                at = crossing_after(times, pair, level, None, 0.0, name, last=True, until=self.pair_until)
                found[f"{PAIR_TAG}_last"] = {"at_ps": at * 1e12}
        return found


def _crossing(found, tag, volts, values, where):
    """Seconds of a last crossing printed on its own line, None where the range never spanned `volts`."""
    spans = values["high"] > volts > values["low"]
    printed = found.get(tag)
    if (printed is not None) != spans:
        raise MetastabilityError(f"{where}: the {tag} crossing of {volts:.4g} V and the range {values['low']:.4g} "
                                 f"to {values['high']:.4g} V disagree")
    if printed is None:
        return None
    if "at_ps" not in printed:
        raise MetastabilityError(f"{where}: the {tag} line printed no at_ps")
    return printed["at_ps"] * PICOSECOND


def read(found, edge, offset, header, where=None):
    """A Sample from one point's printed lines, {tag: {key: value}}, its errors named by `where`."""
    where = where or f"{edge.name} at offset {offset!r} s"
    vdd = header.nom_voltage
    for tag, keys in ((TAG, ("end", "high", "low", "reference_ps")), (PAIR_TAG, ("end", "high", "low"))):
        if tag not in found:
            raise MetastabilityError(f"{where}: the point printed no {tag} line")
        for key in keys:
            if key not in found[tag]:
                raise MetastabilityError(f"{where}: the {tag} line printed no {key}")
    output, pair = found[TAG], found[PAIR_TAG]
    reference = output["reference_ps"] * PICOSECOND

    # Q at the output threshold and at the far slew threshold of the rail it ends at
    thresholds = Thresholds.from_header(header)
    high = output["end"] > vdd / 2
    rising = bool(edge.new) != inverted(edge.cell, edge.cell.outputs[0])
    output_volts = (thresholds.output_rise if rising else thresholds.output_fall) * vdd
    last = _crossing(found, f"{TAG}_last", output_volts, output, where)
    far_levels = levels(header)
    crossings = {name: _crossing(found, f"{TAG}_{name}", volts, output, where) for name, volts in far_levels.items()}
    rail = "upper" if high else "lower"
    if (output["end"] > far_levels[rail]) != high or output["end"] == far_levels[rail]:
        settled = math.inf
    elif crossings[rail] is None:
        settled = -math.inf
    else:
        settled = crossings[rail] - reference

    # The loop pair
    half = HALF_SUPPLY * vdd
    resolved = abs(pair["end"]) > half
    stored = pair["end"] > 0
    new = (stored == bool(edge.new)) if resolved else None
    crossing = None
    if resolved:
        spans = pair["low"] < half if stored else pair["high"] > -half
        crossing = found.get(f"{PAIR_TAG}_last")
        if (crossing is not None) != spans:
            raise MetastabilityError(f"{where}: the loop pair's crossing of {'' if stored else '-'}{half:.4g} V and "
                                     f"its range {pair['low']:.4g} to {pair['high']:.4g} V disagree")
        if crossing is not None and "at_ps" not in crossing:
            raise MetastabilityError(f"{where}: the {PAIR_TAG}_last line printed no at_ps")
    elif f"{PAIR_TAG}_last" in found:
        raise MetastabilityError(f"{where}: the loop pair ended within half the supply, {pair['end']:.4g} V, and "
                                 "still printed a last crossing")
    resolution = None if crossing is None else crossing["at_ps"] * PICOSECOND - reference
    return Sample(offset, pair["end"], new, resolution, output["end"],
                  None if last is None else last - reference, settled)


def point_name(edge, side, offset):
    """A point named by cell, data edge, side and offset; side is None in the balance search."""
    where = "balance search" if side is None else f"{side} side"
    return f"{edge.name} {where} at offset {offset!r} s"


def unresolved(edge, side, sample, simulator):
    return (f"{point_name(edge, side, sample.offset)}: the loop pair {' and '.join(edge.cell.loop)} ended at "
            f"{sample.pair:.4g} V under {simulator.label}, within half the supply, so the point is unresolved")


def simulate(requests, study, header, simulator):
    """[Sample] of (data edge, side, offset) requests, all in one batch of decks, side None in the balance search."""
    jobs, point_names = {}, {}
    for edge, side, offset in requests:
        cell, points = jobs.setdefault(edge.cell.name, (edge.cell, []))
        sources, reference_at = stimulus(edge, offset, study, header)
        index = len(points)
        spec = TailMeasure(edge, bool(_arc(edge, study).reference_level), reference_at, sources.stop,
                           loop_until(sources, edge.cell.clock, reference_at))
        points.append(Point(index, sources, spec.deck(index, header), spec.tags,
                            {"edge": edge.name, "side": side, "offset": offset}, (spec,)))
        point_names[(edge.cell.name, index)] = point_name(edge, side, offset)
    names = list(jobs)
    try:
        results = simulator.batch([(KIND, jobs[name][0], jobs[name][1], jobs[name][0].outputs) for name in names])
    except SimulationError as error:
        key = (error.cell, error.point) if error.kind == KIND else None
        if key not in point_names:
            raise
        raise MetastabilityError(f"{point_names[key]}: {error}") from error
    found = dict(zip(names, results))

    samples, position = [], dict.fromkeys(names, 0)
    for edge, side, offset in requests:
        number = position[edge.cell.name]
        position[edge.cell.name] += 1
        values = found.get(edge.cell.name, {}).get(number)
        missing = [tag for tag in (TAG, PAIR_TAG) if tag not in (values or {})]
        if missing:
            raise MetastabilityError(f"{point_name(edge, side, offset)}: the simulator gave no {missing[0]} result "
                                     f"for point {number}")
        samples.append(read(values, edge, offset, header, point_name(edge, side, offset)))
    return samples


# ---- Balance point ---------------------------------------------------------

# The search's passing end is where the loop captures, and its failing end where it keeps
BALANCE_TERMS = Terms(passing="capturing", failing="keeping", passed="captured", failed="kept")

# Far from balance Q settles within the time, and near it Q settles late
WINDOW_TERMS = Terms(passing="far", failing="near", passed="in time", failed="late")


def balance(edges, study, header, simulator):
    """{data edge: Balance} of every edge, searched in lockstep to `resolution_s` and classed by the loop pair."""
    settings = study.metastability
    keeping, capturing = (value * PICOSECOND for value in settings.bracket_ps)
    searches = {edge.name: Search(name=edge.name, passing=capturing, failing=keeping,
                                  resolution=settings.resolution_s, terms=BALANCE_TERMS) for edge in edges}
    by_name = {edge.name: edge for edge in edges}

    # A method with skipping stops where its loop freezes, and one without it cannot freeze
    def evaluate(requests):
        chosen = [(by_name[search.name], None, offset) for search, offset in requests]
        verdicts = []
        for (edge, _, _), sample in zip(chosen, simulate(chosen, study, header, simulator)):
            if sample.new is None and not simulator.freezes:
                raise MetastabilityError(unresolved(edge, None, sample, simulator))
            verdicts.append((sample.new, f"loop pair at {sample.pair:.4g} V"))
        return verdicts

    try:
        lockstep(list(searches.values()), evaluate, settings.widenings)
    except SearchError as error:
        error.add_note(f"Balance points searched by {simulator.label}")
        raise
    return {edge: Balance(edge, searches[edge.name].passing, searches[edge.name].failing) for edge in edges}


# ---- Tail ------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Tail:
    """Resolution times of the loop pair and last crossings of Q on one side of one balance
    point, at rising distances from it."""

    edge:        DataEdge
    side:        str
    distances:   tuple
    resolutions: tuple    # t_r in seconds, None where the pair never came within half the supply
    delays:      tuple    # Q's last crossing in seconds, None where Q did not cross after the reference
    missed:      tuple = ()    # distances at which a MOTIS method did not resolve on this side

    @property
    def name(self):
        return f"{self.edge.name} {self.side} side"

    @property
    def d_star(self):
        """d*(eps), the largest distance that did not resolve on this side, None where every one did."""
        return max(self.missed) if self.missed else None


def tails(balances, distances, study, header, simulator):
    """{(data edge, side): Tail} at the given distances from each balance point, one batch."""
    distances = tuple(sorted(distances))
    requests, keys = [], []
    for edge, found in balances.items():
        for side in SIDES:
            for distance in distances:
                requests.append((edge, side, found.at(side, distance)))
                keys.append((edge, side, distance))
    try:
        samples = simulate(requests, study, header, simulator)
    except Exception as error:
        error.add_note("Raised while simulating the tails of " + ", ".join(
            f"{edge.name} {side} side" for edge in balances for side in SIDES))
        raise
    # Under skipping a frozen loop stays between the rails or, woken by
    # another node, resolves to the other side. A MOTIS method without
    # skipping can resolve to the other side too. Both count toward d*(eps).
    points, missed = {}, {}
    for (edge, side, distance), sample in zip(keys, samples):
        other = sample.new is not None and sample.new != (side == "new")
        listed = (sample.new is None and simulator.freezes) or (other and simulator.lists_other_side)
        if listed:
            missed.setdefault((edge, side), []).append(distance)
            sample = dataclasses.replace(sample, resolution=None, delay=None)
        elif sample.new is None:
            raise MetastabilityError(unresolved(edge, side, sample, simulator))
        elif other:
            raise MetastabilityError(f"{edge.name} {side} side: the point {distance:.3g} s from the balance point "
                                     f"ended {'on' if sample.new else 'off'} the new value under {simulator.label}, "
                                     f"the loop pair at {sample.pair:.4g} V")
        points[(edge, side, distance)] = sample
    return {(edge, side): Tail(edge, side, distances,
                               tuple(points[(edge, side, d)].resolution for d in distances),
                               tuple(points[(edge, side, d)].delay for d in distances),
                               tuple(missed.get((edge, side), ())))
            for edge in balances for side in SIDES}


# ---- Fit -------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Fit:
    """t_r = a - tau ln(d / 1 s) on one side of one data edge, with the side's output lag."""

    edge:      DataEdge
    side:      str
    tau:       float
    a:         float
    residual:  float    # largest distance of a fitted point from the line, seconds
    distances: tuple
    delays:    tuple    # t_r of the fitted points
    lag:       float = 0.0    # seconds from the loop's crossing to Q's, the largest over the fit offsets
    lag_side:  str = ""       # the side whose points gave the lag
    lag_least: float = 0.0    # the least of those delays

    @property
    def name(self):
        return f"{self.edge.name} {self.side} side"

    def delay(self, distance):
        """t_r at a distance from the balance point."""
        return self.a - self.tau * math.log(distance)

    def window(self, settling):
        """Offset band on this side whose Q crosses after `settling` seconds."""
        return math.exp((self.a + self.lag - settling) / self.tau)

    def within(self, bound_ps):
        return self.residual <= bound_ps * PICOSECOND


def line(distances, delays):
    """(tau, a, largest residual) of the least-squares line t = a - tau ln d."""
    if len(distances) != len(delays) or len(distances) < 2:
        raise ValueError(f"a line needs two or more points, not {len(distances)} distances and {len(delays)} delays")
    x = np.log(np.asarray(distances, dtype=float))
    y = np.asarray(delays, dtype=float)
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("a line needs finite positive distances and finite delays")
    slope, intercept = np.polyfit(x, y, 1)
    residual = float(np.max(np.abs(y - (intercept + slope * x))))
    return float(-slope), float(intercept), residual


def fit_line(tail, study):
    """The least-squares Fit of one side before its residual is judged, without its lag."""
    settings = study.metastability
    chosen = [(d, t) for d, t in zip(tail.distances, tail.resolutions) if d in settings.fit_offsets]

    # Only the offsets beyond d*(eps) are fitted
    d_star = tail.d_star
    if d_star is not None:
        chosen = [(d, t) for d, t in chosen if d > d_star]
        if len(chosen) < settings.min_points:
            raise MetastabilityError(f"{tail.name}: tau is not measurable, since the loop did not resolve on this "
                                     f"side out to d*(eps) = {d_star:.3g} s and only {len(chosen)} fit offsets lie "
                                     f"beyond it, fewer than {settings.min_points}")

    # The tail runs outward from the balance point until the pair stops crossing
    used = []
    for distance, resolution in chosen:
        if resolution is None:
            break
        used.append((distance, resolution))
    if len(used) < settings.min_points:
        raise MetastabilityError(f"{tail.name}: the loop pair crossed half the supply after the reference at only "
                                 f"{len(used)} fit offsets next to the balance point, fewer than "
                                 f"{settings.min_points}. " + _figures(chosen))
    distances, delays = zip(*used)
    if any(later >= earlier for earlier, later in zip(delays, delays[1:])):
        raise MetastabilityError(f"{tail.name}: the resolution time does not grow at every step toward the "
                                 f"balance point. " + _figures(used))
    tau, a, residual = line(distances, delays)
    return Fit(tail.edge, tail.side, tau, a, residual, distances, delays)


def judged(found, study):
    """A fitted side whose residual passes the bound, else its error."""
    bound = study.metastability.residual_ps
    if not found.within(bound):
        raise MetastabilityError(f"{found.name}: the fit misses a point by {found.residual / PICOSECOND:.2f} ps, "
                                 f"past the bound of {bound:g} ps, with tau {found.tau / PICOSECOND:.2f} ps. "
                                 + _figures(zip(found.distances, found.delays)))
    return found


def _figures(pairs):
    return "Resolution time " + ", ".join(f"{'none' if t is None else f'{t / PICOSECOND:.2f} ps'} at {d:.3g} s"
                                          for d, t in pairs)


# ---- Output lag ------------------------------------------------------------

def lag_span(tail, study):
    """(least, largest) delay from the loop's crossing to Q's over the fit offsets, None where Q never crossed."""
    lags = [delay - resolution for d, resolution, delay in zip(tail.distances, tail.resolutions, tail.delays)
            if d in study.metastability.fit_offsets and resolution is not None and delay is not None]
    return (min(lags), max(lags)) if lags else None


def side_lag(tail, study):
    """The largest delay from the loop's crossing to Q's over the side's fit offsets, None where Q never crossed."""
    span = lag_span(tail, study)
    return None if span is None else span[1]


def lags(capturing, keeping, study):
    """{side: (lag, side that gave it)} of one data edge from the tails of its two sides.

    Where Q does not cross on the keeping side it shows at most a runt, which
    can still upset the next stage, so that side takes the capturing side's lag.
    """
    new = side_lag(capturing, study)
    if new is None:
        raise MetastabilityError(f"{capturing.name}: Q never crossed the output threshold after the reference at a "
                                 "fit offset, so the output lag cannot be measured")
    old = side_lag(keeping, study)
    return {"new": (new, "new"), "old": (new, "new") if old is None else (old, "old")}


# ---- Check at unseen offsets -----------------------------------------------

DELAY_SHARE = 0.05
DELAY_FLOOR = 2 * PICOSECOND
TAU_SHARE   = 0.05


@dataclasses.dataclass(frozen=True)
class Check:
    """A fitted side against the check offsets that lie inside its fitted range."""

    fit:        Fit
    distances:  tuple
    delays:     tuple
    predicted:  tuple
    tau:        float   # of a line through the check points alone, NaN with fewer than two
    reason:     str     # why the check could not be made, or empty

    @property
    def errors(self):
        return tuple(measured - predicted for measured, predicted in zip(self.delays, self.predicted))

    @property
    def worst(self):
        """(error in seconds, bound in seconds) of the check point furthest past its bound."""
        pairs = [(error, max(DELAY_SHARE * measured, DELAY_FLOOR)) for error, measured in zip(self.errors, self.delays)]
        return max(pairs, key=lambda pair: abs(pair[0]) / pair[1]) if pairs else (math.nan, math.nan)

    @property
    def tau_error(self):
        return (self.tau - self.fit.tau) / self.fit.tau

    @property
    def passed(self):
        error, bound = self.worst
        return not self.reason and abs(error) <= bound and abs(self.tau_error) <= TAU_SHARE


def check(found, tail, study):
    """The Check of a fitted side at the configured check offsets inside its range."""
    low, high = min(found.distances), max(found.distances)
    pairs = [(d, t) for d, t in zip(tail.distances, tail.resolutions)
             if d in study.metastability.check_offsets and low < d < high]
    reason = ""
    if any(t is None for _, t in pairs):
        reason = f"the loop pair did not cross half the supply at a check offset. {_figures(pairs)}"
        pairs = [(d, t) for d, t in pairs if t is not None]
    if len(pairs) < 2:
        reason = reason or f"only {len(pairs)} check offsets lie inside the fitted range {low:.3g} to {high:.3g} s"
    distances = tuple(d for d, _ in pairs)
    delays = tuple(t for _, t in pairs)
    tau = line(distances, delays)[0] if len(pairs) >= 2 else math.nan
    return Check(found, distances, delays, tuple(found.delay(d) for d in distances), tau, reason)


# ---- Failure window, T0 and MTBF -------------------------------------------

def _grouped(fits):
    if not fits:
        raise MetastabilityError("no fitted side, so there is no failure window")
    found = {}
    for fit in fits:
        found.setdefault(fit.edge, []).append(fit)
    return found


def edge_window(fits, settling):
    """W_e(t), the offset band of one data edge whose Q crosses after `settling`, summed over its sides."""
    edges = _grouped(fits)
    if len(edges) != 1:
        raise MetastabilityError("an edge's window takes the sides of one data edge, not of "
                                 + ", ".join(edge.name for edge in edges))
    return sum(fit.window(settling) for fit in fits)


def failure_window(fits, settling):
    """W(t), the mean of the data edges' windows, since the data rate counts transitions of either sense."""
    edges = _grouped(fits)
    return sum(edge_window(sides, settling) for sides in edges.values()) / len(edges)


def mtbf(fits, settling, clock_hz, data_hz):
    """Mean time between failures in seconds, with `data_hz` data transitions a second."""
    for name, value in (("clock rate", clock_hz), ("data rate", data_hz)):
        if not (isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                and value > 0):
            raise MetastabilityError(f"the {name} {value!r} Hz is not a positive number")
    return 1.0 / (clock_hz * data_hz * failure_window(fits, settling))


def t0(fits, settling):
    """T0 that with the largest tau gives the failure window, and so the MTBF, at `settling`."""
    window = failure_window(fits, settling)
    return window * math.exp(settling / max(fit.tau for fit in fits))


# ---- Cells -----------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Result:
    """Balance points, tails, lines and checks of one cell.

    A side's line is kept with its residual even where the residual misses its
    bound, so that the check at unseen offsets still judges it, while the
    cell's figures are given only when every side passed.
    """

    cell:     object
    balances: dict      # {data edge: Balance}
    tails:    dict      # {(data edge, side): Tail}
    fits:     dict      # {(data edge, side): Fit with its lag, or None where the side has no line}
    checks:   dict      # {(data edge, side): Check} of the sides with a line
    errors:   dict      # {(data edge, side) or (data edge, None): error} of what gives no figure

    @property
    def fitted(self):
        if self.errors:
            raise MetastabilityError("; ".join(self.errors.values()))
        return [found for found in self.fits.values() if found is not None]

    @property
    def tau(self):
        return max(found.tau for found in self.fitted)

    def edge_t0(self, edge):
        """T0_e = W_e(0) of one data edge."""
        return edge_window([found for found in self.fitted if found.edge == edge], 0.0)

    def t0(self, scenario):
        return t0(self.fitted, scenario.resolution_ns * NANOSECOND)

    def mtbf(self, scenario, settling=None):
        settling = scenario.resolution_ns * NANOSECOND if settling is None else settling
        return mtbf(self.fitted, settling, scenario.clock_hz, scenario.data_hz)


def result(cell, balances, found_tails, study):
    """The Result of one cell from its balance points and tails."""
    fits, checks, errors = {}, {}, {}
    for edge in data_edges(cell):
        for side in SIDES:
            tail = found_tails[(edge, side)]
            try:
                fits[(edge, side)] = found = fit_line(tail, study)
            except MetastabilityError as error:
                fits[(edge, side)], errors[(edge, side)] = None, str(error)
                continue
            checks[(edge, side)] = check(found, tail, study)
            try:
                judged(found, study)
            except MetastabilityError as error:
                errors[(edge, side)] = str(error)
        try:
            found_lags = lags(found_tails[(edge, "new")], found_tails[(edge, "old")], study)
        except MetastabilityError as error:
            errors[(edge, None)] = str(error)
            continue
        for side in SIDES:
            if fits[(edge, side)] is not None:
                lag, source = found_lags[side]
                least, _ = lag_span(found_tails[(edge, source)], study)
                fits[(edge, side)] = dataclasses.replace(fits[(edge, side)], lag=lag, lag_side=source,
                                                         lag_least=least)
                checks[(edge, side)] = dataclasses.replace(checks[(edge, side)], fit=fits[(edge, side)])
    return Result(cell, {edge: balances[edge] for edge in data_edges(cell)},
                  {key: found_tails[key] for key in fits}, fits, checks, errors)


def characterize_cells(cells, study, header, simulator, balancing=None):
    """{cell name: Result} of several cells, whose searches and tails run together.

    A method with skipping searches its balance points with `balancing`, the
    same method at eps = 0, since its own loop freezes in a band round them.
    """
    edges = [edge for cell in cells for edge in data_edges(cell)]
    balances = balance(edges, study, header, simulator if balancing is None else balancing)
    settings = study.metastability
    found_tails = tails(balances, settings.fit_offsets + settings.check_offsets, study, header, simulator)
    return {cell.name: result(cell, balances, found_tails, study) for cell in cells}


# ---- Direct failure window -------------------------------------------------

WINDOW_RESOLUTION = 0.01   # in ln d, a 1% step of the offset


def settling_inside(fits):
    """A settling time inside the clock-to-Q range of every side, t_r plus lag: the middle of their common span."""
    low = max(min(found.delays) + found.lag for found in fits)
    high = min(max(found.delays) + found.lag for found in fits)
    if not low < high:
        raise MetastabilityError("the fitted sides share no span of clock-to-Q: "
                                 + ", ".join(f"{found.name} {(min(found.delays) + found.lag) / PICOSECOND:.2f} to "
                                             f"{(max(found.delays) + found.lag) / PICOSECOND:.2f} ps"
                                             for found in fits))
    return (low + high) / 2


def final_high(edge, side):
    """Whether Q ends high on one side of a data edge."""
    value = edge.new if side == "new" else 1 - edge.new
    return bool(value) != inverted(edge.cell, edge.cell.outputs[0])


@dataclasses.dataclass(frozen=True)
class Direct:
    """The direct failure window of one side, or why the search gave none."""

    fit:      Fit
    distance: float | None    # offset from the balance point out to which Q settles late
    quiet:    bool            # Q settled in time at every offset seen, the nearest fit offset included
    reason:   str

    @property
    def name(self):
        return self.fit.name


def direct_window(found, settling, study, header, simulator):
    """{(data edge, side): Direct} on each fitted side of a cell's Result: the distance out to
    which Q is not within the far slew threshold of its final rail `settling` after the
    reference, by lockstep bisection on ln d with each offset classed by Q itself."""
    sides = {fit.name: fit for fit in found.fitted}
    searches = [Search(name=name, passing=math.log(max(fit.distances)), failing=math.log(min(fit.distances)),
                       resolution=WINDOW_RESOLUTION, terms=WINDOW_TERMS) for name, fit in sides.items()]

    def evaluate(requests):
        chosen = [sides[search.name] for search, _ in requests]
        points = [(fit.edge, fit.side, found.balances[fit.edge].at(fit.side, math.exp(x)))
                  for fit, (_, x) in zip(chosen, requests)]
        verdicts = []
        for fit, (_, x), sample in zip(chosen, requests, simulate(points, study, header, simulator)):
            high = final_high(fit.edge, fit.side)
            if (sample.end > header.nom_voltage / 2) != high:
                raise MetastabilityError(f"{fit.name}: the point {math.exp(x):.3g} s from the balance point ended "
                                         f"with Q at {sample.end:.4g} V, not at the side's {'high' if high else 'low'}"
                                         " rail")
            text = "never" if sample.settled == math.inf else "throughout" if sample.settled == -math.inf \
                else f"{sample.settled / PICOSECOND:.2f} ps"
            verdicts.append((sample.settled <= settling, f"Q settled {text}"))
        return verdicts

    try:
        lockstep(searches, evaluate, 0)
    except SearchError:
        pass
    # A side is quiet only where Q was in time at every offset seen, the nearest one included
    windows = {}
    for search in searches:
        fit = sides[search.name]
        if search.reason is None:
            windows[(fit.edge, fit.side)] = Direct(fit, math.exp((search.passing + search.failing) / 2), False, "")
        else:
            quiet = bool(search.seen) and all(passed for _, passed, _ in search.seen)
            windows[(fit.edge, fit.side)] = Direct(fit, None, quiet, search.reason)
    return windows


# ---- Growth of the loop pair -----------------------------------------------

GROWTH_TAG   = "growth"
GROWTH_LINE  = 16      # samples on one result line
GROWTH_STEP  = 5e-12
SMALL_SIGNAL = 0.1     # share of the supply where the differential leaves small signal
GROWTH_SPAN  = 2.5     # time constants of growth fitted before that


def growth_measures(index, nodes, times):
    first, second = (f"{INSTANCE}.{node(name)}" for name in nodes)
    lines, tags = [], []
    for start in range(0, len(times), GROWTH_LINE):
        tag = f"{GROWTH_TAG}{start // GROWTH_LINE}"
        chunk = range(start, min(start + GROWTH_LINE, len(times)))
        lines += [f"meas tran {GROWTH_TAG}_{k} find {GROWTH_TAG}_volts at={times[k]:.15e}" for k in chunk]
        values = " ".join(f"v{k}=$&{GROWTH_TAG}_{k}" for k in chunk)
        lines.append(f'echo "tc {index} {tag} {values}"')
        tags.append(tag)
    text = render("metastability.growth.sp", tag=GROWTH_TAG, first=f"v({first})", second=f"v({second})",
                  samples="\n".join(lines))
    return text, tuple(tags)


@dataclasses.dataclass(frozen=True)
class GrowthMeasure:
    """Samples of the differential of two nodes at given times, which a deck
    prints with `growth_measures` and a MOTIS run reads off its waveforms."""

    nodes: tuple
    times: tuple

    @property
    def tags(self):
        return tuple(f"{GROWTH_TAG}{start // GROWTH_LINE}" for start in range(0, len(self.times), GROWTH_LINE))

    def deck(self, index):
        return growth_measures(index, self.nodes, self.times)[0]

    def printed(self, times, waves, thresholds):
        first, second = self.nodes
        volts = np.interp(self.times, times, waves[first] - waves[second])
        return {tag: {f"v{k}": float(volts[k]) for k in range(start, min(start + GROWTH_LINE, len(self.times)))}
                for tag, start in zip(self.tags, range(0, len(self.times), GROWTH_LINE))}


def growth(edge, balance_found, distance, nodes, study, header, simulator):
    """(times after the reference, volts) of the differential of two internal nodes in one
    run `distance` from the balance point on the new side."""
    sources, reference_at = stimulus(edge, balance_found.at("new", distance), study, header)
    count = int((sources.stop - reference_at) / GROWTH_STEP)
    times = [reference_at + k * GROWTH_STEP for k in range(count)]
    spec = GrowthMeasure(tuple(nodes), tuple(times))
    point = Point(0, sources, spec.deck(0), spec.tags, {"edge": edge.name, "distance": distance}, (spec,))
    found, = simulator.batch([("growth", edge.cell, [point], edge.cell.outputs)])
    volts = []
    for k in range(count):
        values = found[0][f"{GROWTH_TAG}{k // GROWTH_LINE}"]
        if f"v{k}" not in values:
            raise MetastabilityError(f"{edge.name}: the growth run printed no sample {k}")
        volts.append(values[f"v{k}"])
    return np.array(times) - reference_at, np.array(volts)


def growth_tau(times, volts, vdd):
    """Time constant of the exponential growth of a differential voltage.

    The fit takes ln |dv/dt| over the GROWTH_SPAN time constants before the
    differential leaves small signal for good, which keeps the decaying mode
    of the clock edge and the large-signal swing out of it.
    """
    times, volts = np.asarray(times, dtype=float), np.asarray(volts, dtype=float)
    if len(times) != len(volts) or len(times) < 8 or not np.all(np.isfinite(volts)):
        raise MetastabilityError("the growth run gave too few or unreadable samples")
    inside = np.flatnonzero(np.abs(volts) <= SMALL_SIGNAL * vdd)
    if len(inside) == 0 or inside[-1] == len(volts) - 1:
        raise MetastabilityError(f"the differential never left small signal, {SMALL_SIGNAL * vdd:g} V, for good")
    slope = np.gradient(volts, times)

    # The growth runs from the last entry into small signal to the exit for good
    end = inside[-1] + 1
    start = end
    while start > 0 and slope[start - 1] * slope[end] > 0 and abs(slope[start - 1]) < abs(slope[start]) \
            and abs(slope[start - 1]) > abs(slope[end]) * math.exp(-GROWTH_SPAN):
        start -= 1
    if end - start < 4:
        raise MetastabilityError(f"only {end - start} samples of steady growth before the differential left "
                                 "small signal")
    rate = np.polyfit(times[start:end], np.log(np.abs(slope[start:end])), 1)[0]
    if not rate > 0:
        raise MetastabilityError(f"the differential does not grow, rate {rate:.4g} per second")
    return 1.0 / rate
