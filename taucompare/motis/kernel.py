# ----------------------------------------------------------------------------
# kernel.py  Compiled node sweep of the MOTIS solver
# ----------------------------------------------------------------------------
# Labels L1 to L11 name the lines of the algorithm in Timing simulation,
# section The algorithm. Voltages are in V, times in s, charges in C. The
# circuit reaches the kernel as one named tuple, circuit.Compiled.

import math

import numpy as np
from numba import njit

from .circuit import CONDUCTANCE, SQUARE_LAW, TABLE

# The device, node and sweep functions are inlined into the run, which the
# kernel bench found faster (doc/budget.rst, section 6). The run releases
# the interpreter's lock, so runs of one process may go on in threads.
inlined = njit(cache=True, inline="always")

# Run status, with the node, step and value that the caller reports
DONE              = 0
DENOMINATOR       = 1    # C - h D is not positive
NOT_FINITE        = 2    # a node voltage is not a finite number
SWEEPS_EXHAUSTED  = 3    # ITA still moving after its last sweep
NEWTON_EXHAUSTED  = 4    # a node equation still moving after its last Newton step
UNKNOWN_DEVICE    = 5    # a device kind that the switch does not know
UNSETTLED         = 6    # the relaxation to the state at t = 0 still moving after its last sweep

# Slots of the clamp record: how many look-ups were clamped, and the node,
# step and voltage of the first
CLAMP_COUNT, CLAMP_NODE, CLAMP_STEP, CLAMP_VOLTS = 0, 1, 2, 3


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
def grid_cell(volts, low, inverse, points):
    """(interval, share within it, clamped) of a voltage on a table axis. A
    voltage outside the axis is taken at its end, inside the end interval."""
    position = (volts - low) * inverse
    clamped = False
    if position < 0.0:
        position, clamped = 0.0, True
    elif position > points - 1:
        position, clamped = float(points - 1), True
    interval = min(int(position), points - 2)
    return interval, position - interval, clamped


@inlined
def table_current(tables, table, low, inverse, gate, drain, source):
    """Current into the drain of a table device and its derivatives in the
    drain, source and gate voltages, the slopes of the grid cell in which the
    point lies, and the axis that was clamped (-1 for none; 0 gate, 1 drain,
    2 source)."""
    points = tables.shape[1]
    g, fg, clamp_g = grid_cell(gate, low, inverse, points)
    d, fd, clamp_d = grid_cell(drain, low, inverse, points)
    s, fs, clamp_s = grid_cell(source, low, inverse, points)

    # Corners of the cell, c[gate][drain][source]
    c000, c001 = tables[table, g, d, s], tables[table, g, d, s + 1]
    c010, c011 = tables[table, g, d + 1, s], tables[table, g, d + 1, s + 1]
    c100, c101 = tables[table, g + 1, d, s], tables[table, g + 1, d, s + 1]
    c110, c111 = tables[table, g + 1, d + 1, s], tables[table, g + 1, d + 1, s + 1]

    # Along the source, then the drain, then the gate
    c00 = c000 + fs * (c001 - c000)
    c01 = c010 + fs * (c011 - c010)
    c10 = c100 + fs * (c101 - c100)
    c11 = c110 + fs * (c111 - c110)
    c0 = c00 + fd * (c01 - c00)
    c1 = c10 + fd * (c11 - c10)
    current = c0 + fg * (c1 - c0)

    d_gate = (c1 - c0) * inverse
    d_drain = ((1.0 - fg) * (c01 - c00) + fg * (c11 - c10)) * inverse
    s0 = (1.0 - fd) * (c001 - c000) + fd * (c011 - c010)
    s1 = (1.0 - fd) * (c101 - c100) + fd * (c111 - c110)
    d_source = ((1.0 - fg) * s0 + fg * s1) * inverse

    axis = -1
    if clamp_g:
        axis = 0
    elif clamp_d:
        axis = 1
    elif clamp_s:
        axis = 2
    return current, d_drain, d_source, d_gate, axis


