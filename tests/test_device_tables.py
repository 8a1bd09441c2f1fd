# ----------------------------------------------------------------------------
# test_device_tables.py  Current tables, their look-up, files and circuits
# ----------------------------------------------------------------------------

import itertools
import re
import string

import numpy as np
import pytest

from conftest import FLOP, LATCH, ROOT, run_plain_deck
from taucompare.motis import kernel, tables
from taucompare.motis.circuit import Circuit, Conductance, Grid, MotisError, TableDevice
from taucompare.motis.devices import DeviceError, Geometry, geometry
from taucompare.motis.solver import Relaxation, simulate
from taucompare.spice.runner import Cache, workers

SMALL  = Grid(low=-0.1, step=0.35, points=5)
NMOS   = Geometry("sg13_lv_nmos", 4.2e-7, 1.3e-7, 1, 1)
PMOS   = Geometry("sg13_lv_pmos", 4.2e-7, 1.3e-7, 1, 1)
STRONG = 10e-6    # A, least current of a strong-inversion check point
WITHIN = 0.01     # share of the direct DC current


def small_cube(seed=17):
    """A cube on SMALL whose entries all differ, so that no corner can stand in for another."""
    cube = np.random.default_rng(seed).uniform(-1e-4, 1e-4, (SMALL.points,) * 3)
    assert len(np.unique(cube)) == cube.size
    return cube


def volts(interval, share, grid=SMALL):
    return grid.low + (interval + share) * grid.step


def by_hand(cube, gate, drain, source):
    """Trilinear interpolation written out: each (interval, share) pair names
    a cell, and each corner is weighted by the volume of the opposite box."""
    (g, fg), (d, fd), (s, fs) = gate, drain, source
    total = 0.0
    for a, b, c in itertools.product((0, 1), repeat=3):
        weight = (fg if a else 1 - fg) * (fd if b else 1 - fd) * (fs if c else 1 - fs)
        total += weight * cube[g + a, d + b, s + c]
    return total


# ---- Look-up ---------------------------------------------------------------

LAST  = SMALL.points - 2
CELLS = {
    "inside on all three axes": ((1, 0.3), (2, 0.6), (0, 0.45)),
    "last gate interval":       ((LAST, 0.7), (1, 0.2), (2, 0.35)),
    "last drain interval":      ((2, 0.15), (LAST, 0.8), (1, 0.55)),
    "last source interval":     ((0, 0.65), (2, 0.4), (LAST, 0.9)),
    "last interval of all":     ((LAST, 0.25), (LAST, 0.5), (LAST, 0.75)),
}


@pytest.mark.parametrize("name", CELLS)
def test_trilinear_off_the_grid_against_the_formula(name):
    cube = small_cube()
    gate, drain, source = CELLS[name]
    current, d_drain, d_source, d_gate, axis = kernel.trilinear(
        cube, SMALL.low, SMALL.step, volts(*gate), volts(*drain), volts(*source))
    assert axis == -1
    assert current == pytest.approx(by_hand(cube, gate, drain, source), rel=1e-12, abs=0)

    # The slope along an axis is the difference across the cell at the other
    # two shares, over one step
    for found, position in ((d_gate, 0), (d_drain, 1), (d_source, 2)):
        ends = []
        for share in (0.0, 1.0):
            shares = [gate, drain, source]
            shares[position] = (shares[position][0], share)
            ends.append(by_hand(cube, *shares))
        assert found == pytest.approx((ends[1] - ends[0]) / SMALL.step, rel=1e-12, abs=0), position


# A voltage 1 nV past an end of one axis, the other two inside
EDGE = 1e-9


@pytest.mark.parametrize("axis", [0, 1, 2], ids=["gate", "drain", "source"])
@pytest.mark.parametrize("end", ["low", "high"])
def test_voltage_just_outside_an_axis_is_clamped_and_named(axis, end):
    cube = small_cube()
    inside = [volts(1, 0.3), volts(2, 0.6), volts(0, 0.45)]
    limit = SMALL.low if end == "low" else SMALL.high
    past = -EDGE if end == "low" else EDGE

    outside = list(inside)
    outside[axis] = limit + past
    current, *_, clamped = kernel.trilinear(cube, SMALL.low, SMALL.step, *outside)
    assert clamped == axis
    at_end = list(inside)
    at_end[axis] = limit
    assert current == pytest.approx(kernel.trilinear(cube, SMALL.low, SMALL.step, *at_end)[0], rel=1e-12)

    within = list(inside)
    within[axis] = limit - past
    assert kernel.trilinear(cube, SMALL.low, SMALL.step, *within)[4] == -1


