# ----------------------------------------------------------------------------
# test_metastability_report.py  Tau report and second sources on made-up results
# ----------------------------------------------------------------------------

import math
import re
from typing import NamedTuple

import pytest

from conftest import FLOP, LATCH
from taucompare.characterize import metastability
from taucompare.characterize.metastability import (SIDES, Balance, Check, Fit, MetastabilityError, Result,
                                                   data_edges, edge_window)
from taucompare.measure import Thresholds
from taucompare.report import metastability as report
from taucompare.spice.deck import INSTANCE, node

PS         = 1e-12
REFERENCE  = 4321.0      # ps, the reference crossing of every fake point
SETTLE     = 6 * PS      # from Q's output crossing to its far slew threshold
EXCURSION  = 0.7         # share of the supply that Q swings toward the other rail on a keeping side
PROVENANCE = ("config/sg13g2_tt.toml with made-up results",)


# ---- Made-up results -------------------------------------------------------

class Made(NamedTuple):
    """The line t_r = a - tau ln d of one side and the lag from the loop's crossing to Q's."""

    tau: float
    a:   float
    lag: float

    def resolution(self, distance):
        return self.a - self.tau * math.log(distance)


# Clock-to-Q of every side spans at least 230 to 575 ps over the fit offsets.
# The new sides of the two edges differ in lag by 80 ps, a fifth of their
# clock-to-Q of about 400 ps at the lag check's offset.
TRUE = {(True,  "new"): Made(60 * PS, -1784 * PS,  60 * PS),
        (True,  "old"): Made(58 * PS, -1710 * PS,  70 * PS),
        (False, "new"): Made(50 * PS, -1522 * PS, 140 * PS),
        (False, "old"): Made(52 * PS, -1576 * PS, 120 * PS)}


def line_fit(edge, side, made, study, lag_side=None):
    """A Fit on a made-up line at the fit offsets, with its lag, the same at every offset."""
    distances = study.metastability.fit_offsets
    return Fit(edge, side, made.tau, made.a, 0.0, distances, tuple(made.resolution(d) for d in distances),
               made.lag, lag_side or side, made.lag)


def gate(found, study, passes=True):
    """A Check of a fit on its own line, or one whose check tau lies 20% off the fit's."""
    distances = tuple(d for d in study.metastability.check_offsets if min(found.distances) < d < max(found.distances))
    delays = tuple(found.delay(d) for d in distances)
    return Check(found, distances, delays, delays, found.tau * (1.0 if passes else 1.2), "")


def balances(cell):
    """Balance points of the two data edges, the fall edge capturing at the lower offset."""
    rise, fall = data_edges(cell)
    return {rise: Balance(rise, 37.3 * PS + 0.5e-19, 37.3 * PS - 0.5e-19),
            fall: Balance(fall, -21.7 * PS - 0.5e-19, -21.7 * PS + 0.5e-19)}


def made_result(cell, study, lines, gates=None, errors=None, borrowed=()):
    """A Result of one cell with a fit on each of `lines` ({(rising, side): Made}).

    Each fit has a check that passes unless `gates` ({(rising, side): passes
    or None for no check}) says otherwise. A side in `borrowed` takes the lag
    of its edge's new side, as where Q did not cross on it.
    """
    edges = {edge.rising: edge for edge in data_edges(cell)}
    fits, checks = {}, {}
    for edge in edges.values():
        for side in SIDES:
            fits[(edge, side)] = None
    for (rising, side), made in lines.items():
        key = (edges[rising], side)
        if (rising, side) in borrowed:
            fits[key] = line_fit(edges[rising], side, made._replace(lag=lines[(rising, "new")].lag), study, "new")
        else:
            fits[key] = line_fit(edges[rising], side, made, study)
        passes = (gates or {}).get((rising, side), True)
        if passes is not None:
            checks[key] = gate(fits[key], study, passes)
    return Result(cell, balances(cell), {}, fits, checks, errors or {})


# ---- Cell line of the table ------------------------------------------------

# The rise new side comes first in the table, so one order gives the cell's
# tau and the other gives the first side's.
@pytest.mark.parametrize("rise_tau, fall_tau", [(50, 60), (60, 50)])
def test_render_gives_the_cell_tau(study, cells, rise_tau, fall_tau):
    result = made_result(cells[FLOP], study, {(True, "new"): Made(rise_tau * PS, -1000 * PS, 100 * PS),
                                              (False, "new"): Made(fall_tau * PS, -1000 * PS, 100 * PS)})
    lines = report.render(report.rows({FLOP: result}, study))
    cell_line, = [line for line in lines if line.startswith(f"{FLOP}:")]
    assert cell_line.startswith(f"{FLOP}: tau 60.00 ps, T0 {result.t0(study.mtbf):.4g} s, "
                                f"MTBF {result.mtbf(study.mtbf):.4g} s")


