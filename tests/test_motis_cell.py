# ----------------------------------------------------------------------------
# test_motis_cell.py  MOTIS circuits of kit cells and their simulator
# ----------------------------------------------------------------------------

import dataclasses
import math
import re

import numpy as np
import pytest

from conftest import FLOP, LATCH
from taucompare.characterize import constraint, delay
from taucompare.characterize.common import CharacterizationError
from taucompare.motis import order, tables
from taucompare.motis.cell import CellModel
from taucompare.motis.circuit import Grid, MotisError, TableDevice
from taucompare.motis.devices import geometry
from taucompare.motis.simulator import Motis, Setting, described, steps_of
from taucompare.motis.solver import MOTIS
from taucompare.netlist import RAILS
from taucompare.spice.deck import Point
from taucompare.stimulus import Source, Stimulus

H    = 1e-12
EPS  = 1e-6
LOAD = 5e-15    # F, the point's load in these circuits
STOP = 1e-9


# ---- Models on synthetic tables --------------------------------------------
# Each geometry's cube holds a current of its own, so that a table read in
# another geometry's place shows, and no ngspice run is needed.

@pytest.fixture(scope="module")
def grid(study, header):
    return tables.grid(study.tables, header.nom_voltage)


def synthetic(netlist, grid):
    names = sorted({geometry(device).name for device in netlist.devices})
    return {name: np.full((grid.points,) * 3, -(number + 1) * 1e-9) for number, name in enumerate(names)}


def solved_nodes(netlist, cell):
    return [net for net in netlist.nets if net not in RAILS and net not in cell.inputs]


def model_of(name, netlists, cells, grid, header, **changes):
    """The cell's model with its printed node order and a capacitance of its own on each solved node."""
    netlist, cell = netlists[name], cells[name]
    nodes = order.node_order(netlist, (cell.clock, cell.data), tuple(cell.held)).nodes
    fields = {"cell": cell, "netlist": netlist, "order": tuple(nodes), "tables": synthetic(netlist, grid),
              "grid": grid, "vdd": header.nom_voltage,
              "capacitance": {node: (number + 1) * 1e-15 for number, node in enumerate(solved_nodes(netlist, cell))}}
    return CellModel(**(fields | changes))


@pytest.fixture(scope="module")
def latch(netlists, cells, grid, header):
    return model_of(LATCH, netlists, cells, grid, header)


def held_stimulus(cell, extra=(), leave_out=()):
    """Every input held at its inactive level, or at 0 V where it has none."""
    sources = [Source(pin, cell.held.get(pin, 0)) for pin in cell.inputs if pin not in leave_out]
    return Stimulus((*sources, *extra), LOAD, STOP)


# ---- Model -----------------------------------------------------------------

def test_model_stacks_each_geometry_once_by_name(latch, netlists):
    shapes = {geometry(device).name for device in netlists[LATCH].devices}
    assert latch.names == tuple(sorted(shapes))
    for position, name in enumerate(latch.names):
        assert np.array_equal(latch.stack[position], latch.tables[name])


def test_circuit_of_a_point_holds_rails_sources_and_table_devices(latch, cells, header):
    cell = cells[LATCH]
    circuit = latch.circuit("point", held_stimulus(cell), ("Q",))
    assert circuit.order == list(latch.order)
    assert all(volts == 0.0 for volts in circuit.initial.values())
    assert [float(circuit.fixed[rail][1][0]) for rail in RAILS] == [header.nom_voltage, 0.0]
    assert set(circuit.fixed) == {*RAILS, *cell.inputs}

    # Each kit device reads the cube of its own geometry
    assert [device.name for device in circuit.devices] == [device.name for device in latch.netlist.devices]
    for device, kit_device in zip(circuit.devices, latch.netlist.devices):
        assert isinstance(device, TableDevice)
        assert (device.gate, device.drain, device.source) == (kit_device.gate, kit_device.drain, kit_device.source)
        assert np.array_equal(circuit.stack[circuit.tables[device.table]], latch.tables[geometry(kit_device).name])

    # The circuit passes every check of the kernel's arrays
    arrays = circuit.arrays()
    assert arrays.solved == len(latch.order)


