# ----------------------------------------------------------------------------
# delay.py  Clock-to-Q and data-to-Q tables
# ----------------------------------------------------------------------------

import itertools

from ..measure import DelayMeasure, Thresholds, edge_figures, edge_name
from ..spice.deck import Point
from ..stimulus import Edge, Source, Stimulus
from .common import CharacterizationError, active_level, held_sources, inverted

NANOSECOND = 1e-9
PICOFARAD  = 1e-12


def timing_type(cell, related_pin):
    """The Liberty timing type of the arc from `related_pin` to the outputs."""
    if related_pin == cell.clock:
        return "rising_edge" if active_level(cell) else "falling_edge"
    if related_pin == cell.data and cell.kind == "latch":
        return "combinational"
    raise CharacterizationError(f"{cell.name}: no delay arc from {related_pin}")


def _spans(study, header, slew, load):
    """(measured ramp, lead ramp, gap, settling) of one point, in seconds."""
    seconds = header.seconds
    picofarads = load * (header.farads / PICOFARAD)
    return (header.ramp(slew) * seconds, header.ramp(study.lead_slew) * seconds, study.gap_ns * NANOSECOND,
            (study.settle_ns + study.settle_ns_per_pf * picofarads) * NANOSECOND)


# ---- Clock and enable arc --------------------------------------------------

def _clock_timeline(cell, study, header, slew, load):
    """The stimulus and the two measured clock or enable edges of one point."""
    ramp, lead, gap, settle = _spans(study, header, slew, load)
    active = active_level(cell)

    # Reset, or one write cycle of a 0 where there is no reset. Q may start at
    # 1 and then falls through the full load, so it is given time to settle.
    clock_edges = []
    if cell.reset:
        ready = gap + lead
    else:
        clock_edges += [Edge(gap, lead, active), Edge(gap + lead + gap, lead, 1 - active)]
        ready = gap + lead + gap + lead + settle

    # Data 1, then the first capture or opening
    data_rise = ready + gap
    first = data_rise + lead + gap

    # Data 0, then the second. A latch closes before D falls.
    closing = first + ramp + settle
    data_fall = closing if cell.kind == "flip-flop" else closing + lead + gap
    second = data_fall + lead + gap
    stop = second + ramp + settle

    clock_edges += [Edge(first, ramp, active), Edge(closing, lead, 1 - active), Edge(second, ramp, active)]
    sources = [Source(cell.clock, 1 - active, tuple(clock_edges)),
               Source(cell.data, 0, (Edge(data_rise, lead, 1), Edge(data_fall, lead, 0))),
               *held_sources(cell, lead, gap)]
    stimulus = Stimulus(tuple(sources), load * header.farads, stop)
    rising = bool(active)
    return stimulus, ((first, closing, 1, rising), (second, stop, 0, rising))


# ---- Data arc of an open latch ---------------------------------------------

def _data_timeline(cell, study, header, slew, load):
    """The stimulus and the two measured data edges of one point, the enable held open."""
    ramp, lead, gap, settle = _spans(study, header, slew, load)

    # The open latch follows D = 0 from t = 0, and a reset is released
    data_rise = gap + lead + gap
    data_fall = data_rise + ramp + settle
    stop = data_fall + ramp + settle

    sources = [Source(cell.clock, active_level(cell)),
               Source(cell.data, 0, (Edge(data_rise, ramp, 1), Edge(data_fall, ramp, 0))),
               *held_sources(cell, lead, gap)]
    stimulus = Stimulus(tuple(sources), load * header.farads, stop)
    return stimulus, ((data_rise, data_fall, 1, True), (data_fall, stop, 0, False))


# ---- Points and rows -------------------------------------------------------

def _point(index, cell, related_pin, stimulus, phases, thresholds, values):
    specs = []
    for since, until, data, reference_rising in phases:
        for output in cell.outputs:
            rising = bool(data) != inverted(cell, output)
            specs.append(DelayMeasure(f"{output}_{edge_name(rising)}", related_pin, reference_rising, output, rising,
                                      since, until))
    measures = "\n".join(spec.deck(index, thresholds) for spec in specs)
    return Point(index, stimulus, measures, tuple(spec.tag for spec in specs), values, tuple(specs))


def points(cell, study, header):
    """For each slew and load, a point of the clock arc and, for a latch, one of the data arc."""
    thresholds = Thresholds.from_header(header)
    found = []
    for slew, load in itertools.product(study.slews, study.loads):
        if cell.kind == "flip-flop":
            stimulus, phases = _clock_timeline(cell, study, header, slew, load)
            found.append(_point(len(found), cell, cell.clock, stimulus, phases, thresholds,
                                {"slew": slew, "load": load}))
            continue
        for related_pin, timeline in ((cell.clock, _clock_timeline), (cell.data, _data_timeline)):
            stimulus, phases = timeline(cell, study, header, slew, load)
            found.append(_point(len(found), cell, related_pin, stimulus, phases, thresholds,
                                {"slew": slew, "load": load, "related_pin": related_pin}))
    return found


def reduce(cell, header, deck_points, results):
    """Rows of the results table, in library units."""
    thresholds = Thresholds.from_header(header)
    rows = []
    for point in deck_points:
        # Flip-flop points carry only slew and load
        related_pin = point.values.get("related_pin", cell.clock)
        kind = timing_type(cell, related_pin)
        for tag in point.tags:
            output, _, edge = tag.rpartition("_")
            rising = edge == "rise"
            try:
                delay, slew = edge_figures(results[point.index][tag], rising, thresholds)
            except ValueError as error:
                raise CharacterizationError(f"{cell.name} {tag} from {related_pin} ({kind}) at slew "
                                            f"{point.values['slew']} and load {point.values['load']}: "
                                            f"{error}") from None
            for figure, value in ((f"cell_{edge}", delay), (f"{edge}_transition", slew)):
                rows.append({"cell": cell.name, "pin": output, "related_pin": related_pin,
                             "timing_type": kind, "figure": figure,
                             "index_1": point.values["slew"], "index_2": point.values["load"],
                             "value": value / header.seconds})
    return rows


def characterize(cell, study, header, simulate):
    deck_points = points(cell, study, header)
    results = simulate("delay", cell, deck_points, cell.outputs)
    return reduce(cell, header, deck_points, results)
