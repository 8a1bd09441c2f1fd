# ----------------------------------------------------------------------------
# pending.py  Reader of the list of unmet figures
# ----------------------------------------------------------------------------

import ast
import dataclasses
from pathlib import Path

NAME = "taucompare"


class PendingError(RuntimeError):
    """A cell or figure left out with no row of the pending list to say so."""


# ---- Accuracy gates --------------------------------------------------------
# The project's own gates of the architecture, Table 6, each named by the test
# that is the gate. A gate never stands on the list, as a miss or a kept
# failing case, and its todo row goes once its test exists.

@dataclasses.dataclass(frozen=True)
class Gate:
    name: str     # the PART of a miss:PART:ITEM row about the gate
    test: str     # node id of the test that is the gate
    todo: str     # row that stands while the test does not exist

    @property
    def function(self):
        return self.test.rpartition("::")[2]


GATES = (
    Gate("setup-hold-gate", "tests/test_constraint_gate.py::test_setup_and_hold_at_unseen_slew_pairs",
         "todo:2:setup-hold-gate"),
    Gate("tau-unseen-gate", "tests/test_metastability_gate.py::test_tau_at_unseen_offsets",
         "todo:3:tau-unseen-gate"),
    Gate("timed-path-gate", "tests/test_timed_path.py::test_timed_path_against_ngspice",
         "todo:7:timed-path-gate"),
)


# ---- Rows ------------------------------------------------------------------

def rows(path):
    """{key: reason} of each row that is not a comment."""
    if not path.is_file():
        raise PendingError(f"missing list of unmet figures: {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, *words = line.split()
        if len(words) < 3:
            raise PendingError(f"{path}:{number}: {key} needs a reason of three words or more")
        if key in found:
            raise PendingError(f"{path}:{number}: {key} stands twice")
        found[key] = " ".join(words)
    return found


def covering_row(path, cell, corner, cellset):
    """The row that leaves a cell out of the library of a cell set."""
    item = f"liberty:{cell}/{corner}/present"
    for name in (NAME, f"{NAME}-{cellset}"):
        if f"{name}:{item}" in rows(path):
            return f"{name}:{item}"
    raise PendingError(f"{cell} is not characterised and no row {NAME}:{item} stands in {path}")


def listed_tests(path):
    """{test node id: reason} of the kept failing cases, listed as test:NODEID."""
    return {key.removeprefix("test:"): reason for key, reason in rows(path).items() if key.startswith("test:")}


# ---- Gate rules ------------------------------------------------------------

def gate_of_test(node_id):
    """The gate whose test a node id is, parametrised or not, else None."""
    base = node_id.partition("[")[0]
    return next((gate for gate in GATES if gate.test == base), None)


def parked_gates(listed):
    """Keys of test: and miss: rows that name an accuracy gate."""
    found = []
    for key, reason in listed.items():
        kind, _, rest = key.partition(":")
        if kind == "test" and gate_of_test(rest):
            found.append(key)
        elif kind == "miss":
            text = f"{key} {reason}"
            if any(rest.partition(":")[0] == gate.name or gate.test in text or gate.function in text
                   for gate in GATES):
                found.append(key)
    return found


def defines_test(root, node_id):
    """Whether the file of a node id defines its test function at the top level."""
    path = Path(root) / node_id.partition("::")[0]
    if not path.is_file():
        return False
    function = node_id.partition("[")[0].rpartition("::")[2]
    tree = ast.parse(path.read_text(), filename=str(path))
    return any(isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)) and node.name == function
               for node in tree.body)


def stale_gate_rows(listed, root):
    """Todo rows of gates whose test already exists."""
    return [gate.todo for gate in GATES if gate.todo in listed and defines_test(root, gate.test)]
