# ----------------------------------------------------------------------------
# test_node_order.py  Update order of the solved nodes of a cell
# ----------------------------------------------------------------------------

import dataclasses
import math
import re

import pytest

from conftest import FLOP, LATCH
from taucompare.motis.circuit import MotisError
from taucompare.motis.order import RULE, OrderError, check, node_order, render, solved_nodes
from taucompare.netlist import RAILS, Device, Netlist


# ---- Reading the printed order ---------------------------------------------

HEAD   = re.compile(r"(\S+) node order, switching (\S+) then (\S+), held (.+)")
LEVEL  = re.compile(r" {2}level (\d+) {2,}(.+)")
GROUP  = re.compile(r"c(\d+) \(([^()]+)\)")
BROKEN = re.compile(r"(\S+) into c(\d+)")


@dataclasses.dataclass
class Printed:
    cell:      str
    switching: tuple
    held:      tuple
    nodes:     list
    level:     dict
    component: dict
    dropped:   list    # (gate net, component number)
    lines:     list

    @property
    def position(self):
        return {node: index for index, node in enumerate(self.nodes)}

    def members(self, number):
        return [node for node in self.nodes if self.component[node] == number]


def read_back(lines):
    """The order as the run log gives it, read from its text alone."""
    head = HEAD.fullmatch(lines[0])
    assert head, lines[0]
    held = () if head[4] == "none" else tuple(head[4].split())
    printed = Printed(head[1], (head[2], head[3]), held, [], {}, {}, [], lines)
    for line in lines[1:]:
        if match := LEVEL.fullmatch(line):
            groups = GROUP.findall(match[2])
            assert " ".join(f"c{number} ({nodes})" for number, nodes in groups) == " ".join(match[2].split())
            for number, nodes in groups:
                for node in nodes.split():
                    printed.nodes.append(node)
                    printed.level[node] = int(match[1])
                    printed.component[node] = int(number)
        elif line.startswith("  loops broken at "):
            text = line.removeprefix("  loops broken at ")
            printed.dropped = [(net, int(number)) for net, number in BROKEN.findall(text)]
            assert ", ".join(f"{net} into c{number}" for net, number in printed.dropped) == text
        else:
            assert line.removeprefix("  ") in (*RULE, "no loop broken"), line
    return printed


def pins(cell):
    return (cell.clock, cell.data), tuple(cell.held)


@pytest.fixture(scope="module")
def printed(netlists, cells):
    lines = {name: render(node_order(netlists[name], *pins(cells[name])), name) for name in (FLOP, LATCH)}
    return {name: read_back(text) for name, text in lines.items()}


# ---- Paths through the netlist ---------------------------------------------

def channel_joined(netlist, first, second):
    return any({device.drain, device.source} == {first, second} for device in netlist.devices)


def gates(netlist, gate, net):
    return any(device.gate == gate and net in (device.drain, device.source) for device in netlist.devices)


def in_order(position, path):
    """Whether the solved nets of a path come in rising positions."""
    places = [position[net] for net in path if net in position]
    return all(a < b for a, b in zip(places, places[1:]))


def late_nodes(printed, netlist, dropped_by_member):
    """(gate net, node) where a node comes before a net gating one of its devices, on no stated loop edge."""
    position = printed.position
    late = []
    for device in netlist.devices:
        for end in (device.drain, device.source):
            if end not in position or device.gate not in position:
                continue
            loop = any(device.gate == net and printed.component[end] == printed.component[member]
                       for net, member in dropped_by_member)
            if position[device.gate] >= position[end] and not loop:
                late.append((device.gate, end))
    return late


def rail_hops(netlist, net, fixed):
    """Channel hops from a net to the nearest rail, through solved nets only."""
    seen, front, hops = {net}, [net], 0
    while front:
        hops += 1
        following = []
        for here in front:
            for device in netlist.devices:
                if here not in (device.drain, device.source):
                    continue
                there = device.source if device.drain == here else device.drain
                if there in RAILS:
                    return hops
                if there not in fixed and there not in seen:
                    seen.add(there)
                    following.append(there)
        front = following
    return math.inf


# ---- Kit cells -------------------------------------------------------------

