# ----------------------------------------------------------------------------
# kit.py  Process kit paths, cell names and Liberty header
# ----------------------------------------------------------------------------

import dataclasses
import os
import re
from pathlib import Path

from liberty.parser import parse_liberty

KIT_NAME = "ihp-sg13g2"


class KitError(RuntimeError):
    """A kit file or entry that is missing, named by its path."""


def _need(path):
    if not path.exists():
        raise KitError(f"missing kit file: {path}")
    return path


# ---- Header ----------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Header:
    """Table 3 of the architecture, as read from one kit Liberty."""

    path:                 Path
    input_rise:           float
    input_fall:           float
    output_rise:          float
    output_fall:          float
    slew_lower_rise:      float
    slew_lower_fall:      float
    slew_upper_rise:      float
    slew_upper_fall:      float
    slew_derate:          float
    time_unit:            str
    capacitive_load_unit: tuple
    voltage_unit:         str
    current_unit:         str
    leakage_power_unit:   str
    nom_voltage:          float
    nom_temperature:      float
    nom_process:          float
    operating_conditions: str
    slew_range:           tuple
    load_range:           tuple

    @property
    def seconds(self):
        """Seconds in one library time unit."""
        return _scale(self.time_unit, "s")

    @property
    def farads(self):
        """Farads in one library load unit."""
        number, unit = self.capacitive_load_unit
        return float(number) * _load_scale(unit)

    @property
    def time_name(self):
        """The library time unit as a table heading writes it, such as ns."""
        number, prefix = _unit(self.time_unit, "s")
        return f"{prefix}s" if number == 1 else f"{number:g}{prefix}s"

    @property
    def load_name(self):
        """The library load unit as a table heading writes it, such as pF."""
        number, unit = self.capacitive_load_unit
        _load_scale(unit)
        name = unit[0].lower() + "F"
        return name if number == 1 else f"{number:g}{name}"

    def ramp(self, slew):
        """Full length of a straight input edge whose table slew is `slew`."""
        span = (self.slew_upper_rise - self.slew_lower_rise) / 100
        return slew * self.slew_derate / span


PREFIXES    = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
LOAD_SCALES = {"ff": 1e-15, "pf": 1e-12}


def _unit(text, base):
    """(number, prefix) of a unit such as 1ns."""
    match = re.fullmatch(r'"?\s*([\d.]+)\s*([munpf]?)' + base + r'\s*"?', str(text))
    if not match:
        raise KitError(f"unknown unit {text!r}")
    return float(match[1]), match[2]


def _scale(text, base):
    number, prefix = _unit(text, base)
    return number * PREFIXES[prefix]


def _load_scale(unit):
    if unit.lower() not in LOAD_SCALES:
        raise KitError(f"unknown capacitive_load_unit {unit!r}")
    return LOAD_SCALES[unit.lower()]


def _unquote(value):
    return str(value).strip('"')


def read_header(path):
    """The library-level attributes of a kit Liberty, read with liberty-parser."""
    path = _need(Path(path))
    text = path.read_text()
    first_cell = re.search(r"^\s*cell\s*\(", text, re.M)
    if not first_cell:
        raise KitError(f"{path}: no cell group, so no header could be cut out")
    library = parse_liberty(text[:first_cell.start()] + "\n}\n")

    def number(name):
        values = library.get_attributes(name)
        if len(values) != 1:
            raise KitError(f"{path}: attribute {name} is missing")
        return float(values[0])

    def text_of(name):
        values = library.get_attributes(name)
        if len(values) != 1:
            raise KitError(f"{path}: attribute {name} is missing")
        return _unquote(values[0])

    load_unit = library.get_attributes("capacitive_load_unit")
    if len(load_unit) != 1:
        raise KitError(f"{path}: attribute capacitive_load_unit is missing")
    conditions = library.get_groups("operating_conditions")
    if len(conditions) != 1:
        raise KitError(f"{path}: expected one operating_conditions group")

    delay_templates = [group for group in library.get_groups("lu_table_template")
                       if _unquote(group.get_attributes("variable_1")[0]) == "input_net_transition"]
    if not delay_templates:
        raise KitError(f"{path}: no delay table template gives the slew and load range")
    template = delay_templates[0]
    slews = [float(v) for v in _unquote(template.get_attributes("index_1")[0][0]).split(",")]
    loads = [float(v) for v in _unquote(template.get_attributes("index_2")[0][0]).split(",")]

    # One ramp length serves both edges only while their slew spans agree
    spans = [number("slew_upper_threshold_pct_rise") - number("slew_lower_threshold_pct_rise"),
             number("slew_upper_threshold_pct_fall") - number("slew_lower_threshold_pct_fall")]
    if spans[0] != spans[1]:
        raise KitError(f"{path}: the rise and fall slew thresholds span {spans[0]}% and {spans[1]}%, "
                       "and edges of unequal spans are not built")

    return Header(
        path=path,
        input_rise=number("input_threshold_pct_rise"), input_fall=number("input_threshold_pct_fall"),
        output_rise=number("output_threshold_pct_rise"), output_fall=number("output_threshold_pct_fall"),
        slew_lower_rise=number("slew_lower_threshold_pct_rise"), slew_lower_fall=number("slew_lower_threshold_pct_fall"),
        slew_upper_rise=number("slew_upper_threshold_pct_rise"), slew_upper_fall=number("slew_upper_threshold_pct_fall"),
        slew_derate=number("slew_derate_from_library"),
        time_unit=text_of("time_unit"), capacitive_load_unit=(float(load_unit[0][0]), str(load_unit[0][1])),
        voltage_unit=text_of("voltage_unit"), current_unit=text_of("current_unit"),
        leakage_power_unit=text_of("leakage_power_unit"),
        nom_voltage=number("nom_voltage"), nom_temperature=number("nom_temperature"), nom_process=number("nom_process"),
        operating_conditions=_unquote(conditions[0].args[0]),
        slew_range=(min(slews), max(slews)), load_range=(min(loads), max(loads)))


