# ----------------------------------------------------------------------------
# test_netlist.py  CDL reader and ngspice subcircuit writer
# ----------------------------------------------------------------------------

import dataclasses
import re

import pytest

from conftest import CASES, FIXTURES
from taucompare.netlist import Device, Netlist, NetlistError, check_loop, number, reaches, read_cdl, write_spice

FIVE = ("sg13g2_dfrbp_1", "sg13g2_dfrbpq_2", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1")


@pytest.fixture(scope="module")
def five():
    return read_cdl(FIXTURES / "sg13g2_five.cdl")


# ---- Reader ----------------------------------------------------------------

def test_fixture_reads_as_kit_file(kit, five):
    assert five == read_cdl(kit.cdl, FIVE)


PORTS = {
    # cell               devices  ports
    "sg13g2_dfrbp_1":    (34,     ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS")),
    "sg13g2_dfrbpq_2":   (32,     ("Q", "CLK", "D", "RESET_B", "VDD", "VSS")),
    "sg13g2_sdfbbp_1":   (48,     ("Q", "Q_N", "CLK", "D", "RESET_B", "SCD", "SCE", "SET_B", "VDD", "VSS")),
    "sg13g2_dlhq_1":     (18,     ("Q", "D", "GATE", "VDD", "VSS")),
    "sg13g2_dllrq_1":    (20,     ("Q", "D", "GATE_N", "RESET_B", "VDD", "VSS")),
}


@pytest.mark.parametrize("cell", PORTS)
def test_device_count_and_ports(five, cell):
    count, ports = PORTS[cell]
    assert len(five[cell].devices) == count
    assert five[cell].ports == ports


def test_nmos_and_pmos_are_half_each(five):
    for netlist in five.values():
        models = [device.model for device in netlist.devices]
        assert models.count("sg13_lv_nmos") == models.count("sg13_lv_pmos") == len(models) // 2


DEVICES = [
    # cell               device  model            d      g          s        b      W        L        ng
    ("sg13g2_dfrbp_1",   "MP14", "sg13_lv_pmos",  "Q_N", "net5",    "VDD",   "VDD", 1.12e-6, 130e-9, 1),
    ("sg13g2_dfrbpq_2",  "MN15", "sg13_lv_nmos",  "Q",   "net1",    "VSS",   "VSS", 1.48e-6, 130e-9, 2),
    ("sg13g2_dlhq_1",    "MN2",  "sg13_lv_nmos",  "Db",  "D",       "VSS",   "VSS", 550e-9,  130e-9, 1),
    ("sg13g2_dlhq_1",    "MP4",  "sg13_lv_pmos",  "net4", "GATE_B", "qint",  "VDD", 1.0e-6,  130e-9, 1),
]


@pytest.mark.parametrize("cell, name, model, drain, gate, source, bulk, w, l, ng", DEVICES,
                         ids=[f"{case[0]}-{case[1]}" for case in DEVICES])
def test_device_fields(five, cell, name, model, drain, gate, source, bulk, w, l, ng):
    device = next(device for device in five[cell].devices if device.name == name)
    assert (device.model, device.terminals, device.ng, device.m) == (model, (drain, gate, source, bulk), ng, 1)
    assert device.w == pytest.approx(w, rel=1e-12, abs=0)
    assert device.l == pytest.approx(l, rel=1e-12, abs=0)


def test_nets_start_with_ports(five):
    netlist = five["sg13g2_dlhq_1"]
    assert netlist.nets[:len(netlist.ports)] == netlist.ports
    assert {"qint", "qint_b", "GATE_B", "GATE_BB"} <= set(netlist.nets)


def test_spice_numbers():
    assert number("420.00n") == pytest.approx(420e-9, rel=1e-6, abs=0)
    assert number("1.12u") == pytest.approx(1.12e-6, rel=1e-6, abs=0)
    assert number("2meg") == pytest.approx(2e6)
    with pytest.raises(ValueError):
        number("1.12q")


# ---- Writer ----------------------------------------------------------------

def test_written_devices_are_x_instances(five):
    text = write_spice(five["sg13g2_dfrbp_1"], FIXTURES / "sg13g2_five.cdl")
    devices = [line for line in text.splitlines() if line[:1] not in ("*", ".") and line]
    assert len(devices) == 34
    assert all(re.match(r"X(MN|MP)\d+ ", line) for line in devices)


@pytest.mark.parametrize("cell", FIVE)
def test_written_text_reads_back(tmp_path, five, cell):
    path = tmp_path / f"{cell}.sp"
    path.write_text(write_spice(five[cell], FIXTURES / "sg13g2_five.cdl"))
    back = read_cdl(path)[cell]
    assert back.ports == five[cell].ports
    assert [device.name for device in back.devices] == ["X" + device.name for device in five[cell].devices]
    assert [dataclasses.replace(device, name=device.name[1:]) for device in back.devices] == list(five[cell].devices)


# ---- Broken inputs ---------------------------------------------------------

BROKEN = [
    # file                      message
    ("garbled.cdl",             r"garbled\.cdl:7: .*MP0"),
    ("unknown_model.cdl",       r"unknown_model\.cdl:6: unknown model sg13_hv_nmos"),
    ("unknown_parameter.cdl",   r"unknown_parameter\.cdl:7: unknown parameter ad=0\.2p"),
    ("missing_ends.cdl",        r"missing_ends\.cdl:5: \.SUBCKT tc_inverter has no \.ENDS"),
    ("nested_subckt.cdl",       r"nested_subckt\.cdl:7: .*tc_inverter"),
    ("outside_subckt.cdl",      r"outside_subckt\.cdl:9: "),
    ("fractional_fingers.cdl",  r"fractional_fingers\.cdl:6: ng of MN0"),
    ("zero_width.cdl",          r"zero_width\.cdl:6: w of MN0"),
    ("garbled_number.cdl",      r"garbled_number\.cdl:6: w of MN0"),
]


@pytest.mark.parametrize("name, message", BROKEN, ids=[case[0] for case in BROKEN])
def test_broken_cdl_names_line(name, message):
    with pytest.raises(NetlistError, match=message):
        read_cdl(CASES / name)


def test_missing_cell_fails_naming_it():
    with pytest.raises(NetlistError, match="sg13g2_nocell_1"):
        read_cdl(FIXTURES / "sg13g2_five.cdl", ["sg13g2_dfrbp_1", "sg13g2_nocell_1"])


# ---- Loop pair -------------------------------------------------------------

@pytest.mark.parametrize("cell", FIVE)
def test_configured_loop_reaches_both_ways(netlists, cells, cell):
    first, second = cells[cell].loop
    assert reaches(netlists[cell], first, second)
    assert reaches(netlists[cell], second, first)


def transistor(name, drain, gate, source):
    model, bulk = ("sg13_lv_pmos", "VDD") if name.startswith("MP") else ("sg13_lv_nmos", "VSS")
    return Device(name, model, drain, gate, source, bulk, 1e-6, 130e-9, 1, 1)


# B is driven from A by a clocked inverter, and A from B by a plain one
CLOCKED = Netlist("tc_clocked", ("A", "B", "CLK", "CLK_B", "SPARE", "VDD", "VSS"), (
    transistor("MP0", "up", "A", "VDD"),
    transistor("MP1", "B", "CLK_B", "up"),
    transistor("MN1", "B", "CLK", "down"),
    transistor("MN0", "down", "A", "VSS"),
    transistor("MP2", "A", "B", "VDD"),
    transistor("MN2", "A", "B", "VSS"),
))

# A pulls X to VSS, and B sits on another device at VSS, so only the rail joins them
RAIL = Netlist("tc_rail", ("A", "B", "C", "VDD", "VSS"), (
    transistor("MN0", "X", "A", "VSS"),
    transistor("MN1", "B", "C", "VSS"),
    transistor("MP0", "B", "C", "VDD"),
    transistor("MP2", "A", "B", "VDD"),
    transistor("MN2", "A", "B", "VSS"),
))


def test_loop_through_a_channel_chain_passes():
    assert reaches(CLOCKED, "A", "B")
    assert check_loop(CLOCKED, ["A", "B"]) == ("A", "B")


def test_path_through_a_rail_fails():
    assert not reaches(RAIL, "A", "B")
    with pytest.raises(NetlistError, match="loop net A does not reach B .*tc_rail"):
        check_loop(RAIL, ["A", "B"])


def test_rails_are_an_argument():
    assert reaches(RAIL, "A", "B", rails=("VDD",))


@pytest.mark.parametrize("pair, message", [
    (["A", "SPARE"], "loop net SPARE is not a net of any device of tc_clocked"),
    (["NONE", "B"],  "loop net NONE is not a net of any device of tc_clocked"),
    (["A", "A"],     "loop names A twice"),
], ids=["port_only", "absent", "twice"])
def test_loop_pair_fails_naming_the_net(pair, message):
    with pytest.raises(NetlistError, match=message):
        check_loop(CLOCKED, pair)
