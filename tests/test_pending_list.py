# ----------------------------------------------------------------------------
# test_pending_list.py  Rules of the list of unmet figures
# ----------------------------------------------------------------------------

import re

import pytest

from conftest import ROOT
from taucompare.pending import rows

PENDING = ROOT / "signoff" / "pending"
KEY     = re.compile(r"taucompare(-(sample|all))?:\w+(:\S+)?|todo:[1-8]:[\w-]+|miss:[\w-]+:\S+|test:\S+")

# Accuracy gates never stand on the list; a miss of one fails CI.
GATES = re.compile(r"kit.median|reference|arcs|between|unseen|timed.path|setup-hold-gate", re.I)


def parked_gates(listed):
    """Rows of measured misses or kept failing cases that concern an accuracy gate."""
    return [key for key, reason in listed.items()
            if key.split(":")[0] in ("miss", "test") and GATES.search(f"{key} {reason}")]


def signoff_gates(listed):
    return [key for key in listed if re.match(r"taucompare(-\w+)?:(arcs|reference)(:|$)", key)]


@pytest.fixture(scope="module")
def listed():
    return rows(PENDING)


# ---- The list itself -------------------------------------------------------

def test_no_accuracy_gate_is_parked(listed):
    assert parked_gates(listed) == []


def test_no_signoff_gate_is_pending(listed):
    assert signoff_gates(listed) == []


def test_keys_are_known_forms(listed):
    unknown = [key for key in listed if not KEY.fullmatch(key)]
    assert unknown == []


def test_listed_tests_exist(listed):
    for key in listed:
        if key.startswith("test:"):
            path = key.removeprefix("test:").split("::")[0]
            assert (ROOT / path).is_file(), f"{key} names no test file"


# ---- The rules on made-up rows ---------------------------------------------

def test_a_parked_gate_is_found():
    made_up = {"miss:arcs:sg13g2_dfrbp_1/delay": "between points 7% over the bound",
               "test:tests/test_tau.py::test_unseen_offsets": "tau at unseen offsets 6% off",
               "todo:3:tau-unseen-gate": "stage 3: the gate is not built yet",
               "miss:capacitance:D": "AC and charge over swing 21% apart"}
    assert sorted(parked_gates(made_up)) == ["miss:arcs:sg13g2_dfrbp_1/delay",
                                             "test:tests/test_tau.py::test_unseen_offsets"]


def test_a_pending_signoff_gate_is_found():
    made_up = {"taucompare:reference": "median 30% off the kit", "taucompare:liberty:x/present": "stage 2 not built",
               "taucompare-all:arcs:sg13g2_dfrbp_1/tt/delay": "over the bound"}
    assert sorted(signoff_gates(made_up)) == ["taucompare-all:arcs:sg13g2_dfrbp_1/tt/delay", "taucompare:reference"]


def test_an_unknown_key_form_is_refused():
    assert not KEY.fullmatch("todo:9:nothing")
    assert not KEY.fullmatch("later:setup")
    assert KEY.fullmatch("todo:8:corners")