def pumped_node(cube_current):
    """Node x on the drain of a table device whose current into the drain is
    constant, so x climbs by h I / C = 0.1 V a step from 0.45 V."""
    circuit = Circuit("pump")
    circuit.add_table("t", np.full((SMALL.points,) * 3, cube_current), SMALL)
    circuit.add_node("x", 1e-15, 0.45)
    circuit.add_fixed("g", [0.0], [1.0])
    circuit.add_fixed("gnd", [0.0], [0.0])
    circuit.add_device(TableDevice("m1", gate="g", drain="x", source="gnd", table="t"))
    return circuit


def test_run_within_the_table_range_runs():
    # Step 9 reads x at 1.25 V, inside the top interval
    run = simulate(pumped_node(-1e-4), 1e-12, 9e-12)
    assert run.waves["x"][-1] == pytest.approx(1.35, abs=1e-9)


def test_run_whose_node_leaves_the_table_range_fails_naming_node_and_time():
    # Step 10 reads x at 1.35 V, above the top of 1.3 V
    with pytest.raises(MotisError, match=r"pump: node x at 0\.0100 ns .*1\.35 V lies outside the tables' range "
                                         r"of -0\.1 to 1\.3 V"):
        simulate(pumped_node(-1e-4), 1e-12, 10e-12)


def test_run_whose_node_falls_below_the_table_range_fails_naming_node_and_time():
    # x falls by 0.1 V a step from 0.45 V; step 6 reads it at -0.05 V and step 7 at -0.15 V
    assert simulate(pumped_node(1e-4), 1e-12, 6e-12).waves["x"][-1] == pytest.approx(-0.15, abs=1e-9)
    with pytest.raises(MotisError, match=r"pump: node x at 0\.0070 ns .*-0\.15 V lies outside the tables' range "
                                         r"of -0\.1 to 1\.3 V, and 1 look-ups of the run were clamped"):
        simulate(pumped_node(1e-4), 1e-12, 7e-12)


def test_clamp_record_keeps_the_first_clamp_and_counts_every_one():
    # Steps 7, 8 and 9 each read x below the range, the first at -0.15 V
    with pytest.raises(MotisError, match=r"node x at 0\.0070 ns .*-0\.15 V lies outside .* and 3 look-ups"):
        simulate(pumped_node(1e-4), 1e-12, 9e-12)


def gated_by_a_climbing_node():
    """Node x follows input a, which jumps from 0.45 V to 1.5 V at step 3,
    halfway in each step (h g / C = 1). Node y sits on the drain of a table
    device whose gate is x and whose table holds no current, so that only
    the gate of that device reads x."""
    circuit = Circuit("gated")
    circuit.add_table("t", np.zeros((SMALL.points,) * 3), SMALL)
    circuit.add_node("x", 1e-15, 0.45)
    circuit.add_node("y", 1e-15, 0.45)
    circuit.add_fixed("a", [0.0, 2e-12, 3e-12], [0.45, 0.45, 1.5])
    circuit.add_fixed("gnd", [0.0], [0.0])
    circuit.add_device(Conductance("g", "a", "x", 1e-15 / 1e-12))
    circuit.add_device(TableDevice("m1", gate="x", drain="y", source="gnd", table="t"))
    return circuit


def test_gate_that_leaves_the_table_range_is_named():
    # x reaches 0.975, 1.2375 and 1.36875 V in steps 3, 4 and 5, and y reads it after x moves
    run = simulate(gated_by_a_climbing_node(), 1e-12, 4e-12)
    assert run.waves["x"][-2:] == pytest.approx([0.975, 1.2375], abs=1e-9)
    with pytest.raises(MotisError, match=r"gated: node x at 0\.0050 ns .*1\.369 V lies outside"):
        simulate(gated_by_a_climbing_node(), 1e-12, 5e-12)


def held_gate(volts):
    circuit = pumped_node(0.0)
    circuit.fixed["g"] = (np.array([0.0]), np.array([volts]))
    return circuit


