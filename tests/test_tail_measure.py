# ----------------------------------------------------------------------------
# test_tail_measure.py  Output and loop pair of sampled tail points
# ----------------------------------------------------------------------------

from types import SimpleNamespace

import numpy as np
import pytest

from conftest import run_plain_deck
from sampled_edges import (EDGE, NS, PS, SAMPLE, STOP, bent_edge, edge, index, printing, pwl_sources,
                           sample_times)
from taucompare.characterize.metastability import PAIR_TAG, TAG, DataEdge, TailMeasure, output_tag
from taucompare.measure import MeasureError, Thresholds
from taucompare.spice.deck import INSTANCE, RULE
from taucompare.spice.runner import RESULT

CLOCK_AT   = 1.0004 * NS    # edges start off the sample grid, so crossings fall between samples
PAIR_AT    = 1.1004 * NS
OUTPUT_AT  = 1.2004 * NS
UNTIL      = 1.9 * NS
PAIR_UNTIL = 1.5 * NS
LOOP       = ("master", "master_b")
NEAR       = 1e-4           # V, a level just inside or just past a decision
MEASURE_PS = 0.1            # Python against ngspice .measure on the same samples, the architecture's Table 7
REPLAY_AT  = 1.03 * NS      # planned reference crossing, 4.76 ps ahead of the bent clock's
FUNCTION   = {"Q": "IQ", "Q_N": "IQN"}
BOTH       = ("Q", "Q_N")
Q          = output_tag("Q")

# Q follows the data edge and Q_N, the inverted output, goes the other way.
# The loop pair ends positive where the data rises.
DATA   = pytest.mark.parametrize("data_rising", [True, False], ids=["rise", "fall"])
CELLS  = pytest.mark.parametrize("outputs", [("Q",), ("Q_N",), BOTH], ids=["Q", "Q_N", "Q_and_Q_N"])
SENSES = pytest.mark.parametrize("output_rising", [True, False], ids=["rise", "fall"])

# On paper: an edge that starts at 1000.4, 1100.4 or 1200.4 ps crosses a share
# s of its swing s x 100 ps later. An output's levels are the far slew
# thresholds, 80% for the upper and 20% for the lower, crossed either way.
REFERENCE_PS = {True: 1030.4, False: 1060.4}    # input 30% rising, 40% falling
OUTPUT_PS    = {True:  {"upper": 1280.4, "lower": 1220.4},
                False: {"upper": 1220.4, "lower": 1280.4}}
PAIR_PS      = 1175.4                           # -1.5 to +1.5 V passes +0.75 V three quarters of the way


# The made-up header's thresholds all differ, so a swapped pair moves a figure.
@pytest.fixture(scope="module")
def made_up(made_up_header):
    return Thresholds.from_header(made_up_header)


def made_up_cell(outputs=("Q",)):
    return SimpleNamespace(name="nokit_flop", kind="flip-flop", clock="CLK", data="D", outputs=outputs,
                           storage={"state": ["IQ", "IQN"]}, function={output: FUNCTION[output] for output in outputs},
                           loop=LOOP)


def rises(output, rising):
    """Whether an output rises where Q rises with `rising`."""
    return rising != (FUNCTION[output] == "IQN")


def spec(data_rising=True, outputs=("Q",), reference_rising=True, reference_at=None, until=UNTIL,
         pair_until=PAIR_UNTIL):
    reference_at = REFERENCE_PS[reference_rising] * PS if reference_at is None else reference_at
    return TailMeasure(DataEdge(made_up_cell(outputs), data_rising), reference_rising, reference_at, until,
                       pair_until)


def loop_nets(pair, vdd):
    return {LOOP[0]: vdd / 2 + pair / 2, LOOP[1]: vdd / 2 - pair / 2}


def ramps(thresholds, rising, pair_positive, reference_rising=True, outputs=("Q",)):
    """CLK, the outputs and the loop pair, each a straight edge of 100 ps sampled
    every picosecond. Q rises where `rising`, and the pair swings across both
    rails to the stored value."""
    times = sample_times()
    vdd = thresholds.vdd
    pair = np.interp(times, [PAIR_AT, PAIR_AT + EDGE], [-vdd, vdd]) * (1 if pair_positive else -1)
    return times, {"CLK": edge(times, CLOCK_AT, reference_rising, vdd),
                   **{output: edge(times, OUTPUT_AT, rises(output, rising), vdd) for output in outputs},
                   **loop_nets(pair, vdd)}