# The orders as the run log prints them for the study's cells
EXPECTED = {
    FLOP: [
        "sg13g2_dfrbp_1 node order, switching CLK then D, held RESET_B",
        "  level 1  c1 (clkneg)",
        "  level 2  c2 (clkpos)",
        "  level 3  c3 (Db net10 net6 net8 net7 net9)",
        "  level 4  c4 (net12 net4 net3 net5)",
        "  level 5  c5 (Q_N)  c6 (net2 net11)  c7 (net1)",
        "  level 6  c8 (Q)",
        "  loops broken at net4 into c3, net2 into c4",
    ],
    LATCH: [
        "sg13g2_dlhq_1 node order, switching GATE then D, held none",
        "  level 1  c1 (Db)  c2 (GATE_B)",
        "  level 2  c3 (GATE_BB)",
        "  level 3  c4 (net8 net4 net9 net7 qint)",
        "  level 4  c5 (qint_b)",
        "  level 5  c6 (Q)",
        "  loops broken at qint_b into c4",
    ],
}

# Each path runs from an input pin to an output through nets that gate a
# device on the next net or share a channel with it.
PATHS = {
    FLOP: {
        "clock to Q":        ["CLK", "clkneg", "clkpos", "net5", "net1", "Q"],
        "clock to Q_N":      ["CLK", "clkneg", "clkpos", "net5", "Q_N"],
        "data to Q":         ["D", "Db", "net6", "net4", "net5", "net1", "Q"],
    },
    LATCH: {
        "enable to Q":       ["GATE", "GATE_B", "GATE_BB", "qint", "qint_b", "Q"],
        "data to Q, p side": ["D", "Db", "net4", "qint", "qint_b", "Q"],
        "data to Q, n side": ["D", "Db", "net7", "qint", "qint_b", "Q"],
    },
}

# Loop edges, each a gate net and a member of the component it feeds back
# into. On the flip-flop, net4 (the master's output inverter) gates MN6 and
# MP5 of the master's feedback into net6, and net2 (the slave's feedback
# NAND with RESET_B) gates MN11 and MP10 of the slave's tristate into net5.
# On the latch, qint_b gates MP5 and MN6 of the feedback into qint.
LOOPS = {
    FLOP:  [("net4", "net6"), ("net2", "net5")],
    LATCH: [("qint_b", "qint")],
}


@pytest.mark.parametrize("name", [FLOP, LATCH])
def test_printed_order_of_the_kit_cell(printed, name):
    lines = printed[name].lines
    assert [line for line in lines if line.removeprefix("  ") not in RULE] == EXPECTED[name]


@pytest.mark.parametrize("name", [FLOP, LATCH])
def test_printed_text_begins_with_the_cell_and_states_the_rule(printed, cells, name):
    cell = cells[name]
    assert printed[name].lines[0].startswith(f"{name} node order, switching {cell.clock} then {cell.data}")
    assert printed[name].held == tuple(cell.held)
    text = "\n".join(printed[name].lines)
    assert "fewer channel hops to VDD or VSS come first, ties in netlist order" in text
    assert "a loop is broken where the search first meets it" in text


@pytest.mark.parametrize("name", [FLOP, LATCH])
def test_printed_order_names_every_solved_node_once(printed, netlists, cells, name):
    nodes = printed[name].nodes
    assert sorted(nodes) == sorted(solved_nodes(netlists[name], *pins(cells[name])))
    assert len(set(nodes)) == len(nodes)
    fixed = {*RAILS, *cells[name].inputs}
    assert not fixed & set(nodes)
    assert set(cells[name].outputs) <= set(nodes)


@pytest.mark.parametrize("name, path", [(name, path) for name in PATHS for path in PATHS[name]])
def test_path_nets_come_in_order(printed, netlists, name, path):
    nets = PATHS[name][path]
    netlist = netlists[name]
    for first, second in zip(nets, nets[1:]):
        assert gates(netlist, first, second) or channel_joined(netlist, first, second), (first, second)
    assert in_order(printed[name].position, nets), printed[name].nodes


@pytest.mark.parametrize("name", [FLOP, LATCH])
def test_each_node_comes_after_its_gate_nets_but_on_the_stated_loops(printed, netlists, name):
    order = printed[name]
    assert late_nodes(order, netlists[name], LOOPS[name]) == []
    stated = [(net, order.component[member]) for net, member in LOOPS[name]]
    assert order.dropped == stated


