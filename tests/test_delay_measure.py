# ----------------------------------------------------------------------------
# test_delay_measure.py  Delay and slew of sampled waveforms
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import run_plain_deck
from sampled_edges import bent_edge, pwl_sources
from taucompare.measure import DelayMeasure, MeasureError, Thresholds
from taucompare.spice.deck import RULE
from taucompare.spice.runner import RESULT

NS        = 1e-9
PS        = 1e-12
SAMPLE    = 1 * PS
STOP      = 2 * NS
MEASURE_PS = 0.1    # Python against ngspice .measure on the same samples, the architecture's Table 7


# The made-up header's thresholds all differ, so a swapped pair moves a figure.
@pytest.fixture(scope="module")
def made_up(made_up_header):
    return Thresholds.from_header(made_up_header)


def ramps(thresholds, output_rising, output_start=1.2 * NS):
    """CLK rises from 1.0 to 1.1 ns, and Q moves across the rails from
    output_start over 0.1 ns, both straight and sampled every picosecond."""
    vdd = thresholds.vdd
    times = np.arange(0, STOP + SAMPLE / 2, SAMPLE)
    clock = np.interp(times, [1.0 * NS, 1.1 * NS], [0.0, vdd])
    rise = np.interp(times, [output_start, output_start + 0.1 * NS], [0.0, vdd])
    return times, {"CLK": clock, "Q": rise if output_rising else vdd - rise}


def spec(output_rising, since=0.9 * NS, until=STOP - 10 * PS):
    return DelayMeasure("Q_rise" if output_rising else "Q_fall", "CLK", True, "Q", output_rising, since, until)


# ---- By hand ---------------------------------------------------------------

@pytest.mark.parametrize("output_rising", [True, False], ids=["rise", "fall"])
def test_delay_and_slew_of_straight_ramps_by_hand(made_up, output_rising):
    t = made_up
    times, waves = ramps(t, output_rising)
    found = spec(output_rising).evaluate(times, waves, t)

    # A straight ramp crosses a share s of the supply at start + s times its length
    output_share = t.output_rise if output_rising else 1 - t.output_fall
    delay = (1.2 + 0.1 * output_share) - (1.0 + 0.1 * t.input_rise)
    if output_rising:
        slew = 0.1 * (t.upper_rise - t.lower_rise)
    else:
        slew = 0.1 * (t.upper_fall - t.lower_fall)
    assert found["delay_ps"] == pytest.approx(delay * 1e3, abs=1e-6)
    assert found["slew_ps"] == pytest.approx(slew * 1e3, abs=1e-6)
    assert found["end"] == pytest.approx(t.vdd if output_rising else 0.0, abs=1e-12)
    assert found["peak"] == pytest.approx(t.vdd if output_rising else 0.0, abs=1e-12)


def test_output_short_of_its_band_gives_no_delay(made_up):
    times, waves = ramps(made_up, True)
    waves["Q"] = np.minimum(waves["Q"], 0.85 * made_up.vdd)
    found = spec(True).evaluate(times, waves, made_up)
    assert set(found) == {"end", "peak"}
    assert found["peak"] == pytest.approx(0.85 * made_up.vdd)


def test_output_just_inside_its_band_gives_a_delay(made_up):
    times, waves = ramps(made_up, True)
    waves["Q"] = np.minimum(waves["Q"], 0.9001 * made_up.vdd)
    assert "delay_ps" in spec(True).evaluate(times, waves, made_up)


def test_crossing_before_since_is_not_taken(made_up):
    times, waves = ramps(made_up, True)
    early = (times > 0.5 * NS) & (times < 0.6 * NS)
    waves["Q"] = np.where(early, made_up.vdd, waves["Q"])
    waves["CLK"] = np.where(early, made_up.vdd, waves["CLK"])
    late = spec(True).evaluate(times, waves, made_up)
    clean = spec(True).evaluate(*ramps(made_up, True), made_up)
    assert late["delay_ps"] == pytest.approx(clean["delay_ps"], abs=1e-9)


def test_peak_and_end_are_read_inside_the_window_only(made_up):
    times, waves = ramps(made_up, False)
    waves["Q"] = np.where(times > 1.95 * NS, made_up.vdd, waves["Q"])
    found = spec(False, until=1.9 * NS).evaluate(times, waves, made_up)
    assert found["end"] == pytest.approx(0.0, abs=1e-12)


def test_end_between_samples_is_interpolated(made_up):
    times, waves = ramps(made_up, True, output_start=1.85 * NS)
    found = spec(True, until=1.9005 * NS).evaluate(times, waves, made_up)
    assert found["end"] == pytest.approx(0.505 * made_up.vdd, abs=1e-9)


def test_output_already_past_its_band_without_a_crossing_fails(made_up):
    times, waves = ramps(made_up, True)
    waves["Q"] = np.full_like(times, made_up.vdd)
    with pytest.raises(MeasureError, match="Q never rises"):
        spec(True).evaluate(times, waves, made_up)


def test_reference_that_never_crosses_fails(made_up):
    times, waves = ramps(made_up, True)
    waves["CLK"] = np.zeros_like(times)
    with pytest.raises(MeasureError, match="CLK never rises"):
        spec(True).evaluate(times, waves, made_up)


def test_missing_waveform_fails(made_up):
    times, waves = ramps(made_up, True)
    del waves["CLK"]
    with pytest.raises(KeyError):
        spec(True).evaluate(times, waves, made_up)


# ---- Against ngspice's .measure --------------------------------------------
# A bent edge sampled every picosecond, given to ngspice as PWL corners, so
# that both read the same straight lines between samples.

def bent(thresholds, output_rising):
    times, waves = ramps(thresholds, output_rising)
    vdd = thresholds.vdd
    shape = bent_edge(times, 1.2437 * NS, 0.0313 * NS, vdd)
    waves["Q"] = shape if output_rising else vdd - shape
    return times, waves


def replay(folder, kit, times, waves, measure, thresholds):
    sources = pwl_sources(times, waves)
    text = "\n".join(["* delay measure replayed on sampled waveforms", RULE, *sources, ".control",
                      "set num_threads=1", f"tran 1p {times[-1]:.9e} 0 1p", measure.deck(0, thresholds),
                      "quit", ".endc", ".end", ""])
    log = run_plain_deck(folder, kit, text)
    lines = [RESULT.match(line.strip()) for line in log.splitlines()]
    found = [match for match in lines if match and match[2] == measure.tag]
    assert len(found) == 1, log
    return {word.split("=")[0]: float(word.split("=")[1]) for word in found[0][3].split()}


@pytest.mark.parametrize("output_rising", [True, False], ids=["rise", "fall"])
def test_python_delay_and_slew_against_measure_of_the_same_samples(tmp_path, kit, made_up, output_rising):
    times, waves = bent(made_up, output_rising)
    measure = spec(output_rising)
    ours = measure.evaluate(times, waves, made_up)
    theirs = replay(tmp_path / "replay", kit, times, waves, measure, made_up)
    print(f"\nPython {ours}\nngspice {theirs}")
    assert set(ours) == set(theirs) == {"end", "peak", "delay_ps", "slew_ps"}
    for key in ("delay_ps", "slew_ps"):
        assert abs(ours[key] - theirs[key]) <= MEASURE_PS, key
    for key in ("end", "peak"):
        assert ours[key] == pytest.approx(theirs[key], abs=1e-5), key