def test_render_gives_the_reason_of_a_cell_without_tail(study, cells):
    rise = data_edges(cells[FLOP])[0]
    reason = (f"{rise.name} new side: Q never crossed the output threshold after the reference at a fit offset, "
              "so the output lag cannot be measured")
    result = made_result(cells[FLOP], study, {}, errors={(rise, None): reason})
    lines = report.render(report.rows({FLOP: result}, study))
    assert lines[-1] == f"{FLOP}: no tau, T0 or MTBF. {reason}"


# ---- Committed summary -----------------------------------------------------

@pytest.mark.parametrize("rise_gate, fall_gate, kept", [
    (True, True, True),
    (True, False, False),
    (False, True, False),
    (True, None, False),
    (None, True, False),
])
def test_summary_keeps_a_cell_only_when_every_tail_passed_its_gate(study, cells, rise_gate, fall_gate, kept):
    result = made_result(cells[FLOP], study, TRUE, {(True, "new"): rise_gate, (False, "new"): fall_gate})
    text, left_out, blank = report.summary(report.rows({FLOP: result}, study), PROVENANCE)
    assert left_out == ([] if kept else [FLOP])
    assert blank == []
    assert text.count(f"\n{FLOP},") == (4 if kept else 0)


@pytest.fixture
def written(study, cells, tmp_path):
    """A summary of the flip-flop written from made-up results."""
    result = made_result(cells[FLOP], study, TRUE)
    path = tmp_path / "metastability.csv"
    path.write_text(report.summary(report.rows({FLOP: result}, study), PROVENANCE)[0])
    return path


def garbled(path, column, value, rows=(1,)):
    """Puts `value` into one field of some data rows of a written summary."""
    lines = path.read_text().splitlines()
    head = next(number for number, line in enumerate(lines) if not line.startswith("#"))
    for row in rows:
        fields = lines[head + row].split(",")
        fields[lines[head].split(",").index(column)] = value
        lines[head + row] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")


def test_written_summary_reads_back(written):
    frame = report.read_summary(written)
    assert list(frame["tau_ps"]) == pytest.approx([60.0, 58.0, 50.0, 52.0])
    assert list(frame["lag_ps"]) == pytest.approx([60.0, 70.0, 140.0, 120.0])


@pytest.mark.parametrize("value", ["nan", "inf", "fast"])
@pytest.mark.parametrize("column", ["tau_ps", "a_ps", "lag_ps", "edge_t0_s", "t0_s", "mtbf_s"])
def test_read_summary_fails_on_a_figure_that_is_not_a_number(written, column, value):
    garbled(written, column, value)
    with pytest.raises(MetastabilityError, match="not a number"):
        report.read_summary(written)


@pytest.mark.parametrize("value", ["nan", "inf", "fast", ""])
@pytest.mark.parametrize("column", ["residual_ps", "cell_tau_ps"])
def test_read_summary_fails_on_a_figure_of_the_cell_that_is_not_a_number(written, column, value):
    garbled(written, column, value, rows=(2,))
    with pytest.raises(MetastabilityError, match="not a number"):
        report.read_summary(written)


# A T0 column left blank on some rows of a cell and given on others is a
# summary written by hand, or one cut short.
@pytest.mark.parametrize("column", report.T0_COLUMNS)
def test_read_summary_fails_on_a_cell_with_some_t0_figures_blank(written, column):
    garbled(written, column, "", rows=(2,))
    with pytest.raises(MetastabilityError, match="leaves others blank"):
        report.read_summary(written)


@pytest.mark.parametrize("column, value, passes", [
    ("tau_ps", "1e-6", True), ("tau_ps", "0", False), ("tau_ps", "-60", False),
    ("edge_t0_s", "1e-30", True), ("edge_t0_s", "0", False),
    ("t0_s", "1e-30", True), ("t0_s", "0", False),
    ("mtbf_s", "1e-30", True), ("mtbf_s", "0", False),
    ("residual_ps", "0", True), ("residual_ps", "-1e-6", False),
])
def test_read_summary_signs_of_the_figures(written, column, value, passes):
    garbled(written, column, value, rows=(2,))
    if passes:
        report.read_summary(written)
    else:
        with pytest.raises(MetastabilityError, match=f"{column}"):
            report.read_summary(written)


@pytest.mark.parametrize("column, value", [("data_edge", "up"), ("side", "middle"), ("data_edge", "rise")])
def test_read_summary_fails_on_a_strange_or_repeated_side(written, column, value):
    garbled(written, column, value, rows=(3,))
    with pytest.raises(MetastabilityError, match="data edge 'up'|side 'middle'|more than once"):
        report.read_summary(written)


