# ----------------------------------------------------------------------------
# charges.py  Terminal and node capacitances by charge over swing
# ----------------------------------------------------------------------------

import csv
import itertools
import math
import os
from pathlib import Path

from ..netlist import RAILS
from ..spice import deck as decks
from ..spice.deck import Point, node, render
from ..spice.runner import SimulationError, run_decks, runs_lock
from ..stimulus import Edge, Source, Stimulus
from .devices import DeviceError, geometry
from .tables import device_netlist, failed_runs, write_device

TERMINALS = ("D", "G", "S")
COLUMNS = ("geometry", "model", "w", "l", "ng", "m", "drain_farads", "gate_farads", "source_farads", "deck")


# ---- Points ----------------------------------------------------------------

def points(tables):
    """Twelve points: each terminal rises and falls once with the two others
    at each of the four rail combinations in turn."""
    ramp = tables.charge_ramp_ns * 1e-9
    settle = tables.charge_settle_ns * 1e-9
    rise = settle
    fall = rise + ramp + settle
    stop = fall + ramp + settle

    found = []
    for terminal in TERMINALS:
        others = [pin for pin in TERMINALS if pin != terminal]
        for levels in itertools.product((0, 1), repeat=len(others)):
            held = dict(zip(others, levels))
            sources = tuple(Source(pin, 0, (Edge(rise, ramp, 1), Edge(fall, ramp, 0))) if pin == terminal
                            else Source(pin, held[pin]) for pin in TERMINALS)
            index = len(found)
            tag = "_".join([terminal] + [f"{pin}{level}" for pin, level in held.items()])
            measures = render("charge.terminal.sp", index=index, tag=tag, source=f"v{node(terminal)}",
                              rise_from=f"{rise:.6e}", rise_to=f"{rise + ramp:.6e}",
                              fall_from=f"{fall:.6e}", fall_to=f"{fall + ramp:.6e}")
            found.append(Point(index, Stimulus(sources, 0.0, stop), measures, (tag,),
                               {"terminal": terminal, "held": held}))
    return found


def charge_deck(netlist, netlist_path, chosen, kit, section, header):
    """A deck of charge points on a netlist whose ports are D, G, S and the rails."""
    return decks.build("charge", netlist, netlist_path, chosen, (), kit, section, header)


def reduce(name, chosen, results, vdd):
    """{terminal: F} of the terminals swung by some points, each the mean of its runs.

    Channel conduction draws the same DC current on the rising and the falling
    ramp, so it drops out of the difference of the two charges, which is twice
    the charge of the swing."""
    runs = {}
    for point in chosen:
        terminal, tag = point.values["terminal"], point.tags[0]
        values = results.get(point.index, {}).get(tag, {})
        missing = [key for key in ("rise_fc", "fall_fc") if key not in values]
        if missing:
            raise DeviceError(f"{name}: terminal {terminal} run {tag} printed no {missing[0]}")

        # The source delivers charge while its current is negative
        delivered_rise, delivered_fall = -values["rise_fc"] * 1e-15, -values["fall_fc"] * 1e-15
        runs.setdefault(terminal, []).append((delivered_rise - delivered_fall) / (2 * vdd))

    found = {}
    for terminal, values in runs.items():
        farads = sum(values) / len(values)
        if not (math.isfinite(farads) and farads > 0):
            raise DeviceError(f"{name}: terminal {terminal} has capacitance {farads:.4g} F, which is not positive")
        found[terminal] = farads
    return found


# ---- Files -----------------------------------------------------------------

def capacitance_path(folder, section):
    return Path(folder) / "capacitance" / f"{section}.csv"


