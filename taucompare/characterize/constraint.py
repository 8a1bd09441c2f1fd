# ----------------------------------------------------------------------------
# constraint.py  Setup and hold by lockstep bisection
# ----------------------------------------------------------------------------

import dataclasses
import itertools
import math

import numpy as np

from ..lookup import TableError, bilinear
from ..measure import ConstraintMeasure, MeasureError, Outcome, Thresholds, edge_name, outcome
from ..spice.deck import Point
from ..stimulus import Edge, Source, Stimulus
from .bisection import Search, SearchError, lockstep
from .common import CharacterizationError, active_level, held_sources, inverted

KINDS      = ("setup", "hold")
NANOSECOND = 1e-9
PICOSECOND = 1e-12
PICOFARAD  = 1e-12
TAG        = "judged"
SAME_S     = 1e-15    # two printed crossings this close are one crossing
CROSSINGS  = ("first_ps", "last_ps", "reference_ps")


# ---- Arcs ------------------------------------------------------------------

@dataclasses.dataclass(frozen=True, eq=False)
class Arc:
    """One constraint of one data edge at one slew pair, known by its name."""

    cell:       object
    kind:       str       # setup or hold
    rising:     bool      # edge of the constrained pin
    data_slew:  float
    clock_slew: float

    @property
    def new(self):
        """The value that the cell must take: the setup edge's, or the one held before the hold edge."""
        level = 1 if self.rising else 0
        return level if self.kind == "setup" else 1 - level

    @property
    def reference_level(self):
        """The level that the clock goes to at the reference edge: capture, or a latch's closing."""
        active = active_level(self.cell)
        return active if self.cell.kind == "flip-flop" else 1 - active

    @property
    def timing_type(self):
        return f"{self.kind}_{'rising' if self.reference_level else 'falling'}"

    @property
    def figure(self):
        return f"{edge_name(self.rising)}_constraint"

    @property
    def family(self):
        return self.cell.name, self.kind, self.rising

    @property
    def relaxed_key(self):
        return self.cell.name, self.new, self.data_slew, self.clock_slew

    @property
    def name(self):
        return (f"{self.cell.name} {self.cell.data} {self.timing_type} {self.figure} at data slew "
                f"{self.data_slew:g} and clock slew {self.clock_slew:g}")

    def __eq__(self, other):
        return isinstance(other, Arc) and self.name == other.name

    def __hash__(self):
        return hash(self.name)


def arcs(cell, study, pairs=None):
    """Every arc of a cell, at the pairs of the constraint index unless others are given."""
    if cell.kind not in ("flip-flop", "latch"):
        raise CharacterizationError(f"{cell.name}: no setup and hold for a cell of kind {cell.kind}")
    pairs = list(itertools.product(study.data_slews, study.clock_slews)) if pairs is None else list(pairs)
    return [Arc(cell, kind, rising, data, clock) for kind in KINDS for rising in (True, False)
            for data, clock in pairs]


# ---- Stimulus --------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Judgement:
    """Where and how a point's output is judged."""

    output:           str
    output_rising:    bool     # toward the rail that the judged move reaches
    since:            float
    until:            float
    reference:        str
    reference_rising: bool
    reference_since:  float
    disturbance:      bool     # a latch hold point, which passes only if Q stays


def _share(thresholds, rising):
    """Fraction of a ramp's length at which it crosses its input threshold."""
    return thresholds.input_rise if rising else 1 - thresholds.input_fall


def relaxed_offset(arc, study, header):
    """The setup offset whose data ramp ends `relaxed_ns` before the reference crossing."""
    thresholds = Thresholds.from_header(header)
    ramp = header.ramp(arc.data_slew) * header.seconds
    return study.relaxed_ns * NANOSECOND + (1 - _share(thresholds, bool(arc.new))) * ramp