def test_clamp_in_the_relaxation_is_named_at_t_0():
    # A gate held at 1.5 V is read once by the relaxation's one sweep and once by the step
    relaxation = Relaxation(1e-12, 1e-12, 0.05, 1e-6, 10)
    with pytest.raises(MotisError, match=r"pump: node g at 0\.0000 ns .*1\.5 V lies outside .* and 2 look-ups"):
        simulate(held_gate(1.5), 1e-12, 1e-12, relaxation=relaxation)
    with pytest.raises(MotisError, match=r"pump: node g at 0\.0010 ns .*1\.5 V lies outside .* and 1 look-ups"):
        simulate(held_gate(1.5), 1e-12, 1e-12)
    assert simulate(held_gate(SMALL.high), 1e-12, 1e-12, relaxation=relaxation).settled == 1


# ---- Tables of a circuit ---------------------------------------------------

def two_tables(first=-1e-4, second=-2e-4):
    """Two constant cubes on SMALL, stacked, with different currents."""
    return np.stack([np.full((SMALL.points,) * 3, first), np.full((SMALL.points,) * 3, second)])


def tabled(names=("a", "b"), stack=None, reads="b"):
    """Node x of 1 fF at 0.45 V on the drain of one device reading table `reads`."""
    circuit = Circuit("tabled")
    circuit.add_tables(names, two_tables() if stack is None else stack, SMALL)
    circuit.add_node("x", 1e-15, 0.45)
    circuit.add_fixed("g", [0.0], [1.0])
    circuit.add_fixed("gnd", [0.0], [0.0])
    circuit.add_device(TableDevice("m1", gate="g", drain="x", source="gnd", table=reads))
    return circuit


@pytest.mark.parametrize("names, stack", [(("a", "b"), two_tables()), (("b", "a"), two_tables()[::-1].copy())],
                         ids=["a_first", "b_first"])
def test_device_reads_its_named_table_in_either_order(names, stack):
    # Table b drives 0.2 mA into x: h I / C = 0.2 V a step
    run = simulate(tabled(names, stack), 1e-12, 1e-12)
    assert run.waves["x"][-1] == pytest.approx(0.65, abs=1e-9)


def test_circuits_share_the_stack_and_carry_the_grid():
    stack = two_tables()
    found = [tabled(stack=stack).arrays().compiled for _ in range(2)]
    for compiled in found:
        assert compiled.tables is stack
        assert (compiled.table_low, compiled.table_inverse) == (SMALL.low, 1 / SMALL.step)
        assert list(compiled.device_table) == [1]


def test_tables_given_twice_fail():
    circuit = tabled()
    with pytest.raises(MotisError, match="tabled: the tables are given once, and a, b stand already"):
        circuit.add_tables(("c",), two_tables()[:1], SMALL)


def test_table_name_given_twice_fails():
    with pytest.raises(MotisError, match="tabled: a table name stands twice in a, a"):
        tabled(names=("a", "a"))


@pytest.mark.parametrize("stack, named", [
    (two_tables()[:1],                   r"\(2, 5, 5, 5\), not float64 of shape \(1, 5, 5, 5\)"),
    (two_tables()[:, :, :, :4],          r"\(2, 5, 5, 5\), not float64 of shape \(2, 5, 5, 4\)"),
    (two_tables()[0],                    r"\(2, 5, 5, 5\), not float64 of shape \(5, 5, 5\)"),
    (two_tables().astype(np.float32),    r"\(2, 5, 5, 5\), not float32 of shape \(2, 5, 5, 5\)"),
    (two_tables().astype(np.int64),      r"\(2, 5, 5, 5\), not int64 of shape \(2, 5, 5, 5\)"),
    (two_tables().tolist(),              r"\(2, 5, 5, 5\), not list"),
], ids=["one_cube", "short_source_axis", "no_stack_axis", "float32", "integer", "list"])
def test_table_stack_of_another_shape_or_type_fails(stack, named):
    with pytest.raises(MotisError, match=r"tabled: the tables a, b need a float64 array of shape " + named):
        tabled(stack=stack)


