# ----------------------------------------------------------------------------
# solver.py  Methods and runs of the MOTIS kernel
# ----------------------------------------------------------------------------

import dataclasses
import math

import numpy as np

from . import kernel
from .circuit import MotisError


@dataclasses.dataclass(frozen=True)
class Method:
    """How a step is solved: sweeps a step and Newton steps a node visit,
    each repeated until its move is no more than the tolerance."""

    name:         str
    sweeps:       int
    newton_steps: int
    tolerance_v:  float

    def __post_init__(self):
        for field in ("sweeps", "newton_steps"):
            value = getattr(self, field)
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise MotisError(f"method {self.name}: {field} must be a whole number of 1 or more, not {value!r}")
        if not (math.isfinite(self.tolerance_v) and self.tolerance_v >= 0):
            raise MotisError(f"method {self.name}: tolerance {self.tolerance_v!r} V is not a finite number of 0 or more")
        if self.sweeps > 1 and self.newton_steps > 1:
            raise MotisError(f"method {self.name}: repeats both the sweep and the Newton step")
        repeated = self.sweeps > 1 or self.newton_steps > 1
        if repeated and not self.tolerance_v > 0:
            raise MotisError(f"method {self.name}: a repeated solve needs a positive tolerance")
        if not repeated and self.tolerance_v != 0:
            raise MotisError(f"method {self.name}: one sweep of one Newton step a node has no tolerance to "
                             "meet, so a limit of one would never be checked")


MOTIS = Method("motis", 1, 1, 0.0)


def ita(tolerance_v, max_sweeps):
    """The sweep repeated within each step until no node moves by more than the tolerance."""
    return Method("ita", max_sweeps, 1, tolerance_v)


def exact(tolerance_v, max_steps):
    """One sweep a step, each node's own equation solved by Newton steps to the tolerance."""
    return Method("exact", 1, max_steps, tolerance_v)


# ---- Run -------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Run:
    method:  Method
    h:       float
    eps:     float
    times:   np.ndarray
    waves:   dict      # name: volts at each time, every node
    updates: dict      # name: node updates, every solved node
    sweeps:  int
    settled: int = 0   # sweeps of the relaxation to the state at t = 0

    @property
    def total_updates(self):
        return sum(self.updates.values())


FAILURES = {
    kernel.DENOMINATOR:      "the step denominator C - h D is {value:.4g} F, not positive",
    kernel.NOT_FINITE:       "the voltage is {value}, not a finite number",
    kernel.SWEEPS_EXHAUSTED: "ITA still moved it by {value:.3g} V after {sweeps} sweeps of the step",
    kernel.NEWTON_EXHAUSTED: "its node equation still moved by {value:.3g} V after {newton} Newton steps",
    kernel.UNKNOWN_DEVICE:   "a device of kind {value:g} at the node is of no kind that the kernel knows",
    kernel.UNSETTLED:        "the relaxation to the state at t = 0 still moved it by {value:.3g} V after {settled} "
                             "sweeps",
}


@dataclasses.dataclass(frozen=True)
class Relaxation:
    """Pseudo-time steps with the inputs held at their t = 0 values, from h_s
    and doubling a sweep up to longest_s, each node's move bounded by
    reach_v, until no node moves by more than tolerance_v in a step, within
    a count of sweeps."""

    h_s:         float
    longest_s:   float
    reach_v:     float
    tolerance_v: float
    sweeps:      int

    def __post_init__(self):
        if not (math.isfinite(self.h_s) and self.h_s > 0):
            raise MotisError(f"relaxation step {self.h_s!r} s is not positive")
        if not (math.isfinite(self.longest_s) and self.longest_s >= self.h_s):
            raise MotisError(f"relaxation's longest step {self.longest_s!r} s is shorter than its first")
        if not (math.isfinite(self.tolerance_v) and self.tolerance_v > 0):
            raise MotisError(f"relaxation tolerance {self.tolerance_v!r} V is not positive")
        if not (math.isfinite(self.reach_v) and self.reach_v > self.tolerance_v):
            raise MotisError(f"relaxation's reach {self.reach_v!r} V is not above its tolerance")
        if isinstance(self.sweeps, bool) or not isinstance(self.sweeps, int) or self.sweeps < 1:
            raise MotisError(f"relaxation needs a whole number of 1 or more sweeps, not {self.sweeps!r}")