@pytest.mark.parametrize("name", [FLOP, LATCH])
def test_without_the_loop_edges_some_node_comes_before_a_gate_net(printed, netlists, name):
    late = late_nodes(printed[name], netlists[name], [])
    assert {gate for gate, _ in late} == {net for net, _ in LOOPS[name]}


@pytest.mark.parametrize("name", [FLOP, LATCH])
def test_levels_rise_along_the_order_and_components_stay_whole(printed, name):
    order = printed[name]
    levels = [order.level[node] for node in order.nodes]
    assert levels == sorted(levels) and levels[0] == 1
    numbers = [order.component[node] for node in order.nodes]
    assert numbers == sorted(numbers) and numbers[0] == 1


@pytest.mark.parametrize("name", [FLOP, LATCH])
def test_within_a_component_nearer_a_rail_comes_first(printed, netlists, cells, name):
    order, netlist = printed[name], netlists[name]
    fixed = {*RAILS, *cells[name].inputs}
    place = {net: index for index, net in enumerate(netlist.nets)}
    for number in set(order.component.values()):
        members = order.members(number)
        assert members == sorted(members, key=lambda net: (rail_hops(netlist, net, fixed), place[net]))


def test_flip_flop_slave_node_is_two_hops_from_a_rail(printed, netlists, cells):
    fixed = {*RAILS, *cells[FLOP].inputs}
    hops = {net: rail_hops(netlists[FLOP], net, fixed) for net in printed[FLOP].members(4)}
    assert hops == {"net12": 1, "net4": 1, "net3": 1, "net5": 2}


# Finding A5 of the design review: with RESET_B at level 0 and each net
# levelled by its fewest gate hops, net6 and net2 came first and net5 before
# clkpos. The same checks as above must reject that order.
def a5_order(netlist):
    level, front, depth = {"CLK": 0, "D": 0, "RESET_B": 0}, {"CLK", "D", "RESET_B"}, 0
    while front:
        depth += 1
        following = set()
        for device in netlist.devices:
            for end in (device.drain, device.source):
                if device.gate in front and end not in RAILS and end not in level:
                    level[end] = depth
                    following.add(end)
        front = following
    place = {net: index for index, net in enumerate(netlist.nets)}
    return sorted((net for net in level if level[net] > 0), key=lambda net: (level[net], place[net]))


def test_order_of_finding_a5_fails_the_path_checks(netlists, printed):
    bad = a5_order(netlists[FLOP])
    assert bad.index("net5") < bad.index("clkpos")
    assert max(bad.index("net6"), bad.index("net2")) < bad.index("clkpos")
    position = {node: index for index, node in enumerate(bad)}
    assert not in_order(position, PATHS[FLOP]["clock to Q"])
    assert not in_order(position, PATHS[FLOP]["data to Q"])

    # The product's order gives net6 and net2 no early level
    order = printed[FLOP]
    assert order.nodes[:2] == ["clkneg", "clkpos"]
    assert order.level["net6"] > order.level["clkpos"] and order.level["net2"] > order.level["net5"]


def test_product_check_rejects_the_order_of_finding_a5(netlists, cells):
    order = node_order(netlists[FLOP], *pins(cells[FLOP]))
    bad = [node for node in a5_order(netlists[FLOP]) if node in order.nodes]
    bad += [node for node in order.nodes if node not in bad]
    with pytest.raises(OrderError, match="sg13g2_dfrbp_1: node .* comes before"):
        check(dataclasses.replace(order, nodes=tuple(bad)), netlists[FLOP])


# ---- Hand-made netlists ----------------------------------------------------

PORTS = ("Y", "CLK", "D", "VDD", "VSS")


def small(devices, ports=PORTS, name="small"):
    """A netlist of (name, drain, gate, source) devices, n or p by the name's second letter."""
    built = []
    for device, drain, gate, source in devices:
        kind = "pmos" if device[1] == "P" else "nmos"
        bulk = "VDD" if kind == "pmos" else "VSS"
        built.append(Device(device, f"sg13_lv_{kind}", drain, gate, source, bulk, 420e-9, 130e-9, 1, 1))
    return Netlist(name, ports, tuple(built))


def ordered(devices, ports=PORTS, clock="CLK", data="D", held=()):
    return node_order(small(devices, ports), (clock, data), held)


