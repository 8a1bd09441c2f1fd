# ----------------------------------------------------------------------------
# tables.py  Drain current tables of the device geometries
# ----------------------------------------------------------------------------

import os
import zipfile
from pathlib import Path

import numpy as np

from ..netlist import BANNER, Device, Netlist, device_line
from ..spice.deck import INSTANCE, Deck, Point, node, render
from ..spice.runner import SimulationError, run_decks, runs_lock
from ..stimulus import Stimulus
from .circuit import Grid
from .devices import DeviceError

PORTS = ("D", "G", "S", "VDD", "VSS")
KEYS  = ("current", "low", "step", "points", "geometry", "deck")

# A DC point has no waveform, so it simulates no time
NO_STIMULUS = Stimulus((), 0.0, 0.0)


def grid(tables, vdd):
    """The shared voltage axis of the tables, from the rail less the margin to the supply plus it."""
    points = round((vdd + 2 * tables.margin_v) / tables.step_v) + 1
    return Grid(low=-tables.margin_v, step=tables.step_v, points=points)


# ---- Device netlists -------------------------------------------------------

def device_netlist(geometry):
    """One transistor of the geometry between the ports D, G and S, its bulk on its rail."""
    device = Device("1", geometry.model, "D", "G", "S", geometry.bulk, geometry.w, geometry.l, geometry.ng, geometry.m)
    return Netlist(geometry.name, PORTS, (device,))


def device_text(geometry):
    netlist = device_netlist(geometry)
    return "\n".join([BANNER, f"* {geometry.name}.sp  One transistor of a table geometry", BANNER,
                      f".subckt {netlist.name} {' '.join(netlist.ports)}", device_line(netlist.devices[0]),
                      f".ends {netlist.name}", ""])


def device_path(folder, geometry):
    return Path(folder) / "devices" / f"{geometry.name}.sp"


def write_device(folder, geometry):
    """The path of the geometry's netlist, replaced whole since another run may be reading it."""
    path = device_path(folder, geometry)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f"{path.name}.{os.getpid()}.part")
    partial.write_text(device_text(geometry))
    partial.replace(path)
    return path


def failed_runs(geometries, decks, cache):
    """The geometries whose decks left no cache entry, which the runner writes only for a clean run."""
    return [geometry for geometry, deck in zip(geometries, decks) if not cache.path(deck).exists()]


# ---- Deck ------------------------------------------------------------------

def table_deck(geometry, netlist_path, grid, kit, section, header):
    """One DC deck of a geometry: a drain and gate sweep at each source voltage of the grid."""
    sweep = {"low": f"{grid.low:.6g}", "high": f"{grid.high:.6g}", "step": f"{grid.step:.6g}",
             "points": grid.points}
    tags = tuple(f"g{gate}" for gate in range(grid.points))
    blocks, points = [], []
    for source in range(grid.points):
        blocks.append(render("table.source.sp", index=source, source=f"{grid.low + source * grid.step:.6g}",
                             **sweep))
        points.append(Point(source, NO_STIMULUS, "", tags))
    instance = f"{INSTANCE} {' '.join(node(port) for port in PORTS)} {geometry.name}"
    text = render("table.sp", title=f"Drain current table of {geometry.name}, bulk on {geometry.bulk}",
                  models=kit.models, section=section, netlist=Path(netlist_path).resolve(),
                  temperature=f"{header.nom_temperature:g}", vdd=f"{header.nom_voltage:g}", instance=instance,
                  points=grid.points, sources="\n".join(blocks))
    return Deck(kind="table", cell=geometry.name, text=text, netlist=Path(netlist_path), points=tuple(points))


def cube(geometry, results, grid):
    """Current into the drain over [gate, drain, source], the half with the
    drain below the source filled by exchanging the two."""
    points = grid.points
    found = np.empty((points, points, points))
    for source in range(points):
        rows = results.get(source, {})
        for gate in range(points):
            row = rows.get(f"g{gate}")
            if not isinstance(row, tuple) or len(row) != points:
                raise DeviceError(f"{geometry.name}: the DC run printed no row of {points} currents at gate step "
                                  f"{gate} and source step {source}")
            found[gate, :, source] = row

    # I(g, d, s) = -I(g, s, d)
    drain, source = np.triu_indices(points, k=1)
    found[:, drain, source] = -found[:, source, drain]
    return found