def stimulus(arc, offset, study, header, limit=math.inf):
    """(Stimulus, Judgement) of one arc at one offset in seconds.

    Times are first laid out round the reference crossing at 0 and then moved
    so that the measured section starts after the reset and the write cycle.
    A flip-flop's window ends once its point is decided, the pushout `limit`
    and the settling after the reference crossing or the last data crossing.
    """
    cell, thresholds = arc.cell, Thresholds.from_header(header)
    seconds = header.seconds
    clock_ramp = header.ramp(arc.clock_slew) * seconds
    data_ramp = header.ramp(arc.data_slew) * seconds
    lead = header.ramp(study.lead_slew) * seconds
    gap = study.constraint_gap_ns * NANOSECOND
    picofarads = study.constraint_load * (header.farads / PICOFARAD)
    settle = (study.settle_ns + study.settle_ns_per_pf * picofarads) * NANOSECOND
    new, old = arc.new, 1 - arc.new
    active = active_level(cell)
    latch = cell.kind == "latch"

    # Measured section round the reference crossing
    reference_start = -_share(thresholds, bool(arc.reference_level)) * clock_ramp
    clock_edges, data_edges = [], []
    if arc.kind == "setup":
        data_start = -offset - _share(thresholds, bool(new)) * data_ramp
        data_edges.append(Edge(data_start, data_ramp, new))
        data_initial = old
        first = min(data_start, reference_start)
    else:
        back_start = offset - _share(thresholds, bool(old)) * data_ramp
        if latch or (old == 0 and cell.reset):
            # D holds the new value from t = 0, while the reset or the closed
            # latch keeps Q at the old one
            data_initial = new
            first = min(back_start, reference_start)
        else:
            new_end = min(-study.relaxed_ns * NANOSECOND, back_start - gap)
            data_edges.append(Edge(new_end - data_ramp, data_ramp, new))
            data_initial = old
            first = min(new_end - data_ramp, reference_start)
        data_edges.append(Edge(back_start, data_ramp, old))
    if latch:
        # The latch opens and settles before anything moves, which writes Q
        open_start = first - settle - lead
        clock_edges.append(Edge(open_start, lead, active))
        first = open_start
    clock_edges.append(Edge(reference_start, clock_ramp, arc.reference_level))

    # Reset release, then a write cycle where the reset leaves Q at the wrong value
    time = gap
    held = held_sources(cell, lead, time)
    if cell.reset:
        time += lead + gap

    # The write cycle's clock stays active until Q has settled at the old value
    write_clock, write_data = [], []
    if not latch and (old == 1 or not cell.reset):
        if old == 1:
            write_data.append(Edge(time, lead, 1))
            time += lead + gap
        write_clock = [Edge(time, lead, active), Edge(time + lead + settle, lead, 1 - active)]
        time += 2 * lead + settle + gap

    shift = time - first
    clock = Source(cell.clock, 1 - active, (*write_clock, *(_moved(edge, shift) for edge in clock_edges)))

    # D starts low where the write cycle raises it to the old value
    data = Source(cell.data, 0 if write_data else data_initial,
                  (*write_data, *(_moved(edge, shift) for edge in data_edges)))
    stop = max(edge.start + edge.ramp for edge in (*clock.edges, *data.edges)) + settle
    reference_at = reference_start + shift

    # Q crossing after the limit fails, and a data edge disturbs Q within it.
    # The reference edge crosses its threshold at 0 before the shift.
    decided = False
    if not latch and math.isfinite(limit):
        last = data_edges[-1]
        data_at = last.start + _share(thresholds, bool(last.level)) * last.ramp
        end = shift + max(0.0, data_at) + limit + settle
        decided = end < stop
        stop = min(stop, end)

    output = cell.outputs[0]
    if arc.kind == "hold" and latch:
        # Q must not move from the closing edge or the data edge, whichever is first
        since = min(reference_at, data_edges[-1].start + shift)
        judged = Judgement(output, bool(old) != inverted(cell, output), since, stop,
                           cell.clock, bool(arc.reference_level), reference_at, True)
    elif latch:
        data_at = data_edges[0].start + shift
        judged = Judgement(output, bool(new) != inverted(cell, output), data_at, stop,
                           cell.data, bool(new), data_at, False)
    else:
        judged = Judgement(output, bool(new) != inverted(cell, output), reference_at, stop,
                           cell.clock, bool(arc.reference_level), reference_at, False)
    sources = (clock, data, *held)
    return Stimulus(sources, study.constraint_load * header.farads, stop, decided), judged


