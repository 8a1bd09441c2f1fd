# ----------------------------------------------------------------------------
# test_constraint_measure.py  Judged output edge of sampled waveforms
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import run_plain_deck
from sampled_edges import NS, PS, STOP, bent_edge, edge, index, printing, pwl_sources, sample_times
from taucompare.measure import ConstraintMeasure, MeasureError, Thresholds
from taucompare.spice.deck import RULE
from taucompare.spice.runner import RESULT

CLOCK_AT        = 1.0004 * NS    # edge starts off the sample grid, so crossings fall between samples
OUTPUT_AT       = 1.2004 * NS
SINCE           = 1.1 * NS
UNTIL           = 1.9 * NS
REFERENCE_SINCE = 0.95 * NS
NEAR            = 1e-4           # V, a level just inside or just past a decision
MEASURE_PS      = 0.1            # Python against ngspice .measure on the same samples, the architecture's Table 7
SENSES          = pytest.mark.parametrize("output_rising", [True, False], ids=["rise", "fall"])

# On paper: an edge that starts at 1000.4 or 1200.4 ps crosses a share s of
# the supply s x 100 ps later, on the way up, or 1 - s on the way down
REFERENCE_PS = {True: 1030.4, False: 1060.4}    # input 30% rising, 40% falling
OUTPUT_PS    = {True: 1260.4, False: 1230.4}    # output 60% rising, 70% falling


# The made-up header's thresholds all differ, so a swapped pair moves a figure.
@pytest.fixture(scope="module")
def made_up(made_up_header):
    return Thresholds.from_header(made_up_header)


def ramps(thresholds, output_rising, reference_rising=True):
    """CLK and Q, each a straight edge of 100 ps, sampled every picosecond."""
    times = sample_times()
    vdd = thresholds.vdd
    return times, {"CLK": edge(times, CLOCK_AT, reference_rising, vdd),
                   "Q":   edge(times, OUTPUT_AT, output_rising, vdd)}


def jump(volts, at, rising, vdd, width):
    """Set `width` samples after the one at `at` to the new rail, so that the
    waveform crosses a level between the samples at `at` and one later."""
    start = index(at) + 1
    volts[start:start + width] = vdd if rising else 0.0


def spec(output_rising, reference_rising=True, since=SINCE, until=UNTIL):
    return ConstraintMeasure("setup", "Q", output_rising, since, until, "CLK", reference_rising, REFERENCE_SINCE)


def output_level(thresholds, output_rising):
    return (thresholds.output_rise if output_rising else thresholds.output_fall) * thresholds.vdd


# ---- By hand ---------------------------------------------------------------

@SENSES
@pytest.mark.parametrize("reference_rising", [True, False], ids=["clock_rise", "clock_fall"])
def test_crossings_of_straight_ramps_by_hand(made_up, output_rising, reference_rising):
    times, waves = ramps(made_up, output_rising, reference_rising)
    found = spec(output_rising, reference_rising).evaluate(times, waves, made_up)

    rail = made_up.vdd if output_rising else 0.0
    assert found == pytest.approx({"end": rail, "peak": rail, "first_ps": OUTPUT_PS[output_rising],
                                   "last_ps": OUTPUT_PS[output_rising],
                                   "reference_ps": REFERENCE_PS[reference_rising]}, abs=1e-6)


@SENSES
def test_printed_holds_the_evaluated_line_under_its_tag(made_up, output_rising):
    times, waves = ramps(made_up, output_rising)
    measure = spec(output_rising)
    assert measure.tags == ("setup",)
    assert measure.printed(times, waves, made_up) == {"setup": measure.evaluate(times, waves, made_up)}


# ---- Limits ----------------------------------------------------------------

@SENSES
@pytest.mark.parametrize("inside", [True, False], ids=["inside", "outside"])
def test_end_at_the_edge_of_its_rail_band(made_up, output_rising, inside):
    vdd = made_up.vdd
    times, waves = ramps(made_up, output_rising)

    # Band edges 1.35 V rising and 0.15 V falling
    toward = 1 if output_rising else -1
    band = 0.9 * vdd if output_rising else 0.1 * vdd
    level = band + toward * (NEAR if inside else -NEAR)
    waves["Q"] = np.minimum(waves["Q"], level) if output_rising else np.maximum(waves["Q"], level)
    found = spec(output_rising).evaluate(times, waves, made_up)

    assert found["end"] == pytest.approx(level, abs=1e-12)
    assert found["peak"] == pytest.approx(level, abs=1e-12)
    if inside:
        assert found["first_ps"] == pytest.approx(OUTPUT_PS[output_rising], abs=1e-6)
    else:
        assert set(found) == {"end", "peak"}