def test_circuits_of_two_points_share_the_model_stack(latch, cells):
    found = [latch.circuit(f"point {number}", held_stimulus(cells[LATCH]), ("Q",)) for number in range(2)]
    assert all(circuit.stack is latch.stack for circuit in found)


@pytest.mark.parametrize("name, outputs", [(LATCH, ("Q",)), (FLOP, ("Q",)), (FLOP, ("Q_N",)), (FLOP, ("Q", "Q_N"))],
                         ids=["latch_q", "flop_q", "flop_q_n", "flop_both"])
def test_load_is_added_to_each_measured_output_only(name, outputs, netlists, cells, grid, header):
    model = model_of(name, netlists, cells, grid, header)
    circuit = model.circuit("point", held_stimulus(cells[name]), outputs)
    for node, farads in model.capacitance.items():
        assert circuit.capacitance[node] == farads + (LOAD if node in outputs else 0.0), node


# ---- Bad models and points -------------------------------------------------

# Each change gives the new order and what the message names
@pytest.mark.parametrize("change", [
    lambda nodes: (nodes[:-1],              f"leaves out solved node {nodes[-1]}"),
    lambda nodes: (nodes[1:],               f"leaves out solved node {nodes[0]}"),
    lambda nodes: ([*nodes, nodes[0]],      f"names solved node {nodes[0]} 2 times, not once"),
    lambda nodes: ([*nodes[:-1], nodes[3]], f"names solved node {nodes[3]} 2 times, not once"),
    lambda nodes: ([*nodes, "D"],           "names D, which is not a solved node"),
    lambda nodes: ([*nodes, "VSS"],         "names VSS, which is not a solved node"),
], ids=["last_left_out", "first_left_out", "first_twice", "one_twice_in_place_of_another", "input", "rail"])
def test_bad_order_fails_naming_the_node(change, latch, netlists, cells, grid, header):
    nodes, named = change(list(latch.order))
    with pytest.raises(MotisError, match=f"^{LATCH}: the order {re.escape(named)}$"):
        model_of(LATCH, netlists, cells, grid, header, order=tuple(nodes))


def test_model_without_a_geometry_table_fails_naming_it(netlists, cells, grid, header):
    cubes = synthetic(netlists[LATCH], grid)
    missing = sorted(cubes)[2]
    del cubes[missing]
    with pytest.raises(MotisError, match=f"{LATCH}: no table of {missing}"):
        model_of(LATCH, netlists, cells, grid, header, tables=cubes)


@pytest.mark.parametrize("pin", ["GATE", "D"])
def test_input_without_a_source_fails_naming_it(latch, cells, pin):
    with pytest.raises(MotisError, match=f"{LATCH}: input {pin} has no source in the point's stimulus"):
        latch.circuit("point", held_stimulus(cells[LATCH], leave_out=(pin,)), ("Q",))


@pytest.mark.parametrize("pin", ["Q", "VDD", "qint", "RESET_B"])
def test_source_on_a_pin_that_is_no_input_fails_naming_it(latch, cells, pin):
    with pytest.raises(MotisError, match=f"{LATCH}: the stimulus drives {pin}, which is no input pin"):
        latch.circuit("point", held_stimulus(cells[LATCH], extra=(Source(pin, 0),)), ("Q",))


@pytest.mark.parametrize("outputs, pin", [(("D",), "D"), (("VDD",), "VDD"), (("Q", "Q_N"), "Q_N")],
                         ids=["input", "rail", "not_a_net"])
def test_output_that_is_not_a_solved_node_fails_naming_it(latch, cells, outputs, pin):
    with pytest.raises(MotisError, match=f"{LATCH}: output {pin} is not a solved node"):
        latch.circuit("point", held_stimulus(cells[LATCH]), outputs)


# ---- Settings --------------------------------------------------------------

@pytest.mark.parametrize("method", ["spice", "nokit", "MOTIS", "", "ita "])
def test_setting_of_another_method_fails_naming_it(method):
    with pytest.raises(MotisError, match=re.escape(f"method {method!r} is not one of motis, ita")):
        Setting(method, H, EPS)


