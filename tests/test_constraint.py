# ----------------------------------------------------------------------------
# test_constraint.py  Setup and hold stimulus, judging and searches
# ----------------------------------------------------------------------------

import dataclasses
import math
import types

import pytest

from conftest import FLOP, LATCH
from taucompare.characterize import constraint
from taucompare.characterize.bisection import SearchError
from taucompare.characterize.common import CharacterizationError
from taucompare.characterize.constraint import Arc, Judgement, judge
from taucompare.measure import MeasureError, Outcome, Thresholds
from taucompare.spice.runner import SimulationError

PS = 1e-12
RESET_LATCH = "sg13g2_dllrq_1"


def crossing(source, thresholds, number):
    """Time at which edge `number` of a source passes its input threshold."""
    edge = source.edges[number]
    share = thresholds.input_rise if edge.level else 1 - thresholds.input_fall
    return edge.start + share * edge.ramp


def level_at(source, time):
    level = source.initial
    for edge in source.edges:
        if edge.start + edge.ramp <= time:
            level = edge.level
    return level


# ---- Arcs ------------------------------------------------------------------

@pytest.mark.parametrize("name, setup, hold", [(FLOP, "setup_rising", "hold_rising"),
                                               (LATCH, "setup_falling", "hold_falling"),
                                               (RESET_LATCH, "setup_rising", "hold_rising")])
def test_timing_types_follow_the_reference_edge(cells, name, setup, hold):
    cell = cells[name]
    assert Arc(cell, "setup", True, 0.1, 0.1).timing_type == setup
    assert Arc(cell, "hold", False, 0.1, 0.1).timing_type == hold


def test_value_taken_by_each_arc(cells):
    cell = cells[FLOP]
    assert Arc(cell, "setup", True, 0.1, 0.1).new == 1
    assert Arc(cell, "setup", False, 0.1, 0.1).new == 0
    assert Arc(cell, "hold", True, 0.1, 0.1).new == 0
    assert Arc(cell, "hold", False, 0.1, 0.1).new == 1
    assert Arc(cell, "hold", True, 0.1, 0.1).figure == "rise_constraint"


def test_every_pair_edge_and_kind_is_an_arc(cells, study):
    found = constraint.arcs(cells[FLOP], study)
    assert len(found) == 2 * 2 * len(study.data_slews) * len(study.clock_slews)
    assert len({arc.name for arc in found}) == len(found)


# ---- Stimulus --------------------------------------------------------------

OFFSETS = (-150 * PS, 0.0, 37 * PS, 240 * PS)


@pytest.mark.parametrize("name", [FLOP, LATCH, RESET_LATCH])
@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("offset", OFFSETS)
def test_offset_runs_between_threshold_crossings(made_up_header, study, cells, name, kind, rising, offset):
    """On the made-up header, where every threshold differs, the data crossing
    lies the offset before (setup) or after (hold) the reference crossing."""
    cell, thresholds = cells[name], Thresholds.from_header(made_up_header)
    arc = Arc(cell, kind, rising, 40.0, 250.0)
    stimulus, judged = constraint.stimulus(arc, offset, study, made_up_header)
    clock, data = stimulus.source(cell.clock), stimulus.source(cell.data)
    reference = crossing(clock, thresholds, len(clock.edges) - 1)
    assert clock.edges[-1].level == arc.reference_level
    measured = data.edges[-1]
    assert measured.level == int(rising)
    moved = crossing(data, thresholds, len(data.edges) - 1)
    expected = reference - offset if kind == "setup" else reference + offset
    assert moved == pytest.approx(expected, abs=1e-18)

    # The clock's closing or capturing ramp has the clock slew's length
    assert clock.edges[-1].ramp == pytest.approx(made_up_header.ramp(250.0) * made_up_header.seconds, rel=1e-6, abs=0)
    assert measured.ramp == pytest.approx(made_up_header.ramp(40.0) * made_up_header.seconds, rel=1e-6, abs=0)
    assert judged.until == stimulus.stop


@pytest.mark.parametrize("name", [FLOP, LATCH, RESET_LATCH])
@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("rising", [True, False])
def test_cell_holds_the_old_value_before_the_measured_section(header, study, cells, name, kind, rising):
    """Reset released, any write cycle done, D at the old value and the clock
    idle (flip-flop) or open (latch) when the measured section starts."""
    cell = cells[name]
    arc = Arc(cell, kind, rising, 0.2, 0.08)
    stimulus, _ = constraint.stimulus(arc, 50 * PS, study, header)
    clock, data = stimulus.source(cell.clock), stimulus.source(cell.data)
    old, active = 1 - arc.new, constraint.active_level(cell)
    # A hold point's D may hold the new value from t = 0 where Q can't follow it
    from_start = kind == "hold" and (cell.kind == "latch" or (old == 0 and bool(cell.reset)))
    measured = data.edges[-1:] if kind == "setup" or from_start else data.edges[-2:]
    first = min(clock.edges[-1].start, measured[0].start)
    if cell.reset:
        reset = stimulus.source(cell.reset)
        assert reset.initial != cell.held[cell.reset] and len(reset.edges) == 1
        assert reset.edges[0].start + reset.edges[0].ramp < first
        assert reset.edges[0].start + reset.edges[0].ramp < clock.edges[0].start

    just_before = measured[0].start - 1e-15
    assert level_at(data, just_before) == (arc.new if from_start else old)
    if cell.kind == "latch":
        assert level_at(clock, first - 1e-15) == active
        assert len(clock.edges) == 2
    else:
        assert level_at(clock, first - 1e-15) == 1 - active
        captures = [edge for edge in clock.edges[:-1] if edge.level == active]
        assert len(captures) == (1 if old == 1 or not cell.reset else 0)


