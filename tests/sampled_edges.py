# ----------------------------------------------------------------------------
# sampled_edges.py  Straight edges sampled every picosecond
# ----------------------------------------------------------------------------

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
