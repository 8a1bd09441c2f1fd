# ----------------------------------------------------------------------------
# methods.py  Clock-to-Q by ngspice, motis and ita
# ----------------------------------------------------------------------------

import dataclasses
import math
import shutil
import time

import pandas as pd

from .characterize import constraint, delay, metastability
from .characterize.common import CharacterizationError, Ngspice
from .measure import Thresholds
from .motis import charges, order, tables
from .motis.cell import CellModel
from .motis.devices import geometries
from .motis.circuit import MotisError
from .motis.simulator import Motis, Setting
from .report import loop_error, motis_error
from .spice.runner import Cache, workers as worker_count

PICOSECOND = 1e-12
POINTS     = ("ci", "all")


def whole(which):
    """Whether the points are every point of the study, all, rather than those of CI."""
    if which not in POINTS:
        raise CharacterizationError(f"points {which!r} are neither all nor ci")
    return which == "all"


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

    def searched(self):
        """The settings whose setup and hold are searched: each method at the default step and threshold."""
        return dict.fromkeys((self.cheap, self.iterated))

    def timed(self, which):
        """The settings whose tau is measured: those searched, and with every point of
        the study motis without skipping and the solver's reference beside them."""
        if not whole(which):
            return self.searched()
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
    if whole(which):
        return points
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
    models:   dict            # {cell name: CellModel}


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
    return Comparison(frame, split, motis_error.summary(frame), settings, records, models)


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


# ---- Setup and hold --------------------------------------------------------

def constraint_arcs(cells, study, which):
    """The arcs that the methods search: setup of both data edges at
    motis.ci_constraint_pair, or every arc of the constraint index."""
    if whole(which):
        return [arc for cell in cells for arc in constraint.arcs(cell, study)]
    return [arc for cell in cells for arc in constraint.arcs(cell, study, [study.motis.ci_constraint_pair])
            if arc.kind == "setup"]


def checked_setting(setting, names):
    """A Setting, or one of (method, h, eps), whose errors name the data edges that it was meant for."""
    if isinstance(setting, Setting):
        return setting
    try:
        return Setting(*setting)
    except MotisError as error:
        raise CharacterizationError(f"{', '.join(names)}: {error}") from None


def search_constraints(setting, models, arcs, setup, log):
    """({arc: s}, {arc: reason of a stopped search}, run records) of some arcs by one setting."""
    setting = checked_setting(setting, dict.fromkeys(f"{arc.cell.name} {arc.cell.data} "
                                                     f"{'rise' if arc.rising else 'fall'}" for arc in arcs))
    simulator = Motis(setting, models, Thresholds.from_header(setup.header), setup.study)
    log(f"searching {len(arcs)} setup and hold arcs by {setting.label}")
    stopped = {}
    values = constraint.search_arcs(arcs, setup.study, setup.header, simulator, log=log, stopped=stopped)
    return values, stopped, simulator.records


def compare_constraints(setup, models, cells, which, reference, settings, log):
    """One row an arc and setting, against the ngspice rows of `reference`."""
    arcs = constraint_arcs(cells, setup.study, which)
    table = loop_error.reference_constraints(reference)
    frames, records = [], {}
    for setting in settings:
        values, stopped, records[setting.label] = search_constraints(setting, models, arcs, setup, log)
        frames.append(loop_error.constraint_frame(values, stopped, setting, table, setup.header.seconds))
    return pd.concat(frames, ignore_index=True), records


# ---- Tau -------------------------------------------------------------------

def whole_steps(setting, study, names):
    """Fails where h does not divide the metastability window, which must hold a whole number of steps."""
    window = study.metastability.window_ns * 1e-9
    steps = window / setting.h
    if abs(steps - round(steps)) > 1e-6 * steps:
        raise CharacterizationError(f"{', '.join(names)} ({setting.label}): the step does not divide the "
                                    f"metastability window of {study.metastability.window_ns:g} ns")


def measure_tau(setting, models, cells, setup, log):
    """({cell name: metastability Result}, run records) by one setting, whose
    balance points are searched at eps = 0 and the same step."""
    names = [edge.name for cell in cells for edge in metastability.data_edges(cell)]
    setting = checked_setting(setting, names)
    whole_steps(setting, setup.study, names)
    thresholds = Thresholds.from_header(setup.header)
    simulator = Motis(setting, models, thresholds, setup.study)
    balancing = None
    if setting.eps > 0:
        balancing = Motis(Setting(setting.method, setting.h, 0.0), models, thresholds, setup.study)
    log(f"measuring tau of {', '.join(cell.name for cell in cells)} by {setting.label}")
    results = metastability.characterize_cells(cells, setup.study, setup.header, simulator, balancing)
    return results, simulator.records + ([] if balancing is None else balancing.records)


def compare_tau(setup, models, cells, reference, settings, log):
    """One row a side, data edge, cell and setting, against ngspice's metastability table."""
    frames, results = [], {}
    for setting in settings:
        results[setting], _ = measure_tau(setting, models, cells, setup, log)
        frames.append(loop_error.tau_frame(results[setting], setup.study, setting, reference))
    return pd.concat(frames, ignore_index=True), results


TAU_SHARE = 0.05    # the study's bound of tau against ngspice


# Marks of a cell's tau in the sweep
FITTED         = ""     # every side fitted within its residual bound
RESIDUAL       = "r"    # every side has a line, and one misses its residual bound
NOT_MEASURABLE = "n"    # a side has no line


