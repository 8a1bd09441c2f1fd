# ----------------------------------------------------------------------------
# test_planted_faults.py  Each planted fault still fits the tree
# ----------------------------------------------------------------------------

import shutil
import subprocess

import pytest

from conftest import ROOT

FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_planted_faults():
    assert len(FAULTS) >= 4


@pytest.mark.parametrize("path", FAULTS, ids=[path.stem for path in FAULTS])
def test_fault_says_what_it_is_and_applies_to_the_tree(path):
    # A patch that no longer fits the code it targets would leave its fault
    # unplanted, so every change to that code must carry the patch along
    assert path.read_text().startswith("Deliberate test bug:"), path.name
    found = shutil.which("patch")
    assert found, "patch is not on PATH"
    run = subprocess.run([found, "-p1", "--dry-run", "--batch", "--silent", "-i", str(path)], cwd=ROOT,
                         capture_output=True, text=True, check=False)
    assert run.returncode == 0, run.stdout + run.stderr
