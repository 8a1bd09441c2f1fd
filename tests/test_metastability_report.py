# ----------------------------------------------------------------------------
# test_metastability_report.py  Tau report and second sources on made-up results
# ----------------------------------------------------------------------------

import math
import re

import pytest

from conftest import FLOP
from taucompare.characterize import metastability
from taucompare.characterize.metastability import (Balance, Check, Fit, MetastabilityError, Result, data_edges,
                                                   failure_window)
from taucompare.report import metastability as report

PS         = 1e-12
SECOND     = "sg13g2_dfrbpq_2"    # a flip-flop whose master latch nodes are not known
REFERENCE  = 4321.0               # ps, the reference crossing of every fake point
PROVENANCE = ("config/sg13g2_tt.toml with made-up results",)


# ---- Made-up results -------------------------------------------------------

def line_fit(edge, side, tau, a, study):
    """A Fit on the line a - tau ln d at the fit offsets."""
    distances = study.metastability.fit_offsets
    return Fit(edge, side, tau, a, 0.0, distances, tuple(a - tau * math.log(d) for d in distances))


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


def made_result(cell, study, lines, gates=None, errors=None):
    """A Result of one cell with a fit on each of `lines` ({(rising, side): (tau, a)}), each with a check
    that passes unless `gates` ({(rising, side): passes or None for no check}) says otherwise."""
    edges = {edge.rising: edge for edge in data_edges(cell)}
    fits, checks = {}, {}
    for edge in edges.values():
        for side in metastability.SIDES:
            fits[(edge, side)] = None
    for (rising, side), (tau, a) in lines.items():
        key = (edges[rising], side)
        fits[key] = line_fit(edges[rising], side, tau, a, study)
        passes = (gates or {}).get((rising, side), True)
        if passes is not None:
            checks[key] = gate(fits[key], study, passes)
    return Result(cell, balances(cell), {}, fits, checks, errors or {})


# ---- Cell line of the table ------------------------------------------------

# The rise new side comes first in the table, so one order gives the cell's
# tau and the other gives the first side's.
@pytest.mark.parametrize("rise_tau, fall_tau", [(50, 60), (60, 50)])
def test_render_gives_the_cell_tau(study, cells, rise_tau, fall_tau):
    result = made_result(cells[FLOP], study, {(True, "new"): (rise_tau * PS, -1000 * PS),
                                              (False, "new"): (fall_tau * PS, -1000 * PS)})
    lines = report.render(report.rows({FLOP: result}, study))
    cell_line, = [line for line in lines if line.startswith(f"{FLOP}:")]
    assert cell_line.startswith(f"{FLOP}: tau 60.00 ps, T0 {result.t0:.4g} s, MTBF {result.mtbf(study.mtbf):.4g} s")


def test_render_gives_the_reason_of_a_cell_without_tail(study, cells):
    reason = f"{FLOP}: Q did not cross after the reference on any side of either data edge"
    result = made_result(cells[FLOP], study, {}, errors={None: reason})
    lines = report.render(report.rows({FLOP: result}, study))
    assert lines[-1] == f"{FLOP}: no tau, T0 or MTBF. {reason}"


# ---- Committed summary -----------------------------------------------------

GOOD = {(True, "new"): (60 * PS, -1300 * PS), (False, "new"): (50 * PS, -1000 * PS)}


@pytest.mark.parametrize("rise_gate, fall_gate, kept", [
    (True, True, True),
    (True, False, False),
    (False, True, False),
    (True, None, False),
    (None, True, False),
])
def test_summary_keeps_a_cell_only_when_every_tail_passed_its_gate(study, cells, rise_gate, fall_gate, kept):
    result = made_result(cells[FLOP], study, GOOD, {(True, "new"): rise_gate, (False, "new"): fall_gate})
    text, left_out = report.summary(report.rows({FLOP: result}, study), PROVENANCE)
    assert left_out == ([] if kept else [FLOP])
    assert text.count(f"\n{FLOP},") == (2 if kept else 0)


