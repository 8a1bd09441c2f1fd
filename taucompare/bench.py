# ----------------------------------------------------------------------------
# bench.py  Cost of the ngspice characterisation, without cache
# ----------------------------------------------------------------------------

import dataclasses
import os
import shutil
import threading
import time
from pathlib import Path

from . import flow
from .characterize import constraint
from .characterize.common import CharacterizationError
from .motis import kernel
from .motis.example import inverter_chain, read_example
from .motis.solver import MOTIS, finish, prepare
from .spice import deck as decks
from .spice.runner import run_deck, workers as worker_count
from .stimulus import Source, Stimulus

KINDS = ("capacitance", "delay", "constraint", "metastability")
FIELDS = ("kind", "cell", "points", "window_s", "cpu_s", "wall_s", "peak_kb", "cached")

# Targets of stage 1 and the budget of the architecture, section 9
EFFICIENCY_TARGET = 0.85
EFFICIENCY_CORES  = 8
RATE_TARGET       = 0.25    # CPU seconds for each ns of window, start-up taken off
RATE_BAND         = 0.20    # allowed fraction either side of RATE_TARGET

# Start-up deck: one point, all inputs held, a window of 0.01 ns before the tail
STARTUP_WINDOW = 1e-11
STARTUP_RUNS   = 3

# Aims of stage 5: CPU seconds a clock-to-Q point of ngspice over those of each method
METHOD_AIMS = {"motis": 100.0, "ita": 20.0}

# Kernel: the eight-inverter chain of Timing simulation, section Complexity
KERNEL_STAGES  = 8
KERNEL_EPS     = (0.0, 1e-4)    # V
KERNEL_REPEATS = 500            # timed runs of each threshold, after one to compile


# ---- Timed simulator -------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Call:
    kind:    str
    wall_s:  float
    records: tuple


class Timed:
    """The simulator, keeping the elapsed time and the run records of each call."""

    def __init__(self, simulator):
        self.simulator = simulator
        self.calls = []
        self._busy = threading.Lock()

    def __call__(self, kind, cell, points, outputs):
        return self.batch([(kind, cell, points, outputs)])[0]

    # What the searches ask of the simulator itself
    @property
    def label(self):
        return self.simulator.label

    @property
    def freezes(self):
        return self.simulator.freezes

    @property
    def lists_other_side(self):
        return self.simulator.lists_other_side

    def batch(self, jobs):
        kinds = {kind for kind, _, _, _ in jobs}
        if len(kinds) != 1:
            raise CharacterizationError(f"bench: one batch mixed the kinds {', '.join(sorted(kinds))}")
        # The bound on concurrent memory holds only for one call at a time
        if not self._busy.acquire(blocking=False):
            raise CharacterizationError("bench: simulator calls overlapped")
        try:
            before = len(self.simulator.records)
            started = time.perf_counter()
            found = self.simulator.batch(jobs)
            wall = time.perf_counter() - started
            self.calls.append(Call(kinds.pop(), wall, tuple(self.simulator.records[before:])))
        finally:
            self._busy.release()
        return found


# ---- Figures ---------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Figures:
    points:         int
    decks:          int
    cpu_s:          float
    wall_s:         float
    rate:           float    # CPU s for each ns of window
    net_rate:       float    # the same with the start-up of each deck taken off
    efficiency:     float    # CPU over wall time times workers
    peak_kb:        int      # largest single ngspice process
    concurrent_kb:  int      # largest sum of the processes that may run together


def _checked(record):
    missing = [field for field in FIELDS if field not in record]
    if missing:
        raise CharacterizationError(f"bench: a run record has no {missing[0]}: {record}")
    if record["cached"]:
        raise CharacterizationError(f"bench: a {record['kind']} deck of {record['cell']} came from the cache")
    for field in ("window_s", "cpu_s", "wall_s", "peak_kb"):
        value = record[field]
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
            raise CharacterizationError(f"bench: a {record['kind']} deck of {record['cell']} has {field} {value!r}")
    return record


