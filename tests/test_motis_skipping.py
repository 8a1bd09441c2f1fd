# ----------------------------------------------------------------------------
# test_motis_skipping.py  A settling node falls asleep short of its rail
# ----------------------------------------------------------------------------

import pytest

from taucompare.motis.circuit import Circuit, Conductance
from taucompare.motis.solver import simulate

H   = 1e-12
C   = 300e-15    # F, the largest load of the delay index
TAU = 1e-9       # s, C over the conductance
EPS = 1e-4       # V


def settling():
    """One node of 0.3 pF charged from 0 V toward a 1 V rail through C / TAU."""
    circuit = Circuit("settling")
    circuit.add_node("x", C, 0.0)
    circuit.add_fixed("rail", [0.0], [1.0])
    circuit.add_device(Conductance("g", "x", "rail", C / TAU))
    return circuit


def test_settling_node_sleeps_where_its_move_falls_to_eps():
    # Backward Euler moves the node by (1 - v) r / (1 + r) a step, r = h / TAU,
    # and the step whose move is no more than eps is its last, since the rail
    # never moves to wake it. That leaves 1 - v between eps / (r (1 + r)) and
    # eps / r, 0.1 V here.
    ratio = H / TAU
    run = simulate(settling(), H, 10 * TAU, EPS)
    final = run.waves["x"][-1]
    assert 1 - EPS / ratio <= final < 1 - EPS / (ratio * (1 + ratio))
    assert final == run.waves["x"][len(run.times) // 2]


def test_settling_node_reaches_its_rail_without_skipping():
    run = simulate(settling(), H, 10 * TAU, 0.0)
    assert run.waves["x"][-1] == pytest.approx(1.0, abs=1e-4)


@pytest.mark.parametrize("eps", [1e-5, 1e-4, 5e-4])
def test_the_shortfall_grows_with_eps(eps):
    ratio = H / TAU
    final = simulate(settling(), H, 20 * TAU, eps).waves["x"][-1]
    assert eps / (ratio * (1 + ratio)) < 1 - final <= eps / ratio


def test_a_node_whose_first_move_is_eps_never_leaves_its_start():
    # The first move is r / (1 + r) of the 1 V swing, 0.999 mV, so at 1 mV
    # the node sleeps after one step: an edge lost whole
    final = simulate(settling(), H, 10 * TAU, 1e-3).waves["x"][-1]
    ratio = H / TAU
    assert final == pytest.approx(ratio / (1 + ratio), rel=1e-12)
