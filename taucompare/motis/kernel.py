# ----------------------------------------------------------------------------
# kernel.py  Compiled node sweep of the MOTIS solver
# ----------------------------------------------------------------------------
# Labels L1 to L11 name the lines of the algorithm in Timing simulation,
# section The algorithm. Voltages are in V, times in s, charges in C.

import math

import numpy as np
from numba import njit

from .circuit import CONDUCTANCE, SQUARE_LAW

# The device, node and sweep functions are inlined into the run, which the
# kernel bench found faster (doc/budget.rst, section 6).
inlined = njit(cache=True, inline="always")

# Run status, with the node, step and value that the caller reports
DONE              = 0
DENOMINATOR       = 1    # C - h D is not positive
NOT_FINITE        = 2    # a node voltage is not a finite number
SWEEPS_EXHAUSTED  = 3    # ITA still moving after its last sweep
NEWTON_EXHAUSTED  = 4    # a node equation still moving after its last Newton step
UNKNOWN_DEVICE    = 5    # a device kind that the switch does not know


# ---- Devices ---------------------------------------------------------------

@inlined
def square_law(polarity, k, threshold, gate, first, second):
    """Channel current from the first to the second terminal, and its
    derivatives in the first, second and gate voltages."""
    if first >= second:
        direction, high, low = 1.0, first, second
    else:
        direction, high, low = -1.0, second, first

    # The n device's source is its lower terminal, the p device's its higher
    if polarity > 0:
        overdrive = gate - low - threshold
    else:
        overdrive = high - gate - threshold
    channel = high - low
    if overdrive <= 0.0:
        return 0.0, 0.0, 0.0, 0.0
    if channel < overdrive:
        current = k * (overdrive * channel - 0.5 * channel * channel)
        gm, gds = k * channel, k * (overdrive - channel)
    else:
        current = 0.5 * k * overdrive * overdrive
        gm, gds = k * overdrive, 0.0

    if polarity > 0:
        d_gate, d_high, d_low = gm, gds, -gm - gds
    else:
        d_gate, d_high, d_low = -gm, gm + gds, -gds
    if direction > 0:
        return current, d_high, d_low, d_gate
    return -current, -d_low, -d_high, -d_gate


@inlined
def node_current(node, v, device_kind, device_polarity, device_terminals, device_values, node_start,
                 node_devices):
    """Current into a solved node through the channels at it, its derivative
    in the node's own voltage, and the status of the device switch."""
    total, slope = 0.0, 0.0
    for position in range(node_start[node], node_start[node + 1]):
        device = node_devices[position]
        gate, first, second = device_terminals[device, 0], device_terminals[device, 1], device_terminals[device, 2]
        kind = device_kind[device]
        if kind == SQUARE_LAW:
            current, d_first, d_second, d_gate = square_law(
                device_polarity[device], device_values[device, 0], device_values[device, 1],
                v[gate], v[first], v[second])
        elif kind == CONDUCTANCE:
            siemens = device_values[device, 0]
            current, d_first, d_second, d_gate = siemens * (v[first] - v[second]), siemens, -siemens, 0.0
        else:
            return 0.0, 0.0, device

        # Current leaves the first terminal and enters the second
        sign = 0.0
        if first == node:
            sign -= 1.0
        if second == node:
            sign += 1.0
        derivative = 0.0
        if first == node:
            derivative += d_first
        if second == node:
            derivative += d_second
        if gate == node:
            derivative += d_gate
        total += sign * current
        slope += sign * derivative
    return total, slope, -1


# ---- Sweep -----------------------------------------------------------------

