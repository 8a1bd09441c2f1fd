# ----------------------------------------------------------------------------
# test_metastability.py  Balance point, tau fit, T0 and MTBF
# ----------------------------------------------------------------------------

import dataclasses
import math
import re
from pathlib import Path

import pandas as pd
import pytest

from conftest import FLOP, LATCH
from taucompare.characterize import metastability
from taucompare.characterize.bisection import SearchError
from taucompare.characterize.metastability import (Balance, Check, Fit, MetastabilityError, Result, Tail, check,
                                                   data_edges, failure_window, fit_line, growth_tau, judged, line,
                                                   mtbf, read, settling_inside, t0)
from taucompare.config import Mtbf
from taucompare.measure import Thresholds
from taucompare.report import metastability as report
from taucompare.spice.deck import Deck
from taucompare.spice.runner import SimulationError, parse

PS        = 1e-12
SECOND    = "sg13g2_dfrbpq_2"
REFERENCE = 4321.0    # ps, the reference crossing of every fake point
SCENARIO  = Mtbf(clock_hz=2e8, data_hz=2e7, resolution_ns=2.0)


# ---- Made-up cells ---------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Behaviour:
    """One data edge of a made-up cell: its balance point and the line of its tail."""

    balance:  float           # seconds
    tau:      float
    a:        float
    old_tail: bool  = True    # Q crosses and comes back on the keeping side
    noise:    float = 0.0     # added to the last crossing near 1e-16 s

    def delay(self, distance):
        return self.a - self.tau * math.log(distance)


BEHAVIOUR = {
    f"{FLOP} D rise":   Behaviour(37.3 * PS, 60 * PS, -1300 * PS),
    f"{FLOP} D fall":   Behaviour(-21.7 * PS, 50 * PS, -1000 * PS, old_tail=False),
    f"{SECOND} D rise": Behaviour(12.9 * PS, 70 * PS, -1500 * PS, noise=10 * PS),
    f"{SECOND} D fall": Behaviour(5.1 * PS, 55 * PS, -1100 * PS),
}


class Fake:
    """A simulator of the made-up cells. Q takes the new value where the data
    edge comes before its balance point, and its last crossing follows the line."""

    def __init__(self, vdd, always_new=False, never_new=False, raise_in_call=None):
        self.vdd, self.always_new, self.never_new, self.raise_in_call = vdd, always_new, never_new, raise_in_call
        self.calls = 0
        self.rounds = []    # the points of each call

    def batch(self, jobs):
        self.calls += 1
        self.rounds.append([point for _, _, points, _ in jobs for point in points])
        if self.calls == self.raise_in_call:
            raise OSError("ngspice stopped")
        return [{point.index: {"tail": self.tail(point.values["edge"], point.values["offset"])} for point in points}
                for _, _, points, _ in jobs]

    def tail(self, name, offset):
        made_up = BEHAVIOUR[name]
        new = not self.never_new and (self.always_new or offset > made_up.balance)
        rising = name.endswith("rise")
        end = self.vdd if rising == new else 0.0
        values = {"end": end, "reference_ps": REFERENCE}
        if not (new or made_up.old_tail):
            return values | {"high": end, "low": end}
        distance = max(abs(offset - made_up.balance), 1e-30)
        delay = made_up.delay(distance) + (made_up.noise if 5e-17 < distance < 2e-16 else 0.0)
        return values | {"high": self.vdd, "low": 0.0, "last_ps": REFERENCE + delay / PS}


@pytest.fixture(scope="module")
def results(study, header, cells):
    return metastability.characterize_cells([cells[FLOP], cells[SECOND]], study, header, Fake(header.nom_voltage))


@pytest.fixture(scope="module")
def edges(cells):
    return tuple(data_edges(cells[FLOP]))


# ---- Line and fit ----------------------------------------------------------

TAU = 60 * PS
A   = -1300 * PS


def tail_of(edge, side, study, tau=TAU, a=A, shift=None, missing=()):
    """A Tail on the line a - tau ln d at every fit and check offset, some points moved or missing."""
    settings = study.metastability
    distances = tuple(sorted(settings.fit_offsets + settings.check_offsets))
    delays = [None if d in missing else a - tau * math.log(d) + (shift or {}).get(d, 0.0) for d in distances]
    return Tail(edge, side, distances, tuple(delays))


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


