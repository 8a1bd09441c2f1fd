# ----------------------------------------------------------------------------
# test_motis_loop.py  Second sources of MOTIS setup, hold and tau
# ----------------------------------------------------------------------------
# The tables come through the project's cache under ROOT/build, which CI
# fills before the tests, so that a rebuild is quick. Each test prints its
# figures, so that `pytest -s` gives them.

import pytest

from conftest import FLOP, LATCH, ROOT
from taucompare import flow, methods
from taucompare.characterize import constraint, metastability
from taucompare.measure import Thresholds
from taucompare.motis.simulator import Motis
from taucompare.motis.solver import exact
from taucompare.report import metastability as report

PS    = 1e-12
SHORT = 1.0 * PS    # a run this far short of a setup or hold must fail
EDGES = [(cell, rising) for cell in (FLOP, LATCH) for rising in (True, False)]
IDS   = [f"{cell}-{'rise' if rising else 'fall'}" for cell, rising in EDGES]


@pytest.fixture(scope="module")
def setup():
    found = flow.Setup(ROOT / "config" / "sg13g2_tt.toml", ROOT / "build")
    found.write_netlists()
    methods.build_tables(found, found.study.cellset("sample"))
    return found


@pytest.fixture(scope="module")
def sample(setup):
    return [setup.cells[name] for name in setup.study.cellset("sample")]


@pytest.fixture(scope="module")
def models(setup, sample):
    return methods.cell_models(setup, sample, lambda line: None)


@pytest.fixture(scope="module")
def settings(setup):
    return methods.Settings.of(setup.study)


def simulator_of(setting, models, setup):
    return Motis(setting, models, Thresholds.from_header(setup.header), setup.study)


# ---- Setup and hold --------------------------------------------------------

def direct_verdicts(setting, models, arcs, values, setup):
    """{arc: (verdict at its value, verdict SHORT short of it)} by direct runs,
    judged against the pushout limit that the search takes."""
    study, header = setup.study, setup.header
    simulator = simulator_of(setting, models, setup)
    delays = constraint.relaxed(arcs, study, header, simulator)

    def limits(arc):
        return (1 + study.pushout) * delays[arc.relaxed_key]

    requests = [(arc, values[arc] - short) for arc in arcs for short in (0.0, SHORT)]
    verdicts = constraint.simulate(requests, study, header, simulator, limits)
    return {arc: (verdicts[2 * number], verdicts[2 * number + 1]) for number, arc in enumerate(arcs)}


def assert_direct(arc, value, verdicts, setting):
    at, short = verdicts
    print(f"\n{arc.name} by {setting.label}: {value / PS:.3f} ps\n"
          f"  at the value   {'pass' if at.passed else 'fail'}, {at.detail}\n"
          f"  {SHORT / PS:g} ps short  {'pass' if short.passed else 'fail'}, {short.detail}")
    assert at.passed, f"{arc.name}: the run at the reported {value / PS:.3f} ps failed ({at.detail})"
    assert not short.passed, \
        f"{arc.name}: the run {SHORT / PS:g} ps short of {value / PS:.3f} ps passed ({short.detail})"


@pytest.fixture(scope="module")
def cheap_setups(setup, sample, models, settings):
    """(values, stopped, direct verdicts) of setup at the CI pair by the cheap setting."""
    arcs = methods.constraint_arcs(sample, setup.study, "ci")
    values, stopped, _ = methods.search_constraints(settings.cheap, models, arcs, setup, lambda line: None)
    finished = [arc for arc in arcs if arc in values]
    return values, stopped, direct_verdicts(settings.cheap, models, finished, values, setup)


@pytest.mark.parametrize("cell, rising", EDGES, ids=IDS)
def test_setup_by_motis_passes_at_its_value_and_fails_short_of_it(cell, rising, setup, settings, cheap_setups):
    values, stopped, verdicts = cheap_setups
    pair = setup.study.motis.ci_constraint_pair
    arc, = [arc for arc in constraint.arcs(setup.cells[cell], setup.study, [pair])
            if arc.kind == "setup" and arc.rising == rising]
    assert arc not in stopped, stopped.get(arc)
    assert_direct(arc, values[arc], verdicts[arc], settings.cheap)


# The hold arc of a rising D of each cell, searched on its own
@pytest.mark.parametrize("cell", [FLOP, LATCH])
def test_hold_by_ita_passes_at_its_value_and_fails_short_of_it(cell, setup, models, settings):
    pair = setup.study.motis.ci_constraint_pair
    arc, = [arc for arc in constraint.arcs(setup.cells[cell], setup.study, [pair])
            if arc.kind == "hold" and arc.rising]
    values, stopped, _ = methods.search_constraints(settings.iterated, models, [arc], setup, lambda line: None)
    assert arc not in stopped, stopped.get(arc)
    verdicts = direct_verdicts(settings.iterated, models, [arc], values, setup)
    assert_direct(arc, values[arc], verdicts[arc], settings.iterated)


