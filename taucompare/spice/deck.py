# ----------------------------------------------------------------------------
# deck.py  Rendering of ngspice decks from templates
# ----------------------------------------------------------------------------

import dataclasses
import string
from pathlib import Path

TEMPLATES = Path(__file__).parent / "templates"
RULE = "* " + "-" * 76
TAIL     = 10e-12   # run past the window end, so a measure at the end lies inside
INSTANCE = "xdut"   # the cell's instance in every deck


def template(name, banner=False):
    """A template, with its ruled banner kept only where it heads a deck."""
    lines = (TEMPLATES / name).read_text().splitlines()
    if not banner:
        while lines and lines[0].startswith("* ") and (lines[0] == RULE or lines[0].split()[1] == name):
            lines.pop(0)
    return string.Template("\n".join(lines))


def render(name, banner=False, **values):
    return template(name, banner).substitute(values)


@dataclasses.dataclass(frozen=True)
class Point:
    """One measurement point: its stimulus and the tags it must print. The
    measures are the deck's text, and specs the same measures as objects
    that a MOTIS run evaluates on its waveforms, where the kind has them."""

    index:    int
    stimulus: object
    measures: str
    tags:     tuple
    values:   dict = dataclasses.field(default_factory=dict)
    specs:    tuple = ()


@dataclasses.dataclass(frozen=True)
class Deck:
    kind:    str
    cell:    str
    text:    str
    netlist: Path
    points:  tuple


def node(pin):
    return pin.lower()


def _source_name(pin):
    return f"v{node(pin)}"


def _load_name(pin):
    return f"c{node(pin)}"


def build(kind, netlist, netlist_path, points, outputs, kit, section, header):
    """A deck that loads the circuit once and runs each point after `alter`."""
    vdd = header.nom_voltage
    first = points[0].stimulus
    supplies = []
    for port in netlist.ports:
        if port.upper() == "VDD":
            supplies.append(f"v{node(port)} {node(port)} 0 {vdd:g}")
        elif port.upper() == "VSS":
            supplies.append(f"v{node(port)} {node(port)} 0 0")
    sources = [f"{_source_name(source.pin)} {node(source.pin)} 0 pwl({source.pwl(vdd)})" for source in first.sources]
    loads = [f"{_load_name(pin)} {node(pin)} 0 {first.load:.6e}" for pin in outputs]
    instance = f"{INSTANCE} {' '.join(node(port) for port in netlist.ports)} {netlist.name}"

    blocks = []
    for point in points:
        stimulus = point.stimulus
        if [source.pin for source in stimulus.sources] != [source.pin for source in first.sources]:
            raise ValueError(f"point {point.index} drives other pins than the first point")
        alters = [f"alter @{_source_name(source.pin)}[pwl] = [ {source.pwl(vdd)} ]" for source in stimulus.sources]
        alters += [f"alter {_load_name(pin)} = {stimulus.load:.6e}" for pin in outputs]
        blocks.append(render("point.sp", index=point.index, alters="\n".join(alters),
                             stop=f"{stimulus.stop + TAIL:.6e}", measures=point.measures))

    text = render("deck.sp", banner=True, models=kit.models, section=section, netlist=Path(netlist_path).resolve(),
                  temperature=f"{header.nom_temperature:g}", supplies="\n".join(supplies),
                  sources="\n".join(sources), instance=instance, loads="\n".join(loads),
                  points="\n".join(blocks))
    return Deck(kind=kind, cell=netlist.name, text=text, netlist=Path(netlist_path), points=tuple(points))
