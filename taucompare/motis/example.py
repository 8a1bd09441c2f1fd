# ----------------------------------------------------------------------------
# example.py  Square-law inverter chain of the solver proof
# ----------------------------------------------------------------------------

import dataclasses

from ..config import ConfigError, _check, _positive, read_toml
from ..flow import ROOT
from .circuit import Circuit, MotisError, SquareLaw

EXAMPLE = ROOT / "config" / "square_law_example.toml"
SUPPLY  = "vdd"
GROUND  = "gnd"
INPUT   = "in"

SCHEMA = {"supply_v": float, "threshold_v": float, "k_a_per_v2": float, "capacitance_f": float,
          "input_start_ns": float, "input_stop_ns": float, "h_ps": float, "stop_ns": float}


@dataclasses.dataclass(frozen=True)
class Example:
    supply:      float    # V
    threshold:   float    # V
    k:           float    # A/V2
    capacitance: float    # F on each output
    input_start: float    # s, where the input ramp leaves 0 V
    input_stop:  float    # s, where it reaches the supply
    h:           float    # s
    stop:        float    # s, window end


def read_example(path=EXAMPLE):
    """The example's figures, each checked by its key."""
    table = read_toml(path)
    where = str(path)
    _check(table, SCHEMA, "", where)
    for name in SCHEMA:
        _positive(table[name], name, where)
    if not table["threshold_v"] < table["supply_v"]:
        raise ConfigError(f"{where}: threshold_v must lie below supply_v")
    if not table["input_start_ns"] < table["input_stop_ns"] < table["stop_ns"]:
        raise ConfigError(f"{where}: the input ramp must end after it starts and before stop_ns")
    if not table["h_ps"] * 1e-3 < table["input_stop_ns"] - table["input_start_ns"]:
        raise ConfigError(f"{where}: h_ps must be shorter than the input ramp")
    return Example(supply=float(table["supply_v"]), threshold=float(table["threshold_v"]),
                   k=float(table["k_a_per_v2"]), capacitance=float(table["capacitance_f"]),
                   input_start=table["input_start_ns"] * 1e-9, input_stop=table["input_stop_ns"] * 1e-9,
                   h=table["h_ps"] * 1e-12, stop=table["stop_ns"] * 1e-9)


def output(stage):
    return f"y{stage}"


def inverter_chain(example, stages):
    """Inverters y1 to yN after a rising input, each output starting at its rail."""
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 1:
        raise MotisError(f"an inverter chain needs one stage or more, not {stages!r}")
    circuit = Circuit(f"inverter chain of {stages}")
    for stage in range(1, stages + 1):
        circuit.add_node(output(stage), example.capacitance, example.supply if stage % 2 else 0.0)
    circuit.add_fixed(SUPPLY, [0.0], [example.supply])
    circuit.add_fixed(GROUND, [0.0], [0.0])
    circuit.add_fixed(INPUT, [0.0, example.input_start, example.input_stop], [0.0, 0.0, example.supply])

    before = INPUT
    for stage in range(1, stages + 1):
        node = output(stage)
        circuit.add_device(SquareLaw(f"mp{stage}", "p", before, node, SUPPLY, example.k, example.threshold))
        circuit.add_device(SquareLaw(f"mn{stage}", "n", before, node, GROUND, example.k, example.threshold))
        before = node
    return circuit
