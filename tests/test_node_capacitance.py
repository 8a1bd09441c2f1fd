# ----------------------------------------------------------------------------
# test_node_capacitance.py  Terminal charges, node sums and their files
# ----------------------------------------------------------------------------

import math
import re

import pytest
from liberty.parser import parse_liberty

from conftest import CASES, FLOP, LATCH, ROOT
from taucompare.kit import read_header
from taucompare.motis import charges, tables
from taucompare.motis.devices import DeviceError, Geometry, geometries
from taucompare.netlist import Device, Netlist
from taucompare.spice.runner import Cache, run_deck, workers

FF         = 1e-15
LIBRARY    = ROOT / "lib" / "sample" / "taucompare_tt_1p20V_25C.lib"
PIN_BOUND  = 0.20    # node sum against the Liberty pin capacitance
HAND_BOUND = 0.01    # charge method against the plain netlist's capacitors
NMOS       = Geometry("sg13_lv_nmos", 4.2e-7, 1.3e-7, 1, 1)
PMOS       = Geometry("sg13_lv_pmos", 8.4e-7, 1.3e-7, 1, 1)


# ---- Charge method by hand -------------------------------------------------

PLAIN = {"D": 2.5 * FF, "G": 3.5 * FF, "S": 5.0 * FF}


def test_charge_method_recovers_the_plain_capacitors(tmp_path, kit, study, header):
    netlist = Netlist("charge_plain", tables.PORTS, ())
    chosen = charges.points(study.tables)
    deck = charges.charge_deck(netlist, CASES / "charge_plain.sp", chosen, kit, study.section, header)
    results, _ = run_deck(deck, tmp_path / "run", kit)
    found = charges.reduce("charge_plain", chosen, results, header.nom_voltage)
    print(", ".join(f"{terminal} {found[terminal] / FF:.4f} fF against {PLAIN[terminal] / FF:g} fF"
                    for terminal in PLAIN))
    assert found == pytest.approx(PLAIN, rel=HAND_BOUND)

    # R1 draws V / R over each ramp of D, (VDD / 2) T / R in all, on both ramps
    vdd, ramp = header.nom_voltage, study.tables.charge_ramp_ns * 1e-9
    conducted = vdd / 2 * ramp / 20e3
    for point in chosen[:4]:
        values = results[point.index][point.tags[0]]
        assert point.values["terminal"] == "D"
        assert values["rise_fc"] * FF == pytest.approx(-(PLAIN["D"] * vdd + conducted), rel=HAND_BOUND)
        assert values["fall_fc"] * FF == pytest.approx(PLAIN["D"] * vdd - conducted, rel=HAND_BOUND)


def test_points_swing_each_terminal_with_the_others_at_each_rail_pair(study):
    chosen = charges.points(study.tables)
    assert [point.tags[0] for point in chosen] == [
        "D_G0_S0", "D_G0_S1", "D_G1_S0", "D_G1_S1", "G_D0_S0", "G_D0_S1", "G_D1_S0", "G_D1_S1",
        "S_D0_G0", "S_D0_G1", "S_D1_G0", "S_D1_G1"]
    ramp, settle = study.tables.charge_ramp_ns * 1e-9, study.tables.charge_settle_ns * 1e-9
    for point in chosen:
        swung = point.stimulus.source(point.values["terminal"])
        assert [(edge.start, edge.ramp, edge.level) for edge in swung.edges] == \
            [(settle, ramp, 1), (2 * settle + ramp, ramp, 0)]
        assert point.stimulus.stop == pytest.approx(3 * settle + 2 * ramp)
        for pin, level in point.values["held"].items():
            assert point.stimulus.source(pin).initial == level and not point.stimulus.source(pin).edges


def made_up_results(chosen, runs, vdd):
    """Printed charges of each point from (farads, conducted coulombs) by tag."""
    found = {}
    for point in chosen:
        farads, conducted = runs[point.tags[0]]
        found[point.index] = {point.tags[0]: {"rise_fc": -(farads * vdd + conducted) / FF,
                                              "fall_fc": (farads * vdd - conducted) / FF}}
    return found


UNEQUAL = (10e-15, 0.0, -4e-15, 7e-15)    # coulombs conducted in the four runs of a terminal


