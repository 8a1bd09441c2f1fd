# ----------------------------------------------------------------------------
# test_measure.py  Point outcomes, edge figures and deck measures
# ----------------------------------------------------------------------------

import re

import pytest

from taucompare.measure import RAIL_BAND, MeasureError, Outcome, Thresholds, delay_measures, edge_figures, outcome

STEP = 1e-6    # volts by which a value lies inside or past a limit


# The made-up Liberty's output thresholds and derate differ from each other
# and from 50% and 1, so an output crossing taken from the wrong edge shows.
@pytest.fixture(scope="module")
def limits(made_up_header):
    """Thresholds, rail band, and the crossing levels of a rising and a falling output."""
    thresholds = Thresholds.from_header(made_up_header)
    vdd = thresholds.vdd
    return thresholds, RAIL_BAND * vdd, thresholds.output_rise * vdd, thresholds.output_fall * vdd


# ---- Outcomes --------------------------------------------------------------

def test_rail_band_is_tenth_of_supply():
    assert RAIL_BAND == 0.10


def rising_cases(vdd, band, cross):
    return {
        # case                          end                    peak            outcome
        "captured_inside_band":         (vdd - band + STEP,    vdd,            Outcome.CAPTURED),
        "captured_past_band":           (vdd - band - STEP,    vdd,            Outcome.UNRESOLVED),
        "kept_inside_band":             (band - STEP,          cross - STEP,   Outcome.KEPT),
        "kept_past_band":               (band + STEP,          cross - STEP,   Outcome.UNRESOLVED),
        "returned_just_across":         (band - STEP,          cross + STEP,   Outcome.RETURNED),
        "returned_past_band":           (band + STEP,          cross + STEP,   Outcome.UNRESOLVED),
        "mid_rail":                     (vdd / 2,              vdd / 2,        Outcome.UNRESOLVED),
    }


def falling_cases(vdd, band, cross):
    return {
        "captured_inside_band":         (band - STEP,          0.0,            Outcome.CAPTURED),
        "captured_past_band":           (band + STEP,          0.0,            Outcome.UNRESOLVED),
        "kept_inside_band":             (vdd - band + STEP,    cross + STEP,   Outcome.KEPT),
        "kept_past_band":               (vdd - band - STEP,    cross + STEP,   Outcome.UNRESOLVED),
        "returned_just_across":         (vdd - band + STEP,    cross - STEP,   Outcome.RETURNED),
        "returned_past_band":           (vdd - band - STEP,    cross - STEP,   Outcome.UNRESOLVED),
        "mid_rail":                     (vdd / 2,              vdd / 2,        Outcome.UNRESOLVED),
    }


OUTCOME_CASES = ("captured_inside_band", "captured_past_band", "kept_inside_band", "kept_past_band",
                 "returned_just_across", "returned_past_band", "mid_rail")


@pytest.mark.parametrize("case", OUTCOME_CASES)
def test_rising_outcome(limits, case):
    thresholds, band, cross, _ = limits
    end, peak, expected = rising_cases(thresholds.vdd, band, cross)[case]
    assert outcome({"end": end, "peak": peak}, True, thresholds) is expected


@pytest.mark.parametrize("case", OUTCOME_CASES)
def test_falling_outcome(limits, case):
    thresholds, band, _, cross = limits
    end, peak, expected = falling_cases(thresholds.vdd, band, cross)[case]
    assert outcome({"end": end, "peak": peak}, False, thresholds) is expected


def test_rise_at_new_rail_without_crossing_fails(limits):
    thresholds, band, cross, _ = limits
    with pytest.raises(MeasureError, match="without crossing"):
        outcome({"end": thresholds.vdd - band + STEP, "peak": cross - STEP}, True, thresholds)


def test_fall_at_new_rail_without_crossing_fails(limits):
    thresholds, band, _, cross = limits
    with pytest.raises(MeasureError, match="without crossing"):
        outcome({"end": band - STEP, "peak": cross + STEP}, False, thresholds)


@pytest.mark.parametrize("values", [{"peak": 0.0}, {"end": 0.0}, {}], ids=["no_end", "no_peak", "neither"])
def test_missing_value_fails(limits, values):
    with pytest.raises(MeasureError, match="end level and its peak"):
        outcome(values, True, limits[0])


def test_unreadable_end_fails(limits):
    with pytest.raises(MeasureError, match="unreadable"):
        outcome({"end": float("nan"), "peak": 0.0}, True, limits[0])


# ---- Edge figures ----------------------------------------------------------

def captured(thresholds, rising, **figures):
    end = thresholds.vdd if rising else 0.0
    return {"end": end, "peak": end, **figures}


def test_edge_figures_of_captured_edge(limits):
    thresholds = limits[0]
    delay, slew = edge_figures(captured(thresholds, False, delay_ps=123.0, slew_ps=45.0), False, thresholds)
    assert delay == pytest.approx(123.0e-12)
    assert slew == pytest.approx(45.0e-12 / thresholds.derate)


def test_edge_figures_divide_slew_by_derate(limits):
    thresholds = limits[0]
    assert thresholds.derate == 0.6
    _, slew = edge_figures(captured(thresholds, True, delay_ps=100.0, slew_ps=42.0), True, thresholds)
    assert slew == pytest.approx(70.0e-12)


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_edge_figures_of_kept_edge_fail(limits, rising):
    thresholds = limits[0]
    old = 0.0 if rising else thresholds.vdd
    with pytest.raises(MeasureError, match="kept, not captured"):
        edge_figures({"end": old, "peak": old}, rising, thresholds)


def test_edge_figures_of_unresolved_edge_fail(limits):
    thresholds = limits[0]
    with pytest.raises(MeasureError, match="unresolved, not captured"):
        edge_figures({"end": thresholds.vdd / 2, "peak": thresholds.vdd}, True, thresholds)


def test_edge_figures_without_delay_fail(limits):
    thresholds = limits[0]
    with pytest.raises(MeasureError, match="no delay or slew"):
        edge_figures(captured(thresholds, True, slew_ps=40.0), True, thresholds)


def test_edge_figures_with_zero_slew_fail(limits):
    thresholds = limits[0]
    with pytest.raises(MeasureError, match="not positive"):
        edge_figures(captured(thresholds, True, delay_ps=100.0, slew_ps=0.0), True, thresholds)


# ---- Deck measures ---------------------------------------------------------

def rendered(thresholds, output_rising):
    tag = "Q_rise" if output_rising else "Q_fall"
    return tag, delay_measures(3, tag, "CLK", True, "Q", output_rising, 1e-9, 3e-9, thresholds)


def test_end_band_follows_output_edge(limits):
    thresholds = limits[0]
    _, rise = rendered(thresholds, True)
    _, fall = rendered(thresholds, False)
    band = RAIL_BAND * thresholds.vdd
    assert re.search(rf"if Q_rise_end > {thresholds.vdd - band:.6g}\s*$", rise, re.M)
    assert re.search(rf"if Q_fall_end < {band:.6g}\s*$", fall, re.M)
    assert "meas tran Q_rise_peak max" in rise and "meas tran Q_fall_peak min" in fall