def test_flip_flop_hold_sets_data_long_before(header, study, cells):
    cell = cells[FLOP]
    arc = Arc(cell, "hold", True, 0.0186, 0.0186)
    stimulus, _ = constraint.stimulus(arc, -80 * PS, study, header)
    clock, data = stimulus.source(cell.clock), stimulus.source(cell.data)
    settled = data.edges[-2].start + data.edges[-2].ramp
    assert crossing(clock, Thresholds.from_header(header), len(clock.edges) - 1) - settled >= study.relaxed_ns * 1e-9 - 1e-18


def test_relaxed_data_ramp_ends_ahead_of_the_reference(made_up_header, study, cells):
    thresholds = Thresholds.from_header(made_up_header)
    for rising in (True, False):
        arc = Arc(cells[FLOP], "setup", rising, 900.0, 40.0)
        stimulus, _ = constraint.stimulus(arc, constraint.relaxed_offset(arc, study, made_up_header), study,
                                          made_up_header)
        clock, data = stimulus.source(arc.cell.clock), stimulus.source(arc.cell.data)
        ended = data.edges[-1].start + data.edges[-1].ramp
        reference = crossing(clock, thresholds, len(clock.edges) - 1)
        assert reference - ended == pytest.approx(study.relaxed_ns * 1e-9, rel=1e-9, abs=0)


def test_latch_points_judge_the_right_pin_and_direction(header, study, cells):
    cell = cells[LATCH]
    _, setup = constraint.stimulus(Arc(cell, "setup", False, 0.08, 0.08), 60 * PS, study, header)
    assert (setup.reference, setup.reference_rising, setup.output_rising, setup.disturbance) == ("D", False, False, False)
    _, hold = constraint.stimulus(Arc(cell, "hold", False, 0.08, 0.08), 60 * PS, study, header)
    assert (hold.reference, hold.output_rising, hold.disturbance) == ("GATE", False, True)
    _, flop = constraint.stimulus(Arc(cells[FLOP], "hold", False, 0.08, 0.08), 60 * PS, study, header)
    assert (flop.reference, flop.reference_rising, flop.output_rising, flop.disturbance) == ("CLK", True, True, False)


# ---- Decided windows -------------------------------------------------------

def settling(study, header):
    picofarads = study.constraint_load * header.farads / 1e-12
    return (study.settle_ns + study.settle_ns_per_pf * picofarads) * 1e-9


def crossing_of(source, thresholds, edge):
    share = thresholds.input_rise if edge.level else 1 - thresholds.input_fall
    return edge.start + share * edge.ramp


# A slow clock of 2.5 ns leaves about 2 ns of ramp after its crossing, which a
# limit of 300 ps cuts, while a limit past the ramp changes nothing
@pytest.mark.parametrize("kind", ("setup", "hold"))
@pytest.mark.parametrize("rising", (True, False))
def test_flip_flop_window_ends_once_decided(study, header, cells, thresholds, kind, rising):
    arc = Arc(cells[FLOP], kind, rising, 0.08, 2.5074)
    offset = 40 * PS
    full, judged = constraint.stimulus(arc, offset, study, header)
    cut, cut_judged = constraint.stimulus(arc, offset, study, header, 300 * PS)
    clock, data = cut.source("CLK"), cut.source("D")
    reference = crossing_of(clock, thresholds, clock.edges[-1])
    data_at = crossing_of(data, thresholds, data.edges[-1])
    expected = max(reference, data_at) + 300 * PS + settling(study, header)
    assert cut.stop == pytest.approx(expected, rel=1e-12, abs=0) and cut.stop < full.stop - 1e-9
    assert cut_judged.until == cut.stop and judged.until == full.stop
    assert cut.sources == full.sources
    assert constraint.stimulus(arc, offset, study, header, 10e-9)[0].stop == full.stop


def test_hold_window_waits_for_a_late_data_crossing(study, header, cells, thresholds):
    arc = Arc(cells[FLOP], "hold", True, 2.5074, 0.0186)
    cut, _ = constraint.stimulus(arc, 300 * PS, study, header, 100 * PS)
    data = cut.source("D")
    data_at = crossing_of(data, thresholds, data.edges[-1])
    reference = crossing_of(cut.source("CLK"), thresholds, cut.source("CLK").edges[-1])
    assert data_at > reference
    assert cut.stop == pytest.approx(min(data.edges[-1].start + data.edges[-1].ramp + settling(study, header),
                                         data_at + 100 * PS + settling(study, header)), rel=1e-12, abs=0)


@pytest.mark.parametrize("decided", (True, False))
def test_points_end_their_windows_only_where_configured(study, header, cells, decided):
    arc = Arc(cells[FLOP], "setup", True, 0.08, 2.5074)
    chosen = dataclasses.replace(study, decided_windows=decided)
    jobs = constraint._points([(arc, 40 * PS)], chosen, header, lambda arc: 300 * PS)
    point, = jobs[FLOP][1]
    full, _ = constraint.stimulus(arc, 40 * PS, study, header)
    assert (point.stimulus.stop < full.stop) == decided and point.stimulus.decided == decided