# ---- Files -----------------------------------------------------------------

def table_path(folder, section, geometry):
    return Path(folder) / "tables" / section / f"{geometry.name}.npz"


def write_table(path, geometry, grid, current, key):
    """The table file, written under another name and renamed, so that it is whole or absent."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f"{path.name}.{os.getpid()}.part")
    with partial.open("wb") as output:
        np.savez(output, current=np.asarray(current, dtype=float), low=np.float64(grid.low),
                 step=np.float64(grid.step), points=np.int64(grid.points), geometry=np.str_(geometry.name),
                 deck=np.str_(key))
    partial.replace(path)
    return path


def read_table(path, geometry, grid):
    """The current cube of a geometry from its file, checked against the grid."""
    path = Path(path)
    where = f"{geometry.name}: table {path}"
    if not path.is_file():
        raise DeviceError(f"{where} is missing; python -m taucompare tables writes it")
    try:
        with np.load(path, allow_pickle=False) as stored:
            missing = [key for key in KEYS if key not in stored.files]
            if missing:
                raise DeviceError(f"{where} holds no {missing[0]}")
            found = {key: stored[key] for key in KEYS}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise DeviceError(f"{where} is unreadable: {error}") from None

    if found["geometry"].shape != () or str(found["geometry"]) != geometry.name:
        raise DeviceError(f"{where} holds the table of {found['geometry']}")
    try:
        stored_grid = (float(found["low"]), float(found["step"]), int(found["points"]))
    except (TypeError, ValueError):
        raise DeviceError(f"{where} holds a grid that is not three numbers") from None
    if stored_grid != (grid.low, grid.step, grid.points):
        raise DeviceError(f"{where} has the grid from {stored_grid[0]:g} V in {stored_grid[2]} steps of "
                          f"{stored_grid[1]:g} V, not the study's from {grid.low:g} V in {grid.points} steps of "
                          f"{grid.step:g} V")
    current = found["current"]
    if current.shape != (grid.points,) * 3 or current.dtype != np.float64:
        raise DeviceError(f"{where} holds a {current.dtype} array of shape {current.shape}, not "
                          f"{(grid.points,) * 3} currents")
    if not np.isfinite(current).all():
        raise DeviceError(f"{where} holds a current that is not finite")
    return current


# ---- Build -----------------------------------------------------------------

def build_tables(geometries, grid, kit, section, header, folder, cache, runs, count):
    """({geometry: table path}, run records) of some geometries, one DC deck
    each, `count` at a time. A geometry whose run fails keeps no table file."""
    decks = [table_deck(geometry, write_device(folder, geometry), grid, kit, section, header)
             for geometry in geometries]
    paths = [table_path(folder, section, geometry) for geometry in geometries]
    with runs_lock(runs):
        try:
            done = run_decks(decks, [Path(runs) / "table" / geometry.name for geometry in geometries], kit, cache,
                             count)
        except SimulationError as error:
            failed = failed_runs(geometries, decks, cache)
            for geometry in failed:
                table_path(folder, section, geometry).unlink(missing_ok=True)
            names = ", ".join(geometry.name for geometry in failed) or "a geometry"
            raise DeviceError(f"the DC run of {names} failed, so it has no table: {error}") from None

    written, records = {}, []
    for geometry, deck, path, (results, record) in zip(geometries, decks, paths, done):
        try:
            current = cube(geometry, results, grid)
        except DeviceError:
            path.unlink(missing_ok=True)
            cache.path(deck).unlink(missing_ok=True)
            raise
        written[geometry] = write_table(path, geometry, grid, current, cache.key(deck))
        records.append(record)
    return written, records
