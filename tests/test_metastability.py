# ----------------------------------------------------------------------------
# test_metastability.py  Balance point, tau fit, output lag, T0 and MTBF
# ----------------------------------------------------------------------------

import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import FLOP, LATCH
from taucompare.characterize import metastability
from taucompare.characterize.bisection import SearchError
from taucompare.characterize.common import CharacterizationError
from taucompare.characterize.metastability import (Balance, Check, End, Fit, Lag, MetastabilityError, Result, Side,
                                                   Tail, check, check_settling, data_edges, edge_window,
                                                   failure_window, fit_line, growth_tau, judged, line, loop_until,
                                                   mtbf, read, side_lag, t0)
from taucompare.config import Mtbf
from taucompare.measure import Thresholds
from taucompare.motis.simulator import Setting
from taucompare.report import loop_error
from taucompare.report import metastability as report
from taucompare.spice.deck import Deck
from taucompare.spice.runner import SimulationError, parse
from taucompare.stimulus import Edge, Source, Stimulus

PS          = 1e-12
NS          = 1e-9
SECOND      = "sg13g2_dfrbpq_2"
SCAN        = "sg13g2_sdfbbp_1"
REFERENCE   = 4321.0    # ps, the reference crossing of every fake point
LEAVE       = 10 * PS   # an output leaves the band of its old rail this long before it settles
SHADOW      = 3 * PS    # the second output settles this long before the first
HUNG        = 0.05      # volts of a loop pair that still hangs at the end of its search
SCENARIO    = Mtbf(clock_hz=2e8, data_hz=2e7, resolution_ns=2.0)
FIT_OFFSETS = (1e-17, 1e-16, 1e-15, 1e-14)    # those of the configuration, checked in test_fit_offsets
END         = 5e-20                           # a balance end point, half the search's resolution out


# ---- Made-up cells ---------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Behaviour:
    """One data edge of a made-up cell: its balance point, the line of its loop pair, and the lag of its
    outputs on each side, linear in ln d from the nearest fit offset to the farthest and held outside."""

    balance: float     # seconds
    tau:     float
    a:       float
    lags:    dict      # {side: (lag at 1e-17 s, lag at 1e-14 s), or None where the outputs stay in their band}
    below:   dict = dataclasses.field(default_factory=dict)    # {side: distance below which alone they leave}
    first:   dict = dataclasses.field(default_factory=dict)    # {side: False where the first output stays put}
    noise:   float = 0.0    # added to the pair's crossing near 1e-16 s

    def resolution(self, distance):
        return self.a - self.tau * math.log(distance)

    def leaves(self, distance, side):
        return self.lags[side] is not None and distance < self.below.get(side, math.inf)

    def lag(self, distance, side):
        near, far = self.lags[side]
        share = (math.log(distance) - math.log(FIT_OFFSETS[0])) / (math.log(FIT_OFFSETS[-1]) - math.log(FIT_OFFSETS[0]))
        return near + (far - near) * min(max(share, 0.0), 1.0)

    def settled(self, distance, side):
        """t_q, seconds after the reference when the outputs have settled, on a side where they leave."""
        return self.resolution(distance) + self.lag(distance, side)


# The rising D of the flip-flop lags its loop by 25 ps next to balance and 40
# ps far from it where it captures, and runts on the keeping side. On the
# falling D only Q_N runts on the keeping side, and only below 2e-17 s. The
# falling D of the second cell keeps Q at its rail on the keeping side.
RISE_LAGS   = {"new": (25 * PS, 40 * PS), "old": (20 * PS, 30 * PS)}
FALL_LAGS   = {"new": (15 * PS, 18 * PS), "old": (12 * PS, 12 * PS)}
SECOND_LAGS = {"new": (30 * PS, 30 * PS), "old": (30 * PS, 30 * PS)}
BEHAVIOUR = {
    f"{FLOP} D rise":   Behaviour(37.3 * PS, 60 * PS, -1300 * PS, RISE_LAGS),
    f"{FLOP} D fall":   Behaviour(-21.7 * PS, 50 * PS, -1000 * PS, FALL_LAGS, below={"old": 2e-17},
                                  first={"old": False}),
    f"{SECOND} D rise": Behaviour(12.9 * PS, 70 * PS, -1500 * PS, SECOND_LAGS, noise=10 * PS),
    f"{SECOND} D fall": Behaviour(5.1 * PS, 55 * PS, -1100 * PS, {"new": (20 * PS, 20 * PS), "old": None}),
}


def output_lines(tag, old_high, final_high, settled, vdd):
    """The band lines of one output: at its old rail throughout where `settled` is None, else leaving
    the band of its old rail and entering that of its final rail `settled` seconds after the reference,
    a runt back to the old rail where the two are the same."""
    old = vdd if old_high else 0.0
    if settled is None:
        return {tag: {"end": old, "high": old, "low": old}}
    at = REFERENCE + settled / PS
    if final_high == old_high:
        peak = vdd / 2
        band = "upper" if old_high else "lower"
        return {tag: {"end": old, "high": max(old, peak), "low": min(old, peak)}, f"{tag}_{band}": {"at_ps": at}}
    entered, left = ("upper", "lower") if final_high else ("lower", "upper")
    return {tag: {"end": vdd - old, "high": vdd, "low": 0.0}, f"{tag}_{entered}": {"at_ps": at},
            f"{tag}_{left}": {"at_ps": at - LEAVE / PS}}


class Fake:
    """A simulator of the made-up cells. The loop takes the new value where the
    data edge comes before its balance point, and its pair crosses half the
    supply on the line. The outputs settle one lag later where the side
    leaves its band, the second output SHADOW earlier than the first. Within
    `hung` of the balance point the pair still hangs when its search ends."""

    label            = "the fake simulator"
    freezes          = False
    lists_other_side = False

    def __init__(self, vdd, always_new=False, never_new=False, raise_in_call=None, hung=0.0, behaviour=None):
        self.vdd, self.always_new, self.never_new, self.raise_in_call = vdd, always_new, never_new, raise_in_call
        self.hung, self.behaviour = hung, BEHAVIOUR | (behaviour or {})
        self.calls = 0
        self.rounds = []         # the points of each call
        self.unresolved = []     # (edge name, offset) of each hung point, in the order simulated

    def batch(self, jobs):
        self.calls += 1
        self.rounds.append([point for _, _, points, _ in jobs for point in points])
        if self.calls == self.raise_in_call:
            raise OSError("ngspice stopped")
        return [{point.index: self.point(cell, point.values["edge"], point.values["offset"]) for point in points}
                for _, cell, points, _ in jobs]

    def outputs(self, cell, rising, new, settled, first=True):
        found = {}
        for number, output in enumerate(cell.outputs):
            inverted = cell.function[output] == cell.storage["state"][1]
            old_high, final_high = (not rising) != inverted, (rising == new) != inverted
            moved = None if settled is None or (number == 0 and not first) else settled - number * SHADOW
            found |= output_lines(f"tail_{output}", old_high, final_high, moved, self.vdd)
        return found

    def point(self, cell, name, offset):
        made_up, vdd = self.behaviour[name], self.vdd
        rising = name.endswith("rise")
        old_pair = -vdd if rising else vdd
        distance = max(abs(offset - made_up.balance), 1e-30)
        reference = {"tail": {"reference_ps": REFERENCE}}

        # A hung pair, with the outputs still at their old rails
        if distance < self.hung:
            self.unresolved.append((name, offset))
            return reference | {"tail_pair": {"end": HUNG, "high": vdd, "low": -vdd}} | \
                self.outputs(cell, rising, False, None)

        # The pair leaves the old rail, turns at balance and settles on the stored value
        new = not self.never_new and (self.always_new or offset > made_up.balance)
        side = "new" if offset > made_up.balance else "old"
        stored = rising == new
        resolution = made_up.resolution(distance) + (made_up.noise if 5e-17 < distance < 2e-16 else 0.0)
        high, low = (vdd, -vdd) if new else (max(old_pair, 0.0), min(old_pair, 0.0))
        found = reference | {"tail_pair":      {"end": vdd if stored else -vdd, "high": high, "low": low},
                             "tail_pair_last": {"at_ps": REFERENCE + resolution / PS}}
        settled = resolution + made_up.lag(distance, side) if made_up.leaves(distance, side) else None
        return found | self.outputs(cell, rising, new, settled, made_up.first.get(side, True))


@pytest.fixture(scope="module")
def results(study, header, cells):
    return metastability.characterize_cells([cells[FLOP], cells[SECOND]], study, header, Fake(header.nom_voltage))


@pytest.fixture(scope="module")
def edges(cells):
    return tuple(data_edges(cells[FLOP]))


def test_fit_offsets(study):
    assert study.metastability.fit_offsets == FIT_OFFSETS


# ---- Line and fit ----------------------------------------------------------

TAU = 60 * PS
A   = -1300 * PS
LAG = 40 * PS


def tail_of(edge, side, study, tau=TAU, a=A, shift=None, missing=(), lags=None, end_lag=LAG):
    """A Tail on the line a - tau ln d at every fit and check offset, some points moved or missing, the
    outputs settling `lags[d]` after the pair where given (LAG at every distance where `lags` is None),
    and at the balance end point END `end_lag` after it, None where no output leaves there."""
    settings = study.metastability
    distances = tuple(sorted(settings.fit_offsets + settings.check_offsets))
    resolutions = tuple(None if d in missing else a - tau * math.log(d) + (shift or {}).get(d, 0.0)
                        for d in distances)
    lags = dict.fromkeys(distances, LAG) if lags is None else lags
    left = tuple(d in lags for d in distances)
    settled = tuple(t + lags[d] if d in lags and t is not None else math.inf if d in lags else None
                    for d, t in zip(distances, resolutions))
    resolution = a - tau * math.log(END)
    end = End(END, resolution, end_lag is not None, None if end_lag is None else resolution + end_lag)
    return Tail(edge, side, distances, resolutions, left, settled, (), end)


def same_points(found, expected):
    """Whether lag points match: the same distances and lags within 1e-9."""
    return [d for d, _ in found] == [d for d, _ in expected] and \
        [lag for _, lag in found] == pytest.approx([lag for _, lag in expected], rel=1e-9, abs=0)


def fit_of(edge, side, tau, a, delays=(700 * PS, 1000 * PS), distances=(1e-16, 1e-17), residual=0.0):
    return Fit(edge, side, tau, a, residual, distances, delays)


def test_line_recovers_tau_and_a():
    distances = (1e-17, 1e-16, 1e-15, 1e-14)
    tau, a, residual = line(distances, [A - TAU * math.log(d) for d in distances])
    assert tau == pytest.approx(TAU, rel=1e-9, abs=0)
    assert a == pytest.approx(A, rel=1e-9, abs=0)
    assert residual < 1e-3 * PS


def test_residual_of_one_perturbed_point():
    # One point 3 ps off, with leverage 1/4 + 0.5^2/5 = 0.3 among four points
    # a decade apart, stays 0.7 x 3 = 2.1 ps from the line
    distances = (1e-17, 1e-16, 1e-15, 1e-14)
    delays = [A - TAU * math.log(d) + (3 * PS if d == 1e-16 else 0.0) for d in distances]
    assert line(distances, delays)[2] == pytest.approx(2.1 * PS, rel=1e-6, abs=0)


@pytest.mark.parametrize("distances, delays", [
    ((1e-16,), (900 * PS,)),
    ((1e-17, 1e-16), (900 * PS,)),
    ((1e-17, 1e-16, 1e-15), (1000 * PS, math.nan, 800 * PS)),
    ((1e-17, 1e-16, math.inf), (1000 * PS, 900 * PS, 800 * PS)),
])
def test_line_needs_two_finite_points(distances, delays):
    with pytest.raises(ValueError, match="a line needs"):
        line(distances, delays)


def test_fit_takes_the_loop_pair_and_not_the_outputs(study, edges):
    found = fit_line(tail_of(edges[0], "old", study, lags={}, end_lag=None), study)
    assert found.tau == pytest.approx(TAU, rel=1e-9, abs=0)
    assert found.a == pytest.approx(A, rel=1e-9, abs=0)


@pytest.mark.parametrize("missing, number", [((1e-15,), 2), ((1e-17,), 0), ((1e-17, 1e-16, 1e-15, 1e-14), 0)])
@pytest.mark.parametrize("edge_number", (0, 1))
@pytest.mark.parametrize("side", ("new", "old"))
def test_too_few_pair_crossings_fail_by_name(study, edges, edge_number, side, missing, number):
    edge = edges[edge_number]
    found = tail_of(edge, side, study, missing=missing)
    with pytest.raises(MetastabilityError, match=f"^{edge.name} {side} side: the loop pair crossed half the supply "
                                                 f"after the reference at only {number} fit offsets .* fewer than 3"):
        fit_line(found, study)


@pytest.mark.parametrize("side", ("new", "old"))
def test_crossings_at_exactly_min_points_fit(study, edges, side):
    settings = study.metastability
    assert settings.min_points == len(settings.fit_offsets) - 1
    found = fit_line(tail_of(edges[0], side, study, missing=(settings.fit_offsets[-1],)), study)
    assert found.distances == settings.fit_offsets[:-1]
    assert found.tau == pytest.approx(TAU, rel=1e-9, abs=0)


@pytest.mark.parametrize("number", (0, 1))
@pytest.mark.parametrize("side", ("new", "old"))
def test_non_monotonic_tail_fails_by_name(study, edges, number, side):
    edge = edges[number]
    found = tail_of(edge, side, study, shift={1e-15: 140 * PS})    # tau ln 10 is 138 ps
    with pytest.raises(MetastabilityError, match=f"^{edge.name} {side} side: the resolution time does not grow"):
        fit_line(found, study)