def _moved(edge, shift):
    return Edge(edge.start + shift, edge.ramp, edge.level)


# ---- Judging ---------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Verdict:
    passed:  bool
    detail:  str
    delay:   float = math.nan    # seconds from the reference crossing to the last output crossing
    outcome: Outcome | None = None


def judge(values, judged, thresholds, limit=math.inf):
    """The verdict of one point: a setup or flip-flop hold point must capture with one
    crossing within `limit`, and a latch hold point must keep the held value.

    A captured point whose crossings are missing, unreadable or not after the
    reference crossing raises MeasureError, since no verdict can rest on it.
    """
    found = outcome(values, judged.output_rising, thresholds)
    if judged.disturbance:
        return Verdict(found is Outcome.KEPT, f"Q {found.value} after closing", outcome=found)
    if found is not Outcome.CAPTURED:
        return Verdict(False, f"Q {found.value}", outcome=found)
    missing = [key for key in CROSSINGS if key not in values]
    if missing:
        raise MeasureError(f"a captured point printed no {missing[0]}")
    unreadable = [key for key in CROSSINGS if not math.isfinite(values[key])]
    if unreadable:
        raise MeasureError(f"a captured point printed {unreadable[0]} {values[unreadable[0]]}, not a number")
    first, last = values["first_ps"] * PICOSECOND, values["last_ps"] * PICOSECOND
    delay = last - values["reference_ps"] * PICOSECOND

    # Q moves only after its reference, so a crossing at or before it is a fault of the measure
    if not delay > 0:
        raise MeasureError(f"Q crossed at {last / PICOSECOND:.3f} ps, a delay of {delay / PICOSECOND:.3f} ps from "
                           f"its reference at {values['reference_ps']:.3f} ps, which is not positive")
    if abs(last - first) > SAME_S:
        return Verdict(False, f"Q crossed more than once, first at {first / PICOSECOND:.2f} ps and last at "
                              f"{last / PICOSECOND:.2f} ps", delay, found)
    if delay > limit:
        return Verdict(False, f"Q captured {delay / PICOSECOND:.2f} ps after its reference, past the "
                              f"pushout limit of {limit / PICOSECOND:.2f} ps", delay, found)
    return Verdict(True, f"Q captured {delay / PICOSECOND:.2f} ps after its reference", delay, found)


def _points(requests, study, header, limits):
    """{cell name: (cell, [Point], [Judgement])} of (arc, offset) requests, in order."""
    thresholds = Thresholds.from_header(header)
    jobs = {}
    for arc, offset in requests:
        cell, points, judged = jobs.setdefault(arc.cell.name, (arc.cell, [], []))
        # A latch's window is never cut, and its hold point has no relaxed delay
        cut = study.decided_windows and arc.cell.kind == "flip-flop"
        sources, judgement = stimulus(arc, offset, study, header, limits(arc) if cut else math.inf)
        index = len(points)
        spec = ConstraintMeasure(TAG, judgement.output, judgement.output_rising, judgement.since, judgement.until,
                                 judgement.reference, judgement.reference_rising, judgement.reference_since)
        points.append(Point(index, sources, spec.deck(index, thresholds), (TAG,),
                            {"arc": arc.name, "offset": offset}, (spec,)))
        judged.append(judgement)
    return jobs


def simulate(requests, study, header, simulator, limits):
    """[Verdict] of (arc, offset) requests, all simulated in one batch of decks."""
    thresholds = Thresholds.from_header(header)
    jobs = _points(requests, study, header, limits)
    names = list(jobs)
    results = simulator.batch([("constraint", jobs[name][0], jobs[name][1], jobs[name][0].outputs)
                               for name in names])
    found = {name: result for name, result in zip(names, results)}
    verdicts, position = [], {name: 0 for name in names}
    for arc, offset in requests:
        number = position[arc.cell.name]
        position[arc.cell.name] += 1
        values = found[arc.cell.name][number][TAG]
        judgement = jobs[arc.cell.name][2][number]
        limit = math.inf if judgement.disturbance else limits(arc)
        try:
            verdicts.append(judge(values, judgement, thresholds, limit))
        except MeasureError as error:
            raise CharacterizationError(f"{arc.name} at offset {offset / PICOSECOND:.2f} ps: {error}") from None
    return verdicts


