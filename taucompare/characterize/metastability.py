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

    @property
    def end_distance(self):
        """The distance of either end of the last bracket from the balance point."""
        return abs(self.capturing - self.keeping) / 2

    def end(self, side):
        """The end of the last bracket on one side, the longest hang simulated there."""
        if side not in SIDES:
            raise ValueError(f"{self.edge.name}: no side {side!r}")
        return self.capturing if side == "new" else self.keeping

    def at(self, side, distance):
        """The offset `distance` from the balance point on one side."""
        if side not in SIDES:
            raise ValueError(f"{self.edge.name}: no side {side!r}")
        sign = 1.0 if self.capturing > self.keeping else -1.0
        return self.offset + (sign if side == "new" else -sign) * distance


# ---- Points ----------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Settling:
    """What one output of the cell did after the reference crossing."""

    output:  str
    left:    bool     # it left the far slew band of its old rail
    settled: float    # seconds from the reference crossing to its last entry into the far slew band
                      # of its final rail, -inf where it was inside throughout, inf where it ends outside


@dataclasses.dataclass(frozen=True)
class Sample:
    """One point: where its loop pair ended and when it left half the supply, and what the outputs did."""

    offset:     float           # seconds, data crossing ahead of the reference crossing
    pair:       float           # volts of the pair's differential where the loop opens again or the window ends
    new:        bool | None     # the pair ended on the new value's side, None where it stayed within half the supply
    resolution: float | None    # t_r, seconds from the reference crossing to the pair's last outward crossing
    outputs:    tuple = ()      # Settling of each output of the cell

    @property
    def left(self):
        """Whether any output left the far slew band of its old rail."""
        return any(found.left for found in self.outputs)

    @property
    def settled(self):
        """t_q, the latest settling of the outputs that left their band, None where none did."""
        times = [found.settled for found in self.outputs if found.left]
        return max(times) if times else None

    def late(self, settling):
        """Whether the point fails at a settling time: an output left its band and is not settled by then."""
        return self.left and self.settled > settling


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
    """{band: volts} of the far slew thresholds, the upper one of the high rail's band and the lower one of the
    low rail's."""
    thresholds = Thresholds.from_header(header)
    return {"upper": thresholds.upper_rise * thresholds.vdd, "lower": thresholds.lower_fall * thresholds.vdd}


def output_tag(output):
    return f"{TAG}_{output}"


def old_high(edge, output):
    """Whether an output stands at its high rail before the data edge."""
    return bool(1 - edge.new) != inverted(edge.cell, output)


def measures(index, edge, reference_rising, reference_at, until, header, pair_until=None):
    thresholds = Thresholds.from_header(header)
    share = thresholds.input_rise if reference_rising else thresholds.input_fall
    first, second = (f"v({INSTANCE}.{node(net)})" for net in edge.cell.loop)
    half = HALF_SUPPLY * thresholds.vdd
    far = levels(header)
    since = f"{reference_at:.15e}"
    outputs = "\n".join(render("metastability.output.sp", index=index, tag=output_tag(output), output=node(output),
                               since=since, until=f"{until:.15e}", upper_volts=f"{far['upper']:.6g}",
                               lower_volts=f"{far['lower']:.6g}")
                        for output in edge.cell.outputs)
    return render("metastability.edge.sp", index=index, tag=TAG, outputs=outputs, reference=node(edge.cell.clock),
                  reference_since=f"{reference_at - REFERENCE_LEAD:.15e}",
                  input_volts=f"{share * thresholds.vdd:.6g}", reference_edge=edge_name(reference_rising),
                  first=first, second=second, loop_until=f"{until if pair_until is None else pair_until:.15e}",
                  half_volts=f"{half:.6g}", negative_half_volts=f"{-half:.6g}")