# ---- Fake simulator of second sources --------------------------------------

GROWTH = {True: 64 * PS, False: 54 * PS}    # growth time constant of the loop pair after each data edge


class Fake:
    """A simulator of the metastability points and growth runs of made-up cells.

    The loop pair ends on the new value on the capturing side of the balance
    point and leaves half the supply at t_r on the true line of its side. Q
    follows D and crosses the output threshold the side's lag later, and its
    far slew threshold `settle` after that. On a keeping side Q swings toward
    the other rail and comes back, except on the keeping side of an edge in
    `keeping`, where it stays at its old rail throughout. The loop differential
    grows as a plain exponential and leaves small signal 1.2 ns after the
    reference, later for a smaller start.
    """

    def __init__(self, made_up, header, lines=TRUE, growth=GROWTH, start=1.0, keeping=(), settle=SETTLE):
        self.balances = {edge.name: found for cell in made_up for edge, found in balances(cell).items()}
        self.thresholds = Thresholds.from_header(header)
        self.lines, self.growth, self.start, self.keeping, self.settle = lines, growth, start, keeping, settle
        self.growth_points = {}

    def batch(self, jobs):
        found = []
        for kind, _, points, _ in jobs:
            if kind == "growth":
                found.append({point.index: self.grow(point) for point in points})
            else:
                found.append({point.index: self.tail(point.values["edge"], point.values["offset"])
                              for point in points})
        return found

    def tail(self, name, offset):
        found = self.balances[name]
        rising = name.endswith("rise")
        side = "new" if (offset - found.offset) * (found.capturing - found.keeping) > 0 else "old"
        made = self.lines[(rising, side)]
        resolution = made.resolution(abs(offset - found.offset))

        # The first net is high while the loop stores a 1
        vdd = self.thresholds.vdd
        old = -vdd if rising else vdd
        end = -old if side == "new" else old
        printed = {"tail_pair": {"end": end, "high": max(old, end, 0.0), "low": min(old, end, 0.0)},
                   "tail_pair_last": {"at_ps": REFERENCE + resolution / PS}}
        return printed | self.output(rising, side, resolution + made.lag)

    def output(self, rising, side, crossing):
        """Q's lines with its last crossing of the output threshold `crossing` after the reference."""
        t = self.thresholds
        old = 0.0 if rising else t.vdd
        if side == "old" and rising in self.keeping:
            return {"tail": {"end": old, "high": old, "low": old, "reference_ps": REFERENCE}}
        end = t.vdd - old if side == "new" else old
        reach = end if side == "new" else old + EXCURSION * (t.vdd - 2 * old)
        low, high = min(old, reach), max(old, reach)
        towards = self.settle if end > t.vdd / 2 else -self.settle
        printed = {"tail": {"end": end, "high": high, "low": low, "reference_ps": REFERENCE}}
        for tag, volts, at in (("tail_last",  (t.output_rise if rising else t.output_fall) * t.vdd, crossing),
                               ("tail_upper", t.upper_rise * t.vdd, crossing + towards),
                               ("tail_lower", t.lower_fall * t.vdd, crossing - towards)):
            if low < volts < high:
                printed[tag] = {"at_ps": REFERENCE + at / PS}
        return printed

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


def common_settling(study, lines):
    """The middle of the span of clock-to-Q shared by every side, worked out apart."""
    near, far = min(study.metastability.fit_offsets), max(study.metastability.fit_offsets)
    low = max(made.resolution(far) + made.lag for made in lines.values())
    high = min(made.resolution(near) + made.lag for made in lines.values())
    return (low + high) / 2


def by_hand(made, settling, settle=0.0):
    """The window of one side, exp((a + lag + settle - t) / tau)."""
    return math.exp((made.a + made.lag + settle - settling) / made.tau)


def of_kind(checks, kind):
    return [check for check in checks if check.kind == kind]


def sources(cell, study, header, fitted, **fake):
    """The second sources of one cell whose fits lie on `fitted`, against a fake on the true lines."""
    result = made_result(cell, study, fitted)
    return report.second_source_checks({cell.name: result}, study, header, Fake([cell], header, **fake))


# ---- Second sources of one cell --------------------------------------------

@pytest.fixture(scope="module")
def flop_sources(study, header, cells):
    cell = cells[FLOP]
    fake = Fake([cell], header)
    result = made_result(cell, study, TRUE)
    return result, fake, report.second_source_checks({FLOP: result}, study, header, fake)


