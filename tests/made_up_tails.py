# ----------------------------------------------------------------------------
# made_up_tails.py  Made-up metastable sides and a simulator of them
# ----------------------------------------------------------------------------

import math
import re
from typing import NamedTuple

import numpy as np

from taucompare.characterize import metastability
from taucompare.characterize.metastability import SIDES, Balance, DataEdge, End, Tail, data_edges, old_high
from taucompare.measure import Thresholds

PS        = 1e-12
REFERENCE = 4321.0    # ps, the reference crossing of every fake point
STAGGER   = 7 * PS    # an output that leaves settles this much before the next one that leaves
SLEW      = 9 * PS    # from the far threshold of the old rail to the far threshold of the new one
RUNT      = 0.7       # share of the supply that a runt swings toward the other rail on a keeping side
WIGGLE    = 0.1       # volts of an output that stays in its band


# ---- Made-up sides ---------------------------------------------------------

class Made(NamedTuple):
    """The line t_r = a - tau ln d of one side, its output lag and which outputs leave their band."""

    tau:     float
    a:       float
    lags:    tuple                  # ((distance, lag), ...) by rising distance, straight in ln d and held outside
    leaving: tuple | None = None    # outputs that leave their band, the last one settling latest, None for all
    reach:   float = math.inf       # farthest distance at which they leave

    def resolution(self, distance):
        return self.a - self.tau * math.log(distance)

    def lag(self, distance):
        distances, lags = zip(*self.lags)
        return float(np.interp(math.log(distance), np.log(distances), lags))

    def settled(self, distance):
        return self.resolution(distance) + self.lag(distance)

    def leaves(self, cell, distance):
        """The outputs that leave their band at a distance, in the order they settle."""
        outputs = cell.outputs if self.leaving is None else self.leaving
        return tuple(outputs) if distance <= self.reach else ()


def lag_table(*pairs_ps):
    """((distance, seconds), ...) from (distance, ps) pairs."""
    return tuple((distance, lag * PS) for distance, lag in pairs_ps)


def balances(cell):
    """Balance points of the two data edges, the fall edge capturing at the lower offset."""
    rise, fall = data_edges(cell)
    return {rise: Balance(rise, 37.3 * PS + 0.5e-19, 37.3 * PS - 0.5e-19),
            fall: Balance(fall, -21.7 * PS - 0.5e-19, -21.7 * PS + 0.5e-19)}


def tail_of(edge, side, made, study, end_distance):
    """The Tail that the tail runs would give on a made-up side."""
    settings = study.metastability
    distances = tuple(sorted(settings.fit_offsets + settings.check_offsets))
    left = tuple(bool(made.leaves(edge.cell, d)) for d in distances)
    end_left = bool(made.leaves(edge.cell, end_distance))
    end = End(end_distance, made.resolution(end_distance), end_left,
              made.settled(end_distance) if end_left else None)
    return Tail(edge, side, distances, tuple(made.resolution(d) for d in distances), left,
                tuple(made.settled(d) if out else None for d, out in zip(distances, left)), (), end)


def made_result(cell, study, lines):
    """The Result of one cell whose tails lie on `lines`, {(rising, side): Made}."""
    found = balances(cell)
    tails = {(edge, side): tail_of(edge, side, lines[(edge.rising, side)], study, found[edge].end_distance)
             for edge in data_edges(cell) for side in SIDES}
    return metastability.result(cell, found, tails, study)


# ---- Fake simulator --------------------------------------------------------

