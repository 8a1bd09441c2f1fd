# ----------------------------------------------------------------------------
# test_motis_kernel.py  Device model, sweeps, skipping, relaxation and bad input
# ----------------------------------------------------------------------------

import math
import random
import re

import numpy as np
import pytest

from taucompare.motis import kernel
from taucompare.motis.circuit import Circuit, Conductance, MotisError, SquareLaw
from taucompare.motis.example import inverter_chain, read_example
from taucompare.motis.solver import MOTIS, Method, Relaxation, exact, ita, simulate

H  = 1e-12
C  = 10e-15
K  = 200e-6
VT = 0.5


# ---- Square-law device -----------------------------------------------------

def test_square_law_regions_by_hand():
    n, p = 1.0, -1.0
    assert kernel.square_law(n, K, VT, 0.4, 1.0, 0.0) == (0.0, 0.0, 0.0, 0.0)
    # Saturation: k Vov^2 / 2 with Vov = 1.3 V, the reference page's 169 uA
    assert kernel.square_law(n, K, VT, 1.8, 1.8, 0.0)[0] == pytest.approx(169e-6, rel=1e-12, abs=0)
    # Linear: k (Vov Vds - Vds^2 / 2) with Vov = 1.3 V and Vds = 0.2 V
    assert kernel.square_law(n, K, VT, 1.8, 0.2, 0.0)[0] == pytest.approx(K * (1.3 * 0.2 - 0.02), rel=1e-12, abs=0)
    # A p device with its source at 1.8 V and its gate at 0 V drains 169 uA toward 0 V
    assert kernel.square_law(p, K, VT, 0.0, 1.8, 0.0)[0] == pytest.approx(169e-6, rel=1e-12, abs=0)
    assert kernel.square_law(p, K, VT, 1.5, 1.8, 0.0)[0] == 0.0


def test_square_law_current_reverses_with_the_terminals():
    draw = random.Random(7)
    for _ in range(500):
        polarity = draw.choice((1.0, -1.0))
        gate, first, second = (draw.uniform(-0.2, 2.0) for _ in range(3))
        forward = kernel.square_law(polarity, K, VT, gate, first, second)[0]
        backward = kernel.square_law(polarity, K, VT, gate, second, first)[0]
        assert forward == pytest.approx(-backward, abs=1e-15)


def test_square_law_derivatives_against_central_differences():
    draw = random.Random(8)
    step = 1e-6
    for _ in range(500):
        polarity = draw.choice((1.0, -1.0))
        volts = [draw.uniform(-0.2, 2.0) for _ in range(3)]   # gate, first, second
        _, d_first, d_second, d_gate = kernel.square_law(polarity, K, VT, *volts)
        for position, derivative in ((1, d_first), (2, d_second), (0, d_gate)):
            up, down = list(volts), list(volts)
            up[position] += step
            down[position] -= step
            slope = (kernel.square_law(polarity, K, VT, *up)[0] - kernel.square_law(polarity, K, VT, *down)[0]) \
                / (2 * step)
            assert slope == pytest.approx(derivative, abs=1e-3 * K + 1e-3 * abs(derivative))


def node_slope_cases():
    """Devices whose gate or both channel terminals lie on the node x."""
    return {
        "n_diode":        SquareLaw("m", "n", "x", "x", "gnd", K, VT),
        "p_diode":        SquareLaw("m", "p", "x", "x", "vdd", K, VT),
        "n_gate_source":  SquareLaw("m", "n", "x", "vdd", "x", K, VT),
        "p_gate_source":  SquareLaw("m", "p", "x", "gnd", "x", K, VT),
        "channel_on_x":   SquareLaw("m", "n", "vdd", "x", "x", K, VT),
    }


