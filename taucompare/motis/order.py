# ----------------------------------------------------------------------------
# order.py  Update order of the solved nodes of a cell
# ----------------------------------------------------------------------------

import dataclasses
import math

from ..netlist import RAILS
from .circuit import MotisError

# The order's two rules as the run log prints them
RULE = ("Levels follow gate-to-channel edges from the switching inputs, and a loop is broken where the "
        "search first meets it.",
        f"Within a component, nodes with fewer channel hops to {' or '.join(RAILS)} come first, ties in "
        "netlist order.")


class OrderError(MotisError):
    """A node order that can't be made or is not whole, named by cell and node."""


@dataclasses.dataclass(frozen=True)
class Order:
    switching: tuple    # clock or enable, then data
    held:      tuple    # pins held constant, which give no level
    nodes:     tuple    # solved nodes in update order
    level:     dict     # node to level, 1 for the first
    component: dict     # node to component, numbered from 1 in update order
    dropped:   tuple    # (gate net, component) edges that closed a loop


# ---- Pins ------------------------------------------------------------------

def _pins(netlist, switching, held):
    """The switching and held pins, each checked against the netlist's ports."""
    switching, held = tuple(switching), tuple(held)
    if len(switching) != 2:
        raise OrderError(f"{netlist.name}: the switching pins must be the clock or enable and the data, "
                         f"not {switching!r}")
    roles = [("switching pin", pin) for pin in switching] + [("held pin", pin) for pin in held]
    for role, pin in roles:
        if pin not in netlist.ports:
            raise OrderError(f"{netlist.name}: {role} {pin} is not a port of the netlist")
        if pin in RAILS:
            raise OrderError(f"{netlist.name}: {role} {pin} is a rail")
    named = [pin for _, pin in roles]
    for pin in named:
        if named.count(pin) > 1:
            raise OrderError(f"{netlist.name}: pin {pin} is named twice among the switching and held pins")
    return switching, held


# ---- Components ------------------------------------------------------------

def _components(netlist, solved):
    """{net: component key} over channels between solved nets, each key the netlist index of its first net."""
    joined = {net: set() for net in solved}
    for device in netlist.devices:
        if device.drain in joined and device.source in joined and device.drain != device.source:
            joined[device.drain].add(device.source)
            joined[device.source].add(device.drain)
    found = {}
    for key, net in enumerate(solved):
        if net in found:
            continue
        found[net], waiting = key, [net]
        while waiting:
            for neighbour in joined[waiting.pop()]:
                if neighbour not in found:
                    found[neighbour] = key
                    waiting.append(neighbour)
    return found, joined


def _rail_hops(netlist, solved, joined):
    """{net: channel hops to the nearest rail}, infinite where no channel path reaches one."""
    hops = dict.fromkeys(solved, math.inf)
    front = []
    for device in netlist.devices:
        for near, far in ((device.drain, device.source), (device.source, device.drain)):
            if near in RAILS and far in hops and hops[far] > 1:
                hops[far] = 1
                front.append(far)
    while front:
        following = []
        for net in front:
            for neighbour in joined[net]:
                if hops[neighbour] > hops[net] + 1:
                    hops[neighbour] = hops[net] + 1
                    following.append(neighbour)
        front = following
    return hops


def _gate_edges(netlist, switching, component):
    """(gate net, component) for each device whose gate is switching or solved, in netlist order."""
    edges = []
    for device in netlist.devices:
        if device.gate not in switching and device.gate not in component:
            continue
        for end in (device.drain, device.source):
            if end in component and (device.gate, component[end]) not in edges:
                edges.append((device.gate, component[end]))
    return edges


# ---- Levels ----------------------------------------------------------------

def _distances(switching, edges, component):
    """Gate-to-channel hops of each component from the nearest switching input."""
    distance = {}
    front = list(switching)
    depth = 0
    while front:
        depth += 1
        following = []
        for source in front:
            for net, target in edges:
                starts = net == source if source in switching else component.get(net) == source
                if starts and target not in distance:
                    distance[target] = depth
                    following.append(target)
        front = following
    return distance


def _search(switching, keys, edges, component, distance):
    """The edges that reach a component on the search path, in the order the search meets them.

    The search starts at the clock, then the data, then any component not
    yet reached, in netlist order. From each component it goes first to the
    components nearest the switching inputs, ties in netlist order. Without
    that, the clock of a flip-flop would enter the slave before the master
    through the inverted clock, which gates both. The master loop would then
    break where the master node drives its output inverter, and the slave
    would take the master's value a step late."""
    far = len(keys) + 1

    def following(source):
        leaving = [(net, target) for net, target in edges
                   if (net == source if source in switching else component.get(net) == source)]
        return sorted(leaving, key=lambda edge: (distance.get(edge[1], far), edge[1]))

    seen, path, dropped = set(), [], []

    def visit(source):
        path.append(source)
        for net, target in following(source):
            if target in path:
                dropped.append((net, target))
            elif target not in seen:
                seen.add(target)
                visit(target)
        path.pop()

    for pin in switching:
        for _, target in following(pin):
            if target not in seen:
                seen.add(target)
                visit(target)
    for key in keys:
        if key not in seen:
            seen.add(key)
            visit(key)
    return dropped


