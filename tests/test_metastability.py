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
from taucompare.characterize.metastability import (Balance, Check, Fit, MetastabilityError, Result, Tail, check,
                                                   data_edges, edge_window, failure_window, fit_line, growth_tau,
                                                   judged, lag_span, lags, line, loop_until, mtbf, read,
                                                   settling_inside, side_lag, t0)
from taucompare.config import Mtbf
from taucompare.measure import Thresholds
from taucompare.motis.simulator import Setting
from taucompare.report import loop_error
from taucompare.report import metastability as report
from taucompare.spice.deck import Deck
from taucompare.spice.runner import SimulationError, parse
from taucompare.stimulus import Edge, Source, Stimulus

PS        = 1e-12
NS        = 1e-9
SECOND    = "sg13g2_dfrbpq_2"
SCAN      = "sg13g2_sdfbbp_1"
REFERENCE = 4321.0    # ps, the reference crossing of every fake point
SETTLE    = 5 * PS    # Q reaches the far slew threshold this long after its output crossing
HUNG      = 0.05      # volts of a loop pair that still hangs at the end of its search
SCENARIO  = Mtbf(clock_hz=2e8, data_hz=2e7, resolution_ns=2.0)


# ---- Made-up cells ---------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Behaviour:
    """One data edge of a made-up cell: its balance point, the line of its loop pair and the lags of Q."""

    balance:  float            # seconds
    tau:      float
    a:        float
    lag:      float            # Q's crossing after the pair's on the capturing side
    old_lag:  float | None     # the same on the keeping side, None where Q stays at its rail there
    noise:    float = 0.0      # added to the pair's crossing near 1e-16 s

    def resolution(self, distance):
        return self.a - self.tau * math.log(distance)

    def settled(self, distance, side):
        """Seconds after which Q stays within the far slew threshold, on a side where Q crosses."""
        return self.resolution(distance) + (self.lag if side == "new" else self.old_lag) + SETTLE


# Q of the rising D of the flip-flop lags its loop by 40 ps where it captures
# and by 25 ps where it keeps. On the falling D it lags by 15 ps and stays low
# on the keeping side, which so borrows the 15 ps.
BEHAVIOUR = {
    f"{FLOP} D rise":   Behaviour(37.3 * PS, 60 * PS, -1300 * PS, 40 * PS, 25 * PS),
    f"{FLOP} D fall":   Behaviour(-21.7 * PS, 50 * PS, -1000 * PS, 15 * PS, None),
    f"{SECOND} D rise": Behaviour(12.9 * PS, 70 * PS, -1500 * PS, 30 * PS, 30 * PS, noise=10 * PS),
    f"{SECOND} D fall": Behaviour(5.1 * PS, 55 * PS, -1100 * PS, 20 * PS, 20 * PS),
}


class Fake:
    """A simulator of the made-up cells. The loop takes the new value where the
    data edge comes before its balance point, its pair crosses half the supply
    on the line, and Q follows one lag later. Within `hung` of the balance
    point the pair still hangs when its search ends."""

    label            = "the fake simulator"
    freezes          = False
    lists_other_side = False

    def __init__(self, vdd, always_new=False, never_new=False, raise_in_call=None, hung=0.0):
        self.vdd, self.always_new, self.never_new, self.raise_in_call = vdd, always_new, never_new, raise_in_call
        self.hung = hung
        self.calls = 0
        self.rounds = []         # the points of each call
        self.unresolved = []     # (edge name, offset) of each hung point, in the order simulated

    def batch(self, jobs):
        self.calls += 1
        self.rounds.append([point for _, _, points, _ in jobs for point in points])
        if self.calls == self.raise_in_call:
            raise OSError("ngspice stopped")
        return [{point.index: self.point(point.values["edge"], point.values["offset"]) for point in points}
                for _, _, points, _ in jobs]

    def point(self, name, offset):
        made_up, vdd = BEHAVIOUR[name], self.vdd
        rising = name.endswith("rise")
        old_pair = -vdd if rising else vdd
        old_q = 0.0 if rising else vdd
        distance = max(abs(offset - made_up.balance), 1e-30)

        # A hung pair, with Q still at its old rail
        if distance < self.hung:
            self.unresolved.append((name, offset))
            return {"tail":      {"end": old_q, "high": old_q, "low": old_q, "reference_ps": REFERENCE},
                    "tail_pair": {"end": HUNG, "high": vdd, "low": -vdd}}

        # The pair leaves the old rail, turns at balance and settles on the stored value
        new = not self.never_new and (self.always_new or offset > made_up.balance)
        stored = rising == new
        resolution = made_up.resolution(distance) + (made_up.noise if 5e-17 < distance < 2e-16 else 0.0)
        crossing = REFERENCE + resolution / PS
        high, low = (vdd, -vdd) if new else (max(old_pair, 0.0), min(old_pair, 0.0))
        found = {"tail_pair":      {"end": vdd if stored else -vdd, "high": high, "low": low},
                 "tail_pair_last": {"at_ps": crossing}}

        # Q crosses its output threshold a lag later, and the far slew threshold of its final rail after that
        end = vdd if stored else 0.0
        lag = made_up.lag if new else made_up.old_lag
        if lag is None:
            return found | {"tail": {"end": end, "high": end, "low": end, "reference_ps": REFERENCE}}
        output = crossing + lag / PS
        near, far = ("tail_lower", "tail_upper") if stored else ("tail_upper", "tail_lower")
        return found | {"tail":      {"end": end, "high": vdd, "low": 0.0, "reference_ps": REFERENCE},
                        "tail_last": {"at_ps": output},
                        near:        {"at_ps": output - SETTLE / PS},
                        far:         {"at_ps": output + SETTLE / PS}}


