# ----------------------------------------------------------------------------
# common.py  Simulator interface shared by the procedures
# ----------------------------------------------------------------------------

import threading

from ..spice import deck as decks
from ..spice.runner import Cache, run_decks, workers


class CharacterizationError(RuntimeError):
    """A procedure that could not give its figure, named by cell and point."""


def inverted(cell, output):
    """Whether an output shows the inverted state (IQN)."""
    state = cell.storage["state"]
    function = cell.function[output]
    if function not in state:
        raise CharacterizationError(f"{cell.name}: function {function} of {output} is not a state of its storage")
    return function == state[1]


def split(points, count):
    """The points in `count` groups of nearly equal simulated time, longest first."""
    groups = [[] for _ in range(max(1, min(count, len(points))))]
    loads = [0.0] * len(groups)
    for point in sorted(points, key=lambda point: -point.stimulus.stop):
        least = loads.index(min(loads))
        groups[least].append(point)
        loads[least] += point.stimulus.stop
    return [sorted(group, key=lambda point: point.index) for group in groups if group]


class Ngspice:
    """The reference method: decks of many points, one worker a deck."""

    name = "ngspice"

    def __init__(self, kit, study, header, netlists, netlist_paths, build):
        self.kit, self.study, self.header = kit, study, header
        self.netlists, self.netlist_paths, self.build = netlists, netlist_paths, build
        self.cache = Cache(build / "cache", kit)
        self.workers = workers(study.workers)
        self.records, self._lock = [], threading.Lock()

    def __call__(self, kind, cell, points, outputs):
        groups = split(points, self.workers)
        built = [decks.build(kind, self.netlists[cell.name], self.netlist_paths[cell.name], group, outputs,
                             self.kit, self.study.section, self.header) for group in groups]
        found = {}
        for results, record in run_decks(built, self.build / "runs" / kind / cell.name, self.kit, self.cache, self.workers):
            found.update(results)
            with self._lock:
                self.records.append(record)
        return found