@dataclasses.dataclass(frozen=True)
class TailMeasure:
    """The outputs and the loop pair of one point, which a deck measures with
    the lines of `measures` and a MOTIS run on its waveforms."""

    edge:             DataEdge
    reference_rising: bool
    reference_at:     float    # s, the planned crossing of the reference edge
    until:            float    # s, the window end
    pair_until:       float    # s, where the loop opens again or the window ends

    @property
    def tags(self):
        return (TAG, *(output_tag(output) for output in self.edge.cell.outputs), PAIR_TAG)

    def deck(self, index, header):
        return measures(index, self.edge, self.reference_rising, self.reference_at, self.until, header,
                        self.pair_until)

    def printed(self, times, waves, thresholds):
        """{tag: values} of the lines that the deck prints, by straight lines between samples."""
        t, cell = thresholds, self.edge.cell
        input_volts = (t.input_rise if self.reference_rising else t.input_fall) * t.vdd
        reference = crossing_after(times, waves[cell.clock], input_volts, self.reference_rising,
                                   self.reference_at - REFERENCE_LEAD, cell.clock)
        found = {TAG: {"reference_ps": reference * 1e12}}

        # Last crossings of each far slew threshold, either way and on past the window end, as the deck's
        far = {"upper": t.upper_rise * t.vdd, "lower": t.lower_fall * t.vdd}
        for output in cell.outputs:
            volts = waves[output]
            span = window(times, volts, self.reference_at, self.until)
            high, low = float(span.max()), float(span.min())
            tag = output_tag(output)
            found[tag] = {"end": float(span[-1]), "high": high, "low": low}
            for name, level in far.items():
                if high > level > low:
                    at = crossing_after(times, volts, level, None, self.reference_at, output, last=True)
                    found[f"{tag}_{name}"] = {"at_ps": at * 1e12}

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


def _lines(found, tag, keys, where, what):
    if tag not in found:
        raise MetastabilityError(f"{where}: the point printed no {tag} line{what}")
    for key in keys:
        if key not in found[tag]:
            raise MetastabilityError(f"{where}: the {tag} line printed no {key}")
    return found[tag]


def settling_of(found, edge, output, reference, header, where):
    """The Settling of one output from its band lines."""
    values = _lines(found, output_tag(output), ("end", "high", "low"), where, f", the band lines of {output}")
    far = levels(header)
    crossings = {name: _crossing(found, f"{output_tag(output)}_{name}", volts, values, where)
                 for name, volts in far.items()}
    left = values["low"] < far["upper"] if old_high(edge, output) else values["high"] > far["lower"]

    # The band of the rail it ends at, entered last after the reference
    high = values["end"] > header.nom_voltage / 2
    band = "upper" if high else "lower"
    if (values["end"] > far[band]) != high or values["end"] == far[band]:
        settled = math.inf
    elif crossings[band] is None:
        settled = -math.inf
    else:
        settled = crossings[band] - reference
    return Settling(output, left, settled)


def read(found, edge, offset, header, where=None):
    """A Sample from one point's printed lines, {tag: {key: value}}, its errors named by `where`."""
    where = where or f"{edge.name} at offset {offset!r} s"
    vdd = header.nom_voltage
    reference = _lines(found, TAG, ("reference_ps",), where, "")["reference_ps"] * PICOSECOND
    pair = _lines(found, PAIR_TAG, ("end", "high", "low"), where, "")
    outputs = tuple(settling_of(found, edge, output, reference, header, where) for output in edge.cell.outputs)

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
    return Sample(offset, pair["end"], new, resolution, outputs)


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
class End:
    """The balance end point of one side, the longest hang simulated there."""

    distance:   float
    resolution: float | None
    left:       bool
    settled:    float | None    # t_q, None where no output left its band


@dataclasses.dataclass(frozen=True)
class Tail:
    """Resolution times of the loop pair and settling of the outputs on one side of one balance
    point, at rising distances from it, and at the end point of the balance search."""

    edge:        DataEdge
    side:        str
    distances:   tuple
    resolutions: tuple    # t_r in seconds, None where the pair never came within half the supply
    left:        tuple    # whether an output left its band, None where the point gave no figure
    settled:     tuple    # t_q in seconds, None where no output left its band
    missed:      tuple = ()      # distances at which a MOTIS method did not resolve on this side
    end:         End | None = None    # None where the end point gave no figure

    @property
    def name(self):
        return f"{self.edge.name} {self.side} side"

    @property
    def d_star(self):
        """d*(eps), the largest distance that did not resolve on this side, None where every one did."""
        return max(self.missed) if self.missed else None