@pytest.mark.parametrize("kind", ("setup", "hold"))
def test_latch_window_is_never_cut(study, header, cells, kind):
    arc = Arc(cells[LATCH], kind, True, 0.08, 2.5074)
    full, _ = constraint.stimulus(arc, 40 * PS, study, header)
    assert constraint.stimulus(arc, 40 * PS, study, header, 100 * PS)[0].stop == full.stop


# ---- Judging ---------------------------------------------------------------

JUDGED = Judgement("Q", True, 0.0, 1e-9, "CLK", True, 0.0, False)
KEEPS  = dataclasses.replace(JUDGED, disturbance=True)


def captured(last_ps, first_ps=None, reference_ps=100.0):
    return {"end": 1.19, "peak": 1.2, "first_ps": last_ps if first_ps is None else first_ps, "last_ps": last_ps,
            "reference_ps": reference_ps}


def test_capture_within_the_limit_passes(thresholds):
    verdict = judge(captured(250.0), JUDGED, thresholds, 150.0 * PS)
    assert verdict.passed and verdict.delay == pytest.approx(150.0 * PS, rel=1e-6, abs=0)


def test_capture_just_past_the_limit_fails(thresholds):
    verdict = judge(captured(250.01), JUDGED, thresholds, 150.0 * PS)
    assert not verdict.passed and "pushout" in verdict.detail


def test_two_crossings_fail(thresholds):
    verdict = judge(captured(250.0, first_ps=180.0), JUDGED, thresholds, 400.0 * PS)
    assert not verdict.passed and "more than once" in verdict.detail


@pytest.mark.parametrize("end, peak, passed", [(0.01, 0.2, False), (0.02, 0.9, False), (0.6, 0.7, False)])
def test_kept_returned_and_unresolved_fail_a_setup_point(thresholds, end, peak, passed):
    assert judge({"end": end, "peak": peak}, JUDGED, thresholds, 1.0).passed is passed


@pytest.mark.parametrize("values, passed", [({"end": 0.01, "peak": 0.3}, True),
                                            ({"end": 0.01, "peak": 0.9}, False),
                                            (captured(250.0), False),
                                            ({"end": 0.6, "peak": 0.7}, False)])
def test_latch_hold_passes_only_when_q_stays(thresholds, values, passed):
    assert judge(values, KEEPS, thresholds).passed is passed


def test_captured_point_without_its_crossings_fails(thresholds):
    with pytest.raises(ValueError, match="first_ps"):
        judge({"end": 1.19, "peak": 1.2}, JUDGED, thresholds, 1.0)


def test_garbled_point_fails(thresholds):
    with pytest.raises(ValueError, match="end level"):
        judge({"peak": 1.2}, JUDGED, thresholds, 1.0)


@pytest.mark.parametrize("key", ["first_ps", "last_ps", "reference_ps"])
def test_each_missing_crossing_is_named(thresholds, key):
    values = captured(250.0)
    del values[key]
    with pytest.raises(MeasureError, match=f"printed no {key}"):
        judge(values, JUDGED, thresholds, 400.0 * PS)


@pytest.mark.parametrize("key", ["first_ps", "last_ps", "reference_ps"])
@pytest.mark.parametrize("number", [math.nan, math.inf, -math.inf])
def test_unreadable_crossing_is_named(thresholds, key, number):
    values = captured(250.0) | {key: number}
    with pytest.raises(MeasureError, match=f"printed {key} {number}, not a number"):
        judge(values, JUDGED, thresholds, 400.0 * PS)


@pytest.mark.parametrize("last_ps", [100.0, 99.999, -250.0])
def test_capture_at_or_before_its_reference_fails(thresholds, last_ps):
    with pytest.raises(MeasureError, match=f"a delay of {last_ps - 100.0:.3f} ps .* not positive"):
        judge(captured(last_ps), JUDGED, thresholds)


def test_capture_just_after_its_reference_passes(thresholds):
    verdict = judge(captured(100.001), JUDGED, thresholds)
    assert verdict.passed and verdict.delay == pytest.approx(0.001 * PS, rel=1e-6, abs=0)


def test_capture_before_its_reference_names_arc_and_offset(header, study, cells):
    class Early:
        def batch(self, jobs):
            return [{point.index: {"judged": {"end": 1.2, "peak": 1.2, "first_ps": 90.0, "last_ps": 90.0,
                                              "reference_ps": 100.0}} for point in points}
                    for _, _, points, _ in jobs]

    arc = Arc(cells[FLOP], "setup", True, 0.08, 0.3)
    with pytest.raises(CharacterizationError, match=f"{arc.name} at offset 37.00 ps: .*-10.000 ps"):
        constraint.simulate([(arc, 37 * PS)], study, header, Early(), lambda arc: 1.0)


# ---- Seeds -----------------------------------------------------------------