@pytest.fixture(scope="module")
def results(study, header, cells):
    return metastability.characterize_cells([cells[FLOP], cells[SECOND]], study, header, Fake(header.nom_voltage))


@pytest.fixture(scope="module")
def edges(cells):
    return tuple(data_edges(cells[FLOP]))


# ---- Line and fit ----------------------------------------------------------

TAU = 60 * PS
A   = -1300 * PS
LAG = 40 * PS


def tail_of(edge, side, study, tau=TAU, a=A, shift=None, missing=(), lag=LAG, uncrossed=()):
    """A Tail on the line a - tau ln d at every fit and check offset, some points moved or missing,
    and Q a lag later except where it did not cross."""
    settings = study.metastability
    distances = tuple(sorted(settings.fit_offsets + settings.check_offsets))
    resolutions = [None if d in missing else a - tau * math.log(d) + (shift or {}).get(d, 0.0) for d in distances]
    delays = [None if t is None or d in uncrossed else t + lag for d, t in zip(distances, resolutions)]
    return Tail(edge, side, distances, tuple(resolutions), tuple(delays))


def fit_of(edge, side, tau, a, delays=(700 * PS, 1000 * PS), distances=(1e-16, 1e-17), residual=0.0, lag=0.0,
           lag_side=None):
    return Fit(edge, side, tau, a, residual, distances, delays, lag, side if lag_side is None else lag_side)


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


def test_fit_takes_the_loop_pair_and_not_q(study, edges):
    found = fit_line(tail_of(edges[0], "old", study, uncrossed=study.metastability.fit_offsets), study)
    assert found.tau == pytest.approx(TAU, rel=1e-9, abs=0)
    assert found.a == pytest.approx(A, rel=1e-9, abs=0)
    assert found.lag == 0.0 and found.lag_side == ""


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
    found = Tail(edges[0], "new", distances, resolutions, tuple(t + LAG for t in resolutions))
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

def lag_tail(edge, side, study, lags_ps):
    """A Tail on the line with Q `lags_ps[d]` ps after the pair at each listed distance, and no crossing of Q
    elsewhere."""
    found = tail_of(edge, side, study)
    delays = tuple(None if d not in lags_ps else t + lags_ps[d] * PS
                   for d, t in zip(found.distances, found.resolutions))
    return dataclasses.replace(found, delays=delays)


# Lags of 41, 39, 39 and 40 ps at the fit offsets give 41 ps, and the 60 ps
# at the check offset 3.16e-16 s, which no lag takes, does not count.
def test_side_lag_by_hand(study, edges):
    found = lag_tail(edges[0], "new", study, {1e-17: 41.0, 1e-16: 39.0, 1e-15: 39.0, 1e-14: 40.0, 3.16e-16: 60.0})
    assert side_lag(found, study) == pytest.approx(41 * PS, rel=1e-9, abs=0)


def test_lag_span_by_hand(study, edges):
    found = lag_tail(edges[0], "new", study, {1e-17: 41.0, 1e-16: 39.0, 1e-15: 39.5, 1e-14: 40.0, 3.16e-16: 20.0})
    assert lag_span(found, study) == pytest.approx((39 * PS, 41 * PS), rel=1e-9, abs=0)
    assert lag_span(lag_tail(edges[0], "old", study, {3.16e-16: 30.0}), study) is None


# The least lag of a side that borrows comes from the side that lent it
def test_fits_carry_the_least_lag_of_their_lag_side(study, edges):
    capturing = lag_tail(edges[0], "new", study, {1e-17: 41.0, 1e-16: 39.0, 1e-15: 39.5, 1e-14: 40.0})
    keeping = lag_tail(edges[0], "old", study, {})
    balances = {edge: made_up_balance(edge) for edge in edges}
    tails = {(edges[0], "new"): capturing, (edges[0], "old"): keeping,
             (edges[1], "new"): lag_tail(edges[1], "new", study, {1e-16: 20.0, 1e-14: 12.0}),
             (edges[1], "old"): lag_tail(edges[1], "old", study, {1e-15: 8.0})}
    found = metastability.result(edges[0].cell, balances, tails, study)
    expected = {(True, "new"): (39.0, 41.0), (True, "old"): (39.0, 41.0),
                (False, "new"): (12.0, 20.0), (False, "old"): (8.0, 8.0)}
    for (edge, side), fit in found.fits.items():
        assert (fit.lag_least, fit.lag) == pytest.approx(tuple(v * PS for v in expected[(edge.rising, side)]),
                                                         rel=1e-9, abs=0)


@pytest.mark.parametrize("lags_ps", ((30.0, 45.0), (45.0, 30.0)))
def test_side_lag_is_the_largest_in_both_orders(study, edges, lags_ps):
    found = lag_tail(edges[0], "new", study, dict(zip((1e-16, 1e-15), lags_ps)))
    assert side_lag(found, study) == pytest.approx(45 * PS, rel=1e-9, abs=0)


def test_side_lag_skips_points_without_a_pair_crossing(study, edges):
    found = lag_tail(edges[0], "new", study, {1e-17: 41.0, 1e-14: 30.0})
    resolutions = tuple(None if d == 1e-17 else t for d, t in zip(found.distances, found.resolutions))
    found = dataclasses.replace(found, resolutions=resolutions)
    assert side_lag(found, study) == pytest.approx(30 * PS, rel=1e-9, abs=0)