def pair_of(waves):
    return waves[LOOP[0]] - waves[LOOP[1]]


def set_pair(waves, pair, vdd):
    waves.update(loop_nets(pair, vdd))


def check(found, expected):
    assert set(found) == set(expected)
    for tag, values in expected.items():
        assert found[tag] == pytest.approx(values, abs=1e-6), tag


# ---- By hand ---------------------------------------------------------------

@DATA
@CELLS
def test_tail_of_straight_ramps_by_hand(made_up, data_rising, outputs):
    vdd = made_up.vdd
    times, waves = ramps(made_up, data_rising, data_rising, outputs=outputs)
    found = spec(data_rising, outputs).printed(times, waves, made_up)

    expected = {TAG:                {"reference_ps": REFERENCE_PS[True]},
                PAIR_TAG:           {"end": vdd if data_rising else -vdd, "high": vdd, "low": -vdd},
                f"{PAIR_TAG}_last": {"at_ps": PAIR_PS}}
    for output in outputs:
        rising = rises(output, data_rising)
        tag = output_tag(output)
        expected[tag]            = {"end": vdd if rising else 0.0, "high": vdd, "low": 0.0}
        expected[f"{tag}_upper"] = {"at_ps": OUTPUT_PS[rising]["upper"]}
        expected[f"{tag}_lower"] = {"at_ps": OUTPUT_PS[rising]["lower"]}
    check(found, expected)


def test_falling_reference_crosses_at_its_own_threshold(made_up):
    times, waves = ramps(made_up, True, True, reference_rising=False)
    found = spec(reference_rising=False).printed(times, waves, made_up)
    assert found[TAG]["reference_ps"] == pytest.approx(REFERENCE_PS[False], abs=1e-6)


def test_tags_are_the_lines_that_the_point_must_print():
    assert spec().tags == (TAG, "tail_Q", PAIR_TAG)


def test_cell_with_two_outputs_prints_the_lines_of_both(made_up, made_up_header):
    measure = spec(outputs=BOTH)
    times, waves = ramps(made_up, True, True, outputs=BOTH)
    found = measure.printed(times, waves, made_up)
    deck = measure.deck(0, made_up_header)

    assert measure.tags == (TAG, "tail_Q", "tail_Q_N", PAIR_TAG)
    for output in BOTH:
        tag = output_tag(output)
        assert f"v({output.lower()})" in deck
        for line in (tag, f"{tag}_upper", f"{tag}_lower"):
            assert line in found
            assert f'echo "tc 0 {line} ' in deck


# ---- Limits ----------------------------------------------------------------

# Q steps from its old rail to just short of or just past one level between
# the samples at 1250 and 1251 ps, so that its range spans the level or not
@SENSES
@pytest.mark.parametrize("name", ["upper", "lower"])
@pytest.mark.parametrize("past", [True, False], ids=["past", "short"])
def test_range_at_the_edge_of_a_level(made_up, output_rising, name, past):
    t = made_up
    levels = {"upper": t.upper_rise * t.vdd, "lower": t.lower_fall * t.vdd}
    times, waves = ramps(made_up, output_rising, output_rising)
    toward = 1 if output_rising else -1
    old = 0.0 if output_rising else t.vdd
    stop = levels[name] + toward * (NEAR if past else -NEAR)
    waves["Q"] = np.where(times > 1250.5 * PS, stop, old)
    found = spec(output_rising).printed(times, waves, made_up)

    assert found[Q]["high" if output_rising else "low"] == pytest.approx(stop, abs=1e-12)
    assert (f"{Q}_{name}" in found) == past
    if past:
        at_ps = 1250 + (levels[name] - old) / (stop - old)
        assert found[f"{Q}_{name}"]["at_ps"] == pytest.approx(at_ps, abs=1e-6)


@pytest.mark.parametrize("positive", [True, False], ids=["positive", "negative"])
@pytest.mark.parametrize("inside", [True, False], ids=["outside_half", "inside_half"])
def test_pair_end_at_the_edge_of_half_the_supply(made_up, positive, inside):
    vdd = made_up.vdd
    times, waves = ramps(made_up, positive, positive)
    sign = 1 if positive else -1
    stop = sign * (0.5 * vdd + (NEAR if inside else -NEAR))

    # A step back toward 0 V from 1300 ps, which leaves the outward crossing alone
    pair = pair_of(waves)
    pair[index(1300 * PS):] = stop
    set_pair(waves, pair, vdd)
    found = spec(positive).printed(times, waves, made_up)

    assert found[PAIR_TAG]["end"] == pytest.approx(stop, abs=1e-12)
    assert (f"{PAIR_TAG}_last" in found) == inside
    if inside:
        assert found[f"{PAIR_TAG}_last"]["at_ps"] == pytest.approx(PAIR_PS, abs=1e-6)