def test_seed_interpolates_the_finished_corners(cells):
    cell = cells[FLOP]
    corners = {Arc(cell, "setup", True, data, clock): value
               for (data, clock), value in {(0.1, 0.1): 10.0, (0.1, 1.1): 30.0, (2.1, 0.1): 50.0,
                                            (2.1, 1.1): 110.0}.items()}
    arc = Arc(cell, "setup", True, 0.6, 0.85)
    # A quarter of the way in data, three quarters in clock
    expected = 0.75 * 0.25 * 10 + 0.25 * 0.25 * 50 + 0.75 * 0.75 * 30 + 0.25 * 0.75 * 110
    assert constraint.seed(arc, corners) == pytest.approx(expected)
    assert constraint.seed(Arc(cell, "setup", False, 0.6, 0.85), corners) is None
    del corners[Arc(cell, "setup", True, 2.1, 1.1)]
    assert constraint.seed(arc, corners) is None


# ---- Seed brackets ---------------------------------------------------------

# Corners of 10, 30, 50 and 110 ps give 42.5 ps at (0.6, 0.85), as above
def corners_of(cell, values=(10.0, 30.0, 50.0, 110.0)):
    pairs = ((0.1, 0.1), (0.1, 1.1), (2.1, 0.1), (2.1, 1.1))
    return {Arc(cell, "setup", True, data, clock): value * PS for (data, clock), value in zip(pairs, values)}


def seeded(study, widths):
    return dataclasses.replace(study, seed_widths=widths, resolution_ps=0.1, bracket_ps=(-900.0, 1100.0))


@pytest.mark.parametrize("widths, level, expected_ps", [
    (None,            1,    10.0),     # the fixed seed_ps of 20 ps
    (None,            None, 10.0),
    ((4.0, 2.0, 1.0), 1,    4.0),
    ((4.0, 2.0, 1.0), 3,    1.0),
    ((4.0, 2.0, 1.0), None, 1.0),      # between grid points, the last wave's
    ((4.0, 2.0, 1.0), 4,    None),
    ((4.0, 2.0, 1.0), 0,    None),
    ((),              1,    None),
])
def test_half_width_of_each_wave(study, widths, level, expected_ps):
    found = constraint.half_width(dataclasses.replace(study, seed_ps=20.0, seed_widths=widths), level)
    assert found == (None if expected_ps is None else pytest.approx(expected_ps * PS, rel=1e-12, abs=0))


def test_bracket_round_the_prediction(study, cells):
    lines = []
    arc = Arc(cells[FLOP], "setup", True, 0.6, 0.85)
    failing, passing = constraint.bracket(arc, corners_of(cells[FLOP]), seeded(study, (3.0,)), 1, lines.append)
    assert (failing, passing) == pytest.approx((39.5 * PS, 45.5 * PS), rel=1e-9, abs=0)
    assert lines == []


# A bracket of 0.1 ps, the resolution, falls back, and one a hair wider does not
@pytest.mark.parametrize("half_ps, wide", [(0.05, True), (0.0500001, False), (0.04, True)])
def test_bracket_not_wider_than_the_resolution_falls_back(study, cells, half_ps, wide):
    lines = []
    arc = Arc(cells[FLOP], "setup", True, 0.6, 0.85)
    found = constraint.bracket(arc, corners_of(cells[FLOP]), seeded(study, (half_ps,)), 1, lines.append)
    if wide:
        assert found == pytest.approx((-900 * PS, 1100 * PS), rel=1e-12, abs=0)
        assert lines == [f"{arc.name}: the wide bracket -900 to 1100 ps, since its seed bracket of {2 * half_ps:g} ps "
                         "is not wider than the resolution of 0.1 ps"]
    else:
        assert found[1] - found[0] == pytest.approx(2 * half_ps * PS, rel=1e-6, abs=0) and lines == []


@pytest.mark.parametrize("finished, level, reason", [
    ({},                                     1, "it has no finished neighbour"),
    ("nan",                                  1, "its prediction from its neighbours is not finite"),
    ("inf",                                  2, "its prediction from its neighbours is not finite"),
    (None,                                   2, "no seed width is measured for wave 2"),
])
def test_bracket_falls_back_with_a_line_in_the_log(study, cells, finished, level, reason):
    lines = []
    arc = Arc(cells[FLOP], "setup", True, 0.6, 0.85)
    known = corners_of(cells[FLOP])
    if finished in ("nan", "inf"):
        known = corners_of(cells[FLOP], (10.0, float(finished), 50.0, 110.0))
    elif finished == {}:
        known = {}
    found = constraint.bracket(arc, known, seeded(study, (3.0,)), level, lines.append)
    assert found == pytest.approx((-900 * PS, 1100 * PS), rel=1e-12, abs=0)
    assert lines == [f"{arc.name}: the wide bracket -900 to 1100 ps, since {reason}"]


def test_corners_take_the_wide_bracket_without_a_line(study, cells):
    lines = []
    arc = Arc(cells[FLOP], "setup", True, 0.1, 0.1)
    assert constraint.bracket(arc, {}, seeded(study, (3.0,)), 0, lines.append) == \
        pytest.approx((-900 * PS, 1100 * PS), rel=1e-12, abs=0)
    assert lines == []


# ---- Searches on a made-up simulator ---------------------------------------

