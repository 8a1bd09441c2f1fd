# ----------------------------------------------------------------------------
# common.py  Simulator interface shared by the procedures
# ----------------------------------------------------------------------------

import sys
import threading

from ..spice import deck as decks
from ..spice.runner import Cache, run_decks, runs_lock, workers
from ..stimulus import Edge, Source


class CharacterizationError(RuntimeError):
    """A procedure that could not give its figure, named by cell and point."""


def inverted(cell, output):
    """Whether an output shows the inverted state (IQN)."""
    state = cell.storage["state"]
    function = cell.function[output]
    if function not in state:
        raise CharacterizationError(f"{cell.name}: function {function} of {output} is not a state of its storage")
    return function == state[1]


def active_level(cell):
    """The clock level at which a flip-flop captures or a latch is open, 1 or 0."""
    key = "clocked_on" if cell.kind == "flip-flop" else "enable"
    expression = str(cell.storage.get(key, "")).replace(" ", "")
    if expression == cell.clock:
        return 1
    if expression in (f"!{cell.clock}", f"!({cell.clock})"):
        return 0
    raise CharacterizationError(f"{cell.name}: storage {key} {expression!r} is not {cell.clock} or its inverse")


def held_sources(cell, lead, release):
    """Sources of the held pins, a reset asserted from t = 0 and released at `release`."""
    sources = []
    for pin, level in cell.held.items():
        if pin == cell.reset:
            sources.append(Source(pin, 1 - level, (Edge(release, lead, level),)))
        else:
            sources.append(Source(pin, level))
    return sources


def split(points, count):
    """The points in `count` groups of nearly equal simulated time, longest first."""
    groups = [[] for _ in range(max(1, min(count, len(points))))]
    loads = [0.0] * len(groups)
    for point in sorted(points, key=lambda point: -point.stimulus.stop):
        least = loads.index(min(loads))
        groups[least].append(point)
        loads[least] += point.stimulus.stop
    return [sorted(group, key=lambda point: point.index) for group in groups if group]


def deck_counts(costs, workers, decks_per_worker):
    """Decks of each job, in proportion to its cost, `decks_per_worker` a worker in all and one at least."""
    total = sum(costs)
    if not total > 0:
        raise CharacterizationError(f"jobs of cost {total!r} cannot be shared among workers")
    return [max(1, round(workers * decks_per_worker * cost / total)) for cost in costs]


class Ngspice:
    """The reference method: decks of many points, one worker a deck."""

    name             = "ngspice"
    label            = "ngspice"
    freezes          = False    # no event skipping, so an unresolved point resolves too late
    lists_other_side = False    # a tail point on the other side of its balance point is an error

    def __init__(self, kit, study, header, netlists, netlist_paths, build):
        self.kit, self.study, self.header = kit, study, header
        self.netlists, self.netlist_paths, self.build = netlists, netlist_paths, build
        self.cache = Cache(build / "cache", kit)
        self.workers = workers(study.workers)
        self.decks_per_worker = study.decks_per_worker
        self.weighted = True    # decks shared by simulated time and devices, False by simulated time alone
        self.records, self._lock = [], threading.Lock()
        self.progress = sys.stderr
        self.batches = 0

    def __call__(self, kind, cell, points, outputs):
        return self.batch([(kind, cell, points, outputs)])[0]

    def cost(self, cell, points):
        """Simulated time of some points times the devices of their cell, a measure of CPU seconds."""
        devices = len(self.netlists[cell.name].devices) if self.weighted else 1
        return sum(point.stimulus.stop for point in points) * devices

    def batch(self, jobs):
        """[{index: results}] of (kind, cell, points, outputs) jobs whose decks share one pool.

        Each job gets decks in proportion to its cost, `decks_per_worker` for each
        worker in all and at least one, and the decks run longest first, so that
        the slowest deck of a batch no longer sets its length.
        """
        for kind, cell, points, _ in jobs:
            if not points:
                raise CharacterizationError(f"{cell.name} {kind}: a simulator call with no point")
        counts = deck_counts([self.cost(cell, points) for _, cell, points, _ in jobs], self.workers,
                             self.decks_per_worker)
        built, folders, owners, costs = [], [], [], []
        for number, ((kind, cell, points, outputs), count) in enumerate(zip(jobs, counts)):
            for group in split(points, count):
                built.append(decks.build(kind, self.netlists[cell.name], self.netlist_paths[cell.name], group,
                                         outputs, self.kit, self.study.section, self.header))
                folders.append(self.build / "runs" / kind / cell.name / f"w{len(built) - 1}")
                owners.append(number)
                costs.append(self.cost(cell, group))
        order = sorted(range(len(built)), key=lambda number: -costs[number])

        with runs_lock(self.build / "runs"):
            done = run_decks([built[number] for number in order], [folders[number] for number in order], self.kit,
                             self.cache, self.workers)
        ran = [None] * len(built)
        for number, outcome in zip(order, done):
            ran[number] = outcome

        found = [{} for _ in jobs]
        for owner, (results, record) in zip(owners, ran):
            found[owner].update(results)
            with self._lock:
                self.records.append(record)
        self._report([record for _, record in ran], jobs)
        return found

    def _report(self, records, jobs):
        """One progress line a batch on standard error, since a study runs for long."""
        with self._lock:
            self.batches += 1
            run = sum(not record["cached"] for record in self.records)
            cpu = sum(record["cpu_s"] for record in self.records)
            decks, points = len(self.records), sum(record["points"] for record in self.records)
        kinds = ", ".join(dict.fromkeys(kind for kind, _, _, _ in jobs))
        fresh = sum(not record["cached"] for record in records)
        print(f"batch {self.batches} ({kinds}): {len(records)} decks, {fresh} run, "
              f"{sum(record['points'] for record in records)} points; so far {decks} decks ({run} run), "
              f"{points} points, {cpu:.1f} CPU s", file=self.progress, flush=True)
