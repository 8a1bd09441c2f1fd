# ----------------------------------------------------------------------------
# capacitance.py  Input pin capacitance by charge over swing
# ----------------------------------------------------------------------------

from ..measure import charge_measures
from ..spice.deck import Point
from ..stimulus import Edge, Source, Stimulus
from .common import CharacterizationError


def _point(index, cell, pin, study, header):
    """The pin rises and falls once, every other pin at a legal state."""
    seconds = header.seconds
    lead = header.ramp(study.lead_slew) * seconds
    ramp = header.ramp(study.cap_slew) * seconds
    gap = study.gap_ns * 1e-9
    settle = study.cap_settle_ns * 1e-9

    # A reset pin starts asserted and is itself the release
    released = gap + lead + gap
    rise = released if pin == cell.reset else released + gap
    fall = rise + ramp + settle
    stop = fall + ramp + settle

    sources = []
    for other in cell.inputs:
        if other == pin:
            initial = 1 - cell.held[pin] if pin == cell.reset else 0
            edges = (Edge(rise, ramp, 1 - initial), Edge(fall, ramp, initial))
            sources.append(Source(pin, initial, edges))
        elif other == cell.reset:
            level = cell.held[other]
            sources.append(Source(other, 1 - level, (Edge(gap, lead, level),)))
        elif other in cell.held:
            sources.append(Source(other, cell.held[other]))
        else:
            sources.append(Source(other, 0))
    initial = sources[cell.inputs.index(pin)].initial
    first, second = ("rise", "fall") if initial == 0 else ("fall", "rise")
    measures = [charge_measures(index, f"{pin}_{first}", pin, rise, fall),
                charge_measures(index, f"{pin}_{second}", pin, fall, stop)]
    tags = (f"{pin}_{first}", f"{pin}_{second}")
    return Point(index, Stimulus(tuple(sources), study.loads[0] * header.farads, stop),
                 "\n".join(measures), tags, {"pin": pin})


def points(cell, study, header):
    return [_point(index, cell, pin, study, header) for index, pin in enumerate(cell.inputs)]


def reduce(cell, header, deck_points, results):
    vdd = header.nom_voltage
    rows = []
    for point in deck_points:
        pin = point.values["pin"]
        for tag in point.tags:
            edge = tag.rpartition("_")[2]
            charge = results[point.index][tag].get("charge_fc")
            if charge is None:
                raise CharacterizationError(f"{cell.name} {tag}: no charge was printed")
            # The source delivers charge on a rise, so ngspice's current is negative then
            farads = (-charge if edge == "rise" else charge) * 1e-15 / vdd
            if farads <= 0:
                raise CharacterizationError(f"{cell.name} {tag}: capacitance {farads:.4g} F is not positive")
            rows.append({"cell": cell.name, "pin": pin, "related_pin": "", "timing_type": "",
                         "figure": f"{edge}_capacitance", "index_1": float("nan"), "index_2": float("nan"),
                         "value": farads / header.farads})
    return rows
