# ----------------------------------------------------------------------------
# netlist.py  CDL reader and ngspice subcircuit writer
# ----------------------------------------------------------------------------

import dataclasses
import re
from pathlib import Path

MODELS     = ("sg13_lv_nmos", "sg13_lv_pmos")
PARAMETERS = ("w", "l", "ng", "m")
SUFFIXES   = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(ValueError):
    """A CDL line that the reader does not know, named by file and line."""


@dataclasses.dataclass(frozen=True)
class Device:
    name:  str
    model: str
    drain: str
    gate:  str
    source: str
    bulk:  str
    w:     float
    l:     float
    ng:    int
    m:     int

    @property
    def terminals(self):
        return (self.drain, self.gate, self.source, self.bulk)


@dataclasses.dataclass(frozen=True)
class Netlist:
    name:    str
    ports:   tuple
    devices: tuple

    @property
    def nets(self):
        found = dict.fromkeys(self.ports)
        for device in self.devices:
            found.update(dict.fromkeys(device.terminals))
        return tuple(found)


def number(text):
    """A SPICE number with its scale suffix, in SI units."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(text)
    return float(match[1]) * SUFFIXES.get(match[2] or "", 1.0)


# ---- Reader ----------------------------------------------------------------

def _logical_lines(text):
    """(line number, text) with continuation lines joined and comments dropped."""
    joined = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number_}: continuation with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number_, line))
    return joined


def _device(words, where):
    if len(words) < 6:
        raise NetlistError(f"{where}: a device needs four terminals and a model: {' '.join(words)}")
    name, drain, gate, source, bulk, model, *rest = words
    # The kit models are subcircuits, so a written netlist holds X instances
    if name[:1].upper() not in ("M", "X"):
        raise NetlistError(f"{where}: unknown device {name}")
    if model not in MODELS:
        raise NetlistError(f"{where}: unknown model {model} of {name}")
    values = {}
    for word in rest:
        key, sign, value = word.partition("=")
        key = key.lower()
        if not sign or key not in PARAMETERS:
            raise NetlistError(f"{where}: unknown parameter {word} of {name}")
        try:
            values[key] = number(value)
        except ValueError:
            raise NetlistError(f"{where}: {key} of {name} is no number: {value}") from None
    missing = [key for key in ("w", "l") if key not in values]
    if missing:
        raise NetlistError(f"{where}: {name} has no {missing[0]}")
    for key in ("w", "l"):
        if values[key] <= 0:
            raise NetlistError(f"{where}: {key} of {name} must be positive")
    for key in ("ng", "m"):
        value = values.get(key, 1.0)
        if value != int(value) or value < 1:
            raise NetlistError(f"{where}: {key} of {name} must be a whole number")
        values[key] = int(value)
    return Device(name, model, drain, gate, source, bulk, values["w"], values["l"], values["ng"], values["m"])


def read_cdl(path, names=None):
    """{cell: Netlist} for the named cells (all when names is None)."""
    path = Path(path)
    wanted = None if names is None else set(names)
    found, current, ports, devices, opened = {}, None, (), [], 0
    for number_, line in _logical_lines(path.read_text()):
        where = f"{path}:{number_}"
        words = line.split()
        head = words[0].upper()
        if head == ".SUBCKT":
            if current is not None:
                raise NetlistError(f"{where}: .SUBCKT inside {current}, whose .ENDS is missing")
            if len(words) < 2:
                raise NetlistError(f"{where}: .SUBCKT with no name")
            current, ports, devices, opened = words[1], tuple(words[2:]), [], number_
        elif head == ".ENDS":
            if current is None:
                raise NetlistError(f"{where}: .ENDS with no .SUBCKT")
            if wanted is None or current in wanted:
                found[current] = Netlist(current, ports, tuple(devices))
            current = None
        elif current is None:
            if head != ".END":
                raise NetlistError(f"{where}: line outside any .SUBCKT: {line}")
        elif wanted is not None and current not in wanted:
            continue
        else:
            devices.append(_device(words, where))
    if current is not None:
        raise NetlistError(f"{path}:{opened}: .SUBCKT {current} has no .ENDS")
    if wanted is not None and (missing := sorted(wanted - set(found))):
        raise NetlistError(f"{path}: no .SUBCKT {missing[0]}")
    return found


# ---- Loop pair -------------------------------------------------------------

# The supply ports of the kit cells. Each function below takes them as its
# rails argument, and a channel path stops at them.
RAILS = ("VDD", "VSS")


def _channels(netlist, rails):
    """{net: nets one drain-source channel away}, with the rails left out."""
    joined = {}
    for device in netlist.devices:
        if device.drain in rails or device.source in rails:
            continue
        joined.setdefault(device.drain, set()).add(device.source)
        joined.setdefault(device.source, set()).add(device.drain)
    return joined


def channel_group(netlist, net, rails=RAILS):
    """The nets joined to a net through drain-source channels, never through a rail."""
    if net in rails:
        return frozenset()
    joined = _channels(netlist, rails)
    found, waiting = {net}, [net]
    while waiting:
        for neighbour in joined.get(waiting.pop(), ()):
            if neighbour not in found:
                found.add(neighbour)
                waiting.append(neighbour)
    return frozenset(found)


def reaches(netlist, source, target, rails=RAILS):
    """Whether source gates a device whose drain or source is channel-joined to target."""
    for device in netlist.devices:
        if device.gate != source:
            continue
        for end in (device.drain, device.source):
            if target in channel_group(netlist, end, rails):
                return True
    return False


def check_loop(netlist, pair, rails=RAILS):
    """The two storage nets of a regenerating loop, each reaching the other, as a tuple."""
    first, second = pair
    wired = {net for device in netlist.devices for net in device.terminals}
    for net in (first, second):
        if net not in wired:
            raise NetlistError(f"loop net {net} is not a net of any device of {netlist.name}")
    if first == second:
        raise NetlistError(f"loop names {first} twice, where it needs two nets of {netlist.name}")
    for start, end in ((first, second), (second, first)):
        if not reaches(netlist, start, end, rails):
            raise NetlistError(f"loop net {start} does not reach {end} through a device gate and a channel "
                               f"of {netlist.name}")
    return (first, second)


# ---- Writer ----------------------------------------------------------------

BANNER = "* " + "-" * 76


def device_line(device):
    """The X instance of a kit device, whose models are subcircuits."""
    return (f"X{device.name} {' '.join(device.terminals)} {device.model} "
            f"w={device.w:.6g} l={device.l:.6g} ng={device.ng} m={device.m}")


def write_spice(netlist, source):
    """ngspice text of the cell, each kit device an X instance of its subcircuit model."""
    lines = [BANNER, f"* {netlist.name}.sp  ngspice netlist of the kit cell", BANNER,
             f"* Written by python -m taucompare netlists from {source}.",
             f".subckt {netlist.name} {' '.join(netlist.ports)}"]
    lines += [device_line(device) for device in netlist.devices]
    lines += [f".ends {netlist.name}", ""]
    return "\n".join(lines)