def test_checks_of_one_cell_in_order(cells, flop_sources):
    _, _, found = flop_sources
    rise, fall = data_edges(cells[FLOP])
    assert [check.kind for check in found] == ["window", "window", "mtbf", "lag", "lag"] + 4 * ["growth"]
    assert [check.name for check in found][3:] == [
        f"{rise.name} new side Q crossing at 3.16e-16 s", f"{fall.name} new side Q crossing at 3.16e-16 s",
        f"{rise.name} new side", f"{rise.name} old side", f"{fall.name} new side", f"{fall.name} old side"]
    assert report.all_passed(found)


# Settling in the middle of 229.81 to 575.20 ps, the far end of the fall new
# side and its near end.
def test_settling_inside_every_side_with_its_lag(study, flop_sources):
    _, _, found = flop_sources
    settling = found[0].settling
    assert [check.settling for check in found[:3]] == [settling] * 3
    assert settling == pytest.approx(common_settling(study, TRUE), rel=1e-12, abs=0)
    assert settling == pytest.approx(402.50 * PS, rel=3e-5, abs=0)


def test_direct_window_of_each_edge_by_hand(study, cells, flop_sources):
    _, _, found = flop_sources
    for check, edge in zip(of_kind(found, "window"), data_edges(cells[FLOP])):
        assert check.name == f"{edge.name} failure window at {check.settling / PS:.2f} ps"
        assert [name for name, _, _, _ in check.sides] == [f"{edge.name} {side} side" for side in SIDES]

        # The bisection on ln d stops within half of its 0.01 step of each side
        for (_, _, direct, _), side in zip(check.sides, SIDES):
            expected = by_hand(TRUE[(edge.rising, side)], check.settling, SETTLE)
            assert abs(math.log(direct / expected)) <= metastability.WINDOW_RESOLUTION / 2
        assert check.measured == pytest.approx(sum(direct for _, _, direct, _ in check.sides), rel=1e-12, abs=0)


def test_fitted_window_of_each_edge_by_hand(study, cells, flop_sources):
    result, _, found = flop_sources
    for check, edge in zip(of_kind(found, "window"), data_edges(cells[FLOP])):
        fitted = [by_hand(TRUE[(edge.rising, side)], check.settling) for side in SIDES]
        assert [side_fitted for _, side_fitted, _, _ in check.sides] == pytest.approx(fitted, rel=1e-9, abs=0)
        assert check.fitted == pytest.approx(sum(fitted), rel=1e-9, abs=0)
        sides = [fit for fit in result.fitted if fit.edge == edge]
        assert check.fitted == pytest.approx(edge_window(sides, check.settling), rel=1e-12, abs=0)

        # Q settles 6 ps after its output crossing, so the fit's window is the smaller
        assert -report.WINDOW_SHARE < check.error < 0 and check.passed


def test_mtbf_by_hand_from_the_direct_windows(study, flop_sources):
    result, _, found = flop_sources
    windows = of_kind(found, "window")
    mtbf, = of_kind(found, "mtbf")
    rates = study.mtbf.clock_hz * study.mtbf.data_hz
    assert mtbf.name == f"{FLOP} MTBF at {windows[0].settling / PS:.2f} ps"
    assert mtbf.measured == pytest.approx(2 / (rates * sum(check.measured for check in windows)), rel=1e-12, abs=0)
    assert mtbf.fitted == pytest.approx(2 / (rates * sum(check.fitted for check in windows)), rel=1e-12, abs=0)
    assert mtbf.fitted == pytest.approx(result.mtbf(study.mtbf, windows[0].settling), rel=1e-12, abs=0)
    direct = sum(by_hand(made, windows[0].settling, SETTLE) for made in TRUE.values())
    assert mtbf.measured == pytest.approx(2 / (rates * direct), rel=6e-3, abs=0)
    assert mtbf.bound == report.MTBF_SHARE and mtbf.passed


def test_lag_check_by_hand(study, cells, flop_sources):
    _, _, found = flop_sources
    distance = 3.16e-16
    assert report.lag_offset(study) == distance
    for check, edge in zip(of_kind(found, "lag"), data_edges(cells[FLOP])):
        made = TRUE[(edge.rising, "new")]
        clock_to_q = made.a - made.tau * math.log(distance) + made.lag
        assert check.fitted == pytest.approx(clock_to_q, rel=1e-12, abs=0)
        assert check.measured == pytest.approx(clock_to_q, rel=1e-9, abs=0)
        assert check.band == pytest.approx((clock_to_q - 2 * PS, clock_to_q + 2 * PS), rel=1e-12, abs=0)
        assert check.bound == 2 * PS and check.passed
    assert [check.fitted / PS for check in of_kind(found, "lag")] == pytest.approx([417.45, 402.54], abs=0.01)