# ---- Kit -------------------------------------------------------------------

class Kit:
    def __init__(self, root=None):
        root = root if root is not None else os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set, so the kit can't be found")
        self.pdk_root = Path(root)
        self.root = self.pdk_root / KIT_NAME
        if not self.root.is_dir():
            raise KitError(f"missing kit: {self.root}")
        cells = self.root / "libs.ref/sg13g2_stdcell"
        self.cdl = _need(cells / "cdl/sg13g2_stdcell.cdl")
        self.lef = _need(cells / "lef/sg13g2_stdcell.lef")
        self.liberty_folder = cells / "lib"
        self.models = _need(self.root / "libs.tech/ngspice/models/cornerMOSlv.lib")
        self.spiceinit = _need(self.root / "libs.tech/ngspice/.spiceinit")
        self._cdl_names = None
        self._headers = {}

    # The kit's .spiceinit finds its OSDI models through $PDK_ROOT/$PDK, and
    # the machine sets PDK to another kit, so every run is given both.
    def environment(self, base=None):
        env = dict(os.environ if base is None else base)
        env.update({"PDK": KIT_NAME, "PDK_ROOT": str(self.pdk_root), "OMP_NUM_THREADS": "1"})
        return env

    def confirm_cell(self, name):
        if self._cdl_names is None:
            self._cdl_names = set(re.findall(r"^\.SUBCKT\s+(\S+)", self.cdl.read_text(), re.M | re.I))
        if name not in self._cdl_names:
            raise KitError(f"cell {name} is not in {self.cdl}")

    def liberty(self, stem):
        return _need(self.liberty_folder / f"{stem}.lib")

    def header(self, stem):
        if stem not in self._headers:
            self._headers[stem] = read_header(self.liberty(stem))
        return self._headers[stem]

    def model_sections(self):
        return re.findall(r"^\.LIB\s+(\S+)", self.models.read_text(), re.M | re.I)

    def model_files(self):
        """Every model file that a deck reads, through includes and the OSDI loads."""
        found, waiting = [], [self.models]
        while waiting:
            path = _need(waiting.pop())
            if path in found:
                continue
            found.append(path)
            for name in re.findall(r"^\s*\.include\s+(\S+)", path.read_text(errors="replace"), re.M | re.I):
                waiting.append(path.parent / name.strip("'\""))
        for name in re.findall(r"^osdi\s+'\$PDK_ROOT/\$PDK/(\S+)'", self.spiceinit.read_text(), re.M):
            found.append(_need(self.root / name))
        return sorted(found)

    def area(self, cell):
        """Cell area in square microns, from the kit's LEF SIZE."""
        text = self.lef.read_text()
        match = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
        if not match:
            raise KitError(f"cell {cell} is not in {self.lef}")
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match[1], re.M)
        if not size:
            raise KitError(f"{self.lef}: MACRO {cell} has no SIZE")
        return float(size[1]) * float(size[2])
