# ----------------------------------------------------------------------------
# test_level1_chain.py  The proof's inverter chain in ngspice level 1
# ----------------------------------------------------------------------------

import functools

import pytest

from square_law_reference import rk4
from taucompare.measure import first_crossing
from taucompare.motis.circuit import Conductance
from taucompare.motis.example import GROUND, SUPPLY, inverter_chain, output, read_example
from taucompare.spice import level1
from taucompare.spice.runner import run_deck

PS          = 1e-12
CROSSING_PS = 1.5     # each ngspice crossing against RK4, the architecture's section 8.1
MEASURE_PS  = 0.1     # Python crossing against ngspice .measure, the architecture's Table 7
STAGES      = 4


@functools.cache
def example():
    return read_example()


@pytest.fixture(scope="module")
def chain():
    return inverter_chain(example(), STAGES)


@pytest.fixture(scope="module")
def ran(tmp_path_factory, kit, chain):
    """(measured crossings in ps, run folder) of one fresh level 1 run."""
    folder = tmp_path_factory.mktemp("level1")
    netlist = folder / "chain.sp"
    netlist.write_text(level1.write_netlist(chain, SUPPLY, GROUND))
    deck = level1.build(chain, netlist, SUPPLY, GROUND, example().stop, example().supply / 2)
    results, record = run_deck(deck, folder / "run", kit)
    assert not record["cached"]
    return results[0]["crossing"], folder / "run"


def test_level1_crossings_against_rk4(ran, chain):
    measured, _ = ran
    reference = rk4(chain, example().stop)
    print()
    for stage in range(1, STAGES + 1):
        name = output(stage)
        volts = reference.waves[name]
        wanted = first_crossing(reference.times, volts, example().supply / 2, volts[-1] > volts[0]) / PS
        print(f"{name}: ngspice level 1 {measured[f'{name}_ps']:8.2f} ps, RK4 {wanted:8.2f} ps, "
              f"{measured[f'{name}_ps'] - wanted:+.3f} ps")
        assert abs(measured[f"{name}_ps"] - wanted) <= CROSSING_PS, name


def test_python_crossing_against_measure_of_the_same_run(ran, chain):
    measured, folder = ran
    names = list(chain.capacitance)
    times, waves = level1.read_waves(folder, names)
    print()
    for name in names:
        volts = waves[name]
        found = first_crossing(times, volts, example().supply / 2, volts[-1] > volts[0]) / PS
        print(f"{name}: Python {found:.4f} ps, .measure {measured[f'{name}_ps']:.4f} ps")
        assert abs(found - measured[f"{name}_ps"]) <= MEASURE_PS, name


# ---- Netlist ---------------------------------------------------------------

def test_netlist_gives_k_by_width_over_length(chain):
    lines = level1.write_netlist(chain, SUPPLY, GROUND).splitlines()
    first_n = next(line for line in lines if line.startswith("mmn1 "))
    first_p = next(line for line in lines if line.startswith("mmp1 "))
    width = example().k / level1.KP * level1.LENGTH
    assert first_n.split()[1:5] == ["y1", "in", "0", "0"]
    assert first_p.split()[1:5] == ["y1", "in", "vdd", "vdd"]
    assert f"w={width:.9g}" in first_n and f"l={level1.LENGTH:g}" in first_n
    models = [line for line in lines if line.startswith(".model")]
    assert len(models) == 2
    assert any("nmos" in line and f"vto={example().threshold:g}" in line for line in models)
    assert any("pmos" in line and f"vto={-example().threshold:g}" in line for line in models)
    assert all("gamma=0 lambda=0" in line for line in models)
    assert f"cy1 y1 0 {example().capacitance:.9g}" in lines


def test_netlist_writes_a_conductance_as_its_resistance():
    circuit = inverter_chain(example(), 1)
    circuit.add_device(Conductance("load", output(1), GROUND, 2e-4))
    assert f"rload {output(1)} 0 5000" in level1.write_netlist(circuit, SUPPLY, GROUND).splitlines()


def test_ground_held_away_from_zero_fails(tmp_path):
    circuit = inverter_chain(example(), 1)
    circuit.fixed[GROUND] = (circuit.fixed[GROUND][0], circuit.fixed[GROUND][1] + 0.1)
    with pytest.raises(ValueError, match="ground node gnd"):
        level1.build(circuit, tmp_path / "chain.sp", SUPPLY, GROUND, example().stop, 0.9)


def test_read_waves_fails_on_wrong_columns(tmp_path):
    (tmp_path / level1.WAVES).write_text(" time v(y2)\n 1e-16 1.8\n 2e-16 1.8\n")
    with pytest.raises(ValueError, match="columns"):
        level1.read_waves(tmp_path, ["y1"])


def test_read_waves_fails_on_a_garbled_file(tmp_path):
    (tmp_path / level1.WAVES).write_text(" time v(y1)\n 1e-16 1.8\n 2e-16 garbled\n")
    with pytest.raises(ValueError):
        level1.read_waves(tmp_path, ["y1"])
