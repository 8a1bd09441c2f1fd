# ----------------------------------------------------------------------------
# circuit.py  Nodes, devices and sources of a MOTIS circuit
# ----------------------------------------------------------------------------

import dataclasses
import math
import typing

import numpy as np

# Device kinds of the kernel's switch
CONDUCTANCE = 0
SQUARE_LAW  = 1
TABLE       = 2

POLARITY = {"n": 1.0, "p": -1.0}


class MotisError(RuntimeError):
    """A circuit or run that can't give waveforms, named by node and time."""


# ---- Devices ---------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class SquareLaw:
    """Shichman-Hodges transistor without body effect or channel-length modulation."""

    name:      str
    polarity:  str      # n or p
    gate:      str
    drain:     str
    source:    str
    k:         float    # A/V2, the product of KP and W/L
    threshold: float    # V, the magnitude of the threshold voltage

    @property
    def channel(self):
        return self.drain, self.source


@dataclasses.dataclass(frozen=True)
class Conductance:
    """Linear conductance between two nodes; a negative one regenerates."""

    name:    str
    first:   str
    second:  str
    siemens: float

    @property
    def channel(self):
        return self.first, self.second


@dataclasses.dataclass(frozen=True)
class TableDevice:
    """Transistor whose drain current is looked up in a table over the gate,
    drain and source voltages, with its bulk on a fixed rail."""

    name:   str
    gate:   str
    drain:  str
    source: str
    table:  str     # name of a table of the circuit

    @property
    def channel(self):
        return self.drain, self.source


@dataclasses.dataclass(frozen=True)
class Grid:
    """The voltage axis shared by every table of a circuit, the same for the
    gate, drain and source."""

    low:    float    # V
    step:   float    # V
    points: int

    @property
    def high(self):
        return self.low + (self.points - 1) * self.step


# ---- Compiled arrays -------------------------------------------------------

class Compiled(typing.NamedTuple):
    """The circuit as the kernel reads it, one tuple so that no two arrays of
    one type can be passed in each other's place."""

    capacitance:      np.ndarray    # F, one a solved node
    order:            np.ndarray    # solved node indices, in update order
    fixed_start:      np.ndarray    # corners of fixed node j lie in [start[j], start[j + 1])
    fixed_times:      np.ndarray
    fixed_volts:      np.ndarray
    device_kind:      np.ndarray
    device_polarity:  np.ndarray    # 1 for n, -1 for p, 0 for a conductance or a table
    device_terminals: np.ndarray    # gate, first and second channel terminal; gate -1 if none
    device_values:    np.ndarray    # k and threshold, or siemens and 0
    device_table:     np.ndarray    # table of a table device, -1 for the others
    node_start:       np.ndarray    # devices whose channel touches solved node i
    node_devices:     np.ndarray
    reader_start:     np.ndarray    # solved nodes whose current reads node j
    readers:          np.ndarray
    tables:           np.ndarray    # A into the drain, [table, gate, drain, source]
    table_low:        float         # V at the first grid point
    table_inverse:    float         # grid points a volt


@dataclasses.dataclass(frozen=True)
class Arrays:
    """Solved nodes come first, in the order of the circuit's nodes, and fixed
    nodes follow."""

    names:    tuple
    solved:   int
    initial:  np.ndarray    # V, every node at t = 0
    compiled: Compiled


# ---- Circuit ---------------------------------------------------------------