def test_side_lag_is_none_where_q_never_crossed(study, edges):
    assert side_lag(lag_tail(edges[0], "old", study, {3.16e-16: 30.0}), study) is None


def test_each_side_keeps_its_own_lag(study, edges):
    capturing = lag_tail(edges[0], "new", study, {1e-16: 40.0})
    keeping = lag_tail(edges[0], "old", study, {1e-16: 25.0})
    found = lags(capturing, keeping, study)
    assert found["new"] == (pytest.approx(40 * PS, rel=1e-9, abs=0), "new")
    assert found["old"] == (pytest.approx(25 * PS, rel=1e-9, abs=0), "old")


@pytest.mark.parametrize("number", (0, 1))
def test_keeping_side_borrows_the_capturing_lag(study, edges, number):
    edge = edges[number]
    found = lags(lag_tail(edge, "new", study, {1e-16: 15.0}), lag_tail(edge, "old", study, {}), study)
    assert found == {"new": (pytest.approx(15 * PS, rel=1e-9, abs=0), "new"),
                     "old": (pytest.approx(15 * PS, rel=1e-9, abs=0), "new")}


@pytest.mark.parametrize("number", (0, 1))
def test_capturing_side_without_crossing_fails_by_name(study, edges, number):
    edge = edges[number]
    with pytest.raises(MetastabilityError, match=f"^{edge.name} new side: Q never crossed the output threshold"):
        lags(lag_tail(edge, "new", study, {}), lag_tail(edge, "old", study, {1e-16: 25.0}), study)


def test_lags_of_the_made_up_cell(results):
    found = results[FLOP]
    expected = {(True, "new"): (40.0, "new"), (True, "old"): (25.0, "old"),
                (False, "new"): (15.0, "new"), (False, "old"): (15.0, "new")}
    for (edge, side), fit in found.fits.items():
        lag_ps, source = expected[(edge.rising, side)]
        assert fit.lag == pytest.approx(lag_ps * PS, rel=1e-6, abs=0)
        assert fit.lag_side == source
        assert found.checks[(edge, side)].fit is fit


def test_lag_error_leaves_the_cell_without_figures(study, cells):
    cell = cells[FLOP]
    rise, fall = data_edges(cell)
    balances = {edge: made_up_balance(edge) for edge in (rise, fall)}
    tails = {(rise, "new"): tail_of(rise, "new", study, uncrossed=study.metastability.fit_offsets),
             (rise, "old"): tail_of(rise, "old", study, lag=25 * PS),
             (fall, "new"): tail_of(fall, "new", study, lag=15 * PS),
             (fall, "old"): tail_of(fall, "old", study, uncrossed=study.metastability.fit_offsets)}
    found = metastability.result(cell, balances, tails, study)
    assert set(found.errors) == {(rise, None)}
    assert found.errors[(rise, None)].startswith(f"{rise.name} new side: Q never crossed")
    assert found.fits[(rise, "new")].lag_side == found.fits[(rise, "old")].lag_side == ""
    assert found.fits[(fall, "old")].lag == pytest.approx(15 * PS, rel=1e-9, abs=0)
    assert found.fits[(fall, "old")].lag_side == "new"
    with pytest.raises(MetastabilityError, match=f"{rise.name} new side: Q never crossed"):
        found.t0(SCENARIO)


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


def test_check_ignores_q(study, edges):
    found = fit_line(tail_of(edges[0], "new", study), study)
    assert check(found, tail_of(edges[0], "new", study, uncrossed=study.metastability.check_offsets), study).passed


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


def hand_fits(edges, rise_tau=60 * PS, fall_tau=50 * PS):
    rise, fall = edges
    return [fit_of(rise, "new", rise_tau, -1300 * PS, lag=40 * PS),
            fit_of(rise, "old", rise_tau, -1300 * PS, lag=25 * PS),
            fit_of(fall, "new", fall_tau, -1000 * PS, lag=15 * PS),
            fit_of(fall, "old", fall_tau, -1000 * PS, lag=15 * PS, lag_side="new")]


def hand_result(edges, fits):
    return Result(edges[0].cell, {}, {}, {(fit.edge, fit.side): fit for fit in fits}, {}, {})


def test_windows_t0_and_mtbf_by_hand(edges):
    fits = hand_fits(edges)
    assert edge_window(fits[:2], 2 * NS) == pytest.approx(WINDOW_RISE, rel=1e-5, abs=0)
    assert edge_window(fits[2:], 2 * NS) == pytest.approx(WINDOW_FALL, rel=1e-5, abs=0)
    assert failure_window(fits, 2 * NS) == pytest.approx(WINDOW, rel=1e-5, abs=0)
    assert mtbf(fits, 2 * NS, 2e8, 2e7) == pytest.approx(MTBF, rel=1e-5, abs=0)
    assert t0(fits, 2 * NS) == pytest.approx(T0, rel=1e-5, abs=0)

    result = hand_result(edges, fits)
    assert result.tau == pytest.approx(60 * PS, rel=1e-9, abs=0)
    assert result.edge_t0(edges[0]) == pytest.approx(1.34879e-9, rel=1e-5, abs=0)
    assert result.edge_t0(edges[1]) == pytest.approx(5.56453e-9, rel=1e-5, abs=0)
    assert result.t0(SCENARIO) == pytest.approx(T0, rel=1e-5, abs=0)
    assert result.mtbf(SCENARIO) == pytest.approx(MTBF, rel=1e-5, abs=0)
    assert result.mtbf(SCENARIO, 2 * NS) == result.mtbf(SCENARIO)


