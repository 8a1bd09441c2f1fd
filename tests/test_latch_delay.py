# ----------------------------------------------------------------------------
# test_latch_delay.py  Enable-to-Q and data-to-Q arcs of the latches
# ----------------------------------------------------------------------------

import dataclasses
import re

import pytest

from conftest import LATCH
from taucompare.characterize import delay
from taucompare.characterize.common import CharacterizationError
from taucompare.measure import Outcome, outcome
from taucompare.netlist import write_spice
from taucompare.spice.deck import build
from taucompare.spice.runner import run_deck

LOW_ENABLE = "sg13g2_dllrq_1"
LATCHES    = (LATCH, LOW_ENABLE)
PS         = 1e-12

# Opening edge and Liberty timing type of the enable of each latch
ENABLE = {LATCH: ("GATE", 1, "rising_edge"), LOW_ENABLE: ("GATE_N", 0, "falling_edge")}

# A latch of this size at a light load switches well inside these bounds
DELAY_PS      = (50, 500)
TRANSITION_PS = (5, 200)

TRIGGER = re.compile(r"meas tran (\w+)_delay trig v\((\w+)\) val=\S+ (rise|fall)=1 td=(\S+)")


@pytest.fixture(scope="module")
def one(study):
    """A slow slew and a heavy load, so that ramp, lead, gap and settling all differ."""
    return dataclasses.replace(study, slews=(study.slews[3],), loads=(study.loads[5],))


def spans(one, header):
    ramp = header.ramp(one.slews[0]) * header.seconds
    lead = header.ramp(one.lead_slew) * header.seconds
    picofarads = one.loads[0] * header.farads / 1e-12
    settle = (one.settle_ns + one.settle_ns_per_pf * picofarads) * 1e-9
    return ramp, lead, one.gap_ns * 1e-9, settle


def arc_points(cell, one, header):
    """{related pin: point} of the single slew and load."""
    points = delay.points(cell, one, header)
    assert [point.index for point in points] == [0, 1]
    return {point.values["related_pin"]: point for point in points}


def triggers(point):
    """[(tag, reference node, reference edge, since)] of the delay measures, in order."""
    return [(tag, node, edge, float(since)) for tag, node, edge, since in TRIGGER.findall(point.measures)]


def ends(edge):
    return edge.start + edge.ramp


# ---- Enable arc stimulus ---------------------------------------------------

def test_enable_arc_of_active_high_latch_writes_a_zero_first(cells, one, header):
    cell = cells[LATCH]
    point = arc_points(cell, one, header)["GATE"]
    ramp, lead, _, settle = spans(one, header)
    stimulus = point.stimulus
    assert [source.pin for source in stimulus.sources] == ["GATE", "D"]
    gate, data = stimulus.source("GATE"), stimulus.source("D")

    # Write cycle with D = 0, then open, close, open
    assert gate.initial == 0 and data.initial == 0
    assert [edge.level for edge in gate.edges] == [1, 0, 1, 0, 1]
    assert [edge.ramp for edge in gate.edges] == pytest.approx([lead, lead, ramp, lead, ramp])
    write_open, write_close, first, closing, second = gate.edges

    # D rises and falls only while the latch is closed
    assert [edge.level for edge in data.edges] == [1, 0]
    assert [edge.ramp for edge in data.edges] == pytest.approx([lead, lead])
    data_rise, data_fall = data.edges
    assert ends(write_close) < data_rise.start and ends(data_rise) < first.start
    assert ends(closing) < data_fall.start and ends(data_fall) < second.start

    # Settling after each measured opening
    assert closing.start == pytest.approx(ends(first) + settle)
    assert stimulus.stop == pytest.approx(ends(second) + settle)
    assert stimulus.load == pytest.approx(one.loads[0] * header.farads, rel=1e-6, abs=0)

    assert triggers(point) == [("Q_rise", "gate", "rise", pytest.approx(first.start, rel=1e-6, abs=0)),
                               ("Q_fall", "gate", "rise", pytest.approx(second.start, rel=1e-6, abs=0))]