@pytest.mark.parametrize("position", [0, 1], ids=["first", "second"])
@pytest.mark.parametrize("value", [np.nan, np.inf, -np.inf], ids=["nan", "inf", "-inf"])
def test_table_with_a_current_that_is_not_finite_is_named(position, value):
    stack = two_tables()
    stack[position, 3, 2, 1] = value
    circuit = Circuit("tabled")
    with pytest.raises(MotisError, match=f"tabled: table {'ab'[position]} holds a current that is not finite"):
        circuit.add_tables(("a", "b"), stack, SMALL)

    # The refused stack leaves no tables behind
    circuit.add_tables(("a", "b"), two_tables(), SMALL)
    assert circuit.tables == {"a": 0, "b": 1}


def test_device_reading_a_table_the_circuit_lacks_fails():
    with pytest.raises(MotisError, match="tabled: device m1 reads table c, which the circuit does not hold"):
        simulate(tabled(reads="c"), 1e-12, 1e-12)


def test_device_reading_a_table_of_a_circuit_without_tables_fails():
    circuit = pumped_node(-1e-4)
    circuit.tables, circuit.stack, circuit.grid = {}, None, None
    with pytest.raises(MotisError, match="pump: device m1 reads table t, which the circuit does not hold"):
        simulate(circuit, 1e-12, 1e-12)


# ---- Grid and deck ---------------------------------------------------------

def test_grid_of_the_study(study, header):
    grid = tables.grid(study.tables, header.nom_voltage)
    assert (grid.low, grid.step, grid.points) == (-0.1, 0.025, 57)
    assert grid.high == pytest.approx(header.nom_voltage + 0.1, abs=1e-12)


def test_deck_is_titled_and_runs_one_thread(tmp_path, kit, study, header):
    path = tables.write_device(tmp_path, NMOS)
    deck = tables.table_deck(NMOS, path, SMALL, kit, study.section, header)
    lines = deck.text.splitlines()
    assert lines[0] == f"Drain current table of {NMOS.name}, bulk on VSS"
    assert "set num_threads=1" in lines
    assert [line for line in lines if line.startswith("alter vs")] == \
        [f"alter vs dc = {volts(source, 0):.6g}" for source in range(SMALL.points)]
    assert "X1 D G S VSS sg13_lv_nmos w=4.2e-07 l=1.3e-07 ng=1 m=1" in path.read_text().splitlines()
    assert "X1 D G S VDD sg13_lv_pmos" in tables.device_text(PMOS)


def test_cube_keeps_the_upper_half_and_exchanges_drain_and_source():
    points = SMALL.points
    printed = small_cube(5)
    results = {source: {f"g{gate}": tuple(printed[gate, :, source]) for gate in range(points)}
               for source in range(points)}
    found = tables.cube(NMOS, results, SMALL)
    for gate, drain, source in itertools.product(range(points), repeat=3):
        expected = printed[gate, drain, source] if drain >= source else -printed[gate, source, drain]
        assert found[gate, drain, source] == expected, (gate, drain, source)


@pytest.mark.parametrize("row", [3, 6], ids=["short row", "long row"])
def test_cube_refuses_a_row_of_another_length(row):
    results = {source: {f"g{gate}": (1e-6,) * SMALL.points for gate in range(SMALL.points)}
               for source in range(SMALL.points)}
    results[2]["g1"] = (1e-6,) * row
    with pytest.raises(DeviceError, match=rf"{NMOS.name}: .*gate step 1 and source step 2"):
        tables.cube(NMOS, results, SMALL)


# ---- Second source ---------------------------------------------------------

# One n and one p geometry of each sample cell, by the kit's device names
CHECKED = {(FLOP, "MN2"): "n", (FLOP, "MP2"): "p", (LATCH, "MN2"): "n", (LATCH, "MP2"): "p"}

# (gate, drain, source) volts, each halfway between grid points, in strong
# inversion: the drain above the source in saturation and in the linear
# region, and below it, where the table holds the exchanged current
BIASES = {"n": ((1.1125, 0.9375, 0.0625), (1.1375, 0.2375, 0.0125), (1.1625, 0.0375, 0.5125)),
          "p": ((0.0875, 1.1625, 0.2875), (0.0625, 1.1875, 0.9625), (0.0375, 0.4125, 1.1875))}

DIRECT = """Direct DC point of ${name}
.lib "${models}" ${section}
.temp ${temperature}
.option reltol=1e-4 abstol=1e-15 vntol=1e-9
vg g 0 ${gate}
vd d 0 ${drain}
vs s 0 ${source}
vb b 0 ${bulk}
X1 d g s b ${model} w=${w} l=${l} ng=${ng} m=${m}
.control
set num_threads=1
op
let id = -i(vd)
echo "direct id=$$&id"
quit
.endc
.end
"""


