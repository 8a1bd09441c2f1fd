# ----------------------------------------------------------------------------
# test_convergence.py  Log check of failed and clean ngspice runs
# ----------------------------------------------------------------------------

import dataclasses
import re
import shutil
import subprocess

import pytest

from conftest import CASES, captured_point, latch_deck
from taucompare.spice.runner import Cache, SimulationError, check_log, run_deck

CLEAN = CASES / "ngspice_dfrbp_clock_to_q_clean.txt"

# ---- Failure lines ---------------------------------------------------------
# Each line as ngspice-45 printed it here. The first two come from the latch
# deck with trtol=1e-6 below, the others from SINGULAR, as it stands and with
# its fallbacks turned off. The last is only in the messages of the binary.

FAILURE_LINES = {
    "timestep too small":          'doAnalyses: TRAN:  Timestep too small; time = 3e-10, timestep = 6.25e-24: '
                                   'trouble with node "vvss#branch"',
    "simulation aborted":          "tran simulation(s) aborted",
    "singular matrix":             "Warning: singular matrix:  check node v1#branch",
    "dynamic gmin stepping":       "Warning: Dynamic gmin stepping failed",
    "true gmin stepping":          "Warning: True gmin stepping failed",
    "source stepping":             "Warning: source stepping failed",
    "transient operating point":   "Error: Transient op failed, timestep too small",
    "operating point timestep":    "doAnalyses: OP:  Timestep too small; cause unrecorded.",
    "operating point aborted":     "op simulation(s) aborted",
    "iteration limit":             "doAnalyses: iteration limit reached",
    "impossible error":            "doAnalyses: impossible error - can't occur",
    "too many iterations":         "Too many iterations without convergence",
}

# Two sources in parallel at different voltages leave no solution
SINGULAR = """singular operating point
v1 a 0 1
v2 a 0 2
r1 a 0 1k
.control
${optran}
op
quit
.endc
.end
"""

SINGULAR_RUNS = {
    "as it stands":             ("", ("singular matrix", "dynamic gmin stepping", "true gmin stepping",
                                      "source stepping", "transient operating point", "operating point timestep",
                                      "operating point aborted")),
    # Zero optran time skips the transient fallback, so the iteration limit shows
    "without transient op":     ("optran 1 1 1 0 0 0", ("iteration limit", "operating point aborted")),
    "without any fallback":     ("optran 0 0 0 0 0 0", ("impossible error", "operating point aborted")),
}


def clean_log():
    """The lines of the committed clean log, without its banner."""
    lines = CLEAN.read_text().splitlines()
    while lines and lines[0].startswith("* "):
        lines.pop(0)
    return lines


@pytest.mark.parametrize("name", FAILURE_LINES)
def test_failure_line_fails(name):
    line = FAILURE_LINES[name]
    with pytest.raises(SimulationError, match=re.escape(line)):
        check_log([line])


@pytest.mark.parametrize("name", FAILURE_LINES)
def test_failure_line_fails_inside_a_clean_log(name):
    lines = clean_log()
    middle = len(lines) // 2
    with pytest.raises(SimulationError, match=re.escape(FAILURE_LINES[name])):
        check_log(lines[:middle] + [FAILURE_LINES[name]] + lines[middle:])


def test_failure_after_a_progress_line_fails():
    # ngspice ends its progress line with a carriage return, so an unsplit
    # log holds the failure in the middle of a line
    line = " Reference value :  0.00000e+00\r" + FAILURE_LINES["timestep too small"]
    with pytest.raises(SimulationError, match="Timestep too small"):
        check_log([line])


def test_empty_log_fails():
    with pytest.raises(SimulationError, match="printed nothing"):
        check_log([])


def test_clean_kit_log_passes():
    lines = clean_log()
    assert lines[-1] == "ngspice-45 done"
    assert {"Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed",
            "Note: No compatibility mode selected!"} <= set(lines)
    assert sum(line.startswith("tc ") for line in lines) == 10
    check_log(lines)


# ---- Wording of this ngspice -----------------------------------------------

@pytest.mark.parametrize("name", SINGULAR_RUNS)
def test_failure_lines_are_what_ngspice_prints(name, tmp_path, kit):
    optran, expected = SINGULAR_RUNS[name]
    shutil.copy(kit.spiceinit, tmp_path / ".spiceinit")
    (tmp_path / "singular.sp").write_text(SINGULAR.replace("${optran}", optran))
    run = subprocess.run(["ngspice", "-b", "singular.sp"], cwd=tmp_path, env=kit.environment(),
                         capture_output=True, text=True, check=False)
    printed = set((run.stdout + run.stderr).splitlines())
    assert run.returncode == 0, run.stdout + run.stderr
    missing = [key for key in expected if FAILURE_LINES[key] not in printed]
    assert missing == [], run.stdout + run.stderr


# ---- A deck that gives up --------------------------------------------------

def test_deck_that_gives_up_raises_and_leaves_no_cache(tmp_path, kit, study, header, netlists, written,
                                                        thresholds):
    deck = latch_deck([captured_point(study, header, thresholds)], netlists, written, kit, study, header)
    options = next(line for line in deck.text.splitlines() if line.startswith(".option "))
    # A truncation error tolerance this tight drives the step under ngspice's
    # minimum at the first D edge
    deck = dataclasses.replace(deck, text=deck.text.replace(options, f"{options}\n.option trtol=1e-6"))
    cache = Cache(tmp_path / "cache", kit)

    with pytest.raises(SimulationError, match=re.escape(FAILURE_LINES["timestep too small"])):
        run_deck(deck, tmp_path / "run", kit, cache)

    log = (tmp_path / "run" / "deck.log").read_text().splitlines()
    assert FAILURE_LINES["timestep too small"] in log and FAILURE_LINES["simulation aborted"] in log
    assert not (tmp_path / "cache").exists() or not any((tmp_path / "cache").iterdir())