# Resolution times at the fit offsets 1e-17 to 1e-14 s, two of them equal or a hair apart
@pytest.mark.parametrize("delays_ps, grows", [
    ((1000.0, 900.0, 900.0, 800.0),        False),
    ((1000.0, 1000.0, 900.0, 800.0),       False),
    ((1000.0, 900.0, 800.0, 800.0),        False),
    ((1000.0, 900.0, 899.999, 800.0),      True),
    ((1000.0, 999.999, 900.0, 800.0),      True),
    ((1000.0, 900.0, 800.0, 799.999),      True),
])
def test_equal_delays_do_not_grow(study, edges, delays_ps, grows):
    distances = study.metastability.fit_offsets
    resolutions = tuple(t * PS for t in delays_ps)
    found = Tail(edges[0], "new", distances, resolutions, (True,) * 4, tuple(t + LAG for t in resolutions))
    if grows:
        assert fit_line(found, study).delays == resolutions
    else:
        with pytest.raises(MetastabilityError, match=f"^{edges[0].name} new side: the resolution time does not "
                                                     "grow"):
            fit_line(found, study)


@pytest.mark.parametrize("residual, passes", [
    (lambda bound: 1.001 * bound,                 False),
    (lambda bound: math.nextafter(bound, math.inf), False),
    (lambda bound: bound,                         True),
    (lambda bound: 0.999 * bound,                 True),
])
def test_residual_bound(study, edges, residual, passes):
    found = fit_of(edges[1], "new", TAU, A, residual=residual(study.metastability.residual_ps * PS))
    if passes:
        assert judged(found, study) is found
    else:
        with pytest.raises(MetastabilityError, match=f"^{edges[1].name} new side: the fit misses a point"):
            judged(found, study)


# ---- Output lag ------------------------------------------------------------

# Lags of 25, 31, 34 and 42 ps at the fit offsets, 99 ps at a check offset
LAGS = {1e-17: 25 * PS, 1e-16: 31 * PS, 1e-15: 34 * PS, 1e-14: 42 * PS}


def test_lag_points_are_the_fit_offsets_where_an_output_left(study, edges):
    found = side_lag(tail_of(edges[0], "new", study, lags=LAGS | {3.16e-16: 99 * PS}, end_lag=20 * PS), study)
    assert same_points(found.points, tuple(LAGS.items()))
    assert (found.end, found.quiet, found.cap, found.only_at_end) == (END, False, None, False)
    assert found.end_lag == pytest.approx(20 * PS, rel=1e-9, abs=0)


# By hand: 3e-17 s lies log10(3) = 0.47712 of the first decade out, 25 + 6 x
# 0.47712 = 27.863 ps; 5e-15 s lies 0.69897 of the last, 34 + 8 x 0.69897 =
# 39.592 ps. Outside the lag points the end values hold.
@pytest.mark.parametrize("distance, lag_ps", [
    (3e-17,  27.8627),
    (5e-15,  39.5918),
    (1e-16,  31.0),
    (1e-18,  25.0),
    (END,    25.0),
    (1e-13,  42.0),
])
def test_lag_between_points_at_both_held_ends_and_in_the_last_interval(study, edges, distance, lag_ps):
    found = side_lag(tail_of(edges[0], "new", study, lags=LAGS), study)
    assert found.at(distance) == pytest.approx(lag_ps * PS, rel=2e-6, abs=0)


# Tail points in falling order give the same lag points and cap
@pytest.mark.parametrize("order", (1, -1))
def test_lag_points_in_either_order(study, edges, order):
    tail = tail_of(edges[0], "new", study, lags={1e-17: 30 * PS, 1e-15: 20 * PS})
    reordered = dataclasses.replace(tail, **{name: getattr(tail, name)[::order]
                                             for name in ("distances", "resolutions", "left", "settled")})
    found = side_lag(reordered, study)
    assert same_points(found.points, ((1e-17, 30 * PS), (1e-15, 20 * PS)))
    assert found.cap == 1e-14


# T1: Q_N leaves its band at the nearest fit offset only, or a runt stops
# leaving it above 1e-16 s. Beyond the next fit offset no output leaves, so
# the window stops there even at a settling time of zero.
@pytest.mark.parametrize("lags, cap", [({1e-17: 10 * PS}, 1e-16), ({1e-17: 6.51 * PS, 1e-16: -22.45 * PS}, 1e-15)],
                         ids=["nearest_only", "runt_stops"])
def test_side_that_stops_leaving_its_band_is_capped(study, edges, lags, cap):
    found = side_lag(tail_of(edges[1], "old", study, lags=lags), study)
    assert found.cap == cap and not found.quiet
    side = Side(fit_of(edges[1], "old", TAU, A), found)
    assert side.window(0.0) == cap
    assert side.window(2 * NS) < cap


def test_quiet_side_has_no_window(study, edges):
    found = side_lag(tail_of(edges[0], "old", study, lags={}, end_lag=None), study)
    assert found.quiet and found.points == () and found.end_lag is None and found.cap is None
    side = Side(fit_of(edges[0], "old", TAU, A), found)
    assert side.window(0.0) == side.window(2 * NS) == 0.0
    with pytest.raises(MetastabilityError, match=f"^{edges[0].name} old side: the side is quiet"):
        found.at(1e-16)


def test_side_that_leaves_only_at_its_end_point_takes_the_lag_there(study, edges):
    found = side_lag(tail_of(edges[1], "old", study, lags={}, end_lag=10 * PS), study)
    assert found.only_at_end and not found.quiet
    assert same_points(found.points, ((END, 10 * PS),))
    assert found.cap == min(FIT_OFFSETS)
    assert found.at(1e-15) == pytest.approx(10 * PS, rel=1e-9, abs=0)


# A missing end point, or a fit offset that gave no figure, leaves a side
# without a lag point undecided
@pytest.mark.parametrize("unknown", ("end", 1e-16))
def test_side_neither_quiet_nor_with_a_lag_point_fails_by_name(study, edges, unknown):
    tail = tail_of(edges[1], "old", study, lags={}, end_lag=None)
    if unknown == "end":
        tail = dataclasses.replace(tail, end=None)
        what = "the balance end point gave no figure"
    else:
        tail = dataclasses.replace(tail, left=tuple(None if d == unknown else left
                                                    for d, left in zip(tail.distances, tail.left)))
        what = "the fit offset 1e-16 s gave no figure"
    with pytest.raises(MetastabilityError) as error:
        side_lag(tail, study)
    assert error.value.args == (f"{edges[1].name} old side: the side is neither quiet nor has a lag point, since no "
                                f"output left its band at a fit offset and {what}",)


@pytest.mark.parametrize("change, where, cause", [
    ("missing", "the fit offset 1e-16 s", "the loop pair did not cross half the supply"),
    ("never",   "the fit offset 1e-16 s", "an output did not settle in its final band"),
    ("before",  "the fit offset 1e-16 s", "an output settled before the reference"),
    ("end",     "the balance end point 5e-20 s", "an output did not settle in its final band"),
])
def test_lag_that_is_not_finite_fails_by_name(study, edges, change, where, cause):
    tail = tail_of(edges[0], "new", study, missing=(1e-16,) if change == "missing" else ())
    changed = {"never": math.inf, "before": -math.inf}
    if change in changed:
        tail = dataclasses.replace(tail, settled=tuple(changed[change] if d == 1e-16 else t
                                                       for d, t in zip(tail.distances, tail.settled)))
    if change == "end":
        tail = dataclasses.replace(tail, end=dataclasses.replace(tail.end, settled=math.inf))
    with pytest.raises(MetastabilityError) as error:
        side_lag(tail, study)
    assert error.value.args == (f"{edges[0].name} new side: the lag at {where} is not finite, since {cause}",)


# ---- Settling time of a side -----------------------------------------------

# On tau 60 ps and a -1300 ps with the lags above, t_s is 1073.637, 941.482,
# 806.327 and 676.171 ps at the fit offsets. 1000 ps lies 73.637 / 132.155 =
# 0.55720 of the first decade out, 3.6074e-17 s; 700 ps lies 106.327 /
# 130.155 = 0.81692 of the last, 6.5603e-15 s. Beyond the lag points t_s
# falls by tau: 1200 ps at 1e-17 x exp(-126.363 / 60) = 1.2172e-18 s, 600 ps
# at 1e-14 x exp(76.171 / 60) = 3.5591e-14 s.
@pytest.mark.parametrize("settling_ps, window", [
    (1000.0, 3.6074e-17),
    (700.0,  6.5603e-15),
    (1200.0, 1.2172e-18),
    (600.0,  3.5591e-14),
    (1073.6367948539269, 1e-17),
])
def test_window_of_a_side_by_hand(study, edges, settling_ps, window):
    side = Side(fit_of(edges[0], "new", TAU, A), side_lag(tail_of(edges[0], "new", study, lags=LAGS), study))
    assert side.settling(1e-16) == pytest.approx(941.4817 * PS, rel=1e-7, abs=0)
    assert side.window(settling_ps * PS) == pytest.approx(window, rel=1e-4, abs=0)
    assert side.settling(side.window(settling_ps * PS)) == pytest.approx(settling_ps * PS, rel=1e-9, abs=0)


# A lag that grows by more than tau ln 10 over a decade toward the
# farther offset makes the settling time rise with the offset
@pytest.mark.parametrize("grown_ps, falls", [(60 * math.log(10) - 0.01, True), (60 * math.log(10) + 0.01, False)])
def test_settling_time_must_fall_with_the_offset(study, edges, grown_ps, falls):
    lags = {1e-17: 25 * PS, 1e-16: (25 + grown_ps) * PS}
    found = side_lag(tail_of(edges[0], "new", study, lags=lags), study)
    if falls:
        Side(fit_of(edges[0], "new", TAU, A), found)
    else:
        with pytest.raises(MetastabilityError, match=f"^{edges[0].name} new side: the settling time does not fall "
                                                     "from 1e-17 to 1e-16 s"):
            Side(fit_of(edges[0], "new", TAU, A), found)


def test_side_takes_a_line_and_a_lag_of_one_side(study, edges):
    with pytest.raises(ValueError, match="differ"):
        Side(fit_of(edges[0], "new", TAU, A), side_lag(tail_of(edges[0], "old", study), study))


# A lag that gives no figure leaves the line and tau, and only T0 and MTBF go
def test_lag_error_leaves_tau_and_takes_t0(study, cells):
    cell = cells[FLOP]
    rise, fall = data_edges(cell)
    balances = {edge: made_up_balance(edge) for edge in (rise, fall)}
    tails = {(rise, "new"): dataclasses.replace(tail_of(rise, "new", study, lags={}), end=None),
             (rise, "old"): tail_of(rise, "old", study, lags={}, end_lag=None),
             (fall, "new"): tail_of(fall, "new", study, lags=LAGS),
             (fall, "old"): tail_of(fall, "old", study, tau=50 * PS)}
    found = metastability.result(cell, balances, tails, study)
    assert not found.errors and set(found.lag_errors) == {(rise, "new")}
    assert found.lags[(rise, "new")] is None and found.lags[(rise, "old")].quiet
    assert found.tau == pytest.approx(TAU, rel=1e-9, abs=0)
    for figure in (lambda: found.t0(SCENARIO), lambda: found.mtbf(SCENARIO), lambda: found.edge_t0(fall)):
        with pytest.raises(MetastabilityError, match=f"{rise.name} new side: the side is neither quiet"):
            figure()


# ---- Check at unseen offsets -----------------------------------------------

def checked(study, edge, tau, middle_ps, shift):
    """Check of a fit on the line through `middle_ps` at the middle check offset, the tail moved by `shift`."""
    middle = study.metastability.check_offsets[1]
    a = middle_ps * PS + tau * math.log(middle)
    found = fit_line(tail_of(edge, "new", study, tau=tau, a=a), study)
    return check(found, tail_of(edge, "new", study, tau=tau, a=a, shift=shift), study)


def test_side_within_bounds_passes(study, edges):
    found = checked(study, edges[0], TAU, 1000.0, {})
    assert found.passed and not found.reason
    assert found.distances == study.metastability.check_offsets
    assert max(abs(error) for error in found.errors) < 1e-3 * PS


# The middle of three check offsets a decade apart moves no check tau. At
# 30 ps the 2 ps floor binds, since 5% of 32 ps is only 1.6 ps. At 1000 ps the
# 5% share binds, 52.65 ps on 1053 ps and 52.625 ps on 1052.5 ps.
@pytest.mark.parametrize("tau_ps, middle_ps, error_ps, bound_ps, passes", [
    (5.0,    30.0,  2.002,  2.0,     False),
    (5.0,    30.0,  1.998,  2.0,     True),
    (5.0,    30.0, -2.002,  2.0,     False),
    (60.0, 1000.0, 53.0,   52.65,    False),
    (60.0, 1000.0, 52.5,   52.625,   True),
    (60.0, 1000.0, -48.0,  47.6,     False),
])
def test_delay_error_bound(study, edges, tau_ps, middle_ps, error_ps, bound_ps, passes):
    found = checked(study, edges[0], tau_ps * PS, middle_ps, {study.metastability.check_offsets[1]: error_ps * PS})
    error, bound = found.worst
    assert error == pytest.approx(error_ps * PS, rel=1e-6, abs=0)
    assert bound == pytest.approx(bound_ps * PS, rel=1e-9, abs=0)
    assert abs(found.tau_error) < 1e-6
    assert found.passed == passes


@pytest.mark.parametrize("tau_share, passes", ((0.0501, False), (0.0499, True), (-0.0501, False),
                                               (-0.0499, True)))