@pytest.mark.parametrize("name", node_slope_cases())
def test_node_slope_with_the_gate_on_the_node_against_central_differences(name):
    circuit = Circuit(name)
    circuit.add_node("x", C, 0.0)
    circuit.add_fixed("vdd", [0.0], [1.8])
    circuit.add_fixed("gnd", [0.0], [0.0])
    circuit.add_device(node_slope_cases()[name])
    arrays = circuit.arrays()
    step = 1e-6

    def current(volts):
        v = arrays.initial.copy()
        v[0] = volts
        return kernel.node_current(0, v, arrays.compiled, np.zeros(4), 0)

    for volts in np.linspace(-0.1, 1.9, 41):
        _, slope = current(volts)
        difference = (current(volts + step)[0] - current(volts - step)[0]) / (2 * step)
        assert slope == pytest.approx(difference, abs=1e-3 * K), volts
        assert slope <= 0.0


# ---- Small circuits --------------------------------------------------------

def discharge(siemens_over_c=0.1, start=1.0):
    """One node of 10 fF from `start` through a conductance of h g / C to ground."""
    circuit = Circuit("discharge")
    circuit.add_node("x", C, start)
    circuit.add_fixed("gnd", [0.0], [0.0])
    circuit.add_device(Conductance("g", "x", "gnd", siemens_over_c * C / H))
    return circuit


def test_one_step_is_one_newton_step_by_hand():
    # An n device in its linear region, gate at 1.8 V, pulls x down from 0.5 V:
    # I = -k (1.3 x - x^2 / 2) and D = -k (1.3 - x) at x = 0.5 V.
    circuit = Circuit("linear pull-down")
    circuit.add_node("x", C, 0.5)
    circuit.add_fixed("g", [0.0], [1.8])
    circuit.add_fixed("gnd", [0.0], [0.0])
    circuit.add_device(SquareLaw("m", "n", "g", "x", "gnd", K, VT))
    current, slope = -K * (1.3 * 0.5 - 0.125), -K * 0.8
    newton = 0.5 + H * current / (C - H * slope)
    one = simulate(circuit, H, H).waves["x"][1]
    solved = simulate(circuit, H, H, method=exact(1e-15, 20)).waves["x"][1]
    assert one == pytest.approx(newton, abs=1e-12)
    # Theorem 3 of the reference page bounds the gap by L h^3 I^2 / (2 C^3), L = k
    assert 1e-8 < abs(one - solved) <= K * H ** 3 * current ** 2 / (2 * C ** 3)


def test_ita_keeps_the_step_start_voltage_in_every_sweep():
    arrays = discharge().arrays()
    v, v_old = arrays.initial.copy(), arrays.initial.copy()
    awake, awake_next = np.ones(len(v), dtype=bool), np.zeros(len(v), dtype=bool)
    updates = np.zeros(arrays.solved, dtype=np.int64)
    found = []
    for _ in range(3):
        status, _, _ = kernel.sweep(v, v_old, arrays.compiled, awake, awake_next, False, 0.0, H, 1, 0.0, updates,
                                    np.zeros(4), 1, 0.0)
        assert status == kernel.DONE
        found.append(v[0])
    # Backward Euler: v1 = v0 / (1 + h g / C). Repeating L7 as written would give 0.826 and 0.751 V.
    assert found == pytest.approx([1 / 1.1] * 3, abs=1e-12)
    assert round(found[0], 6) == 0.909091
    assert updates[0] == 3


def test_ita_run_converges_to_backward_euler_in_two_sweeps():
    run = simulate(discharge(), H, 3 * H, method=ita(1e-6, 50))
    assert run.waves["x"] == pytest.approx([1.0, 1 / 1.1, 1 / 1.1 ** 2, 1 / 1.1 ** 3], abs=1e-12)
    assert run.sweeps == 6


def test_motis_on_a_linear_node_is_backward_euler():
    run = simulate(discharge(), H, 3 * H)
    assert run.waves["x"] == pytest.approx([1.0, 1 / 1.1, 1 / 1.1 ** 2, 1 / 1.1 ** 3], abs=1e-12)
    assert run.updates == {"x": 3} and run.sweeps == 3


def test_negative_conductance_regenerates_by_backward_euler():
    # h g / C = -0.05 grows the node by 1 / 0.95 a step, the linear latch's growth
    run = simulate(discharge(-0.05, 0.01), H, 2 * H)
    assert run.waves["x"] == pytest.approx([0.01, 0.01 / 0.95, 0.01 / 0.95 ** 2], rel=1e-12, abs=0)