def _levels(switching, keys, edges, dropped, component):
    """{component key: level} by the longest path over the kept edges, switching inputs at 0."""
    before = {key: set() for key in keys}
    for net, target in edges:
        if (net, target) not in dropped:
            before[target].add(None if net in switching else component[net])
    level = {}

    def find(key):
        if key not in level:
            level[key] = 1 + max((0 if source is None else find(source) for source in before[key]), default=0)
        return level[key]

    for key in keys:
        find(key)
    return level


# ---- Order -----------------------------------------------------------------

def solved_nodes(netlist, switching, held):
    """Every net that is neither a rail nor an input pin, in netlist order.

    A port that is neither switching nor held is an output. One that touches
    no channel is an input left out of the cell's description, which nothing
    would drive."""
    switching, held = _pins(netlist, switching, held)
    fixed = {*RAILS, *switching, *held}
    solved = tuple(net for net in netlist.nets if net not in fixed)
    channels = {end for device in netlist.devices for end in (device.drain, device.source)}
    for net in solved:
        if net not in channels:
            if net in netlist.ports:
                raise OrderError(f"{netlist.name}: port {net} touches no device channel, so nothing drives it. "
                                 "An input must be a switching or a held pin.")
            raise OrderError(f"{netlist.name}: net {net} touches no device channel, so nothing drives it")
    return solved


def node_order(netlist, switching, held):
    """The checked update order of a cell's solved nodes, with the clock or
    enable and the data switching and the held pins constant."""
    solved = list(solved_nodes(netlist, switching, held))
    switching, held = tuple(switching), tuple(held)
    component, joined = _components(netlist, solved)
    keys = sorted(set(component.values()))
    hops = _rail_hops(netlist, solved, joined)

    edges = _gate_edges(netlist, switching, component)
    distance = _distances(switching, edges, component)
    dropped = _search(switching, keys, edges, component, distance)
    level = _levels(switching, keys, edges, dropped, component)

    # Components by level, then netlist order. Nodes by rail hops, then netlist order.
    ranked = sorted(keys, key=lambda key: (level[key], key))
    number = {key: index for index, key in enumerate(ranked, 1)}
    place = {net: index for index, net in enumerate(solved)}
    nodes = sorted(solved, key=lambda net: (level[component[net]], component[net], hops[net], place[net]))
    order = Order(
        switching=switching, held=held, nodes=tuple(nodes),
        level={net: level[component[net]] for net in nodes},
        component={net: number[component[net]] for net in nodes},
        dropped=tuple((net, number[target]) for net, target in dropped))
    check(order, netlist)
    return order


def check(order, netlist):
    """An order that names each solved node once, each after its gate nets but where a loop closes."""
    solved = solved_nodes(netlist, order.switching, order.held)
    seen = set()
    for node in order.nodes:
        if node not in solved:
            raise OrderError(f"{netlist.name}: the order names {node}, which is not a solved node")
        if node in seen:
            raise OrderError(f"{netlist.name}: node {node} stands twice in the order")
        seen.add(node)
    for node in solved:
        if node not in seen:
            raise OrderError(f"{netlist.name}: node {node} is left out of the order")
    for node in order.nodes:
        if node not in order.level or node not in order.component:
            raise OrderError(f"{netlist.name}: node {node} has no level or component")

    position = {node: index for index, node in enumerate(order.nodes)}
    for device in netlist.devices:
        for end in (device.drain, device.source):
            if end not in position or device.gate not in position:
                continue
            closing = (device.gate, order.component[end]) in order.dropped
            if position[device.gate] >= position[end] and not closing:
                raise OrderError(f"{netlist.name}: node {end} comes before {device.gate}, which gates "
                                 f"{device.name}, and no dropped loop edge allows it")


# ---- Run log ---------------------------------------------------------------

def render(order, cell):
    """Lines of the run log that give the cell's order, one a level."""
    held = " ".join(order.held) if order.held else "none"
    lines = [f"{cell} node order, switching {' then '.join(order.switching)}, held {held}",
             *(f"  {sentence}" for sentence in RULE)]
    levels = sorted(set(order.level.values()))
    for level in levels:
        groups = []
        for node in order.nodes:
            if order.level[node] != level:
                continue
            number = order.component[node]
            if groups and groups[-1][0] == number:
                groups[-1][1].append(node)
            else:
                groups.append((number, [node]))
        text = "  ".join(f"c{number} ({' '.join(nodes)})" for number, nodes in groups)
        lines.append(f"  level {level:<{len(str(levels[-1]))}}  {text}")
    if order.dropped:
        lines.append("  loops broken at " + ", ".join(f"{net} into c{number}" for net, number in order.dropped))
    else:
        lines.append("  no loop broken")
    return lines
