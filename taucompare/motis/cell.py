# ----------------------------------------------------------------------------
# cell.py  MOTIS circuit of a kit cell
# ----------------------------------------------------------------------------

import dataclasses

import numpy as np

from ..netlist import RAILS
from .circuit import Circuit, MotisError, TableDevice
from .devices import geometry

SUPPLY, GROUND = RAILS


@dataclasses.dataclass(frozen=True)
class CellModel:
    """A cell as the MOTIS methods see it: its netlist, the update order of
    its solved nodes, its device tables and the grounded capacitance of each
    solved node before the output load."""

    cell:        object            # config.Cell
    netlist:     object            # netlist.Netlist
    order:       tuple             # solved nodes in update order
    tables:      dict              # {geometry name: current cube}
    grid:        object            # circuit.Grid
    capacitance: dict              # {solved node: F}, no load
    vdd:         float

    def __post_init__(self):
        names = tuple(sorted({geometry(device).name for device in self.netlist.devices}))
        for name in names:
            if name not in self.tables:
                raise MotisError(f"{self.cell.name}: no table of {name}")
        stack = np.stack([self.tables[name] for name in names])
        if not np.isfinite(stack).all():
            bad = names[int(np.argwhere(~np.isfinite(stack))[0][0])]
            raise MotisError(f"{self.cell.name}: table {bad} holds a current that is not finite")
        object.__setattr__(self, "names", names)
        object.__setattr__(self, "stack", stack)
        inputs = set(self.cell.inputs)
        solved = [net for net in self.netlist.nets if net not in RAILS and net not in inputs]
        for node in self.order:
            if node not in solved:
                raise MotisError(f"{self.cell.name}: the order names {node}, which is not a solved node")
            count = self.order.count(node)
            if count > 1:
                raise MotisError(f"{self.cell.name}: the order names solved node {node} {count} times, not once")
        for node in solved:
            if node not in self.order:
                raise MotisError(f"{self.cell.name}: the order leaves out solved node {node}")

    def circuit(self, name, stimulus, outputs):
        """The circuit of one point: the stimulus's sources on the input pins,
        the rails held, and the point's load added to each measured output."""
        for pin in outputs:
            if pin not in self.capacitance:
                raise MotisError(f"{self.cell.name}: output {pin} is not a solved node")
        circuit = Circuit(name)
        for node in self.order:
            load = stimulus.load if node in outputs else 0.0
            circuit.add_node(node, self.capacitance[node] + load, 0.0)

        circuit.add_fixed(SUPPLY, [0.0], [self.vdd])
        circuit.add_fixed(GROUND, [0.0], [0.0])
        driven = {source.pin for source in stimulus.sources}
        for pin in self.cell.inputs:
            if pin not in driven:
                raise MotisError(f"{self.cell.name}: input {pin} has no source in the point's stimulus")
        for source in stimulus.sources:
            if source.pin not in self.cell.inputs:
                raise MotisError(f"{self.cell.name}: the stimulus drives {source.pin}, which is no input pin")
            circuit.add_fixed(source.pin, *source.corners(self.vdd))

        circuit.add_tables(self.names, self.stack, self.grid, checked=True)
        for device in self.netlist.devices:
            circuit.add_device(TableDevice(device.name, device.gate, device.drain, device.source,
                                           geometry(device).name))
        return circuit