def test_fit_is_none_where_q_never_crossed(study, edges):
    assert fit_line(tail_of(edges[0], "old", study, missing=study.metastability.fit_offsets), study) is None


@pytest.mark.parametrize("number", (0, 1))
@pytest.mark.parametrize("side", ("new", "old"))
def test_too_few_crossings_fail_by_name(study, edges, number, side):
    edge = edges[number]
    found = tail_of(edge, side, study, missing=(1e-15,))
    with pytest.raises(MetastabilityError, match=f"^{edge.name} {side} side: Q crossed .* only 2 fit offsets"):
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
    with pytest.raises(MetastabilityError, match=f"^{edge.name} {side} side: the last crossing does not grow"):
        fit_line(found, study)


# Delays at the fit offsets 1e-17 to 1e-14 s, two of them equal or a hair apart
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
    found = Tail(edges[0], "new", distances, tuple(t * PS for t in delays_ps))
    if grows:
        assert fit_line(found, study).delays == tuple(t * PS for t in delays_ps)
    else:
        with pytest.raises(MetastabilityError, match=f"^{edges[0].name} new side: the last crossing does not grow"):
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


def test_check_offset_without_crossing_does_not_pass(study, edges):
    found = fit_line(tail_of(edges[0], "new", study), study)
    result = check(found, tail_of(edges[0], "new", study, missing=(study.metastability.check_offsets[1],)), study)
    assert result.reason.startswith("Q did not cross after the reference at a check offset")
    assert len(result.distances) == 2
    assert not result.passed


# ---- Failure window, T0 and MTBF -------------------------------------------

# Rise with tau 60 ps and a -1300 ps, fall with tau 50 ps and a -1000 ps.
# W(2 ns) = exp(-3300 / 60) + exp(-3000 / 50) = exp(-55) + exp(-60)
#         = 1.29958e-24 + 8.75651e-27 = 1.30834e-24 s
# T0      = exp(-1300 / 60) + exp(-1000 / 50) = 3.89302e-10 + 2.06115e-9 = 2.45046e-9 s
# MTBF    = 1 / (2e8 Hz x 2e7 Hz x 1.30834e-24 s) = 1.91082e8 s
# Swapping the two taus gives exp(-66) + exp(-50) = 1.92875e-22 s instead.
def hand_fits(edges):
    return [fit_of(edges[0], "new", 60 * PS, -1300 * PS), fit_of(edges[1], "new", 50 * PS, -1000 * PS)]


def test_failure_window_t0_and_mtbf_by_hand(edges):
    fits = hand_fits(edges)
    assert failure_window(fits, 2e-9) == pytest.approx(1.30834e-24, rel=1e-5, abs=0)
    assert t0(fits) == pytest.approx(2.45046e-9, rel=1e-5, abs=0)
    assert mtbf(fits, 2e-9, 2e8, 2e7) == pytest.approx(1.91082e8, rel=1e-5, abs=0)

    result = Result(edges[0].cell, {}, {}, {(fit.edge, fit.side): fit for fit in fits}, {}, {})
    assert result.tau == pytest.approx(60 * PS, rel=1e-6, abs=0)
    assert result.t0 == pytest.approx(2.45046e-9, rel=1e-5, abs=0)
    assert result.mtbf(SCENARIO) == pytest.approx(1.91082e8, rel=1e-5, abs=0)


@pytest.mark.parametrize("clock_hz, data_hz", [(0, 2e7), (2e8, -2e7), (math.nan, 2e7), (2e8, math.inf),
                                               ("2e8", 2e7)])
def test_mtbf_needs_positive_rates(edges, clock_hz, data_hz):
    with pytest.raises(MetastabilityError, match="rate .* is not a positive number"):
        mtbf(hand_fits(edges), 2e-9, clock_hz, data_hz)


@pytest.mark.parametrize("figure", (lambda: failure_window([], 2e-9), lambda: t0([]),
                                    lambda: mtbf([], 2e-9, 2e8, 2e7)))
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