def test_check_tau_bound(study, edges, tau_share, passes):
    middle = study.metastability.check_offsets[1]
    shift = {d: tau_share * TAU * math.log(middle / d) for d in study.metastability.check_offsets}
    found = checked(study, edges[0], TAU, 1000.0, shift)
    assert found.tau_error == pytest.approx(tau_share, rel=1e-6, abs=0)
    assert abs(found.worst[0]) < found.worst[1]
    assert found.passed == passes


@pytest.mark.parametrize("pairs, expected", [
    (((1003.0, 1000.0), (27.5, 30.0)), (-2.5, 2.0)),    # the larger share, not the larger error
    (((31.0, 30.0), (28.5, 30.0)), (-1.5, 2.0)),
])
@pytest.mark.parametrize("order", (1, -1))
def test_worst_of_two_errors_in_both_orders(edges, pairs, expected, order):
    pairs = pairs[::order]
    found = Check(fit_of(edges[0], "new", TAU, A), (1e-16, 1e-15)[::order], tuple(m * PS for m, _ in pairs),
                  tuple(p * PS for _, p in pairs), TAU, "")
    error, bound = found.worst
    assert error == pytest.approx(expected[0] * PS, rel=1e-9, abs=0)
    assert bound == pytest.approx(expected[1] * PS, rel=1e-9, abs=0)


def test_check_needs_two_offsets_inside_the_fit(study, edges):
    found = check(fit_of(edges[0], "new", TAU, A, delays=(A - TAU * math.log(1e-17), A - TAU * math.log(1e-16)),
                         distances=(1e-17, 1e-16)), tail_of(edges[0], "new", study), study)
    assert found.reason.startswith("only 1 check offsets lie inside the fitted range")
    assert not found.passed


def test_check_offset_without_pair_crossing_does_not_pass(study, edges):
    found = fit_line(tail_of(edges[0], "new", study), study)
    result = check(found, tail_of(edges[0], "new", study, missing=(study.metastability.check_offsets[1],)), study)
    assert result.reason.startswith("the loop pair did not cross half the supply at a check offset")
    assert len(result.distances) == 2
    assert not result.passed


def test_check_ignores_the_outputs(study, edges):
    found = fit_line(tail_of(edges[0], "new", study), study)
    assert check(found, tail_of(edges[0], "new", study, lags={}), study).passed


# ---- Failure window, T0 and MTBF -------------------------------------------

# Rise with tau 60 ps and a -1300 ps, lags 40 ps on the new and 25 ps on the
# old side. Fall with tau 50 ps and a -1000 ps, lag 15 ps on both sides.
# W_rise(2 ns) = exp(-3260 / 60) + exp(-3275 / 60) = exp(-54.333) + exp(-54.583)
#              = 2.53124e-24 + 1.97133e-24 = 4.50257e-24 s
# W_fall(2 ns) = 2 exp(-2985 / 50) = 2 exp(-59.7) = 2.36401e-26 s
# W(2 ns)      = (4.50257e-24 + 2.36401e-26) / 2 = 2.26310e-24 s
# MTBF         = 1 / (2e8 Hz x 2e7 /s x 2.26310e-24 s) = 1.10468e8 s
# T0           = W(2 ns) exp(2000 / 60) = 2.26310e-24 x 2.99559e14 = 6.77934e-10 s
# T0_rise      = W_rise(0) = exp(-21) + exp(-21.25) = 1.34879e-9 s
# T0_fall      = W_fall(0) = 2 exp(-19.7) = 5.56453e-9 s
# Swapping the two edges' taus gives W(2 ns) = (exp(-65.2) + exp(-65.5)
# + 2 exp(-49.75)) / 2 = 2.47656e-22 s and an MTBF of 1.00946e6 s instead.
WINDOW_RISE = 4.50257e-24
WINDOW_FALL = 2.36401e-26
WINDOW      = 2.26310e-24
MTBF        = 1.10468e8
T0          = 6.77934e-10


def held(edge, side, tau, a, lag, cap=None):
    """A Side on a line with one lag at every fit offset."""
    points = tuple((d, lag) for d in FIT_OFFSETS)
    return Side(fit_of(edge, side, tau, a), Lag(edge, side, points, END, lag, False, cap))


def quiet(edge, side, tau, a):
    return Side(fit_of(edge, side, tau, a), Lag(edge, side, (), END, None, True, None))


def hand_sides(edges, rise_tau=60 * PS, fall_tau=50 * PS):
    rise, fall = edges
    return [held(rise, "new", rise_tau, -1300 * PS, 40 * PS), held(rise, "old", rise_tau, -1300 * PS, 25 * PS),
            held(fall, "new", fall_tau, -1000 * PS, 15 * PS), held(fall, "old", fall_tau, -1000 * PS, 15 * PS)]


def hand_result(edges, sides):
    return Result(edges[0].cell, {}, {}, {(side.edge, side.side): side.fit for side in sides}, {}, {},
                  {(side.edge, side.side): side.lag for side in sides}, {})


def test_windows_t0_and_mtbf_by_hand(edges):
    sides = hand_sides(edges)
    assert edge_window(sides[:2], 2 * NS) == pytest.approx(WINDOW_RISE, rel=1e-5, abs=0)
    assert edge_window(sides[2:], 2 * NS) == pytest.approx(WINDOW_FALL, rel=1e-5, abs=0)
    assert failure_window(sides, 2 * NS) == pytest.approx(WINDOW, rel=1e-5, abs=0)
    assert mtbf(sides, 2 * NS, 2e8, 2e7) == pytest.approx(MTBF, rel=1e-5, abs=0)
    assert t0(sides, 2 * NS) == pytest.approx(T0, rel=1e-5, abs=0)

    result = hand_result(edges, sides)
    assert result.tau == pytest.approx(60 * PS, rel=1e-9, abs=0)
    assert result.edge_t0(edges[0]) == pytest.approx(1.34879e-9, rel=1e-5, abs=0)
    assert result.edge_t0(edges[1]) == pytest.approx(5.56453e-9, rel=1e-5, abs=0)
    assert result.t0(SCENARIO) == pytest.approx(T0, rel=1e-5, abs=0)
    assert result.mtbf(SCENARIO) == pytest.approx(MTBF, rel=1e-5, abs=0)
    assert result.mtbf(SCENARIO, 2 * NS) == result.mtbf(SCENARIO)


def test_cell_tau_and_t0_reproduce_the_mtbf(edges):
    result = hand_result(edges, hand_sides(edges))
    settling = SCENARIO.resolution_ns * NS
    by_t0 = math.exp(settling / result.tau) / (SCENARIO.clock_hz * SCENARIO.data_hz * result.t0(SCENARIO))
    assert by_t0 == pytest.approx(result.mtbf(SCENARIO), rel=1e-9, abs=0)
    assert by_t0 == pytest.approx(MTBF, rel=1e-5, abs=0)


def test_swapped_edge_taus_change_the_mtbf(edges):
    swapped = hand_sides(edges, rise_tau=50 * PS, fall_tau=60 * PS)
    assert failure_window(swapped, 2 * NS) == pytest.approx(2.47656e-22, rel=1e-5, abs=0)
    assert mtbf(swapped, 2 * NS, 2e8, 2e7) == pytest.approx(1.00946e6, rel=1e-5, abs=0)
    assert mtbf(hand_sides(edges), 2 * NS, 2e8, 2e7) > 2 * mtbf(swapped, 2 * NS, 2e8, 2e7)


# A quiet fall keeping side halves W_fall(2 ns) to exp(-59.7) = 1.18200e-26 s
def test_quiet_side_adds_no_window(edges):
    sides = hand_sides(edges)[:3] + [quiet(edges[1], "old", 50 * PS, -1000 * PS)]
    assert edge_window(sides[2:], 2 * NS) == pytest.approx(WINDOW_FALL / 2, rel=1e-5, abs=0)
    assert failure_window(sides, 2 * NS) == pytest.approx((WINDOW_RISE + WINDOW_FALL / 2) / 2, rel=1e-5, abs=0)


def test_every_side_quiet_has_no_mtbf(edges):
    sides = [quiet(edge, side, TAU, A) for edge in edges for side in metastability.SIDES]
    assert failure_window(sides, 2 * NS) == 0.0
    with pytest.raises(MetastabilityError, match="every side is quiet"):
        mtbf(sides, 2 * NS, 2e8, 2e7)


def test_window_takes_the_lag(edges):
    plain, lagged = held(edges[0], "new", TAU, A, 0.0), held(edges[0], "new", TAU, A, LAG)
    assert lagged.window(2 * NS) == pytest.approx(plain.window(2 * NS) * math.exp(LAG / TAU), rel=1e-9, abs=0)
    assert lagged.settling(1e-16) == pytest.approx(A - TAU * math.log(1e-16) + LAG, rel=1e-9, abs=0)


def test_edge_window_takes_the_sides_of_one_edge(edges):
    sides = hand_sides(edges)
    with pytest.raises(MetastabilityError, match=f"one data edge, not of {edges[0].name}, {edges[1].name}$"):
        edge_window([sides[0], sides[2]], 2 * NS)


@pytest.mark.parametrize("clock_hz, data_hz", [(0, 2e7), (2e8, -2e7), (math.nan, 2e7), (2e8, math.inf),
                                               ("2e8", 2e7), (2e8, "2e7"), (True, 2e7), (2e8, True)])
def test_mtbf_needs_positive_rates(edges, clock_hz, data_hz):
    with pytest.raises(MetastabilityError, match="rate .* is not a positive number"):
        mtbf(hand_sides(edges), 2 * NS, clock_hz, data_hz)


@pytest.mark.parametrize("figure", (lambda: edge_window([], 2 * NS), lambda: failure_window([], 2 * NS),
                                    lambda: t0([], 2 * NS), lambda: mtbf([], 2 * NS, 2e8, 2e7)))
def test_no_side_fails(figure):
    with pytest.raises(MetastabilityError, match="no side, so there is no failure window"):
        figure()


# ---- Settling time of the direct check -------------------------------------

# W(1060 ps) = 1.606e-17 s and W(1080 ps) = 1.143e-17 s bracket 1.5e-17 s
def test_check_settling_puts_the_window_at_its_target(edges):
    sides = hand_sides(edges)
    settling = check_settling(sides, 1.5e-17, 3 * NS)
    assert failure_window(sides, settling) == pytest.approx(1.5e-17, rel=1e-6, abs=0)
    assert 1060 * PS < settling < 1080 * PS


# W(0) is 3.46e-9 s, W(1.2 ns) 1.50e-18 s and W(3 ns) 1.3e-31 s
@pytest.mark.parametrize("target, latest, where", [
    (1e-8,  3 * NS,   "before the reference crossing"),
    (1e-17, 0.9 * NS, "after the simulated range"),
    (1e-31, 3 * NS,   "after the simulated range"),
])
def test_check_settling_outside_the_simulated_range_fails(edges, target, latest, where):
    with pytest.raises(MetastabilityError, match=f"^{edges[0].name}, {edges[1].name}: the window of {target:.3g} s "
                                                 f"falls {where}"):
        check_settling(hand_sides(edges), target, latest)


@pytest.mark.parametrize("target", (0.0, -1e-17, math.nan))
def test_check_settling_needs_a_positive_window(edges, target):
    with pytest.raises(MetastabilityError, match="is not positive"):
        check_settling(hand_sides(edges), target, 3 * NS)


# ---- Growth of the differential --------------------------------------------

STEP = 5 * PS


def differential(vdd, tau=60 * PS, count=200, start=1e-4, decaying=0.05, offset=0.01):
    """Growth from a small start, a decaying mode from the clock edge, saturation at the rails."""
    times = [k * STEP for k in range(count)]
    raw = [offset + start * math.exp(t / tau) + decaying * math.exp(-t / (20 * PS)) for t in times]
    return times, [vdd * math.tanh(v / vdd) for v in raw]


@pytest.mark.parametrize("start", (1e-4, -3e-5))
def test_growth_tau_within_two_percent(header, start):
    times, volts = differential(header.nom_voltage, start=start)
    assert growth_tau(times, volts, header.nom_voltage) == pytest.approx(60 * PS, rel=0.02, abs=0)


@pytest.mark.parametrize("change, message", [("few", "too few or unreadable"), ("nan", "too few or unreadable"),
                                             ("small", "never left small signal")])
def test_growth_tau_fails_on_bad_runs(header, change, message):
    vdd = header.nom_voltage
    times, volts = differential(vdd, count={"few": 7}.get(change, 200), start={"small": 1e-9}.get(change, 1e-4))
    if change == "nan":
        volts[50] = math.nan
    with pytest.raises(MetastabilityError, match=message):
        growth_tau(times, volts, vdd)


# ---- Balance bracket -----------------------------------------------------

@pytest.mark.parametrize("capturing, keeping", ((10.5 * PS, 10.3 * PS), (-3.2 * PS, -3.0 * PS)))
def test_balance_offsets_on_both_sides(edges, capturing, keeping):
    found = Balance(edges[0], capturing, keeping)
    toward = math.copysign(1.0, capturing - keeping)
    assert found.offset == pytest.approx((capturing + keeping) / 2, rel=1e-6, abs=0)
    assert found.at("new", 1e-15) == pytest.approx(found.offset + toward * 1e-15, abs=1e-27)
    assert found.at("old", 1e-15) == pytest.approx(found.offset - toward * 1e-15, abs=1e-27)
    with pytest.raises(ValueError, match=f"{edges[0].name}: no side 'middle'"):
        found.at("middle", 1e-15)

    # The ends of the last bracket, the longest hangs simulated
    assert (found.end("new"), found.end("old")) == (capturing, keeping)
    assert found.end_distance == pytest.approx(abs(capturing - keeping) / 2, rel=1e-12, abs=0)
    with pytest.raises(ValueError, match=f"{edges[0].name}: no side 'middle'"):
        found.end("middle")