def tails(balances, distances, study, header, simulator):
    """{(data edge, side): Tail} at the given distances from each balance point and at
    the end points of each balance search, one batch."""
    distances = tuple(sorted(distances))
    requests, keys = [], []
    for edge, found in balances.items():
        for side in SIDES:
            for distance in (*distances, None):
                offset = found.end(side) if distance is None else found.at(side, distance)
                requests.append((edge, side, offset))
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
            if distance is not None:
                missed.setdefault((edge, side), []).append(distance)
            sample = None
        elif sample.new is None:
            raise MetastabilityError(unresolved(edge, side, sample, simulator))
        elif other:
            where = "the balance end point" if distance is None else \
                f"the point {distance:.3g} s from the balance point"
            raise MetastabilityError(f"{edge.name} {side} side: {where} ended {'on' if sample.new else 'off'} the new "
                                     f"value under {simulator.label}, the loop pair at {sample.pair:.4g} V")
        points[(edge, side, distance)] = sample

    found = {}
    for edge, balance_found in balances.items():
        for side in SIDES:
            chosen = [points[(edge, side, d)] for d in distances]
            last = points[(edge, side, None)]
            end = None if last is None else End(balance_found.end_distance, last.resolution, last.left, last.settled)
            found[(edge, side)] = Tail(edge, side, distances,
                                       tuple(None if s is None else s.resolution for s in chosen),
                                       tuple(None if s is None else s.left for s in chosen),
                                       tuple(None if s is None else s.settled for s in chosen),
                                       tuple(missed.get((edge, side), ())), end)
    return found


# ---- Fit -------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Fit:
    """t_r = a - tau ln(d / 1 s) on one side of one data edge."""

    edge:      DataEdge
    side:      str
    tau:       float
    a:         float
    residual:  float    # largest distance of a fitted point from the line, seconds
    distances: tuple
    delays:    tuple    # t_r of the fitted points

    @property
    def name(self):
        return f"{self.edge.name} {self.side} side"

    def delay(self, distance):
        """t_r at a distance from the balance point."""
        return self.a - self.tau * math.log(distance)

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

@dataclasses.dataclass(frozen=True)
class Lag:
    """The output lag L_s(d) = t_q - t_r of one side, from its lag points.

    L_s is linear in ln d between lag points and held at the end values
    outside them. A quiet side has no lag point and can never fail.
    """

    edge:    DataEdge
    side:    str
    points:  tuple           # ((distance, lag in seconds), ...) by rising distance
    end:     float           # distance of the balance end point
    end_lag: float | None    # lag at the end point, None where no output left its band there
    quiet:   bool
    cap:     float | None    # the nearest fit offset beyond the farthest lag point, None where there is none

    @property
    def name(self):
        return f"{self.edge.name} {self.side} side"

    @property
    def only_at_end(self):
        """Whether an output leaves its band only at the balance end point."""
        return not self.quiet and len(self.points) == 1 and self.points[0][0] == self.end

    def at(self, distance):
        """L_s at a distance from the balance point."""
        if self.quiet:
            raise MetastabilityError(f"{self.name}: the side is quiet and has no lag")
        distances = np.log([d for d, _ in self.points])
        lags = [lag for _, lag in self.points]
        return float(np.interp(math.log(distance), distances, lags))


def _lag_of(tail, where, distance, resolution, settled):
    lag = math.nan if resolution is None or settled is None else settled - resolution
    if not math.isfinite(lag):
        state = ("the loop pair did not cross half the supply" if resolution is None
                 else "an output did not settle in its final band" if settled == math.inf
                 else "an output settled before the reference")
        raise MetastabilityError(f"{tail.name}: the lag at {where} {distance:.3g} s is not finite, since {state}")
    return lag


