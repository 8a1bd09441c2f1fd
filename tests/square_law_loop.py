# ----------------------------------------------------------------------------
# square_law_loop.py  Square-law latch loop of the skipping tests
# ----------------------------------------------------------------------------

import dataclasses

from taucompare.motis.circuit import Circuit, SquareLaw
from taucompare.motis.example import GROUND, INPUT, SUPPLY
from taucompare.motis.solver import simulate

WRITE    = "write"
STORE    = "store"
STORE_N  = "store_n"
CLOCK    = "clk"
CLOCK_N  = "clk_n"

CLOSE    = 300e-12    # s, midpoint of the falling clock edge
WINDOW   = 3e-9       # s, long enough for the pair to resolve 1e-19 s from balance at eps = 0
STRENGTH = 4.0        # k of the write path, in multiples of the example's k


# ---- Circuit ---------------------------------------------------------------

def ramp_source(name, middle, ramp_s, start_v, end_v):
    """Arguments of add_fixed for one ramp centred on `middle`."""
    return name, [0.0, middle - ramp_s / 2, middle + ramp_s / 2], [start_v, start_v, end_v]


def loop(example, offset):
    """A latch of the example's devices with three solved nodes. An inverter of
    the input drives `write`, a transmission gate passes it to `store` while
    clk is high, and `store` and `store_n` form the regenerating pair of two
    cross-coupled inverters. The input rises `offset` before the clock falls,
    midpoint to midpoint, and writes store from high to low. The write path
    has STRENGTH times the example's k to override the keeping inverter."""
    supply, k, threshold = example.supply, example.k, example.threshold
    ramp = example.input_stop - example.input_start
    circuit = Circuit(f"square-law loop at {offset * 1e12:.6g} ps")
    circuit.add_node(WRITE, example.capacitance, supply)
    circuit.add_node(STORE, example.capacitance, supply)
    circuit.add_node(STORE_N, example.capacitance, 0.0)

    circuit.add_fixed(SUPPLY, [0.0], [supply])
    circuit.add_fixed(GROUND, [0.0], [0.0])
    circuit.add_fixed(*ramp_source(INPUT, CLOSE - offset, ramp, 0.0, supply))
    circuit.add_fixed(*ramp_source(CLOCK, CLOSE, ramp, supply, 0.0))
    circuit.add_fixed(*ramp_source(CLOCK_N, CLOSE, ramp, 0.0, supply))

    # Write path
    circuit.add_device(SquareLaw("mp_drive", "p", INPUT, WRITE, SUPPLY, STRENGTH * k, threshold))
    circuit.add_device(SquareLaw("mn_drive", "n", INPUT, WRITE, GROUND, STRENGTH * k, threshold))
    circuit.add_device(SquareLaw("mn_pass", "n", CLOCK, WRITE, STORE, STRENGTH * k, threshold))
    circuit.add_device(SquareLaw("mp_pass", "p", CLOCK_N, WRITE, STORE, STRENGTH * k, threshold))

    # Regenerating pair
    circuit.add_device(SquareLaw("mp_forward", "p", STORE, STORE_N, SUPPLY, k, threshold))
    circuit.add_device(SquareLaw("mn_forward", "n", STORE, STORE_N, GROUND, k, threshold))
    circuit.add_device(SquareLaw("mp_keep", "p", STORE_N, STORE, SUPPLY, k, threshold))
    circuit.add_device(SquareLaw("mn_keep", "n", STORE_N, STORE, GROUND, k, threshold))
    return circuit


def run_loop(example, offset, eps):
    return simulate(loop(example, offset), example.h, WINDOW, eps)


# ---- Ending of the pair ----------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Ending:
    """The pair's differential voltage, store minus store_n, at the window end.
    The old value leaves it at plus the supply and the new one at minus it."""

    pair:   float    # V
    supply: float    # V

    @classmethod
    def of(cls, run, supply):
        return cls(float(run.waves[STORE][-1] - run.waves[STORE_N][-1]), supply)

    @property
    def captured(self):
        return self.pair < -self.supply / 2

    @property
    def kept(self):
        return self.pair > self.supply / 2

    @property
    def unresolved(self):
        return not (self.captured or self.kept)

    def resolved_as(self, capturing):
        """Whether the pair ended beyond half the supply on the side that
        `capturing` names. An unresolved pair or one on the other side did not."""
        return self.captured if capturing else self.kept