# ---- Searches and tails with the fake simulator ----------------------------

def made_up_balance(edge):
    """The last bracket of a search round the made-up balance point of an edge."""
    made_up = BEHAVIOUR[edge.name].balance
    return Balance(edge, made_up + 0.5e-19, made_up - 0.5e-19)


@pytest.mark.parametrize("name", (FLOP, SECOND))
def test_balance_lands_on_the_made_up_point(results, study, name):
    for edge, found in results[name].balances.items():
        made_up = BEHAVIOUR[edge.name].balance
        assert found.keeping <= made_up < found.capturing
        assert found.capturing - found.keeping <= study.metastability.resolution_s
        assert abs(found.offset - made_up) <= study.metastability.resolution_s


def test_fits_recover_each_edge(results, study):
    found = results[FLOP]
    assert not found.errors
    for (edge, side), fit in found.fits.items():
        made_up = BEHAVIOUR[edge.name]
        assert fit.tau == pytest.approx(made_up.tau, rel=0.002, abs=0)
        assert fit.a == pytest.approx(made_up.a, abs=2 * PS)
        assert fit.distances == study.metastability.fit_offsets
        assert found.checks[(edge, side)].passed
    assert found.tau == pytest.approx(60 * PS, rel=0.002, abs=0)


def test_tails_hold_the_pair_and_the_outputs(results, study):
    found = results[FLOP]
    for (edge, side), tail in found.tails.items():
        made_up = BEHAVIOUR[edge.name]
        shadow = 0.0 if made_up.first.get(side, True) else SHADOW
        # The found balance point lies up to 1e-19 s off the made-up one, 1% of the nearest distance
        for distance, resolution, left, settled in zip(tail.distances, tail.resolutions, tail.left, tail.settled):
            assert resolution == pytest.approx(made_up.resolution(distance), rel=1e-3, abs=0)
            assert left == made_up.leaves(distance, side)
            if left:
                assert settled == pytest.approx(resolution + made_up.lag(distance, side) - shadow, rel=1e-6, abs=0)
            else:
                assert settled is None
        assert tail.end.distance == found.balances[edge].end_distance
        assert tail.end.left == made_up.leaves(tail.end.distance, side)


# The fall keeping side of the flip-flop leaves its band at the nearest fit
# offset only, by Q_N, which settles 3 ps before Q would
def test_lags_of_the_made_up_cell(results):
    found = results[FLOP]
    rise, fall = data_edges(found.cell)
    for side, (near, far) in (("new", (25, 40)), ("old", (20, 30))):
        lag = found.lags[(rise, side)]
        assert [d for d, _ in lag.points] == list(FIT_OFFSETS) and lag.cap is None
        # The found balance point lies up to 1e-19 s off, which moves a lag by 5e-4 ps
        expected = [near + (far - near) * k / 3 for k in range(4)]
        assert [value / PS for _, value in lag.points] == pytest.approx(expected, rel=0, abs=1e-3)
        assert lag.end_lag == pytest.approx(near * PS, rel=1e-6, abs=0)
    lag = found.lags[(fall, "old")]
    assert [d for d, _ in lag.points] == [1e-17] and lag.cap == 1e-16
    assert lag.points[0][1] == pytest.approx(9 * PS, rel=1e-6, abs=0)
    assert not lag.quiet and not found.lag_errors
    assert results[SECOND].lags[(data_edges(results[SECOND].cell)[1], "old")].quiet


def test_noisy_tail_gives_no_figures(results):
    found = results[SECOND]
    rise = data_edges(found.cell)[0]
    assert set(found.errors) == {(rise, "new"), (rise, "old")}
    assert "past the bound of 2 ps" in found.errors[(rise, "new")]
    with pytest.raises(MetastabilityError, match=f"{SECOND} D rise new side: the fit misses"):
        found.t0(SCENARIO)
    with pytest.raises(MetastabilityError, match=f"{SECOND} D rise new side: the fit misses"):
        found.edge_t0(data_edges(found.cell)[1])


# Each widening moves the keeping end twice the bracket further, so the
# configured count takes the data edge past the window end of window_ns.
@pytest.mark.parametrize("widenings", (1, None))
def test_loop_always_new_gives_search_error_by_edge(study, header, edges, widenings):
    settings = dataclasses.replace(study.metastability, widenings=widenings or study.metastability.widenings)
    local = dataclasses.replace(study, metastability=settings)
    with pytest.raises(SearchError) as error:
        metastability.balance(list(edges), local, header, Fake(header.nom_voltage, always_new=True))
    assert set(error.value.failures) == {edge.name for edge in edges}
    for edge in edges:
        assert f"{edge.name}: no bracket after {settings.widenings} widenings" in str(error.value)


# One widening moves the bracket of -300 to 300 ps by twice its width, to -300
# and -1500 ps where the loop always captures, or 1500 and 300 ps where it never does.
@pytest.mark.parametrize("fake, end, offset_ps", [
    ({"always_new": True}, "keeping",   -1500.0),
    ({"never_new": True},  "capturing", 1500.0),
])
def test_no_bracket_names_the_capturing_or_keeping_end(study, header, edges, fake, end, offset_ps):
    local = dataclasses.replace(study, metastability=dataclasses.replace(study.metastability, widenings=1))
    with pytest.raises(SearchError) as error:
        metastability.balance(list(edges), local, header, Fake(header.nom_voltage, **fake))
    for edge in edges:
        found = re.match(rf"{edge.name}: no bracket after 1 widenings, the {end} end (\S+) did not behave\. Seen",
                         error.value.failures[edge.name])
        assert found, error.value.failures[edge.name]
        assert float(found[1]) == pytest.approx(offset_ps * PS, rel=1e-9, abs=0)
    assert "passing end" not in str(error.value) and "failing end" not in str(error.value)


def test_simulator_error_names_the_open_searches(study, header, edges):
    with pytest.raises(OSError, match="ngspice stopped") as error:
        metastability.balance(list(edges), study, header, Fake(header.nom_voltage, raise_in_call=3))
    assert error.value.__notes__ == [f"Raised in round 3 of the open searches: {edges[0].name}, {edges[1].name}"]


# The bracket narrows round the balance point until a midpoint lands within
# 1e-16 s of it, where the pair still hangs when the clock opens the loop.
def test_unresolved_point_stops_the_balance_search(study, header, edges):
    fake = Fake(header.nom_voltage, hung=1e-16)
    with pytest.raises(MetastabilityError) as error:
        metastability.balance(list(edges), study, header, fake)
    name, offset = fake.unresolved[0]
    assert name in {edge.name for edge in edges}
    assert abs(offset - BEHAVIOUR[name].balance) < 1e-16
    assert error.value.args == (f"{name} balance search at offset {offset!r} s: the loop pair net4 and net6 ended "
                                f"at {HUNG:g} V under the fake simulator, within half the supply, so the point is unresolved",)


# A balance point 1e-17 s off puts the nearest point of one side on the made-up balance point
@pytest.mark.parametrize("side, shift", (("new", -1e-17), ("old", 1e-17)))
def test_unresolved_tail_point_fails_by_name(study, header, edges, side, shift):
    edge = edges[1]
    made_up = BEHAVIOUR[edge.name].balance + shift
    balances = {edge: Balance(edge, made_up + 0.5e-19, made_up - 0.5e-19)}
    offset = balances[edge].at(side, 1e-17)
    fake = Fake(header.nom_voltage, hung=1e-17)
    with pytest.raises(MetastabilityError) as error:
        metastability.tails(balances, study.metastability.fit_offsets, study, header, fake)
    assert fake.unresolved[0] == (edge.name, offset)
    assert error.value.args == (f"{edge.name} {side} side at offset {offset!r} s: the loop pair net4 and net6 "
                                f"ended at {HUNG:g} V under the fake simulator, within half the supply, so the point is unresolved",)


@pytest.mark.parametrize("shift, side", ((-5e-17, "new"), (5e-17, "old")))
def test_tail_point_on_the_wrong_side_fails(study, header, edges, shift, side):
    edge = edges[0]
    made_up = BEHAVIOUR[edge.name].balance + shift
    balances = {edge: Balance(edge, made_up + 0.5e-19, made_up - 0.5e-19)}
    with pytest.raises(MetastabilityError, match=f"^{edge.name} {side} side: the point 1e-17 s"):
        metastability.tails(balances, study.metastability.fit_offsets, study, header, Fake(header.nom_voltage))


# ---- Direct failure window -------------------------------------------------

def made_up_result(cell, study, header, fake):
    """The Result of a made-up cell on balance points that lie on the made-up ones."""
    balances = {edge: made_up_balance(edge) for edge in data_edges(cell)}
    settings = study.metastability
    tails = metastability.tails(balances, settings.fit_offsets + settings.check_offsets, study, header, fake)
    return metastability.result(cell, balances, tails, study)


def true_settled(made_up, distance, side):
    """t_q of a made-up side where it leaves, the second output's where the first stays put."""
    return made_up.settled(distance, side) - (0.0 if made_up.first.get(side, True) else SHADOW)


def true_window(made_up, side, settling):
    """The offset band of a made-up side whose outputs have not settled, by bisection on ln d."""
    low, high = math.log(1e-22), math.log(1e-12)
    for _ in range(200):
        middle = (low + high) / 2
        late = made_up.leaves(math.exp(middle), side) and true_settled(made_up, math.exp(middle), side) > settling
        low, high = (middle, high) if late else (low, middle)
    return math.exp(low)


def asked(fake, edge, side):
    """[[distance]] from the balance point of each round's points on one side."""
    balance = BEHAVIOUR[edge.name].balance
    return [[abs(point.values["offset"] - balance) for point in points
             if point.values["edge"] == edge.name and point.values["side"] == side] for points in fake.rounds]


@pytest.fixture(scope="module")
def direct(study, header, cells):
    """The made-up flip-flop's Result, the settling time that puts its window at 1.5e-17 s,
    the fake and the direct windows there."""
    result = made_up_result(cells[FLOP], study, header, Fake(header.nom_voltage))
    settling = check_settling(result.sides, 1.5e-17, study.metastability.window_ns * NS)
    fake = Fake(header.nom_voltage)
    return result, settling, fake, metastability.direct_window(result, settling, study, header, fake)


def test_direct_window_by_hand(direct):
    result, settling, fake, windows = direct
    assert set(windows) == set(result.fits)
    for (edge, side), found in windows.items():
        expected = true_window(BEHAVIOUR[edge.name], side, settling)
        assert abs(math.log(found.distance / expected)) <= metastability.WINDOW_RESOLUTION / 2 + 1e-9
        assert not found.quiet and not found.reason
        assert found.settled == pytest.approx(true_settled(BEHAVIOUR[edge.name], END, side), rel=1e-6, abs=0)

    # Each window is the geometric middle of the last bracket round its true value
    for side in result.sides:
        made_up = BEHAVIOUR[side.edge.name]
        seen = [d for points in asked(fake, side.edge, side.side) for d in points]
        settled = min(d for d in seen if true_settled(made_up, d, side.side) <= settling)
        unsettled = max(d for d in seen if made_up.leaves(d, side.side)
                        and true_settled(made_up, d, side.side) > settling)
        assert math.log(settled / unsettled) <= metastability.WINDOW_RESOLUTION
        assert windows[(side.edge, side.side)].distance == pytest.approx(math.sqrt(settled * unsettled), rel=1e-6)

    # The model holds the same lags, so it finds the same windows
    for side in result.sides:
        assert side.window(settling) == pytest.approx(windows[(side.edge, side.side)].distance,
                                                      rel=metastability.WINDOW_RESOLUTION)


def test_direct_search_simulates_the_end_points_first(direct):
    result, settling, fake, _ = direct
    first = fake.rounds[0]
    assert len(first) == 4
    for point in first:
        edge = next(edge for edge in result.balances if edge.name == point.values["edge"])
        assert point.values["offset"] == result.balances[edge].end(point.values["side"])

    # Then only each bracket's far end is checked, beyond the model's window
    for side in result.sides:
        rounds = asked(fake, side.edge, side.side)
        assert len(rounds[1]) == 1
        assert rounds[1][0] == pytest.approx(side.window(settling) * math.exp(metastability.WINDOW_START),
                                             rel=1e-6)


# T5: a quiet side runs its balance end point and no bisection
def test_quiet_side_runs_no_bisection(study, header, cells):
    fall = data_edges(cells[FLOP])[1]
    behaviour = {fall.name: dataclasses.replace(BEHAVIOUR[fall.name], lags={"new": (15 * PS, 18 * PS), "old": None})}
    result = made_up_result(cells[FLOP], study, header, Fake(header.nom_voltage, behaviour=behaviour))
    assert result.lags[(fall, "old")].quiet
    settling = check_settling(result.sides, 1.5e-17, study.metastability.window_ns * NS)
    fake = Fake(header.nom_voltage, behaviour=behaviour)
    windows = metastability.direct_window(result, settling, study, header, fake)
    found = windows[(fall, "old")]
    assert (found.distance, found.quiet, found.settled, found.reason) == (0.0, True, None, "")
    assert [len(points) for points in asked(fake, fall, "old")] == [1] + [0] * (len(fake.rounds) - 1)
    assert windows[(fall, "new")].distance > 0 and len(fake.rounds) > 3


# At 2.9 ns every output has settled even at the balance end point
def test_side_in_time_at_its_end_point_has_a_window_of_zero(direct, study, header):
    result, _, _, _ = direct
    fake = Fake(header.nom_voltage)
    windows = metastability.direct_window(result, 2.9 * NS, study, header, fake)
    assert len(fake.rounds) == 1
    for found in windows.values():
        assert found.distance == 0.0 and not found.quiet and not found.reason


