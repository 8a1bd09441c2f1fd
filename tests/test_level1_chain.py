# ----------------------------------------------------------------------------
# test_level1_chain.py  The proof's inverter chain in ngspice level 1
# ----------------------------------------------------------------------------

import functools
import re
import subprocess

import numpy as np
import pytest

from square_law_reference import rk4
from taucompare.measure import crossings, first_crossing
from test_measure import ON_LEVEL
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


# ngspice's .measure finds no crossing at all in a waveform that starts on
# its level, so that case is compared on its own below (design review, K6).
STARTS_ON_LEVEL = "start_on_the_level"


def measured_crossings(folder, kit, cases):
    """{case: [time of cross=1, cross=2, ...]} by ngspice, for each case's
    samples as PWL corners 1 ps apart, with None where .measure found none."""
    lines, measures = ["* samples on the level"], []
    for number, name in enumerate(cases):
        volts = ON_LEVEL[name][0]
        corners = " ".join(f"{step}p {value}" for step, value in enumerate(volts))
        lines += [f"v{number} n{number} 0 pwl({corners})", f"r{number} n{number} 0 1k"]
        for count in range(1, len(ON_LEVEL[name][1]) + 2):
            measures.append(f"meas tran c{number}_{count} when v(n{number})=0.5 cross={count}")
    lines += [".control", "tran 0.01p 3p 0 0.1p", *measures, "quit", ".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=kit.environment(), capture_output=True,
                         text=True, check=False)
    assert run.returncode == 0, run.stdout + run.stderr
    found = {match[1]: float(match[2]) for match in re.finditer(r"^(c\d+_\d+)\s+=\s+(\S+)", run.stdout, re.M)}
    return {name: [found.get(f"c{number}_{count}") for count in range(1, len(ON_LEVEL[name][1]) + 2)]
            for number, name in enumerate(cases)}


def python_crossings(name):
    volts = np.array(ON_LEVEL[name][0])
    return crossings(np.arange(len(volts)) * PS, volts, 0.5)[0]


def test_crossings_of_samples_on_the_level_against_measure(tmp_path, kit):
    """ngspice must find each crossing that the Python code finds, at the same time, and no further one."""
    cases = [name for name in ON_LEVEL if name != STARTS_ON_LEVEL]
    for name, measured in measured_crossings(tmp_path, kit, cases).items():
        python = python_crossings(name)
        assert None not in measured[:-1], (name, measured)
        assert np.abs(np.array(measured[:-1]) - python).max(initial=0.0) <= MEASURE_PS * PS, name
        assert measured[-1] is None, f"{name}: ngspice finds a crossing at {measured[-1]} s past the Python ones"


def test_measure_misses_the_crossings_of_a_waveform_that_starts_on_the_level(tmp_path, kit):
    measured = measured_crossings(tmp_path, kit, [STARTS_ON_LEVEL])[STARTS_ON_LEVEL]
    assert measured == [None, None]
    assert list(python_crossings(STARTS_ON_LEVEL) / PS) == pytest.approx([2.5], abs=1e-9)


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
