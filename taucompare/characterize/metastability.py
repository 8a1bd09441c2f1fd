# ----------------------------------------------------------------------------
# metastability.py  Balance point, tail fit, T0 and MTBF
# ----------------------------------------------------------------------------

import dataclasses
import math

import numpy as np

from ..measure import Thresholds, edge_name
from ..spice.deck import INSTANCE, Point, node, render
from ..spice.runner import SimulationError
from ..stimulus import Stimulus
from . import constraint
from .bisection import Search, Terms, lockstep
from .common import CharacterizationError, inverted

SIDES      = ("new", "old")   # where Q ends at the data edge's value, and where it keeps the other
KIND       = "metastability"
TAG        = "tail"
DIGITS     = 15               # printed time digits, for offsets of 1e-19 s on a few ns
NANOSECOND = 1e-9
PICOSECOND = 1e-12
REFERENCE_LEAD = 10e-12      # the reference measure starts this far ahead of the planned crossing

# The master latch of sg13g2_dfrbp_1 stores on net6, and its inverter drives
# net4, which feeds back to net6 through the clocked MN6 and MP5.
MASTER = {"sg13g2_dfrbp_1": ("net6", "net4")}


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
    """The last bracket of a balance search: Q takes the new value at one end and keeps the old at the other."""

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
    """The output of one point: its final level and, if it crossed, its last crossing."""

    offset: float            # seconds, data crossing ahead of the reference crossing
    end:    float            # volts at the window end
    new:    bool             # Q ended on the new value's side of half the supply
    delay:  float | None     # seconds from the reference crossing to the last crossing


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


def measures(index, edge, reference_rising, reference_at, until, header):
    thresholds = Thresholds.from_header(header)
    output = edge.cell.outputs[0]
    output_rising = bool(edge.new) != inverted(edge.cell, output)
    share = thresholds.input_rise if reference_rising else thresholds.input_fall
    output_share = thresholds.output_rise if output_rising else thresholds.output_fall
    return render("metastability.edge.sp", index=index, tag=TAG, output=node(output),
                  reference=node(edge.cell.clock), since=f"{reference_at:.15e}", until=f"{until:.15e}",
                  reference_since=f"{reference_at - REFERENCE_LEAD:.15e}",
                  input_volts=f"{share * thresholds.vdd:.6g}", reference_edge=edge_name(reference_rising),
                  output_volts=f"{output_share * thresholds.vdd:.6g}")


def read(values, edge, offset, vdd):
    """A Sample from one point's printed values."""
    for key in ("end", "high", "low", "reference_ps"):
        if key not in values:
            raise MetastabilityError(f"{edge.name} at offset {offset!r} s: the point printed no {key}")
    output = edge.cell.outputs[0]
    high = (values["end"] > vdd / 2) != inverted(edge.cell, output)
    new = high == bool(edge.new)
    crossed = "last_ps" in values
    if crossed != (values["high"] > vdd / 2 > values["low"]):
        raise MetastabilityError(f"{edge.name} at offset {offset!r} s: the crossing and the output's range "
                                 f"{values['low']:.4g} to {values['high']:.4g} V disagree")
    delay = (values["last_ps"] - values["reference_ps"]) * PICOSECOND if crossed else None
    return Sample(offset, values["end"], new, delay)


def point_name(edge, side, offset):
    """A point named by cell, data edge, side and offset; side is None in the balance search."""
    where = "balance search" if side is None else f"{side} side"
    return f"{edge.name} {where} at offset {offset!r} s"


def simulate(requests, study, header, simulator):
    """[Sample] of (data edge, side, offset) requests, all in one batch of decks, side None in the balance search."""
    jobs, point_names = {}, {}
    for edge, side, offset in requests:
        cell, points = jobs.setdefault(edge.cell.name, (edge.cell, []))
        sources, reference_at = stimulus(edge, offset, study, header)
        index = len(points)
        rising = bool(_arc(edge, study).reference_level)
        points.append(Point(index, sources, measures(index, edge, rising, reference_at, sources.stop, header),
                            (TAG,), {"edge": edge.name, "side": side, "offset": offset}))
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
        values = found.get(edge.cell.name, {}).get(number, {}).get(TAG)
        if values is None:
            raise MetastabilityError(f"{point_name(edge, side, offset)}: the simulator gave no {TAG} result "
                                     f"for point {number}")
        samples.append(read(values, edge, offset, header.nom_voltage))
    return samples


# ---- Balance point ---------------------------------------------------------

# The search's passing end is where Q captures, and its failing end where Q keeps
BALANCE_TERMS = Terms(passing="capturing", failing="keeping", passed="captured", failed="kept")

# Far from balance Q settles within the time, and near it Q settles late
WINDOW_TERMS = Terms(passing="far", failing="near", passed="in time", failed="late")


