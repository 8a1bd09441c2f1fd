# ----------------------------------------------------------------------------
# square_law_reference.py  RK4 and full backward Euler references
# ----------------------------------------------------------------------------
# These references read the circuit's devices and sources but none of the
# kernel's code, so a slip in the kernel's device model shows against them.

import dataclasses

import numpy as np

from taucompare.motis.circuit import Conductance, SquareLaw

RK4_STEP    = 0.05e-12   # s, the reference step of Timing simulation, section Correctness
NEWTON_STOP = 1e-13      # V, largest Newton move of a solved step
NEWTON_MOST = 100        # Newton iterations allowed a step
DIFFERENCE  = 1e-7       # V, half step of the central differences


@dataclasses.dataclass(frozen=True)
class Reference:
    times: np.ndarray
    waves: dict


class Equations:
    """C dv/dt = I(v, t) of the solved nodes, evaluated on whole vectors."""

    def __init__(self, circuit):
        self.solved = list(circuit.capacitance)
        self.fixed = circuit.fixed
        names = self.solved + list(circuit.fixed)
        index = {name: number for number, name in enumerate(names)}
        self.capacitance = np.array([circuit.capacitance[name] for name in self.solved])
        self.initial = np.array([circuit.initial[name] for name in self.solved])

        transistors = [device for device in circuit.devices if isinstance(device, SquareLaw)]
        self.gate = np.array([index[device.gate] for device in transistors], dtype=int)
        self.drain = np.array([index[device.drain] for device in transistors], dtype=int)
        self.source = np.array([index[device.source] for device in transistors], dtype=int)
        self.sign = np.array([1.0 if device.polarity == "n" else -1.0 for device in transistors])
        self.k = np.array([device.k for device in transistors])
        self.threshold = np.array([device.threshold for device in transistors])

        resistors = [device for device in circuit.devices if isinstance(device, Conductance)]
        self.first = np.array([index[device.first] for device in resistors], dtype=int)
        self.second = np.array([index[device.second] for device in resistors], dtype=int)
        self.siemens = np.array([device.siemens for device in resistors])

    def inputs(self, t):
        return np.array([np.interp(t, times, volts) for times, volts in self.fixed.values()])

    def currents(self, solved, t):
        """Current into each solved node."""
        v = np.concatenate((solved, self.inputs(t)))
        flowing = np.zeros(len(v))

        # A p device is an n device with every voltage negated
        gate, drain, source = self.sign * v[self.gate], self.sign * v[self.drain], self.sign * v[self.source]
        high, low = np.maximum(drain, source), np.minimum(drain, source)
        overdrive = np.maximum(gate - low - self.threshold, 0.0)
        channel = np.minimum(high - low, overdrive)
        magnitude = self.k * (overdrive * channel - 0.5 * channel * channel)
        drain_to_source = self.sign * np.where(drain >= source, magnitude, -magnitude)
        np.add.at(flowing, self.drain, -drain_to_source)
        np.add.at(flowing, self.source, drain_to_source)

        through = self.siemens * (v[self.first] - v[self.second])
        np.add.at(flowing, self.first, -through)
        np.add.at(flowing, self.second, through)
        return flowing[:len(solved)]

    def slopes(self, solved, t):
        return self.currents(solved, t) / self.capacitance


def _steps(stop, h):
    count = round(stop / h)
    assert abs(count * h - stop) < 1e-9 * stop, "the window is not a whole number of steps"
    return count


def rk4(circuit, stop, h=RK4_STEP):
    """Classical Runge-Kutta on C dv/dt = I(v)."""
    equations = Equations(circuit)
    count = _steps(stop, h)
    v = equations.initial.copy()
    waves = np.empty((count + 1, len(v)))
    waves[0] = v
    for step in range(count):
        t = step * h
        k1 = equations.slopes(v, t)
        k2 = equations.slopes(v + 0.5 * h * k1, t + 0.5 * h)
        k3 = equations.slopes(v + 0.5 * h * k2, t + 0.5 * h)
        k4 = equations.slopes(v + h * k3, t + h)
        v = v + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        waves[step + 1] = v
    return Reference(np.arange(count + 1) * h, dict(zip(equations.solved, waves.T)))


def backward_euler(circuit, stop, h):
    """Backward Euler with the whole nonlinear system solved by Newton's method at each step."""
    equations = Equations(circuit)
    count = _steps(stop, h)
    size = len(equations.solved)
    v = equations.initial.copy()
    waves = np.empty((count + 1, size))
    waves[0] = v
    for step in range(1, count + 1):
        t, old = step * h, v.copy()

        def residual(x):
            return equations.capacitance * (x - old) / h - equations.currents(x, t)

        for _ in range(NEWTON_MOST):
            jacobian = np.empty((size, size))
            for column in range(size):
                shift = np.zeros(size)
                shift[column] = DIFFERENCE
                jacobian[:, column] = (residual(v + shift) - residual(v - shift)) / (2 * DIFFERENCE)
            move = np.linalg.solve(jacobian, -residual(v))
            v = v + move
            if np.abs(move).max() < NEWTON_STOP:
                break
        else:
            raise AssertionError(f"the full Newton solve did not converge at step {step}")
        waves[step] = v
    return Reference(np.arange(count + 1) * h, dict(zip(equations.solved, waves.T)))


def largest_difference(run, reference):
    """Largest voltage difference over the solved nodes at the run's time points."""
    stride = round(run.h / (reference.times[1] - reference.times[0]))
    assert abs(reference.times[stride] - run.times[1]) < 1e-6 * run.h, "the run's times are not reference times"
    return max(np.abs(run.waves[name] - reference.waves[name][::stride][:len(run.times)]).max()
               for name in reference.waves)