# ---- Skipping --------------------------------------------------------------

def follower(move):
    """Node x tied to input a, which moves by `move` in the second step."""
    circuit = Circuit("follower")
    circuit.add_node("x", C, 0.0)
    circuit.add_fixed("a", [0.0, H, 2 * H], [0.0, 0.0, move])
    circuit.add_device(Conductance("g", "a", "x", 0.1 * C / H))
    return circuit


@pytest.mark.parametrize("move, updates", [(1e-3, 1), (1.001e-3, 2)], ids=["at_eps", "just_past_eps"])
def test_input_wakes_a_reader_only_past_eps(move, updates):
    run = simulate(follower(move), H, 3 * H, eps=1e-3)
    assert run.updates["x"] == updates


def gated_pair(drive):
    """Node x follows input a, which steps to `drive` volts in step 2, through a
    conductance of h g / C = 1, so that x moves by drive / 2 in that step. Node y
    reads x only through the gate of a device that stays off."""
    circuit = Circuit("gated pair")
    circuit.add_node("x", 1.0, 0.0)
    circuit.add_node("y", 1.0, 0.0)
    circuit.add_fixed("a", [0.0, 1.0, 2.0], [0.0, 0.0, drive])
    circuit.add_fixed("gnd", [0.0], [0.0])
    circuit.add_device(Conductance("ax", "a", "x", 1.0))
    circuit.add_device(SquareLaw("m", "n", "x", "y", "gnd", K, 10.0))
    return circuit


@pytest.mark.parametrize("drive, wakes", [(0.125, False), (0.125 + 1e-12, True)], ids=["at_eps", "just_past_eps"])
def test_node_wakes_its_reader_later_in_the_step_only_past_eps(drive, wakes):
    # y, asleep since step 1, wakes in step 2 only when x moves past eps.
    # The figures are exact in binary, so x moves by exactly eps at the limit.
    run = simulate(gated_pair(drive), 1.0, 2.0, eps=0.0625)
    assert run.waves["x"][2] == pytest.approx(0.0625, abs=1e-11)
    assert run.waves["x"][2] == 0.0625 or wakes
    assert run.updates == {"x": 2, "y": 2 if wakes else 1}


def test_node_woken_by_a_later_node_moves_in_the_next_step():
    # x comes first in the order and reads y, which input a drives.
    circuit = Circuit("backward reader")
    circuit.add_node("x", C, 0.0)
    circuit.add_node("y", C, 0.0)
    circuit.add_fixed("a", [0.0, H, 2 * H], [0.0, 0.0, 1.0])
    circuit.add_device(Conductance("ay", "a", "y", 0.1 * C / H))
    circuit.add_device(Conductance("yx", "y", "x", 0.1 * C / H))
    run = simulate(circuit, H, 4 * H, eps=1e-3)
    assert run.waves["y"][2] > 1e-3
    assert run.waves["x"][2] == 0.0 and run.waves["x"][3] > 0.0
    assert run.updates["x"] == 3


def test_input_slower_than_eps_a_step_never_wakes_its_reader():
    # The wake rule compares one step's move with eps, so a ramp of eps / 2
    # a step crosses the whole swing unseen (design review, case K2).
    eps = 1e-3
    circuit = Circuit("slow follower")
    circuit.add_node("x", C, 0.0)
    circuit.add_fixed("a", [0.0, H, 2001 * H], [0.0, 0.0, 1.0])
    circuit.add_device(Conductance("g", "a", "x", 0.1 * C / H))
    asleep = simulate(circuit, H, 2100 * H, eps=eps)
    awake = simulate(circuit, H, 2100 * H, eps=0.0)
    assert asleep.updates["x"] == 1 and asleep.waves["x"][-1] == 0.0
    assert awake.waves["x"][-1] > 0.99


def test_quiet_circuit_sleeps_after_the_first_step():
    circuit = inverter_chain(read_example(), 4)
    circuit.fixed["in"] = (np.array([0.0]), np.array([0.0]))
    run = simulate(circuit, H, 1e-9, eps=1e-6)
    assert run.total_updates == 4
    assert all(run.waves[name][-1] == circuit.initial[name] for name in run.updates)