def balance(edges, study, header, simulator):
    """{data edge: Balance} of every edge, searched in lockstep to `resolution_s`."""
    settings = study.metastability
    keeping, capturing = (value * PICOSECOND for value in settings.bracket_ps)
    searches = {edge.name: Search(name=edge.name, passing=capturing, failing=keeping,
                                  resolution=settings.resolution_s, terms=BALANCE_TERMS) for edge in edges}
    by_name = {edge.name: edge for edge in edges}

    def evaluate(requests):
        chosen = [(by_name[search.name], None, offset) for search, offset in requests]
        return [(sample.new, f"Q at {sample.end:.4g} V") for sample in simulate(chosen, study, header, simulator)]

    lockstep(list(searches.values()), evaluate, settings.widenings)
    return {edge: Balance(edge, searches[edge.name].passing, searches[edge.name].failing) for edge in edges}


# ---- Tail ------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Tail:
    """Last crossings on one side of one balance point, at rising distances from it."""

    edge:      DataEdge
    side:      str
    distances: tuple
    delays:    tuple    # seconds, None where Q did not cross after the reference

    @property
    def name(self):
        return f"{self.edge.name} {self.side} side"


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
    delays = {}
    for (edge, side, distance), sample in zip(keys, samples):
        if sample.new != (side == "new"):
            raise MetastabilityError(f"{edge.name} {side} side: the point {distance:.3g} s from the balance point "
                                     f"ended {'on' if sample.new else 'off'} the new value, Q at {sample.end:.4g} V")
        delays[(edge, side, distance)] = sample.delay
    return {(edge, side): Tail(edge, side, distances, tuple(delays[(edge, side, d)] for d in distances))
            for edge in balances for side in SIDES}


# ---- Fit -------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Fit:
    """t_cq = a - tau ln(d / 1 s) on one side of one data edge."""

    edge:      DataEdge
    side:      str
    tau:       float
    a:         float
    residual:  float    # largest distance of a fitted point from the line, seconds
    distances: tuple
    delays:    tuple

    @property
    def name(self):
        return f"{self.edge.name} {self.side} side"

    def delay(self, distance):
        return self.a - self.tau * math.log(distance)

    def window(self, settling):
        """Offset band on this side whose last crossing comes after `settling` seconds."""
        return math.exp((self.a - settling) / self.tau)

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
    """The least-squares Fit of one side before its residual is judged, or None where
    Q never crossed after the reference at a fit offset."""
    settings = study.metastability
    chosen = [(d, t) for d, t in zip(tail.distances, tail.delays) if d in settings.fit_offsets]
    if all(t is None for _, t in chosen):
        return None

    # The tail runs outward from the balance point until Q stops crossing
    used = []
    for distance, delay in chosen:
        if delay is None:
            break
        used.append((distance, delay))
    if len(used) < settings.min_points:
        raise MetastabilityError(f"{tail.name}: Q crossed after the reference at only {len(used)} fit offsets "
                                 f"next to the balance point, fewer than {settings.min_points}. "
                                 + _figures(chosen))
    distances, delays = zip(*used)
    if any(later >= earlier for earlier, later in zip(delays, delays[1:])):
        raise MetastabilityError(f"{tail.name}: the last crossing does not grow at every step toward the balance "
                                 f"point. " + _figures(used))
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
    return "Clock-to-Q " + ", ".join(f"{'none' if t is None else f'{t / PICOSECOND:.2f} ps'} at {d:.3g} s"
                                     for d, t in pairs)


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
    pairs = [(d, t) for d, t in zip(tail.distances, tail.delays)
             if d in study.metastability.check_offsets and low < d < high]
    reason = ""
    if any(t is None for _, t in pairs):
        reason = f"Q did not cross after the reference at a check offset. {_figures(pairs)}"
        pairs = [(d, t) for d, t in pairs if t is not None]
    if len(pairs) < 2:
        reason = reason or f"only {len(pairs)} check offsets lie inside the fitted range {low:.3g} to {high:.3g} s"
    distances = tuple(d for d, _ in pairs)
    delays = tuple(t for _, t in pairs)
    tau = line(distances, delays)[0] if len(pairs) >= 2 else math.nan
    return Check(found, distances, delays, tuple(found.delay(d) for d in distances), tau, reason)


# ---- T0 and MTBF -----------------------------------------------------------

def failure_window(fits, settling):
    """W(t), the offset band whose last crossing comes after `settling`, summed over the fitted sides."""
    if not fits:
        raise MetastabilityError("no fitted side, so there is no failure window")
    return sum(found.window(settling) for found in fits)


def t0(fits):
    return failure_window(fits, 0.0)


