# ----------------------------------------------------------------------------
# test_stimulus.py  Piecewise-linear sources and their checks
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from taucompare.stimulus import Edge, Source, Stimulus

NS = 1e-9


@pytest.fixture
def clock():
    return Source("CLK", 0, (Edge(1.0 * NS, 0.2 * NS, 1), Edge(2.0 * NS, 0.5 * NS, 0), Edge(3.0 * NS, 0.1 * NS, 1)))


def pwl_pairs(text):
    words = [float(word) for word in text.split()]
    return np.array(words[0::2]), np.array(words[1::2])


# ---- Text against function -------------------------------------------------

def test_pwl_corners_are_edge_ends(clock, header):
    vdd = header.nom_voltage
    times, volts = pwl_pairs(clock.pwl(vdd))
    assert times == pytest.approx([0, 1.0 * NS, 1.2 * NS, 2.0 * NS, 2.5 * NS, 3.0 * NS, 3.1 * NS], abs=1e-18)
    assert volts == pytest.approx([0, 0, vdd, vdd, 0, 0, vdd], abs=1e-9)


def test_pwl_and_function_agree_at_corners(clock, header):
    vdd = header.nom_voltage
    times, volts = pwl_pairs(clock.pwl(vdd))
    assert clock(times, vdd) == pytest.approx(volts, abs=1e-6)


def test_pwl_and_function_agree_between_corners(clock, header):
    vdd = header.nom_voltage
    times, volts = pwl_pairs(clock.pwl(vdd))
    between = np.concatenate([np.linspace(a, b, 7)[1:-1] for a, b in zip(times, times[1:])] + [[4.0 * NS]])
    assert clock(between, vdd) == pytest.approx(np.interp(between, times, volts), abs=1e-6)


def test_function_is_half_rail_mid_ramp(clock, header):
    vdd = header.nom_voltage
    assert clock(np.array([1.1, 2.25, 3.05]) * NS, vdd) == pytest.approx([vdd / 2] * 3, abs=1e-9)


def test_held_source_is_flat(header):
    vdd = header.nom_voltage
    held = Source("RESET_B", 1)
    assert held.pwl(vdd) == f"{0:.6e} {vdd:.6g}"
    assert held(np.array([0, 5 * NS]), vdd) == pytest.approx([vdd, vdd], rel=1e-6, abs=0)


# ---- Edge checks -----------------------------------------------------------

def test_edge_keeping_level_fails():
    with pytest.raises(ValueError, match="does not change the level"):
        Source("D", 1, (Edge(1.0 * NS, 0.1 * NS, 1),))


def test_overlapping_edge_fails():
    with pytest.raises(ValueError, match="before the last one ends"):
        Source("D", 0, (Edge(1.0 * NS, 0.5 * NS, 1), Edge(1.4 * NS, 0.1 * NS, 0)))


def test_touching_edges_pass():
    first = Edge(1.0 * NS, 0.5 * NS, 1)
    Source("D", 0, (first, Edge(first.start + first.ramp, 0.1 * NS, 0)))


def test_edge_without_length_fails():
    with pytest.raises(ValueError, match="no length"):
        Source("D", 0, (Edge(1.0 * NS, 0.0, 1),))


def test_edge_before_time_zero_fails():
    with pytest.raises(ValueError, match="before t = 0"):
        Source("D", 0, (Edge(-0.1 * NS, 0.2 * NS, 1),))


def test_level_other_than_rail_fails():
    with pytest.raises(ValueError, match="not 0 or 1"):
        Source("D", 0, (Edge(1.0 * NS, 0.1 * NS, 2),))
    with pytest.raises(ValueError, match="not 0 or 1"):
        Source("D", 2)


# ---- Window ----------------------------------------------------------------

def test_edge_ending_at_window_end_passes(clock):
    last = clock.edges[-1]
    Stimulus((clock,), 1e-15, last.start + last.ramp)


def test_edge_past_window_fails(clock):
    last = clock.edges[-1]
    with pytest.raises(ValueError, match="after the window"):
        Stimulus((clock,), 1e-15, (last.start + last.ramp) * (1 - 1e-9))


def test_edge_past_a_decided_window_passes(clock):
    end = clock.edges[-1].start + clock.edges[-1].ramp
    assert Stimulus((clock,), 1e-15, end - 1e-12, decided=True).stop == end - 1e-12


def test_pin_with_two_sources_fails(clock):
    with pytest.raises(ValueError, match="two sources"):
        Stimulus((clock, Source("CLK", 0)), 1e-15, 5 * NS)