def figures(calls, workers, startup, wall_s=None):
    """Figures of some simulator calls; the wall time is the sum of theirs unless given."""
    if not calls:
        raise CharacterizationError("bench: no simulator call to measure")
    if workers < 1:
        raise CharacterizationError(f"bench: {workers} workers")
    records = [_checked(record) for call in calls for record in call.records]
    if not records:
        raise CharacterizationError("bench: the calls ran no deck")
    missing = sorted({record["cell"] for record in records} - set(startup))
    if missing:
        raise CharacterizationError(f"bench: no start-up cost of {missing[0]}")

    wall = sum(call.wall_s for call in calls) if wall_s is None else wall_s
    if not wall > 0:
        raise CharacterizationError(f"bench: wall time {wall!r}")
    cpu = sum(record["cpu_s"] for record in records)
    window_ns = sum(record["window_s"] for record in records) * 1e9
    startups = sum(startup[record["cell"]] for record in records)

    # At most `workers` decks of one call run at once, and calls run one after another
    concurrent = max(sum(sorted((record["peak_kb"] for record in call.records), reverse=True)[:workers])
                     for call in calls)
    return Figures(points=sum(record["points"] for record in records), decks=len(records), cpu_s=cpu,
                   wall_s=wall, rate=cpu / window_ns, net_rate=(cpu - startups) / window_ns,
                   efficiency=cpu / (wall * workers), peak_kb=max(record["peak_kb"] for record in records),
                   concurrent_kb=concurrent)


def targets(total, workers):
    """[(target, figure, met)] of the stage-1 targets."""
    efficiency = f"{100 * total.efficiency:.1f} % with {workers} workers"
    low, high = RATE_TARGET * (1 - RATE_BAND), RATE_TARGET * (1 + RATE_BAND)
    return [(f"parallel efficiency at least {100 * EFFICIENCY_TARGET:.0f} % on {EFFICIENCY_CORES} cores",
             efficiency, workers == EFFICIENCY_CORES and total.efficiency >= EFFICIENCY_TARGET),
            (f"s/ns net within {100 * RATE_BAND:.0f} % of {RATE_TARGET} s ({low:.2f} to {high:.2f})",
             f"{total.net_rate:.3f} s", low <= total.net_rate <= high)]


# ---- Start-up cost ---------------------------------------------------------

def startup_cost(setup, cell, folder):
    """Mean CPU seconds of a deck of one point whose inputs hold still for 0.01 ns."""
    sources = tuple(Source(pin, cell.held.get(pin, 0)) for pin in cell.inputs)
    stimulus = Stimulus(sources, setup.study.loads[0] * setup.header.farads, STARTUP_WINDOW)
    point = decks.Point(0, stimulus, "", ())
    deck = decks.build("startup", setup.netlists[cell.name], setup.netlist_paths[cell.name], [point],
                       cell.outputs, setup.kit, setup.study.section, setup.header)
    spent = [run_deck(deck, folder / f"r{number}", setup.kit)[1]["cpu_s"] for number in range(STARTUP_RUNS)]
    return sum(spent) / len(spent)


# ---- Report ----------------------------------------------------------------

COLUMNS = (("",            12, "{:<12}"),
           ("points",        7, "{:>7}"),
           ("decks",         6, "{:>6}"),
           ("CPU s",         8, "{:>8.1f}"),
           ("wall s",        7, "{:>7.1f}"),
           ("s/ns",          6, "{:>6.3f}"),
           ("s/ns net",      9, "{:>9.3f}"),
           ("efficiency",   11, "{:>11.1%}"),
           ("peak MiB",      9, "{:>9.0f}"),
           ("sum MiB",       8, "{:>8.0f}"))