def test_growth_of_every_side_by_hand(study, header, cells, flop_sources):
    result, fake, found = flop_sources
    rise, fall = data_edges(cells[FLOP])
    grown = of_kind(found, "growth")
    assert [(check.name, check.fitted) for check in grown] == [
        (f"{rise.name} new side", 60 * PS), (f"{rise.name} old side", 58 * PS),
        (f"{fall.name} new side", 50 * PS), (f"{fall.name} old side", 52 * PS)]
    for check, expected in zip(grown, (64 * PS, 64 * PS, 54 * PS, 54 * PS)):
        assert check.measured == pytest.approx(expected, rel=1e-4, abs=0)
        assert check.error == pytest.approx(check.fitted / expected - 1, rel=1e-3, abs=0)
        assert check.bound == report.GROWTH_SHARE and check.passed

    # Each growth run lies on the new side at the fit offset nearest the balance point, across the loop pair
    near = min(study.metastability.fit_offsets)
    first, second = (f"v({INSTANCE}.{node(net)})" for net in cells[FLOP].loop)
    for edge in (rise, fall):
        expected, _ = metastability.stimulus(edge, result.balances[edge].at("new", near), study, header)
        point = fake.growth_points[edge.name]
        assert point.stimulus == expected
        assert point.values["distance"] == near
        assert f"let growth_volts = {first} - {second}" in point.measures


def test_render_of_the_checks_of_one_cell(cells, flop_sources):
    _, _, found = flop_sources
    rise, fall = data_edges(cells[FLOP])
    lines = report.render_checks(found)
    window, mtbf = found[0], found[2]
    assert lines[0] == (f"{window.name}: fitted {window.fitted:.4g} s, direct {window.measured:.4g} s, "
                        f"{100 * window.error:+.2f}%, bound 30%, pass")

    # Each side is printed under the judged sum with its own share
    for line, (name, fitted, direct, _) in zip(lines[1:3], window.sides):
        assert line == (f"    {name}: fitted {fitted:.4g} s, direct {direct:.4g} s, "
                        f"{100 * (fitted / direct - 1):+.2f}%, not judged alone")
    assert lines[6] == (f"{mtbf.name}: fitted {mtbf.fitted:.4g} s, by hand from the direct windows "
                        f"{mtbf.measured:.4g} s, {100 * mtbf.error:+.2f}%, bound 30%, pass")
    assert lines[7] == (f"{rise.name} new side Q crossing at 3.16e-16 s: t_r + L 417.45 ps, direct 417.45 ps, "
                        "+0.00%, band 415.45 to 419.45 ps, pass")
    assert lines[-1] == f"{fall.name} old side: tau 52.00 ps, loop growth 54.00 ps, -3.70%, bound 20%, pass"
    assert len(lines) == 9 + 4


# ---- Verdicts --------------------------------------------------------------

MEASURED = 50 * PS
BOUNDS   = [("window", report.WINDOW_SHARE), ("mtbf", report.MTBF_SHARE), ("growth", report.GROWTH_SHARE)]


@pytest.mark.parametrize("kind, bound", BOUNDS)
@pytest.mark.parametrize("past, sign", [(-1e-4, 1), (1e-4, 1), (-1e-4, -1), (1e-4, -1)])
def test_agreement_bound(kind, bound, past, sign):
    ratio = 1 + sign * (bound + past)
    passes = past < 0
    found = report.Agreement(FLOP, kind, "side", bound, ratio * MEASURED, MEASURED)
    assert found.error == pytest.approx(ratio - 1, rel=1e-9, abs=0)
    assert found.passed == passes
    assert found.verdict == ("pass" if passes else "miss")
    assert report.render_checks([found])[0].endswith(f"bound {100 * bound:g}%, {found.verdict}")


@pytest.mark.parametrize("fitted, measured", [
    (None, MEASURED), (MEASURED, None), (math.nan, MEASURED), (MEASURED, math.nan), (math.inf, MEASURED),
    (MEASURED, math.inf), (0.0, MEASURED), (MEASURED, 0.0), (-MEASURED, MEASURED), (MEASURED, -MEASURED),
    ("5e-11", MEASURED), (True, MEASURED),
])
@pytest.mark.parametrize("kind, bound", BOUNDS)
def test_agreement_without_a_usable_figure_fails(kind, bound, fitted, measured):
    found = report.Agreement(FLOP, kind, "window", bound, fitted, measured)
    assert not found.passed
    assert found.verdict.startswith("miss, no usable figure")
    assert "miss" in report.render_checks([found])[0]


# The band of a lag check runs from 400 to 460 ps, t_r plus the least and the largest lag
@pytest.mark.parametrize("measured_ps, passes", [(399.99, False), (400.0, True), (430.0, True), (460.0, True),
                                                 (460.01, False), (-430.0, False)])