class Threshold:
    """A simulator whose flip-flop passes a point from a fixed offset on."""

    def __init__(self, header, study, passing_from):
        self.header, self.study, self.passing_from, self.calls = header, study, passing_from, []

    def batch(self, jobs):
        self.calls.append(sum(len(points) for _, _, points, _ in jobs))
        found = []
        for _, cell, points, _ in jobs:
            results = {}
            for point in points:
                offset, name = point.values["offset"], point.values["arc"]
                rising = "rise_constraint" in name
                new, old = (1.2, 0.0) if rising == ("setup_" in name) else (0.0, 1.2)
                if offset >= self.passing_from(name):
                    results[point.index] = {"judged": {"end": new, "peak": new, "first_ps": 250.0,
                                                       "last_ps": 250.0, "reference_ps": 100.0}}
                else:
                    results[point.index] = {"judged": {"end": old, "peak": old}}
            found.append(results)
        return found


def test_search_finds_each_arc_to_the_resolution(header, study, cells):
    cell = cells[FLOP]
    wave = [Arc(cell, "setup", True, 0.0186, 0.0186), Arc(cell, "setup", False, 0.0186, 0.0186)]
    targets = {wave[0].name: 123.456 * PS, wave[1].name: -42.0 * PS}
    simulator = Threshold(header, study, lambda name: targets[name])
    delays = {arc.relaxed_key: 1e-9 for arc in wave}
    found = constraint.search(wave, {}, study, header, simulator, delays)
    for arc in wave:
        assert 0 <= found[arc] - targets[arc.name] <= study.resolution_ps * PS
    assert all(count <= len(wave) * 2 for count in simulator.calls)


def test_search_without_a_bracket_names_cell_pin_edge_and_pair(header, study, cells):
    cell = cells[FLOP]
    arc = Arc(cell, "hold", False, 0.08, 0.2)
    simulator = Threshold(header, study, lambda name: math.inf)
    with pytest.raises(SearchError) as error:
        constraint.search([arc], {}, study, header, simulator, {arc.relaxed_key: 1e-9})
    message = str(error.value)
    for word in (cell.name, "D", "hold_rising", "fall_constraint", "data slew 0.08", "clock slew 0.2", "failed"):
        assert word in message


class Device:
    """A simulator whose flip-flop keeps Q where `delay` gives None, and captures
    after the clock-to-Q it gives elsewhere. It keeps the offsets of each round."""

    def __init__(self, vdd, delay):
        self.vdd, self.delay, self.rounds = vdd, delay, []

    def batch(self, jobs):
        found, asked = [], {}
        for _, _, points, _ in jobs:
            results = {}
            for point in points:
                name, offset = point.values["arc"], point.values["offset"]
                asked.setdefault(name, []).append(offset)
                rising = ("rise_constraint" in name) == ("setup_" in name)
                new, old = (self.vdd, 0.0) if rising else (0.0, self.vdd)
                delay = self.delay(name, offset)
                if delay is None:
                    results[point.index] = {"judged": {"end": old, "peak": old}}
                else:
                    results[point.index] = {"judged": {"end": new, "peak": new, "first_ps": 1000.0 + delay / PS,
                                                       "last_ps": 1000.0 + delay / PS, "reference_ps": 1000.0}}
            found.append(results)
        self.rounds.append(asked)
        return found


def test_search_brackets_round_seeds_and_stops_at_the_pushout_limit(header, study, cells, thresholds):
    """Two setup arcs seeded from unequal corners and a hold arc from the wide
    bracket. Q captures from 40 ps before each knee, where its clock-to-Q
    falls by 0.1 ps for each ps of offset to meet the pushout limit at the knee."""
    cell = cells[FLOP]
    rise, fall, hold = (Arc(cell, "setup", True, 0.08, 0.07), Arc(cell, "setup", False, 0.08, 0.07),
                        Arc(cell, "hold", True, 0.08, 0.07))
    corners = {rise: (30.0, 52.0, 44.0, 70.0), fall: (-10.0, 6.0, -22.0, -2.0)}
    finished = {Arc(cell, arc.kind, arc.rising, data, clock): value * PS
                for arc, values in corners.items()
                for (data, clock), value in zip(((0.02, 0.03), (0.02, 0.11), (0.14, 0.03), (0.14, 0.11)), values)}
    centres = {rise.name: 49.0 * PS, fall.name: -7.0 * PS}
    knees = {rise.name: 52.7 * PS, fall.name: -13.2 * PS, hold.name: 250.0 * PS}
    relaxed = {1: 150.0 * PS, 0: 120.0 * PS}
    arcs = {arc.name: arc for arc in (rise, fall, hold)}

    def delay(name, offset):
        if offset < knees[name] - 40 * PS:
            return None
        limit = (1 + study.pushout) * relaxed[arcs[name].new]
        return limit + 0.1 * (knees[name] - offset)

    device = Device(thresholds.vdd, delay)
    delays = {arc.relaxed_key: relaxed[arc.new] for arc in arcs.values()}
    spent = []
    found = constraint.search([rise, fall, hold], finished, study, header, device, delays, tally=spent)

    # Seeded brackets round the interpolated value, the passing end first, with
    # the width of the last wave, since a search between grid points has no wave
    half = study.seed_widths[-1] * PS
    assert constraint.half_width(study, None) == half
    first = device.rounds[0]
    for name, centre in centres.items():
        assert first[name] == pytest.approx([centre + half, centre - half], abs=1e-18)
    assert first[hold.name] == pytest.approx([study.bracket_ps[1] * PS, study.bracket_ps[0] * PS], abs=1e-18)

    # Each value lies on its knee, where a later capture meets the limit
    for arc in arcs.values():
        assert 0 <= found[arc] - knees[arc.name] <= study.resolution_ps * PS

    # The tally holds the points that each search asked for
    asked = [sum(len(round_.get(arc.name, [])) for round_ in device.rounds) for arc in (rise, fall, hold)]
    assert spent == asked and all(count > 2 for count in asked)