def square_law_latch(imbalance):
    """Two cross-coupled square-law inverters of the example, started
    `imbalance` volts either side of half the supply."""
    example = read_example()
    middle = example.supply / 2
    circuit = Circuit("square-law latch")
    circuit.add_node("a", example.capacitance, middle + imbalance)
    circuit.add_node("b", example.capacitance, middle - imbalance)
    circuit.add_fixed("vdd", [0.0], [example.supply])
    circuit.add_fixed("gnd", [0.0], [0.0])
    for node, gate in (("a", "b"), ("b", "a")):
        circuit.add_device(SquareLaw(f"mp_{node}", "p", gate, node, "vdd", example.k, example.threshold))
        circuit.add_device(SquareLaw(f"mn_{node}", "n", gate, node, "gnd", example.k, example.threshold))
    return circuit, example


def test_square_law_latch_freezes_at_a_large_eps_and_resolves_at_zero():
    # Near balance each loop node moves by about h / tau of its deviation in a
    # step, here 16 uV against an eps of 1 mV, so both sleep after the first
    # step and nothing wakes them (design review, case B4).
    circuit, example = square_law_latch(1e-3)
    resolved = simulate(circuit, H, 1.5e-9)
    frozen = simulate(circuit, H, 1.5e-9, eps=1e-3)
    assert resolved.waves["a"][-1] - resolved.waves["b"][-1] > 0.9 * example.supply
    assert abs(frozen.waves["a"][-1] - frozen.waves["b"][-1]) < 2.1e-3
    assert frozen.updates == {"a": 1, "b": 1}


# ---- Relaxation to the state at t = 0 --------------------------------------
# A node of 10 fF tied to a source through g = C / H relaxes at a pseudo-time
# step of LONG = 1e6 H, where one backward Euler step leaves 1 / (1 + 1e6) of
# the distance to the source. With a reach of 0.25 V a node 1 V away moves
# by the reach three times, then by all but 0.25 / (1 + 1e6) V, and settles
# within 1e-6 V in the fifth sweep.

LONG   = 1e6 * H
RATIO  = LONG / H    # s g / C at the pseudo-time step
REACH  = 0.25
SETTLE = 1e-6


def held(targets, drop=False):
    """Nodes from 0 V, each tied through C / H to a source held at its target;
    with drop, each source falls to 0 V over the first step."""
    circuit = Circuit("held")
    for name, target in targets.items():
        circuit.add_node(name, C, 0.0)
        circuit.add_fixed(f"{name}_source", [0.0, H] if drop else [0.0], [target, 0.0] if drop else [target])
        circuit.add_device(Conductance(f"g_{name}", f"{name}_source", name, C / H))
    return circuit


def relaxed(circuit, h, longest, reach, tolerance, limit):
    """(voltages, status, node, value, sweeps) after kernel.relax."""
    arrays = circuit.arrays()
    v = arrays.initial.copy()
    status, node, value, sweeps = kernel.relax(v, arrays.compiled, h, longest, reach, tolerance, limit, np.zeros(4))
    return v, status, node, value, sweeps


def test_relaxation_moves_each_node_by_no_more_than_the_reach():
    far = 0.25 / (1 + RATIO)
    expected = [0.25, 0.5, 0.75, 1 - far, 1 - far / (1 + RATIO)]
    for limit in range(1, 6):
        v, status, _, _, sweeps = relaxed(held({"x": 1.0}), LONG, LONG, REACH, SETTLE, limit)
        assert v[0] == pytest.approx(expected[limit - 1], abs=1e-12), limit
        assert (status, sweeps) == ((kernel.DONE, 5) if limit == 5 else (kernel.UNSETTLED, limit))