# Q jumps to its new rail between the samples at 1030 and 1031 ps and enters
# that rail's far slew band at 1030.8 ps, 1.2 V rising or 0.3 V falling.
# Where that lies before `since`, Q starts the window inside the band.
@SENSES
@pytest.mark.parametrize("lead_ps", [0.1, -0.1], ids=["before", "after"])
def test_crossing_just_before_since_is_not_taken(made_up, output_rising, lead_ps):
    vdd = made_up.vdd
    times, waves = ramps(made_up, output_rising, output_rising)
    new, old = (vdd, 0.0) if output_rising else (0.0, vdd)
    waves["Q"] = np.where(times > 1030.5 * PS, new, old)
    crossing_ps = 1030.8
    band = f"{Q}_{'upper' if output_rising else 'lower'}"
    since = (crossing_ps + lead_ps) * PS
    found = spec(output_rising, reference_at=since).printed(times, waves, made_up)

    start = np.interp(since, times, waves["Q"])
    assert found[Q]["low" if output_rising else "high"] == pytest.approx(start, abs=1e-12)
    if lead_ps > 0:
        assert band not in found
    else:
        assert found[band]["at_ps"] == pytest.approx(crossing_ps, abs=1e-6)


@pytest.mark.parametrize("lead_ps", [0.1, -0.1], ids=["before", "after"])
def test_reference_crossing_just_before_its_since_is_not_taken(made_up, lead_ps):
    times, waves = ramps(made_up, True, True)
    waves["CLK"][index(985 * PS) + 1:index(990 * PS)] = made_up.vdd
    crossing_ps = 985.3

    # The reference is looked for from 10 ps ahead of the planned crossing
    found = spec(reference_at=(crossing_ps + lead_ps + 10) * PS).printed(times, waves, made_up)
    assert found[TAG]["reference_ps"] == pytest.approx(REFERENCE_PS[True] if lead_ps > 0 else crossing_ps, abs=1e-6)


# The pair swaps sign between the samples at 1400 and 1401 ps, passing half
# the supply inward at 1400.25 ps; the loop opens just before or after that.
@pytest.mark.parametrize("positive", [True, False], ids=["positive", "negative"])
@pytest.mark.parametrize("lead_ps", [0.1, -0.1], ids=["until_before", "until_after"])
def test_pair_crossing_just_after_its_window_is_not_taken(made_up, positive, lead_ps):
    vdd = made_up.vdd
    times, waves = ramps(made_up, positive, positive)
    pair = pair_of(waves)
    pair[index(1401 * PS):] *= -1
    set_pair(waves, pair, vdd)
    found = spec(positive, pair_until=(1400.25 - lead_ps) * PS).printed(times, waves, made_up)

    sign = 1 if positive else -1
    if lead_ps > 0:
        assert found[PAIR_TAG]["end"] == pytest.approx(sign * (vdd - 3 * 0.15), abs=1e-12)
        assert found[f"{PAIR_TAG}_last"]["at_ps"] == pytest.approx(PAIR_PS, abs=1e-6)
    else:
        assert found[PAIR_TAG]["end"] == pytest.approx(sign * (vdd - 3 * 0.35), abs=1e-12)
        assert f"{PAIR_TAG}_last" not in found


@SENSES
@pytest.mark.parametrize("larger_first", [True, False], ids=["larger_first", "larger_second"])
def test_range_holds_the_furthest_of_two_excursions(made_up, output_rising, larger_first):
    vdd = made_up.vdd
    times, waves = ramps(made_up, output_rising, output_rising)
    toward = 1 if output_rising else -1
    rail = vdd if output_rising else 0.0
    larger, smaller = rail + toward * 0.1, rail + toward * 0.05
    waves["Q"][index(1350 * PS)] = larger if larger_first else smaller
    waves["Q"][index(1450 * PS)] = smaller if larger_first else larger

    # The pair's excursions past its rails, on the side it ends at
    pair = pair_of(waves)
    pair[index(1300 * PS)] = toward * (vdd + (0.2 if larger_first else 0.1))
    pair[index(1400 * PS)] = toward * (vdd + (0.1 if larger_first else 0.2))
    set_pair(waves, pair, vdd)
    found = spec(output_rising).printed(times, waves, made_up)

    assert found[Q]["high" if output_rising else "low"] == pytest.approx(larger, abs=1e-12)
    assert found[PAIR_TAG]["high" if output_rising else "low"] == pytest.approx(toward * (vdd + 0.2), abs=1e-12)


