# ----------------------------------------------------------------------------
# test_measure.py  Point outcomes, edge figures and deck measures
# ----------------------------------------------------------------------------

import math
import re

import numpy as np
import pytest

from taucompare.measure import (RAIL_BAND, MeasureError, Outcome, Thresholds, crossings, delay_measures,
                                edge_figures, first_crossing, outcome)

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


# A value exactly on a limit counts as inside it. A falling output ends
# toward 0 V, where the band's edge and the crossing level are exact floats.
def test_end_exactly_on_band_captures(limits):
    thresholds, band, _, _ = limits
    assert outcome({"end": band, "peak": 0.0}, False, thresholds) is Outcome.CAPTURED


def test_end_exactly_on_band_keeps(limits):
    thresholds, band, cross, _ = limits
    assert outcome({"end": band, "peak": cross - STEP}, True, thresholds) is Outcome.KEPT


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_peak_exactly_on_threshold_crosses(limits, rising):
    thresholds, _, rise_level, fall_level = limits
    if rising:
        values = {"end": thresholds.vdd, "peak": rise_level}
    else:
        values = {"end": 0.0, "peak": fall_level}
    assert outcome(values, rising, thresholds) is Outcome.CAPTURED


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_peak_exactly_on_threshold_returns(limits, rising):
    thresholds, _, rise_level, fall_level = limits
    if rising:
        values = {"end": 0.0, "peak": rise_level}
    else:
        values = {"end": thresholds.vdd, "peak": fall_level}
    assert outcome(values, rising, thresholds) is Outcome.RETURNED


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
    assert delay == pytest.approx(123.0e-12, rel=1e-6, abs=0)
    assert slew == pytest.approx(45.0e-12 / thresholds.derate, rel=1e-6, abs=0)


def test_edge_figures_divide_slew_by_derate(limits):
    thresholds = limits[0]
    assert thresholds.derate == 0.6
    _, slew = edge_figures(captured(thresholds, True, delay_ps=100.0, slew_ps=42.0), True, thresholds)
    assert slew == pytest.approx(70.0e-12, rel=1e-6, abs=0)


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


# ---- Crossings of sampled waveforms ----------------------------------------
# A ramp from 0.2 V at 1 ps to 1.0 V at 3 ps, and back to 0.2 V at 5 ps, so
# that 0.6 V lies halfway along each slope at 2 ps and 4 ps.

TIMES = np.array([0.0, 1.0, 3.0, 5.0]) * 1e-12
VOLTS = np.array([0.2, 0.2, 1.0, 0.2])


def test_crossings_by_hand():
    found, rising = crossings(TIMES, VOLTS, 0.6)
    assert found == pytest.approx([2e-12, 4e-12], abs=1e-24)
    assert list(rising) == [True, False]


def test_crossing_off_the_middle_by_hand():
    # 0.4 V lies a quarter along the rising slope and three quarters along the falling one
    found, _ = crossings(TIMES, VOLTS, 0.4)
    assert found == pytest.approx([1.5e-12, 4.5e-12], abs=1e-24)


@pytest.mark.parametrize("rising, wanted", [(True, 2e-12), (False, 4e-12)], ids=["rise", "fall"])
def test_first_crossing_takes_its_own_direction(rising, wanted):
    assert first_crossing(TIMES, VOLTS, 0.6, rising) == pytest.approx(wanted, abs=1e-24)


@pytest.mark.parametrize("volts, rise, fall", [
    ([0.0, 1.0, 0.0, 1.0, 0.0, 0.0], 0.5e-12, 1.5e-12),
    ([1.0, 0.0, 1.0, 0.0, 1.0, 1.0], 1.5e-12, 0.5e-12),
], ids=["rise_first", "fall_first"])
def test_first_crossing_takes_the_earliest_of_each_direction(volts, rise, fall):
    times = np.arange(6) * 1e-12
    assert first_crossing(times, np.array(volts), 0.5, True) == pytest.approx(rise, abs=1e-24)
    assert first_crossing(times, np.array(volts), 0.5, False) == pytest.approx(fall, abs=1e-24)


# tests/test_level1_chain.py gives these samples to ngspice's .measure, which
# finds the same crossings, and none at all where the waveform starts on the level.
ON_LEVEL = {
    # case                  samples at 0, 1, 2 and 3 ps   crossings (ps)       rising
    "rise_through":         ([0.0, 0.5, 1.0, 0.0],         [1.0, 2.5],          [True, False]),
    "fall_through":         ([1.0, 0.5, 0.0, 1.0],         [1.0, 2.5],          [False, True]),
    "fall_onto":            ([1.0, 0.5, 0.5, 0.5],         [1.0],               [False]),
    "fall_onto_and_on":     ([1.0, 0.5, 0.5, 0.0],         [1.0],               [False]),
    "touch_from_below":     ([0.0, 0.5, 0.0, 0.0],         [1.0, 1.0],          [True, False]),
    "touch_from_above":     ([1.0, 0.5, 1.0, 1.0],         [1.0, 1.0],          [False, True]),
    "start_on_the_level":   ([0.5, 0.5, 1.0, 0.0],         [2.5],               [False]),
    "always_on_the_level":  ([0.5, 0.5, 0.5, 0.5],         [],                  []),
}


@pytest.mark.parametrize("volts, wanted, rising", ON_LEVEL.values(), ids=ON_LEVEL.keys())
def test_sample_on_the_level_crosses_as_ngspice_does(volts, wanted, rising):
    found, direction = crossings(np.arange(4) * 1e-12, np.array(volts), 0.5)
    assert list(found * 1e12) == pytest.approx(wanted, abs=1e-9)
    assert list(direction) == rising


@pytest.mark.parametrize("level", [0.2 - 1e-9, 1.0 + 1e-9], ids=["below", "above"])
def test_level_just_outside_the_swing_is_never_crossed(level):
    assert len(crossings(TIMES, VOLTS, level)[0]) == 0
    with pytest.raises(MeasureError, match="never rises"):
        first_crossing(TIMES, VOLTS, level, True)


def test_level_just_inside_the_swing_is_crossed():
    assert len(crossings(TIMES, VOLTS, 1.0 - 1e-9)[0]) == 2


@pytest.mark.parametrize("times, volts, level, named", [
    (TIMES[:1], VOLTS[:1], 0.6, "at least two"),
    (TIMES, VOLTS[:3], 0.6, "as many times"),
    (TIMES[::-1], VOLTS, 0.6, "do not rise"),
    (np.array([0.0, 1e-12, 1e-12, 2e-12]), VOLTS, 0.6, "do not rise"),
    (TIMES, np.array([0.2, math.nan, 1.0, 0.2]), 0.6, "not a finite number"),
    (TIMES, VOLTS, math.inf, "not a finite number"),
], ids=["one_sample", "lengths", "falling_times", "repeated_time", "nan", "infinite_level"])
def test_garbled_waveform_fails(times, volts, level, named):
    with pytest.raises(MeasureError, match=named):
        crossings(times, volts, level)