def test_lag_band(measured_ps, passes):
    found = report.Agreement(FLOP, "lag", "side", 2 * PS, 460 * PS, measured_ps * PS, band=(400 * PS, 460 * PS))
    assert found.passed == passes
    verdict = "pass" if passes else "miss" if measured_ps > 0 else "miss, no usable figure"
    assert f"band 400.00 to 460.00 ps, {verdict}" in report.render_checks([found])[0]


@pytest.mark.parametrize("measured", [None, math.nan, math.inf, "430e-12", True])
def test_lag_band_without_a_usable_figure_fails(measured):
    found = report.Agreement(FLOP, "lag", "side", 2 * PS, 460 * PS, measured, band=(400 * PS, 460 * PS))
    assert not found.passed


def test_agreement_that_could_not_be_made_fails():
    found = report.Agreement(FLOP, "window", "window", report.WINDOW_SHARE, MEASURED, MEASURED, "no span")
    assert not found.passed and found.verdict == "miss, no span"
    assert report.render_checks([found]) == ["window: bound 30%, miss, no span"]


def test_all_passed_needs_every_check():
    high = report.Agreement(FLOP, "growth", "side", report.GROWTH_SHARE, 1.1 * MEASURED, MEASURED)
    low = report.Agreement(FLOP, "growth", "side", report.GROWTH_SHARE, MEASURED, 1.1 * MEASURED)
    bad = report.Agreement(FLOP, "growth", "side", report.GROWTH_SHARE, 1.3 * MEASURED, MEASURED)
    assert report.all_passed([high, low]) and report.all_passed([low, high])
    assert not report.all_passed([high, bad]) and not report.all_passed([bad, low])
    assert not report.all_passed([])


# ---- Checks of every cell --------------------------------------------------

# The latch has a loop pair of its own, so its growth run names other nets.
def test_checks_of_every_cell(study, header, cells, flop_sources):
    _, _, found = flop_sources
    results = {FLOP: made_result(cells[FLOP], study, TRUE), LATCH: made_result(cells[LATCH], study, TRUE)}
    fake = Fake([cells[FLOP], cells[LATCH]], header)
    checks = report.second_source_checks(results, study, header, fake)
    kinds = ["window", "window", "mtbf", "lag", "lag", "growth", "growth", "growth", "growth"]
    assert [(check.cell, check.kind) for check in checks] == [(FLOP, kind) for kind in kinds] + \
                                                             [(LATCH, kind) for kind in kinds]
    assert checks[:9] == found
    assert report.all_passed(checks)
    assert sorted(fake.growth_points) == sorted(edge.name for name in (FLOP, LATCH)
                                                for edge in data_edges(cells[name]))
    first, second = (f"v({INSTANCE}.{node(net)})" for net in cells[LATCH].loop)
    for edge in data_edges(cells[LATCH]):
        assert f"let growth_volts = {first} - {second}" in fake.growth_points[edge.name].measures
    lines = [line for line in report.render_checks(checks) if not line.startswith("    ")]
    assert len(lines) == 18 and all(line.endswith(", pass") for line in lines)


# ---- Faults the checks catch -----------------------------------------------

# A lag taken from the clock's crossing, and not the loop's, nearly doubles
# clock-to-Q. The settling time then lies past every side's true clock-to-Q,
# so Q settles in time even next to the balance point.
def test_lag_from_the_clock_fails_the_lag_and_window_checks(study, header, cells):
    near = min(study.metastability.fit_offsets)
    fitted = {key: made._replace(lag=made.resolution(near) + made.lag) for key, made in TRUE.items()}
    checks = sources(cells[FLOP], study, header, fitted)
    for check in of_kind(checks, "lag"):
        assert not check.passed and check.error > 0.5
    for check in of_kind(checks, "window"):
        assert not check.passed and "did not behave" in check.reason
        assert all(direct is None for _, _, direct, _ in check.sides)
    assert not report.all_passed(checks)


def test_lags_of_the_two_edges_swapped_fail_the_lag_checks(study, header, cells):
    fitted = {(rising, side): made._replace(lag=TRUE[(not rising, side)].lag) for (rising, side), made in TRUE.items()}
    checks = sources(cells[FLOP], study, header, fitted)
    distance = report.lag_offset(study)
    for check, rising in zip(of_kind(checks, "lag"), (True, False)):
        made, other = TRUE[(rising, "new")], TRUE[(not rising, "new")]
        measured = made.resolution(distance) + made.lag
        assert check.error == pytest.approx((other.lag - made.lag) / measured, rel=1e-6, abs=0)
        assert not check.band[0] <= check.measured <= check.band[1] and not check.passed