def test_rows_are_in_library_units(header, study, cells):
    arc = Arc(cells[FLOP], "setup", True, 0.08, 0.2)
    row, = constraint.rows({arc: 61.5 * PS}, header)
    assert row == {"cell": FLOP, "pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
                   "figure": "rise_constraint", "index_1": 0.08, "index_2": 0.2, "value": pytest.approx(0.0615)}


def test_kind_without_constraints_fails(cells):
    odd = dataclasses.replace(cells[FLOP], kind="memory")
    with pytest.raises(CharacterizationError, match="memory"):
        constraint.arcs(odd, None)


# ---- Real runs -------------------------------------------------------------

class Failing:
    """The project's simulator, with one deck broken from the given call on."""

    def __init__(self, simulator, broken_call):
        self.simulator, self.broken_call, self.calls = simulator, broken_call, 0

    def batch(self, jobs):
        self.calls += 1
        if self.calls >= self.broken_call:
            kind, cell, points, outputs = jobs[0]
            broken = dataclasses.replace(points[0], measures=points[0].measures + "\nmeas tran broken find v(nonode) at=1e-10")
            jobs = [(kind, cell, [broken, *points[1:]], outputs), *jobs[1:]]
        return self.simulator.batch(jobs)


def test_simulator_failure_inside_a_search_leaves_no_value_and_no_cache(tmp_path, kit, study, header, netlists,
                                                                         cells, written):
    from taucompare.characterize.common import Ngspice
    cell = cells[LATCH]
    one = dataclasses.replace(study, workers=1, decks_per_worker=1)
    simulator = Ngspice(kit, one, header, netlists, dict(written), tmp_path / "build")
    arc = Arc(cell, "setup", True, 0.0186, 0.0186)
    failing = Failing(simulator, broken_call=3)
    with pytest.raises(SimulationError) as error:
        constraint.search([arc], {arc: 100 * PS, Arc(cell, "setup", True, 0.0186, 2.5074): 90 * PS,
                                  Arc(cell, "setup", True, 2.5074, 0.0186): 300 * PS,
                                  Arc(cell, "setup", True, 2.5074, 2.5074): 280 * PS},
                          one, header, failing, {arc.relaxed_key: 1e-9})
    assert failing.calls == 3
    assert arc.name in "\n".join(getattr(error.value, "__notes__", []))
    cached = list((tmp_path / "build" / "cache").glob("*.txt"))
    assert len(cached) == 2, cached


# ---- Waves -----------------------------------------------------------------

def test_subgrid_halves_from_the_ends():
    assert [sorted(constraint.subgrid(9, level)) for level in range(4)] == [
        [0, 8], [0, 4, 8], [0, 2, 4, 6, 8], list(range(9))]
    assert [constraint.subgrid(6, level) for level in range(4)] == [[0, 5], [0, 4, 5], [0, 2, 4, 5], list(range(6))]
    assert constraint.subgrid(2, 0) == constraint.subgrid(2, 3) == [0, 1]


@pytest.mark.parametrize("data, clock", [((0.02, 0.1, 0.3, 0.7, 1.5, 2.5), (0.02, 0.1, 0.3, 0.7, 1.5, 2.5)),
                                         ((0.02, 0.05, 0.1, 0.2, 0.4, 0.7, 1.1, 1.7, 2.5), (0.02, 0.3, 2.5))])
def test_waves_hold_each_arc_once_and_seed_from_full_subgrids(cells, study, data, clock):
    grid = dataclasses.replace(study, data_slews=data, clock_slews=clock)
    every = [arc for name in (FLOP, LATCH) for arc in constraint.arcs(cells[name], grid)]
    found = constraint.waves(every, grid)
    assert sorted(arc.name for _, wave in found for arc in wave) == sorted(arc.name for arc in every)
    assert found[0][0] == 0 and [level for level, _ in found] == sorted({level for level, _ in found})
    assert {(arc.data_slew, arc.clock_slew) for arc in found[0][1]} == {(d, c) for d in (data[0], data[-1])
                                                                        for c in (clock[0], clock[-1])}

    # Every arc of a later wave gets a seed from the waves before it
    finished = {}
    for _, wave in found:
        if finished:
            assert all(constraint.seed(arc, finished) is not None for arc in wave)
        finished |= {arc: 0.0 for arc in wave}


# ---- Relaxed delays and judged windows -------------------------------------