def render(rows):
    """Lines of the aligned table of (label, Figures) rows."""
    lines = [" ".join(f"{title:<{width}}" if number == 0 else f"{title:>{width}}"
                      for number, (title, width, _) in enumerate(COLUMNS))]
    for label, row in rows:
        values = (label, row.points, row.decks, row.cpu_s, row.wall_s, row.rate, row.net_rate,
                  row.efficiency, row.peak_kb / 1024, row.concurrent_kb / 1024)
        lines.append(" ".join(spec.format(value) for (_, _, spec), value in zip(COLUMNS, values)))
    return lines


def work(calls, workers):
    """Lines of the points, decks, CPU and wall time of each kind of some calls, and the
    points and CPU of each cell, cache hits included at no cost."""
    lines = [f"{'kind':<16} {'points':>7} {'decks':>6} {'cached':>7} {'CPU s':>8} {'wall s':>7} {'efficiency':>11}"]
    for kind in [*KINDS, "total"]:
        chosen = [call for call in calls if kind in (call.kind, "total")]
        if not chosen:
            continue
        records = [record for call in chosen for record in call.records]
        cpu = sum(record["cpu_s"] for record in records)
        wall = sum(call.wall_s for call in chosen)
        efficiency = f"{cpu / (wall * workers):>11.1%}" if wall > 0 else f"{'-':>11}"
        lines.append(f"{kind:<16} {sum(record['points'] for record in records):>7} {len(records):>6} "
                     f"{sum(record['cached'] for record in records):>7} {cpu:>8.1f} {wall:>7.1f} {efficiency}")
    records = [record for call in calls for record in call.records]
    for cell in sorted({record["cell"] for record in records}):
        own = [record for record in records if record["cell"] == cell]
        lines.append(f"{cell:<16} {sum(record['points'] for record in own):>7} {len(own):>6} "
                     f"{sum(record['cached'] for record in own):>7} {sum(record['cpu_s'] for record in own):>8.1f}")
    return lines


# ---- Kernel ----------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class KernelFigures:
    eps:        float    # V
    steps:      int
    updates:    int      # node updates of one run
    cpu_s:      float    # CPU seconds of the timed runs
    repeats:    int

    @property
    def rate(self):
        """Node updates for each CPU second."""
        return self.updates * self.repeats / self.cpu_s


def kernel_figures(example, stages=KERNEL_STAGES, thresholds=KERNEL_EPS, repeats=KERNEL_REPEATS):
    """Updates and speed of the kernel on an inverter chain at the example's step."""
    if repeats < 1:
        raise CharacterizationError(f"bench: {repeats} timed kernel runs")
    chain = inverter_chain(example, stages)
    found = []
    for eps in thresholds:
        arrays, steps, arguments = prepare(chain, example.h, example.stop, eps, MOTIS)
        run = finish(chain, arrays, steps, example.h, eps, MOTIS, kernel.run(*arguments))
        started = time.process_time()
        for _ in range(repeats):
            outcome = kernel.run(*arguments)
        spent = time.process_time() - started
        if outcome[3] != kernel.DONE or int(outcome[1].sum()) != run.total_updates:
            raise CharacterizationError(f"bench: a timed kernel run at eps {eps:g} V differs from the first")
        if not spent > 0:
            raise CharacterizationError(f"bench: {repeats} kernel runs took {spent!r} CPU s")
        found.append(KernelFigures(eps=eps, steps=steps, updates=run.total_updates, cpu_s=spent, repeats=repeats))
    return found


def render_kernel(rows):
    lines = [f"{'eps (V)':>9} {'steps':>7} {'updates':>8} {'share':>7} {'CPU s a run':>12} {'updates/s':>11}"]
    full = rows[0].updates
    for row in rows:
        lines.append(f"{row.eps:>9g} {row.steps:>7} {row.updates:>8} {row.updates / full:>7.1%} "
                     f"{row.cpu_s / row.repeats:>12.3e} {row.rate:>11.3e}")
    return lines