@pytest.mark.parametrize("h, eps, named", [
    (0.0,      EPS,       "step 0.0 s is not positive"),
    (-H,       EPS,       "step -1e-12 s is not positive"),
    (math.nan, EPS,       "step nan s is not positive"),
    (math.inf, EPS,       "step inf s is not positive"),
    (H,        -1e-12,    "skip threshold -1e-12 V is not a finite number of 0 or more"),
    (H,        math.nan,  "skip threshold nan V is not a finite number of 0 or more"),
    (H,        math.inf,  "skip threshold inf V is not a finite number of 0 or more"),
    (H,        -math.inf, "skip threshold -inf V is not a finite number of 0 or more"),
], ids=["h_zero", "h_negative", "h_nan", "h_infinite", "eps_just_negative", "eps_nan", "eps_infinite",
        "eps_minus_infinite"])
def test_bad_setting_fails_naming_it(h, eps, named):
    with pytest.raises(MotisError, match=f"^ita: {re.escape(named)}$"):
        Setting("ita", h, eps)


def test_setting_at_its_limits_is_labelled():
    assert Setting("motis", H, 0.0).label == "motis h 1 ps eps 0 V"
    assert Setting("ita", 1e-300, EPS).label == "ita h 1e-288 ps eps 1e-06 V"


# A window of five steps, within the division's rounding of five steps, and
# one part in 1e9 either side of it
@pytest.mark.parametrize("window, h, steps", [
    (5 * H,              H,       5),
    (3 * 0.1e-9,         0.1e-12, 3000),
    (5 * H * (1 + 1e-13), H,      5),
    (5 * H * (1 - 1e-9), H,       5),
    (5 * H * (1 + 1e-9), H,       6),
    (0.5 * H,            H,       1),
], ids=["at", "at_with_rounding", "within_rounding", "just_under", "just_over", "under_one_step"])
def test_steps_of_a_window(window, h, steps):
    assert steps_of(window, h) == steps
    assert steps * h >= window * (1 - 1e-12)


@pytest.mark.parametrize("window", [0.0, -H, math.nan, math.inf], ids=["zero", "negative", "nan", "infinite"])
def test_steps_of_a_window_that_is_not_positive_fails_naming_it(window):
    with pytest.raises(MotisError, match=re.escape(f"window {window!r} s is not a positive number")):
        steps_of(window, H)


# ---- Simulator -------------------------------------------------------------

@pytest.fixture(scope="module")
def latch_points(cells, study, header):
    return delay.points(cells[LATCH], study, header)


def test_methods_take_the_study_settings(latch, thresholds, study):
    cheap = Motis(Setting("motis", H, EPS), {LATCH: latch}, thresholds, study)
    iterated = Motis(Setting("ita", H, EPS), {LATCH: latch}, thresholds, study)
    assert cheap.method == MOTIS
    assert (iterated.method.name, iterated.method.sweeps, iterated.method.tolerance_v) == \
        ("ita", study.ita.max_sweeps, study.ita.tolerance_v)
    motis = study.motis
    relaxation = cheap.relaxation
    assert (relaxation.h_s, relaxation.longest_s) == \
        pytest.approx((motis.relax_step_ns * 1e-9, motis.relax_longest_ns * 1e-9), rel=1e-15)
    assert (relaxation.reach_v, relaxation.tolerance_v, relaxation.sweeps) == \
        (motis.relax_reach_v, motis.relax_tolerance_v, motis.relax_sweeps)


def test_cell_without_a_model_fails_naming_it(latch, thresholds, study, cells, latch_points):
    simulator = Motis(Setting("motis", H, EPS), {LATCH: latch}, thresholds, study)
    flop = cells[FLOP]
    with pytest.raises(CharacterizationError, match=f"^{FLOP} delay: the motis method has no model of the cell$"):
        simulator.batch([("delay", cells[LATCH], latch_points[:1], ("Q",)), ("delay", flop, latch_points[:1], ("Q",))])
    assert simulator.records == []