def inverter(output, source):
    return [(f"MN_{output}", output, source, "VSS"), (f"MP_{output}", output, source, "VDD")]


# far is two hops from VSS through near. Both netlist orders put near first.
FAR_FIRST  = [("MN1", "far", "CLK", "near"), ("MN2", "near", "D", "VSS"), *inverter("Y", "far")]
NEAR_FIRST = [("MN2", "near", "D", "VSS"), ("MN1", "far", "CLK", "near"), *inverter("Y", "far")]

# a and b are one hop each from VSS, so netlist order decides
A_FIRST = [("MN1", "a", "CLK", "b"), ("MN2", "a", "D", "VSS"), ("MN3", "b", "D", "VSS"), *inverter("Y", "a")]
B_FIRST = [("MN1", "b", "CLK", "a"), ("MN3", "b", "D", "VSS"), ("MN2", "a", "D", "VSS"), *inverter("Y", "a")]

# A pass gate from D drives u and then v, which reach no rail
RAILLESS = [("MN1", "u", "CLK", "D"), ("MN2", "v", "CLK", "u"), *inverter("Y", "v")]

WITHIN = [
    # case          devices      component in update order
    ("far_first",   FAR_FIRST,   ["near", "far"]),
    ("near_first",  NEAR_FIRST,  ["near", "far"]),
    ("tie_a_first", A_FIRST,     ["a", "b"]),
    ("tie_b_first", B_FIRST,     ["b", "a"]),
    ("no_rail",     RAILLESS,    ["u", "v"]),
]


@pytest.mark.parametrize("devices, expected", [case[1:] for case in WITHIN], ids=[case[0] for case in WITHIN])
def test_within_component_rule_on_a_small_netlist(devices, expected):
    order = ordered(devices)
    number = order.component[expected[0]]
    assert [node for node in order.nodes if order.component[node] == number] == expected
    assert order.nodes[-1] == "Y"


# x and y gate each other, CLK gates x and D gates y
PAIR = [("MN1", "x", "CLK", "VSS"), ("MP1", "x", "y", "VDD"),
        ("MN2", "y", "D", "VSS"), ("MP2", "y", "x", "VDD"), *inverter("Y", "y")]


def test_loop_breaks_where_the_search_from_the_clock_first_meets_it():
    order = ordered(PAIR)
    assert order.nodes == ("x", "y", "Y")
    assert order.dropped == (("y", order.component["x"]),)
    assert (order.level["x"], order.level["y"]) == (1, 2)


def test_loop_breaks_the_other_way_when_the_clock_is_the_other_pin():
    order = ordered(PAIR, clock="D", data="CLK")
    assert order.nodes == ("y", "Y", "x")
    assert order.dropped == (("x", order.component["y"]),)


# A ring a, b, c, where c gates a and so on, entered at b by the clock. The
# netlist lists a first, but the break lies on the edge back into b.
RING = [*inverter("b", "a"), *inverter("c", "b"), *inverter("a", "c"),
        ("MN1", "b", "CLK", "VSS"), ("MN2", "Y", "D", "VSS"), ("MP2", "Y", "a", "VDD")]


def test_ring_breaks_on_the_edge_back_into_the_first_met_component():
    order = ordered(RING)
    assert order.dropped == (("a", order.component["b"]),)
    assert [order.level[node] for node in ("b", "c", "a", "Y")] == [1, 2, 3, 4]
    assert order.nodes == ("b", "c", "a", "Y")


# A master m and slave s in a loop, both gated by the inverted clock cb, m
# also by D. From cb the search goes first to m, which is nearer the
# switching inputs, whichever of the two the netlist names first.
SLAVE_FIRST = [*inverter("cb", "CLK"), ("MN1", "s", "cb", "VSS"), ("MP1", "s", "m", "VDD"),
               ("MN2", "m", "cb", "VSS"), ("MP2", "m", "D", "VDD"), ("MP3", "m", "s", "VDD"), *inverter("Y", "s")]
MASTER_FIRST = [*inverter("cb", "CLK"), ("MN2", "m", "cb", "VSS"), ("MP2", "m", "D", "VDD"),
                ("MP3", "m", "s", "VDD"), ("MN1", "s", "cb", "VSS"), ("MP1", "s", "m", "VDD"), *inverter("Y", "s")]


