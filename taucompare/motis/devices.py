# ----------------------------------------------------------------------------
# devices.py  Device geometries of the cells
# ----------------------------------------------------------------------------

import dataclasses

from ..netlist import MODELS, RAILS

POLARITY = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
BULK     = {"n": "VSS", "p": "VDD"}    # the rail that each kind's bulk must sit on


class DeviceError(ValueError):
    """A device that the tables can't serve, named by cell and device."""


@dataclasses.dataclass(frozen=True, order=True)
class Geometry:
    """Everything that the kit's instance line sets for one transistor."""

    model: str
    w:     float    # m
    l:     float    # m
    ng:    int
    m:     int

    @property
    def polarity(self):
        return POLARITY[self.model]

    @property
    def bulk(self):
        return BULK[self.polarity]

    @property
    def name(self):
        return (f"{self.model}_w{round(self.w * 1e9)}n_l{round(self.l * 1e9)}n_ng{self.ng}_m{self.m}")


def geometry(device):
    return Geometry(device.model, device.w, device.l, device.ng, device.m)


def geometries(netlists):
    """The sorted geometries of some cells, each device's bulk checked against its rail."""
    found = set()
    for netlist in netlists:
        for device in netlist.devices:
            if device.model not in MODELS:
                raise DeviceError(f"{netlist.name}: device {device.name} has model {device.model}, which has no table")
            shape = geometry(device)
            if device.bulk != shape.bulk or device.bulk not in RAILS:
                raise DeviceError(f"{netlist.name}: device {device.name} has its bulk on {device.bulk}, where the "
                                  f"tables hold {shape.model} with its bulk on {shape.bulk}")
            found.add(shape)
    return sorted(found)