def runs_of(chosen, d_runs, conducted=UNEQUAL):
    """(farads, conducted coulombs) of each run, G at 1 fF and S at 2 fF."""
    values = [*d_runs, 1.0, 1.0, 1.0, 1.0, 2.0, 2.0, 2.0, 2.0]
    return {point.tags[0]: (value * FF, conducted[number % 4])
            for number, (point, value) in enumerate(zip(chosen, values))}


def made_up(study, header, d_runs, conducted=UNEQUAL):
    chosen = charges.points(study.tables)
    return chosen, made_up_results(chosen, runs_of(chosen, d_runs, conducted), header.nom_voltage)


def test_reduce_is_the_mean_of_the_four_runs(study, header):
    chosen, results = made_up(study, header, (1.0, 2.0, 3.0, 6.0))
    found = charges.reduce("made_up", chosen, results, header.nom_voltage)
    assert found == pytest.approx({"D": 3.0 * FF, "G": 1.0 * FF, "S": 2.0 * FF}, rel=1e-9)


# Runs that conduct equal charges make a mean of exactly zero
MEANS = {"zero mean":               ((1.0, -1.0, 2.0, -2.0),    (5e-15,) * 4, False),
         "mean just above zero":    ((1.0, -1.0, 2.0, -1.999),  UNEQUAL,      True),
         "mean just below zero":    ((-1.0, -1.0, -1.0, 2.999), UNEQUAL,      False),
         "one run lifts the mean":  ((-1.0, -1.0, -1.0, 3.001), UNEQUAL,      True),
         "one run lowers the mean": ((1.0, 1.0, 1.0, -3.001),   UNEQUAL,      False)}


@pytest.mark.parametrize("name", MEANS)
def test_terminal_whose_mean_is_not_positive_fails_naming_geometry_and_terminal(study, header, name):
    d_runs, conducted, passes = MEANS[name]
    chosen, results = made_up(study, header, d_runs, conducted)
    if passes:
        assert charges.reduce("made_up", chosen, results, header.nom_voltage)["D"] > 0
        return
    with pytest.raises(DeviceError, match=r"made_up: terminal D has capacitance .* F, which is not positive"):
        charges.reduce("made_up", chosen, results, header.nom_voltage)


@pytest.mark.parametrize("key", ["rise_fc", "fall_fc"])
def test_run_missing_a_charge_fails_naming_geometry_and_terminal(study, header, key):
    chosen, results = made_up(study, header, (1.0, 1.0, 1.0, 1.0))
    del results[5]["G_D0_S1"][key]
    with pytest.raises(DeviceError, match=rf"made_up: terminal G run G_D0_S1 printed no {key}"):
        charges.reduce("made_up", chosen, results, header.nom_voltage)


# ---- Second source ---------------------------------------------------------

@pytest.fixture(scope="module")
def sample_capacitances(tmp_path_factory, kit, study, header, netlists):
    """{geometry: {terminal: F}} of every geometry of the sample cells, built through the project's cache."""
    folder = tmp_path_factory.mktemp("motis")
    shapes = geometries([netlists[FLOP], netlists[LATCH]])
    found, path, _ = charges.build_capacitances(shapes, kit, study.section, header, study.tables, folder,
                                                Cache(ROOT / "build" / "cache", kit), folder / "runs",
                                                workers(study.workers))
    assert charges.read_capacitances(path, shapes) == found
    return found


@pytest.mark.parametrize("cell, pin", [(FLOP, "D"), (FLOP, "CLK"), (LATCH, "D"), (LATCH, "GATE")])
def test_pin_node_capacitance_against_the_liberty(cell, pin, netlists, sample_capacitances):
    nodes = charges.node_capacitances(netlists[cell], sample_capacitances, {}, ())
    library = parse_liberty(LIBRARY.read_text())
    group = library.get_group("cell", cell).get_group("pin", pin)
    liberty = float(group["capacitance"]) * read_header(LIBRARY).farads
    error = (nodes[pin] - liberty) / liberty
    print(f"{cell} {pin}: node sum {nodes[pin] / FF:.4f} fF, Liberty {liberty / FF:.4f} fF, {100 * error:+.1f}%")
    assert abs(error) <= PIN_BOUND, (cell, pin, nodes[pin], liberty)