def write_capacitances(path, found, keys):
    """The capacitance file of some geometries, written under another name and renamed."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f"{path.name}.{os.getpid()}.part")
    with partial.open("w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(COLUMNS)
        for shape, values in found.items():
            writer.writerow([shape.name, shape.model, repr(shape.w), repr(shape.l), shape.ng, shape.m,
                             *(repr(values[terminal]) for terminal in TERMINALS), keys[shape]])
    partial.replace(path)
    return path


def read_capacitances(path, geometries):
    """{geometry: {terminal: F}} of some geometries from a capacitance file."""
    path = Path(path)
    if not path.is_file():
        raise DeviceError(f"capacitance file {path} is missing; python -m taucompare tables writes it")
    try:
        with path.open(newline="") as opened:
            rows = list(csv.reader(opened))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise DeviceError(f"capacitance file {path} is unreadable: {error}") from None
    if not rows or tuple(rows[0]) != COLUMNS:
        raise DeviceError(f"capacitance file {path} does not start with the columns {','.join(COLUMNS)}")

    stored = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(COLUMNS):
            raise DeviceError(f"capacitance file {path} line {number} has {len(row)} fields, not {len(COLUMNS)}")
        if row[0] in stored:
            raise DeviceError(f"capacitance file {path} line {number} names {row[0]} a second time")
        stored[row[0]] = (number, row)

    found = {}
    for shape in geometries:
        if shape.name not in stored:
            raise DeviceError(f"{shape.name}: capacitance file {path} holds no row of it")
        number, row = stored[shape.name]
        where = f"{shape.name}: capacitance file {path} line {number}"
        try:
            described = (row[1], float(row[2]), float(row[3]), int(row[4]), int(row[5]))
            farads = [float(text) for text in row[6:9]]
        except ValueError:
            raise DeviceError(f"{where} holds a field that is not a number") from None
        if described != (shape.model, shape.w, shape.l, shape.ng, shape.m):
            raise DeviceError(f"{where} describes {described}, not the geometry")
        for terminal, value in zip(TERMINALS, farads):
            if not (math.isfinite(value) and value > 0):
                raise DeviceError(f"{where}: terminal {terminal} has capacitance {value:.4g} F, which is not "
                                  "positive")
        found[shape] = dict(zip(TERMINALS, farads))
    return found


# ---- Build -----------------------------------------------------------------

def build_capacitances(geometries, kit, section, header, tables, folder, cache, runs, count):
    """({geometry: {terminal: F}}, file path, run records) of some geometries,
    one deck of twelve points each, `count` at a time. Any failure leaves no
    capacitance file."""
    path = capacitance_path(folder, section)
    chosen = points(tables)
    built = [charge_deck(device_netlist(shape), write_device(folder, shape), chosen, kit, section, header)
             for shape in geometries]
    try:
        with runs_lock(runs):
            try:
                done = run_decks(built, [Path(runs) / "charge" / shape.name for shape in geometries], kit, cache,
                                 count)
            except SimulationError as error:
                names = ", ".join(shape.name for shape in failed_runs(geometries, built, cache)) or "a geometry"
                raise DeviceError(f"the charge run of {names} failed, so it has no capacitances: {error}") from None

        found, keys, records = {}, {}, []
        for shape, deck, (results, record) in zip(geometries, built, done):
            found[shape] = reduce(shape.name, chosen, results, header.nom_voltage)
            keys[shape] = cache.key(deck)
            records.append(record)
    except DeviceError:
        path.unlink(missing_ok=True)
        raise
    return found, write_capacitances(path, found, keys), records


# ---- Nodes -----------------------------------------------------------------

def node_capacitances(netlist, terminal_capacitances, loads, fixed):
    """{net: F} of the solved nodes of a cell: every net but the rails and the
    fixed nodes, each the sum of the device terminals on it and its load."""
    nets = netlist.nets
    for net in fixed:
        if net not in nets:
            raise DeviceError(f"{netlist.name}: fixed node {net} is not a net of the cell")
    solved = [net for net in nets if net not in RAILS and net not in fixed]
    totals = dict.fromkeys(solved, 0.0)
    touched = set()

    for device in netlist.devices:
        shape = geometry(device)
        if shape not in terminal_capacitances:
            raise DeviceError(f"{netlist.name}: device {device.name} has the geometry {shape.name}, whose terminal "
                              "capacitances were not given")
        values = terminal_capacitances[shape]
        for terminal, net in zip(TERMINALS, (device.drain, device.gate, device.source)):
            if net in totals:
                totals[net] += values[terminal]
                touched.add(net)

    for net, farads in loads.items():
        if net not in totals:
            raise DeviceError(f"{netlist.name}: load on {net}, which is not a solved node of the cell")
        number = isinstance(farads, (int, float)) and not isinstance(farads, bool)
        if not (number and math.isfinite(farads) and farads >= 0):
            raise DeviceError(f"{netlist.name}: load {farads!r} F on node {net} is not a number of 0 or more")
        totals[net] += farads

    for net in solved:
        if net not in touched:
            raise DeviceError(f"{netlist.name}: node {net} is on no drain, gate or source, so it has no "
                              "capacitance")
        if not (math.isfinite(totals[net]) and totals[net] > 0):
            raise DeviceError(f"{netlist.name}: node {net} has capacitance {totals[net]:.4g} F, which is not "
                              "positive")
    return totals