# Pseudo-time steps of H, 2 H, 4 H and so on on a node with h g / C = 1 at H
# leave 1 / 2, 1 / 3, 1 / 5, 1 / 9 and 1 / 17 of the distance a sweep, until
# the step reaches the longest and the share stays put.
@pytest.mark.parametrize("longest, shares", [
    (H,     [2, 2, 2, 2, 2]),
    (4 * H, [2, 3, 5, 5, 5]),
    (8 * H, [2, 3, 5, 9, 9]),
], ids=["no_doubling", "stops_at_4h", "stops_at_8h"])
def test_relaxation_step_doubles_up_to_the_longest(longest, shares):
    distance = 1.0
    for limit, share in enumerate(shares, 1):
        distance /= share
        v, status, *_ = relaxed(held({"x": 1.0}), H, longest, 10.0, 1e-15, limit)
        assert status == kernel.UNSETTLED
        assert v[0] == pytest.approx(1 - distance, abs=1e-12), limit


def relaxation(study):
    motis = study.motis
    return Relaxation(motis.relax_step_ns * 1e-9, motis.relax_longest_ns * 1e-9, motis.relax_reach_v,
                      motis.relax_tolerance_v, motis.relax_sweeps)


def divider():
    """Node x between a 1 V rail through 3 g and ground through g, 0.75 V at DC."""
    circuit = Circuit("divider")
    circuit.add_node("x", C, 0.0)
    circuit.add_fixed("vdd", [0.0], [1.0])
    circuit.add_fixed("gnd", [0.0], [0.0])
    circuit.add_device(Conductance("up", "vdd", "x", 3 * C / H))
    circuit.add_device(Conductance("down", "x", "gnd", C / H))
    return circuit


def test_relaxation_settles_a_divider_at_its_dc_voltage(study):
    run = simulate(divider(), H, 3 * H, relaxation=relaxation(study))
    assert abs(run.waves["x"][0] - 0.75) <= study.motis.relax_tolerance_v
    assert run.waves["x"] == pytest.approx([0.75] * 4, abs=study.motis.relax_tolerance_v)
    # 0.75 V at a reach of 0.05 V takes 15 sweeps at least
    assert run.settled >= round(0.75 / study.motis.relax_reach_v)


@pytest.mark.parametrize("level", [0, 1], ids=["input_low", "input_high"])
def test_relaxation_settles_an_inverter_chain_at_its_rails(study, level):
    example = read_example()
    circuit = inverter_chain(example, 4)
    circuit.fixed["in"] = (np.array([0.0]), np.array([level * example.supply]))
    for name in circuit.initial:
        circuit.initial[name] = example.supply / 2
    run = simulate(circuit, H, H, relaxation=relaxation(study))
    for stage in range(1, 5):
        rail = example.supply * ((stage + level) % 2)
        assert abs(run.waves[f"y{stage}"][0] - rail) <= study.motis.relax_tolerance_v, stage
    assert run.settled > 1


def test_relaxation_one_sweep_short_fails_naming_the_node():
    # x reaches its 0.25 V in the first sweep, y its 1 V in the fifth
    circuit = held({"x": 0.25, "y": 1.0})
    assert simulate(circuit, H, H, relaxation=Relaxation(LONG, LONG, REACH, SETTLE, 5)).settled == 5
    with pytest.raises(MotisError, match=r"^held: node y at 0\.0000 ns \(motis, h 1 ps\): the relaxation to the "
                                         r"state at t = 0 still moved it by 0\.25 V after 4 sweeps$"):
        simulate(circuit, H, H, relaxation=Relaxation(LONG, LONG, REACH, SETTLE, 4))


def test_reach_bounds_no_transient_step():
    # The source falls from 1 V to 0 V in step 1, where h g / C = 1 halves the node
    run = simulate(held({"x": 1.0}, drop=True), H, 3 * H, relaxation=Relaxation(LONG, LONG, REACH, SETTLE, 5))
    assert run.waves["x"] == pytest.approx([1.0, 0.5, 0.25, 0.125], abs=1e-9)


def test_relaxation_updates_are_not_counted_with_the_run():
    run = simulate(held({"x": 1.0}), H, 3 * H, relaxation=Relaxation(LONG, LONG, REACH, SETTLE, 5))
    assert (run.settled, run.sweeps, run.updates) == (5, 3, {"x": 3})