def side_lag(tail, study):
    """The Lag of one side from its fit offsets and its balance end point.

    Lag points are the fit offsets at which an output left its band. A side
    that leaves its band only at the end point takes the lag there, and a side
    that never leaves is quiet.
    """
    fit_offsets = study.metastability.fit_offsets
    chosen = sorted((d, r, left, t) for d, r, left, t in zip(tail.distances, tail.resolutions, tail.left,
                                                                    tail.settled) if d in fit_offsets)
    points = tuple((d, _lag_of(tail, "the fit offset", d, r, t)) for d, r, left, t in chosen if left)
    end = tail.end
    end_lag = None
    if end is not None and end.left:
        end_lag = _lag_of(tail, "the balance end point", end.distance, end.resolution, end.settled)
    distance = math.nan if end is None else end.distance
    if points:
        farther = [d for d, _, _, _ in chosen if d > points[-1][0]]
        return Lag(tail.edge, tail.side, points, distance, end_lag, False, min(farther) if farther else None)

    # No fit offset left its band
    unknown = [d for d, _, left, _ in chosen if left is None]
    if end is None or unknown:
        what = "the balance end point" if end is None else f"the fit offset {unknown[0]:.3g} s"
        raise MetastabilityError(f"{tail.name}: the side is neither quiet nor has a lag point, since no output left "
                                 f"its band at a fit offset and {what} gave no figure")
    if end_lag is None:
        return Lag(tail.edge, tail.side, (), end.distance, None, True, None)
    return Lag(tail.edge, tail.side, ((end.distance, end_lag),), end.distance, end_lag, False, min(fit_offsets))


# ---- Settling time of a side -----------------------------------------------

@dataclasses.dataclass(frozen=True)
class Side:
    """The settling time t_s(d) = a_s - tau_s ln(d / 1 s) + L_s(d) of one side, and its window."""

    fit: Fit
    lag: Lag

    def __post_init__(self):
        if (self.fit.edge, self.fit.side) != (self.lag.edge, self.lag.side):
            raise ValueError(f"the line of {self.fit.name} and the lag of {self.lag.name} differ")
        if self.lag.quiet:
            return
        for (near, near_lag), (far, far_lag) in zip(self.lag.points, self.lag.points[1:]):
            if not self.settling(far) < self.settling(near):
                raise MetastabilityError(
                    f"{self.name}: the settling time does not fall from {near:.3g} to {far:.3g} s from the balance "
                    f"point, since the lag grows from {near_lag / PICOSECOND:.2f} to {far_lag / PICOSECOND:.2f} ps")

    @property
    def name(self):
        return self.fit.name

    @property
    def edge(self):
        return self.fit.edge

    @property
    def side(self):
        return self.fit.side

    @property
    def tau(self):
        return self.fit.tau

    @property
    def quiet(self):
        return self.lag.quiet

    def settling(self, distance):
        """t_s at a distance from the balance point."""
        return self.fit.delay(distance) + self.lag.at(distance)

    def window(self, settling):
        """d_s(t), the offset band on this side that has not settled at `settling`, zero on a quiet side.

        t_s is linear in ln d between lag points and falls with slope -tau
        outside them, so the band is solved piece by piece.
        """
        if self.quiet:
            return 0.0
        points = [(math.log(d), self.settling(d)) for d, _ in self.lag.points]
        (near_x, near_t), (far_x, far_t) = points[0], points[-1]
        if settling >= near_t:
            x = near_x - (settling - near_t) / self.tau
        elif settling <= far_t:
            x = far_x + (far_t - settling) / self.tau
        else:
            for (x0, t0), (x1, t1) in zip(points, points[1:]):
                if t1 <= settling <= t0:
                    x = x0 + (t0 - settling) / (t0 - t1) * (x1 - x0)
                    break
        distance = math.exp(x)
        return distance if self.lag.cap is None else min(distance, self.lag.cap)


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

def _grouped(sides):
    if not sides:
        raise MetastabilityError("no side, so there is no failure window")
    found = {}
    for side in sides:
        found.setdefault(side.edge, []).append(side)
    return found


def edge_window(sides, settling):
    """W_e(t), the offset band of one data edge that has not settled after `settling`, summed over its sides."""
    edges = _grouped(sides)
    if len(edges) != 1:
        raise MetastabilityError("an edge's window takes the sides of one data edge, not of "
                                 + ", ".join(edge.name for edge in edges))
    return sum(side.window(settling) for side in sides)