def test_call_without_a_point_fails(latch, thresholds, study, cells):
    simulator = Motis(Setting("ita", H, EPS), {LATCH: latch}, thresholds, study)
    with pytest.raises(CharacterizationError, match=f"^{LATCH} delay: a simulator call with no point$"):
        simulator("delay", cells[LATCH], [], ("Q",))


@pytest.mark.parametrize("keep", [0, 1], ids=["no_spec", "one_spec_short"])
def test_point_without_evaluable_measures_fails_naming_it(latch, thresholds, study, cells, latch_points, keep):
    good, bad = latch_points[:2]
    bad = dataclasses.replace(bad, specs=bad.specs[:keep] if keep else ())
    simulator = Motis(Setting("motis", H, EPS), {LATCH: latch}, thresholds, study)
    with pytest.raises(CharacterizationError, match=f"^{LATCH} delay: point {bad.index} has no measure that the "
                                                    "motis method can evaluate$"):
        simulator("delay", cells[LATCH], [good, bad], ("Q",))


def test_failed_run_names_cell_point_and_setting(netlists, cells, grid, header, thresholds, study, latch_points):
    # Cubes of 0.1 mA move every node by the reach in each sweep of the relaxation, which never settles
    cubes = {name: np.full((grid.points,) * 3, -1e-4) for name in synthetic(netlists[LATCH], grid)}
    model = model_of(LATCH, netlists, cells, grid, header, tables=cubes)
    simulator = Motis(Setting("motis", H, EPS), {LATCH: model}, thresholds, study)
    point = latch_points[0]
    motis = study.motis
    pattern = (rf"^{LATCH} delay point {point.index} \(motis h 1 ps eps 1e-06 V\): {LATCH} point {point.index}: "
               rf"node \S+ at 0\.0000 ns \(motis, h 1 ps\): the relaxation to the state at t = 0 still moved it by "
               rf"{motis.relax_reach_v:.3g} V after {motis.relax_sweeps} sweeps$")
    with pytest.raises(CharacterizationError, match=pattern):
        simulator("delay", cells[LATCH], [point], ("Q",))
    assert simulator.records == []


# ---- Names of failing points -----------------------------------------------

@pytest.mark.parametrize("values, expected", [
    ({}, "sg13g2_dlhq_1 delay point 3"),
    ({"arc": "sg13g2_dlhq_1 D setup_falling rise_constraint at data slew 0.08 and clock slew 0.07",
      "offset": 1.5e-11},
     "sg13g2_dlhq_1 D setup_falling rise_constraint at data slew 0.08 and clock slew 0.07 delay point 3 at "
     "offset 1.5e-11 s"),
    ({"edge": "sg13g2_dlhq_1 D fall", "side": "old", "offset": 2.5e-11},
     "sg13g2_dlhq_1 D fall old side delay point 3 at offset 2.5e-11 s"),
    ({"edge": "sg13g2_dlhq_1 D rise", "side": None, "offset": 2.5e-11},
     "sg13g2_dlhq_1 D rise delay point 3 at offset 2.5e-11 s"),
])
def test_a_failing_point_is_named_by_its_arc_or_data_edge(cells, values, expected):
    point = Point(3, None, "", (), values)
    assert described(cells[LATCH], "delay", point) == expected


def test_a_clamped_setup_point_names_its_arc_method_h_and_eps(netlists, cells, header, thresholds, study):
    # Tables up to 0.5 V clamp every look-up of a device on the supply, and
    # no current lets the relaxation settle first
    narrow = Grid(-0.1, 0.025, 25)
    cubes = {name: np.zeros((narrow.points,) * 3) for name in synthetic(netlists[LATCH], narrow)}
    model = model_of(LATCH, netlists, cells, narrow, header, tables=cubes)
    simulator = Motis(Setting("motis", H, EPS), {LATCH: model}, thresholds, study)
    arc = constraint.Arc(cells[LATCH], "setup", True, 0.08, 0.07)
    with pytest.raises(CharacterizationError) as error:
        constraint.simulate([(arc, 50e-12)], study, header, simulator, lambda arc: math.inf)
    for word in (arc.name, "at offset 5e-11 s", "(motis h 1 ps eps 1e-06 V)",
                 "outside the tables' range of -0.1 to 0.5 V"):
        assert word in str(error.value)