def test_run_without_a_relaxation_starts_from_the_initial_voltages():
    circuit = divider()
    circuit.initial["x"] = 0.25
    run = simulate(circuit, H, H)
    # Backward Euler with h (3 g + g) / C = 4 toward 0.75 V: 0.25 + 4 (0.75 - 0.25) / 5
    assert run.waves["x"] == pytest.approx([0.25, 0.65], abs=1e-12)
    assert run.settled == 0


def test_device_kind_is_checked_before_the_relaxation():
    arrays = held({"x": 0.25, "y": 1.0}).arrays()
    kinds = arrays.compiled.device_kind.copy()
    kinds[1] = 7
    found = kernel.run(arrays.compiled._replace(device_kind=kinds), arrays.initial, H, 3, 0.0, 1, 1, 0.0,
                       LONG, LONG, REACH, SETTLE, 5)
    _, updates, sweeps, status, node, step, value, _, settled = found
    assert (status, arrays.names[node], step, value) == (kernel.UNKNOWN_DEVICE, "y", 0, 7.0)
    assert (settled, sweeps, list(updates)) == (0, 0, [0, 0])


@pytest.mark.parametrize("arguments, named", [
    ((0.0, LONG, REACH, SETTLE, 5),              "relaxation step 0.0 s is not positive"),
    ((-LONG, LONG, REACH, SETTLE, 5),            "relaxation step -1e-06 s is not positive"),
    ((math.nan, LONG, REACH, SETTLE, 5),         "relaxation step nan s is not positive"),
    ((LONG, LONG * (1 - 1e-9), REACH, SETTLE, 5), "longest step 9.99999999e-07 s is shorter than its first"),
    ((LONG, math.inf, REACH, SETTLE, 5),         "longest step inf s"),
    ((LONG, LONG, SETTLE, SETTLE, 5),            "reach 1e-06 V is not above its tolerance"),
    ((LONG, LONG, math.nan, SETTLE, 5),          "reach nan V is not above its tolerance"),
    ((LONG, LONG, REACH, 0.0, 5),                "relaxation tolerance 0.0 V is not positive"),
    ((LONG, LONG, REACH, -SETTLE, 5),            "relaxation tolerance -1e-06 V is not positive"),
    ((LONG, LONG, REACH, math.nan, 5),           "relaxation tolerance nan V is not positive"),
    ((LONG, LONG, REACH, SETTLE, 0),             "whole number of 1 or more sweeps, not 0"),
    ((LONG, LONG, REACH, SETTLE, True),          "whole number of 1 or more sweeps, not True"),
    ((LONG, LONG, REACH, SETTLE, 5.0),           "whole number of 1 or more sweeps, not 5.0"),
], ids=["step_zero", "step_negative", "step_nan", "longest_just_short", "longest_infinite", "reach_at_tolerance",
        "reach_nan", "tolerance_zero", "tolerance_negative", "tolerance_nan", "no_sweep", "sweeps_boolean",
        "sweeps_float"])
def test_bad_relaxation_fails_naming_its_setting(arguments, named):
    with pytest.raises(MotisError, match=re.escape(named)):
        Relaxation(*arguments)


def test_relaxation_at_its_limits_runs():
    # The longest step equal to the first, the reach just above the tolerance, one sweep
    found = Relaxation(LONG, LONG, SETTLE * (1 + 1e-9), SETTLE, 1)
    assert (found.longest_s, found.sweeps) == (LONG, 1)
    run = simulate(held({"x": 1e-7}), H, H, relaxation=found)
    assert run.settled == 1


# ---- Bad input -------------------------------------------------------------

@pytest.mark.parametrize("farads", [0.0, -1e-15, math.nan, math.inf], ids=["zero", "negative", "nan", "inf"])
def test_capacitance_not_positive_fails_naming_node_and_time(farads):
    circuit = discharge()
    circuit.capacitance["x"] = farads
    with pytest.raises(MotisError, match=r"node x at t = 0: capacitance .* is not positive"):
        simulate(circuit, H, 3 * H)


def test_capacitance_just_above_zero_runs():
    circuit = discharge()
    circuit.capacitance["x"] = 1e-30
    circuit.devices[0] = Conductance("g", "x", "gnd", 1e-30 * 0.1 / H)
    assert simulate(circuit, H, H).waves["x"][-1] == pytest.approx(1 / 1.1, abs=1e-12)


