# ----------------------------------------------------------------------------
# delay.py  Clock-to-Q tables of flip-flops
# ----------------------------------------------------------------------------

import itertools

from ..measure import Thresholds, delay_measures, edge_figures, edge_name
from ..spice.deck import Point
from ..stimulus import Edge, Source, Stimulus
from .common import CharacterizationError, inverted

NANOSECOND = 1e-9
PICOFARAD  = 1e-12


def _timeline(cell, study, header, slew, load):
    """The stimulus and the two measured clock edges of one point."""
    seconds = header.seconds
    ramp = header.ramp(slew) * seconds
    lead = header.ramp(study.lead_slew) * seconds
    gap = study.gap_ns * NANOSECOND
    picofarads = load * (header.farads / PICOFARAD)
    settle = (study.settle_ns + study.settle_ns_per_pf * picofarads) * NANOSECOND

    # Reset, then data 1
    reset_release = gap
    data_rise = reset_release + lead + gap
    first = data_rise + lead + gap

    # First capture, then data 0
    clock_fall = first + ramp + settle
    second = clock_fall + lead + gap
    stop = second + ramp + settle

    sources = [Source(cell.clock, 0, (Edge(first, ramp, 1), Edge(clock_fall, lead, 0), Edge(second, ramp, 1))),
               Source(cell.data, 0, (Edge(data_rise, lead, 1), Edge(clock_fall, lead, 0)))]
    for pin, level in cell.held.items():
        if pin == cell.reset:
            sources.append(Source(pin, 1 - level, (Edge(reset_release, lead, level),)))
        else:
            sources.append(Source(pin, level))
    stimulus = Stimulus(tuple(sources), load * header.farads, stop)
    return stimulus, ((first, clock_fall, 1), (second, stop, 0))


def points(cell, study, header):
    """One point for each slew and load, each capturing a 1 and then a 0."""
    if cell.kind != "flip-flop":
        raise CharacterizationError(f"{cell.name}: clock-to-Q is built for flip-flops only")
    thresholds = Thresholds.from_header(header)
    found = []
    for index, (slew, load) in enumerate(itertools.product(study.slews, study.loads)):
        stimulus, phases = _timeline(cell, study, header, slew, load)
        measures, tags = [], []
        for since, until, data in phases:
            for output in cell.outputs:
                rising = bool(data) != inverted(cell, output)
                tag = f"{output}_{edge_name(rising)}"
                measures.append(delay_measures(index, tag, cell.clock, True, output, rising, since, until, thresholds))
                tags.append(tag)
        found.append(Point(index, stimulus, "\n".join(measures), tuple(tags), {"slew": slew, "load": load}))
    return found


def reduce(cell, header, deck_points, results):
    """Rows of the results table, in library units."""
    thresholds = Thresholds.from_header(header)
    rows = []
    for point in deck_points:
        for tag in point.tags:
            output, _, edge = tag.rpartition("_")
            rising = edge == "rise"
            try:
                delay, slew = edge_figures(results[point.index][tag], rising, thresholds)
            except ValueError as error:
                raise CharacterizationError(f"{cell.name} {tag} at slew {point.values['slew']} and load "
                                            f"{point.values['load']}: {error}") from None
            for figure, value in ((f"cell_{edge}", delay), (f"{edge}_transition", slew)):
                rows.append({"cell": cell.name, "pin": output, "related_pin": cell.clock,
                             "timing_type": "rising_edge", "figure": figure,
                             "index_1": point.values["slew"], "index_2": point.values["load"],
                             "value": value / header.seconds})
    return rows


def characterize(cell, study, header, simulate):
    deck_points = points(cell, study, header)
    results = simulate("delay", cell, deck_points, cell.outputs)
    return reduce(cell, header, deck_points, results)