def kernel_bench():
    example = read_example()
    rows = kernel_figures(example)
    print(f"MOTIS kernel on a chain of {KERNEL_STAGES} inverters of config/square_law_example.toml, "
          f"h {example.h * 1e12:g} ps over {example.stop * 1e9:g} ns, {KERNEL_REPEATS} timed runs "
          "of each threshold after one that compiles")
    for line in render_kernel(rows):
        print(line)
    print("Share is the updates against those without skipping. CPU seconds are those of this process.")
    return 0


# ---- Command ---------------------------------------------------------------

def bench(arguments):
    status = 0
    if arguments.part in ("kernel", "all"):
        status = kernel_bench()
    if arguments.part in ("ngspice", "all"):
        if arguments.part == "all":
            print()
        status = max(status, ngspice_bench(arguments))
    if arguments.part == "search":
        status = search_bench(arguments)
    if arguments.part == "methods":
        status = methods_bench(arguments)
    return status


def fresh_folder(arguments):
    """The bench's folder, emptied, and the load average at the start."""
    folder = Path(arguments.build) / "bench"
    if folder.exists():
        shutil.rmtree(folder)
    return folder, os.getloadavg()


def ngspice_bench(arguments):
    folder, load = fresh_folder(arguments)

    setup = flow.Setup(arguments.config, folder, arguments.workers)
    setup.study.cellset(arguments.cellset)
    setup.write_netlists()
    simulator = setup.ngspice()
    count = worker_count(setup.study.workers)
    timed = Timed(simulator)

    started = time.perf_counter()
    _, built, _ = flow.characterize(setup, arguments.cellset, timed)
    flow.tau(setup, built, timed)
    wall = time.perf_counter() - started

    cells = sorted({record["cell"] for call in timed.calls for record in call.records})
    startup = {name: startup_cost(setup, setup.cells[name], folder / "runs" / "startup" / name) for name in cells}

    rows = [(kind, figures([call for call in timed.calls if call.kind == kind], count, startup)) for kind in KINDS
            if any(call.kind == kind for call in timed.calls)]
    unknown = sorted({call.kind for call in timed.calls} - set(KINDS))
    if unknown:
        raise CharacterizationError(f"bench: no row for the kind {unknown[0]}")
    total = figures(timed.calls, count, startup, wall)
    rows.append(("total", total))

    print(f"bench of cell set {arguments.cellset}: {count} workers, every deck run afresh, "
          f"load average {load[0]:.2f} {load[1]:.2f} {load[2]:.2f} at the start")
    for name in cells:
        print(f"start-up cost of a {name} deck: {startup[name]:.3f} CPU s, the mean of {STARTUP_RUNS} runs "
              f"of one still point over {(STARTUP_WINDOW + decks.TAIL) * 1e9:g} ns")
    print()
    for line in render(rows):
        print(line)
    print()
    print("The wall time of a kind is the elapsed time of its simulator calls, and the total's is that of the")
    print("whole characterisation. Sum MiB bounds the memory of the ngspice processes that may run together.")
    print()
    verdicts = targets(total, count)
    for target, figure, met in verdicts:
        print(f"{target:<48} {figure:<28} {'met' if met else 'MISSED'}")
    return 0 if all(met for _, _, met in verdicts) else 1


# ---- Setup and hold before and after ---------------------------------------

# Before is the stage-2 way, a fixed seed bracket, one deck a worker shared by
# simulated time alone and windows to the settling after the last edge
BEFORE = "before"
AFTER  = "after"


@dataclasses.dataclass(frozen=True)
class SearchRun:
    """The setup and hold of a cell set in one way, run afresh."""

    name:    str
    rows:    tuple       # results rows of the constraint tables
    tally:   dict        # {wave level: [points of each search]}
    figures: Figures