def test_denominator_not_positive_fails_naming_node_and_time():
    # h g / C = -1 makes C - h D exactly zero in the first step
    with pytest.raises(MotisError, match=r"node x at 0\.0010 ns .*denominator C - h D is 0 F, not positive"):
        simulate(discharge(-1.0), H, 3 * H)


def test_denominator_just_positive_runs():
    run = simulate(discharge(-0.999), H, H)
    assert run.waves["x"][-1] == pytest.approx(1 / 0.001, rel=1e-9, abs=0)


def test_voltage_not_finite_fails_naming_node_and_time():
    circuit = inverter_chain(read_example(), 2)
    circuit.devices[1] = SquareLaw("mn1", "n", "in", "y1", "gnd", 1e308, VT)
    with pytest.raises(MotisError, match=r"node y1 at 0\.1150 ns .*not a finite number"):
        simulate(circuit, H, 1e-9)


def test_initial_voltage_not_finite_fails_naming_node():
    circuit = discharge()
    circuit.initial["x"] = math.nan
    with pytest.raises(MotisError, match="node x at t = 0: initial voltage nan"):
        simulate(circuit, H, H)


def test_ita_out_of_sweeps_fails_naming_node_and_time():
    circuit = inverter_chain(read_example(), 4)
    with pytest.raises(MotisError, match=r"node y1 at 0\.1150 ns \(ita, h 1 ps\): ITA still moved it .* after 2 sweeps"):
        simulate(circuit, H, 1e-9, method=ita(1e-15, 2))


def test_ita_just_within_its_sweeps_runs():
    run = simulate(discharge(), H, H, method=ita(1e-6, 2))
    assert run.sweeps == 2


def test_newton_out_of_steps_fails_naming_node_and_time():
    circuit = inverter_chain(read_example(), 4)
    with pytest.raises(MotisError, match=r"node y1 at 0\.1140 ns \(exact, .*node equation still moved"):
        simulate(circuit, H, 1e-9, method=exact(1e-300, 2))


@pytest.mark.parametrize("order, named", [
    (["x"], "node y at t = 0 is left out of the order"),
    (["x", "y", "x"], "node x at t = 0 stands twice in the order"),
    (["x", "y", "z"], "the order names z, which is not a solved node"),
], ids=["left_out", "repeated", "unknown"])
def test_bad_order_fails_naming_node(order, named):
    circuit = gated_pair(0.125)
    circuit.order = order
    with pytest.raises(MotisError, match=named):
        simulate(circuit, H, H)


def test_node_that_no_channel_touches_fails_naming_it():
    circuit = discharge()
    circuit.add_node("floating", C, 0.3)
    with pytest.raises(MotisError, match="node floating at t = 0 touches no device channel"):
        simulate(circuit, H, H)


def test_boolean_capacitance_fails():
    circuit = discharge()
    circuit.capacitance["x"] = True
    with pytest.raises(MotisError, match="node x at t = 0: capacitance True F"):
        simulate(circuit, H, H)


def test_device_listed_twice_fails_in_the_arrays():
    circuit = discharge()
    circuit.devices.append(circuit.devices[0])
    with pytest.raises(MotisError, match="device g stands twice"):
        simulate(circuit, H, H)


def test_device_of_unknown_kind_fails_in_the_circuit():
    circuit = discharge()
    circuit.devices.append(("resistor", "x", "gnd"))
    with pytest.raises(MotisError, match="no kind that the kernel knows"):
        simulate(circuit, H, H)


def test_device_of_unknown_kind_fails_in_the_kernel():
    arrays = discharge().arrays()
    kinds = arrays.compiled.device_kind.copy()
    kinds[0] = 7
    _, _, _, status, node, step, value, _, _ = kernel.run(
        arrays.compiled._replace(device_kind=kinds), arrays.initial, H, 3, 0.0, 1, 1, 0.0, 0.0, 0.0, 0.0, 0.0, 0)
    assert (status, node, step, value) == (kernel.UNKNOWN_DEVICE, 0, 0, 7.0)