@pytest.mark.parametrize("devices", [SLAVE_FIRST, MASTER_FIRST], ids=["slave_first", "master_first"])
def test_search_goes_first_to_the_component_nearer_the_inputs(devices):
    order = ordered(devices)
    assert order.nodes == ("cb", "m", "s", "Y")
    assert order.dropped == (("s", order.component["m"]),)


# R is held. It gates y and x of the loop, y first in the netlist, and z
# alone. Were R a search start, the search would meet y first and break the
# loop on x into y. A component gated by held pins alone takes level 1.
HELD_PORTS = ("Y", "CLK", "D", "R", "VDD", "VSS")
HELD = [("MN0", "z", "R", "VSS"), ("MP0", "z", "R", "VDD"),
        ("MN3", "y", "R", "VSS"), ("MN4", "x", "R", "VSS"), *PAIR]


def test_held_pin_gives_no_level():
    order = ordered(HELD, ports=HELD_PORTS, held=("R",))
    assert order.dropped == (("y", order.component["x"]),)
    assert (order.level["x"], order.level["y"], order.level["Y"]) == (1, 2, 3)
    assert order.level["z"] == 1
    assert order.held == ("R",)


def test_held_pin_orders_as_a_rail_would():
    held = ordered(HELD, ports=HELD_PORTS, held=("R",))
    tied = [(name, drain, "VDD" if gate == "R" else gate, source) for name, drain, gate, source in HELD]
    railed = ordered(tied)
    assert (held.nodes, held.level, held.component, held.dropped) == \
        (railed.nodes, railed.level, railed.component, railed.dropped)


# ---- Broken orders and inputs ----------------------------------------------

def test_order_that_leaves_out_a_node_fails_naming_cell_and_node(netlists, cells):
    order = node_order(netlists[FLOP], *pins(cells[FLOP]))
    short = dataclasses.replace(order, nodes=tuple(node for node in order.nodes if node != "net5"))
    with pytest.raises(OrderError, match="sg13g2_dfrbp_1: node net5 is left out of the order"):
        check(short, netlists[FLOP])


def test_order_that_repeats_a_node_fails_naming_cell_and_node(netlists, cells):
    order = node_order(netlists[LATCH], *pins(cells[LATCH]))
    twice = dataclasses.replace(order, nodes=(*order.nodes, "qint"))
    with pytest.raises(OrderError, match="sg13g2_dlhq_1: node qint stands twice in the order"):
        check(twice, netlists[LATCH])


def test_order_that_names_a_fixed_node_fails(netlists, cells):
    order = node_order(netlists[LATCH], *pins(cells[LATCH]))
    extra = dataclasses.replace(order, nodes=("GATE", *order.nodes))
    with pytest.raises(OrderError, match="sg13g2_dlhq_1: the order names GATE, which is not a solved node"):
        check(extra, netlists[LATCH])


def test_order_error_is_a_motis_error():
    assert issubclass(OrderError, MotisError)


GARBLED = [
    # case                  switching          held                   named
    ("clock_not_port",      ("CLKX", "D"),     ("RESET_B",),          "switching pin CLKX is not a port"),
    ("data_not_port",       ("CLK", "nokit"),  ("RESET_B",),          "switching pin nokit is not a port"),
    ("held_not_port",       ("CLK", "D"),      ("RESET_B", "SET_B"),  "held pin SET_B is not a port"),
    ("clock_is_data",       ("CLK", "CLK"),    ("RESET_B",),          "pin CLK is named twice"),
    ("switching_pin_held",  ("CLK", "D"),      ("RESET_B", "D"),      "pin D is named twice"),
    ("clock_is_rail",       ("VDD", "D"),      ("RESET_B",),          "switching pin VDD is a rail"),
    ("clock_alone",         ("CLK",),          ("RESET_B",),          "switching pins must be the clock"),
    ("input_left_out",      ("CLK", "D"),      (),                    "port RESET_B touches no device channel"),
]


@pytest.mark.parametrize("switching, held, named", [case[1:] for case in GARBLED],
                         ids=[case[0] for case in GARBLED])
def test_garbled_pins_fail_by_name(netlists, switching, held, named):
    with pytest.raises(OrderError, match=re.escape(named)) as raised:
        node_order(netlists[FLOP], switching, held)
    assert str(raised.value).startswith(f"{FLOP}: ")