def test_cell_tau_and_t0_reproduce_the_mtbf(edges):
    result = hand_result(edges, hand_fits(edges))
    settling = SCENARIO.resolution_ns * NS
    by_t0 = math.exp(settling / result.tau) / (SCENARIO.clock_hz * SCENARIO.data_hz * result.t0(SCENARIO))
    assert by_t0 == pytest.approx(result.mtbf(SCENARIO), rel=1e-9, abs=0)
    assert by_t0 == pytest.approx(MTBF, rel=1e-5, abs=0)


def test_swapped_edge_taus_change_the_mtbf(edges):
    swapped = hand_fits(edges, rise_tau=50 * PS, fall_tau=60 * PS)
    assert failure_window(swapped, 2 * NS) == pytest.approx(2.47656e-22, rel=1e-5, abs=0)
    assert mtbf(swapped, 2 * NS, 2e8, 2e7) == pytest.approx(1.00946e6, rel=1e-5, abs=0)
    assert mtbf(hand_fits(edges), 2 * NS, 2e8, 2e7) > 2 * mtbf(swapped, 2 * NS, 2e8, 2e7)


def test_window_takes_the_lag(edges):
    plain, lagged = fit_of(edges[0], "new", TAU, A), fit_of(edges[0], "new", TAU, A, lag=LAG)
    assert lagged.window(2 * NS) == pytest.approx(plain.window(2 * NS) * math.exp(LAG / TAU), rel=1e-9, abs=0)
    assert lagged.delay(1e-16) == plain.delay(1e-16) == pytest.approx(A - TAU * math.log(1e-16), rel=1e-9, abs=0)


def test_edge_window_takes_the_sides_of_one_edge(edges):
    fits = hand_fits(edges)
    with pytest.raises(MetastabilityError, match=f"one data edge, not of {edges[0].name}, {edges[1].name}$"):
        edge_window([fits[0], fits[2]], 2 * NS)


@pytest.mark.parametrize("clock_hz, data_hz", [(0, 2e7), (2e8, -2e7), (math.nan, 2e7), (2e8, math.inf),
                                               ("2e8", 2e7), (2e8, "2e7"), (True, 2e7), (2e8, True)])
def test_mtbf_needs_positive_rates(edges, clock_hz, data_hz):
    with pytest.raises(MetastabilityError, match="rate .* is not a positive number"):
        mtbf(hand_fits(edges), 2 * NS, clock_hz, data_hz)


@pytest.mark.parametrize("figure", (lambda: edge_window([], 2 * NS), lambda: failure_window([], 2 * NS),
                                    lambda: t0([], 2 * NS), lambda: mtbf([], 2 * NS, 2e8, 2e7)))
def test_no_fitted_side_fails(figure):
    with pytest.raises(MetastabilityError, match="no fitted side"):
        figure()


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


# ---- Settling time and balance bracket -------------------------------------

# Each side's span of clock-to-Q is its span of resolution times moved by its lag
@pytest.mark.parametrize("first, second, expected", [
    ((1000, 600, 0), (1100, 700, 0), 850.0),
    ((600, 1100, 0), (700, 1000, 0), 850.0),
    ((1000, 600, 40), (1100, 700, 15), 877.5),     # 640 to 1040 and 715 to 1115 ps
    ((700, 600, 0), (900, 800, 0), None),
    ((800, 600, 0), (900, 800, 0), None),
    ((700, 600, 0), (690, 620, 100), None),        # 600 to 700 and 720 to 790 ps
])
def test_settling_inside_common_span(edges, first, second, expected):
    fits = [fit_of(edges[0], "new", TAU, A, delays=tuple(t * PS for t in first[:2]), lag=first[2] * PS),
            fit_of(edges[1], "old", TAU, A, delays=tuple(t * PS for t in second[:2]), lag=second[2] * PS)]
    if expected is None:
        with pytest.raises(MetastabilityError, match=f"no span .*{edges[0].name} new side.*{edges[1].name} old"):
            settling_inside(fits)
    else:
        assert settling_inside(fits) == pytest.approx(expected * PS, rel=1e-6, abs=0)


@pytest.mark.parametrize("capturing, keeping", ((10.5 * PS, 10.3 * PS), (-3.2 * PS, -3.0 * PS)))
def test_balance_offsets_on_both_sides(edges, capturing, keeping):
    found = Balance(edges[0], capturing, keeping)
    toward = math.copysign(1.0, capturing - keeping)
    assert found.offset == pytest.approx((capturing + keeping) / 2, rel=1e-6, abs=0)
    assert found.at("new", 1e-15) == pytest.approx(found.offset + toward * 1e-15, abs=1e-27)
    assert found.at("old", 1e-15) == pytest.approx(found.offset - toward * 1e-15, abs=1e-27)
    with pytest.raises(ValueError, match=f"{edges[0].name}: no side 'middle'"):
        found.at("middle", 1e-15)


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


