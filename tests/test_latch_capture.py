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