@pytest.mark.parametrize("first, second, expected", [
    ((1000, 600), (1100, 700), 850.0),
    ((600, 1100), (700, 1000), 850.0),
    ((700, 600), (900, 800), None),
    ((800, 600), (900, 800), None),
])
def test_settling_inside_common_span(edges, first, second, expected):
    fits = [fit_of(edges[0], "new", TAU, A, delays=tuple(t * PS for t in first)),
            fit_of(edges[1], "old", TAU, A, delays=tuple(t * PS for t in second))]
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
        if side == "old" and not made_up.old_tail:
            assert fit is None and (edge, side) not in found.checks
            continue
        assert fit.tau == pytest.approx(made_up.tau, rel=0.002, abs=0)
        assert fit.a == pytest.approx(made_up.a, abs=2 * PS)
        assert fit.distances == study.metastability.fit_offsets
        assert found.checks[(edge, side)].passed
    assert found.tau == pytest.approx(60 * PS, rel=0.002, abs=0)


def test_noisy_tail_gives_no_figures(results):
    found = results[SECOND]
    rise = data_edges(found.cell)[0]
    assert set(found.errors) == {(rise, "new"), (rise, "old")}
    assert "past the bound of 2 ps" in found.errors[(rise, "new")]
    with pytest.raises(MetastabilityError, match=f"{SECOND} D rise new side: the fit misses"):
        found.t0


# Each widening moves the keeping end twice the bracket further, so the
# configured count takes the data edge past the window end of window_ns.
@pytest.mark.parametrize("widenings", (1, None))
def test_q_always_new_gives_search_error_by_edge(study, header, edges, widenings):
    settings = dataclasses.replace(study.metastability, widenings=widenings or study.metastability.widenings)
    local = dataclasses.replace(study, metastability=settings)
    with pytest.raises(SearchError) as error:
        metastability.balance(list(edges), local, header, Fake(header.nom_voltage, always_new=True))
    assert set(error.value.failures) == {edge.name for edge in edges}
    for edge in edges:
        assert f"{edge.name}: no bracket after {settings.widenings} widenings" in str(error.value)


# One widening moves the bracket of -300 to 300 ps by twice its width, to
# -300 and -1500 ps where Q always captures, or 1500 and 300 ps where it never does.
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


@pytest.mark.parametrize("shift, side", ((-5e-17, "new"), (5e-17, "old")))
def test_tail_point_on_the_wrong_side_fails(study, header, edges, shift, side):
    edge = edges[0]
    made_up = BEHAVIOUR[edge.name].balance + shift
    balances = {edge: Balance(edge, made_up + 0.5e-19, made_up - 0.5e-19)}
    with pytest.raises(MetastabilityError, match=f"^{edge.name} {side} side: the point 1e-17 s"):
        metastability.tails(balances, study.metastability.fit_offsets, study, header, Fake(header.nom_voltage))


# ---- Direct failure window -------------------------------------------------

# At a settling time of 800 ps the last crossing of the rising D, tau 60 ps
# and a -1300 ps, meets it at exp(-2100 / 60) = exp(-35) = 6.30512e-16 s on
# either side, and that of the falling D, tau 50 ps and a -1000 ps, at
# exp(-1800 / 50) = exp(-36) = 2.31952e-16 s on its new side.
# W = 2 x 6.30512e-16 + 2.31952e-16 = 1.49298e-15 s.
SETTLING = 800 * PS
DIRECT   = {(True, "new"): 6.30512e-16, (True, "old"): 6.30512e-16, (False, "new"): 2.31952e-16}


def made_up_balance(edge):
    """The last bracket of a search round the made-up balance point of an edge."""
    made_up = BEHAVIOUR[edge.name].balance
    return Balance(edge, made_up + 0.5e-19, made_up - 0.5e-19)