@pytest.fixture(scope="module")
def checked_tables(tmp_path_factory, kit, study, header, netlists):
    """{(cell, device): (geometry, cube)} built through the project's cache."""
    shapes = {key: geometry(next(device for device in netlists[key[0]].devices if device.name == key[1]))
              for key in CHECKED}
    folder = tmp_path_factory.mktemp("motis")
    grid = tables.grid(study.tables, header.nom_voltage)
    written, _ = tables.build_tables(sorted(set(shapes.values())), grid, kit, study.section, header, folder,
                                     Cache(ROOT / "build" / "cache", kit), folder / "runs", workers(study.workers))
    return grid, {key: (shape, tables.read_table(written[shape], shape, grid)) for key, shape in shapes.items()}


@pytest.mark.parametrize("key", CHECKED, ids=[f"{cell}-{device}" for cell, device in CHECKED])
def test_table_against_a_direct_dc_point(tmp_path, key, kit, study, header, checked_tables):
    grid, found = checked_tables
    shape, cube = found[key]
    assert shape.polarity == CHECKED[key]
    for number, (gate, drain, source) in enumerate(BIASES[shape.polarity]):
        for value in (gate, drain, source):
            share = (value - grid.low) / grid.step % 1
            assert share == pytest.approx(0.5, abs=1e-9), value
        text = string.Template(DIRECT).substitute(
            name=shape.name, models=kit.models, section=study.section, temperature=f"{header.nom_temperature:g}",
            gate=gate, drain=drain, source=source, bulk=0 if shape.polarity == "n" else f"{header.nom_voltage:g}",
            model=shape.model, w=f"{shape.w:.6g}", l=f"{shape.l:.6g}", ng=shape.ng, m=shape.m)
        log = run_plain_deck(tmp_path / f"point{number}", kit, text)
        printed = re.findall(r"^direct id=(\S+)$", log, re.M)
        assert len(printed) == 1, log
        direct = float(printed[0])

        looked_up, *_, axis = kernel.trilinear(cube, grid.low, grid.step, gate, drain, source)
        assert axis == -1
        assert abs(direct) > STRONG, (shape.name, gate, drain, source, direct)
        error = (looked_up - direct) / direct
        print(f"{shape.name} at ({gate}, {drain}, {source}) V: table {looked_up:.6e} A, direct {direct:.6e} A, "
              f"{100 * error:+.3f}%")
        assert abs(error) <= WITHIN, (shape.name, gate, drain, source, looked_up, direct)


# ---- Failed runs -----------------------------------------------------------

FAILING = {
    # The kit's model refuses the width, and the dc analysis aborts
    "width out of bounds": Geometry("sg13_lv_nmos", 1e-9, 1.3e-7, 1, 1),
    # No channel conducts, and the log reports a singular matrix at each sweep
    "no device":           Geometry("sg13_lv_nmos", 4.2e-7, 1.3e-7, 1, 0),
}


@pytest.mark.parametrize("name", FAILING)
def test_failed_dc_run_names_the_geometry_and_leaves_nothing(name, tmp_path, kit, study, header):
    bad = FAILING[name]
    cache = Cache(tmp_path / "cache", kit)
    stale = tables.table_path(tmp_path, study.section, bad)
    stale.parent.mkdir(parents=True)
    stale.write_bytes(b"an earlier table")

    with pytest.raises(DeviceError, match=rf"the DC run of {bad.name} failed") as error:
        tables.build_tables([PMOS, bad], SMALL, kit, study.section, header, tmp_path, cache, tmp_path / "runs", 2)
    assert PMOS.name not in str(error.value).partition(":")[0]
    assert not stale.exists()
    assert not tables.table_path(tmp_path, study.section, PMOS).exists()

    # The clean run of the other geometry is cached, the failed one is not
    decks = {shape: tables.table_deck(shape, tables.device_path(tmp_path, shape), SMALL, kit, study.section, header)
             for shape in (PMOS, bad)}
    assert cache.path(decks[PMOS]).exists()
    assert not cache.path(decks[bad]).exists()
    assert sorted(path.name for path in (tmp_path / "cache").iterdir()) == [cache.path(decks[PMOS]).name]


