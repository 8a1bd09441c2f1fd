# ----------------------------------------------------------------------------
# level1.py  ngspice level 1 deck of a square-law circuit
# ----------------------------------------------------------------------------

import numpy as np

from ..motis.circuit import Conductance, SquareLaw
from ..stimulus import Stimulus
from .deck import Deck, Point, render

KP       = 100e-6    # A/V2 of both models, so that W/L = k / KP
LENGTH   = 1e-6      # m, drawn length of every device
STEP     = 0.01e-12  # s, printing step of the transient
MAX_STEP = 0.1e-12   # s, largest time step
WAVES    = "waves.txt"
KIND     = "level1"


def _spice(name, ground):
    return "0" if name == ground else name


def write_netlist(circuit, supply, ground):
    """The circuit's devices and capacitances as level 1 netlist lines."""
    models, cards, lines = {}, [], []
    for device in circuit.devices:
        if isinstance(device, SquareLaw):
            key = (device.polarity, device.threshold)
            if key not in models:
                sign = 1 if device.polarity == "n" else -1
                models[key] = f"sq{device.polarity}{len(models)}"
                cards.append(f".model {models[key]} {device.polarity}mos level=1 kp={KP:g} "
                             f"vto={sign * device.threshold:g} gamma=0 lambda=0 cgso=0 cgdo=0 cgbo=0 cj=0 cjsw=0")
            bulk = ground if device.polarity == "n" else supply
            terminals = " ".join(_spice(name, ground) for name in (device.drain, device.gate, device.source, bulk))
            lines.append(f"m{device.name} {terminals} {models[key]} w={device.k / KP * LENGTH:.9g} l={LENGTH:g}")
        elif isinstance(device, Conductance):
            lines.append(f"r{device.name} {_spice(device.first, ground)} {_spice(device.second, ground)} "
                         f"{1 / device.siemens:.9g}")
        else:
            raise ValueError(f"{circuit.name}: device {device!r} has no level 1 form")
    for name, farads in circuit.capacitance.items():
        lines.append(f"c{name} {_spice(name, ground)} 0 {farads:.9g}")
    return f"* {circuit.name}, square-law devices on level 1 models\n" + "\n".join(cards + lines) + "\n"


def build(circuit, netlist_path, supply, ground, stop, level):
    """A deck that runs the circuit once, measures each solved node's first
    crossing of `level` and writes the waveforms of the solved nodes."""
    sources = []
    for name, (times, volts) in circuit.fixed.items():
        if name == ground:
            if np.any(volts != 0):
                raise ValueError(f"{circuit.name}: the ground node {name} is not held at 0 V")
            continue
        corners = " ".join(f"{t:.9e} {v:.9g}" for t, v in zip(times, volts))
        sources.append(f"v{name} {name} 0 pwl({corners})")
    solved = list(circuit.capacitance)
    measures = "\n".join(render("level1.crossing.sp", node=name, volts=f"{level:.9g}") for name in solved)
    text = render("level1.sp", banner=True, netlist=netlist_path.resolve(), sources="\n".join(sources),
                  initial=" ".join(f"v({name})={circuit.initial[name]:.9g}" for name in solved),
                  step=f"{STEP:g}", stop=f"{stop:.9e}", max_step=f"{MAX_STEP:g}", measures=measures,
                  values=" ".join(f"{name}_ps=$&{name}_ps" for name in solved), waves=WAVES,
                  vectors=" ".join(f"v({name})" for name in solved))
    point = Point(0, Stimulus((), 0.0, stop), measures, ("crossing",))
    return Deck(kind=KIND, cell=circuit.name, text=text, netlist=netlist_path, points=(point,))


def read_waves(folder, names):
    """(times, {name: volts}) of the waveforms that a run wrote into its folder."""
    path = folder / WAVES
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    heading = path.read_text().splitlines()[0].split()
    expected = ["time", *(f"v({name})" for name in names)]
    if heading != expected or table.shape[1] != len(expected):
        raise ValueError(f"{path}: columns {heading}, not {expected}")
    return table[:, 0], {name: table[:, number + 1] for number, name in enumerate(names)}