class Unsettled(Fake):
    """The fake, with Q of the rising D's new side ending between its far slew thresholds."""

    def point(self, cell, name, offset):
        found = super().point(cell, name, offset)
        if name.endswith("rise") and offset > self.behaviour[name].balance:
            found = {tag: values for tag, values in found.items() if tag not in ("tail_Q_upper", "tail_Q_lower")}
            found["tail_Q"] = {"end": self.vdd / 2, "high": self.vdd / 2, "low": 0.0}
            found["tail_Q_lower"] = {"at_ps": REFERENCE + 500.0}
        return found


# Q never settles on one side, so even four widenings of the far end leave
# it late, while the other sides find their windows
def test_direct_search_without_a_bracket_gives_its_reason(direct, study, header):
    result, settling, _, _ = direct
    windows = metastability.direct_window(result, settling, study, header, Unsettled(header.nom_voltage))
    rise = data_edges(result.cell)[0]
    found = windows.pop((rise, "new"))
    assert found.distance is None and not found.quiet and found.settled == math.inf
    assert f"{found.name}: no bracket after {metastability.WINDOW_WIDENINGS} widenings, the far end" in found.reason
    assert all(other.distance > 0 and not other.reason for other in windows.values())


# Balance points 1e-13 s early put the end point of the rising D's new side on its old side
def test_direct_window_fails_where_the_loop_ends_on_the_other_side(direct, study, header):
    result, settling, _, _ = direct
    rise = data_edges(result.cell)[0]
    moved = dataclasses.replace(result, balances=result.balances | {
        rise: Balance(rise, result.balances[rise].capturing - 1e-13, result.balances[rise].keeping - 1e-13)})
    with pytest.raises(MetastabilityError, match=f"^{FLOP} D rise new side: the direct point at offset .* ended "
                                                 "with the loop pair at -1.2 V, not on the side's value"):
        metastability.direct_window(moved, settling, study, header, Fake(header.nom_voltage))


# ---- Stimulus and measures -------------------------------------------------

def made_up_study(study):
    """The study with its metastability slews and load in the made-up header's ps and fF."""
    return dataclasses.replace(study, metastability=dataclasses.replace(
        study.metastability, data_slew=80.0, clock_slew=70.0, load=10.0))


class Recorder:
    """A simulator that keeps its points and prints a flat Q and a hung pair for each."""

    def __init__(self):
        self.points = []

    def batch(self, jobs):
        self.points += [point for _, _, points, _ in jobs for point in points]
        return [{point.index: {"tail":      {"reference_ps": 0.0},
                               "tail_pair": {"end": 0.0, "high": 0.0, "low": 0.0},
                               **{f"tail_{output}": {"end": 0.0, "high": 0.0, "low": 0.0} for output in cell.outputs}}
                 for point in points} for _, cell, points, _ in jobs]


def recorded(edge, study, header, offset=30 * PS):
    """(measures text, stimulus, reference crossing) of one point."""
    recorder = Recorder()
    metastability.simulate([(edge, "new", offset)], study, header, recorder)
    point, = recorder.points
    _, reference_at = metastability.stimulus(edge, offset, study, header)
    return point.measures, point.stimulus, reference_at


# Made-up thresholds: inputs 30% rising and 40% falling, outputs 60% and 70%,
# of 1.5 V. The latch open at GATE high closes on the fall of GATE, and the
# one open at GATE_N low on the rise of GATE_N.
THRESHOLD_CASES = [
    (FLOP,             True,  "clk",    "rise", 0.45, 0.90),
    (FLOP,             False, "clk",    "rise", 0.45, 1.05),
    (LATCH,            True,  "gate",   "fall", 0.60, 0.90),
    (LATCH,            False, "gate",   "fall", 0.60, 1.05),
    ("sg13g2_dllrq_1", True,  "gate_n", "rise", 0.45, 0.90),
]


@pytest.mark.parametrize("name, rising, pin, direction, input_volts, output_volts", THRESHOLD_CASES)
def test_reference_crossing_lies_on_the_input_threshold(made_up_header, study, cells, name, rising, pin,
                                                        direction, input_volts, output_volts):
    edge = data_edges(cells[name])[0 if rising else 1]
    offset = 30 * PS
    sources, reference_at = metastability.stimulus(edge, offset, made_up_study(study), made_up_header)
    vdd = made_up_header.nom_voltage
    clock, data = sources.source(edge.cell.clock), sources.source(edge.cell.data)
    assert clock.pin.lower() == pin
    assert clock(reference_at, vdd) == pytest.approx(input_volts, rel=1e-9, abs=0)
    assert ("rise" if clock.edges[-1].level else "fall") == direction

    # The data edge crosses its own threshold the offset ahead
    thresholds = Thresholds.from_header(made_up_header)
    data_volts = (thresholds.input_rise if rising else thresholds.input_fall) * vdd
    assert data(reference_at - offset, vdd) == pytest.approx(data_volts, rel=1e-9, abs=0)


@pytest.mark.parametrize("name, rising, pin, direction, input_volts, output_volts", THRESHOLD_CASES)
def test_measures_take_the_thresholds_of_their_edges(made_up_header, study, cells, name, rising, pin, direction,
                                                     input_volts, output_volts):
    edge = data_edges(cells[name])[0 if rising else 1]
    text, _, reference_at = recorded(edge, made_up_study(study), made_up_header)

    reference = re.search(r"^meas tran tail_reference when v\((\S+)\)=(\S+) (\w+)=1 td=(\S+)$", text, re.M)
    assert reference and reference[1] == pin and reference[3] == direction
    assert float(reference[2]) == pytest.approx(input_volts, rel=1e-9, abs=0)
    assert float(reference[4]) == pytest.approx(reference_at - 10 * PS, abs=1e-21)

    # Each output's range runs from the planned reference crossing
    for output in edge.cell.outputs:
        found = re.search(rf"^meas tran tail_{output}_low min v\({output.lower()}\) from=(\S+) to=\S+$", text, re.M)
        assert found and float(found[1]) == pytest.approx(reference_at, abs=1e-21)
    assert "tail_last" not in text and "output_volts" not in text


# The far slew thresholds are the rising edge's upper 80% and the falling
# edge's lower 20% of 1.5 V, on each output of the cell
@pytest.mark.parametrize("band, volts", (("upper", 1.2), ("lower", 0.3)))
@pytest.mark.parametrize("rising", (True, False))
@pytest.mark.parametrize("output", ("Q", "Q_N"))
def test_measures_take_the_far_slew_thresholds(made_up_header, study, cells, rising, output, band, volts):
    edge = data_edges(cells[FLOP])[0 if rising else 1]
    text, _, reference_at = recorded(edge, made_up_study(study), made_up_header)
    assert metastability.levels(made_up_header)[band] == pytest.approx(volts, rel=1e-9, abs=0)
    tag = f"tail_{output}"
    found = re.search(rf"^if {tag}_high > (\S+)\n  if {tag}_low < \1\n    meas tran {tag}_{band} when "
                      rf"v\({output.lower()}\)=\1 cross=LAST td=(\S+)$", text, re.M)
    assert found and float(found[1]) == pytest.approx(volts, rel=1e-9, abs=0)
    assert float(found[2]) == pytest.approx(reference_at, abs=1e-21)
    assert f'echo "tc 0 {tag}_{band} at_ps=$&{tag}_{band}_ps"' in text


# Every output of the cell prints its band lines, and only those
@pytest.mark.parametrize("name, outputs", ((FLOP, ("Q", "Q_N")), (SECOND, ("Q",)), (LATCH, ("Q",))))
def test_measures_print_the_band_lines_of_every_output(made_up_header, study, cells, name, outputs):
    edge = data_edges(cells[name])[0]
    text, _, _ = recorded(edge, made_up_study(study), made_up_header)
    assert re.findall(r'^echo "tc 0 (tail_\w+) end=', text, re.M) == [f"tail_{output}" for output in outputs] + \
        ["tail_pair"]
    spec = metastability.TailMeasure(edge, True, 1 * NS, 2 * NS, 2 * NS)
    assert spec.tags == ("tail", *(f"tail_{output}" for output in outputs), "tail_pair")


# ngspice knows the nets of the instance in lower case only
@pytest.mark.parametrize("name, first, second", ((FLOP, "net4", "net6"), (LATCH, "qint", "qint_b"),
                                                 (SCAN, "dblatchm", "dbbtg")))
def test_pair_lines_name_the_loop(made_up_header, study, cells, name, first, second):
    edge = data_edges(cells[name])[0]
    assert tuple(net.lower() for net in edge.cell.loop) == (first, second)
    text, _, _ = recorded(edge, made_up_study(study), made_up_header)
    assert re.search(rf"^let tail_pair_volts = v\(xdut\.{first}\) - v\(xdut\.{second}\)$", text, re.M)


# Half the made-up supply of 1.5 V, above for a stored 1 and below for a stored 0
def test_pair_crosses_half_the_supply_either_way(made_up_header, study, cells):
    text, _, _ = recorded(data_edges(cells[FLOP])[0], made_up_study(study), made_up_header)
    assert re.search(r"^if tail_pair_end > 0\.75\n  if tail_pair_low < 0\.75\n    meas tran tail_pair_last when "
                     r"tail_pair_volts=0\.75 cross=LAST from=0 to=\S+$", text, re.M)
    assert re.search(r"^if tail_pair_end < -0\.75\n  if tail_pair_high > -0\.75\n    meas tran tail_pair_last "
                     r"when tail_pair_volts=-0\.75 cross=LAST from=0 to=\S+$", text, re.M)
    assert text.count('echo "tc 0 tail_pair_last at_ps=$&tail_pair_last_ps"') == 2


def times_of(text, tag):
    """The times in seconds that the measures of one tag run to."""
    return [float(found) for found in re.findall(rf"^\s*meas tran {tag} .*(?:at|to)=(\S+)$", text, re.M)]


def test_measures_end_the_pair_where_the_loop_opens(made_up_header, cells):
    edge = data_edges(cells[FLOP])[0]
    text = metastability.measures(0, edge, True, 1.0 * NS, 4.0 * NS, made_up_header, 2.5 * NS)
    for tag in ("tail_Q_end", "tail_Q_high", "tail_Q_low", "tail_Q_N_end"):
        assert times_of(text, tag) == [pytest.approx(4.0 * NS, abs=1e-21)]
    for tag in ("tail_pair_end", "tail_pair_high", "tail_pair_low", "tail_pair_last"):
        assert times_of(text, tag) == [pytest.approx(2.5 * NS, abs=1e-21)] * (2 if tag == "tail_pair_last" else 1)
    unopened = metastability.measures(0, edge, True, 1.0 * NS, 4.0 * NS, made_up_header)
    assert times_of(unopened, "tail_pair_last") == [pytest.approx(4.0 * NS, abs=1e-21)] * 2


# A clock edge 500 ps after the reference opens the loop again
def test_points_end_the_pair_at_the_next_clock_edge(made_up_header, study, cells, monkeypatch):
    edge = data_edges(cells[FLOP])[0]
    plain = metastability.stimulus

    def reopened(*arguments):
        sources, reference_at = plain(*arguments)
        clock = sources.source(edge.cell.clock)
        again = Edge(reference_at + 500 * PS, clock.edges[-1].ramp, 1 - clock.edges[-1].level)
        moved = tuple(dataclasses.replace(source, edges=source.edges + (again,)) if source is clock else source
                      for source in sources.sources)
        return Stimulus(moved, sources.load, sources.stop), reference_at

    monkeypatch.setattr(metastability, "stimulus", reopened)
    text, sources, reference_at = recorded(edge, made_up_study(study), made_up_header)
    assert times_of(text, "tail_Q_end") == [pytest.approx(sources.stop, abs=1e-21)]
    assert times_of(text, "tail_pair_end") == [pytest.approx(reference_at + 500 * PS, abs=1e-21)]


def clocked(stop=4 * NS):
    """Sources whose clock rises at 1 ns and falls at 2 ns, and whose data rises at 3 ns."""
    return Stimulus((Source("CLK", 0, (Edge(1.0 * NS, 0.1 * NS, 1), Edge(2.0 * NS, 0.1 * NS, 0))),
                     Source("D", 0, (Edge(3.0 * NS, 0.1 * NS, 1),))), 1e-15, stop)


@pytest.mark.parametrize("reference_at, expected", ((1.05 * NS, 2.0 * NS), (0.5 * NS, 1.0 * NS),
                                                    (2.05 * NS, 4.0 * NS)))
def test_loop_until_the_next_clock_edge_or_the_window_end(reference_at, expected):
    assert loop_until(clocked(), "CLK", reference_at) == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("rising", (True, False))
def test_slews_and_load_are_the_metastability_settings(header, study, cells, rising):
    settings = study.metastability
    assert settings.data_slew != settings.clock_slew and settings.load != study.constraint_load
    edge = data_edges(cells[FLOP])[0 if rising else 1]
    sources, _ = metastability.stimulus(edge, 30 * PS, study, header)
    assert sources.source("D").edges[-1].ramp == pytest.approx(header.ramp(settings.data_slew) * header.seconds,
                                                                 rel=1e-9, abs=0)
    assert sources.source("CLK").edges[-1].ramp == pytest.approx(header.ramp(settings.clock_slew) * header.seconds,
                                                                   rel=1e-9, abs=0)
    assert sources.load == pytest.approx(settings.load * header.farads, rel=1e-9, abs=0)


