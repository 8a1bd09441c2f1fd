# ----------------------------------------------------------------------------
# test_table_change.py  Setup and hold tables before and after a change
# ----------------------------------------------------------------------------

import math
import re

import pytest

from conftest import ROOT
from taucompare.characterize.common import CharacterizationError
from taucompare.cli import main
from taucompare.report import table_change

SAMPLE = ROOT / "lib" / "sample" / "taucompare_tt_1p20V_25C.lib"


def row(value_ns, data=0.08, clock=0.07, timing_type="setup_rising"):
    return {"cell": "sg13g2_dfrbp_1", "timing_type": timing_type, "figure": "rise_constraint", "index_1": data,
            "index_2": clock, "value": value_ns}


# ---- Rows ------------------------------------------------------------------

# 0.1 ps is the resolution, and a hair past it is outside, in either sense
@pytest.mark.parametrize("after_ns, within", [(0.0501, True), (0.0499, True), (0.05010001, False),
                                              (0.04989999, False)])
def test_change_just_past_the_resolution(after_ns, within):
    changes = table_change.compare_rows([row(0.05)], [row(after_ns)], 0.1)
    assert changes["change_ps"].iloc[0] == pytest.approx((after_ns - 0.05) * 1e3, rel=1e-9, abs=1e-12)
    assert bool(changes["within"].iloc[0]) == within


def test_largest_change_of_a_table_in_either_order():
    before = [row(0.05, data) for data in (0.08, 0.17, 0.3)]
    for changed in ((0.0502, 0.17), (0.0497, 0.3)):
        after = [row(changed[0] if data == changed[1] else 0.05, data) for data in (0.08, 0.17, 0.3)]
        for first, second in ((before, after), (after, before)):
            lines = table_change.render(table_change.compare_rows(first, second, 0.1), 0.1)
            assert re.search(rf"\s[+-]{abs(changed[0] - 0.05) * 1e3:.3f}\s+{changed[1]:g}\s", lines[1])
            assert lines[-1] == "FAIL: 2 of 3 entries within the resolution of 0.1 ps"


@pytest.mark.parametrize("before, after, message", [
    ([row(0.05)], [row(0.05, 0.17)], "after has no entry sg13g2_dfrbp_1 setup_rising rise_constraint 0.08 0.07"),
    ([row(0.05)], [row(0.05), row(0.05, 0.17)], "before has no entry sg13g2_dfrbp_1 setup_rising rise_constraint 0.17 0.07"),
    ([row(0.05)], [row(math.nan)], "not both numbers"),
    ([row(math.inf)], [row(0.05)], "not both numbers"),
    ([row(0.05), row(0.06)], [row(0.05)], "given twice"),
    ([], [], "holds no setup or hold entry"),
])
def test_missing_or_garbled_entries_fail(before, after, message):
    with pytest.raises(CharacterizationError, match=re.escape(message)):
        table_change.compare_rows(before, after, 0.1)


# ---- Liberty files ---------------------------------------------------------

def test_library_against_itself_passes():
    changes = table_change.compare_libraries(SAMPLE, SAMPLE, 0.1)
    assert len(changes) == 8 * 90 and changes["within"].all()
    assert table_change.render(changes, 0.1)[-1] == "PASS: 720 of 720 entries within the resolution of 0.1 ps"


def changed_copy(tmp_path, shift_ns):
    """The sample Liberty with the first value of its first setup table moved."""
    text = SAMPLE.read_text()
    start = text.index("rise_constraint (")
    values = text.index('"', text.index("values (", start)) + 1
    end = text.index(",", values)
    first = float(text[values:end])
    path = tmp_path / "changed.lib"
    path.write_text(text[:values] + f"{first + shift_ns:.6f}" + text[end:])
    return path


@pytest.mark.parametrize("shift_ns, status", [(0.0001, 0), (0.0002, 1), (-0.0002, 1)])
def test_compare_tables_command(tmp_path, capsys, shift_ns, status):
    assert main(["--build", str(tmp_path / "build"), "compare-tables", str(SAMPLE),
                 str(changed_copy(tmp_path, shift_ns))]) == status
    last = capsys.readouterr().out.strip().splitlines()[-1]
    assert last.startswith("PASS" if status == 0 else "FAIL")


def test_compare_tables_without_a_file_fails(tmp_path, capsys):
    assert main(["--build", str(tmp_path / "build"), "compare-tables", str(SAMPLE), str(tmp_path / "none.lib")]) == 1
    assert "missing Liberty file" in capsys.readouterr().err