@pytest.fixture
def written(study, cells, tmp_path):
    """A summary of the flip-flop written from made-up results."""
    result = made_result(cells[FLOP], study, GOOD)
    path = tmp_path / "metastability.csv"
    path.write_text(report.summary(report.rows({FLOP: result}, study), PROVENANCE)[0])
    return path


def garbled(path, column, value, row=1):
    """Puts `value` into one field of one data row of a written summary."""
    lines = path.read_text().splitlines()
    head = next(number for number, line in enumerate(lines) if not line.startswith("#"))
    fields = lines[head + row].split(",")
    fields[lines[head].split(",").index(column)] = value
    lines[head + row] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")


def test_written_summary_reads_back(written):
    frame = report.read_summary(written)
    assert list(frame["tau_ps"]) == pytest.approx([60.0, 50.0])


@pytest.mark.parametrize("value", ["nan", "inf", "fast", ""])
@pytest.mark.parametrize("column", ["tau_ps", "a_ps", "t0_s"])
def test_read_summary_fails_on_a_figure_that_is_not_a_number(written, column, value):
    garbled(written, column, value)
    with pytest.raises(MetastabilityError, match="not a number"):
        report.read_summary(written)


@pytest.mark.parametrize("value", ["nan", "inf", "fast", ""])
@pytest.mark.parametrize("column", ["residual_ps", "mtbf_s"])
def test_read_summary_fails_on_a_figure_of_the_cell_that_is_not_a_number(written, column, value):
    garbled(written, column, value, row=2)
    with pytest.raises(MetastabilityError, match="not a number"):
        report.read_summary(written)


@pytest.mark.parametrize("column, value, passes", [
    ("tau_ps", "1e-6", True), ("tau_ps", "0", False), ("tau_ps", "-60", False),
    ("t0_s", "1e-30", True), ("t0_s", "0", False),
    ("mtbf_s", "1e-30", True), ("mtbf_s", "0", False),
    ("residual_ps", "0", True), ("residual_ps", "-1e-6", False),
])
def test_read_summary_signs_of_the_figures(written, column, value, passes):
    garbled(written, column, value, row=2)
    if passes:
        report.read_summary(written)
    else:
        with pytest.raises(MetastabilityError, match=f"{column}"):
            report.read_summary(written)


@pytest.mark.parametrize("column, value", [("data_edge", "up"), ("side", "middle"), ("data_edge", "rise")])
def test_read_summary_fails_on_a_strange_or_repeated_side(written, column, value):
    garbled(written, column, value, row=2)
    with pytest.raises(MetastabilityError, match="data edge 'up'|side 'middle'|more than once"):
        report.read_summary(written)


# ---- Fake simulator of second sources --------------------------------------

# True lines of the fake tails, {(rising, side): (tau, a)}. The fits given to
# the report lie 6 ps earlier, so the fitted window is exp(-6 ps / tau) times
# the direct one on each side.
TRUE   = {(True, "new"): (60 * PS, -1300 * PS), (True, "old"): (58 * PS, -1330 * PS),
          (False, "new"): (50 * PS, -1000 * PS)}
SHIFT  = -6 * PS
GROWTH = {True: 66 * PS, False: 45 * PS}    # growth time constant of the master latch


