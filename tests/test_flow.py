# ----------------------------------------------------------------------------
# test_flow.py  Set-up, outputs of a run and the command line
# ----------------------------------------------------------------------------

import ast
import importlib.metadata
import os
import re
import tomllib

import pandas as pd
import pytest

from conftest import ROOT
from taucompare import flow
from taucompare.cli import main, parser
from taucompare.config import ConfigError, environment_workers
from taucompare.liberty import LibertyError
from taucompare.lookup import TableError
from taucompare.report.metastability import Agreement
from taucompare.spice.runner import SimulationError

STUDY   = ROOT / "config" / "sg13g2_tt.toml"
PACKAGE = ROOT / "taucompare"


# ---- Imports ---------------------------------------------------------------

def module_name(path):
    parts = path.relative_to(ROOT).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports(path, known):
    """Modules of the package that one file imports, wherever the import stands."""
    name = module_name(path)
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names if alias.name in known}
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                anchor = package.rsplit(".", node.level - 1)[0] if node.level > 1 else package
                base = f"{anchor}.{base}" if base else anchor
            for alias in node.names:
                target = f"{base}.{alias.name}"
                if target in known:
                    found.add(target)
                elif base in known:
                    found.add(base)
    return found - {name}


def cycle(graph):
    """One import cycle as a list of modules, or []."""
    state, trail = {}, []

    def visit(node):
        state[node] = "open"
        trail.append(node)
        for after in sorted(graph.get(node, ())):
            if state.get(after) == "open":
                return trail[trail.index(after):] + [after]
            if after not in state and (found := visit(after)):
                return found
        state[node] = "done"
        trail.pop()
        return []

    for node in sorted(graph):
        if node not in state and (found := visit(node)):
            return found
    return []


def test_package_imports_run_one_way():
    paths = sorted(PACKAGE.rglob("*.py"))
    known = {module_name(path) for path in paths}
    graph = {module_name(path): imports(path, known) for path in paths}
    assert "taucompare.flow" in graph["taucompare.bench"] and "taucompare.bench" in graph["taucompare.cli"]
    assert cycle(graph) == []


def top_modules(paths):
    found = set()
    for path in paths:
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.Import):
                found |= {alias.name.partition(".")[0] for alias in node.names}
            elif isinstance(node, ast.ImportFrom) and not node.level and node.module:
                found.add(node.module.partition(".")[0])
    return found


def test_every_pinned_package_is_imported():
    pins = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]["dependencies"]
    distributions = {re.split(r"[=<>!~ ]", pin)[0].lower() for pin in pins}
    owners = importlib.metadata.packages_distributions()
    modules = top_modules([*PACKAGE.rglob("*.py"), *(ROOT / "tests").glob("*.py")])
    imported = {owner.lower() for module in modules for owner in owners.get(module, ())}
    assert distributions - imported == set()