@pytest.mark.parametrize("device, named", [
    (SquareLaw("m", "n", "x", "x", "nowhere", K, VT), "reaches nowhere"),
    (SquareLaw("m", "q", "x", "x", "gnd", K, VT), "polarity 'q'"),
    (SquareLaw("m", "n", "x", "x", "gnd", 0.0, VT), "k 0.0"),
    (SquareLaw("m", "n", "x", "x", "gnd", K, math.nan), "threshold nan"),
    (Conductance("r", "x", "gnd", 0.0), "conductance 0.0"),
    (Conductance("r", "x", "gnd", math.inf), "conductance inf"),
], ids=["unknown_node", "polarity", "k_zero", "threshold_nan", "conductance_zero", "conductance_inf"])
def test_bad_device_fails_naming_it(device, named):
    circuit = discharge()
    circuit.add_device(device)
    with pytest.raises(MotisError, match=named):
        simulate(circuit, H, H)


@pytest.mark.parametrize("times, volts, named", [
    ([0.0, H], [0.0], "as many times as voltages"),
    ([H], [0.0], "rising from t = 0"),
    ([0.0, H, H], [0.0, 1.0, 0.5], "rising from t = 0"),
    ([0.0, H], [0.0, math.nan], "not finite"),
], ids=["lengths", "late_start", "repeated_time", "nan"])
def test_bad_source_fails_naming_it(times, volts, named):
    circuit = discharge()
    circuit.fixed["gnd"] = (np.array(times), np.array(volts))
    with pytest.raises(MotisError, match=f"fixed node gnd .*{named}"):
        simulate(circuit, H, H)


def test_names_stand_once():
    circuit = discharge()
    with pytest.raises(MotisError, match="node x stands twice"):
        circuit.add_fixed("x", [0.0], [0.0])
    with pytest.raises(MotisError, match="device g stands twice"):
        circuit.add_device(Conductance("g", "x", "gnd", 1e-3))


@pytest.mark.parametrize("h, stop, eps, named", [
    (0.0, 3 * H, 0.0, "step 0.0 s"),
    (-H, 3 * H, 0.0, "step -1e-12 s"),
    (H, 0.5 * H, 0.0, "shorter than one step"),
    (H, 2.5 * H, 0.0, "not a whole number"),
    (H, 3 * H, -1e-6, "skip threshold -1e-06 V"),
    (H, 3 * H, math.nan, "skip threshold nan V"),
], ids=["h_zero", "h_negative", "short_window", "broken_window", "eps_negative", "eps_nan"])
def test_bad_run_settings_fail(h, stop, eps, named):
    with pytest.raises(MotisError, match=named):
        simulate(discharge(), h, stop, eps)


@pytest.mark.parametrize("arguments, named", [
    (("m", 0, 1, 0.0), "sweeps must be"),
    (("m", True, 1, 0.0), "sweeps must be"),
    (("m", 1, 0, 0.0), "newton_steps must be"),
    (("m", 2, 2, 1e-6), "repeats both"),
    (("m", 2, 1, 0.0), "needs a positive tolerance"),
    (("m", 1, 1, -1e-6), "tolerance -1e-06 V"),
    (("m", 1, 1, math.nan), "tolerance nan V"),
    (("m", 1, 1, 1e-6), "no tolerance to meet"),
], ids=["no_sweep", "boolean", "no_newton", "both", "zero_tolerance", "negative_tolerance", "nan_tolerance",
        "single_with_tolerance"])
def test_bad_method_fails(arguments, named):
    with pytest.raises(MotisError, match=named):
        Method(*arguments)


def test_motis_makes_one_sweep_and_one_newton_step():
    assert (MOTIS.sweeps, MOTIS.newton_steps, MOTIS.tolerance_v) == (1, 1, 0.0)


@pytest.mark.parametrize("made", [lambda: ita(1e-6, 1), lambda: exact(1e-12, 1)], ids=["ita", "exact"])
def test_a_repeated_method_of_one_repeat_fails(made):
    with pytest.raises(MotisError, match="no tolerance to meet"):
        made()
