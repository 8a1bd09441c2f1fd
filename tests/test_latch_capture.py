# ----------------------------------------------------------------------------
# test_latch_capture.py  Latch capture read late, at the window end
# ----------------------------------------------------------------------------

from conftest import LATCH
from taucompare.measure import Outcome, delay_measures, edge_figures, outcome
from taucompare.spice.deck import Point, build
from taucompare.spice.runner import run_deck
from taucompare.stimulus import Edge, Source, Stimulus

NS, PS  = 1e-9, 1e-12
CLOSING = 1.0 * NS
STOP    = 2.0 * NS

# D falls this long before GATE starts to close, inside the band where the
# second review of the plan found the latch loses the held 1
BEFORE_PS = (40, 80, 120)


def hold_point(index, study, header, thresholds, before):
    """GATE open with D high since t = 0, D falls `before` ahead of closing."""
    ramp = header.ramp(study.lead_slew) * header.seconds
    gate = Source("GATE", 1, (Edge(CLOSING, ramp, 0),))
    data = Source("D", 1, (Edge(CLOSING - before, ramp, 0),))
    measures = delay_measures(index, "Q_fall", "GATE", False, "Q", False, CLOSING, STOP, thresholds)
    stimulus = Stimulus((gate, data), study.loads[0] * header.farads, STOP)
    return Point(index, stimulus, measures, ("Q_fall",), {"before": before})


def test_lost_data_reaches_q_after_one_transition(tmp_path, kit, study, header, netlists, cells, written,
                                                   thresholds):
    points = [hold_point(index, study, header, thresholds, before * PS) for index, before in enumerate(BEFORE_PS)]
    deck = build("delay", netlists[LATCH], written[LATCH], points, cells[LATCH].outputs, kit, study.section, header)
    results, _ = run_deck(deck, tmp_path / "run", kit)

    for point in points:
        values = results[point.index]["Q_fall"]

        # At the window end the latch holds the new 0, so the held 1 was lost
        assert outcome(values, False, thresholds) is Outcome.CAPTURED, (point.values, values)

        # Q crossed later than one output transition after GATE, where a read would still see the 1
        delay, transition = edge_figures(values, False, thresholds)
        print(f"D falling {point.values['before'] / PS:.0f} ps before closing: Q falls {delay / PS:.1f} ps "
              f"after GATE, output transition {transition / PS:.1f} ps")
        assert delay > transition, point.values


# ---- Capture rule ----------------------------------------------------------

def test_capture_rule_fails_lost_data(tmp_path, kit, study, header, netlists, cells, written):
    """The same band of D falling before closing, judged by the capture rule at
    the window end, fails as a hold point of sg13g2_dlhq_1."""
    from taucompare.characterize.common import Ngspice
    from taucompare.characterize.constraint import Arc, simulate

    simulator = Ngspice(kit, study, header, netlists, dict(written), tmp_path / "build")
    arc = Arc(cells[LATCH], "hold", False, study.data_slews[0], study.clock_slews[0])
    requests = [(arc, -before * PS) for before in (36, *BEFORE_PS, 140)]
    verdicts = simulate(requests, study, header, simulator, lambda arc: None)
    for (_, offset), verdict in zip(requests, verdicts):
        print(f"D falling {-offset / PS:.0f} ps before closing: {verdict.detail}")
        assert not verdict.passed
        assert verdict.detail.split()[1] in ("captured", "returned")