def test_cycle_is_found_in_either_order():
    assert cycle({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == ["a", "b", "c", "a"]
    assert cycle({"c": {"b"}, "b": {"a"}, "a": {"c"}}) == ["a", "c", "b", "a"]
    assert cycle({"a": {"b", "c"}, "b": {"c"}, "c": set()}) == []


def test_relative_imports_resolve(tmp_path):
    assert imports(PACKAGE / "bench.py", {"taucompare.flow", "taucompare.cli"}) == {"taucompare.flow"}
    assert "taucompare.spice.deck" in imports(PACKAGE / "characterize" / "common.py",
                                              {"taucompare.spice.deck", "taucompare.spice.runner"})


# ---- Outputs of a run ------------------------------------------------------

class Failing:
    """A simulator whose every run fails."""

    records = []

    def batch(self, jobs):
        kind, cell, _, _ = jobs[0]
        raise SimulationError(f"{cell.name} {kind}: made-up failure")

    def __call__(self, kind, cell, points, outputs):
        return self.batch([(kind, cell, points, outputs)])[0]


@pytest.fixture
def stale(tmp_path):
    """A set-up whose build folder holds a library and results of an earlier run."""
    setup = flow.Setup(STUDY, tmp_path)
    for path in (setup.library_path("sample"), setup.results_path("sample"), setup.metastability_path("sample")):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("earlier run\n")
    return setup


def test_failed_simulation_leaves_no_earlier_output(stale):
    with pytest.raises(SimulationError, match="made-up failure"):
        flow.run(stale, "sample", Failing(), "test")
    assert not stale.library_path("sample").exists()
    assert not stale.results_path("sample").exists()
    assert not stale.metastability_path("sample").exists()


def test_failed_library_writes_no_results(stale, monkeypatch):
    cell = stale.cells["sg13g2_dfrbp_1"]
    monkeypatch.setattr(flow, "characterize", lambda setup, cellset, simulator: (pd.DataFrame(
        columns=["cell", "pin", "related_pin", "timing_type", "figure", "index_1", "index_2", "value"]), [cell], []))
    monkeypatch.setattr(flow, "tau", lambda setup, built, simulator: {})
    with pytest.raises(LibertyError):
        flow.run(stale, "sample", Failing(), "test")
    assert not stale.library_path("sample").exists()
    assert not stale.results_path("sample").exists()
    assert not stale.metastability_path("sample").exists()


def test_failed_metastability_writes_no_results(stale, monkeypatch):
    cell = stale.cells["sg13g2_dfrbp_1"]
    monkeypatch.setattr(flow, "characterize", lambda setup, cellset, simulator: (pd.DataFrame(
        columns=["cell", "pin", "related_pin", "timing_type", "figure", "index_1", "index_2", "value"]), [cell], []))
    with pytest.raises(SimulationError, match="metastability: made-up failure"):
        flow.run(stale, "sample", Failing(), "test")
    assert not stale.library_path("sample").exists()
    assert not stale.results_path("sample").exists()
    assert not stale.metastability_path("sample").exists()


# ---- Workers ---------------------------------------------------------------

@pytest.mark.parametrize("command", ["characterize", "index-error", "bench", "constraint-gate", "tau-summary",
                                     "tau-check"])
def test_workers_option(command):
    assert parser().parse_args([command]).workers is None
    assert parser().parse_args([command, "--workers", "3"]).workers == 3
    assert parser().parse_args([command, "--workers", "0"]).workers == 0


@pytest.mark.parametrize("text", ["-1", "two", "1.5", ""])
def test_bad_workers_option_fails(text, capsys):
    with pytest.raises(SystemExit):
        parser().parse_args(["characterize", "--workers", text])
    error = capsys.readouterr().err.splitlines()[-1]
    assert error.count("--workers") == 1
    assert "workers must be 0 (one a core) or a larger whole number" in error
    assert "invalid literal" not in error


@pytest.mark.parametrize("text, wanted", [("3", 3), ("0", 0), (" 2 ", 2), ("", None), ("  ", None)])
def test_workers_from_the_environment(text, wanted):
    assert environment_workers({"TAUCOMPARE_WORKERS": text}) == wanted
    assert environment_workers({}) is None


@pytest.mark.parametrize("text", ["-1", "two", "1.5"])
def test_bad_workers_from_the_environment_fail(text):
    with pytest.raises(ConfigError, match="TAUCOMPARE_WORKERS: workers must be"):
        environment_workers({"TAUCOMPARE_WORKERS": text})


def test_environment_workers_reach_the_setup(tmp_path, monkeypatch):
    monkeypatch.setenv("TAUCOMPARE_WORKERS", "3")
    assert flow.Setup(STUDY, tmp_path).ngspice().workers == 3
    assert flow.Setup(STUDY, tmp_path, 2).ngspice().workers == 2
    monkeypatch.setenv("TAUCOMPARE_WORKERS", "")
    assert flow.Setup(STUDY, tmp_path).study.workers == 0


def test_bad_environment_workers_fail_a_command(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("TAUCOMPARE_WORKERS", "many")
    assert main(["--build", str(tmp_path), "characterize"]) == 1
    assert "TAUCOMPARE_WORKERS: workers must be" in capsys.readouterr().err


def test_makefile_passes_workers_to_every_target():
    text = (ROOT / "Makefile").read_text()
    assert re.search(r"^export TAUCOMPARE_WORKERS := \$\(WORKERS\)$", text, flags=re.M)
    assert "--workers" not in text


def test_workers_reach_the_simulator(tmp_path):
    assert flow.Setup(STUDY, tmp_path, 3).ngspice().workers == 3
    assert flow.Setup(STUDY, tmp_path, 0).ngspice().workers == len(os.sched_getaffinity(0))
    assert flow.Setup(STUDY, tmp_path).study.workers == flow.Setup(STUDY, tmp_path, None).study.workers


@pytest.mark.parametrize("workers", [-1, 1.5, True])
def test_bad_workers_fail_in_setup(tmp_path, workers):
    with pytest.raises(ConfigError, match="--workers"):
        flow.Setup(STUDY, tmp_path, workers)


# ---- Study list ------------------------------------------------------------

def seeds_beside(folder):
    """The seed widths that a copy of the study names beside itself."""
    (folder / "seed_widths.toml").write_text((ROOT / "config" / "seed_widths.toml").read_text())


def test_described_cell_outside_the_study_names_the_list(tmp_path, capsys):
    text = STUDY.read_text()
    text = re.sub(r"^cells\s*=.*$", 'cells = ["sg13g2_dfrbp_1"]', text, count=1, flags=re.M)
    text = re.sub(r"^(sample|all)\s*=.*$", r'\1 = ["sg13g2_dfrbp_1"]', text, flags=re.M)
    text = re.sub(r"^descriptions\s*=.*$", f'descriptions = "{ROOT / "config" / "cells.toml"}"', text, flags=re.M)
    seeds_beside(tmp_path)
    study = tmp_path / "one_cell.toml"
    study.write_text(text)
    assert main(["--config", str(study), "--build", str(tmp_path / "build"), "netlists"]) == 1
    error = capsys.readouterr().err
    assert f"not in the list cells of {study}" in error
    assert "sg13g2_dfrbpq_2" in error


# ---- Configured files ------------------------------------------------------

def test_descriptions_come_from_the_configuration(tmp_path, capsys):
    described = (ROOT / "config" / "cells.toml").read_text()
    kept = described[:described.index("[sg13g2_dllrq_1]")] if described.index("[sg13g2_dllrq_1]") > 0 else ""
    (tmp_path / "four.toml").write_text(kept)
    text = re.sub(r"^descriptions\s*=.*$", 'descriptions = "four.toml"', STUDY.read_text(), flags=re.M)
    seeds_beside(tmp_path)
    (tmp_path / "study.toml").write_text(text)
    with pytest.raises(ConfigError, match=r"four.toml describes no sg13g2_dllrq_1"):
        flow.Setup(tmp_path / "study.toml", tmp_path / "build")


def test_missing_descriptions_fail_naming_the_file(tmp_path):
    text = re.sub(r"^descriptions\s*=.*$", 'descriptions = "absent.toml"', STUDY.read_text(), flags=re.M)
    seeds_beside(tmp_path)
    (tmp_path / "study.toml").write_text(text)
    with pytest.raises(ConfigError, match=r"absent.toml: no such file"):
        flow.Setup(tmp_path / "study.toml", tmp_path / "build")


# ---- Bad arguments ---------------------------------------------------------

@pytest.mark.parametrize("command", ["characterize", "bench", "constraint-gate", "tau-summary"])
def test_unknown_cellset_lists_the_sets(command, tmp_path, capsys):
    with pytest.raises(SystemExit):
        main(["--build", str(tmp_path), command, "--cellset", "bogus"])
    error = capsys.readouterr().err
    assert "invalid choice: 'bogus' (choose from sample, all)" in error
    assert not (tmp_path / "bench").exists() and not (tmp_path / "netlists").exists()


def test_unknown_cellset_in_the_study_lists_the_sets(tmp_path):
    setup = flow.Setup(STUDY, tmp_path)
    with pytest.raises(ConfigError, match=r"no cell set 'bogus' under cellsets, which holds sample, all"):
        setup.study.cellset("bogus")


@pytest.mark.parametrize("command", ["index-error", "tau-check"])
def test_unknown_cell_lists_the_cells(command, tmp_path, capsys):
    assert main(["--build", str(tmp_path), command, "--cell", "sg13g2_bogus"]) == 1
    error = capsys.readouterr().err
    assert "--cell sg13g2_bogus is not a cell of" in error
    assert "sg13g2_dfrbp_1, sg13g2_dfrbpq_2" in error
    assert not (tmp_path / "netlists").exists()


def test_every_option_states_its_default():
    found = parser()
    for name, command in [("", found), *found._subparsers._group_actions[0].choices.items()]:
        for action in command._actions:
            if action.option_strings and action.dest != "help":
                assert action.help and "default" in action.help, f"{name} {action.option_strings[0]}"
                if action.choices:
                    assert all(choice in command.format_help() for choice in action.choices)


@pytest.mark.parametrize("command, option", [("index-error", "output"), ("tau-summary", "output"),
                                             ("tau-summary", "figures")])
def test_outputs_go_to_the_build_by_default(command, option):
    assert getattr(parser().parse_args([command]), option) is None


# ---- Netlists --------------------------------------------------------------

def test_netlists_are_written_whole(tmp_path, monkeypatch):
    setup = flow.Setup(STUDY, tmp_path)
    folder = tmp_path / "netlists"
    folder.mkdir()
    stale = folder / "sg13g2_dfrbp_1.sp"
    stale.write_text("* an earlier netlist\n")
    reader = stale.open()

    # A netlist that fails to render leaves the earlier file as it was
    monkeypatch.setattr(flow, "write_spice", lambda netlist, cdl: (_ for _ in ()).throw(OSError("disk full")))
    with pytest.raises(OSError):
        setup.write_netlists()
    assert stale.read_text() == "* an earlier netlist\n"
    monkeypatch.undo()

    setup.write_netlists()
    assert sorted(path.name for path in folder.iterdir()) == sorted(f"{name}.sp" for name in setup.netlists)
    for name, netlist in setup.netlists.items():
        assert (folder / f"{name}.sp").read_text() == flow.write_spice(netlist, setup.kit.cdl)
        assert setup.netlist_paths[name] == folder / f"{name}.sp"

    # A reader of the earlier file keeps its text, since the new one replaced it whole
    assert reader.read() == "* an earlier netlist\n"
    reader.close()


@pytest.mark.parametrize("error", [TableError("sg13g2_dfrbp_1 Q from CLK: made-up table fault"),
                                   ConfigError("made-up configuration fault")], ids=["table", "config"])
def test_known_errors_end_in_one_line(error, tmp_path, monkeypatch, capsys):
    def fail(self, config, build, workers=None):
        raise error
    monkeypatch.setattr(flow.Setup, "__init__", fail)
    assert main(["--build", str(tmp_path), "index-error"]) == 1
    assert capsys.readouterr().err == f"error: {error}\n"


# ---- Summary of tau --------------------------------------------------------

def summary_stubs(monkeypatch, checks):
    """tau-summary with made-up results and checks, so that no deck runs."""
    from taucompare import cli

    def summary(frame, provenance, found=()):
        blank = sorted({check.cell for check in found if not check.passed and check.kind in cli.tau_report.T0_KINDS})
        return "cell,tau_ps\n", [], blank

    plotted = []
    monkeypatch.setattr(cli, "tau", lambda setup, built, simulator: {name.name: name for name in built})
    monkeypatch.setattr(cli.tau_report, "rows", lambda found, study: pd.DataFrame())
    monkeypatch.setattr(cli.tau_report, "summary", summary)
    monkeypatch.setattr(cli.tau_report, "render", lambda frame: [])
    monkeypatch.setattr(cli.tau_report, "second_source_checks", lambda kept, study, header, simulator: checks)
    monkeypatch.setattr(cli.tau_report, "plot_mtbf",
                        lambda result, scenario, path, note, commit: plotted.append(path.name) or path)
    return plotted


WINDOW = Agreement("sg13g2_dfrbp_1", "window", "window", 0.30, 1.0e-15, 1.0e-15)
GROWTH = Agreement("sg13g2_dfrbp_1", "growth", "growth", 0.20, 60e-12, 50.5e-12)


@pytest.mark.parametrize("order", ["unmade_first", "unmade_last"])
def test_tau_summary_writes_nothing_when_a_check_cannot_be_made(order, tmp_path, monkeypatch, capsys):
    unmade = Agreement("sg13g2_dlhq_1", "growth", "growth", 0.20, None, None, "never left small signal")
    checks = [WINDOW, unmade]
    plotted = summary_stubs(monkeypatch, checks if order == "unmade_last" else checks[::-1])
    assert main(["--build", str(tmp_path), "tau-summary", "--cellset", "sample"]) == 1
    assert "1 of 2 second-source checks could not be made, so nothing was written" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists() and plotted == []


def test_tau_summary_leaves_out_the_t0_of_a_cell_whose_window_missed(tmp_path, monkeypatch, capsys):
    missed = Agreement("sg13g2_dfrbp_1", "window", "window", 0.30, 1.0e-15, 1.5e-15)
    plotted = summary_stubs(monkeypatch, [missed, GROWTH])
    assert main(["--build", str(tmp_path), "tau-summary", "--cellset", "sample"]) == 0
    assert "sg13g2_dfrbp_1 is written without T0 and MTBF" in capsys.readouterr().out
    assert (tmp_path / "doc" / "metastability.csv").exists()
    assert plotted == ["mtbf_sg13g2_dlhq_1.png"]


def test_tau_summary_writes_into_the_build_when_every_check_passes(tmp_path, monkeypatch):
    plotted = summary_stubs(monkeypatch, [WINDOW, GROWTH])
    assert main(["--build", str(tmp_path), "tau-summary", "--cellset", "sample"]) == 0
    assert (tmp_path / "doc" / "metastability.csv").read_text() == "cell,tau_ps\n"
    assert plotted == ["mtbf_sg13g2_dfrbp_1.png", "mtbf_sg13g2_dlhq_1.png"]


def test_tau_summary_without_checks_fails(tmp_path, monkeypatch):
    plotted = summary_stubs(monkeypatch, [])
    assert main(["--build", str(tmp_path), "tau-summary", "--cellset", "sample"]) == 1
    assert not (tmp_path / "doc").exists() and plotted == []


# ---- Check of tau ----------------------------------------------------------

class Found:
    """A made-up metastability result with only what tau-check reads."""

    def __init__(self, errors=None):
        self.errors = errors or {}


def check_stubs(monkeypatch, found, result):
    from taucompare import cli
    monkeypatch.setattr(cli.tau_report, "read_summary", lambda path, fit_offsets: pd.DataFrame())
    monkeypatch.setattr(cli, "tau", lambda setup, built, simulator: {built[0].name: result})
    monkeypatch.setattr(cli.tau_report, "moves", lambda committed, result: found)


@pytest.mark.parametrize("move", [0.05, -0.05])
def test_tau_check_on_the_bound_passes(move, tmp_path, monkeypatch, capsys):
    found = [("sg13g2_dfrbp_1 D rise new side", 60e-12, 60e-12 * (1 + move), move),
             ("sg13g2_dfrbp_1 D fall new side", 58e-12, 58e-12, 0.0)]
    check_stubs(monkeypatch, found, Found())
    assert main(["--build", str(tmp_path), "tau-check"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split() == ["side", "committed", "now", "move"]
    assert lines[-1] == "PASS: tau of sg13g2_dfrbp_1 within 5% on all 2 figures"


@pytest.mark.parametrize("order", ["moved_first", "moved_last"])
def test_tau_check_past_the_bound_fails(order, tmp_path, monkeypatch, capsys):
    found = [("sg13g2_dfrbp_1 D rise new side", 60e-12, 63.1e-12, 0.0517),
             ("sg13g2_dfrbp_1 D fall new side", 58e-12, 58e-12, 0.0)]
    check_stubs(monkeypatch, found if order == "moved_first" else found[::-1], Found())
    assert main(["--build", str(tmp_path), "tau-check"]) == 1
    captured = capsys.readouterr()
    assert captured.out.splitlines()[-1] == "FAIL: tau of sg13g2_dfrbp_1, 1 of 2 moved"
    assert "tau moved by more than 5% on sg13g2_dfrbp_1 D rise new side" in captured.err


def test_tau_check_of_a_cell_without_figures_fails(tmp_path, monkeypatch, capsys):
    check_stubs(monkeypatch, [], Found({("rise", "new"): "made-up fit miss"}))
    assert main(["--build", str(tmp_path), "tau-check"]) == 1
    captured = capsys.readouterr()
    assert captured.out.splitlines()[-1] == "FAIL: tau of sg13g2_dfrbp_1, no figure"
    assert "tau moved: the cell gives no figure now. made-up fit miss" in captured.err


def test_tau_check_with_nothing_to_compare_fails(tmp_path, monkeypatch, capsys):
    check_stubs(monkeypatch, [], Found())
    assert main(["--build", str(tmp_path), "tau-check"]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "FAIL: tau of sg13g2_dfrbp_1, nothing to compare"