# An end inside its band lies past the output threshold too, so the peak's own
# test never decides alone; here the peak is printed as it is and no crossing.
@SENSES
@pytest.mark.parametrize("past", [True, False], ids=["past", "short"])
def test_peak_at_the_edge_of_the_output_threshold(made_up, output_rising, past):
    times, waves = ramps(made_up, output_rising)
    toward = 1 if output_rising else -1
    level = output_level(made_up, output_rising) + toward * (NEAR if past else -NEAR)
    waves["Q"] = np.minimum(waves["Q"], level) if output_rising else np.maximum(waves["Q"], level)
    found = spec(output_rising).evaluate(times, waves, made_up)
    assert found == pytest.approx({"end": level, "peak": level}, abs=1e-12)


# Q jumps between the samples at 1150 and 1151 ps, so it crosses 0.9 V rising
# at 1150.6 ps and 1.05 V falling at 1150.3 ps.
@SENSES
@pytest.mark.parametrize("lead_ps", [0.1, -0.1], ids=["before", "after"])
def test_crossing_just_before_since_is_not_taken(made_up, output_rising, lead_ps):
    times, waves = ramps(made_up, output_rising)
    jump(waves["Q"], 1150 * PS, output_rising, made_up.vdd, width=5)
    crossing_ps = 1150.6 if output_rising else 1150.3
    since = (crossing_ps + lead_ps) * PS
    found = spec(output_rising, since=since).evaluate(times, waves, made_up)
    assert found["first_ps"] == pytest.approx(OUTPUT_PS[output_rising] if lead_ps > 0 else crossing_ps, abs=1e-6)
    assert found["last_ps"] == pytest.approx(OUTPUT_PS[output_rising], abs=1e-6)


@pytest.mark.parametrize("lead_ps", [0.1, -0.1], ids=["before", "after"])
def test_reference_crossing_just_before_its_since_is_not_taken(made_up, lead_ps):
    times, waves = ramps(made_up, True)
    waves["CLK"][index(900 * PS) + 1:index(905 * PS)] = made_up.vdd
    crossing_ps = 900.3
    measure = ConstraintMeasure("setup", "Q", True, SINCE, UNTIL, "CLK", True, (crossing_ps + lead_ps) * PS)
    found = measure.evaluate(times, waves, made_up)
    assert found["reference_ps"] == pytest.approx(REFERENCE_PS[True] if lead_ps > 0 else crossing_ps, abs=1e-6)


@SENSES
def test_glitch_before_the_edge_is_first(made_up, output_rising):
    times, waves = ramps(made_up, output_rising)
    jump(waves["Q"], 1150 * PS, output_rising, made_up.vdd, width=5)
    found = spec(output_rising).evaluate(times, waves, made_up)
    assert found["first_ps"] == pytest.approx(1150.6 if output_rising else 1150.3, abs=1e-6)
    assert found["last_ps"] == pytest.approx(OUTPUT_PS[output_rising], abs=1e-6)


# Q drops back to its old rail from 1401 to 1405 ps and leaves it again
@SENSES
def test_return_after_the_edge_is_last(made_up, output_rising):
    times, waves = ramps(made_up, output_rising)
    old = 0.0 if output_rising else made_up.vdd
    waves["Q"][index(1401 * PS):index(1405 * PS) + 1] = old
    found = spec(output_rising).evaluate(times, waves, made_up)
    assert found["first_ps"] == pytest.approx(OUTPUT_PS[output_rising], abs=1e-6)
    assert found["last_ps"] == pytest.approx(1405.6 if output_rising else 1405.3, abs=1e-6)


@SENSES
@pytest.mark.parametrize("larger_first", [True, False], ids=["larger_first", "larger_second"])
def test_peak_is_the_furthest_of_two_overshoots(made_up, output_rising, larger_first):
    times, waves = ramps(made_up, output_rising)
    toward = 1 if output_rising else -1
    rail = made_up.vdd if output_rising else 0.0
    larger, smaller = rail + toward * 0.1, rail + toward * 0.05
    waves["Q"][index(1350 * PS)] = larger if larger_first else smaller
    waves["Q"][index(1450 * PS)] = smaller if larger_first else larger
    found = spec(output_rising).evaluate(times, waves, made_up)
    assert found["peak"] == pytest.approx(larger, abs=1e-12)