# ---- Node sums -------------------------------------------------------------

# Distinct values on every terminal, so a terminal counted on the wrong net shows
TERMINALS = {NMOS: {"D": 1e-15, "G": 2e-15, "S": 3e-15}, PMOS: {"D": 5e-15, "G": 7e-15, "S": 11e-15}}


def device(name, shape, drain, gate, source, bulk=None):
    return Device(name, shape.model, drain, gate, source, bulk or shape.bulk, shape.w, shape.l, shape.ng, shape.m)


def two_stages(*extra, ports=("IN", "OUT", "VDD", "VSS")):
    """IN drives an inverter onto mid, and mid an inverter onto OUT whose n
    side is a stack through x."""
    return Netlist("two_stages", ports, (
        device("MN1", NMOS, "mid", "IN", "VSS"), device("MP1", PMOS, "mid", "IN", "VDD"),
        device("MN2", NMOS, "OUT", "IN", "x"), device("MN3", NMOS, "x", "mid", "VSS"),
        device("MP2", PMOS, "OUT", "mid", "VDD"), *extra))


def test_node_sums_by_hand():
    found = charges.node_capacitances(two_stages(), TERMINALS, {"OUT": 4 * FF}, ("IN",))
    expected = {"OUT": (1 + 5 + 4) * FF, "mid": (1 + 5 + 2 + 7) * FF, "x": (3 + 1) * FF}
    assert found == pytest.approx(expected, rel=1e-12)
    assert list(found) == ["OUT", "mid", "x"]


def test_input_pin_sums_as_any_node_when_not_fixed():
    found = charges.node_capacitances(two_stages(), TERMINALS, {}, ())
    assert found["IN"] == pytest.approx((2 + 7 + 2) * FF, rel=1e-12)
    assert "VDD" not in found and "VSS" not in found


@pytest.mark.parametrize("netlist, node", [(two_stages(ports=("IN", "OUT", "NC", "VDD", "VSS")), "NC"),
                                           (two_stages(device("MN4", NMOS, "VSS", "IN", "VSS", "well")), "well")],
                         ids=["unwired port", "bulk only"])
def test_node_on_no_device_terminal_fails_naming_cell_and_node(netlist, node):
    with pytest.raises(DeviceError, match=rf"two_stages: node {node} is on no drain, gate or source"):
        charges.node_capacitances(netlist, TERMINALS, {}, ("IN",))


@pytest.mark.parametrize("source, passes", [(-1 * FF, False), (-1 * FF + 1e-21, True), (-2 * FF, False)],
                         ids=["zero", "just above zero", "negative"])
def test_node_whose_sum_is_not_positive_fails_naming_cell_and_node(source, passes):
    # x holds MN2's source and MN3's drain
    terminals = {NMOS: {"D": 1e-15, "G": 2e-15, "S": source}, PMOS: TERMINALS[PMOS]}
    if passes:
        assert charges.node_capacitances(two_stages(), terminals, {}, ("IN",))["x"] > 0
        return
    with pytest.raises(DeviceError, match=r"two_stages: node x has capacitance .* F, which is not positive"):
        charges.node_capacitances(two_stages(), terminals, {}, ("IN",))


@pytest.mark.parametrize("load, passes", [(0.0, True), (-1e-21, False), (math.nan, False), (math.inf, False),
                                          (True, False), ("4f", False)])
def test_load_must_be_a_number_of_zero_or_more(load, passes):
    if passes:
        found = charges.node_capacitances(two_stages(), TERMINALS, {"OUT": load}, ("IN",))
        assert found["OUT"] == pytest.approx(6 * FF, rel=1e-12)
        return
    with pytest.raises(DeviceError, match=r"two_stages: load .* F on node OUT is not a number of 0 or more"):
        charges.node_capacitances(two_stages(), TERMINALS, {"OUT": load}, ("IN",))


@pytest.mark.parametrize("net", ["IN", "VDD", "Q"])
def test_load_on_no_solved_node_fails_naming_it(net):
    with pytest.raises(DeviceError, match=rf"two_stages: load on {net}, which is not a solved node"):
        charges.node_capacitances(two_stages(), TERMINALS, {net: 1 * FF}, ("IN",))