def prepare(circuit, h, stop, eps=0.0, method=MOTIS, relaxation=None):
    """(arrays, steps, arguments of kernel.run) of a checked run. Without a
    relaxation the run starts from the circuit's initial voltages."""
    if not (math.isfinite(h) and h > 0):
        raise MotisError(f"{circuit.name}: step {h!r} s is not positive")
    if not (math.isfinite(stop) and stop >= h):
        raise MotisError(f"{circuit.name}: window {stop!r} s is shorter than one step")
    if not (math.isfinite(eps) and eps >= 0):
        raise MotisError(f"{circuit.name}: skip threshold {eps!r} V is not a finite number of 0 or more")
    steps = round(stop / h)
    if abs(steps * h - stop) > 1e-9 * stop:
        raise MotisError(f"{circuit.name}: window {stop:.6g} s is not a whole number of {h:.6g} s steps")

    arrays = circuit.arrays()
    if relaxation is None:
        settle = (0.0, 0.0, 0.0, 0.0, 0)
    else:
        settle = (relaxation.h_s, relaxation.longest_s, relaxation.reach_v, relaxation.tolerance_v,
                  relaxation.sweeps)
    arguments = (arrays.compiled, arrays.initial, float(h), int(steps), float(eps), method.sweeps,
                 method.newton_steps, float(method.tolerance_v), *(float(value) for value in settle[:4]),
                 int(settle[4]))
    return arrays, steps, arguments


def _where(circuit, arrays, node, step, h, method):
    return f"{circuit.name}: node {arrays.names[node]} at {step * h * 1e9:.4f} ns ({method.name}, h {h * 1e12:g} ps)"


def finish(circuit, arrays, steps, h, eps, method, found, relaxation=None):
    """The run of what kernel.run returned, or the error that it reported."""
    waves, updates, sweeps, status, node, step, value, clamps, settled = found
    if status != kernel.DONE:
        text = FAILURES[status].format(value=value, sweeps=method.sweeps, newton=method.newton_steps,
                                       settled=relaxation.sweeps if relaxation else 0)
        raise MotisError(f"{_where(circuit, arrays, node, step, h, method)}: {text}")
    if clamps[kernel.CLAMP_COUNT] > 0:
        grid = circuit.grid
        where = _where(circuit, arrays, int(clamps[kernel.CLAMP_NODE]), int(clamps[kernel.CLAMP_STEP]), h, method)
        raise MotisError(f"{where}: the voltage {clamps[kernel.CLAMP_VOLTS]:.4g} V lies outside the tables' range of "
                         f"{grid.low:g} to {grid.high:g} V, and {int(clamps[kernel.CLAMP_COUNT])} look-ups of the "
                         "run were clamped, so the run is out of range")
    return Run(method=method, h=h, eps=eps, times=np.arange(steps + 1) * h,
               waves={name: waves[:, number] for number, name in enumerate(arrays.names)},
               updates={name: int(updates[number]) for number, name in enumerate(arrays.names[:arrays.solved])},
               sweeps=int(sweeps), settled=int(settled))


def simulate(circuit, h, stop, eps=0.0, method=MOTIS, relaxation=None):
    """Waveforms of a circuit from t = 0 to `stop` with step h and skip threshold eps."""
    arrays, steps, arguments = prepare(circuit, h, stop, eps, method, relaxation)
    return finish(circuit, arrays, steps, h, eps, method, kernel.run(*arguments), relaxation)
