# ----------------------------------------------------------------------------
# test_runner.py  ngspice runner, outcomes, checks and cache
# ----------------------------------------------------------------------------

import dataclasses
import os
from pathlib import Path

import pytest

from conftest import FLOP, LATCH, NS, captured_point, latch_deck, latch_point
from taucompare.characterize import delay
from taucompare.kit import Kit
from taucompare.measure import MeasureError, Outcome, delay_measures, edge_figures, outcome
from taucompare.spice.deck import Deck, Point, build
from taucompare.spice.runner import Cache, SimulationError, parse, run_deck

def flop_deck(cells, netlists, written, kit, study, header, slew, loads):
    """A clock-to-Q deck of the flip-flop, one point for each load."""
    cell = cells[FLOP]
    small = dataclasses.replace(study, slews=(slew,), loads=tuple(loads))
    points = delay.points(cell, small, header)
    return build("delay", netlists[FLOP], written[FLOP], points, cell.outputs, kit, study.section, header)


# ---- Finding A1 ------------------------------------------------------------

class CallerEnvironment(Kit):
    """The kit, but ngspice runs with whatever the caller's environment holds."""

    def environment(self, base=None):
        return dict(os.environ)


def test_psp_loads_whatever_pdk_the_caller_sets(monkeypatch, tmp_path, kit, study, header, netlists, cells,
                                               written, thresholds):
    monkeypatch.setenv("PDK", "nokit")
    deck = flop_deck(cells, netlists, written, kit, study, header, study.slews[0], study.loads[:1])
    results, record = run_deck(deck, tmp_path / "fixed", kit)
    rise, _ = edge_figures(results[0]["Q_rise"], True, thresholds)
    fall, _ = edge_figures(results[0]["Q_fall"], False, thresholds)
    assert 100e-12 < rise < 400e-12
    assert 100e-12 < fall < 400e-12
    assert not record["cached"]

    # The same deck fails when ngspice sees the caller's PDK
    with pytest.raises(SimulationError, match="exited with"):
        run_deck(deck, tmp_path / "unfixed", CallerEnvironment())
    assert "/nokit/libs.tech/ngspice/osdi/psp103.osdi" in (tmp_path / "unfixed" / "deck.log").read_text()


# ---- Finding C5 ------------------------------------------------------------

def test_one_circuit_parse_serves_every_point(tmp_path, kit, study, header, netlists, cells, written, thresholds):
    loads = study.loads[:3]
    deck = flop_deck(cells, netlists, written, kit, study, header, study.slews[0], loads)
    results, _ = run_deck(deck, tmp_path / "run", kit)

    log = (tmp_path / "run" / "deck.log").read_text().splitlines()
    assert sum(line.startswith("Circuit:") for line in log) == 1
    assert len(deck.points) == 3 and len(set(loads)) == 3

    # Each altered load must show in its own point's delays
    for tag, rising in (("Q_rise", True), ("Q_fall", False), ("Q_N_rise", True), ("Q_N_fall", False)):
        delays = [edge_figures(results[point.index][tag], rising, thresholds)[0] for point in deck.points]
        assert delays[0] < delays[1] < delays[2], tag


# ---- Finding B1 ------------------------------------------------------------

def test_outcomes_of_a_latch(tmp_path, kit, study, header, netlists, written, thresholds):
    light, heavy = study.loads[0] * header.farads, study.loads[-1] * header.farads
    points = {
        Outcome.CAPTURED:   latch_point(0, study, header, thresholds, ((0.3 * NS, 1),), light, 1.0 * NS),
        # GATE closes on Q low before D rises
        Outcome.KEPT:       latch_point(1, study, header, thresholds, ((0.5 * NS, 1),), light, 1.0 * NS,
                                        gate_fall=0.2 * NS),
        # A 0.3 ns D pulse through the open latch
        Outcome.RETURNED:   latch_point(2, study, header, thresholds, ((0.3 * NS, 1), (0.6 * NS, 0)), light, 1.2 * NS),
        # The window ends about 1 ns after D, midway along Q's slow rise at the heaviest load
        Outcome.UNRESOLVED: latch_point(3, study, header, thresholds, ((0.3 * NS, 1),), heavy, 1.3 * NS),
    }
    deck = latch_deck(list(points.values()), netlists, written, kit, study, header)
    results, _ = run_deck(deck, tmp_path / "run", kit)

    for expected, point in points.items():
        values = results[point.index]["Q_rise"]
        assert outcome(values, True, thresholds) is expected, (expected, values)
        if expected is Outcome.CAPTURED:
            rise, slew = edge_figures(values, True, thresholds)
            assert 50e-12 < rise < 400e-12 and slew > 0
        else:
            assert "delay_ps" not in values
            with pytest.raises(MeasureError):
                edge_figures(values, True, thresholds)