# End read 0.3 ps before the last sample, 70% of the way along a last step
# of 0.1 V back from the rail
@SENSES
def test_end_in_the_last_interval_is_interpolated(made_up, output_rising):
    times, waves = ramps(made_up, output_rising)
    toward = 1 if output_rising else -1
    waves["Q"][-1] -= toward * 0.1
    found = spec(output_rising, until=STOP - 0.3 * PS).evaluate(times, waves, made_up)
    assert found["end"] == pytest.approx((made_up.vdd if output_rising else 0.0) - toward * 0.07, abs=1e-12)
    assert found["first_ps"] == pytest.approx(OUTPUT_PS[output_rising], abs=1e-6)


@SENSES
def test_end_between_samples_on_a_moving_edge_is_interpolated(made_up, output_rising):
    times, waves = ramps(made_up, output_rising)
    found = spec(output_rising, until=OUTPUT_AT + 95.5 * PS).evaluate(times, waves, made_up)
    share = 0.955 if output_rising else 0.045
    assert found["end"] == pytest.approx(share * made_up.vdd, abs=1e-12)


# Q falls from the supply to 0 V over the last interval, read from 0.5 ps to
# 0.1 ps before the last sample, so the peak is the window's start value
def test_window_in_the_last_interval_is_interpolated_at_both_ends(made_up):
    times, waves = ramps(made_up, True)
    waves["Q"][-1] = 0.0
    found = spec(True, since=STOP - 0.5 * PS, until=STOP - 0.1 * PS).evaluate(times, waves, made_up)
    assert found == pytest.approx({"end": 0.15, "peak": 0.75}, abs=1e-12)


# Q returns to the old rail at the second last sample, so its last crossing
# lies in the last interval, on past the judged window as the deck's
@SENSES
def test_last_crossing_in_the_last_interval(made_up, output_rising):
    times, waves = ramps(made_up, output_rising)
    waves["Q"][-2] = 0.0 if output_rising else made_up.vdd
    found = spec(output_rising).evaluate(times, waves, made_up)
    assert found["first_ps"] == pytest.approx(OUTPUT_PS[output_rising], abs=1e-6)
    assert found["last_ps"] == pytest.approx(1999.6 if output_rising else 1999.3, abs=1e-6)


# ---- Bad input -------------------------------------------------------------

@pytest.mark.parametrize("pin", ["Q", "CLK"])
def test_missing_waveform_fails(made_up, pin):
    times, waves = ramps(made_up, True)
    del waves[pin]
    with pytest.raises(KeyError):
        spec(True).evaluate(times, waves, made_up)


def test_reference_that_never_crosses_fails(made_up):
    times, waves = ramps(made_up, True)
    waves["CLK"] = np.zeros_like(times)
    with pytest.raises(MeasureError, match="CLK never rises"):
        spec(True).evaluate(times, waves, made_up)


def test_reference_that_crosses_only_before_its_since_fails(made_up):
    times, waves = ramps(made_up, True)
    measure = ConstraintMeasure("setup", "Q", True, SINCE, UNTIL, "CLK", True, 1.05 * NS)
    with pytest.raises(MeasureError, match="CLK never rises"):
        measure.evaluate(times, waves, made_up)


@SENSES
def test_output_at_its_rail_without_a_crossing_fails(made_up, output_rising):
    times, waves = ramps(made_up, output_rising)
    waves["Q"] = np.full_like(times, made_up.vdd if output_rising else 0.0)
    with pytest.raises(MeasureError, match=f"Q never {'rises' if output_rising else 'falls'}"):
        spec(output_rising).evaluate(times, waves, made_up)


# ---- Against ngspice's .measure --------------------------------------------
# Bent edges sampled every picosecond, given to ngspice as PWL corners, so
# that both read the same straight lines between samples.

def bent(thresholds, output_rising, reference_rising=True):
    times = sample_times()
    vdd = thresholds.vdd
    clock = bent_edge(times, 1.0437 * NS, 0.0211 * NS, vdd)
    output = bent_edge(times, 1.2437 * NS, 0.0313 * NS, vdd)
    return times, {"CLK": clock if reference_rising else vdd - clock, "Q": output if output_rising else vdd - output}


def replay(folder, kit, times, waves, measure, thresholds):
    sources = pwl_sources(times, waves)
    text = "\n".join(["* constraint measure replayed on sampled waveforms", RULE, *sources, ".control",
                      "set num_threads=1", f"tran 1p {times[-1]:.9e} 0 1p", measure.deck(0, thresholds),
                      "quit", ".endc", ".end", ""])
    log = run_plain_deck(folder, kit, text)
    lines = [RESULT.match(line.strip()) for line in log.splitlines()]
    found = [match for match in lines if match and match[2] == measure.tag]
    assert len(found) == 1, log
    return {word.split("=")[0]: float(word.split("=")[1]) for word in found[0][3].split()}