@njit(cache=True, nogil=True)
def trilinear(cube, low, step, gate, drain, source):
    """table_current on one cube, for callers outside the kernel."""
    return table_current(cube.reshape((1, *cube.shape)), 0, low, 1.0 / step, gate, drain, source)


@inlined
def node_current(node, v, circuit, clamps, step):
    """Current into a solved node through the channels at it, and its
    derivative in the node's own voltage. The run has checked every device
    kind before its first step, which keeps this loop free of an exit."""
    total, slope = 0.0, 0.0
    for position in range(circuit.node_start[node], circuit.node_start[node + 1]):
        device = circuit.node_devices[position]
        gate = circuit.device_terminals[device, 0]
        first = circuit.device_terminals[device, 1]
        second = circuit.device_terminals[device, 2]
        kind = circuit.device_kind[device]
        if kind == TABLE:
            current, d_first, d_second, d_gate, axis = table_current(
                circuit.tables, circuit.device_table[device], circuit.table_low, circuit.table_inverse,
                v[gate], v[first], v[second])
            if axis >= 0:
                terminal = gate if axis == 0 else (first if axis == 1 else second)
                if clamps[CLAMP_COUNT] == 0:
                    clamps[CLAMP_NODE] = terminal
                    clamps[CLAMP_STEP] = step
                    clamps[CLAMP_VOLTS] = v[terminal]
                clamps[CLAMP_COUNT] += 1
        elif kind == SQUARE_LAW:
            current, d_first, d_second, d_gate = square_law(
                circuit.device_polarity[device], circuit.device_values[device, 0], circuit.device_values[device, 1],
                v[gate], v[first], v[second])
        else:
            siemens = circuit.device_values[device, 0]
            current, d_first, d_second, d_gate = siemens * (v[first] - v[second]), siemens, -siemens, 0.0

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
    return total, slope


# ---- Sweep -----------------------------------------------------------------

@inlined
def sweep(v, v_old, circuit, awake, awake_next, skipping, eps, h, newton_limit, tolerance, updates, clamps,
          step_number, reach):
    """One sweep over the solved nodes in order. Returns (status, node, value),
    where value is the sweep's largest move when the status is DONE. A reach
    above zero bounds each node's move, which only the relaxation uses."""
    largest, moved = 0.0, -1
    for position in range(len(circuit.order)):                                # L4
        node = circuit.order[position]
        if skipping and not awake[node]:                                      # L5
            continue
        before = v[node]
        converged = False
        step = 0.0
        for _ in range(newton_limit):
            current, slope = node_current(node, v, circuit, clamps, step_number)     # L6
            denominator = circuit.capacitance[node] - h * slope
            if not denominator > 0.0:
                return DENOMINATOR, node, denominator
            # L7, keeping the step's start voltage so that a later sweep
            # moves toward the backward Euler solution and not toward DC
            step = (h * current - circuit.capacitance[node] * (v[node] - v_old[node])) / denominator
            if reach > 0.0 and abs(step) > reach:
                step = math.copysign(reach, step)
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
            for slot in range(circuit.reader_start[node], circuit.reader_start[node + 1]):
                awake[circuit.readers[slot]] = True
                awake_next[circuit.readers[slot]] = True
        if abs(v[node] - before) > largest:
            largest, moved = abs(v[node] - before), node
    return DONE, moved, largest


# ---- Relaxation ------------------------------------------------------------