class Fake:
    """A simulator of the metastability points and growth runs of made-up cells.

    Q takes the new value on the capturing side of the balance point, and its
    last crossing follows the true line of that side, except nearer than
    `tail_ends` to the balance point, where it does not cross. The master
    differential grows as a plain exponential and leaves small signal 1.2 ns
    after the reference, later for a smaller start.
    """

    def __init__(self, made_up, vdd, lines=TRUE, growth=GROWTH, start=1.0, tail_ends=None):
        self.balances = {edge.name: found for cell in made_up for edge, found in balances(cell).items()}
        self.vdd, self.lines, self.growth, self.start, self.tail_ends = vdd, lines, growth, start, tail_ends
        self.growth_points = {}

    def batch(self, jobs):
        found = []
        for kind, _, points, _ in jobs:
            if kind == "growth":
                found.append({point.index: self.grow(point) for point in points})
            else:
                found.append({point.index: {"tail": self.tail(point.values["edge"], point.values["offset"])}
                              for point in points})
        return found

    def tail(self, name, offset):
        found = self.balances[name]
        new = (offset - found.offset) * (found.capturing - found.keeping) > 0
        rising = name.endswith("rise")
        end = self.vdd if rising == new else 0.0
        distance = abs(offset - found.offset)
        tau, a = self.lines[(rising, "new" if new else "old")]
        if self.tail_ends is not None and distance < self.tail_ends:
            return {"end": end, "high": end, "low": end, "reference_ps": REFERENCE}
        return {"end": end, "high": self.vdd, "low": 0.0, "reference_ps": REFERENCE,
                "last_ps": REFERENCE + (a - tau * math.log(distance)) / PS}

    def grow(self, point):
        self.growth_points[point.values["edge"]] = point
        times = [float(text) for text in re.findall(r"find growth_volts at=(\S+)", point.measures)]
        tau = self.growth[point.values["edge"].endswith("rise")]
        values = {}
        for k, time in enumerate(times):
            volts = 0.1 * self.vdd * self.start * math.exp((time - times[0] - 1.2e-9) / tau)
            values.setdefault(f"growth{k // metastability.GROWTH_LINE}", {})[f"v{k}"] = min(volts, self.vdd)
        return values


def fitted_lines(lines=TRUE):
    return {key: (tau, a + SHIFT) for key, (tau, a) in lines.items()}


def common_settling(study, lines):
    """The middle of the span of clock-to-Q shared by every fitted side, worked out apart."""
    near, far = min(study.metastability.fit_offsets), max(study.metastability.fit_offsets)
    low = max(a - tau * math.log(far) for tau, a in lines.values())
    high = min(a - tau * math.log(near) for tau, a in lines.values())
    return (low + high) / 2


# ---- Second sources of one cell --------------------------------------------

@pytest.fixture(scope="module")
def flop_sources(study, header, cells):
    cell = cells[FLOP]
    fake = Fake([cell], header.nom_voltage)
    result = made_result(cell, study, fitted_lines())
    return result, fake, report.second_source_checks({FLOP: result}, study, header, fake)


# Settling in the middle of 628.17 to 934.35 ps, the far end of the rise new
# side and the near end of the rise old side.
def test_second_source_window_by_hand(study, flop_sources):
    result, _, found = flop_sources
    window = found[0]
    settling, direct, fitted = window.settling, window.measured, window.fitted
    assert window.kind == "window"
    assert settling == pytest.approx(common_settling(study, fitted_lines()), abs=1e-18)
    assert settling == pytest.approx(781.26 * PS, abs=0.01 * PS)

    # The bisection on ln d stops within half of its 0.01 step of each side
    assert direct == pytest.approx(sum(math.exp((a - settling) / tau) for tau, a in TRUE.values()), rel=6e-3, abs=0)
    assert fitted == pytest.approx(sum(math.exp((a - settling) / tau) for tau, a in fitted_lines().values()),
                                   rel=1e-9, abs=0)
    assert fitted == pytest.approx(failure_window(result.fitted, settling), rel=1e-12, abs=0)


def test_second_source_growth_by_hand(study, header, cells, flop_sources):
    result, fake, found = flop_sources
    rise, fall = data_edges(cells[FLOP])
    grown = [check for check in found if check.kind == "growth"]
    assert [(check.name, check.fitted) for check in grown] == [
        (f"{rise.name} new side", 60 * PS), (f"{rise.name} old side", 58 * PS), (f"{fall.name} new side", 50 * PS)]
    for check, expected in zip(grown, (66 * PS, 66 * PS, 45 * PS)):
        assert check.measured == pytest.approx(expected, rel=1e-4, abs=0)

    # Each growth run lies on the new side at the fit offset nearest the balance point
    near = min(study.metastability.fit_offsets)
    for edge in (rise, fall):
        expected, _ = metastability.stimulus(edge, result.balances[edge].at("new", near), study, header)
        assert fake.growth_points[edge.name].stimulus == expected
        assert fake.growth_points[edge.name].values["distance"] == near