# ---- Relaxed clock-to-Q ----------------------------------------------------

def relaxed(all_arcs, study, header, simulator):
    """{relaxed key: seconds} of the delay of each captured value at each slew pair."""
    chosen = {}
    for arc in all_arcs:
        if arc.kind == "hold" and arc.cell.kind == "latch":
            continue
        key = arc.relaxed_key
        if key not in chosen:
            chosen[key] = Arc(arc.cell, "setup", bool(arc.new), arc.data_slew, arc.clock_slew)
    requests = [(arc, relaxed_offset(arc, study, header)) for arc in chosen.values()]
    if not requests:
        return {}
    verdicts = simulate(requests, study, header, simulator, lambda arc: math.inf)
    found = {}
    for (key, arc), verdict in zip(chosen.items(), verdicts):
        if not verdict.passed:
            raise CharacterizationError(f"{arc.name}: the relaxed point {study.relaxed_ns:g} ns ahead did not "
                                        f"capture cleanly ({verdict.detail})")
        found[key] = verdict.delay
    return found


# ---- Searches --------------------------------------------------------------

def seed(arc, finished):
    """Interpolated value of an arc from the finished arcs of its family, or None."""
    known = {(other.data_slew, other.clock_slew): value for other, value in finished.items()
             if other.family == arc.family}
    data = sorted({pair[0] for pair in known})
    clock = sorted({pair[1] for pair in known})
    if len(data) < 2 or len(clock) < 2 or len(known) != len(data) * len(clock):
        return None
    grid = np.array([[known[(row, column)] for column in clock] for row in data])
    return bilinear(data, clock, grid, arc.data_slew, arc.clock_slew)


def half_width(study, level):
    """Half the seed bracket of a search of one wave level, None where no width is known.

    Without measured widths every seeded search takes the fixed seed_ps. A
    level of None is a search between points of the whole index, which takes
    the width of the last wave.
    """
    if study.seed_widths is None:
        return study.seed_ps * PICOSECOND / 2
    if not study.seed_widths:
        return None
    if level is None:
        return study.seed_widths[-1] * PICOSECOND
    if 1 <= level <= len(study.seed_widths):
        return study.seed_widths[level - 1] * PICOSECOND
    return None


def bracket(arc, finished, study, level, log=None):
    """(failing, passing) of the first bracket of an arc's search, the wide one with a line in the
    log where no seed can be had, except in wave 0, which is wide by design."""
    failing, passing = (value * PICOSECOND for value in study.bracket_ps)
    wide = f"the wide bracket {study.bracket_ps[0]:g} to {study.bracket_ps[1]:g} ps"
    try:
        centre = seed(arc, finished)
    except TableError:
        centre = math.nan
    half = half_width(study, level)
    reason = ""
    if centre is None:
        reason = "it has no finished neighbour"
    elif not math.isfinite(centre):
        reason = "its prediction from its neighbours is not finite"
    elif half is None:
        reason = f"no seed width is measured for wave {level}"
    elif not 2 * half > study.resolution_ps * PICOSECOND:
        reason = (f"its seed bracket of {2 * half / PICOSECOND:g} ps is not wider than the resolution of "
                  f"{study.resolution_ps:g} ps")
    if reason:
        if log is not None and level != 0:
            log(f"{arc.name}: {wide}, since {reason}")
        return failing, passing
    return centre - half, centre + half


def search(wave, finished, study, header, simulator, delays, level=None, tally=None, log=None):
    """{arc: seconds} of the arcs of one wave, each seeded from the finished arcs where it can be.

    The points that each search took are added to `tally`, a list, where one is given.
    """
    resolution = study.resolution_ps * PICOSECOND
    searches, by_name = [], {}
    for arc in wave:
        failing, passing = bracket(arc, finished, study, level, log)
        found = Search(name=arc.name, passing=passing, failing=failing, resolution=resolution)
        searches.append(found)
        by_name[arc.name] = arc

    def limits(arc):
        return (1 + study.pushout) * delays[arc.relaxed_key]

    def evaluate(requests):
        chosen = [(by_name[item.name], offset) for item, offset in requests]
        verdicts = simulate(chosen, study, header, simulator, limits)
        return [decided(arc, offset, verdict, simulator) for (arc, offset), verdict in zip(chosen, verdicts)]

    try:
        values = lockstep(searches, evaluate, study.widenings)
    finally:
        if tally is not None:
            tally += [len(found.seen) for found in searches]
    return {by_name[name]: value for name, value in values.items()}