def fake_result(cell, study):
    """A Result on the lines of BEHAVIOUR, one side's fit points in falling order."""
    balances, fits = {}, {}
    for edge in data_edges(cell):
        made_up = BEHAVIOUR[edge.name]
        balances[edge] = made_up_balance(edge)
        for side in metastability.SIDES:
            distances = study.metastability.fit_offsets
            if side == "old":
                if not made_up.old_tail:
                    fits[(edge, side)] = None
                    continue
                distances = distances[::-1]
            fits[(edge, side)] = Fit(edge, side, made_up.tau, made_up.a, 0.0, distances,
                                     tuple(made_up.delay(d) for d in distances))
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
    assert {(edge.rising, side) for edge, side in window} == set(DIRECT)
    assert sum(window.values()) == pytest.approx(1.49298e-15, rel=0.005, abs=0)

    for (edge, side), distance in window.items():
        assert distance == pytest.approx(DIRECT[(edge.rising, side)], rel=0.005, abs=0)

        # The first round asks the ends of the fitted range, in either order of the fit
        rounds = asked(fake, edge, side)
        assert sorted(rounds[0]) == pytest.approx([1e-17, 1e-14], rel=1e-6, abs=0)

        # The window is the geometric middle of the last bracket round its true value
        made_up = BEHAVIOUR[edge.name]
        seen = [d for points in rounds for d in points]
        settled = min(d for d in seen if made_up.delay(d) <= SETTLING)
        unsettled = max(d for d in seen if made_up.delay(d) > SETTLING)
        assert unsettled < DIRECT[(edge.rising, side)] < settled
        assert math.log(settled / unsettled) <= metastability.WINDOW_RESOLUTION
        assert distance == pytest.approx(math.sqrt(settled * unsettled), rel=1e-6, abs=0)


@pytest.mark.parametrize("settling_ps", (500.0, 1100.0))
def test_direct_window_outside_the_fitted_range_fails(study, header, cells, settling_ps):
    found = fake_result(cells[FLOP], study)
    with pytest.raises(SearchError) as error:
        metastability.direct_window(found, settling_ps * PS, study, header, Fake(header.nom_voltage))
    assert set(error.value.failures) == {fit.name for fit in found.fitted}


# ---- Stimulus and measures -------------------------------------------------

def made_up_study(study):
    """The study with its metastability slews and load in the made-up header's ps and fF."""
    return dataclasses.replace(study, metastability=dataclasses.replace(
        study.metastability, data_slew=80.0, clock_slew=70.0, load=10.0))


class Recorder:
    """A simulator that keeps its points and prints a flat Q for each."""

    def __init__(self):
        self.points = []

    def batch(self, jobs):
        self.points += [point for _, _, points, _ in jobs for point in points]
        return [{point.index: {"tail": {"end": 0.0, "high": 0.0, "low": 0.0, "reference_ps": 0.0}}
                 for point in points} for _, _, points, _ in jobs]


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
    local = made_up_study(study)
    recorder = Recorder()
    metastability.simulate([(edge, "new", 30 * PS)], local, made_up_header, recorder)
    point, = recorder.points
    _, reference_at = metastability.stimulus(edge, 30 * PS, local, made_up_header)
    text = point.measures

    reference = re.search(r"^meas tran tail_reference when v\((\S+)\)=(\S+) (\w+)=1 td=(\S+)$", text, re.M)
    assert reference and reference[1] == pin and reference[3] == direction
    assert float(reference[2]) == pytest.approx(input_volts, rel=1e-9, abs=0)
    assert float(reference[4]) == pytest.approx(reference_at - 10 * PS, abs=1e-21)

    last = re.search(r"^\s*meas tran tail_last when v\(q\)=(\S+) cross=LAST td=(\S+)$", text, re.M)
    assert last and float(last[1]) == pytest.approx(output_volts, rel=1e-9, abs=0)
    assert float(last[2]) == pytest.approx(reference_at, abs=1e-21)
    assert re.search(rf"^if tail_high > {last[1]}$", text, re.M) and re.search(rf"^  if tail_low < {last[1]}$",
                                                                             text, re.M)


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
                values = " ".join(f"{key}={value!r}" for key, value in results[point.index]["tail"].items())
                lines += [f"tc {point.index} tail {values}", f"tc {point.index} done"]
            lines = [line for line in lines if tuple(line.split()[1:3]) != self.left_out]
            printed.append(parse(lines, Deck(kind, cell.name, "", Path(f"{cell.name}.sp"), tuple(points))))
        return printed