# Q drops to 0 V at 1401 ps and either rises again at 1406 ps, so that its
# last crossing is a rise, or stays there, so that it is a fall
@pytest.mark.parametrize("comes_back", [True, False], ids=["comes_back", "stays"])
def test_last_crossing_in_either_direction(made_up, comes_back):
    times, waves = ramps(made_up, True, True)
    waves["Q"][index(1401 * PS):index(1405 * PS) + 1 if comes_back else None] = 0.0
    found = spec().printed(times, waves, made_up)

    # 1.2 and 0.3 V lie 0.8 and 0.2 of the way up, 0.2 and 0.8 down
    if comes_back:
        expected = {"upper": 1405.8, "lower": 1405.2}
    else:
        expected = {"upper": 1400.2, "lower": 1400.8}
    for name, at_ps in expected.items():
        assert found[f"{Q}_{name}"]["at_ps"] == pytest.approx(at_ps, abs=1e-6), name


# The pair comes back to 0 V from 1300 to 1305 ps and leaves again, passing
# half the supply halfway from the sample at 1305 ps
@pytest.mark.parametrize("positive", [True, False], ids=["positive", "negative"])
def test_pair_that_returns_once_leaves_last(made_up, positive):
    vdd = made_up.vdd
    times, waves = ramps(made_up, positive, positive)
    pair = pair_of(waves)
    pair[index(1301 * PS):index(1305 * PS) + 1] = 0.0
    set_pair(waves, pair, vdd)
    found = spec(positive).printed(times, waves, made_up)
    assert found[f"{PAIR_TAG}_last"]["at_ps"] == pytest.approx(1305.5, abs=1e-6)


# Both ends read 0.3 ps before the last sample, 70% of the way along a last
# step of 0.1 V back from the rail
@SENSES
def test_ends_in_the_last_interval_are_interpolated(made_up, output_rising):
    vdd = made_up.vdd
    times, waves = ramps(made_up, output_rising, output_rising)
    toward = 1 if output_rising else -1
    waves["Q"][-1] -= toward * 0.1
    pair = pair_of(waves)
    pair[-1] -= toward * 0.1
    set_pair(waves, pair, vdd)
    found = spec(output_rising, until=STOP - 0.3 * PS, pair_until=STOP - 0.3 * PS).printed(times, waves, made_up)

    assert found[Q]["end"] == pytest.approx((vdd if output_rising else 0.0) - toward * 0.07, abs=1e-12)
    assert found[PAIR_TAG]["end"] == pytest.approx(toward * (vdd - 0.07), abs=1e-12)


@SENSES
def test_ends_between_samples_on_moving_edges_are_interpolated(made_up, output_rising):
    vdd = made_up.vdd
    times, waves = ramps(made_up, output_rising, output_rising)
    measure = spec(output_rising, until=OUTPUT_AT + 95.5 * PS, pair_until=PAIR_AT + 50.5 * PS)
    found = measure.printed(times, waves, made_up)

    toward = 1 if output_rising else -1
    assert found[Q]["end"] == pytest.approx((0.955 if output_rising else 0.045) * vdd, abs=1e-12)
    assert found[PAIR_TAG]["end"] == pytest.approx(toward * 0.01 * vdd, abs=1e-12)
    assert f"{PAIR_TAG}_last" not in found


# CLK jumps between the samples at 1992 and 1993 ps and Q falls from the
# supply to 0 V over the last interval, read from 0.5 ps to 0.1 ps before the
# last sample, so its range is the window's two interpolated ends
def test_window_in_the_last_interval_is_interpolated_at_both_ends(made_up):
    vdd = made_up.vdd
    times, waves = ramps(made_up, False, False)
    waves["CLK"] = np.where(times > 1992.5 * PS, vdd, 0.0)
    waves["Q"] = np.where(times < STOP - SAMPLE / 2, vdd, 0.0)
    found = spec(False, reference_at=STOP - 0.5 * PS, until=STOP - 0.1 * PS).printed(times, waves, made_up)

    assert found[TAG] == pytest.approx({"reference_ps": 1992.3}, abs=1e-6)
    assert found[Q] == pytest.approx({"end": 0.15, "high": 0.75, "low": 0.15}, abs=1e-6)
    assert found[f"{Q}_lower"]["at_ps"] == pytest.approx(1999.8, abs=1e-6)
    assert f"{Q}_upper" not in found


