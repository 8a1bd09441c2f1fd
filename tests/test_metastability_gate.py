# ----------------------------------------------------------------------------
# test_metastability_gate.py  Tau gate, fits and checks of the sample
# ----------------------------------------------------------------------------
# These tests search the sample's balance points in the project's build
# folder, so after `make sample` they read its tail decks from the cache.

import pytest

from conftest import FLOP, LATCH, ROOT
from taucompare import flow
from taucompare.characterize import metastability
from taucompare.cli import main
from taucompare.report import metastability as report

STUDY   = ROOT / "config" / "sg13g2_tt.toml"
BUILD   = ROOT / "build"
SUMMARY = ROOT / "doc" / "metastability.csv"
PS      = 1e-12
EDGES   = [(cell, edge) for cell in (FLOP, LATCH) for edge in ("rise", "fall")]


@pytest.fixture(scope="module")
def sample():
    """Set-up, simulator and metastability results of the sample."""
    setup = flow.Setup(STUDY, BUILD)
    setup.write_netlists()
    simulator = setup.ngspice()
    built = [setup.cells[name] for name in setup.study.cellset("sample")]
    return setup, simulator, flow.tau(setup, built, simulator)


def sides(result, edge):
    return [(key, found) for key, found in result.fits.items() if ("rise" if key[0].rising else "fall") == edge]


# ---- Own gate --------------------------------------------------------------

def test_tau_at_unseen_offsets(sample):
    setup, _, results = sample
    frame = report.rows(results, setup.study)
    print()
    print("\n".join(report.render(frame)))
    checks = [check for result in results.values() for check in result.checks.values()]
    assert sorted((check.fit.edge.cell.name, check.fit.edge.rising, check.fit.side) for check in checks) == \
        sorted((cell, rising, side) for cell in setup.study.cellset("sample") for rising in (True, False)
               for side in metastability.SIDES)
    for check in checks:
        assert not check.reason, f"{check.fit.name}: {check.reason}"
        error, bound = check.worst
        assert abs(error) <= bound, \
            f"{check.fit.name}: t_r {error / PS:+.2f} ps from the line, bound {bound / PS:.2f} ps"
        assert abs(check.tau_error) <= metastability.TAU_SHARE, \
            f"{check.fit.name}: tau of the check points {100 * check.tau_error:+.2f}% from the fit"


@pytest.mark.parametrize("cell, edge", EDGES, ids=[f"{cell}-{edge}" for cell, edge in EDGES])
def test_tails_fit_within_their_bound(sample, cell, edge):
    _, _, results = sample
    result = results[cell]
    fitted = [found for _, found in sides(result, edge) if found is not None]
    errors = [text for key, text in result.errors.items() if ("rise" if key[0].rising else "fall") == edge]
    assert errors == []
    assert [found.side for found in fitted] == list(metastability.SIDES)


# Every side has a lag point, or is quiet, or leaves only at its balance end point
@pytest.mark.parametrize("cell", (FLOP, LATCH))
def test_every_side_has_a_lag_or_is_quiet(sample, cell):
    _, _, results = sample
    result = results[cell]
    assert result.lag_errors == {}
    assert sorted((edge.rising, side) for edge, side in result.lags) == \
        sorted((rising, side) for rising in (True, False) for side in metastability.SIDES)


# ---- Second sources --------------------------------------------------------

@pytest.fixture(scope="module")
def second(sample):
    setup, simulator, results = sample
    checks = report.second_source_checks(results, setup.study, setup.header, simulator)
    for line in report.render_checks(checks):
        print(line)
    return checks


def chosen(checks, kind, cell, edge=None):
    """The checks of one kind of one cell, of one data edge where given."""
    found = [check for check in checks if check.kind == kind and check.cell == cell]
    return found if edge is None else [check for check in found if f" D {edge}" in check.name]


# Each side's window at the settling time that puts the cell's window at
# check_window_s, a quiet side's direct end point quiet as well
@pytest.mark.parametrize("cell, edge", EDGES, ids=[f"{cell}-{edge}" for cell, edge in EDGES])
def test_failure_window_against_the_direct_search(second, cell, edge):
    windows = chosen(second, "window", cell, edge)
    assert len(windows) == 2
    for window in windows:
        assert window.passed, f"{window.name}: {window.verdict}"


@pytest.mark.parametrize("cell", (FLOP, LATCH))
def test_mtbf_by_hand_from_the_direct_windows(second, cell):
    found, = chosen(second, "mtbf", cell)
    assert found.passed, f"{found.name}: {found.verdict}"


@pytest.mark.parametrize("cell, edge", EDGES, ids=[f"{cell}-{edge}" for cell, edge in EDGES])
def test_lag_against_a_direct_run(second, cell, edge):
    for lag in chosen(second, "lag", cell, edge):
        assert lag.passed, f"{lag.name}: {lag.verdict}"


@pytest.mark.parametrize("cell, edge", EDGES, ids=[f"{cell}-{edge}" for cell, edge in EDGES])
def test_tau_against_the_growth_of_the_loop_pair(second, cell, edge):
    grown = chosen(second, "growth", cell, edge)
    assert len(grown) == 2
    for check in grown:
        assert check.passed, f"{check.name}: {check.verdict}"


# ---- Committed tau ---------------------------------------------------------

def test_committed_tau_of_the_flip_flop_holds(sample):
    setup, _, results = sample
    found = report.moves(report.read_summary(SUMMARY, setup.study.metastability.fit_offsets), results[FLOP])
    assert len(found) == 4
    for name, before, now, move in found:
        print(f"\n{name}: committed {before / PS:.2f} ps, now {now / PS:.2f} ps, {100 * move:+.2f}%")
        assert abs(move) <= report.MOVE_SHARE, name


# ---- Tau check command -----------------------------------------------------

def moved_summary(tmp_path, share):
    """A copy of the committed summary with the rising tau of the flip-flop moved by a share."""
    lines = SUMMARY.read_text().splitlines()
    for number, line in enumerate(lines):
        fields = line.split(",")
        if fields[:3] == [FLOP, "rise", "new"]:
            fields[3] = f"{float(fields[3]) * (1 + share):.6g}"
            lines[number] = ",".join(fields)
    path = tmp_path / "summary.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("share, status", [(0.0, 0), (0.045, 0), (0.055, 1), (-0.055, 1)])
def test_tau_check_command(tmp_path, capsys, share, status):
    summary = moved_summary(tmp_path, share)
    assert main(["--build", str(BUILD), "tau-check", "--summary", str(summary)]) == status
    assert ("tau moved" in capsys.readouterr().err) == bool(status)


def test_tau_check_without_a_summary_fails(tmp_path, capsys):
    assert main(["--build", str(BUILD), "tau-check", "--summary", str(tmp_path / "none.csv")]) == 1
    assert "no committed summary" in capsys.readouterr().err