def test_no_growth_run_for_an_edge_without_a_fitted_side(study, header, cells):
    cell = cells[FLOP]
    rise = data_edges(cell)[0]
    fake = Fake([cell], header.nom_voltage)
    lines = {key: value for key, value in fitted_lines().items() if key[0]}
    found = report.second_source_checks({FLOP: made_result(cell, study, lines)}, study, header, fake)
    assert list(fake.growth_points) == [rise.name]
    assert [check.name for check in found if check.kind == "growth"] == [f"{rise.name} new side",
                                                                         f"{rise.name} old side"]


def test_second_sources_of_a_cell_without_master_nodes(study, header, cells):
    cell = cells[SECOND]
    assert SECOND not in metastability.MASTER
    fake = Fake([cell], header.nom_voltage)
    found = report.second_source_checks({SECOND: made_result(cell, study, fitted_lines())}, study, header, fake)
    assert [check.kind for check in found] == ["window"] and fake.growth_points == {}
    assert report.render_checks(found)[-1] == \
        f"{SECOND}: growth not checked, since the nodes of its master latch are not known"


# ---- Verdicts --------------------------------------------------------------

MEASURED = 50 * PS


@pytest.mark.parametrize("bound, ratio, passes", [
    (report.WINDOW_SHARE, 1.2999, True), (report.WINDOW_SHARE, 1.3001, False),
    (report.WINDOW_SHARE, 0.7001, True), (report.WINDOW_SHARE, 0.6999, False),
    (report.GROWTH_SHARE, 1.1999, True), (report.GROWTH_SHARE, 1.2001, False),
    (report.GROWTH_SHARE, 0.8001, True), (report.GROWTH_SHARE, 0.7999, False),
])
def test_agreement_bound(bound, ratio, passes):
    found = report.Agreement(FLOP, "growth", "side", bound, ratio * MEASURED, MEASURED)
    assert found.error == pytest.approx(ratio - 1)
    assert found.passed == passes
    assert found.verdict == ("pass" if passes else "miss")
    assert report.render_checks([found])[0].endswith(f"bound {100 * bound:g}%, {found.verdict}")


@pytest.mark.parametrize("fitted, measured", [
    (None, MEASURED), (MEASURED, None), (math.nan, MEASURED), (MEASURED, math.nan), (math.inf, MEASURED),
    (MEASURED, math.inf), (0.0, MEASURED), (MEASURED, 0.0), (-MEASURED, MEASURED), (MEASURED, -MEASURED),
    ("5e-11", MEASURED), (True, MEASURED),
])
def test_agreement_without_a_usable_figure_fails(fitted, measured):
    found = report.Agreement(FLOP, "window", "window", report.WINDOW_SHARE, fitted, measured)
    assert not found.passed
    assert found.verdict.startswith("miss, no usable figure")
    assert "miss" in report.render_checks([found])[0]


def test_agreement_that_could_not_be_made_fails():
    found = report.Agreement(FLOP, "window", "window", report.WINDOW_SHARE, MEASURED, MEASURED, "no span")
    assert not found.passed and found.verdict == "miss, no span"


def test_all_passed_needs_every_check():
    good = report.Agreement(FLOP, "growth", "side", report.GROWTH_SHARE, MEASURED, MEASURED)
    bad = report.Agreement(FLOP, "growth", "side", report.GROWTH_SHARE, 1.3 * MEASURED, MEASURED)
    assert report.all_passed([good, good])
    assert not report.all_passed([good, bad]) and not report.all_passed([bad, good])
    assert not report.all_passed([])


# ---- Checks of every cell --------------------------------------------------