def returned_at_the_end(times, waves, vdd, output_rising):
    """The waveforms with Q and the pair back at their old state at the second last sample."""
    waves["Q"][-2] = 0.0 if output_rising else vdd
    pair = pair_of(waves)
    pair[-2] = -pair[-1]
    set_pair(waves, pair, vdd)
    return times, waves


# Q and the pair return to their old state at the second last sample, so
# their last crossings lie in the last interval
@SENSES
def test_last_crossings_in_the_last_interval(made_up, output_rising):
    times, waves = returned_at_the_end(*ramps(made_up, output_rising, output_rising), made_up.vdd, output_rising)
    found = spec(output_rising, pair_until=STOP - 0.1 * PS).printed(times, waves, made_up)

    expected = {"upper": 1999.8, "lower": 1999.2} if output_rising else {"upper": 1999.2, "lower": 1999.8}
    for name, at_ps in expected.items():
        assert found[f"{Q}_{name}"]["at_ps"] == pytest.approx(at_ps, abs=1e-6), name
    assert found[f"{PAIR_TAG}_last"]["at_ps"] == pytest.approx(1999.75, abs=1e-6)


# ---- Bad input -------------------------------------------------------------

@pytest.mark.parametrize("net", ["Q", "CLK", *LOOP])
def test_missing_waveform_fails(made_up, net):
    times, waves = ramps(made_up, True, True)
    del waves[net]
    with pytest.raises(KeyError):
        spec().printed(times, waves, made_up)


def test_reference_that_never_crosses_fails(made_up):
    times, waves = ramps(made_up, True, True)
    waves["CLK"] = np.zeros_like(times)
    with pytest.raises(MeasureError, match="CLK never rises"):
        spec().printed(times, waves, made_up)


def test_reference_that_crosses_only_before_its_lead_fails(made_up):
    times, waves = ramps(made_up, True, True)
    with pytest.raises(MeasureError, match="CLK never rises"):
        spec(reference_at=1.05 * NS).printed(times, waves, made_up)


# ---- Against ngspice's .measure --------------------------------------------
# Bent edges sampled every picosecond, given to ngspice as PWL corners, so
# that both read the same straight lines between samples.

# Q_N switches 9 ps after Q and more slowly, so that each output has figures of its own
def bent(thresholds, rising, pair_positive, outputs=("Q",)):
    times = sample_times()
    vdd = thresholds.vdd
    clock = bent_edge(times, 1.0437 * NS, 0.0211 * NS, vdd)
    shapes = {"Q": (1.2437 * NS, 0.0313 * NS), "Q_N": (1.2527 * NS, 0.0379 * NS)}
    waves = {"CLK": clock}
    for output in outputs:
        rise = bent_edge(times, *shapes[output], vdd)
        waves[output] = rise if rises(output, rising) else vdd - rise
    pair = vdd * np.tanh((times - 1.3 * NS) / (0.05 * NS)) * (1 if pair_positive else -1)
    return times, {**waves, **loop_nets(pair, vdd)}


def replay(folder, kit, times, waves, measure, header):
    sources = pwl_sources(times, waves)

    # A source cannot drive a node inside an instance, so the loop nets are
    # top-level nodes here and the deck reads them without the instance's name
    measures = measure.deck(0, header).replace(f"{INSTANCE}.", "")
    text = "\n".join(["* tail measure replayed on sampled waveforms", RULE, *sources, ".control",
                      "set num_threads=1", f"tran 1p {times[-1]:.9e} 0 1p", measures, "quit", ".endc", ".end", ""])
    log = run_plain_deck(folder, kit, text)
    found = {}
    for match in (RESULT.match(line.strip()) for line in log.splitlines()):
        if match:
            assert match[2] not in found, log
            found[match[2]] = {word.split("=")[0]: float(word.split("=")[1]) for word in match[3].split()}
    return found


def compare(ours, theirs):
    print(f"\nPython  {ours}\nngspice {theirs}")
    assert set(ours) == set(theirs)
    for tag in ours:
        assert set(ours[tag]) == set(theirs[tag]), tag
        for key, value in ours[tag].items():
            if key.endswith("_ps"):
                assert abs(value - theirs[tag][key]) <= MEASURE_PS, (tag, key)
            else:
                assert abs(value - theirs[tag][key]) <= printing(theirs[tag][key]), (tag, key)