def test_enable_arc_of_active_low_latch_starts_in_reset(cells, one, header):
    cell = cells[LOW_ENABLE]
    point = arc_points(cell, one, header)["GATE_N"]
    ramp, lead, _, settle = spans(one, header)
    stimulus = point.stimulus
    assert [source.pin for source in stimulus.sources] == ["GATE_N", "D", "RESET_B"]
    gate, data, reset = (stimulus.source(pin) for pin in ("GATE_N", "D", "RESET_B"))

    # Closed and in reset at t = 0, with no write cycle
    assert gate.initial == 1 and data.initial == 0 and reset.initial == 0
    assert [edge.level for edge in reset.edges] == [1]
    assert [edge.level for edge in gate.edges] == [0, 1, 0]
    assert [edge.ramp for edge in gate.edges] == pytest.approx([ramp, lead, ramp])
    first, closing, second = gate.edges

    # Released before D rises, D changes only while closed
    data_rise, data_fall = data.edges
    assert [edge.level for edge in data.edges] == [1, 0]
    assert ends(reset.edges[0]) < data_rise.start
    assert ends(data_rise) < first.start
    assert ends(closing) < data_fall.start and ends(data_fall) < second.start

    assert closing.start == pytest.approx(ends(first) + settle)
    assert stimulus.stop == pytest.approx(ends(second) + settle)
    assert triggers(point) == [("Q_rise", "gate_n", "fall", pytest.approx(first.start, rel=1e-6, abs=0)),
                               ("Q_fall", "gate_n", "fall", pytest.approx(second.start, rel=1e-6, abs=0))]


# ---- Data arc stimulus -----------------------------------------------------

@pytest.mark.parametrize("name", LATCHES)
def test_data_arc_holds_the_latch_open(cells, one, header, name):
    cell = cells[name]
    point = arc_points(cell, one, header)["D"]
    ramp, lead, _, settle = spans(one, header)
    stimulus = point.stimulus
    enable, active, _ = ENABLE[name]

    held = stimulus.source(enable)
    assert (held.initial, held.edges) == (active, ())

    # D rises and falls with the measured slew
    data = stimulus.source("D")
    assert data.initial == 0
    assert [edge.level for edge in data.edges] == [1, 0]
    assert [edge.ramp for edge in data.edges] == pytest.approx([ramp, ramp])
    data_rise, data_fall = data.edges
    assert data_fall.start == pytest.approx(ends(data_rise) + settle)
    assert stimulus.stop == pytest.approx(ends(data_fall) + settle)

    # A reset is released before D rises
    for pin, level in cell.held.items():
        source = stimulus.source(pin)
        if pin == cell.reset:
            assert source.initial == 1 - level
            assert [edge.level for edge in source.edges] == [level]
            assert ends(source.edges[0]) < data_rise.start
        else:
            assert (source.initial, source.edges) == (level, ())

    assert triggers(point) == [("Q_rise", "d", "rise", pytest.approx(data_rise.start, rel=1e-6, abs=0)),
                               ("Q_fall", "d", "fall", pytest.approx(data_fall.start, rel=1e-6, abs=0))]


@pytest.mark.parametrize("name", LATCHES)
def test_both_arcs_drive_the_same_pins(cells, study, header, name):
    points = delay.points(cells[name], study, header)
    assert len(points) == 2 * len(study.slews) * len(study.loads)
    assert [point.index for point in points] == list(range(len(points)))
    pins = {tuple(source.pin for source in point.stimulus.sources) for point in points}
    assert len(pins) == 1
    assert [point.values["related_pin"] for point in points[:2]] == [ENABLE[name][0], "D"]


# ---- Rows ------------------------------------------------------------------

def made_up_results(points, vdd):
    """Every edge captured, with a delay of 100 ps and a transition of 20 ps."""
    found = {}
    for point in points:
        found[point.index] = {}
        for tag in point.tags:
            level = vdd if tag.endswith("_rise") else 0.0
            found[point.index][tag] = {"end": level, "peak": level, "delay_ps": 100.0, "slew_ps": 20.0}
    return found