def test_fitted_window_of_one_edge_doubled_fails_its_window_check(study, header, cells):
    fitted = {(rising, side): made if rising else made._replace(a=made.a + made.tau * math.log(2))
              for (rising, side), made in TRUE.items()}
    checks = sources(cells[FLOP], study, header, fitted)
    rise, fall = of_kind(checks, "window")
    assert rise.passed and not fall.passed
    direct = sum(by_hand(TRUE[(False, side)], fall.settling, SETTLE) for side in SIDES)
    assert 1 + fall.error == pytest.approx(fall.fitted / direct, rel=6e-3, abs=0)
    assert fall.fitted == pytest.approx(2 * sum(by_hand(TRUE[(False, side)], fall.settling) for side in SIDES),
                                        rel=1e-9, abs=0)
    assert fall.error > report.WINDOW_SHARE


def test_slow_growth_fails_the_growth_checks_of_its_edge(study, header, cells):
    rise = data_edges(cells[FLOP])[0]
    checks = sources(cells[FLOP], study, header, TRUE, growth={True: 80 * PS, False: 54 * PS})
    missed = [check for check in checks if not check.passed]
    assert [check.name for check in missed] == [f"{rise.name} new side", f"{rise.name} old side"]
    assert [check.error for check in missed] == pytest.approx([60 / 80 - 1, 58 / 80 - 1], rel=1e-3, abs=0)
    assert sum(line.endswith(", miss") for line in report.render_checks(checks)) == 2


# A start of 1e-30 keeps the differential small through the whole window.
def test_no_growth_is_a_check_that_could_not_be_made(study, header, cells):
    checks = sources(cells[FLOP], study, header, TRUE, start=1e-30)
    missed = [check for check in checks if not check.passed]
    assert [(check.kind, check.name) for check in missed] == [("growth", f"{FLOP} loop growth")]
    assert "never left small signal" in missed[0].verdict
    assert not report.all_passed(checks)


def test_a_cell_error_leaves_every_check_unmade(study, header, cells):
    rise = data_edges(cells[FLOP])[0]
    errors = {(rise, "new"): f"{rise.name} new side: the fit misses a point"}
    result = made_result(cells[FLOP], study, TRUE, errors=errors)
    checks = report.second_source_checks({FLOP: result}, study, header, Fake([cells[FLOP]], header))
    assert [check.kind for check in checks] == ["window", "mtbf", "lag", "growth"]
    assert all(not check.passed and "the fit misses" in check.verdict for check in checks)
    assert sum(", miss" in line for line in report.render_checks(checks)) == 4


# ---- Keeping side where Q does not move ------------------------------------

@pytest.fixture(scope="module")
def quiet_sources(study, header, cells):
    """The flip-flop with Q at its old rail throughout on the keeping side of its fall edge."""
    cell = cells[FLOP]
    result = made_result(cell, study, TRUE, borrowed={(False, "old")})
    fake = Fake([cell], header, keeping={False})
    return result, report.second_source_checks({FLOP: result}, study, header, fake)


def test_quiet_keeping_side_is_printed_and_not_judged(study, cells, quiet_sources):
    result, found = quiet_sources
    fall = data_edges(cells[FLOP])[1]
    window = found[1]
    settling = window.settling
    lines = {**TRUE, (False, "old"): TRUE[(False, "old")]._replace(lag=TRUE[(False, "new")].lag)}
    assert settling == pytest.approx(common_settling(study, lines), rel=1e-12, abs=0)

    # The edge is judged on its new side alone
    new = TRUE[(False, "new")]
    (new_name, _, new_direct, _), (old_name, old_fitted, old_direct, note) = window.sides
    assert (new_name, old_name, old_direct, note) == (f"{fall.name} new side", f"{fall.name} old side", None,
                                                      report.QUIET_NOTE)
    assert old_fitted == pytest.approx(by_hand(lines[(False, "old")], settling), rel=1e-9, abs=0)
    assert window.fitted == pytest.approx(by_hand(new, settling), rel=1e-9, abs=0)
    assert window.measured == new_direct
    assert abs(math.log(new_direct / by_hand(new, settling, SETTLE))) <= metastability.WINDOW_RESOLUTION / 2
    assert window.passed and report.all_passed(found)
    assert report.render_checks([window])[2] == f"    {old_name}: fitted {old_fitted:.4g} s, {report.QUIET_NOTE}"

    # The MTBF takes the judged windows alone
    mtbf, = of_kind(found, "mtbf")
    rates = study.mtbf.clock_hz * study.mtbf.data_hz
    assert mtbf.fitted == pytest.approx(2 / (rates * (found[0].fitted + window.fitted)), rel=1e-12, abs=0)
    assert mtbf.measured == pytest.approx(2 / (rates * (found[0].measured + window.measured)), rel=1e-12, abs=0)


