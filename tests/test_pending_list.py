# ----------------------------------------------------------------------------
# test_pending_list.py  Rules of the list of unmet figures
# ----------------------------------------------------------------------------

import re

import pytest

from conftest import ROOT
from taucompare.pending import GATES, defines_test, gate_of_test, parked_gates, rows, stale_gate_rows
from taucompare.report.metastability import T0_COLUMNS, read_summary

pytest_plugins = ("pytester",)

PENDING = ROOT / "signoff" / "pending"
SUMMARY = ROOT / "doc" / "metastability.csv"
KEY     = re.compile(r"taucompare(-(sample|all))?:\w+(:\S+)?|todo:[1-8]:[\w-]+|miss:[\w-]+:\S+|test:\S+")
SETUP   = GATES[0]


@pytest.fixture(scope="module")
def listed():
    return rows(PENDING)


# ---- The list itself -------------------------------------------------------

def test_no_accuracy_gate_is_parked(listed):
    assert parked_gates(listed) == []


def test_no_todo_row_stands_for_a_built_gate(listed):
    assert stale_gate_rows(listed, ROOT) == []


def test_every_gate_is_built_or_listed(listed):
    missing = [gate.name for gate in GATES if gate.todo not in listed and not defines_test(ROOT, gate.test)]
    assert missing == []


def test_keys_are_known_forms(listed):
    unknown = [key for key in listed if not KEY.fullmatch(key)]
    assert unknown == []


def test_listed_tests_exist(listed):
    for key in listed:
        if key.startswith("test:"):
            assert defines_test(ROOT, key.removeprefix("test:")), f"{key} names no test"


# A cell whose T0 missed its second source is written without it and listed
def test_cells_without_t0_are_listed_by_name(listed, study):
    frame = read_summary(SUMMARY, study.metastability.fit_offsets)
    blank = sorted(set(frame[frame[list(T0_COLUMNS)].isna().all(axis=1)]["cell"]))
    rows_of_t0 = sorted(key.removeprefix("miss:tau-t0:") for key in listed if key.startswith("miss:tau-t0:"))
    assert rows_of_t0 == blank


# ---- Gate rules on made-up rows --------------------------------------------

def test_a_listed_gate_test_is_parked():
    made_up = {f"test:{SETUP.test}": "3.4 ps at one unseen pair",
               f"test:{SETUP.test}[rise]": "3.4 ps at one unseen pair",
               "test:tests/test_capacitance.py::test_d_capacitance_matches_small_signal_charge": "21% off AC"}
    assert sorted(parked_gates(made_up)) == sorted([f"test:{SETUP.test}", f"test:{SETUP.test}[rise]"])


@pytest.mark.parametrize("key, reason", [
    (f"miss:{SETUP.name}:rise", "3.4 ps at one unseen pair"),
    ("miss:constraint:rise", f"{SETUP.test} gave 3.4 ps"),
    ("miss:constraint:rise", f"{SETUP.function} gave 3.4 ps"),
], ids=["by_part", "by_node_id", "by_function"])
def test_a_miss_naming_a_gate_is_parked(key, reason):
    assert parked_gates({key: reason}) == [key]


def test_rows_that_name_no_gate_are_not_parked():
    made_up = {"miss:capacitance:D": "AC and charge over swing 21% apart",
               SETUP.todo: "stage 2: the gate is not built yet",
               "taucompare:liberty:sg13g2_dlhq_1/tt_1p20V_25C/present": "stage 2: the latch is not built"}
    assert parked_gates(made_up) == []


def test_gate_of_test_ignores_parameters():
    assert gate_of_test(f"{SETUP.test}[fall-0.1]") is SETUP
    assert gate_of_test(SETUP.test + "_more") is None


# ---- Todo rows of built gates ----------------------------------------------

def gate_file(root, text):
    path = root / SETUP.test.partition("::")[0]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_todo_row_of_a_built_gate_is_stale(tmp_path):
    gate_file(tmp_path, f"def {SETUP.function}():\n    pass\n")
    assert stale_gate_rows({SETUP.todo: "stage 2: not built yet"}, tmp_path) == [SETUP.todo]


@pytest.mark.parametrize("text", [None, "def other():\n    pass\n",
                                  f"def helper():\n    def {SETUP.function}():\n        pass\n"],
                         ids=["no_file", "other_function", "nested_function"])
def test_todo_row_of_an_unbuilt_gate_stands(tmp_path, text):
    if text is not None:
        gate_file(tmp_path, text)
    assert stale_gate_rows({SETUP.todo: "stage 2: not built yet"}, tmp_path) == []


def test_garbled_gate_file_fails(tmp_path):
    gate_file(tmp_path, f"def {SETUP.function}(:\n")
    with pytest.raises(SyntaxError):
        stale_gate_rows({SETUP.todo: "stage 2: not built yet"}, tmp_path)


# ---- Expected misses -------------------------------------------------------
# The marking runs in an inner session on made-up tests, listed by node id.

INNER = '''
import pytest

def test_assertion():
    assert 1 == 2

def test_crash():
    raise KeyError("made-up crash")

def test_passes():
    assert True

def test_unlisted():
    assert 1 == 2
'''


def test_only_a_failed_assertion_is_an_expected_miss(pytester):
    listed = {f"test_inner.py::{name}": "made-up miss" for name in ("test_assertion", "test_crash", "test_passes")}
    pytester.makeconftest(f"from expected_misses import mark\n\n"
                          f"def pytest_collection_modifyitems(config, items):\n    mark(items, {listed!r})\n")
    pytester.makepyfile(test_inner=INNER)
    result = pytester.runpytest_inprocess("-p", "no:cacheprovider", "-rfx")
    result.assert_outcomes(xfailed=1, failed=3)
    result.stdout.fnmatch_lines_random(["XFAIL test_inner.py::test_assertion*",
                                        "FAILED test_inner.py::test_crash - KeyError*",
                                        "FAILED test_inner.py::test_passes - [[]XPASS(strict)[]]*",
                                        "FAILED test_inner.py::test_unlisted - assert*"])


def test_a_listed_gate_is_not_marked(pytester):
    function = SETUP.function
    listed = {f"test_inner.py::{function}": "made-up miss"}
    pytester.makeconftest(
        "from expected_misses import mark\nimport taucompare.pending as pending\n\n"
        "def pytest_collection_modifyitems(config, items):\n"
        f"    pending.GATES = (pending.Gate('made-up', 'test_inner.py::{function}', 'todo:2:made-up'),)\n"
        f"    mark(items, {listed!r})\n")
    pytester.makepyfile(test_inner=f"def {function}():\n    assert 1 == 2\n")
    result = pytester.runpytest_inprocess("-p", "no:cacheprovider")
    result.assert_outcomes(failed=1)


def test_an_unknown_key_form_is_refused():
    assert not KEY.fullmatch("todo:9:nothing")
    assert not KEY.fullmatch("later:setup")
    assert KEY.fullmatch("todo:8:corners")