@inlined
def sweep(v, v_old, capacitance, order, awake, awake_next, skipping, eps, h, newton_limit, tolerance,
          device_kind, device_polarity, device_terminals, device_values, node_start, node_devices,
          reader_start, readers, updates):
    """One sweep over the solved nodes in order. Returns (status, node, value),
    where value is the sweep's largest move when the status is DONE."""
    largest, moved = 0.0, -1
    for position in range(len(order)):                                        # L4
        node = order[position]
        if skipping and not awake[node]:                                      # L5
            continue
        before = v[node]
        converged = False
        for _ in range(newton_limit):
            current, slope, bad = node_current(node, v, device_kind, device_polarity, device_terminals,  # L6
                                               device_values, node_start, node_devices)
            if bad >= 0:
                return UNKNOWN_DEVICE, node, float(device_kind[bad])
            denominator = capacitance[node] - h * slope
            if not denominator > 0.0:
                return DENOMINATOR, node, denominator
            # L7, keeping the step's start voltage so that a later sweep
            # moves toward the backward Euler solution and not toward DC
            step = (h * current - capacitance[node] * (v[node] - v_old[node])) / denominator
            v[node] += step
            updates[node] += 1
            if not math.isfinite(v[node]):
                return NOT_FINITE, node, v[node]
            if abs(step) <= tolerance:
                converged = True
                break
        if newton_limit > 1 and not converged:
            return NEWTON_EXHAUSTED, node, step

        if skipping and abs(v[node] - v_old[node]) > eps:                     # L8
            awake_next[node] = True
            for slot in range(reader_start[node], reader_start[node + 1]):
                awake[readers[slot]] = True
                awake_next[readers[slot]] = True
        if abs(v[node] - before) > largest:
            largest, moved = abs(v[node] - before), node
    return DONE, moved, largest


# ---- Run -------------------------------------------------------------------

@njit(cache=True)
def run(capacitance, initial, order, fixed_start, fixed_times, fixed_volts, device_kind, device_polarity,
        device_terminals, device_values, node_start, node_devices, reader_start, readers,
        h, steps, eps, sweep_limit, newton_limit, tolerance):
    """Waveforms of every node at t = 0, h, ..., steps h, the updates of each
    solved node, the sweeps made, and (status, node, step, value)."""
    solved = len(capacitance)
    count = len(initial)
    skipping = eps > 0.0

    v = initial.copy()                                                        # L1
    v_old = initial.copy()
    awake = np.ones(count, dtype=np.bool_)
    awake_next = np.zeros(count, dtype=np.bool_)
    updates = np.zeros(solved, dtype=np.int64)
    waves = np.empty((steps + 1, count))
    waves[0] = v
    sweeps = 0

    # Every source at every step, ahead of the loop
    times = np.arange(steps + 1) * h
    for fixed in range(solved, count):
        first, last = fixed_start[fixed - solved], fixed_start[fixed - solved + 1]
        waves[:, fixed] = np.interp(times, fixed_times[first:last], fixed_volts[first:last])

    for step in range(1, steps + 1):                                          # L2
        for fixed in range(solved, count):                                    # L3
            new = waves[step, fixed]
            if skipping and abs(new - v[fixed]) > eps:
                for slot in range(reader_start[fixed], reader_start[fixed + 1]):
                    awake[readers[slot]] = True
            v[fixed] = new
        v_old[:] = v

        for attempt in range(sweep_limit):
            status, node, value = sweep(v, v_old, capacitance, order, awake, awake_next, skipping, eps, h,
                                        newton_limit, tolerance, device_kind, device_polarity,
                                        device_terminals, device_values, node_start, node_devices,
                                        reader_start, readers, updates)
            sweeps += 1
            if status != DONE:
                return waves[:step], updates, sweeps, status, node, step, value
            if sweep_limit == 1 or value <= tolerance:
                break
            if attempt == sweep_limit - 1:
                return waves[:step], updates, sweeps, SWEEPS_EXHAUSTED, node, step, value

        for node in range(count):                                             # L9
            awake[node] = awake_next[node]
            awake_next[node] = False
        waves[step, :solved] = v[:solved]                                     # L10
    return waves, updates, sweeps, DONE, -1, steps, 0.0                       # L11