@DATA
@CELLS
def test_python_against_measure_of_bent_edges(tmp_path, kit, made_up, made_up_header, data_rising, outputs):
    times, waves = bent(made_up, data_rising, data_rising, outputs=outputs)
    measure = spec(data_rising, outputs, reference_at=REPLAY_AT)
    ours = measure.printed(times, waves, made_up)
    compare(ours, replay(tmp_path / "replay", kit, times, waves, measure, made_up_header))

    bands = {f"{output_tag(output)}{name}" for output in outputs for name in ("", "_upper", "_lower")}
    assert set(ours) == {TAG, PAIR_TAG, f"{PAIR_TAG}_last", *bands}


# The pair falls back to 0.3 V at 1.42 ns and leaves again, so its last
# crossing of half the supply is some 100 ps after its first
@pytest.mark.parametrize("positive", [True, False], ids=["positive", "negative"])
def test_python_against_measure_of_a_pair_that_returns(tmp_path, kit, made_up, made_up_header, positive):
    vdd = made_up.vdd
    times, waves = bent(made_up, positive, positive)
    sign = 1 if positive else -1
    pair = pair_of(waves) - sign * 1.2 * np.exp(-((times - 1.42 * NS) / (0.02 * NS)) ** 2)
    set_pair(waves, pair, vdd)
    measure = spec(positive, reference_at=REPLAY_AT)
    ours = measure.printed(times, waves, made_up)
    compare(ours, replay(tmp_path / "replay", kit, times, waves, measure, made_up_header))
    assert ours[f"{PAIR_TAG}_last"]["at_ps"] > 1420


# Q and the pair go back to their old state at the second last sample, Q's
# end is read 0.3 ps and the pair's 0.1 ps before the last one
@SENSES
def test_python_against_measure_in_the_last_interval(tmp_path, kit, made_up, made_up_header, output_rising):
    times, waves = returned_at_the_end(*bent(made_up, output_rising, output_rising), made_up.vdd, output_rising)
    measure = spec(output_rising, reference_at=REPLAY_AT, until=STOP - 0.3 * PS, pair_until=STOP - 0.1 * PS)
    ours = measure.printed(times, waves, made_up)
    compare(ours, replay(tmp_path / "replay", kit, times, waves, measure, made_up_header))
    assert ours[f"{Q}_upper"]["at_ps"] > 1999 and ours[f"{Q}_lower"]["at_ps"] > 1999
    assert ours[f"{PAIR_TAG}_last"]["at_ps"] > 1999


# As the by-hand cases, Q's step 10 ps later: Q enters the band of its new
# rail 0.1 ps on either side of `since`, and the pair's inward crossing lies
# 0.1 ps on either side of where the loop opens
@SENSES
@pytest.mark.parametrize("lead_ps", [0.1, -0.1], ids=["before", "after"])
def test_python_against_measure_of_a_crossing_next_to_since(tmp_path, kit, made_up, made_up_header, output_rising,
                                                            lead_ps):
    vdd = made_up.vdd
    times, waves = bent(made_up, output_rising, output_rising)
    new, old = (vdd, 0.0) if output_rising else (0.0, vdd)
    waves["Q"] = np.where(times > 1040.5 * PS, new, old)
    crossing_ps = 1040.8
    measure = spec(output_rising, reference_at=(crossing_ps + lead_ps) * PS)
    ours = measure.printed(times, waves, made_up)
    compare(ours, replay(tmp_path / "replay", kit, times, waves, measure, made_up_header))


@pytest.mark.parametrize("positive", [True, False], ids=["positive", "negative"])
@pytest.mark.parametrize("lead_ps", [0.1, -0.1], ids=["until_before", "until_after"])
def test_python_against_measure_of_a_crossing_next_to_the_loop_opening(tmp_path, kit, made_up, made_up_header,
                                                                       positive, lead_ps):
    vdd = made_up.vdd
    times, waves = bent(made_up, positive, positive)
    pair = pair_of(waves)
    pair[index(1401 * PS):] *= -1
    set_pair(waves, pair, vdd)
    measure = spec(positive, reference_at=REPLAY_AT, pair_until=(1400.25 - lead_ps) * PS)
    ours = measure.printed(times, waves, made_up)
    compare(ours, replay(tmp_path / "replay", kit, times, waves, measure, made_up_header))