def cell_taus(frame):
    """{(setting, cell): (tau in ps, mark, largest d* in s or NaN, first error or "")}
    of a tau_frame, tau the largest over the sides with a line and NaN where one has none."""
    found = {}
    for (label, cell), group in frame.groupby(["setting", "cell"], sort=False):
        errors = [text for text in group["error"] if isinstance(text, str) and text]
        lined = group["tau_ps"].notna().all()
        mark = FITTED if not errors else RESIDUAL if lined else NOT_MEASURABLE
        tau = group["tau_ps"].max() if lined else math.nan
        found[(label, cell)] = (tau, mark, group["d_star_s"].max(), errors[0] if errors else "")
    return found


def tau_sweep(setup, cells, reference, log):
    """One row a cell and motis setting of the study's steps and thresholds:
    the cell's tau against ngspice's and against ita at the finest step."""
    settings = Settings.of(setup.study)
    motis = setup.study.motis
    chosen = [Setting("motis", h * PICOSECOND, eps) for h in motis.h_ps for eps in motis.eps_v]
    models = cell_models(setup, cells, log)
    frame, _ = compare_tau(setup, models, cells, reference, [settings.reference, *chosen], log)
    taus = cell_taus(frame)
    finest, ngspice = {}, {}
    for cell in cells:
        finest[cell.name], mark, _, _ = taus[(settings.reference.label, cell.name)]
        if mark != FITTED:
            raise CharacterizationError(f"{cell.name}: {settings.reference.label}, the solver's reference, gives no "
                                        "tau within the fit's bounds")
        ngspice[cell.name] = frame[frame["cell"] == cell.name]["ngspice_cell_tau_ps"].iloc[0]
    rows = []
    for setting in chosen:
        for cell in cells:
            tau, mark, d_star, error = taus[(setting.label, cell.name)]
            rows.append({"cell": cell.name, "method": setting.method, "h_ps": setting.h / PICOSECOND,
                         "eps_v": setting.eps, "tau_ps": tau, "mark": mark, "ngspice_tau_ps": ngspice[cell.name],
                         "error_pct": 100 * (tau - ngspice[cell.name]) / ngspice[cell.name],
                         "finest_tau_ps": finest[cell.name],
                         "solver_error_pct": 100 * (tau - finest[cell.name]) / finest[cell.name],
                         "d_star_s": d_star, "error": error})
    return pd.DataFrame(rows), settings.reference


def largest_within(sweep, column, share=TAU_SHARE):
    """{cell: (h, eps) of the largest step, then the largest threshold at it, whose tau
    lies within `share` by `column`, or None where no setting does}."""
    found = {}
    for cell, group in sweep.groupby("cell", sort=False):
        inside = group[(group["mark"] == FITTED) & (group[column].abs() <= 100 * share)]
        if inside.empty:
            found[cell] = None
            continue
        best = inside.sort_values(["h_ps", "eps_v"]).iloc[-1]
        found[cell] = (float(best["h_ps"]), float(best["eps_v"]))
    return found


# ---- Cost of resolution ----------------------------------------------------

RESOLUTION_DISTANCE = 1e-15    # s from balance, on the new side of a rising D


def resolution_cost(setup, models, cells, results, reference):
    """Node updates and CPU seconds of one point at RESOLUTION_DISTANCE from each
    method's own balance point, and ngspice's CPU seconds for its own, run afresh.

    `results` is {Setting: {cell name: Result}} and `reference` the ngspice
    metastability table, whose balance points it takes.
    """
    thresholds = Thresholds.from_header(setup.header)
    rows = []
    for setting, found in results.items():
        simulator = Motis(setting, models, thresholds, setup.study)
        for cell in cells:
            edge = metastability.DataEdge(cell, True)
            balance = found[cell.name].balances[edge]
            metastability.simulate([(edge, "new", balance.at("new", RESOLUTION_DISTANCE))], setup.study,
                                   setup.header, simulator)
            record = simulator.records[-1]
            rows.append({"cell": cell.name, "setting": setting.label, "updates": record["updates"],
                         "cpu_s": record["cpu_s"], "steps": record["steps"]})

    # ngspice in a folder of its own, so that no cached deck stands in for a run
    folder = setup.build / "motis" / "resolution"
    if folder.exists():
        shutil.rmtree(folder)
    ngspice = Ngspice(setup.kit, setup.study, setup.header, setup.netlists, setup.netlist_paths, folder)
    for cell in cells:
        chosen = reference[(reference["cell"] == cell.name) & (reference["data_edge"] == "rise")]
        if chosen.empty:
            raise CharacterizationError(f"the ngspice metastability table has no balance point of {cell.name}")
        # The loop captures the new value where D comes earlier than the balance point
        offset = float(chosen["balance_ps"].iloc[0]) * PICOSECOND + RESOLUTION_DISTANCE
        metastability.simulate([(metastability.DataEdge(cell, True), "new", offset)], setup.study, setup.header,
                               ngspice)
        record = ngspice.records[-1]
        if record["cached"]:
            raise CharacterizationError(f"{cell.name}: the ngspice point of the cost of resolution came from a cache")
        rows.append({"cell": cell.name, "setting": "ngspice", "updates": math.nan, "cpu_s": record["cpu_s"],
                     "steps": math.nan})
    return pd.DataFrame(rows)