def search_run(arguments, name, folder):
    """The SearchRun of a cell set's setup and hold, the stage-2 way `before` or the configured way `after`."""
    setup = flow.Setup(arguments.config, folder, arguments.workers)
    if name == BEFORE:
        setup.study = dataclasses.replace(setup.study, seed_widths=None, decks_per_worker=1, decided_windows=False)
    built = [setup.cells[cell] for cell in setup.study.cellset(arguments.cellset)]
    setup.write_netlists()
    simulator = setup.ngspice()
    simulator.weighted = name != BEFORE
    timed = Timed(simulator)
    tally = {}
    started = time.perf_counter()
    rows = constraint.characterize_cells(built, setup.study, setup.header, timed, tally, flow.log)
    wall = time.perf_counter() - started
    cells = sorted({record["cell"] for call in timed.calls for record in call.records})
    startup = {cell: startup_cost(setup, setup.cells[cell], folder / "runs" / "startup" / cell) for cell in cells}
    return SearchRun(name, tuple(rows), tally, figures(timed.calls, worker_count(setup.study.workers), startup, wall))


def search_lines(runs):
    """Lines of the points, CPU and efficiency of each run and its points a search by wave."""
    lines = render([(run.name, run.figures) for run in runs])
    levels = sorted({level for run in runs for level in run.tally})
    lines += ["", f"{'wave':<6} {'searches':>9} " + " ".join(f"{run.name + ' points':>14}" for run in runs)]
    for level in levels:
        counts = [run.tally.get(level, []) for run in runs]
        means = " ".join(f"{sum(count) / len(count):>14.2f}" if count else f"{'-':>14}" for count in counts)
        lines.append(f"{level:<6} {len(counts[-1]):>9} {means}")
    every = [[points for level in levels for points in run.tally.get(level, [])] for run in runs]
    lines.append(f"{'all':<6} {len(every[-1]):>9} " + " ".join(f"{sum(count) / len(count):>14.2f}" for count in every))
    return lines


def search_bench(arguments):
    """Setup and hold of a cell set the stage-2 way and the configured way, and their tables compared."""
    from .report.table_change import compare_rows, render as render_change
    folder, load = fresh_folder(arguments)
    runs = [search_run(arguments, name, folder / name) for name in (BEFORE, AFTER)]
    study = flow.Setup(arguments.config, folder / AFTER, arguments.workers).study
    changes = compare_rows(runs[0].rows, runs[1].rows, study.resolution_ps)

    print(f"setup and hold of cell set {arguments.cellset} on {worker_count(study.workers)} workers, every deck run "
          f"afresh, load average {load[0]:.2f} {load[1]:.2f} {load[2]:.2f} at the start")
    print(f"{BEFORE}: the fixed seed bracket of {study.seed_ps:g} ps, one deck a worker shared by simulated time, "
          "and windows to the settling after the last edge")
    windows = "ended once decided" if study.decided_windows else "to the settling after the last edge"
    print(f"{AFTER}: seed brackets of each wave from seed_widths, {study.decks_per_worker} decks a worker shared by "
          f"simulated time and devices, longest first, and windows {windows}")
    print()
    for line in search_lines(runs):
        print(line)
    print()
    for line in render_change(changes, study.resolution_ps):
        print(line)
    saved = 1 - runs[1].figures.cpu_s / runs[0].figures.cpu_s
    print(f"CPU seconds {100 * saved:+.1f}% saved, wall time {runs[1].figures.wall_s / 60:.1f} against "
          f"{runs[0].figures.wall_s / 60:.1f} minutes")
    return 0 if changes["within"].all() else 1


# ---- Methods against ngspice -----------------------------------------------

@dataclasses.dataclass(frozen=True)
class MethodCost:
    name:   str
    points: int
    cpu_s:  float

    @property
    def per_point(self):
        return self.cpu_s / self.points