class Circuit:
    """Solved nodes with grounded capacitances, fixed nodes driven by
    piecewise-linear sources, and devices between them."""

    def __init__(self, name):
        self.name = name
        self.capacitance = {}
        self.initial = {}
        self.fixed = {}
        self.devices = []
        self.order = []
        self.tables = {}      # {name: position in the stack}
        self.stack = None
        self.grid = None

    def add_table(self, name, current, grid):
        """A cube of drain currents in A over the grid of gate, drain and source voltages."""
        self.add_tables((name,), np.asarray(current, dtype=float)[np.newaxis], grid)

    def add_tables(self, names, stack, grid, checked=False):
        """Cubes of drain currents stacked on a first axis, one a name. Circuits
        of one cell share a stack, so that no point copies the tables, and a
        stack that its owner has found finite once comes as checked."""
        if self.tables:
            raise MotisError(f"{self.name}: the tables are given once, and {', '.join(self.tables)} stand already")
        if len(set(names)) != len(names):
            raise MotisError(f"{self.name}: a table name stands twice in {', '.join(names)}")
        if not isinstance(stack, np.ndarray) or stack.dtype != np.float64 or \
                stack.shape != (len(names),) + (grid.points,) * 3:
            raise MotisError(f"{self.name}: the tables {', '.join(names)} need a float64 array of shape "
                             f"{(len(names),) + (grid.points,) * 3}, not {_described(stack)}")
        if not checked and not np.isfinite(stack).all():
            bad = names[int(np.argwhere(~np.isfinite(stack))[0][0])]
            raise MotisError(f"{self.name}: table {bad} holds a current that is not finite")
        self.grid = grid
        self.tables = {name: number for number, name in enumerate(names)}
        self.stack = np.ascontiguousarray(stack)

    def add_fixed(self, name, times, volts):
        """A node driven by straight lines through (times, volts), held outside them."""
        self._new_name(name)
        self.fixed[name] = (np.asarray(times, dtype=float), np.asarray(volts, dtype=float))

    def add_node(self, name, capacitance, initial):
        self._new_name(name)
        self.capacitance[name] = capacitance
        self.initial[name] = initial
        self.order.append(name)

    def add_device(self, device):
        if any(device.name == other.name for other in self.devices):
            raise MotisError(f"{self.name}: device {device.name} stands twice")
        self.devices.append(device)

    def _new_name(self, name):
        if name in self.capacitance or name in self.fixed:
            raise MotisError(f"{self.name}: node {name} stands twice")

    @property
    def nodes(self):
        return (*self.capacitance, *self.fixed)

    # ---- Checks ------------------------------------------------------------

    def _check_nodes(self):
        for name, farads in self.capacitance.items():
            if not (_number(farads) and farads > 0):
                raise MotisError(f"{self.name}: node {name} at t = 0: capacitance {farads!r} F is not positive")
            volts = self.initial[name]
            if not _number(volts):
                raise MotisError(f"{self.name}: node {name} at t = 0: initial voltage {volts!r} is not finite")
        for name, (times, volts) in self.fixed.items():
            if times.ndim != 1 or times.shape != volts.shape or len(times) == 0:
                raise MotisError(f"{self.name}: fixed node {name} needs as many times as voltages, at least one")
            if not (np.isfinite(times).all() and np.isfinite(volts).all()):
                raise MotisError(f"{self.name}: fixed node {name} has a corner that is not finite")
            if times[0] != 0.0 or (np.diff(times) <= 0).any():
                raise MotisError(f"{self.name}: fixed node {name} needs corner times rising from t = 0")

    def _check_order(self):
        seen = set()
        for name in self.order:
            if name not in self.capacitance:
                raise MotisError(f"{self.name}: the order names {name}, which is not a solved node")
            if name in seen:
                raise MotisError(f"{self.name}: node {name} at t = 0 stands twice in the order")
            seen.add(name)
        for name in self.capacitance:
            if name not in seen:
                raise MotisError(f"{self.name}: node {name} at t = 0 is left out of the order")

    def _check_device(self, device):
        if not isinstance(device, (SquareLaw, Conductance, TableDevice)):
            raise MotisError(f"{self.name}: device {device!r} is of no kind that the kernel knows")
        gated = isinstance(device, (SquareLaw, TableDevice))
        terminals = (device.gate, *device.channel) if gated else device.channel
        for terminal in terminals:
            if terminal not in self.capacitance and terminal not in self.fixed:
                raise MotisError(f"{self.name}: device {device.name} reaches {terminal}, which is no node")
        if isinstance(device, SquareLaw):
            if device.polarity not in POLARITY:
                raise MotisError(f"{self.name}: device {device.name} has polarity {device.polarity!r}, not n or p")
            if not (math.isfinite(device.k) and device.k > 0):
                raise MotisError(f"{self.name}: device {device.name} has k {device.k!r}, not positive")
            if not math.isfinite(device.threshold):
                raise MotisError(f"{self.name}: device {device.name} has threshold {device.threshold!r}")
        elif isinstance(device, TableDevice):
            if device.table not in self.tables:
                raise MotisError(f"{self.name}: device {device.name} reads table {device.table}, which the circuit "
                                 "does not hold")
        elif not (math.isfinite(device.siemens) and device.siemens != 0):
            raise MotisError(f"{self.name}: device {device.name} has conductance {device.siemens!r} S")

    # ---- Arrays ------------------------------------------------------------

    def arrays(self):
        """The checked circuit as the kernel's arrays."""
        self._check_nodes()
        self._check_order()
        seen = set()
        for device in self.devices:
            self._check_device(device)
            if device.name in seen:
                raise MotisError(f"{self.name}: device {device.name} stands twice")
            seen.add(device.name)
        channels = {terminal for device in self.devices for terminal in device.channel}
        for name in self.capacitance:
            if name not in channels:
                raise MotisError(f"{self.name}: node {name} at t = 0 touches no device channel, so nothing "
                                 "could move it")

        names = self.nodes
        index = {name: number for number, name in enumerate(names)}
        solved = len(self.capacitance)
        order = np.array([index[name] for name in self.order], dtype=np.int64)

        fixed = [self.fixed[name] for name in names[solved:]]
        lengths = [len(times) for times, _ in fixed]
        fixed_start = np.concatenate(([0], np.cumsum(lengths))).astype(np.int64)
        fixed_times = np.concatenate([times for times, _ in fixed]) if fixed else np.zeros(0)
        fixed_volts = np.concatenate([volts for _, volts in fixed]) if fixed else np.zeros(0)
        initial = np.array([self.initial[name] for name in names[:solved]]
                           + [volts[0] for _, volts in fixed], dtype=float)

        count = len(self.devices)
        kind = np.zeros(count, dtype=np.int64)
        polarity = np.zeros(count)
        terminals = np.full((count, 3), -1, dtype=np.int64)
        values = np.zeros((count, 2))
        table = np.full(count, -1, dtype=np.int64)
        for number, device in enumerate(self.devices):
            terminals[number, 1:] = [index[terminal] for terminal in device.channel]
            if isinstance(device, SquareLaw):
                kind[number] = SQUARE_LAW
                polarity[number] = POLARITY[device.polarity]
                terminals[number, 0] = index[device.gate]
                values[number] = device.k, device.threshold
            elif isinstance(device, TableDevice):
                kind[number] = TABLE
                terminals[number, 0] = index[device.gate]
                table[number] = self.tables[device.table]
            else:
                kind[number] = CONDUCTANCE
                values[number] = device.siemens, 0.0

        # Devices at each solved node, and the solved nodes that read each node
        at = [[] for _ in range(solved)]
        reads = [set() for _ in names]
        for number, row in enumerate(terminals):
            driven = sorted({terminal for terminal in row[1:] if terminal < solved})
            for terminal in driven:
                at[terminal].append(number)
            for terminal in row:
                if terminal >= 0:
                    reads[terminal].update(driven)
        node_start, node_devices = _packed([sorted(devices) for devices in at])
        reader_start, readers = _packed([sorted(found) for found in reads])

        if self.tables:
            tables, low, step = self.stack, float(self.grid.low), float(self.grid.step)
        else:
            tables, low, step = np.zeros((0, 2, 2, 2)), 0.0, 1.0
        compiled = Compiled(
            capacitance=np.array([self.capacitance[name] for name in names[:solved]], dtype=float),
            order=order, fixed_start=fixed_start, fixed_times=fixed_times, fixed_volts=fixed_volts,
            device_kind=kind, device_polarity=polarity, device_terminals=terminals, device_values=values,
            device_table=table, node_start=node_start, node_devices=node_devices, reader_start=reader_start,
            readers=readers, tables=tables, table_low=low, table_inverse=1.0 / step)
        return Arrays(names=names, solved=solved, initial=initial, compiled=compiled)


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _described(stack):
    """Type and shape of an array, or the type of anything else."""
    if isinstance(stack, np.ndarray):
        return f"{stack.dtype} of shape {stack.shape}"
    return type(stack).__name__


def _packed(lists):
    """(start, items) of lists laid end to end."""
    start = np.concatenate(([0], np.cumsum([len(items) for items in lists]))).astype(np.int64)
    items = np.array([item for items in lists for item in items], dtype=np.int64)
    return start, items