def test_tails_hold_the_pair_and_q(results, study):
    found = results[FLOP]
    for (edge, side), tail in found.tails.items():
        made_up = BEHAVIOUR[edge.name]
        lag = made_up.lag if side == "new" else made_up.old_lag
        # The found balance point lies up to 1e-19 s off the made-up one, 1% of the nearest distance
        for distance, resolution, delay in zip(tail.distances, tail.resolutions, tail.delays):
            assert resolution == pytest.approx(made_up.resolution(distance), rel=1e-3, abs=0)
            if lag is None:
                assert delay is None
            else:
                assert delay == pytest.approx(resolution + lag, rel=1e-6, abs=0)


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
    assert fake.unresolved == [(edge.name, offset)]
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

# At a settling time of 800 ps Q of the rising D, tau 60 ps, a -1300 ps and
# lags of 40 and 25 ps, settles 5 ps after its output crossing at
# exp(-2055 / 60) = exp(-34.25) = 1.33479e-15 s on the new side and at
# exp(-2070 / 60) = exp(-34.5) = 1.03954e-15 s on the old side. Q of the
# falling D, tau 50 ps, a -1000 ps and lag 15 ps, meets it at
# exp(-1780 / 50) = exp(-35.6) = 3.46032e-16 s on its new side, and never
# leaves its rail on the old side.
# W = 1.33479e-15 + 1.03954e-15 + 3.46032e-16 = 2.72036e-15 s.
SETTLING = 800 * PS
DIRECT   = {(True, "new"): 1.33479e-15, (True, "old"): 1.03954e-15, (False, "new"): 3.46032e-16}


def fake_result(cell, study, shift=0.0):
    """A Result on the lines and lags of BEHAVIOUR, the old side's fit points in falling order, each
    balance point moved by `shift`."""
    balances, fits = {}, {}
    for edge in data_edges(cell):
        made_up = BEHAVIOUR[edge.name]
        balances[edge] = Balance(edge, made_up.balance + shift + 0.5e-19, made_up.balance + shift - 0.5e-19)
        for side in metastability.SIDES:
            distances = study.metastability.fit_offsets
            lag, source = made_up.lag, "new"
            if side == "old":
                distances = distances[::-1]
                if made_up.old_lag is not None:
                    lag, source = made_up.old_lag, "old"
            fits[(edge, side)] = Fit(edge, side, made_up.tau, made_up.a, 0.0, distances,
                                     tuple(made_up.resolution(d) for d in distances), lag, source)
    return Result(cell, balances, {}, fits, {}, {})


def asked(fake, edge, side):
    """[[distance]] from the balance point of each round's points on one side."""
    balance = BEHAVIOUR[edge.name].balance
    return [[abs(point.values["offset"] - balance) for point in points
             if point.values["edge"] == edge.name and point.values["side"] == side] for points in fake.rounds]


def test_direct_window_by_hand(study, header, cells):
    found = fake_result(cells[FLOP], study)
    fake = Fake(header.nom_voltage)
    window = metastability.direct_window(found, SETTLING, study, header, fake)
    assert {(edge.rising, side) for edge, side in window} == set(DIRECT) | {(False, "old")}
    assert sum(direct.distance for direct in window.values() if direct.distance is not None) == \
        pytest.approx(2.72036e-15, rel=0.005, abs=0)

    for (edge, side), direct in window.items():
        if (edge.rising, side) not in DIRECT:
            assert direct.distance is None and direct.quiet and direct.reason
            continue
        assert direct.distance == pytest.approx(DIRECT[(edge.rising, side)], rel=0.005, abs=0)
        assert not direct.quiet and not direct.reason

        # The first round asks the ends of the fitted range, in either order of the fit
        rounds = asked(fake, edge, side)
        assert sorted(rounds[0]) == pytest.approx([1e-17, 1e-14], rel=1e-6, abs=0)

        # The window is the geometric middle of the last bracket round its true value
        made_up = BEHAVIOUR[edge.name]
        seen = [d for points in rounds for d in points]
        settled = min(d for d in seen if made_up.settled(d, side) <= SETTLING)
        unsettled = max(d for d in seen if made_up.settled(d, side) > SETTLING)
        assert unsettled < DIRECT[(edge.rising, side)] < settled
        assert math.log(settled / unsettled) <= metastability.WINDOW_RESOLUTION
        assert direct.distance == pytest.approx(math.sqrt(settled * unsettled), rel=1e-6, abs=0)


# At 500 ps Q settles late even at the far end of every side where it
# crosses, and at 1100 ps in time even at the near end.
@pytest.mark.parametrize("settling_ps, quiet", ((500.0, False), (1100.0, True)))
def test_direct_window_outside_the_fitted_range_gives_none(study, header, cells, settling_ps, quiet):
    found = fake_result(cells[FLOP], study)
    window = metastability.direct_window(found, settling_ps * PS, study, header, Fake(header.nom_voltage))
    assert set(window) == set(found.fits)
    for (edge, side), direct in window.items():
        assert direct.distance is None and "did not behave" in direct.reason
        assert direct.quiet == (quiet or BEHAVIOUR[edge.name].old_lag is None and side == "old")


# Balance points 1e-13 s early put every point of the rising D's new side on its old side
def test_direct_window_fails_where_q_ends_at_the_other_rail(study, header, cells):
    found = fake_result(cells[FLOP], study, shift=-1e-13)
    with pytest.raises(MetastabilityError, match=f"^{FLOP} D rise new side: the point 1e-14 s from the balance "
                                                 "point ended with Q at 0 V, not at the side's high rail"):
        metastability.direct_window(found, SETTLING, study, header, Fake(header.nom_voltage))


