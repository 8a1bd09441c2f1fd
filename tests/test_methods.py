# ----------------------------------------------------------------------------
# test_methods.py  Settings, points and cell models of the methods
# ----------------------------------------------------------------------------

import copy
import dataclasses
import itertools
import math

import pytest

from conftest import FLOP, LATCH, ROOT, run_plain_deck
from sampled_edges import pwl_sources
from taucompare import flow, methods
from taucompare.characterize import delay
from taucompare.characterize.common import CharacterizationError
from taucompare.motis import order
from taucompare.motis.simulator import Motis, Setting
from taucompare.spice.deck import RULE
from taucompare.spice.runner import RESULT

PICOSECOND = 1e-12
MEASURE_PS = 0.1    # Python against ngspice .measure on the same samples, the architecture's Table 7


# ---- Settings --------------------------------------------------------------

def test_settings_of_the_study(study):
    motis = study.motis
    h, eps = motis.default_h_ps * PICOSECOND, motis.default_eps_v
    settings = methods.Settings.of(study)
    assert (settings.cheap, settings.unskipped, settings.iterated) == \
        (Setting("motis", h, eps), Setting("motis", h, 0.0), Setting("ita", h, eps))
    assert settings.reference == Setting("ita", motis.finest_h_ps * PICOSECOND, 0.0)
    assert list(settings.all()) == [settings.cheap, settings.unskipped, settings.iterated, settings.reference]


def test_settings_without_skipping_run_once(study):
    unskipped = dataclasses.replace(study, motis=dataclasses.replace(study.motis, default_eps_v=0.0))
    settings = methods.Settings.of(unskipped)
    assert settings.cheap == settings.unskipped
    assert list(settings.all()) == [settings.cheap, settings.iterated, settings.reference]


# ---- Points ----------------------------------------------------------------

def related_pins(cell):
    return (cell.clock, cell.data) if cell.kind == "latch" else (cell.clock,)


@pytest.mark.parametrize("name", [FLOP, LATCH])
def test_ci_points_are_the_configured_pairs_of_every_arc(name, cells, study, header):
    cell = cells[name]
    chosen = methods.chosen_points(cell, study, header, "ci")
    found = sorted((point.values["slew"], point.values["load"], point.values.get("related_pin", cell.clock))
                   for point in chosen)
    assert found == sorted((slew, load, pin) for (slew, load), pin in
                           itertools.product(study.motis.ci_points, related_pins(cell)))


@pytest.mark.parametrize("name", [FLOP, LATCH])
def test_all_points_are_the_whole_index(name, cells, study, header):
    cell = cells[name]
    chosen = methods.chosen_points(cell, study, header, "all")
    assert len(chosen) == len(study.slews) * len(study.loads) * len(related_pins(cell))
    assert [point.index for point in chosen] == [point.index for point in delay.points(cell, study, header)]


@pytest.mark.parametrize("which", ["some", "CI", "", "al"])
def test_other_word_for_the_points_fails_naming_it(which, cells, study, header):
    with pytest.raises(CharacterizationError, match=f"^points {which!r} are neither all nor ci$"):
        methods.chosen_points(cells[FLOP], study, header, which)


# A load of half the index's least lies outside it, as in the configuration tests
@pytest.mark.parametrize("name", [FLOP, LATCH])
def test_ci_pair_outside_the_index_fails_naming_it(name, cells, study, header):
    outside = (study.slews[0], study.loads[0] / 2)
    changed = dataclasses.replace(study, motis=dataclasses.replace(study.motis,
                                                                   ci_points=(*study.motis.ci_points, outside)))
    with pytest.raises(CharacterizationError, match=f"^{name}: the delay index holds no point at slew "
                                                    f"{outside[0]:g} and load {outside[1]:g} of motis.ci_points$"):
        methods.chosen_points(cells[name], changed, header, "ci")


# ---- Models from the built tables ------------------------------------------
# The tables come through the project's cache under ROOT/build, which CI
# fills before the tests, so that a rebuild is quick.

@pytest.fixture(scope="module")
def setup():
    found = flow.Setup(ROOT / "config" / "sg13g2_tt.toml", ROOT / "build")
    methods.build_tables(found, found.study.cellset("sample"))
    return found


@pytest.fixture(scope="module")
def models(setup):
    lines = []
    cells = [setup.cells[name] for name in setup.study.cellset("sample")]
    return methods.cell_models(setup, cells, lines.append), lines


