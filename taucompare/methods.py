# ----------------------------------------------------------------------------
# methods.py  Clock-to-Q by ngspice, motis and ita
# ----------------------------------------------------------------------------

import dataclasses
import math
import time

import pandas as pd

from .characterize import delay
from .characterize.common import CharacterizationError
from .measure import Thresholds
from .motis import charges, order, tables
from .motis.cell import CellModel
from .motis.devices import geometries
from .motis.simulator import Motis, Setting
from .report import motis_error
from .spice.runner import Cache, workers as worker_count

PICOSECOND = 1e-12


@dataclasses.dataclass(frozen=True)
class Settings:
    """The settings that a comparison runs, by their roles."""

    cheap:     Setting    # motis at the default step and skip threshold
    unskipped: Setting    # motis at the default step without skipping
    iterated:  Setting    # ita at the default step and skip threshold
    reference: Setting    # ita at the finest step without skipping, the solver's reference

    @classmethod
    def of(cls, study):
        motis = study.motis
        h, eps = motis.default_h_ps * PICOSECOND, motis.default_eps_v
        return cls(Setting("motis", h, eps), Setting("motis", h, 0.0), Setting("ita", h, eps),
                   Setting("ita", motis.finest_h_ps * PICOSECOND, 0.0))

    def all(self):
        return dict.fromkeys((self.cheap, self.unskipped, self.iterated, self.reference))


# ---- Tables ----------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Tables:
    """The device tables and terminal capacitances of a cell set, as built."""

    shapes:      list      # geometries
    grid:        object
    written:     dict      # {geometry: table path}
    capacitance: dict      # {geometry: {terminal: F}}
    path:        object    # capacitance file
    records:     dict      # {"tables" or "charges": run records}
    wall_s:      dict      # {"tables" or "charges": seconds}
    workers:     int


def build_tables(setup, names):
    """Device tables and terminal capacitances of the geometries of some cells."""
    study, header = setup.study, setup.header
    shapes = geometries([setup.netlists[name] for name in names])
    folder, runs = setup.build / "motis", setup.build / "runs" / "motis"
    cache = Cache(setup.build / "cache", setup.kit)
    count = worker_count(study.workers)
    grid = tables.grid(study.tables, header.nom_voltage)

    started = time.perf_counter()
    written, table_records = tables.build_tables(shapes, grid, setup.kit, study.section, header, folder, cache,
                                                 runs, count)
    table_wall = time.perf_counter() - started
    started = time.perf_counter()
    found, path, charge_records = charges.build_capacitances(shapes, setup.kit, study.section, header,
                                                             study.tables, folder, cache, runs, count)
    charge_wall = time.perf_counter() - started
    return Tables(shapes, grid, written, found, path, {"tables": table_records, "charges": charge_records},
                  {"tables": table_wall, "charges": charge_wall}, count)


# ---- Cells -----------------------------------------------------------------

def cell_models(setup, cells, log):
    """{cell name: CellModel} from the built tables and capacitances, each
    cell's node order printed to the run log."""
    folder, section = setup.build / "motis", setup.study.section
    grid = tables.grid(setup.study.tables, setup.header.nom_voltage)
    shapes = geometries([setup.netlists[cell.name] for cell in cells])
    cubes = {shape.name: tables.read_table(tables.table_path(folder, section, shape), shape, grid) for shape in shapes}
    terminals = charges.read_capacitances(charges.capacitance_path(folder, section), shapes)
    models = {}
    for cell in cells:
        netlist = setup.netlists[cell.name]
        found = order.node_order(netlist, (cell.clock, cell.data), tuple(cell.held))
        order.check(found, netlist)
        for line in order.render(found, cell.name):
            log(line)
        capacitance = charges.node_capacitances(netlist, terminals, {}, set(cell.inputs))
        models[cell.name] = CellModel(cell=cell, netlist=netlist, order=tuple(found.nodes), tables=cubes,
                                      grid=grid, capacitance=capacitance, vdd=setup.header.nom_voltage)
    return models


def chosen_points(cell, study, header, which):
    """The delay points of a cell, all of them or those of motis.ci_points."""
    points = delay.points(cell, study, header)
    if which == "all":
        return points
    if which != "ci":
        raise CharacterizationError(f"points {which!r} are neither all nor ci")
    wanted = set(study.motis.ci_points)
    chosen = [point for point in points if (point.values["slew"], point.values["load"]) in wanted]

    # A latch has two points a pair, so a count of points can't show a missing pair
    found = {(point.values["slew"], point.values["load"]) for point in chosen}
    for slew, load in study.motis.ci_points:
        if (slew, load) not in found:
            raise CharacterizationError(f"{cell.name}: the delay index holds no point at slew {slew:g} and load "
                                        f"{load:g} of motis.ci_points")
    return chosen