@pytest.mark.parametrize("rising, side, high", ((True, "new", True), (True, "old", False), (False, "new", False),
                                                (False, "old", True)))
def test_final_rail_of_each_side(cells, rising, side, high):
    edge = data_edges(cells[FLOP])[0 if rising else 1]
    assert metastability.final_high(edge, side) == high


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
        return [{point.index: {"tail":      {"end": 0.0, "high": 0.0, "low": 0.0, "reference_ps": 0.0},
                               "tail_pair": {"end": 0.0, "high": 0.0, "low": 0.0}}
                 for point in points} for _, _, points, _ in jobs]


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

    last = re.search(r"^\s*meas tran tail_last when v\(q\)=(\S+) cross=LAST td=(\S+)$", text, re.M)
    assert last and float(last[1]) == pytest.approx(output_volts, rel=1e-9, abs=0)
    assert float(last[2]) == pytest.approx(reference_at, abs=1e-21)
    volts = re.escape(last[1])
    assert re.search(rf"^if tail_high > {volts}\n  if tail_low < {volts}\n    meas tran tail_last ", text, re.M)


# The far slew thresholds are the rising edge's upper 80% and the falling edge's lower 20% of 1.5 V
@pytest.mark.parametrize("tag, volts", (("upper", 1.2), ("lower", 0.3)))
@pytest.mark.parametrize("rising", (True, False))
def test_measures_take_the_far_slew_thresholds(made_up_header, study, cells, rising, tag, volts):
    edge = data_edges(cells[FLOP])[0 if rising else 1]
    text, _, reference_at = recorded(edge, made_up_study(study), made_up_header)
    assert metastability.levels(made_up_header)[tag] == pytest.approx(volts, rel=1e-9, abs=0)
    found = re.search(rf"^if tail_high > (\S+)\n  if tail_low < \1\n    meas tran tail_{tag} when v\(q\)=\1 "
                      r"cross=LAST td=(\S+)$", text, re.M)
    assert found and float(found[1]) == pytest.approx(volts, rel=1e-9, abs=0)
    assert float(found[2]) == pytest.approx(reference_at, abs=1e-21)
    assert f'echo "tc 0 tail_{tag} at_ps=$&tail_{tag}_ps"' in text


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
    for tag in ("tail_end", "tail_high", "tail_low"):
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
    assert times_of(text, "tail_end") == [pytest.approx(sources.stop, abs=1e-21)]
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