def test_cell_models_print_each_order_and_carry_it(setup, models):
    found, lines = models
    assert sorted(found) == sorted(setup.study.cellset("sample"))
    printed = []
    for name in setup.study.cellset("sample"):
        cell, netlist = setup.cells[name], setup.netlists[name]
        nodes = order.node_order(netlist, (cell.clock, cell.data), tuple(cell.held))
        printed += order.render(nodes, name)
        assert found[name].order == tuple(nodes.nodes)
        assert found[name].vdd == setup.header.nom_voltage
        assert all(farads > 0 for farads in found[name].capacitance.values())
    assert lines == printed


def replay(folder, kit, times, waves, measures):
    """ngspice's values of some measures on waveforms given as PWL corners, one corner a sample."""
    sources = pwl_sources(times, waves)
    text = "\n".join(["* MOTIS waveforms replayed for their delay measures", RULE, *sources, ".control",
                      "set num_threads=1", f"tran 1p {times[-1]:.9e} 0 1p", measures, "quit", ".endc", ".end", ""])
    log = run_plain_deck(folder, kit, text)
    found = {}
    for line in log.splitlines():
        match = RESULT.match(line.strip())
        if match:
            found[match[2]] = {word.split("=")[0]: float(word.split("=")[1]) for word in match[3].split()}
    return found


def test_python_crossings_of_a_motis_run_against_measure(tmp_path, setup, models, thresholds):
    cell = setup.cells[FLOP]
    point = methods.chosen_points(cell, setup.study, setup.header, "ci")[0]
    simulator = Motis(methods.Settings.of(setup.study).cheap, models[0], thresholds, setup.study)
    run, _ = simulator.run(cell, point, cell.outputs)

    pins = sorted({spec.reference for spec in point.specs} | {spec.output for spec in point.specs})
    theirs = replay(tmp_path / "replay", setup.kit, run.times, {pin: run.waves[pin] for pin in pins},
                    "\n".join(spec.deck(point.index, thresholds) for spec in point.specs))
    assert sorted(theirs) == sorted(point.tags)
    for spec in point.specs:
        ours = spec.evaluate(run.times, run.waves, thresholds)
        print(f"\n{spec.tag}: Python {ours}\n{' ' * len(spec.tag)}  ngspice {theirs[spec.tag]}")
        assert set(ours) == set(theirs[spec.tag]) == {"end", "peak", "delay_ps", "slew_ps"}
        for key in ("delay_ps", "slew_ps"):
            assert abs(ours[key] - theirs[spec.tag][key]) <= MEASURE_PS, (spec.tag, key)
        for key in ("end", "peak"):
            assert ours[key] == pytest.approx(theirs[spec.tag][key], abs=1e-5), (spec.tag, key)


# ---- Bad input of the setup, hold and tau runs -----------------------------

def test_a_step_that_ita_leaves_unsettled_names_cell_edge_method_h_and_eps(setup, models):
    found, _ = models
    study = dataclasses.replace(setup.study, ita=dataclasses.replace(setup.study.ita, max_sweeps=2))
    local = copy.copy(setup)
    local.study = study
    arcs = [arc for arc in methods.constraint_arcs([setup.cells[FLOP]], study, "ci") if arc.rising]
    with pytest.raises(CharacterizationError) as error:
        methods.search_constraints(Setting("ita", 1e-12, 1e-6), found, arcs, local, lambda line: None)
    for word in (FLOP, "D setup_rising rise_constraint", "(ita h 1 ps eps 1e-06 V)", "after 2 sweeps of the step"):
        assert word in str(error.value)


@pytest.mark.parametrize("setting, complaint", [
    (("motis", 1e-12, -1e-6), "skip threshold -1e-06 V is not a finite number of 0 or more"),
    (("ita", 1e-12, math.nan), "skip threshold nan V is not a finite number of 0 or more"),
    (("motis", 0.7e-12, 1e-6), "does not divide the metastability window of 3 ns"),
])
def test_a_bad_tau_setting_fails_before_any_run_by_edge(setup, models, setting, complaint):
    found, _ = models
    cells = [setup.cells[FLOP]]
    with pytest.raises(CharacterizationError) as error:
        methods.measure_tau(setting, found, cells, setup, lambda line: None)
    assert complaint in str(error.value)
    assert f"{FLOP} D rise" in str(error.value) and f"{FLOP} D fall" in str(error.value)


def test_ci_times_tau_by_the_searched_settings_and_all_adds_the_unskipped_and_the_reference(study):
    settings = methods.Settings.of(study)
    assert list(settings.searched()) == [settings.cheap, settings.iterated]
    assert list(settings.timed("ci")) == [settings.cheap, settings.iterated]
    assert list(settings.timed("all")) == [settings.cheap, settings.unskipped, settings.iterated, settings.reference]
    with pytest.raises(CharacterizationError, match="'some' are neither all nor ci"):
        settings.timed("some")