def test_checks_of_every_cell(study, header, cells, flop_sources):
    _, _, found = flop_sources
    results = {FLOP: made_result(cells[FLOP], study, fitted_lines()),
               SECOND: made_result(cells[SECOND], study, fitted_lines())}
    checks = report.second_source_checks(results, study, header, Fake([cells[FLOP], cells[SECOND]], header.nom_voltage))
    assert [(check.cell, check.kind) for check in checks] == [
        (FLOP, "window"), (FLOP, "growth"), (FLOP, "growth"), (FLOP, "growth"), (SECOND, "window")]
    assert checks[:4] == found
    assert all(check.passed for check in checks) and report.all_passed(checks)

    # The window bound is 30% and each fitted side lies 6 ps early
    assert checks[0].error == pytest.approx(found[0].fitted / found[0].measured - 1, rel=1e-6, abs=0)
    assert [check.error for check in checks[1:4]] == pytest.approx([60 / 66 - 1, 58 / 66 - 1, 50 / 45 - 1])
    lines = [line for line in report.render_checks(checks) if not line.startswith("    ")]
    assert len(lines) == 6 and all(line.endswith(", pass") for line in lines[:5])
    assert lines[-1].startswith(f"{SECOND}: growth not checked")


def test_window_sides_by_hand(study, flop_sources):
    result, _, found = flop_sources
    settling, sides = found[0].settling, found[0].sides
    assert [name for name, _, _ in sides] == [fit.name for fit in result.fitted]
    for (name, fitted, direct), fit in zip(sides, result.fitted):
        tau, a = fitted_lines()[(fit.edge.rising, fit.side)]
        assert fitted == pytest.approx(math.exp((a - settling) / tau), rel=1e-9, abs=0)
        tau, a = TRUE[(fit.edge.rising, fit.side)]
        assert direct == pytest.approx(math.exp((a - settling) / tau), rel=6e-3, abs=0)
    assert sum(direct for _, _, direct in sides) == pytest.approx(found[0].measured, rel=1e-12, abs=0)

    # Each side is printed under the judged sum with its own share
    lines = report.render_checks(found)
    for number, (name, fitted, direct) in enumerate(sides, start=1):
        assert lines[number] == (f"    {name}: fitted {fitted:.4g} s, direct {direct:.4g} s, "
                                 f"{100 * (fitted / direct - 1):+.2f}%, not judged alone")


# A start of 1e-30 keeps the differential small through the whole window.
@pytest.mark.parametrize("fault, kinds, reason", [
    ("no growth",   ["growth"],           "never left small signal"),
    ("slow growth", ["growth", "growth"], ""),
    ("short tail",  ["window"],           "left the tail"),
    ("cell error",  ["window", "growth"], "the fit misses"),
])
def test_checks_that_miss_or_cannot_be_made_fail(study, header, cells, fault, kinds, reason):
    cell = cells[FLOP]
    rise = data_edges(cell)[0]
    fake = Fake([cell], header.nom_voltage, start=1e-30 if fault == "no growth" else 1.0,
                growth={True: 80 * PS, False: 45 * PS} if fault == "slow growth" else GROWTH,
                tail_ends=3e-16 if fault == "short tail" else None)
    errors = {(rise, "new"): f"{rise.name} new side: the fit misses a point"} if fault == "cell error" else None
    checks = report.second_source_checks({FLOP: made_result(cell, study, fitted_lines(), errors=errors)},
                                         study, header, fake)
    missed = [check for check in checks if not check.passed]
    assert [check.kind for check in missed] == kinds
    assert not report.all_passed(checks)
    assert all(reason in check.verdict for check in missed)
    assert sum(", miss" in line for line in report.render_checks(checks)) == len(kinds)
    if fault == "slow growth":
        assert [check.name for check in missed] == [f"{rise.name} new side", f"{rise.name} old side"]
        assert [check.error for check in missed] == pytest.approx([60 / 80 - 1, 58 / 80 - 1])