def decided(arc, offset, verdict, simulator):
    """(passed, detail) of a point for the search, None where an unresolved point stops it.

    Q left between its rails at the window end by ngspice or by a method
    without skipping resolves too late, so the point fails, as four latch
    hold points of the sample's ngspice searches do. A method with skipping
    leaves one there where its loop freezes, which stops the search.
    """
    if verdict.outcome is Outcome.UNRESOLVED and simulator.freezes:
        return None, f"{verdict.detail} under {simulator.label} at offset {offset / PICOSECOND:.4f} ps"
    return verdict.passed, verdict.detail


def subgrid(count, level):
    """Positions of an index of `count` points that wave `level` has searched: the
    two ends at level 0, then every point at a stride that halves each level."""
    if level == 0:
        return [0, count - 1]
    stride = 1
    while stride * 2 < count - 1:
        stride *= 2
    stride = max(1, stride >> (level - 1))
    return sorted({*range(0, count, stride), count - 1})


def waves(all_arcs, study):
    """[(level, arcs)] of the arcs in waves, each pair in the first wave whose subgrid holds it."""
    stray = [arc.name for arc in all_arcs
             if arc.data_slew not in study.data_slews or arc.clock_slew not in study.clock_slews]
    if stray:
        raise CharacterizationError(f"{stray[0]} lies off the constraint index, so no wave holds it")
    done, found = set(), []
    for level in itertools.count():
        data = {study.data_slews[i] for i in subgrid(len(study.data_slews), level)}
        clock = {study.clock_slews[i] for i in subgrid(len(study.clock_slews), level)}
        wave = [arc for arc in all_arcs if arc.data_slew in data and arc.clock_slew in clock and arc not in done]
        if wave:
            found.append((level, wave))
            done.update(wave)
        if len(done) == len(set(all_arcs)):
            return found


def rows(found, header):
    return [{"cell": arc.cell.name, "pin": arc.cell.data, "related_pin": arc.cell.clock,
             "timing_type": arc.timing_type, "figure": arc.figure, "index_1": arc.data_slew,
             "index_2": arc.clock_slew, "value": value / header.seconds} for arc, value in found.items()]


def search_arcs(all_arcs, study, header, simulator, tally=None, log=None, stopped=None):
    """{arc: seconds} of arcs of the constraint index, searched in waves.

    The corners of each table are searched first from the wide bracket. Each
    later wave adds the pairs halfway between those finished, from brackets
    round their interpolation whose width is measured for the wave. The points
    of each search are added to `tally`, {level: [points]}, where one is given.
    Where `stopped` is a dict, a search that ends without a value is entered
    there by arc with its reason and the others go on, else it raises.
    """
    delays = relaxed(all_arcs, study, header, simulator)
    finished = {}
    for level, wave in waves(all_arcs, study):
        spent = None if tally is None else tally.setdefault(level, [])
        try:
            finished |= search(wave, finished, study, header, simulator, delays, level, spent, log)
        except SearchError as error:
            if stopped is None:
                raise
            by_name = {arc.name: arc for arc in wave}
            finished |= {by_name[name]: value for name, value in error.values.items()}
            stopped |= {by_name[name]: reason for name, reason in error.failures.items()}
    return finished


def characterize_cells(cells, study, header, simulator, tally=None, log=None):
    """Results rows of the setup and hold tables of several cells, searched together."""
    all_arcs = [arc for cell in cells for arc in arcs(cell, study)]
    finished = search_arcs(all_arcs, study, header, simulator, tally, log)
    return rows({arc: finished[arc] for arc in all_arcs}, header)