class Edges:
    """A simulator whose relaxed points capture, Q rising 150 ps and falling 120 ps after the reference."""

    def __init__(self, captured=True):
        self.captured = captured

    def batch(self, jobs):
        found = []
        for _, _, points, _ in jobs:
            results = {}
            for point in points:
                rising = "rise_constraint" in point.values["arc"]
                high, low = 1.2, 0.0
                delay = 150.0 if rising else 120.0
                if not self.captured:
                    results[point.index] = {"judged": {"end": low if rising else high, "peak": low if rising else high}}
                    continue
                end = high if rising else low
                results[point.index] = {"judged": {"end": end, "peak": end, "first_ps": 1000.0 + delay,
                                                   "last_ps": 1000.0 + delay, "reference_ps": 1000.0}}
            found.append(results)
        return found


def test_relaxed_delay_follows_the_value_taken(header, study, cells):
    cell = cells[FLOP]
    every = [Arc(cell, kind, rising, 0.08, 0.3) for kind in ("setup", "hold") for rising in (True, False)]
    delays = constraint.relaxed(every, study, header, Edges())
    for arc in every:
        assert delays[arc.relaxed_key] == pytest.approx((150.0 if arc.new else 120.0) * PS, rel=1e-6, abs=0)
    assert len(delays) == 2


def test_relaxed_point_that_did_not_capture_fails(header, study, cells):
    arc = Arc(cells[FLOP], "hold", True, 0.08, 0.3)
    with pytest.raises(CharacterizationError, match="relaxed point") as error:
        constraint.relaxed([arc], study, header, Edges(captured=False))
    assert "setup_rising fall_constraint at data slew 0.08 and clock slew 0.3" in str(error.value)


def test_latch_hold_is_judged_from_the_earlier_of_closing_and_data(header, study, cells):
    cell = cells[LATCH]
    for offset in (-900 * PS, 240 * PS):
        stimulus, judged = constraint.stimulus(Arc(cell, "hold", True, 0.3, 0.07), offset, study, header)
        closing, moved = stimulus.source("GATE").edges[-1], stimulus.source("D").edges[-1]
        assert judged.since == pytest.approx(min(closing.start, moved.start), abs=1e-18)
        assert judged.reference_since == pytest.approx(closing.start, abs=1e-18)
    assert moved.start > closing.start


@pytest.mark.parametrize("name, kind", [(LATCH, "setup"), (FLOP, "setup"), (FLOP, "hold")])
def test_setup_and_flip_flop_points_are_judged_from_their_reference(header, study, cells, name, kind):
    cell = cells[name]
    stimulus, judged = constraint.stimulus(Arc(cell, kind, False, 0.3, 0.07), -900 * PS, study, header)
    if cell.kind == "latch":
        assert judged.since == judged.reference_since == stimulus.source("D").edges[-1].start
    else:
        assert judged.since == judged.reference_since == stimulus.source("CLK").edges[-1].start


@pytest.mark.parametrize("name", [FLOP, LATCH])
@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_window_ends_one_settling_time_after_the_last_edge(header, study, cells, name, kind):
    cell = cells[name]
    settle = (study.settle_ns + study.settle_ns_per_pf * study.constraint_load * header.farads / 1e-12) * 1e-9
    for offset in (-900 * PS, 900 * PS):
        stimulus, judged = constraint.stimulus(Arc(cell, kind, True, 2.5074, 0.0186), offset, study, header)
        last = max(edge.start + edge.ramp for source in stimulus.sources for edge in source.edges)
        assert stimulus.stop == judged.until == pytest.approx(last + settle, abs=1e-18)


def test_settling_counts_the_load_in_picofarads(made_up_header, study, cells):
    """On the made-up header the load is 25 fF, which settles for 0.025 pF and not 25."""
    heavy = dataclasses.replace(study, constraint_load=25.0)
    settle = (study.settle_ns + study.settle_ns_per_pf * 0.025) * 1e-9
    for name in (FLOP, LATCH):
        stimulus, judged = constraint.stimulus(Arc(cells[name], "setup", True, 40.0, 250.0), 37 * PS, heavy,
                                               made_up_header)
        last = max(edge.start + edge.ramp for source in stimulus.sources for edge in source.edges)
        assert stimulus.stop == judged.until == pytest.approx(last + settle, abs=1e-18)
        assert stimulus.load == pytest.approx(25e-15, rel=1e-6, abs=0)


def test_crossings_a_femtosecond_apart_are_one(thresholds):
    assert judge(captured(250.0, first_ps=250.0 - 0.0005), JUDGED, thresholds, 400.0 * PS).passed
    assert not judge(captured(250.0, first_ps=250.0 - 0.002), JUDGED, thresholds, 400.0 * PS).passed


# Crossings at 0 and 0.001 ps lie exactly 1 fs apart, in floating point too
def test_crossings_exactly_one_femtosecond_apart_are_one(thresholds):
    for first_ps, last_ps in ((0.0, 0.001), (0.001, 0.0)):
        assert abs(last_ps * PS - first_ps * PS) == constraint.SAME_S
        assert judge(captured(last_ps, first_ps, reference_ps=-150.0), JUDGED, thresholds, 400.0 * PS).passed


def test_crossings_just_past_one_femtosecond_apart_are_two(thresholds):
    for first_ps, last_ps in ((0.0, 0.0011), (0.0011, 0.0)):
        verdict = judge(captured(last_ps, first_ps, reference_ps=-150.0), JUDGED, thresholds, 400.0 * PS)
        assert not verdict.passed and "more than once" in verdict.detail