def test_small_table_builds_and_reads_back(tmp_path, kit, study, header):
    cache = Cache(tmp_path / "cache", kit)
    written, records = tables.build_tables([NMOS], SMALL, kit, study.section, header, tmp_path, cache,
                                           tmp_path / "runs", 1)
    path = written[NMOS]
    assert path == tmp_path / "tables" / study.section / f"{NMOS.name}.npz"
    assert [record["points"] for record in records] == [SMALL.points]
    cube = tables.read_table(path, NMOS, SMALL)

    # Gate and drain at the top, source at the bottom: the device conducts into its drain
    assert cube[-1, -1, 0] > STRONG
    assert cube[-1, 0, -1] == -cube[-1, -1, 0]
    deck = tables.table_deck(NMOS, tables.device_path(tmp_path, NMOS), SMALL, kit, study.section, header)
    with np.load(path) as stored:
        assert str(stored["deck"]) == cache.key(deck)
    assert not list(path.parent.glob("*.part"))


# ---- Table files -----------------------------------------------------------

def written_table(tmp_path, shape=NMOS, grid=SMALL, current=None):
    path = tables.table_path(tmp_path, "mos_tt", NMOS)
    return tables.write_table(path, shape, grid, small_cube() if current is None else current, "0" * 64)


def test_table_file_reads_back(tmp_path):
    path = written_table(tmp_path)
    assert np.array_equal(tables.read_table(path, NMOS, SMALL), small_cube())


def refused(path, grid=SMALL, reason=""):
    with pytest.raises(DeviceError, match=rf"{re.escape(NMOS.name)}: table {re.escape(str(path))} {reason}"):
        tables.read_table(path, NMOS, grid)


def test_missing_table_fails(tmp_path):
    refused(tables.table_path(tmp_path, "mos_tt", NMOS), reason="is missing")


def test_truncated_table_fails(tmp_path):
    path = written_table(tmp_path)
    path.write_bytes(path.read_bytes()[:path.stat().st_size // 2])
    refused(path, reason="is unreadable")


def test_garbled_table_fails(tmp_path):
    path = tables.table_path(tmp_path, "mos_tt", NMOS)
    path.parent.mkdir(parents=True)
    path.write_text("not a table\n")
    refused(path, reason="is unreadable")


@pytest.mark.parametrize("value", [np.nan, np.inf, -np.inf], ids=["nan", "inf", "-inf"])
def test_table_with_a_current_that_is_not_finite_fails(tmp_path, value):
    current = small_cube()
    current[1, 2, 3] = value
    refused(written_table(tmp_path, current=current), reason="holds a current that is not finite")


@pytest.mark.parametrize("grid", [Grid(-0.05, 0.35, 5), Grid(-0.1, 0.3, 5), Grid(-0.1, 0.35, 6)],
                         ids=["low", "step", "points"])
def test_table_of_another_grid_fails(tmp_path, grid):
    refused(written_table(tmp_path), grid=grid, reason="has the grid")


def test_table_of_another_shape_fails(tmp_path):
    refused(written_table(tmp_path, current=small_cube()[:, :, :4]), reason="holds a float64 array of shape")


def test_table_of_another_geometry_fails(tmp_path):
    refused(written_table(tmp_path, shape=PMOS), reason=f"holds the table of {PMOS.name}")


def test_table_without_its_grid_fails(tmp_path):
    path = tables.table_path(tmp_path, "mos_tt", NMOS)
    path.parent.mkdir(parents=True)
    with path.open("wb") as output:
        np.savez(output, current=small_cube(), geometry=np.str_(NMOS.name))
    refused(path, reason="holds no low")


# ---- Command ---------------------------------------------------------------

def test_tables_command_fails_in_one_line(tmp_path, monkeypatch, capsys):
    from taucompare.cli import main

    def fail(*arguments):
        raise DeviceError(f"the DC run of {NMOS.name} failed, so it has no table: made-up failure")
    monkeypatch.setattr(tables, "build_tables", fail)
    assert main(["--build", str(tmp_path), "tables", "--cellset", "sample"]) == 1
    assert capsys.readouterr().err == f"error: the DC run of {NMOS.name} failed, so it has no table: made-up failure\n"