# Offsets a tenth of an attosecond apart move the data corners of a deck a
# few ns long, which six printed digits would round to the same text.
@pytest.mark.parametrize("first, second", ((1e-19, 2e-19), (37.3 * PS, 37.3 * PS + 1e-19)))
def test_offsets_a_tenth_of_an_attosecond_apart_print_apart(header, study, edges, first, second):
    vdd = header.nom_voltage
    texts = []
    for offset in (first, second):
        sources, _ = metastability.stimulus(edges[0], offset, study, header)
        data = sources.source("D")
        printed = [float(word) for word in data.pwl(vdd).split()[::2]]
        assert printed == pytest.approx(list(data.corners(vdd)[0]), rel=0, abs=1e-22)
        texts.append(" ".join(source.pwl(vdd) for source in sources.sources))
    assert texts[0] != texts[1]


# ---- Missing result lines --------------------------------------------------

class Printing(Fake):
    """The fake's points printed as ngspice result lines, one line left out, and read by the runner."""

    def __init__(self, vdd, index, tag):
        super().__init__(vdd)
        self.left_out = (str(index), tag)

    def batch(self, jobs):
        found = super().batch(jobs)
        printed = []
        for (kind, cell, points, _), results in zip(jobs, found):
            lines = []
            for point in points:
                for tag, values in results[point.index].items():
                    words = " ".join(f"{key}={value!r}" for key, value in values.items())
                    lines.append(f"tc {point.index} {tag} {words}")
                lines.append(f"tc {point.index} done")
            lines = [line for line in lines if tuple(line.split()[1:3]) != self.left_out]
            printed.append(parse(lines, Deck(kind, cell.name, "", Path(f"{cell.name}.sp"), tuple(points))))
        return printed


# Tails at the four fit offsets and the end point on each side run the new
# side as points 0 to 4 and the old side as points 5 to 9, so points 1 and 6
# lie 1e-16 s out.
@pytest.mark.parametrize("index, side", ((1, "new"), (6, "old")))
@pytest.mark.parametrize("tag, message", (("done", "printed no result line"), ("tail", "printed no tail line"),
                                          ("tail_Q", "printed no tail_Q line"),
                                          ("tail_Q_N", "printed no tail_Q_N line"),
                                          ("tail_pair", "printed no tail_pair line")))
def test_missing_tail_line_names_edge_side_and_offset(study, header, edges, index, side, tag, message):
    edge = edges[0]
    balances = {edge: made_up_balance(edge)}
    offset = balances[edge].at(side, 1e-16)
    expected = f"{edge.name} {side} side at offset {offset!r} s: {FLOP} metastability: point {index} {message}"
    with pytest.raises(MetastabilityError) as error:
        metastability.tails(balances, study.metastability.fit_offsets, study, header,
                            Printing(header.nom_voltage, index, tag))
    assert error.value.args == (expected,)
    assert isinstance(error.value.__cause__, SimulationError)


# Q of the rising D rises on the new side and runts up to 0.6 V and back on
# the old side, while Q_N falls or runts down to 0.6 V, and the pair stores 1
# on the new side and comes back from 0 V to store 0 on the old side.
NEW_SIDE = (1, "new", "0.6 V and its range -1.2 to 1.2", {"Q": "0 to 1.2", "Q_N": "0 to 1.2"})
OLD_SIDE = (6, "old", "-0.6 V and its range -1.2 to 0", {"Q": "0 to 0.6", "Q_N": "0.6 to 1.2"})


@pytest.mark.parametrize("point, tag", [
    *((NEW_SIDE, tag) for tag in ("tail_Q_upper", "tail_Q_lower", "tail_Q_N_upper", "tail_Q_N_lower",
                                  "tail_pair_last")),
    *((OLD_SIDE, tag) for tag in ("tail_Q_lower", "tail_Q_N_upper", "tail_pair_last")),
], ids=lambda value: value if isinstance(value, str) else value[1])
def test_missing_crossing_line_fails_in_read(study, header, edges, point, tag):
    index, side, pair, ranges = point
    edge = edges[0]
    balances = {edge: made_up_balance(edge)}
    offset = balances[edge].at(side, 1e-16)
    output = tag.rsplit("_", 1)[0].removeprefix("tail_")
    volts = 0.96 if tag.endswith("upper") else 0.24
    expected = f"the loop pair's crossing of {pair} V disagree" if tag == "tail_pair_last" else \
        f"the {tag} crossing of {volts:g} V and the range {ranges[output]} V disagree"
    with pytest.raises(MetastabilityError) as error:
        metastability.tails(balances, study.metastability.fit_offsets, study, header,
                            Printing(header.nom_voltage, index, tag))
    assert error.value.args == (f"{edge.name} {side} side at offset {offset!r} s: {expected}",)


# The first round asks each search for its capturing and then its keeping end
def test_missing_balance_line_names_edge_and_offset(study, header, edges):
    keeping = study.metastability.bracket_ps[0] * PS
    expected = (f"{edges[0].name} balance search at offset {keeping!r} s: {FLOP} metastability: point 1 printed no "
                "result line")
    with pytest.raises(MetastabilityError) as error:
        metastability.balance(list(edges), study, header, Printing(header.nom_voltage, 1, "done"))
    assert error.value.args == (expected,)
    assert error.value.__notes__ == [f"Raised in round 1 of the open searches: {edges[0].name}, {edges[1].name}"]


class Forgetful(Fake):
    """A simulator that gives back no result for one point, or no line of one tag."""

    def __init__(self, vdd, index, tag):
        super().__init__(vdd)
        self.index, self.tag = index, tag

    def batch(self, jobs):
        found = super().batch(jobs)
        if self.tag is None:
            del found[0][self.index]
        else:
            del found[0][self.index][self.tag]
        return found


@pytest.mark.parametrize("tag, named", ((None, "tail"), ("tail", "tail"), ("tail_pair", "tail_pair")))
def test_result_missing_from_the_simulator_names_the_point(study, header, edges, tag, named):
    edge = edges[1]
    balances = {edge: made_up_balance(edge)}
    offset = balances[edge].at("old", 1e-17)
    expected = f"{edge.name} old side at offset {offset!r} s: the simulator gave no {named} result for point 5"
    with pytest.raises(MetastabilityError) as error:
        metastability.tails(balances, study.metastability.fit_offsets, study, header,
                            Forgetful(header.nom_voltage, 5, tag))
    assert error.value.args == (expected,)


# A deck that lacks the band lines of an output of the cell gives no figure
@pytest.mark.parametrize("output", ("Q", "Q_N"))
def test_output_without_its_band_lines_names_the_point(study, header, edges, output):
    edge = edges[1]
    balances = {edge: made_up_balance(edge)}
    offset = balances[edge].at("old", 1e-17)
    with pytest.raises(MetastabilityError) as error:
        metastability.tails(balances, study.metastability.fit_offsets, study, header,
                            Forgetful(header.nom_voltage, 5, f"tail_{output}"))
    assert error.value.args == (f"{edge.name} old side at offset {offset!r} s: the point printed no tail_{output} "
                                f"line, the band lines of {output}",)


class Failing(Fake):
    """A simulator whose every call raises one SimulationError."""

    def __init__(self, vdd, message):
        super().__init__(vdd)
        self.message = message

    def batch(self, jobs):
        raise SimulationError(self.message)


# A failure of a whole deck, or one that names no point of this batch, passes unchanged
@pytest.mark.parametrize("message", (f"{FLOP} metastability: ngspice exited with 1; see deck.log",
                                     f"{FLOP} metastability: point 8 printed no result line",
                                     f"{FLOP} delay: point 2 printed no result line"))
def test_failure_naming_no_point_of_the_batch_passes_unchanged(study, header, edges, message):
    balances = {edges[0]: made_up_balance(edges[0])}
    with pytest.raises(SimulationError) as error:
        metastability.tails(balances, study.metastability.fit_offsets, study, header,
                            Failing(header.nom_voltage, message))
    assert type(error.value) is SimulationError and error.value.args == (message,)


# ---- Printed values --------------------------------------------------------

# The kit's 1.2 V supply puts half the supply at 0.6 V and the far slew
# thresholds at 0.96 and 0.24 V.
OFFSET = 1e-16


def captured_lines(vdd, **changes):
    """Lines of a rising D that the loop captures 600 ps after the reference. Q leaves its low band
    at 635 ps and enters the high one at 645 ps, Q_N leaves its high band at 632 ps and enters the
    low one at 642 ps. A change replaces one line, and None leaves it out."""
    found = {"tail":           {"reference_ps": REFERENCE},
             "tail_Q":         {"end": vdd, "high": vdd, "low": 0.0},
             "tail_Q_lower":   {"at_ps": REFERENCE + 635.0},
             "tail_Q_upper":   {"at_ps": REFERENCE + 645.0},
             "tail_Q_N":       {"end": 0.0, "high": vdd, "low": 0.0},
             "tail_Q_N_upper": {"at_ps": REFERENCE + 632.0},
             "tail_Q_N_lower": {"at_ps": REFERENCE + 642.0},
             "tail_pair":      {"end": vdd, "high": vdd, "low": -vdd},
             "tail_pair_last": {"at_ps": REFERENCE + 600.0}}
    found |= changes
    return {tag: values for tag, values in found.items() if values is not None}


def flat(output, volts):
    """One output at one level throughout, so that it prints no crossing."""
    return {f"tail_{output}": {"end": volts, "high": volts, "low": volts}, f"tail_{output}_lower": None,
            f"tail_{output}_upper": None}


def kept(vdd):
    """Both outputs of a rising D at their old rails."""
    return flat("Q", 0.0) | flat("Q_N", vdd)


def where(edge):
    return re.escape(f"{edge.name} at offset {OFFSET!r} s: ")


def test_read_gives_the_pair_and_the_outputs(header, edges):
    vdd = header.nom_voltage
    found = read(captured_lines(vdd), edges[0], OFFSET, header)
    assert (found.offset, found.pair, found.new) == (OFFSET, vdd, True)
    assert found.resolution == pytest.approx(600 * PS, rel=1e-9, abs=0)
    assert [(output.output, output.left) for output in found.outputs] == [("Q", True), ("Q_N", True)]
    assert [output.settled for output in found.outputs] == pytest.approx([645 * PS, 642 * PS], rel=1e-9, abs=0)
    assert found.left and found.settled == pytest.approx(645 * PS, rel=1e-9, abs=0)


# t_q is the latest of the outputs that left, whichever comes first
@pytest.mark.parametrize("q_ps, q_n_ps, latest_ps", ((645.0, 650.0, 650.0), (655.0, 650.0, 655.0)))
def test_settling_is_the_latest_output_in_both_orders(header, edges, q_ps, q_n_ps, latest_ps):
    lines = captured_lines(header.nom_voltage, tail_Q_upper={"at_ps": REFERENCE + q_ps},
                           tail_Q_N_lower={"at_ps": REFERENCE + q_n_ps})
    assert read(lines, edges[0], OFFSET, header).settled == pytest.approx(latest_ps * PS, rel=1e-9, abs=0)


# An output that stays in its old band takes no part, however late it moves inside it
def test_settling_takes_only_the_outputs_that_left(header, edges):
    vdd = header.nom_voltage
    lines = captured_lines(vdd, **flat("Q_N", vdd))
    found = read(lines, edges[0], OFFSET, header)
    assert [output.left for output in found.outputs] == [True, False]
    assert found.outputs[1].settled == -math.inf
    assert found.settled == pytest.approx(645 * PS, rel=1e-9, abs=0)


def test_read_of_a_kept_point_with_the_outputs_at_their_rails(header, edges):
    vdd = header.nom_voltage
    lines = captured_lines(vdd, **kept(vdd), tail_pair={"end": -vdd, "high": 0.0, "low": -vdd},
                           tail_pair_last={"at_ps": REFERENCE + 700.0})
    found = read(lines, edges[0], OFFSET, header)
    assert (found.pair, found.new, found.left, found.settled) == (-vdd, False, False, None)
    assert not found.late(0.0)
    assert found.resolution == pytest.approx(700 * PS, rel=1e-9, abs=0)


# Q_N runts from its high rail down to 0.6 V and back above 0.96 V at 660 ps
def test_runt_settles_where_it_comes_back_into_its_old_band(header, edges):
    vdd = header.nom_voltage
    lines = captured_lines(vdd, **flat("Q", 0.0), tail_Q_N={"end": vdd, "high": vdd, "low": 0.6},
                           tail_Q_N_upper={"at_ps": REFERENCE + 660.0}, tail_Q_N_lower=None,
                           tail_pair={"end": -vdd, "high": 0.0, "low": -vdd})
    found = read(lines, edges[0], OFFSET, header)
    assert found.left and found.settled == pytest.approx(660 * PS, rel=1e-9, abs=0)
    assert found.late(659.9 * PS) and not found.late(660 * PS)


# Q starts low and has left its band once its high passes 0.24 V; Q_N starts
# high and has left once its low falls below 0.96 V
@pytest.mark.parametrize("output, key, level", (("Q", "high", 0.24), ("Q_N", "low", 0.96)))
@pytest.mark.parametrize("past", (True, False), ids=("past", "at"))
def test_an_output_leaves_its_band_just_past_the_far_threshold(header, edges, output, key, level, past):
    vdd = header.nom_voltage
    old = 0.0 if output == "Q" else vdd
    peak = math.nextafter(level, vdd if output == "Q" else 0.0) if past else level
    band = "lower" if output == "Q" else "upper"
    moved = {f"tail_{output}": {"end": old, "high": max(old, peak), "low": min(old, peak)},
             f"tail_{output}_{band}": {"at_ps": REFERENCE + 660.0} if past else None}
    lines = captured_lines(vdd, **(kept(vdd) | moved), tail_pair={"end": -vdd, "high": 0.0, "low": -vdd})
    found = read(lines, edges[0], OFFSET, header)
    assert found.left == past