# A quiet side with a lag of its own is not counted by design, and a side
# whose Q lags 400 ps more than its fit settles late even far from balance.
@pytest.mark.parametrize("borrowed, keeping, lag, end", [
    ((),                 {False}, 0.0,      "near"),
    ({(False, "old")},   (),      400 * PS, "far"),
])
def test_side_without_a_direct_window_misses(study, header, cells, borrowed, keeping, lag, end):
    fall = data_edges(cells[FLOP])[1]
    late = {**TRUE, (False, "old"): TRUE[(False, "old")]._replace(lag=TRUE[(False, "old")].lag + lag)}
    result = made_result(cells[FLOP], study, TRUE, borrowed=borrowed)
    fake = Fake([cells[FLOP]], header, lines=late, keeping=keeping)
    checks = report.second_source_checks({FLOP: result}, study, header, fake)
    rise_window, fall_window, mtbf = checks[:3]
    assert rise_window.passed
    assert not fall_window.passed and fall_window.fitted is None and fall_window.measured is None
    assert f"{fall.name} old side: no bracket after 0 widenings, the {end} end" in fall_window.reason
    assert fall_window.sides[1][2:] == (None, "no direct window")
    assert not mtbf.passed and mtbf.reason == fall_window.reason
    assert report.render_checks([fall_window])[2].endswith(", no direct window")


# ---- Summary after the checks ----------------------------------------------

@pytest.mark.parametrize("kind, kept, blank", [
    ("growth", False, False),
    ("window", True,  True),
    ("mtbf",   True,  True),
    ("lag",    True,  True),
])
def test_summary_after_a_missed_check(study, cells, tmp_path, kind, kept, blank):
    results = {FLOP: made_result(cells[FLOP], study, TRUE), LATCH: made_result(cells[LATCH], study, TRUE)}
    checks = [report.Agreement(FLOP, kind, "made-up miss", 0.1, 2 * MEASURED, MEASURED),
              report.Agreement(LATCH, kind, "made-up pass", 0.1, MEASURED, MEASURED)]
    text, left_out, blanked = report.summary(report.rows(results, study), PROVENANCE, checks)
    assert left_out == ([] if kept else [FLOP])
    assert blanked == ([FLOP] if blank else [])

    path = tmp_path / "metastability.csv"
    path.write_text(text)
    frame = report.read_summary(path)
    flop, latch = frame[frame["cell"] == FLOP], frame[frame["cell"] == LATCH]
    assert list(latch["tau_ps"]) == pytest.approx([60.0, 58.0, 50.0, 52.0])
    assert latch[list(report.T0_COLUMNS)].notna().to_numpy().all()
    assert len(flop) == (4 if kept else 0)
    if kept:
        assert list(flop["tau_ps"]) == pytest.approx([60.0, 58.0, 50.0, 52.0])
        assert list(flop["cell_tau_ps"]) == pytest.approx([60.0] * 4)
        assert flop[list(report.T0_COLUMNS)].isna().to_numpy().all()


def test_summary_after_checks_that_passed(study, header, cells, tmp_path, flop_sources):
    result, _, found = flop_sources
    text, left_out, blank = report.summary(report.rows({FLOP: result}, study), PROVENANCE, found)
    assert (left_out, blank) == ([], [])
    path = tmp_path / "metastability.csv"
    path.write_text(text)
    frame = report.read_summary(path)
    assert list(frame["t0_s"]) == pytest.approx([result.t0(study.mtbf)] * 4, rel=1e-5, abs=0)
    assert list(frame["mtbf_s"]) == pytest.approx([result.mtbf(study.mtbf)] * 4, rel=1e-5, abs=0)


# Q of the fall keeping side settles at 154 ps at 1e-17 s and 514 ps at
# 1e-14 s, in time near balance and late far from it. The side borrows its
# lag, yet it is not quiet, since Q was late at an offset the search saw.
def test_side_late_far_and_in_time_near_is_not_quiet(study, header, cells):
    fall = data_edges(cells[FLOP])[1]
    backward = {**TRUE, (False, "old"): Made(-52 * PS, 2050 * PS, 140 * PS)}
    result = made_result(cells[FLOP], study, TRUE, borrowed={(False, "old")})
    checks = report.second_source_checks({FLOP: result}, study, header, Fake([cells[FLOP]], header, lines=backward))
    fall_window = checks[1]
    assert not fall_window.passed and fall_window.fitted is None
    assert f"{fall.name} old side: the far end" in fall_window.reason and "not monotonic" in fall_window.reason
    assert fall_window.sides[1][2:] == (None, "no direct window")
