# ----------------------------------------------------------------------------
# test_metastability_gate.py  Tau gate, fits and checks of the sample
# ----------------------------------------------------------------------------
# These tests search the sample's balance points in the project's build
# folder, so after `make sample` they read its decks from the cache.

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
    assert {check.fit.edge.cell.name for check in checks} == set(setup.study.cellset("sample"))
    for check in checks:
        assert not check.reason, f"{check.fit.name}: {check.reason}"
        error, bound = check.worst
        assert abs(error) <= bound, f"{check.fit.name}: clock-to-Q {error / PS:+.2f} ps from the line, bound {bound / PS:.2f} ps"
        assert abs(check.tau_error) <= metastability.TAU_SHARE, \
            f"{check.fit.name}: tau of the check points {100 * check.tau_error:+.2f}% from the fit"


@pytest.mark.parametrize("cell, edge", EDGES, ids=[f"{cell}-{edge}" for cell, edge in EDGES])
def test_tails_fit_within_their_bound(sample, cell, edge):
    _, _, results = sample
    result = results[cell]
    fitted = [found for _, found in sides(result, edge) if found is not None]
    errors = [text for key, text in result.errors.items() if key is not None and
              ("rise" if key[0].rising else "fall") == edge]
    assert errors == []
    assert fitted, f"{cell} {edge}: no side shows a tail"


def test_only_the_new_side_shows_a_tail_on_the_flip_flop(sample):
    _, _, results = sample
    shown = sorted((key[0].rising, key[1]) for key, found in results[FLOP].fits.items() if found is not None)
    assert shown == [(False, "new"), (True, "new")]


# ---- Second sources --------------------------------------------------------

@pytest.fixture(scope="module")
def second(sample):
    setup, simulator, results = sample
    checks = report.second_source_checks({FLOP: results[FLOP]}, setup.study, setup.header, simulator)
    for line in report.render_checks(checks):
        print(line)
    return checks


def test_t0_against_the_direct_failure_window(second):
    window, = [check for check in second if check.kind == "window"]
    assert window.passed, window.verdict


def test_tau_against_the_growth_of_the_master_latch(second):
    grown = [check for check in second if check.kind == "growth"]
    assert len(grown) == 2
    for check in grown:
        assert check.passed, f"{check.name}: {check.verdict}"


# ---- Committed tau ---------------------------------------------------------

def test_committed_tau_of_the_flip_flop_holds(sample):
    _, _, results = sample
    found = report.moves(report.read_summary(SUMMARY), results[FLOP])
    assert len(found) == 2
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