# The pair stores 1 above zero, which is the new value of a rising D only
@pytest.mark.parametrize("number, sign, new", ((0, 1, True), (0, -1, False), (1, 1, False), (1, -1, True)))
def test_read_classes_the_pair_by_the_data_edge(header, edges, number, sign, new):
    vdd = header.nom_voltage
    lines = captured_lines(vdd, **flat("Q", vdd if sign > 0 else 0.0), **flat("Q_N", 0.0 if sign > 0 else vdd),
                           tail_pair={"end": sign * vdd, "high": vdd, "low": -vdd})
    found = read(lines, edges[number], OFFSET, header)
    assert found.new is new and found.pair == sign * vdd
    assert found.resolution == pytest.approx(600 * PS, rel=1e-9, abs=0)


# Exactly half the supply is still unresolved, a hair beyond it resolved
@pytest.mark.parametrize("end, new", (
    (lambda vdd: vdd / 2,                                None),
    (lambda vdd: math.nextafter(vdd / 2, math.inf),      True),
    (lambda vdd: -vdd / 2,                               None),
    (lambda vdd: math.nextafter(-vdd / 2, -math.inf),    False),
    (lambda vdd: 0.1,                                    None),
    (lambda vdd: 0.0,                                    None),
))
def test_read_resolves_the_pair_past_half_the_supply(header, edges, end, new):
    vdd = header.nom_voltage
    printed = {"at_ps": REFERENCE + 600.0} if new is not None else None
    lines = captured_lines(vdd, **kept(vdd), tail_pair={"end": end(vdd), "high": vdd, "low": -vdd},
                           tail_pair_last=printed)
    found = read(lines, edges[0], OFFSET, header)
    assert found.new is new and found.pair == end(vdd)
    if new is None:
        assert found.resolution is None
    else:
        assert found.resolution == pytest.approx(600 * PS, rel=1e-9, abs=0)


def test_pair_that_never_left_its_rail_has_no_resolution(header, edges):
    vdd = header.nom_voltage
    lines = captured_lines(vdd, tail_pair={"end": vdd, "high": vdd, "low": 0.7}, tail_pair_last=None)
    found = read(lines, edges[0], OFFSET, header)
    assert found.new is True and found.resolution is None


@pytest.mark.parametrize("tag, what", (("tail", ""), ("tail_pair", ""), ("tail_Q", ", the band lines of Q"),
                                       ("tail_Q_N", ", the band lines of Q_N")))
def test_read_fails_on_a_missing_tag(header, edges, tag, what):
    with pytest.raises(MetastabilityError, match=f"^{where(edges[0])}the point printed no {tag} line{what}$"):
        read(captured_lines(header.nom_voltage, **{tag: None}), edges[0], OFFSET, header)


@pytest.mark.parametrize("tag, key", [("tail", "reference_ps"), ("tail_Q", "end"), ("tail_Q", "high"),
                                      ("tail_Q", "low"), ("tail_Q_N", "end"), ("tail_pair", "end"),
                                      ("tail_pair", "high"), ("tail_pair", "low")])
def test_read_fails_on_a_missing_key(header, edges, tag, key):
    lines = captured_lines(header.nom_voltage)
    del lines[tag][key]
    with pytest.raises(MetastabilityError, match=f"^{where(edges[0])}the {tag} line printed no {key}$"):
        read(lines, edges[0], OFFSET, header)


@pytest.mark.parametrize("tag", ("tail_Q_upper", "tail_Q_lower", "tail_Q_N_upper", "tail_pair_last"))
def test_read_fails_on_a_crossing_without_its_time(header, edges, tag):
    lines = captured_lines(header.nom_voltage, **{tag: {"when_ps": REFERENCE}})
    with pytest.raises(MetastabilityError, match=f"^{where(edges[0])}the {tag} line printed no at_ps$"):
        read(lines, edges[0], OFFSET, header)


@pytest.mark.parametrize("tag, volts", (("tail_Q_upper", "0.96"), ("tail_Q_lower", "0.24"),
                                        ("tail_Q_N_upper", "0.96"), ("tail_Q_N_lower", "0.24")))
def test_read_fails_where_a_crossing_and_its_range_disagree(header, edges, tag, volts):
    vdd = header.nom_voltage
    output = tag.rsplit("_", 1)[0].removeprefix("tail_")
    missing = captured_lines(vdd, **{tag: None})
    with pytest.raises(MetastabilityError, match=f"^{where(edges[0])}the {tag} crossing of {volts} V and the range "
                                                 "0 to 1.2 V disagree$"):
        read(missing, edges[0], OFFSET, header)
    extra = captured_lines(vdd, **(flat(output, vdd) | {tag: {"at_ps": REFERENCE + 640.0}}))
    with pytest.raises(MetastabilityError, match=f"^{where(edges[0])}the {tag} crossing of {volts} V and the range "
                                                 "1.2 to 1.2 V disagree$"):
        read(extra, edges[0], OFFSET, header)


@pytest.mark.parametrize("pair, printed, message", [
    ({"end": 1.2, "high": 1.2, "low": -1.2}, False, "the loop pair's crossing of 0.6 V and its range -1.2 to 1.2 V "
                                                    "disagree"),
    ({"end": 1.2, "high": 1.2, "low": 0.7},  True,  "the loop pair's crossing of 0.6 V and its range 0.7 to 1.2 V "
                                                    "disagree"),
    ({"end": -1.2, "high": 1.2, "low": -1.2}, False, "the loop pair's crossing of -0.6 V and its range -1.2 to "
                                                     "1.2 V disagree"),
    ({"end": -1.2, "high": -0.7, "low": -1.2}, True, "the loop pair's crossing of -0.6 V and its range -1.2 to "
                                                     "-0.7 V disagree"),
    ({"end": 0.3, "high": 1.2, "low": -1.2},  True,  "the loop pair ended within half the supply, 0.3 V, and still "
                                                     "printed a last crossing"),
])
def test_read_fails_where_pair_crossing_and_range_disagree(header, edges, pair, printed, message):
    lines = captured_lines(header.nom_voltage, **kept(header.nom_voltage), tail_pair=pair,
                           tail_pair_last={"at_ps": REFERENCE + 600.0} if printed else None)
    with pytest.raises(MetastabilityError, match=f"^{where(edges[0])}{re.escape(message)}$"):
        read(lines, edges[0], OFFSET, header)


# Q ends high past 0.96 V or low below 0.24 V and settles at its last
# crossing there, and anywhere between never settles
@pytest.mark.parametrize("end, settled_ps", [
    (1.2,  645.0),
    (0.0,  635.0),
    (0.97, 645.0),
    (0.96, math.inf),
    (0.9,  math.inf),
    (0.3,  math.inf),
    (0.24, math.inf),
    (0.23, 635.0),
])
def test_read_gives_the_settling_of_an_output(header, edges, end, settled_ps):
    vdd = header.nom_voltage
    lines = captured_lines(vdd, tail_Q={"end": end, "high": vdd, "low": 0.0}, **flat("Q_N", vdd))
    found = read(lines, edges[0], OFFSET, header)
    assert found.settled == (settled_ps if math.isinf(settled_ps) else pytest.approx(settled_ps * PS, rel=1e-9,
                                                                                       abs=0))


# The made-up header's far slew thresholds of 1.5 V lie at 1.2 and 0.3 V, so
# Q that rises to 1.1 V has left its low band and not entered the high one
def test_read_takes_the_far_slew_thresholds_of_the_header(made_up_header, edges):
    lines = captured_lines(1.5, tail_Q={"end": 1.1, "high": 1.1, "low": 0.0}, tail_Q_upper=None,
                           tail_Q_lower={"at_ps": REFERENCE + 630.0}, **flat("Q_N", 1.5),
                           tail_pair={"end": 1.5, "high": 1.5, "low": -1.5})
    found = read(lines, edges[0], OFFSET, made_up_header)
    assert found.outputs[0] == metastability.Settling("Q", True, math.inf)
    garbled = lines | {"tail_Q": {"end": 1.1, "high": 1.1, "low": 0.35}}
    with pytest.raises(MetastabilityError, match="the tail_Q_lower crossing of 0.3 V and the range 0.35 to 1.1 V "):
        read(garbled, edges[0], OFFSET, made_up_header)


# ---- Report ----------------------------------------------------------------

PROVENANCE = ("config/sg13g2_tt.toml with the fake simulator",)


@pytest.fixture(scope="module")
def frame(results, study):
    return report.rows(results, study)


@pytest.fixture
def written(frame, tmp_path):
    path = tmp_path / "metastability.csv"
    path.write_text(report.summary(frame, PROVENANCE)[0])
    return path


def missed(kind):
    """A second source of the flip-flop that missed its bound."""
    return report.Agreement(FLOP, kind, f"{FLOP} {kind}", 0.3, 1.0, 2.0)


def blanked(text, row, column):
    """The summary text with one field of one data row left blank."""
    lines = text.splitlines()
    header_line = next(number for number, line in enumerate(lines) if not line.startswith("#"))
    fields = lines[header_line + 1 + row].split(",")
    fields[lines[header_line].split(",").index(column)] = ""
    lines[header_line + 1 + row] = ",".join(fields)
    return "\n".join(lines) + "\n"


def test_rows_keep_figures_only_of_a_complete_cell(frame, results, study):
    flop, second = frame[frame["cell"] == FLOP], frame[frame["cell"] == SECOND]
    assert len(flop) == len(second) == 4
    assert (flop["t0_s"] == results[FLOP].t0(study.mtbf)).all() and (flop["error"] == "").all()
    assert (flop["mtbf_s"] == results[FLOP].mtbf(study.mtbf)).all()
    assert list(flop["gate"]) == ["pass"] * 4
    assert second["t0_s"].isna().all() and second["mtbf_s"].isna().all()
    assert second[second["data_edge"] == "rise"]["error"].str.contains("past the bound").all()


def test_rows_give_the_lags_quiet_sides_and_the_edge_t0(frame, results, study):
    flop = frame[frame["cell"] == FLOP]
    columns = [report.lag_column(d) for d in FIT_OFFSETS]
    assert [column for _, column in report.lag_columns(frame)] == columns
    assert list(flop["quiet"]) == ["no"] * 4
    assert flop.iloc[0][columns].to_numpy(dtype=float) == pytest.approx([25.0, 30.0, 35.0, 40.0], rel=0, abs=1e-3)
    assert flop.iloc[3][columns[0]] == pytest.approx(9.0, rel=1e-5) and flop.iloc[3][columns[1:]].isna().all()
    assert list(flop["end_lag_ps"]) == pytest.approx([25.0, 20.0, 15.0, 9.0], rel=1e-5)
    assert list(flop["end_s"]) == [results[FLOP].balances[edge].end_distance for edge in data_edges(results[FLOP].cell)
                                   for _ in metastability.SIDES]
    for edge in data_edges(results[FLOP].cell):
        rows_of_edge = flop[flop["data_edge"] == ("rise" if edge.rising else "fall")]
        assert (rows_of_edge["edge_t0_s"] == results[FLOP].edge_t0(edge)).all()

    # The second cell's falling D keeps Q at its rail on the old side
    second = frame[frame["cell"] == SECOND]
    assert list(second["quiet"]) == ["no", "no", "no", "yes"]
    assert second.iloc[3][columns + ["end_lag_ps"]].isna().all()

    # The noisy rising D of the second cell leaves it without a T0 of either edge
    assert second["edge_t0_s"].isna().all()


def test_render_lists_the_quiet_sides(frame):
    lines = report.render(frame)
    assert f"Quiet sides, which add no window: {SECOND} fall old" in lines
    flop_fall_old = [line for line in lines if line.split()[:3] == [FLOP, "fall", "old"]]
    assert len(flop_fall_old) == 1 and flop_fall_old[0].endswith("; 9.00; 9.00")


def test_summary_leaves_out_a_cell_with_an_error(frame):
    text, left_out, blank = report.summary(frame, PROVENANCE)
    assert left_out == [SECOND] and blank == []
    assert text.startswith(f"# {PROVENANCE[0]}\n")
    assert SECOND not in text and text.count(FLOP) == 4


@pytest.mark.parametrize("kind", ("window", "mtbf", "lag"))
def test_summary_leaves_t0_blank_where_a_second_source_missed(frame, tmp_path, kind):
    text, left_out, blank = report.summary(frame, PROVENANCE, [missed(kind)])
    assert left_out == [SECOND] and blank == [FLOP]
    path = tmp_path / "metastability.csv"
    path.write_text(text)
    found = report.read_summary(path)
    assert found[list(report.T0_COLUMNS)].isna().all().all()
    assert (found["tau_ps"] > 0).all() and (found["cell_tau_ps"] > 0).all()
    assert list(found["end_lag_ps"]) == pytest.approx([25.0, 20.0, 15.0, 9.0], rel=1e-5, abs=0)


# One side whose gate missed leaves its cell out, whichever side it is
@pytest.mark.parametrize("row", (0, 3))
def test_summary_keeps_a_cell_only_when_every_side_passed_its_gate(frame, row):
    changed = frame.copy()
    changed.loc[changed.index[changed["cell"] == FLOP][row], "gate"] = "miss made up"
    text, left_out, _ = report.summary(changed, PROVENANCE)
    assert left_out == [FLOP, SECOND] and FLOP not in text