# ---- Tau against the growth of the loop pair -------------------------------

@pytest.fixture(scope="module")
def unskipped(setup, sample, models, settings):
    results, _ = methods.measure_tau(settings.unskipped, models, sample, setup, lambda line: None)
    return results


@pytest.mark.parametrize("cell, rising", EDGES, ids=IDS)
def test_unskipped_tau_against_the_growth_of_the_loop_pair(cell, rising, setup, models, settings, unskipped):
    result = unskipped[cell]
    edge = metastability.DataEdge(setup.cells[cell], rising)
    simulator = simulator_of(settings.unskipped, models, setup)
    times, volts = metastability.growth(edge, result.balances[edge], min(setup.study.metastability.fit_offsets),
                                        edge.cell.loop, setup.study, setup.header, simulator)
    grown = metastability.growth_tau(times, volts, setup.header.nom_voltage)

    print(f"\n{edge.name} by {settings.unskipped.label}: loop growth {grown / PS:.2f} ps")
    checks = []
    for side in metastability.SIDES:
        fit = result.fits[(edge, side)]
        assert fit is not None, result.errors[(edge, side)]
        check = report.Agreement(cell, "growth", fit.name, report.GROWTH_SHARE, fit.tau, grown)
        print(f"  {side:3} side  tau {fit.tau / PS:.2f} ps, {100 * check.error:+.2f}%, "
              f"residual {fit.residual / PS:.2f} ps")
        checks.append(check)
    for check in checks:
        assert check.passed, f"{check.name}: tau {100 * check.error:+.2f}% off the loop growth, " \
                             f"bound {100 * check.bound:g}%"


# ---- d*(eps) of a skipping run ---------------------------------------------

@pytest.fixture(scope="module")
def cheap_tau(setup, sample, models, settings):
    results, _ = methods.measure_tau(settings.cheap, models, sample, setup, lambda line: None)
    return results


def on_its_side(point, side):
    return point.new is not None and point.new == (side == "new")


def test_d_star_lies_where_a_point_did_not_resolve_on_its_side(setup, models, settings, cheap_tau):
    study, header = setup.study, setup.header
    fit_offsets = sorted(study.metastability.fit_offsets)

    # Each side's d* and the fit offsets beyond it, run again directly
    requests, expected = [], []
    for result in cheap_tau.values():
        for (edge, side), tail in result.tails.items():
            if tail.d_star is None:
                continue
            balance = result.balances[edge]
            for distance in [tail.d_star, *(d for d in fit_offsets if d > tail.d_star)]:
                requests.append((edge, side, balance.at(side, distance)))
                expected.append((tail, distance))
    assert requests, f"no side of the sample has a d*(eps) under {settings.cheap.label}"
    points = metastability.simulate(requests, study, header, simulator_of(settings.cheap, models, setup))

    print(f"\nd*(eps) by {settings.cheap.label}")
    for (tail, distance), point in zip(expected, points):
        listed = tail.resolutions[tail.distances.index(distance)]
        resolution = "none" if point.resolution is None else f"{point.resolution / PS:.2f} ps"
        print(f"  {tail.name}, d* {tail.d_star:.3g} s: at {distance:.3g} s the pair ends at {point.pair:+.4f} V, "
              f"t_r {resolution}")
        if distance == tail.d_star:
            assert distance in tail.missed
            assert not on_its_side(point, tail.side), \
                f"{tail.name}: d* {distance:.3g} s resolved on its side, pair at {point.pair:+.4f} V"
        else:
            assert on_its_side(point, tail.side), \
                f"{tail.name}: the fit offset {distance:.3g} s beyond d* did not resolve on its side"
            assert listed is not None and listed == pytest.approx(point.resolution, abs=1e-15), tail.name


# ---- One Newton step a node on the tail ------------------------------------
# One sweep of motis takes one Newton step at each node, on the slopes of the
# table cell where the node lies. The same sweep with each node's equation
# solved to 1e-12 V must give a tail that fits within its residual bound on
# every side, which places the cause of an irregular motis tail in that step.

def test_solved_node_equations_give_a_regular_tail(setup, sample, models, settings):
    simulator = simulator_of(settings.unskipped, models, setup)
    simulator.method = exact(1e-12, 50)
    results = metastability.characterize_cells(sample, setup.study, setup.header, simulator)
    bound = setup.study.metastability.residual_ps
    for name, result in results.items():
        for (edge, side), fit in result.fits.items():
            print(f"\n{edge.name} {side} side, node equations solved: tau {fit.tau / PS:.2f} ps, "
                  f"residual {fit.residual / PS:.2f} ps")
            assert fit.residual <= bound * PS, f"{fit.name}: residual {fit.residual / PS:.2f} ps"