def mtbf(fits, settling, clock_hz, data_hz):
    """Mean time between failures in seconds, with `data_hz` data cycles of one rising and one falling edge."""
    for name, value in (("clock rate", clock_hz), ("data rate", data_hz)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MetastabilityError(f"the {name} {value!r} Hz is not a positive number")
    return 1.0 / (clock_hz * data_hz * failure_window(fits, settling))


# ---- Cells -----------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Result:
    """Balance points, tails, lines and checks of one cell.

    A side's line is kept with its residual even where the residual misses its
    bound, so that the check at unseen offsets still judges it, while the
    cell's figures are given only when every side with a tail passed.
    """

    cell:     object
    balances: dict      # {data edge: Balance}
    tails:    dict      # {(data edge, side): Tail}
    fits:     dict      # {(data edge, side): Fit or None where Q showed no tail}
    checks:   dict      # {(data edge, side): Check} of the sides with a line
    errors:   dict      # {(data edge, side): error} of the sides with no figure

    @property
    def fitted(self):
        if self.errors:
            raise MetastabilityError("; ".join(self.errors.values()))
        return [found for found in self.fits.values() if found is not None]

    @property
    def tau(self):
        return max(found.tau for found in self.fitted)

    @property
    def t0(self):
        return t0(self.fitted)

    def mtbf(self, scenario):
        return mtbf(self.fitted, scenario.resolution_ns * NANOSECOND, scenario.clock_hz, scenario.data_hz)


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
            if found is None:
                continue
            checks[(edge, side)] = check(found, tail, study)
            try:
                judged(found, study)
            except MetastabilityError as error:
                errors[(edge, side)] = str(error)
    if not any(fits.values()) and not errors:
        errors[None] = (f"{cell.name}: Q did not cross after the reference on any side of either data edge, so "
                        "there is no tail to fit")
    return Result(cell, {edge: balances[edge] for edge in data_edges(cell)},
                  {key: found_tails[key] for key in fits}, fits, checks, errors)


def characterize_cells(cells, study, header, simulator):
    """{cell name: Result} of several cells, whose searches and tails run together."""
    edges = [edge for cell in cells for edge in data_edges(cell)]
    balances = balance(edges, study, header, simulator)
    settings = study.metastability
    found_tails = tails(balances, settings.fit_offsets + settings.check_offsets, study, header, simulator)
    return {cell.name: result(cell, balances, found_tails, study) for cell in cells}


# ---- Direct failure window -------------------------------------------------

WINDOW_RESOLUTION = 0.01   # in ln d, a 1% step of the offset


def settling_inside(fits):
    """A settling time inside the fitted range of every side: the middle of their common span."""
    low = max(min(found.delays) for found in fits)
    high = min(max(found.delays) for found in fits)
    if not low < high:
        raise MetastabilityError("the fitted sides share no span of clock-to-Q: "
                                 + ", ".join(f"{found.name} {min(found.delays) / PICOSECOND:.2f} to "
                                             f"{max(found.delays) / PICOSECOND:.2f} ps" for found in fits))
    return (low + high) / 2


def direct_window(found, settling, study, header, simulator):
    """{(data edge, side): distance} on each fitted side of a cell's Result at which the
    last crossing comes `settling` after the reference, by lockstep bisection on ln d."""
    sides = {fit.name: fit for fit in found.fitted}
    searches = [Search(name=name, passing=math.log(max(fit.distances)), failing=math.log(min(fit.distances)),
                       resolution=WINDOW_RESOLUTION, terms=WINDOW_TERMS) for name, fit in sides.items()]

    def evaluate(requests):
        chosen = [sides[search.name] for search, _ in requests]
        points = [(fit.edge, fit.side, found.balances[fit.edge].at(fit.side, math.exp(x)))
                  for fit, (_, x) in zip(chosen, requests)]
        verdicts = []
        for fit, (_, x), sample in zip(chosen, requests, simulate(points, study, header, simulator)):
            if sample.delay is None or sample.new != (fit.side == "new"):
                raise MetastabilityError(f"{fit.name}: the point {math.exp(x):.3g} s from the balance point "
                                         f"left the tail, Q at {sample.end:.4g} V")
            verdicts.append((sample.delay <= settling, f"last crossing {sample.delay / PICOSECOND:.2f} ps"))
        return verdicts

    lockstep(searches, evaluate, 0)
    return {(sides[search.name].edge, sides[search.name].side): math.exp((search.passing + search.failing) / 2)
            for search in searches}


# ---- Growth of the master latch --------------------------------------------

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


def growth(edge, balance_found, distance, nodes, study, header, simulator):
    """(times after the reference, volts) of the differential of two internal nodes in one
    run `distance` from the balance point on the new side."""
    sources, reference_at = stimulus(edge, balance_found.at("new", distance), study, header)
    count = int((sources.stop - reference_at) / GROWTH_STEP)
    times = [reference_at + k * GROWTH_STEP for k in range(count)]
    text, tags = growth_measures(0, nodes, times)
    point = Point(0, sources, text, tags, {"edge": edge.name, "distance": distance})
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