def test_read_summary_fails_on_a_t0_of_a_given_cell_that_is_not_a_number(written):
    lines = written.read_text().splitlines()
    head = next(number for number, line in enumerate(lines) if not line.startswith("#"))
    column = lines[head].split(",").index("t0_s")
    for number in range(head + 1, len(lines)):
        fields = lines[number].split(",")
        fields[column] = "fast"
        lines[number] = ",".join(fields)
    written.write_text("\n".join(lines) + "\n")
    with pytest.raises(MetastabilityError, match="not a number"):
        report.read_summary(written)


def test_summary_leaves_out_a_cell_whose_growth_missed(frame):
    text, left_out, blank = report.summary(frame, PROVENANCE, [missed("growth"), missed("window")])
    assert left_out == [FLOP, SECOND] and blank == []
    assert FLOP not in text


def test_read_summary_reads_the_written_text(written, results, study):
    found = report.read_summary(written)
    assert list(found.columns) == list(report.summary_columns(study))
    fits = {("rise" if fit.edge.rising else "fall", fit.side): fit for fit in results[FLOP].fitted}
    for _, row in found.iterrows():
        fit = fits[(row["data_edge"], row["side"])]
        lag = results[FLOP].lags[(fit.edge, fit.side)]
        assert row["tau_ps"] * PS == pytest.approx(fit.tau, rel=1e-5, abs=0)
        assert row["end_lag_ps"] * PS == pytest.approx(lag.end_lag, rel=1e-5, abs=0)
        assert row[report.lag_column(1e-17)] * PS == pytest.approx(lag.at(1e-17), rel=1e-5, abs=0)
        assert row["edge_t0_s"] == pytest.approx(results[FLOP].edge_t0(fit.edge), rel=1e-5, abs=0)
        assert row["cell_tau_ps"] * PS == pytest.approx(results[FLOP].tau, rel=1e-5, abs=0)


# One blank T0 field among given ones, in each T0 column of one row
@pytest.mark.parametrize("row", (0, 3))
@pytest.mark.parametrize("column", report.T0_COLUMNS)
def test_read_summary_fails_on_partly_blank_t0(written, row, column):
    written.write_text(blanked(written.read_text(), row, column))
    with pytest.raises(MetastabilityError, match=f"gives some T0 figures of {FLOP} and leaves others blank"):
        report.read_summary(written)


# A cell whose T0 columns are blank holds no other figure there
@pytest.mark.parametrize("value, message", (("fast", "not a number"), ("nan", "not a number"),
                                            ("inf", "not a number"), ("1e-9", "leaves others blank"),
                                            ("-1e-9", "leaves others blank")))
def test_read_summary_fails_on_a_garbled_t0_of_a_blank_cell(frame, tmp_path, value, message):
    text = report.summary(frame, PROVENANCE, [missed("window")])[0]
    lines = text.splitlines()
    head = next(line for line in lines if not line.startswith("#")).split(",")
    fields = lines[-1].split(",")
    fields[head.index("t0_s")] = value
    path = tmp_path / "metastability.csv"
    path.write_text("\n".join(lines[:-1] + [",".join(fields)]) + "\n")
    with pytest.raises(MetastabilityError, match=message):
        report.read_summary(path)


def test_read_summary_fails_on_a_missing_file(tmp_path):
    with pytest.raises(MetastabilityError, match="no committed summary"):
        report.read_summary(tmp_path / "absent.csv")


@pytest.mark.parametrize("garble", ["extra fields", "not a number", "empty", "not text", "no rows"])
def test_read_summary_fails_on_a_garbled_file(written, garble):
    text = written.read_text()
    lines = text.splitlines()
    if garble == "extra fields":
        written.write_text(text + lines[-1] + ",7,8\n")
    elif garble == "not a number":
        written.write_text(re.sub(f"(?m)^({FLOP},rise,new,)[^,]*", r"\1fast", text))
    elif garble == "empty":
        written.write_text("")
    elif garble == "not text":
        written.write_bytes(b"\xff\xfe\x00\x81cell\x00")
    else:
        written.write_text("\n".join(line for line in lines if not line.startswith(FLOP)) + "\n")
    with pytest.raises(MetastabilityError, match=re.escape(str(written))):
        report.read_summary(written)


@pytest.mark.parametrize("column", [*report.HEAD_COLUMNS, *report.TAIL_COLUMNS])
def test_read_summary_fails_on_a_missing_column(written, column):
    frame = report.read_summary(written)
    frame.drop(columns=[column]).to_csv(written, index=False)
    with pytest.raises(MetastabilityError, match=f"no column {column}"):
        report.read_summary(written)


def test_read_summary_fails_without_a_lag_column(written):
    frame = report.read_summary(written)
    frame.drop(columns=[column for _, column in report.lag_columns(frame)]).to_csv(written, index=False)
    with pytest.raises(MetastabilityError, match="no column of the lag at a fit offset"):
        report.read_summary(written)


# The configuration's fit offsets name the lag columns, one too many or too few
@pytest.mark.parametrize("offsets, message", [(FIT_OFFSETS[:3], "are not those of the fit offsets"),
                                               ((*FIT_OFFSETS, 1e-13), "no column lag_1e-13_ps")])
def test_read_summary_takes_the_lag_columns_of_the_fit_offsets(written, offsets, message):
    report.read_summary(written, FIT_OFFSETS)
    with pytest.raises(MetastabilityError, match=message):
        report.read_summary(written, offsets)


def test_moves_against_the_committed_tau(written, results):
    committed = report.read_summary(written)
    rise_new = (committed["data_edge"] == "rise") & (committed["side"] == "new")
    fall_new = (committed["data_edge"] == "fall") & (committed["side"] == "new")
    committed.loc[rise_new, "tau_ps"] *= 1.1
    committed.loc[fall_new, "tau_ps"] *= 0.9

    # The rise old side is fitted only now, the fall old side only in the summary
    rise_old = (committed["data_edge"] == "rise") & (committed["side"] == "old")
    committed = committed[~rise_old]
    fall = data_edges(results[FLOP].cell)[1]
    now = dataclasses.replace(results[FLOP], fits={key: None if key == (fall, "old") else fit
                                                   for key, fit in results[FLOP].fits.items()})

    found = {name: move for name, _, _, move in report.moves(committed, now)}
    assert found[f"{FLOP} D rise new side"] == pytest.approx(1 / 1.1 - 1, rel=1e-5, abs=0)
    assert found[f"{FLOP} D fall new side"] == pytest.approx(1 / 0.9 - 1, rel=1e-5, abs=0)
    assert found[f"{FLOP} D fall old side"] == math.inf
    assert found[f"{FLOP} D rise old side"] == math.inf


def test_moves_fail_for_a_cell_absent_from_the_summary(written, results):
    with pytest.raises(MetastabilityError, match=f"no row of {SECOND}"):
        report.moves(report.read_summary(written), results[SECOND])


def test_mtbf_plot_is_written(results, tmp_path):
    path = report.plot_mtbf(results[FLOP], SCENARIO, tmp_path / "figures" / "mtbf.png", PROVENANCE[0],
                            "0123456789ab")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# ---- Points that a MOTIS method did not resolve on their side --------------

class Skipping(Fake):
    """The Fake under a method with skipping: a hung pair and a pair on the
    wrong side are the method's misses, listed toward d*(eps)."""

    label            = "motis h 1 ps eps 1e-06 V"
    freezes          = True
    lists_other_side = True


class Unskipped(Skipping):
    freezes       = False
    label         = "motis h 1 ps eps 0 V"


def test_points_that_hang_are_listed_and_d_star_is_the_largest(study, header, edges):
    edge = edges[1]
    made_up = BEHAVIOUR[edge.name].balance
    balances = {edge: Balance(edge, made_up + 0.5e-19, made_up - 0.5e-19)}
    found = metastability.tails(balances, study.metastability.fit_offsets, study, header,
                                Skipping(header.nom_voltage, hung=2e-16))
    for side in metastability.SIDES:
        tail = found[(edge, side)]
        assert tail.missed == (1e-17, 1e-16) and tail.d_star == 1e-16
        assert tail.resolutions[:2] == (None, None) and None not in tail.resolutions[2:]
        assert tail.left[:2] == (None, None) and tail.settled[:2] == (None, None)

        # The hung end point gives no figure and is no offset of the fit
        assert tail.end is None


@pytest.mark.parametrize("shift, side", ((-5e-17, "new"), (5e-17, "old")))
def test_a_point_on_the_other_side_is_listed_under_a_motis_method(study, header, edges, shift, side):
    edge = edges[0]
    made_up = BEHAVIOUR[edge.name].balance + shift
    balances = {edge: Balance(edge, made_up + 0.5e-19, made_up - 0.5e-19)}
    found = metastability.tails(balances, study.metastability.fit_offsets, study, header,
                                Unskipped(header.nom_voltage))
    assert found[(edge, side)].d_star == 1e-17
    assert found[(edge, "old" if side == "new" else "new")].d_star is None


def test_a_hung_point_of_a_method_without_skipping_fails_by_method(study, header, edges):
    edge = edges[1]
    made_up = BEHAVIOUR[edge.name].balance
    balances = {edge: Balance(edge, made_up + 0.5e-19, made_up - 0.5e-19)}
    with pytest.raises(MetastabilityError, match="under motis h 1 ps eps 0 V, within half the supply"):
        metastability.tails(balances, study.metastability.fit_offsets, study, header,
                            Unskipped(header.nom_voltage, hung=2e-16))


def test_a_balance_search_that_meets_a_hung_point_under_skipping_stops_by_method(study, header, edges):
    with pytest.raises(SearchError) as error:
        metastability.balance(list(edges), study, header, Skipping(header.nom_voltage, hung=1e-16))
    assert "is undecided, so the search stops there" in str(error.value)
    assert error.value.__notes__[-1] == "Balance points searched by motis h 1 ps eps 1e-06 V"


def missed_tail(edge, study, missed):
    found = tail_of(edge, "new", study)
    resolutions = tuple(None if d in missed else t for d, t in zip(found.distances, found.resolutions))
    return dataclasses.replace(found, resolutions=resolutions, missed=tuple(missed))


# Four fit offsets and three points a line: d* at the nearest leaves three, at the second two
def test_the_fit_takes_the_offsets_beyond_d_star(study, edges):
    settings = study.metastability
    found = fit_line(missed_tail(edges[0], study, (settings.fit_offsets[0],)), study)
    assert found.distances == tuple(settings.fit_offsets[1:])
    assert found.tau == pytest.approx(TAU, rel=1e-9)


def test_d_star_that_leaves_one_point_too_few_is_not_measurable(study, edges):
    settings = study.metastability
    missed = (settings.fit_offsets[0], settings.check_offsets[0], settings.fit_offsets[1])
    with pytest.raises(MetastabilityError) as error:
        fit_line(missed_tail(edges[0], study, missed), study)
    assert error.value.args == (f"{edges[0].name} new side: tau is not measurable, since the loop did not resolve "
                                f"on this side out to d*(eps) = {settings.fit_offsets[1]:.3g} s and only 2 fit "
                                f"offsets lie beyond it, fewer than {settings.min_points}",)


def test_d_star_is_the_largest_missed_offset_in_either_order(edges, study):
    for missed in ((1e-17, 3.16e-16), (3.16e-16, 1e-17)):
        assert missed_tail(edges[0], study, missed).d_star == 3.16e-16
    assert tail_of(edges[0], "new", study).d_star is None


# ---- Tau of a method against ngspice's table -------------------------------

def test_tau_frame_gives_the_error_against_ngspice_and_d_star(results, study):
    reference = report.rows(results, study)
    reference["tau_ps"] *= 1.1
    reference["cell_tau_ps"] *= 1.25
    frame = loop_error.tau_frame(results, study, Setting("motis", 1e-12, 0.0), reference)
    fitted = frame[frame["tau_ps"].notna()]
    assert len(fitted) > 0
    assert fitted["tau_error_pct"].to_numpy() == pytest.approx(100 * (1 / 1.1 - 1), rel=1e-9)
    assert frame["cell_tau_error_pct"].dropna().to_numpy() == pytest.approx(100 * (1 / 1.25 - 1), rel=1e-9)
    assert frame["d_star_s"].isna().all() and set(frame["setting"]) == {"motis h 1 ps eps 0 V"}


def test_tau_frame_without_a_side_of_ngspice_fails_by_name(results, study):
    reference = report.rows(results, study)
    reference = reference[~((reference["data_edge"] == "fall") & (reference["side"] == "old"))]
    with pytest.raises(CharacterizationError, match="ngspice gives no tau of .* after a fall on the old side"):
        loop_error.tau_frame(results, study, Setting("motis", 1e-12, 0.0), reference)


# ---- Growth samples of a MOTIS run -----------------------------------------

# 20 samples fill one line of 16 and one of 4, read off a straight differential
def test_growth_samples_are_read_off_the_waveforms_between_time_points():
    times = np.arange(0.0, 200e-12, 1e-12)
    waves = {"net4": 0.6 + 1e9 * times, "net6": 0.6 - 2e9 * times}
    wanted = tuple(10.5e-12 + 5e-12 * k for k in range(20))
    found = metastability.GrowthMeasure(("net4", "net6"), wanted).printed(times, waves, None)
    assert list(found) == ["growth0", "growth1"]
    assert [len(values) for values in found.values()] == [16, 4]
    assert found["growth1"]["v19"] == pytest.approx(3e9 * wanted[19], rel=1e-12)
    assert found["growth0"]["v0"] == pytest.approx(3e9 * 10.5e-12, rel=1e-12)


def test_growth_samples_of_a_missing_node_fail():
    times = np.arange(0.0, 20e-12, 1e-12)
    with pytest.raises(KeyError):
        metastability.GrowthMeasure(("net4", "net6"), (5e-12,)).printed(times, {"net4": times}, None)