def failure_window(sides, settling):
    """W(t), the mean of the data edges' windows, since the data rate counts transitions of either sense."""
    edges = _grouped(sides)
    return sum(edge_window(chosen, settling) for chosen in edges.values()) / len(edges)


def mtbf(sides, settling, clock_hz, data_hz):
    """Mean time between failures in seconds, with `data_hz` data transitions a second."""
    for name, value in (("clock rate", clock_hz), ("data rate", data_hz)):
        if not (isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                and value > 0):
            raise MetastabilityError(f"the {name} {value!r} Hz is not a positive number")
    window = failure_window(sides, settling)
    if not window > 0:
        raise MetastabilityError("every side is quiet, so no data edge can fail and there is no MTBF")
    return 1.0 / (clock_hz * data_hz * window)


def t0(sides, settling):
    """T0 that with the largest tau gives the failure window, and so the MTBF, at `settling`."""
    window = failure_window(sides, settling)
    return window * math.exp(settling / max(side.tau for side in sides))


def check_settling(sides, target, latest):
    """The settling time at which the cell's failure window W(t) is `target`, found by bisection.

    It must lie between the reference crossing and `latest`, the end of the
    simulated range.
    """
    if not target > 0:
        raise MetastabilityError(f"the window {target!r} s of the check is not positive")
    names = ", ".join(dict.fromkeys(side.edge.name for side in sides))
    for at, outside in ((0.0, "before the reference crossing"), (latest, "after the simulated range")):
        window = failure_window(sides, at)
        if (window < target) == (at == 0.0):
            raise MetastabilityError(f"{names}: the window of {target:.3g} s falls {outside}, since W is "
                                     f"{window:.4g} s at {at / PICOSECOND:.2f} ps")
    low, high = 0.0, latest
    while high - low > 1e-6 * PICOSECOND:
        middle = (low + high) / 2
        low, high = (middle, high) if failure_window(sides, middle) > target else (low, middle)
    return (low + high) / 2


# ---- Cells -----------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Result:
    """Balance points, tails, lines, lags and checks of one cell.

    A side's line is kept with its residual even where the residual misses its
    bound, so that the check at unseen offsets still judges it, while the
    cell's figures are given only when every side passed. A side's lag is
    kept apart from its line, so that a lag that gives no figure leaves tau.
    """

    cell:       object
    balances:   dict      # {data edge: Balance}
    tails:      dict      # {(data edge, side): Tail}
    fits:       dict      # {(data edge, side): Fit, or None where the side has no line}
    checks:     dict      # {(data edge, side): Check} of the sides with a line
    errors:     dict      # {(data edge, side): error} of the lines that give no figure
    lags:       dict = dataclasses.field(default_factory=dict)    # {(data edge, side): Lag or None}
    lag_errors: dict = dataclasses.field(default_factory=dict)    # {(data edge, side): error} of the lags

    @property
    def fitted(self):
        if self.errors:
            raise MetastabilityError("; ".join(self.errors.values()))
        return [found for found in self.fits.values() if found is not None]

    @property
    def sides(self):
        """Side of every fitted side with its lag, once every line and lag gave a figure."""
        fitted = self.fitted
        if self.lag_errors:
            raise MetastabilityError("; ".join(self.lag_errors.values()))
        found = []
        for fit in fitted:
            lag = self.lags.get((fit.edge, fit.side))
            if lag is None:
                raise MetastabilityError(f"{fit.name}: the side has no lag")
            found.append(Side(fit, lag))
        return found

    @property
    def tau(self):
        return max(found.tau for found in self.fitted)

    def edge_t0(self, edge):
        """T0_e = W_e(0) of one data edge."""
        return edge_window([side for side in self.sides if side.edge == edge], 0.0)

    def t0(self, scenario):
        return t0(self.sides, scenario.resolution_ns * NANOSECOND)

    def mtbf(self, scenario, settling=None):
        settling = scenario.resolution_ns * NANOSECOND if settling is None else settling
        return mtbf(self.sides, settling, scenario.clock_hz, scenario.data_hz)