def compare(ours, theirs):
    print(f"\nPython  {ours}\nngspice {theirs}")
    assert set(ours) == set(theirs)
    for key in ours:
        if key.endswith("_ps"):
            assert abs(ours[key] - theirs[key]) <= MEASURE_PS, key
        else:
            assert abs(ours[key] - theirs[key]) <= printing(theirs[key]), key


@SENSES
@pytest.mark.parametrize("reference_rising", [True, False], ids=["clock_rise", "clock_fall"])
def test_python_against_measure_of_a_bent_edge(tmp_path, kit, made_up, output_rising, reference_rising):
    times, waves = bent(made_up, output_rising, reference_rising)
    measure = spec(output_rising, reference_rising)
    ours = measure.evaluate(times, waves, made_up)
    compare(ours, replay(tmp_path / "replay", kit, times, waves, measure, made_up))
    assert set(ours) == {"end", "peak", "first_ps", "last_ps", "reference_ps"}


# Q glitches at 1150 ps and drops back from 1401 to 1405 ps, so that its
# first and last crossings lie some 250 ps apart
@SENSES
def test_python_against_measure_of_a_glitch_and_a_return(tmp_path, kit, made_up, output_rising):
    times, waves = bent(made_up, output_rising)
    jump(waves["Q"], 1150 * PS, output_rising, made_up.vdd, width=5)
    waves["Q"][index(1401 * PS):index(1405 * PS) + 1] = 0.0 if output_rising else made_up.vdd
    measure = spec(output_rising)
    ours = measure.evaluate(times, waves, made_up)
    compare(ours, replay(tmp_path / "replay", kit, times, waves, measure, made_up))
    assert ours["last_ps"] - ours["first_ps"] > 200


# Q steps 0.1 V back from its rail over the last interval, where its end is
# read 0.3 ps before the last sample
@SENSES
def test_python_against_measure_of_an_end_in_the_last_interval(tmp_path, kit, made_up, output_rising):
    times, waves = bent(made_up, output_rising)
    waves["Q"][-1] -= 0.1 if output_rising else -0.1
    measure = spec(output_rising, since=SINCE + 0.5 * PS, until=STOP - 0.3 * PS)
    ours = measure.evaluate(times, waves, made_up)
    compare(ours, replay(tmp_path / "replay", kit, times, waves, measure, made_up))
    assert ours["end"] == pytest.approx(waves["Q"][-2] + 0.7 * (waves["Q"][-1] - waves["Q"][-2]), abs=1e-12)


@SENSES
def test_python_against_measure_of_a_last_crossing_in_the_last_interval(tmp_path, kit, made_up, output_rising):
    times, waves = bent(made_up, output_rising)
    waves["Q"][-2] = 0.0 if output_rising else made_up.vdd
    measure = spec(output_rising)
    ours = measure.evaluate(times, waves, made_up)
    compare(ours, replay(tmp_path / "replay", kit, times, waves, measure, made_up))
    assert ours["last_ps"] > 1999


# The window's far end falls between samples while Q still moves toward its
# rail, so the peak lies at the window end
@SENSES
def test_python_against_measure_of_a_peak_at_the_window_end(tmp_path, kit, made_up, output_rising):
    times, waves = bent(made_up, output_rising)
    measure = spec(output_rising, until=1.3003 * NS)
    ours = measure.evaluate(times, waves, made_up)
    compare(ours, replay(tmp_path / "replay", kit, times, waves, measure, made_up))


# As the by-hand case: Q's glitch crosses 0.1 ps on either side of `since`
@SENSES
@pytest.mark.parametrize("lead_ps", [0.1, -0.1], ids=["before", "after"])
def test_python_against_measure_of_a_crossing_next_to_since(tmp_path, kit, made_up, output_rising, lead_ps):
    times, waves = bent(made_up, output_rising)
    jump(waves["Q"], 1150 * PS, output_rising, made_up.vdd, width=5)
    crossing_ps = 1150.6 if output_rising else 1150.3
    measure = spec(output_rising, since=(crossing_ps + lead_ps) * PS)
    ours = measure.evaluate(times, waves, made_up)
    compare(ours, replay(tmp_path / "replay", kit, times, waves, measure, made_up))
