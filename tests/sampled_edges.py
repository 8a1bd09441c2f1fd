# ----------------------------------------------------------------------------
# sampled_edges.py  Straight edges sampled every picosecond
# ----------------------------------------------------------------------------

import math

import numpy as np

NS     = 1e-9
PS     = 1e-12
SAMPLE = 1 * PS
STOP   = 2 * NS
EDGE   = 0.1 * NS


def sample_times():
    return np.arange(0, STOP + SAMPLE / 2, SAMPLE)


def index(at):
    return int(round(at / SAMPLE))


def edge(times, start, rising, vdd):
    ramp = np.interp(times, [start, start + EDGE], [0.0, vdd])
    return ramp if rising else vdd - ramp


def bent_edge(times, centre, width, vdd):
    """A rising edge of tanh shape, half the supply at `centre`."""
    return 0.5 * vdd * (1 + np.tanh((times - centre) / width))


def pwl_sources(times, waves):
    """Voltage sources that give ngspice each sampled waveform on its own node."""
    return [f"v{net.lower()} {net.lower()} 0 pwl(" + " ".join(f"{t:.9e} {v:.9g}" for t, v in zip(times, volts))
            + ")" for net, volts in waves.items()]


def printing(value, volts=1e-6):
    """ngspice echoes six significant digits, so a value is good to `volts` and half its last one."""
    digit = 10.0 ** (math.floor(math.log10(abs(value))) - 5) if value else 0.0
    return volts + digit / 2