def result(cell, balances, found_tails, study):
    """The Result of one cell from its balance points and tails."""
    fits, checks, errors, lags, lag_errors = {}, {}, {}, {}, {}
    for edge in data_edges(cell):
        for side in SIDES:
            key = (edge, side)
            tail = found_tails[key]
            try:
                lags[key] = side_lag(tail, study)
            except MetastabilityError as error:
                lags[key], lag_errors[key] = None, str(error)
            try:
                fits[key] = found = fit_line(tail, study)
            except MetastabilityError as error:
                fits[key], errors[key] = None, str(error)
                continue
            checks[key] = check(found, tail, study)
            try:
                judged(found, study)
            except MetastabilityError as error:
                errors[key] = str(error)
            if lags[key] is not None:
                try:
                    Side(found, lags[key])
                except MetastabilityError as error:
                    lag_errors[key] = str(error)
    return Result(cell, {edge: balances[edge] for edge in data_edges(cell)},
                  {key: found_tails[key] for key in fits}, fits, checks, errors, lags, lag_errors)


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
WINDOW_START      = 0.5    # the far end starts this far beyond the model's window, in ln d
WINDOW_WIDENINGS  = 4


@dataclasses.dataclass(frozen=True)
class Direct:
    """The direct failure window of one side at one settling time, or why the search gave none."""

    side:     Side
    distance: float | None    # offset from the balance point out to which an output has not settled
    quiet:    bool            # no output left its band at the balance end point
    settled:  float | None    # t_q at the balance end point, None where no output left
    reason:   str

    @property
    def name(self):
        return self.side.name


def _direct_sample(side, offset, sample):
    if sample.new is None or sample.new != (side.side == "new"):
        raise MetastabilityError(f"{side.name}: the direct point at offset {offset!r} s ended with the loop pair at "
                                 f"{sample.pair:.4g} V, not on the side's value")
    return sample


def direct_window(found, settling, study, header, simulator):
    """{(data edge, side): Direct} on each side of a cell's Result: the distance out to which
    an output has not settled `settling` after the reference, by lockstep bisection on ln d.

    Each side's balance end point is simulated first. A side on which no
    output leaves its band there is quiet, with a window of zero and no
    bisection. One whose outputs settle in time even there has a window of
    zero as well, and is not quiet.
    """
    sides = {side.name: side for side in found.sides}
    ends = [(side.edge, side.side, found.balances[side.edge].end(side.side)) for side in sides.values()]
    windows, searches = {}, []
    for side, (_, _, offset), sample in zip(sides.values(), ends, simulate(ends, study, header, simulator)):
        _direct_sample(side, offset, sample)
        end = found.balances[side.edge].end_distance
        if not sample.late(settling):
            windows[(side.edge, side.side)] = Direct(side, 0.0, not sample.left, sample.settled, "")
            continue
        # The end point is late, so only the far end needs a run before the bracket holds
        far = math.log(max(side.window(settling), end)) + WINDOW_START
        searches.append(Search(name=side.name, passing=far, failing=math.log(end), resolution=WINDOW_RESOLUTION,
                               checking=("passing",), terms=WINDOW_TERMS))
        windows[(side.edge, side.side)] = Direct(side, None, False, sample.settled, "")

    def evaluate(requests):
        chosen = [sides[search.name] for search, _ in requests]
        points = [(side.edge, side.side, found.balances[side.edge].at(side.side, math.exp(x)))
                  for side, (_, x) in zip(chosen, requests)]
        verdicts = []
        for side, (_, _, offset), sample in zip(chosen, points, simulate(points, study, header, simulator)):
            _direct_sample(side, offset, sample)
            text = "no output left its band" if not sample.left else "never" if sample.settled == math.inf \
                else f"settled {sample.settled / PICOSECOND:.2f} ps"
            verdicts.append((not sample.late(settling), text))
        return verdicts

    try:
        lockstep(searches, evaluate, WINDOW_WIDENINGS)
    except SearchError:
        pass
    for search in searches:
        side = sides[search.name]
        key = (side.edge, side.side)
        if search.reason is None:
            windows[key] = dataclasses.replace(windows[key], distance=math.exp((search.passing + search.failing) / 2))
        else:
            windows[key] = dataclasses.replace(windows[key], reason=search.reason)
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