def test_fixed_node_that_is_no_net_fails_naming_it():
    with pytest.raises(DeviceError, match=r"two_stages: fixed node in is not a net of the cell"):
        charges.node_capacitances(two_stages(), TERMINALS, {}, ("in",))


def test_device_of_a_geometry_without_capacitances_fails_naming_it():
    with pytest.raises(DeviceError, match=rf"two_stages: device MP1 has the geometry {PMOS.name}"):
        charges.node_capacitances(two_stages(), {NMOS: TERMINALS[NMOS]}, {}, ("IN",))


# ---- Capacitance files -----------------------------------------------------

def written_file(tmp_path):
    path = charges.capacitance_path(tmp_path, "mos_tt")
    return charges.write_capacitances(path, TERMINALS, {NMOS: "1" * 64, PMOS: "2" * 64})


def test_capacitance_file_reads_back(tmp_path):
    path = written_file(tmp_path)
    assert charges.read_capacitances(path, [PMOS, NMOS]) == TERMINALS
    assert not list(path.parent.glob("*.part"))


def edited(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


def nmos_row(path):
    return next(line for line in path.read_text().splitlines() if line.startswith(NMOS.name))


GARBLED = {
    "other columns":      (lambda path: edited(path, "drain_farads", "drain_fF"), "does not start with the columns"),
    "short row":          (lambda path: edited(path, nmos_row(path), nmos_row(path).rpartition(",")[0]),
                           "has 9 fields, not 10"),
    "row given twice":    (lambda path: edited(path, nmos_row(path), nmos_row(path) + "\n" + nmos_row(path)),
                           f"names {NMOS.name} a second time"),
    "not a number":       (lambda path: edited(path, "2e-15", "2fF"), "holds a field that is not a number"),
    "not finite":         (lambda path: edited(path, "2e-15", "nan"), "terminal G has capacitance nan F"),
    "zero":               (lambda path: edited(path, "3e-15", "0.0"), "terminal S has capacitance 0 F"),
    "negative":           (lambda path: edited(path, "1e-15", "-1e-15"), "terminal D has capacitance -1e-15 F"),
    "other width":        (lambda path: edited(path, "4.2e-07", "4.3e-07"), "describes"),
    "other model":        (lambda path: edited(path, ",sg13_lv_nmos,", ",sg13_lv_pmos,"), "describes"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_capacitance_file_fails_naming_the_path(tmp_path, name):
    damage, reason = GARBLED[name]
    path = damage(written_file(tmp_path))
    with pytest.raises(DeviceError, match=re.escape(str(path)) + ".*" + re.escape(reason)):
        charges.read_capacitances(path, [NMOS, PMOS])


def test_capacitance_file_missing_a_geometry_fails_naming_it(tmp_path):
    path = charges.write_capacitances(charges.capacitance_path(tmp_path, "mos_tt"), {PMOS: TERMINALS[PMOS]},
                                      {PMOS: "2" * 64})
    with pytest.raises(DeviceError, match=rf"{NMOS.name}: capacitance file {re.escape(str(path))} holds no row"):
        charges.read_capacitances(path, [NMOS, PMOS])


@pytest.mark.parametrize("content", [None, b"", b"\xff\xfe\x00garbage"], ids=["missing", "empty", "not text"])
def test_missing_or_unreadable_capacitance_file_fails_naming_the_path(tmp_path, content):
    path = charges.capacitance_path(tmp_path, "mos_tt")
    if content is not None:
        path.parent.mkdir(parents=True)
        path.write_bytes(content)
    with pytest.raises(DeviceError, match=rf"capacitance file {re.escape(str(path))} "):
        charges.read_capacitances(path, [NMOS])


def test_failed_charge_run_names_the_geometry_and_leaves_nothing(tmp_path, kit, study, header):
    bad = Geometry("sg13_lv_nmos", 1e-9, 1.3e-7, 1, 1)
    cache = Cache(tmp_path / "cache", kit)
    stale = written_file(tmp_path)
    with pytest.raises(DeviceError, match=rf"the charge run of {bad.name} failed"):
        charges.build_capacitances([bad], kit, study.section, header, study.tables, tmp_path, cache,
                                   tmp_path / "runs", 1)
    assert not stale.exists()
    assert not (tmp_path / "cache").exists() or not any((tmp_path / "cache").iterdir())