@pytest.mark.parametrize("name", LATCHES)
def test_rows_name_both_arcs(cells, study, header, name):
    cell = cells[name]
    points = delay.points(cell, study, header)
    rows = delay.reduce(cell, header, points, made_up_results(points, header.nom_voltage))
    enable, _, opening = ENABLE[name]

    arcs = {(row["pin"], row["related_pin"], row["timing_type"]) for row in rows}
    assert arcs == {("Q", enable, opening), ("Q", "D", "combinational")}
    figures = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    for _, related_pin, _ in arcs:
        chosen = [row for row in rows if row["related_pin"] == related_pin]
        assert len(chosen) == len(figures) * len(study.slews) * len(study.loads)
        assert {row["figure"] for row in chosen} == set(figures)

    # Library units, the transition between the slew thresholds scaled by the derate
    values = {row["figure"]: row["value"] for row in rows}
    assert values["cell_rise"] == pytest.approx(100 * PS / header.seconds, rel=1e-6, abs=0)
    assert values["rise_transition"] == pytest.approx(20 * PS / header.slew_derate / header.seconds, rel=1e-6, abs=0)


def test_edge_not_captured_names_the_arc(cells, study, header):
    cell = cells[LATCH]
    one = dataclasses.replace(study, slews=study.slews[:1], loads=study.loads[:1])
    points = delay.points(cell, one, header)
    results = made_up_results(points, header.nom_voltage)
    results[1]["Q_fall"] = {"end": header.nom_voltage, "peak": header.nom_voltage}
    with pytest.raises(CharacterizationError, match=r"sg13g2_dlhq_1 Q_fall from D \(combinational\)"):
        delay.reduce(cell, header, points, results)


# ---- ngspice ---------------------------------------------------------------

@pytest.mark.parametrize("name", LATCHES)
def test_both_arcs_captured_in_ngspice(tmp_path, kit, study, header, netlists, cells, written, thresholds, name):
    cell = cells[name]
    if name in written:
        netlist = written[name]
    else:
        netlist = tmp_path / f"{name}.sp"
        netlist.write_text(write_spice(netlists[name], kit.cdl))
    one = dataclasses.replace(study, slews=(study.slews[1],), loads=(study.loads[1],))
    points = delay.points(cell, one, header)
    deck = build("delay", netlists[name], netlist, points, cell.outputs, kit, study.section, header)
    results, _ = run_deck(deck, tmp_path / "run", kit)

    for point in points:
        for tag in point.tags:
            rising = tag.endswith("_rise")
            assert outcome(results[point.index][tag], rising, thresholds) is Outcome.CAPTURED, (point.values, tag)

    rows = delay.reduce(cell, header, points, results)
    for row in rows:
        picoseconds = row["value"] * header.seconds / PS
        print(f"{name} {row['pin']} from {row['related_pin']} ({row['timing_type']}) {row['figure']}: "
              f"{picoseconds:.1f} ps")
        low, high = DELAY_PS if row["figure"].startswith("cell_") else TRANSITION_PS
        assert low < picoseconds < high, row

    # Q follows D through the open latch, so it rises after D rises
    data_rise = next(row for row in rows if row["related_pin"] == "D" and row["figure"] == "cell_rise")
    assert data_rise["value"] > 0


def test_write_cycle_settles_before_a_heavy_load_opens(tmp_path, kit, study, header, netlists, cells, written):
    """At the largest load, GATE to Q of sg13g2_dlhq_1 agrees with a point whose
    gaps are 10 ns longer, so Q has left the write cycle at its rail."""
    cell = cells[LATCH]
    heavy = dataclasses.replace(study, slews=(study.slews[0],), loads=(study.loads[-1],))
    patient = dataclasses.replace(heavy, gap_ns=heavy.gap_ns + 10.0)
    figures = []
    for number, chosen in enumerate((heavy, patient)):
        point = delay.points(cell, chosen, header)[0]
        deck = build("delay", netlists[LATCH], written[LATCH], [point], cell.outputs, kit, study.section, header)
        results, _ = run_deck(deck, tmp_path / f"run{number}", kit)
        rows = delay.reduce(cell, header, [point], results)
        figures.append({row["figure"]: row["value"] * header.seconds for row in rows})
    print(f"cell_rise {figures[0]['cell_rise'] * 1e12:.1f} ps against {figures[1]['cell_rise'] * 1e12:.1f} ps")
    # Within the 2 ps of the arcs bound; a Q left halfway is hundreds of ps off
    for figure in ("cell_rise", "cell_fall"):
        assert figures[0][figure] == pytest.approx(figures[1][figure], abs=2e-12)