# ---- Failed runs -----------------------------------------------------------

UNKNOWN_NODE = """
meas tran lost find v(nowhere) at=0.5n
echo "tc 0 lost level=$&lost"
"""


def late_edge(thresholds):
    """A Q rise measured from 0.8 ns, after the only D rise, so its trigger is never found."""
    return "\n" + delay_measures(0, "late", "D", True, "Q", True, 0.8 * NS, 1.0 * NS, thresholds)


FAILED_RUNS = {
    "failed measure":      (late_edge, ("late",), "measure"),
    "missing result line": (lambda thresholds: "", ("absent",), "printed no absent line"),
    "unknown node":        (lambda thresholds: UNKNOWN_NODE, ("lost",), "no such vector"),
    "non-zero exit":       (lambda thresholds: "\nquit 3", (), "exited with 3"),
}


@pytest.mark.parametrize("name", FAILED_RUNS)
def test_failed_run_raises_and_leaves_no_cache(name, tmp_path, kit, study, header, netlists, written, thresholds):
    measures, tags, reason = FAILED_RUNS[name]
    point = captured_point(study, header, thresholds, measures(thresholds), tags)
    deck = latch_deck([point], netlists, written, kit, study, header)
    cache = Cache(tmp_path / "cache", kit)
    with pytest.raises(SimulationError, match=reason):
        run_deck(deck, tmp_path / "run", kit, cache)
    assert not (tmp_path / "cache").exists() or not any((tmp_path / "cache").iterdir())


def test_broken_netlist_line_raises(tmp_path, kit, study, header, netlists, written, thresholds):
    broken = tmp_path / f"{LATCH}.sp"
    lines = written[LATCH].read_text().splitlines()
    device = next(number for number, line in enumerate(lines) if line.startswith("X"))
    lines[device] = lines[device].replace("sg13_lv_", "sg13_nokit_")
    broken.write_text("\n".join(lines) + "\n")
    deck = latch_deck([captured_point(study, header, thresholds)], netlists, written, kit, study, header, broken)
    cache = Cache(tmp_path / "cache", kit)
    with pytest.raises(SimulationError, match="exited with"):
        run_deck(deck, tmp_path / "run", kit, cache)
    assert "unknown subckt" in (tmp_path / "run" / "deck.log").read_text()
    assert not (tmp_path / "cache").exists() or not any((tmp_path / "cache").iterdir())


# ---- Result lines ----------------------------------------------------------

def one_point_deck(*tags):
    return Deck("delay", LATCH, "", Path("unused.sp"), (Point(0, None, "", tags),))


def test_parse_reads_result_lines():
    lines = ["Note: not a result", "tc 0 Q_rise end=1.19 peak=1.2 delay_ps=167.0 slew_ps=1.7E+01", "tc 0 done"]
    assert parse(lines, one_point_deck("Q_rise")) == {0: {"Q_rise": {"end": 1.19, "peak": 1.2, "delay_ps": 167.0,
                                                                  "slew_ps": 17.0}}}


