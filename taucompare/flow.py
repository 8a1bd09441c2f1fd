# ----------------------------------------------------------------------------
# flow.py  Set-up and characterisation of a cell set
# ----------------------------------------------------------------------------

import dataclasses
import os
import subprocess
import sys
from pathlib import Path

import pandas as pd

from . import liberty
from .characterize import capacitance, constraint, delay, metastability
from .characterize.common import Ngspice
from .config import ConfigError, check_workers, environment_workers, load_cells, load_study
from .kit import Kit
from .netlist import read_cdl, write_spice
from .pending import covering_row
from .report import metastability as tau_report

# Procedures of each kind of cell, each run for all the built cells in one
# batch, in the order given. Setup and hold follow, searched together.
PROCEDURES = {"flip-flop": (capacitance, delay), "latch": (capacitance, delay)}

ROOT = Path(__file__).resolve().parent.parent


# ---- Set-up ----------------------------------------------------------------

class Setup:
    """Kit, study, header, netlists and cell descriptions of one run."""

    def __init__(self, config, build, workers=None):
        self.kit = Kit()
        self.study = load_study(config, self.kit)
        if workers is None:
            workers = environment_workers(os.environ)
        if workers is not None:
            self.study = dataclasses.replace(self.study, workers=check_workers(workers, "--workers"))
        self.header = self.kit.header(self.study.liberty)
        self.build = Path(build)
        self.netlists = read_cdl(self.kit.cdl, self.study.cells)
        self.cells = load_cells(self.study.descriptions, self.netlists, self.study.path)
        missing = [name for name in self.study.cells if name not in self.cells]
        if missing:
            raise ConfigError(f"{relative(self.study.descriptions)} describes no {missing[0]}")
        self.netlist_paths = {}

    def write_netlists(self):
        folder = self.build / "netlists"
        folder.mkdir(parents=True, exist_ok=True)
        for name, netlist in self.netlists.items():
            # Another command may be reading the netlist, so it is replaced whole
            path = folder / f"{name}.sp"
            partial = path.with_suffix(f".{os.getpid()}.part")
            partial.write_text(write_spice(netlist, self.kit.cdl))
            partial.replace(path)
            self.netlist_paths[name] = path

    def ngspice(self):
        return Ngspice(self.kit, self.study, self.header, self.netlists, self.netlist_paths, self.build)

    def library_path(self, cellset):
        return self.build / "lib" / cellset / f"{liberty.library_name(self.study.corner)}.lib"

    def results_path(self, cellset):
        return self.build / "results" / f"{cellset}.csv"

    def metastability_path(self, cellset):
        return self.build / "results" / f"{cellset}_metastability.csv"


def relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def commit():
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=False)
    head = git("rev-parse", "--short=12", "HEAD")
    if head.returncode != 0:
        return "no commit"
    dirty = git("status", "--porcelain", "--untracked-files=no").stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


# ---- Characterisation ------------------------------------------------------

def characterize(setup, cellset, simulator):
    """Results rows of the built cells of a set, and the names left to the pending list."""
    built, open_cells = [], []
    for name in setup.study.cellset(cellset):
        cell = setup.cells[name]
        if cell.kind not in PROCEDURES:
            row = covering_row(ROOT / "signoff" / "pending", name, setup.study.corner, cellset)
            print(f"{name}: not characterised, pending as {row}")
            open_cells.append(name)
            continue
        built.append(cell)

    # Each procedure runs the points of every cell in one batch of decks
    rows = []
    for procedure in dict.fromkeys(procedure for cell in built for procedure in PROCEDURES[cell.kind]):
        chosen = [cell for cell in built if procedure in PROCEDURES[cell.kind]]
        kind = procedure.__name__.rpartition(".")[2]
        points = [procedure.points(cell, setup.study, setup.header) for cell in chosen]
        results = simulator.batch([(kind, cell, found, cell.outputs) for cell, found in zip(chosen, points)])
        for cell, found, result in zip(chosen, points, results):
            rows += procedure.reduce(cell, setup.header, found, result)
    if built:
        rows += constraint.characterize_cells(built, setup.study, setup.header, simulator, log=log)
    return pd.DataFrame(rows), built, open_cells


def log(line):
    """One line of the run log, on standard error beside the progress of the batches."""
    print(line, file=sys.stderr, flush=True)


def write_library(setup, cellset, results, built, command, path=None):
    path = setup.library_path(cellset) if path is None else Path(path)
    provenance = [f"Generated by {command}, do not edit.",
                  f"Configuration {relative(setup.study.path)}, commit {commit()}.",
                  "Every figure is from the project's own ngspice runs with the kit's PSP models."]
    areas = {cell.name: setup.kit.area(cell.name) for cell in built}
    liberty.write(path, setup.header, setup.study.corner, built, areas, results,
                  (setup.study.slews, setup.study.loads), (setup.study.data_slews, setup.study.clock_slews),
                  provenance)
    return path


def tau(setup, built, simulator):
    """{cell name: metastability Result} of the built cells, searched together."""
    return metastability.characterize_cells(built, setup.study, setup.header, simulator) if built else {}


def run(setup, cellset, simulator, command):
    """(Liberty path, built cells, metastability table) of a cell set, its outputs
    written only when every step succeeded."""

    # An earlier run's outputs would pass for this run's if this one failed
    for path in (setup.library_path(cellset), setup.results_path(cellset), setup.metastability_path(cellset)):
        path.unlink(missing_ok=True)

    results, built, _ = characterize(setup, cellset, simulator)
    table = tau_report.rows(tau(setup, built, simulator), setup.study)
    path = write_library(setup, cellset, results, built, command)
    setup.results_path(cellset).parent.mkdir(parents=True, exist_ok=True)
    results.to_csv(setup.results_path(cellset), index=False)
    table.to_csv(setup.metastability_path(cellset), index=False)
    return path, built, table
