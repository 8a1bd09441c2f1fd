# ----------------------------------------------------------------------------
# simulator.py  The motis and ita methods behind the simulator interface
# ----------------------------------------------------------------------------

import concurrent.futures
import dataclasses
import math
import threading
import time

from ..characterize.common import CharacterizationError
from ..measure import MeasureError
from ..spice.deck import TAIL
from ..spice.runner import workers as worker_count
from . import kernel
from .circuit import MotisError
from .solver import MOTIS, Relaxation, finish, ita, prepare

METHODS = ("motis", "ita")


@dataclasses.dataclass(frozen=True)
class Setting:
    """A method at one step and skip threshold."""

    method: str
    h:      float    # s
    eps:    float    # V

    def __post_init__(self):
        if self.method not in METHODS:
            raise MotisError(f"method {self.method!r} is not one of {', '.join(METHODS)}")
        if not (math.isfinite(self.h) and self.h > 0):
            raise MotisError(f"{self.method}: step {self.h!r} s is not positive")
        if not (math.isfinite(self.eps) and self.eps >= 0):
            raise MotisError(f"{self.method}: skip threshold {self.eps!r} V is not a finite number of 0 or more")

    @property
    def label(self):
        return f"{self.method} h {self.h * 1e12:g} ps eps {self.eps:g} V"


def steps_of(window, h):
    """Whole steps that cover a window, so that the run ends at or past its end."""
    if not (math.isfinite(window) and window > 0):
        raise MotisError(f"window {window!r} s is not a positive number")
    steps = math.ceil(window / h * (1 - 1e-12))
    return max(steps, 1)


def described(cell, kind, point):
    """A point named by its cell and, where the point carries them, its arc or data edge and offset."""
    values = point.values
    where = values.get("arc") or values.get("edge")
    if where is None:
        return f"{cell.name} {kind} point {point.index}"
    side = f" {values['side']} side" if values.get("side") else ""
    offset = f" at offset {values['offset']!r} s" if "offset" in values else ""
    return f"{where}{side} {kind} point {point.index}{offset}"


class Motis:
    """A MOTIS method on the cells, one run a point, runs shared among threads."""

    def __init__(self, setting, models, thresholds, study, workers=None):
        self.setting, self.models, self.thresholds = setting, models, thresholds
        self.name, self.label = setting.method, setting.label
        self.freezes = setting.eps > 0

        # A tail point that resolves to the other side of the balance point
        # is a measured miss of the method, even at eps = 0
        self.lists_other_side = True
        self.method = MOTIS if setting.method == "motis" else ita(study.ita.tolerance_v, study.ita.max_sweeps)
        settings = study.motis
        self.relaxation = Relaxation(settings.relax_step_ns * 1e-9, settings.relax_longest_ns * 1e-9,
                                     settings.relax_reach_v, settings.relax_tolerance_v, settings.relax_sweeps)
        self.workers = worker_count(study.workers if workers is None else workers)
        self.records, self._lock = [], threading.Lock()
        self._warm = False

    def __call__(self, kind, cell, points, outputs):
        return self.batch([(kind, cell, points, outputs)])[0]

    def batch(self, jobs):
        """[{index: {tag: values}}] of (kind, cell, points, outputs) jobs, as ngspice's decks print them."""
        if not jobs:
            raise CharacterizationError(f"the {self.name} method was called with no job")
        work = []
        for number, (kind, cell, points, outputs) in enumerate(jobs):
            if cell.name not in self.models:
                raise CharacterizationError(f"{cell.name} {kind}: the {self.name} method has no model of the cell")
            if not points:
                raise CharacterizationError(f"{cell.name} {kind}: a simulator call with no point")
            for point in points:
                covered = {tag for spec in point.specs for tag in spec.tags}
                if not point.specs or not set(point.tags) <= covered:
                    raise CharacterizationError(f"{cell.name} {kind}: point {point.index} has no measure that "
                                                f"the {self.name} method can evaluate")
                work.append((number, kind, cell, point, outputs))

        # The first call of a process loads the compiled kernel, which no
        # point's CPU seconds should carry
        if not self._warm:
            _, kind, cell, point, outputs = work[0]
            circuit = self.models[cell.name].circuit(f"{cell.name} warm-up", point.stimulus, outputs)
            kernel.run(*prepare(circuit, self.setting.h, self.setting.h, self.setting.eps, self.method)[2])
            self._warm = True

        found = [{} for _ in jobs]
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(self.workers, len(work)))) as pool:
            futures = [pool.submit(self.point, kind, cell, point, outputs) for _, kind, cell, point, outputs in work]
            for (number, _, _, point, _), future in zip(work, futures):
                found[number][point.index] = future.result()
        return found

    def run(self, cell, point, outputs):
        """(Run, record) of one point, whose kernel_s are the CPU seconds of the kernel alone."""
        model = self.models[cell.name]
        setting = self.setting
        name = f"{cell.name} point {point.index}"
        circuit = model.circuit(name, point.stimulus, outputs)
        steps = steps_of(point.stimulus.stop + TAIL, setting.h)
        arrays, steps, arguments = prepare(circuit, setting.h, steps * setting.h, setting.eps, self.method,
                                           self.relaxation)
        started = time.thread_time()
        found = kernel.run(*arguments)
        spent = time.thread_time() - started
        result = finish(circuit, arrays, steps, setting.h, setting.eps, self.method, found, self.relaxation)
        record = {"setting": setting.label, "method": self.name, "cell": cell.name, "point": point.index,
                  "h_s": setting.h, "eps_v": setting.eps, "steps": steps, "updates": result.total_updates,
                  "sweeps": result.sweeps, "settled": result.settled, "kernel_s": spent}
        return result, record

    def point(self, kind, cell, point, outputs):
        """The values that a deck prints for one point; its record's cpu_s are
        those of the whole point, circuit, run and measures."""
        started = time.thread_time()
        try:
            result, record = self.run(cell, point, outputs)
        except MotisError as error:
            raise CharacterizationError(f"{described(cell, kind, point)} ({self.setting.label}): {error}") from None
        values = {}
        for spec in point.specs:
            try:
                values |= spec.printed(result.times, result.waves, self.thresholds)
            except (MeasureError, KeyError) as error:
                tags = " and ".join(spec.tags)
                raise CharacterizationError(f"{described(cell, kind, point)} {tags} ({self.setting.label}): "
                                            f"{error}") from None
        record["cpu_s"] = time.thread_time() - started
        with self._lock:
            self.records.append(record)
        return values