GARBLED = {
    "value with a stray unit":  ["tc 0 Q_rise end=1.19x peak=1.2", "tc 0 done"],
    "empty value":              ["tc 0 Q_rise end= peak=1.2", "tc 0 done"],
    "word without a value":     ["tc 0 Q_rise end peak=1.2", "tc 0 done"],
    "value without a key":      ["tc 0 Q_rise =1.19 peak=1.2", "tc 0 done"],
    "unexpanded vector":        ["tc 0 Q_rise end=$&q_rise_end peak=1.2", "tc 0 done"],
    "not a number":             ["tc 0 Q_rise end=nan peak=1.2", "tc 0 done"],
    "infinite":                 ["tc 0 Q_rise end=inf peak=1.2", "tc 0 done"],
    "key given twice":          ["tc 0 Q_rise end=1.19 end=0.01 peak=1.2", "tc 0 done"],
    "tag printed twice":        ["tc 0 Q_rise end=1.19 peak=1.2", "tc 0 Q_rise end=1.19 peak=1.2", "tc 0 done"],
    "unknown point":            ["tc 0 Q_rise end=1.19 peak=1.2", "tc 7 Q_rise end=1.19 peak=1.2", "tc 0 done"],
    "no done line":             ["tc 0 Q_rise end=1.19 peak=1.2"],
    "no line of a tag":         ["tc 0 done"],
    "done line with a value":   ["tc 0 Q_rise end=1.19 peak=1.2", "tc 0 done 1"],
}


@pytest.mark.parametrize("name", GARBLED)
def test_parse_refuses_garbled_lines(name):
    with pytest.raises(SimulationError):
        parse(GARBLED[name], one_point_deck("Q_rise"))


def test_parse_reads_a_row_of_bare_numbers():
    lines = ["tc 0 g3 -1.202E-11 5.28005E-06 2.5 0", "tc 0 done"]
    assert parse(lines, one_point_deck("g3")) == {0: {"g3": (-1.202e-11, 5.28005e-06, 2.5, 0.0)}}


GARBLED_ROWS = {
    "bare number, then a key":  ["tc 0 g3 1.0 end=2.0", "tc 0 done"],
    "key, then a bare number":  ["tc 0 g3 end=2.0 1.0", "tc 0 done"],
    "not a number":             ["tc 0 g3 1.0 nan 2.0", "tc 0 done"],
    "infinite":                 ["tc 0 g3 1.0 -inf", "tc 0 done"],
    "unexpanded vector":        ["tc 0 g3 $&row", "tc 0 done"],
    "number with a stray unit": ["tc 0 g3 1.0 2.0x", "tc 0 done"],
    "row printed twice":        ["tc 0 g3 1.0", "tc 0 g3 1.0", "tc 0 done"],
}


@pytest.mark.parametrize("name", GARBLED_ROWS)
def test_parse_refuses_garbled_rows_naming_the_point(name):
    with pytest.raises(SimulationError) as error:
        parse(GARBLED_ROWS[name], one_point_deck("g3"))
    assert (error.value.cell, error.value.kind, error.value.point) == (LATCH, "delay", 0)


# A point's own fault names the point, and the unknown point names none
@pytest.mark.parametrize("name, point", [("tag printed twice", 0), ("not a number", 0), ("key given twice", 0),
                                         ("no done line", 0), ("no line of a tag", 0), ("unknown point", None)])
def test_parse_names_the_failed_point(name, point):
    with pytest.raises(SimulationError) as error:
        parse(GARBLED[name], one_point_deck("Q_rise"))
    assert (error.value.cell, error.value.kind, error.value.point) == \
        ((LATCH, "delay", point) if point is not None else (None, None, None))


# ---- Cache -----------------------------------------------------------------

def test_cache_hit_is_checked_as_a_fresh_run(tmp_path, capsys, kit, study, header, netlists, written, thresholds):
    deck = latch_deck([captured_point(study, header, thresholds)], netlists, written, kit, study, header)
    cache = Cache(tmp_path / "cache", kit)
    fresh, record = run_deck(deck, tmp_path / "run", kit, cache)
    entries = list((tmp_path / "cache").iterdir())
    assert not record["cached"] and entries == [cache.path(deck)]

    hit, record = run_deck(deck, tmp_path / "again", kit, cache)
    assert record["cached"] and hit == fresh
    assert not (tmp_path / "again").exists()

    # An entry whose digest holds but whose lines lost the done line
    # is dropped, and the deck runs again
    lines = cache.get(deck)
    cache.put(deck, [line for line in lines if line != "tc 0 done"])
    again, record = run_deck(deck, tmp_path / "again", kit, cache)
    assert not record["cached"] and again == fresh
    assert (tmp_path / "again" / "deck.log").exists()
    message = capsys.readouterr().err
    assert str(entries[0]) in message and "printed no result line" in message
    assert cache.get(deck) == lines
