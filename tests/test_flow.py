# ----------------------------------------------------------------------------
# test_flow.py  Set-up, outputs of a run and the command line
# ----------------------------------------------------------------------------

import ast
import os
import re

import pandas as pd
import pytest

from conftest import ROOT
from taucompare import flow
from taucompare.cli import main, parser
from taucompare.config import ConfigError
from taucompare.liberty import LibertyError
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
    assert "--workers" in capsys.readouterr().err


def test_workers_reach_the_simulator(tmp_path):
    assert flow.Setup(STUDY, tmp_path, 3).ngspice().workers == 3
    assert flow.Setup(STUDY, tmp_path, 0).ngspice().workers == len(os.sched_getaffinity(0))
    assert flow.Setup(STUDY, tmp_path).study.workers == flow.Setup(STUDY, tmp_path, None).study.workers


@pytest.mark.parametrize("workers", [-1, 1.5, True])
def test_bad_workers_fail_in_setup(tmp_path, workers):
    with pytest.raises(ConfigError, match="--workers"):
        flow.Setup(STUDY, tmp_path, workers)


# ---- Study list ------------------------------------------------------------

def test_described_cell_outside_the_study_names_the_list(tmp_path, capsys):
    text = STUDY.read_text()
    text = re.sub(r"^cells\s*=.*$", 'cells = ["sg13g2_dfrbp_1"]', text, count=1, flags=re.M)
    text = re.sub(r"^(sample|all)\s*=.*$", r'\1 = ["sg13g2_dfrbp_1"]', text, flags=re.M)
    study = tmp_path / "one_cell.toml"
    study.write_text(text)
    assert main(["--config", str(study), "--build", str(tmp_path / "build"), "netlists"]) == 1
    error = capsys.readouterr().err
    assert f"not in the list cells of {study}" in error
    assert "sg13g2_dfrbpq_2" in error