def delay_jobs(setup, cells, which):
    """The simulator jobs of the chosen delay points of some cells."""
    return [("delay", cell, chosen_points(cell, setup.study, setup.header, which), cell.outputs) for cell in cells]


def delay_rows(simulator, jobs, header):
    """Results rows of the delay jobs as one simulator ran them."""
    rows = []
    for (_, cell, points, _), result in zip(jobs, simulator.batch(jobs)):
        rows += delay.reduce(cell, header, points, result)
    return rows


def run_setting(setting, models, jobs, setup, log):
    """(rows, run records) of the delay jobs by one setting of the methods."""
    simulator = Motis(setting, models, Thresholds.from_header(setup.header), setup.study)
    log(f"running {setting.label} on {sum(len(points) for _, _, points, _ in jobs)} points")
    return delay_rows(simulator, jobs, setup.header), simulator.records


# ---- Comparison ------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Comparison:
    frame:    pd.DataFrame    # one row a figure, point and setting
    split:    pd.DataFrame    # model and solver error per cell, arc and figure
    summary:  pd.DataFrame    # error and work per cell and setting
    settings: Settings
    records:  dict            # {setting label: [run records]}


def compare(setup, cells, which, ngspice, log):
    """Clock-to-Q and data-to-Q of some cells by ngspice and by each setting."""
    settings = Settings.of(setup.study)
    models = cell_models(setup, cells, log)
    jobs = delay_jobs(setup, cells, which)
    index = {(cell.name, point.index): (point.values["slew"], point.values["load"],
                                        point.values.get("related_pin", cell.clock))
             for _, cell, points, _ in jobs for point in points}

    reference = delay_rows(ngspice, jobs, setup.header)
    runs, records = {}, {}
    for setting in settings.all():
        rows, records[setting.label] = run_setting(setting, models, jobs, setup, log)
        runs[setting.label] = (setting, rows)

    frame = motis_error.compare(reference, runs, setup.header.seconds)
    frame = motis_error.attach_work(frame, [record for found in records.values() for record in found], index)
    split = motis_error.split(frame, settings.cheap.label, settings.reference.label)
    return Comparison(frame, split, motis_error.summary(frame), settings, records)


# ---- Defaults --------------------------------------------------------------

def figure_table(rows):
    """Figures of delay.reduce rows keyed by cell, arc, figure and point."""
    frame = pd.DataFrame(rows)
    return frame.set_index(motis_error.KEYS)["value"]


def defaults(setup, cells, which, log):
    """The runs that choose the finest step and the default skip threshold:
    ita without skipping at the finest step, half of it and doublings of it
    up to the default step, and motis at the default step at each threshold
    of the study, each against ita at the finest step. Returns (steps, thresholds)
    tables in ps."""
    motis = setup.study.motis
    models = cell_models(setup, cells, log)
    jobs = delay_jobs(setup, cells, which)

    def figures(setting):
        rows, records = run_setting(setting, models, jobs, setup, log)
        return figure_table(rows) * setup.header.seconds * 1e12, records

    steps = [motis.finest_h_ps / 2]
    while steps[-1] < motis.default_h_ps:
        steps.append(steps[-1] * 2)
    by_step = {h: figures(Setting("ita", h * PICOSECOND, 0.0))[0] for h in steps}
    finest = by_step[motis.finest_h_ps]
    step_rows = []
    for fine, coarse in zip(steps, steps[1:]):
        change = (by_step[coarse] - by_step[fine]).abs()
        step_rows.append({"h_ps": coarse, "half_ps": fine, "largest_change_ps": change.max(),
                          "median_change_ps": change.median()})

    # A threshold that loses an edge is a finding of the sweep, not a failure of it
    threshold_rows = []
    for eps in motis.eps_v:
        try:
            found, records = figures(Setting("motis", motis.default_h_ps * PICOSECOND, eps))
        except CharacterizationError as error:
            threshold_rows.append({"eps_v": eps, "median_ps": math.nan, "worst_ps": math.nan, "updates": math.nan,
                                   "failed": str(error)})
            continue
        error = found - finest
        threshold_rows.append({"eps_v": eps, "median_ps": error.median(), "worst_ps": motis_error.worst(error),
                               "updates": sum(record["updates"] for record in records) / len(records),
                               "failed": ""})
    return pd.DataFrame(step_rows), pd.DataFrame(threshold_rows)