# Tails at the four fit offsets on each side run the new side as points 0 to 3
# and the old side as points 4 to 7, so points 1 and 5 lie 1e-16 s out.
@pytest.mark.parametrize("index, side", ((1, "new"), (5, "old")))
@pytest.mark.parametrize("tag, message", (("done", "printed no result line"), ("tail", "printed no tail line")))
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
    """A simulator that gives back no result for one point."""

    def __init__(self, vdd, index, tag):
        super().__init__(vdd)
        self.index, self.tag = index, tag

    def batch(self, jobs):
        found = super().batch(jobs)
        if self.tag is None:
            del found[0][self.index]
        else:
            found[0][self.index] = {"other": found[0][self.index]["tail"]}
        return found


@pytest.mark.parametrize("tag", (None, "other"))
def test_result_missing_from_the_simulator_names_the_point(study, header, edges, tag):
    edge = edges[1]
    balances = {edge: made_up_balance(edge)}
    offset = balances[edge].at("old", 1e-17)
    expected = f"{edge.name} old side at offset {offset!r} s: the simulator gave no tail result for point 4"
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

def test_read_gives_level_and_delay(header, edges):
    vdd = header.nom_voltage
    found = read({"end": 0.0, "high": vdd, "low": 0.0, "reference_ps": 100.0, "last_ps": 350.0}, edges[1], 0.0, vdd)
    assert found.new and found.delay == pytest.approx(250 * PS, rel=1e-6, abs=0)
    found = read({"end": 0.0, "high": 0.0, "low": 0.0, "reference_ps": 100.0}, edges[0], 0.0, vdd)
    assert not found.new and found.delay is None


@pytest.mark.parametrize("key", ("end", "high", "low", "reference_ps"))
def test_read_fails_on_a_missing_key(header, edges, key):
    values = {"end": 1.2, "high": 1.2, "low": 0.0, "reference_ps": 100.0, "last_ps": 350.0}
    del values[key]
    with pytest.raises(MetastabilityError, match=f"^{edges[0].name} at offset .* printed no {key}"):
        read(values, edges[0], 1e-15, header.nom_voltage)


@pytest.mark.parametrize("high, low, last", ((1.2, 0.0, None), (0.0, 0.0, 350.0), (1.2, 0.7, 350.0)))
def test_read_fails_when_crossing_and_range_disagree(header, edges, high, low, last):
    values = {"end": high, "high": high, "low": low, "reference_ps": 100.0}
    if last is not None:
        values["last_ps"] = last
    with pytest.raises(MetastabilityError, match="the crossing and the output's range .* disagree"):
        read(values, edges[0], 1e-15, header.nom_voltage)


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


def test_rows_keep_figures_only_of_a_complete_cell(frame, results):
    flop, second = frame[frame["cell"] == FLOP], frame[frame["cell"] == SECOND]
    assert len(flop) == len(second) == 4
    assert (flop["t0_s"] == results[FLOP].t0).all() and (flop["error"] == "").all()
    assert list(flop["gate"]) == ["pass", "pass", "pass", ""]
    assert second["t0_s"].isna().all() and second["mtbf_s"].isna().all()
    assert second[second["data_edge"] == "rise"]["error"].str.contains("past the bound").all()


def test_summary_leaves_out_a_cell_with_an_error(frame, results):
    text, left_out = report.summary(frame, PROVENANCE)
    assert left_out == [SECOND]
    assert text.startswith(f"# {PROVENANCE[0]}\n")
    assert SECOND not in text and text.count(FLOP) == 3


def test_read_summary_reads_the_written_text(written, results):
    found = report.read_summary(written)
    assert list(found.columns) == list(report.SUMMARY_COLUMNS)
    fits = {("rise" if fit.edge.rising else "fall", fit.side): fit for fit in results[FLOP].fitted}
    for _, row in found.iterrows():
        assert row["tau_ps"] * PS == pytest.approx(fits[(row["data_edge"], row["side"])].tau, rel=1e-5, abs=0)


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
    moved = committed[rise_old].assign(side="old", data_edge="fall")
    committed = pd.concat([committed[~rise_old], moved], ignore_index=True)

    found = {name: move for name, _, _, move in report.moves(committed, results[FLOP])}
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