@inlined
def relax(v, circuit, h, longest, reach, tolerance, limit, clamps):
    """Pseudo-time steps with every input held, one sweep each, from h and
    doubling up to the longest step, until no node moves by more than the
    tolerance in a step. Returns (status, node, value, sweeps). Its node
    updates are not counted with the run's."""
    updates = np.zeros(len(circuit.capacitance), dtype=np.int64)
    v_old = v.copy()
    awake = np.ones(len(v), dtype=np.bool_)
    awake_next = np.zeros(len(v), dtype=np.bool_)
    node, value = -1, 0.0
    for count in range(1, limit + 1):
        v_old[:] = v
        status, node, value = sweep(v, v_old, circuit, awake, awake_next, False, 0.0, h, 1, 0.0, updates,
                                    clamps, 0, reach)
        h = min(2.0 * h, longest)
        if status != DONE:
            return status, node, value, count
        if value <= tolerance:
            return DONE, node, value, count
    return UNSETTLED, node, value, limit


# ---- Run -------------------------------------------------------------------

@njit(cache=True, nogil=True)
def run(circuit, initial, h, steps, eps, sweep_limit, newton_limit, tolerance, relax_h, relax_longest,
        relax_reach, relax_tolerance, relax_limit):
    """Waveforms of every node at t = 0, h, ..., steps h, the updates of each
    solved node, the sweeps made, (status, node, step, value), the clamp
    record and the sweeps of the relaxation. A relax_limit of 0 starts from
    the initial voltages as given."""
    solved = len(circuit.capacitance)
    count = len(initial)
    skipping = eps > 0.0

    v = initial.copy()                                                        # L1
    awake = np.ones(count, dtype=np.bool_)
    awake_next = np.zeros(count, dtype=np.bool_)
    updates = np.zeros(solved, dtype=np.int64)
    clamps = np.zeros(4)
    sweeps = 0

    # Every source at every step, ahead of the loop
    times = np.arange(steps + 1) * h
    waves = np.empty((steps + 1, count))
    for fixed in range(solved, count):
        first, last = circuit.fixed_start[fixed - solved], circuit.fixed_start[fixed - solved + 1]
        waves[:, fixed] = np.interp(times, circuit.fixed_times[first:last], circuit.fixed_volts[first:last])

    # Every device kind at a solved node, before any step
    for node in range(solved):
        for position in range(circuit.node_start[node], circuit.node_start[node + 1]):
            kind = circuit.device_kind[circuit.node_devices[position]]
            if kind != CONDUCTANCE and kind != SQUARE_LAW and kind != TABLE:
                return waves[:1], updates, sweeps, UNKNOWN_DEVICE, node, 0, float(kind), clamps, 0

    settled = 0
    if relax_limit > 0:
        status, node, value, settled = relax(v, circuit, relax_h, relax_longest, relax_reach,
                                             relax_tolerance, relax_limit, clamps)
        if status != DONE:
            return waves[:1], updates, sweeps, status, node, 0, value, clamps, settled
    waves[0, :solved] = v[:solved]
    v_old = v.copy()

    for step in range(1, steps + 1):                                          # L2
        for fixed in range(solved, count):                                    # L3
            new = waves[step, fixed]
            if skipping and abs(new - v[fixed]) > eps:
                for slot in range(circuit.reader_start[fixed], circuit.reader_start[fixed + 1]):
                    awake[circuit.readers[slot]] = True
            v[fixed] = new
        v_old[:] = v

        for attempt in range(sweep_limit):
            status, node, value = sweep(v, v_old, circuit, awake, awake_next, skipping, eps, h, newton_limit,
                                        tolerance, updates, clamps, step, 0.0)
            sweeps += 1
            if status != DONE:
                return waves[:step], updates, sweeps, status, node, step, value, clamps, settled
            if sweep_limit == 1 or value <= tolerance:
                break
            if attempt == sweep_limit - 1:
                return waves[:step], updates, sweeps, SWEEPS_EXHAUSTED, node, step, value, clamps, settled

        for node in range(count):                                             # L9
            awake[node] = awake_next[node]
            awake_next[node] = False
        waves[step, :solved] = v[:solved]                                     # L10
    return waves, updates, sweeps, DONE, -1, steps, 0.0, clamps, settled      # L11