def method_costs(ngspice_records, method_records):
    """[MethodCost] of ngspice and of each method from their run records."""
    rows = []
    for name, records in (("ngspice", ngspice_records), *method_records.items()):
        if not records:
            raise CharacterizationError(f"bench: {name} ran no point")
        if name == "ngspice":
            for record in records:
                _checked(record)
            points = sum(record["points"] for record in records)
        else:
            points = len(records)
        cpu = sum(record["cpu_s"] for record in records)
        if not cpu > 0:
            raise CharacterizationError(f"bench: {name} took {cpu!r} CPU s")
        rows.append(MethodCost(name, points, cpu))
    counts = {row.points for row in rows}
    if len(counts) != 1:
        raise CharacterizationError(f"bench: the methods ran unequal numbers of points, {sorted(counts)}")
    return rows


def method_verdicts(rows):
    """[(method, ratio, aim, met)] of ngspice's CPU seconds a point over each method's."""
    reference = next(row for row in rows if row.name == "ngspice")
    found = []
    for row in rows:
        if row.name == "ngspice":
            continue
        ratio = reference.per_point / row.per_point
        aim = METHOD_AIMS[row.name.split()[0]]
        found.append((row.name, ratio, aim, ratio >= aim))
    return found


def methods_bench(arguments):
    """Tables timed on their own, then the same clock-to-Q points by ngspice
    afresh and by motis and ita at their default settings."""
    from . import methods
    folder, load = fresh_folder(arguments)
    setup = flow.Setup(arguments.config, folder, arguments.workers)
    names = setup.study.cellset(arguments.cellset)
    cells = [setup.cells[name] for name in names]
    setup.write_netlists()

    built = methods.build_tables(setup, names)
    jobs = methods.delay_jobs(setup, cells, arguments.points)
    simulator = setup.ngspice()
    started = time.perf_counter()
    simulator.batch(jobs)
    ngspice_wall = time.perf_counter() - started

    settings = methods.Settings.of(setup.study)
    models = methods.cell_models(setup, cells, lambda line: None)
    method_records, walls = {}, {}
    for setting in (settings.cheap, settings.iterated):
        started = time.perf_counter()
        _, method_records[setting.label] = methods.run_setting(setting, models, jobs, setup, lambda line: None)
        walls[setting.label] = time.perf_counter() - started
    rows = method_costs(simulator.records, method_records)

    count = worker_count(setup.study.workers)
    print(f"bench of the methods on cell set {arguments.cellset}, {arguments.points} points of the delay index: "
          f"{count} workers, every deck run afresh, load average {load[0]:.2f} {load[1]:.2f} {load[2]:.2f} "
          "at the start")
    for name, records in built.records.items():
        cpu = sum(record["cpu_s"] for record in records)
        print(f"{name}: {len(records)} decks, {cpu:.1f} CPU s, {built.wall_s[name]:.1f} s wall")
    print()
    print(f"{'method':<34} {'points':>7} {'CPU s':>9} {'CPU s a point':>14} {'wall s':>8}")
    for row in rows:
        wall = ngspice_wall if row.name == "ngspice" else walls[row.name]
        print(f"{row.name:<34} {row.points:>7} {row.cpu_s:>9.2f} {row.per_point:>14.4f} {wall:>8.1f}")
    print("ngspice's CPU seconds are those of its processes, start-up included. A method's are the thread's CPU")
    print("seconds of each point, its circuit, kernel run, relaxation to the state at t = 0 and measures.")
    for label, records in method_records.items():
        kernel_s = sum(record["kernel_s"] for record in records)
        print(f"{label}: the kernel took {kernel_s / len(records):.4f} CPU s a point of "
              f"{sum(record['cpu_s'] for record in records) / len(records):.4f}")
    print()
    verdicts = method_verdicts(rows)
    for name, ratio, aim, met in verdicts:
        print(f"{name:<34} {ratio:>8.1f} times cheaper than ngspice a point, aim {aim:g}  {'met' if met else 'MISSED'}")
    return 0 if all(met for *_, met in verdicts) else 1