def test_point_without_its_crossings_names_arc_and_offset(header, study, cells):
    class Bare:
        def batch(self, jobs):
            return [{point.index: {"judged": {"end": 1.2, "peak": 1.2}} for point in points}
                    for _, _, points, _ in jobs]

    arc = Arc(cells[FLOP], "setup", True, 0.08, 0.3)
    with pytest.raises(CharacterizationError, match=f"{arc.name} at offset 37.00 ps: .*first_ps"):
        constraint.simulate([(arc, 37 * PS)], study, header, Bare(), lambda arc: 1.0)


def test_arc_off_the_index_has_no_wave(cells, study):
    with pytest.raises(CharacterizationError, match="off the constraint index"):
        constraint.waves(constraint.arcs(cells[FLOP], study, [study.unseen[0]]), study)


# ---- Unresolved points by the simulator's kind -----------------------------

class Hanging(Threshold):
    """The Threshold simulator, whose Q hangs between its rails from `hung_from`
    up to the passing offset, with or without a loop that freezes."""

    def __init__(self, header, study, passing_from, hung_from, freezes, label="motis h 1 ps eps 1e-06 V"):
        super().__init__(header, study, passing_from)
        self.hung_from, self.freezes, self.label = hung_from, freezes, label

    def batch(self, jobs):
        found = super().batch(jobs)
        for (_, _, points, _), results in zip(jobs, found):
            for point in points:
                offset, name = point.values["offset"], point.values["arc"]
                if self.hung_from(name) <= offset < self.passing_from(name):
                    results[point.index] = {"judged": {"end": 0.6, "peak": 0.6}}
        return found


def unresolved_verdict():
    return constraint.Verdict(False, "Q unresolved", outcome=Outcome.UNRESOLVED)


@pytest.mark.parametrize("freezes, expected", [
    (False, (False, "Q unresolved")),
    (True,  (None, "Q unresolved under motis h 1 ps eps 1e-06 V at offset 12.0000 ps")),
])
def test_an_unresolved_point_fails_or_stops_by_the_simulator(cells, freezes, expected):
    simulator = types.SimpleNamespace(freezes=freezes, label="motis h 1 ps eps 1e-06 V")
    arc = Arc(cells[FLOP], "setup", True, 0.08, 0.07)
    assert constraint.decided(arc, 12e-12, unresolved_verdict(), simulator) == expected


@pytest.mark.parametrize("freezes", [False, True])
@pytest.mark.parametrize("outcome", [Outcome.CAPTURED, Outcome.KEPT, Outcome.RETURNED, None])
def test_a_decided_point_passes_through_under_every_rule(cells, freezes, outcome):
    simulator = types.SimpleNamespace(freezes=freezes, label="motis h 1 ps eps 0 V")
    arc = Arc(cells[FLOP], "hold", True, 0.08, 0.07)
    for passed in (True, False):
        verdict = constraint.Verdict(passed, "Q said so", outcome=outcome)
        assert constraint.decided(arc, 0.0, verdict, simulator) == (passed, "Q said so")


def test_judge_carries_the_outcome(thresholds):
    judged = Judgement("Q", True, 0.0, 1e-9, "CLK", True, 0.0, False)
    assert judge({"end": 0.6, "peak": 0.6}, judged, thresholds).outcome is Outcome.UNRESOLVED
    assert judge({"end": 0.0, "peak": 0.0}, judged, thresholds).outcome is Outcome.KEPT


def hanging_wave(cells):
    cell = cells[FLOP]
    return [Arc(cell, "setup", True, 0.0186, 0.0186), Arc(cell, "setup", False, 0.0186, 0.0186)]


def test_a_search_that_meets_an_unresolved_point_stops_and_the_others_finish(header, study, cells):
    wave = hanging_wave(cells)
    targets = {wave[0].name: 123.456 * PS, wave[1].name: -42.0 * PS}
    hung = {wave[0].name: 0.0, wave[1].name: math.inf}
    simulator = Hanging(header, study, lambda name: targets[name], lambda name: hung[name], True)
    stopped = {}
    found = constraint.search_arcs(wave, study, header, simulator, stopped=stopped)
    assert set(found) == {wave[1]} and 0 <= found[wave[1]] - targets[wave[1].name] <= study.resolution_ps * PS
    assert set(stopped) == {wave[0]}
    assert "undecided, so the search stops there" in stopped[wave[0]]
    assert "Q unresolved under motis h 1 ps eps 1e-06 V at offset" in stopped[wave[0]]


def test_a_stopped_search_raises_where_no_list_is_kept(header, study, cells):
    wave = hanging_wave(cells)
    simulator = Hanging(header, study, lambda name: 100 * PS, lambda name: 0.0, True)
    with pytest.raises(SearchError) as error:
        constraint.search_arcs(wave, study, header, simulator)
    assert set(error.value.failures) == {arc.name for arc in wave}


def test_an_unresolved_point_fails_an_ngspice_search_as_before(header, study, cells):
    wave = hanging_wave(cells)
    simulator = Hanging(header, study, lambda name: 100 * PS, lambda name: 0.0, False, "ngspice")
    stopped = {}
    found = constraint.search_arcs(wave, study, header, simulator, stopped=stopped)
    assert stopped == {}
    for arc in wave:
        assert 0 <= found[arc] - 100 * PS <= study.resolution_ps * PS