class Fake:
    """A simulator of the metastability points and growth runs of made-up cells.

    The loop pair leaves half the supply at t_r on the side's line and ends
    on the side's value. Each output that leaves its band settles at t_r plus
    the side's lag, the ones before it in `leaving` earlier. On the capturing
    side it runs to the new rail, and on the keeping side it runts toward the
    other rail and comes back. An output that does not leave wiggles inside
    its band. The loop differential grows as a plain exponential and leaves
    small signal 1.2 ns after the reference, later for a smaller start.
    """

    label            = "made-up ngspice"
    freezes          = False
    lists_other_side = False

    def __init__(self, made_up, header, growth, start=1.0):
        self.cells = {cell.name: (cell, lines) for cell, lines in made_up}
        self.balances = {edge.name: found for cell, _ in made_up for edge, found in balances(cell).items()}
        self.thresholds = Thresholds.from_header(header)
        self.growth, self.start = growth, start
        self.asked = []    # (edge name, side, distance) of every tail point
        self.growth_points = {}

    def batch(self, jobs):
        found = []
        for kind, cell, points, _ in jobs:
            if kind == "growth":
                found.append({point.index: self.grow(point) for point in points})
            else:
                found.append({point.index: self.tail(cell.name, point.values["edge"], point.values["side"],
                                                     point.values["offset"]) for point in points})
        return found

    def tail(self, cell_name, name, asked_side, offset):
        cell, lines = self.cells[cell_name]
        found = self.balances[name]
        edge = DataEdge(cell, name.endswith("rise"))
        side = "new" if (offset - found.offset) * (found.capturing - found.keeping) > 0 else "old"
        distance = abs(offset - found.offset)
        self.asked.append((name, asked_side, distance))
        made = lines[(edge.rising, side)]

        # The first net of the pair is high while the loop stores a 1
        vdd = self.thresholds.vdd
        old = -vdd if edge.rising else vdd
        end = -old if side == "new" else old
        printed = {"tail": {"reference_ps": REFERENCE},
                   "tail_pair": {"end": end, "high": max(old, end, 0.0), "low": min(old, end, 0.0)},
                   "tail_pair_last": {"at_ps": REFERENCE + made.resolution(distance) / PS}}
        leaving = made.leaves(cell, distance)
        for output in cell.outputs:
            later = len(leaving) - 1 - leaving.index(output) if output in leaving else None
            settled = None if later is None else made.settled(distance) - later * STAGGER
            printed |= self.output(edge, side, output, settled)
        return printed

    def output(self, edge, side, output, settled):
        """The band lines of one output, which leaves its band and settles at `settled`, or stays where None."""
        t = self.thresholds
        tag = metastability.output_tag(output)
        high_before = old_high(edge, output)
        old = t.vdd if high_before else 0.0
        toward = -1.0 if high_before else 1.0
        if settled is None:
            return {tag: {"end": old, "high": max(old, old + toward * WIGGLE), "low": min(old, old + toward * WIGGLE)}}
        if side == "new":
            end = t.vdd - old
            near, far = ("upper", "lower") if high_before else ("lower", "upper")
            return {tag: {"end": end, "high": t.vdd, "low": 0.0},
                    f"{tag}_{near}": {"at_ps": REFERENCE + (settled - SLEW) / PS},
                    f"{tag}_{far}": {"at_ps": REFERENCE + settled / PS}}
        reach = old + toward * RUNT * t.vdd
        band = "upper" if high_before else "lower"
        return {tag: {"end": old, "high": max(old, reach), "low": min(old, reach)},
                f"{tag}_{band}": {"at_ps": REFERENCE + settled / PS}}

    def grow(self, point):
        self.growth_points[point.values["edge"]] = point
        times = [float(text) for text in re.findall(r"find growth_volts at=(\S+)", point.measures)]
        tau = self.growth[point.values["edge"].endswith("rise")]
        vdd = self.thresholds.vdd
        values = {}
        for k, time in enumerate(times):
            volts = 0.1 * vdd * self.start * math.exp((time - times[0] - 1.2e-9) / tau)
            values.setdefault(f"growth{k // metastability.GROWTH_LINE}", {})[f"v{k}"] = min(volts, vdd)
        return values

    def points(self, name, side):
        """Distances of the tail points asked on one side of one data edge, in the order asked."""
        return [distance for edge, asked, distance in self.asked if (edge, asked) == (name, side)]