# Tails at the four fit offsets on each side run the new side as points 0 to 3
# and the old side as points 4 to 7, so points 1 and 5 lie 1e-16 s out.
@pytest.mark.parametrize("index, side", ((1, "new"), (5, "old")))
@pytest.mark.parametrize("tag, message", (("done", "printed no result line"), ("tail", "printed no tail line"),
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


# Q of the rising D rises on the new side and runs up and back on the old
# side, 0 to 1.2 V on both, while the pair stores 1 on the new side and
# comes back from 0 V to store 0 on the old side.
@pytest.mark.parametrize("index, side, pair", ((1, "new", "0.6 V and its range -1.2 to 1.2"),
                                               (5, "old", "-0.6 V and its range -1.2 to 0")))
@pytest.mark.parametrize("tag", ("tail_last", "tail_upper", "tail_lower", "tail_pair_last"))
def test_missing_crossing_line_fails_in_read(study, header, edges, index, side, pair, tag):
    edge = edges[0]
    balances = {edge: made_up_balance(edge)}
    offset = balances[edge].at(side, 1e-16)
    volts = {"tail_last": 0.6, "tail_upper": 0.96, "tail_lower": 0.24}
    expected = (f"the loop pair's crossing of {pair} V disagree" if tag == "tail_pair_last" else
                f"the {tag} crossing of {volts[tag]:g} V and the range 0 to 1.2 V disagree")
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
    expected = f"{edge.name} old side at offset {offset!r} s: the simulator gave no {named} result for point 4"
    with pytest.raises(MetastabilityError) as error:
        metastability.tails(balances, study.metastability.fit_offsets, study, header,
                            Forgetful(header.nom_voltage, 4, tag))
    assert error.value.args == (expected,)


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

# The kit's 1.2 V supply puts the output threshold and half the supply at
# 0.6 V, and the far slew thresholds at 0.96 and 0.24 V.
OFFSET = 1e-16


def captured_lines(vdd, **changes):
    """Lines of a rising D that the loop captures 600 ps after the reference, with Q crossing its
    output threshold 40 ps later and its far slew threshold 5 ps after that. A change replaces one
    line, and None leaves it out."""
    found = {"tail":           {"end": vdd, "high": vdd, "low": 0.0, "reference_ps": REFERENCE},
             "tail_last":      {"at_ps": REFERENCE + 640.0},
             "tail_lower":     {"at_ps": REFERENCE + 635.0},
             "tail_upper":     {"at_ps": REFERENCE + 645.0},
             "tail_pair":      {"end": vdd, "high": vdd, "low": -vdd},
             "tail_pair_last": {"at_ps": REFERENCE + 600.0}}
    found |= changes
    return {tag: values for tag, values in found.items() if values is not None}


def flat(volts):
    """Q at one level throughout, so that it prints no crossing."""
    return {"tail": {"end": volts, "high": volts, "low": volts, "reference_ps": REFERENCE},
            "tail_last": None, "tail_lower": None, "tail_upper": None}


def where(edge):
    return re.escape(f"{edge.name} at offset {OFFSET!r} s: ")


def test_read_gives_the_pair_and_q(header, edges):
    vdd = header.nom_voltage
    found = read(captured_lines(vdd), edges[0], OFFSET, header)
    assert (found.offset, found.pair, found.new, found.end) == (OFFSET, vdd, True, vdd)
    assert found.resolution == pytest.approx(600 * PS, rel=1e-9, abs=0)
    assert found.delay == pytest.approx(640 * PS, rel=1e-9, abs=0)
    assert found.settled == pytest.approx(645 * PS, rel=1e-9, abs=0)


def test_read_of_a_kept_point_with_q_at_its_rail(header, edges):
    vdd = header.nom_voltage
    lines = captured_lines(vdd, **flat(0.0), tail_pair={"end": -vdd, "high": 0.0, "low": -vdd},
                           tail_pair_last={"at_ps": REFERENCE + 700.0})
    found = read(lines, edges[0], OFFSET, header)
    assert (found.pair, found.new, found.end, found.delay, found.settled) == (-vdd, False, 0.0, None, -math.inf)
    assert found.resolution == pytest.approx(700 * PS, rel=1e-9, abs=0)


# The pair stores 1 above zero, which is the new value of a rising D only
@pytest.mark.parametrize("number, sign, new", ((0, 1, True), (0, -1, False), (1, 1, False), (1, -1, True)))
def test_read_classes_the_pair_by_the_data_edge(header, edges, number, sign, new):
    vdd = header.nom_voltage
    lines = captured_lines(vdd, **flat(vdd if sign > 0 else 0.0), tail_pair={"end": sign * vdd, "high": vdd,
                                                                             "low": -vdd})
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
    lines = captured_lines(vdd, **flat(0.0), tail_pair={"end": end(vdd), "high": vdd, "low": -vdd},
                           tail_pair_last=printed)
    found = read(lines, edges[0], OFFSET, header)
    assert found.new is new and found.pair == end(vdd)
    if new is None:
        assert found.resolution is None
    else:
        assert found.resolution == pytest.approx(600 * PS, rel=1e-9, abs=0)


def test_pair_that_never_left_its_rail_has_no_resolution(header, edges):
    vdd = header.nom_voltage
    lines = captured_lines(vdd, **flat(vdd), tail_pair={"end": vdd, "high": vdd, "low": 0.7}, tail_pair_last=None)
    found = read(lines, edges[0], OFFSET, header)
    assert found.new is True and found.resolution is None


@pytest.mark.parametrize("tag", ("tail", "tail_pair"))
def test_read_fails_on_a_missing_tag(header, edges, tag):
    with pytest.raises(MetastabilityError, match=f"^{where(edges[0])}the point printed no {tag} line$"):
        read(captured_lines(header.nom_voltage, **{tag: None}), edges[0], OFFSET, header)


@pytest.mark.parametrize("tag, key", [("tail", "end"), ("tail", "high"), ("tail", "low"), ("tail", "reference_ps"),
                                      ("tail_pair", "end"), ("tail_pair", "high"), ("tail_pair", "low")])
def test_read_fails_on_a_missing_key(header, edges, tag, key):
    lines = captured_lines(header.nom_voltage)
    del lines[tag][key]
    with pytest.raises(MetastabilityError, match=f"^{where(edges[0])}the {tag} line printed no {key}$"):
        read(lines, edges[0], OFFSET, header)


@pytest.mark.parametrize("tag", ("tail_last", "tail_upper", "tail_lower", "tail_pair_last"))
def test_read_fails_on_a_crossing_without_its_time(header, edges, tag):
    lines = captured_lines(header.nom_voltage, **{tag: {"when_ps": REFERENCE}})
    with pytest.raises(MetastabilityError, match=f"^{where(edges[0])}the {tag} line printed no at_ps$"):
        read(lines, edges[0], OFFSET, header)


@pytest.mark.parametrize("tag, volts", (("tail_last", "0.6"), ("tail_upper", "0.96"), ("tail_lower", "0.24")))
def test_read_fails_where_q_crossing_and_range_disagree(header, edges, tag, volts):
    vdd = header.nom_voltage
    missing = captured_lines(vdd, **{tag: None})
    with pytest.raises(MetastabilityError, match=f"^{where(edges[0])}the {tag} crossing of {volts} V and the range "
                                                 "0 to 1.2 V disagree$"):
        read(missing, edges[0], OFFSET, header)
    extra = captured_lines(vdd, **(flat(vdd) | {tag: {"at_ps": REFERENCE + 640.0}}))
    with pytest.raises(MetastabilityError, match=f"^{where(edges[0])}the {tag} crossing of {volts} V and the range "
                                                 "1.2 to 1.2 V disagree$"):
        read(extra, edges[0], OFFSET, header)


# Q that reaches the output threshold and turns there did not cross it
@pytest.mark.parametrize("high, crossed", ((lambda vdd: vdd / 2, False),
                                           (lambda vdd: math.nextafter(vdd / 2, math.inf), True)))
def test_q_range_must_pass_the_threshold_to_cross(header, edges, high, crossed):
    vdd = header.nom_voltage
    lines = captured_lines(vdd, tail={"end": 0.0, "high": high(vdd), "low": 0.0, "reference_ps": REFERENCE},
                           tail_last={"at_ps": REFERENCE + 640.0} if crossed else None,
                           tail_lower={"at_ps": REFERENCE + 650.0}, tail_upper=None)
    found = read(lines, edges[0], OFFSET, header)
    assert found.delay == (pytest.approx(640 * PS, rel=1e-9, abs=0) if crossed else None)
    assert found.settled == pytest.approx(650 * PS, rel=1e-9, abs=0)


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
    lines = captured_lines(header.nom_voltage, **flat(0.0), tail_pair=pair,
                           tail_pair_last={"at_ps": REFERENCE + 600.0} if printed else None)
    with pytest.raises(MetastabilityError, match=f"^{where(edges[0])}{re.escape(message)}$"):
        read(lines, edges[0], OFFSET, header)


# Q ends high past 0.96 V or low below 0.24 V and settles at its last
# crossing there, and anywhere between never settles.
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
def test_read_gives_the_settling_of_q(header, edges, end, settled_ps):
    vdd = header.nom_voltage
    lines = captured_lines(vdd, tail={"end": end, "high": vdd, "low": 0.0, "reference_ps": REFERENCE})
    found = read(lines, edges[0], OFFSET, header)
    assert found.end == end
    assert found.settled == (settled_ps if math.isinf(settled_ps) else pytest.approx(settled_ps * PS, rel=1e-9,
                                                                                       abs=0))


@pytest.mark.parametrize("volts", (0.0, 1.2))
def test_q_that_never_left_its_rail_settled_throughout(header, edges, volts):
    found = read(captured_lines(header.nom_voltage, **flat(volts)), edges[0], OFFSET, header)
    assert found.settled == -math.inf and found.delay is None


# Of the made-up 1.5 V, Q crosses 0.9 V after a rising D and 1.05 V after a
# falling one, so a Q between 0 and 1 V crossed only after the rise.
@pytest.mark.parametrize("number, crossed, volts", ((0, True, "0.9"), (1, False, "1.05")))
def test_read_takes_the_output_threshold_of_the_edge(made_up_header, edges, number, crossed, volts):
    edge = edges[number]
    lines = captured_lines(1.5, tail={"end": 1.0, "high": 1.0, "low": 0.0, "reference_ps": REFERENCE},
                           tail_upper=None, tail_pair={"end": 1.5, "high": 1.5, "low": -1.5})
    without = {tag: values for tag, values in lines.items() if tag != "tail_last"}
    readable, garbled = (lines, without) if crossed else (without, lines)
    found = read(readable, edge, OFFSET, made_up_header)
    assert found.delay == (pytest.approx(640 * PS, rel=1e-9, abs=0) if crossed else None)
    with pytest.raises(MetastabilityError, match=f"the tail_last crossing of {volts} V and the range 0 to 1 V "):
        read(garbled, edge, OFFSET, made_up_header)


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
    fields[report.SUMMARY_COLUMNS.index(column)] = ""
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


def test_rows_give_the_lags_and_the_edge_t0(frame, results):
    flop = frame[frame["cell"] == FLOP]
    assert list(flop["lag_side"]) == ["new", "old", "new", "new"]
    assert list(flop["lag_ps"]) == pytest.approx([40.0, 25.0, 15.0, 15.0], rel=1e-6, abs=0)
    for edge in data_edges(results[FLOP].cell):
        rows_of_edge = flop[flop["data_edge"] == ("rise" if edge.rising else "fall")]
        assert (rows_of_edge["edge_t0_s"] == results[FLOP].edge_t0(edge)).all()

    # The noisy rising D of the second cell leaves it without a T0 of either edge
    assert frame[frame["cell"] == SECOND]["edge_t0_s"].isna().all()


def test_render_marks_a_borrowed_lag(frame):
    lines = report.render(frame)
    borrowed = [line for line in lines if line.split()[:3] == [FLOP, "fall", "old"]]
    assert len(borrowed) == 1 and " 15.00* " in borrowed[0]
    assert "* the side takes the lag of the new side, since Q did not cross on it" in lines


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
    assert list(found["lag_ps"]) == pytest.approx([40.0, 25.0, 15.0, 15.0], rel=1e-5, abs=0)


def test_summary_leaves_out_a_cell_whose_growth_missed(frame):
    text, left_out, blank = report.summary(frame, PROVENANCE, [missed("growth"), missed("window")])
    assert left_out == [FLOP, SECOND] and blank == []
    assert FLOP not in text


def test_read_summary_reads_the_written_text(written, results):
    found = report.read_summary(written)
    assert list(found.columns) == list(report.SUMMARY_COLUMNS)
    fits = {("rise" if fit.edge.rising else "fall", fit.side): fit for fit in results[FLOP].fitted}
    for _, row in found.iterrows():
        fit = fits[(row["data_edge"], row["side"])]
        assert row["tau_ps"] * PS == pytest.approx(fit.tau, rel=1e-5, abs=0)
        assert row["lag_ps"] * PS == pytest.approx(fit.lag, rel=1e-5, abs=0)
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
    fields = lines[-1].split(",")
    fields[report.SUMMARY_COLUMNS.index("t0_s")] = value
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


@pytest.mark.parametrize("column", report.SUMMARY_COLUMNS)
def test_read_summary_fails_on_a_missing_column(written, column):
    frame = report.read_summary(written)
    frame.drop(columns=[column]).to_csv(written, index=False)
    with pytest.raises(MetastabilityError, match=f"no column {column}"):
        report.read_summary(written)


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
    path = report.plot_mtbf(results[FLOP], SCENARIO, tmp_path / "figures" / "mtbf.png", PROVENANCE[0])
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
