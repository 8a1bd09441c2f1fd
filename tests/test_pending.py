# ----------------------------------------------------------------------------
# test_pending.py  Reader of the list of unmet figures
# ----------------------------------------------------------------------------

import pytest

from taucompare.pending import PendingError, covering_row, listed_tests, rows

ROW = "taucompare:liberty:sg13g2_dlhq_1/tt_1p20V_25C/present"


def listed(tmp_path, *lines):
    path = tmp_path / "pending"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_rows_skip_comments_and_blanks(tmp_path):
    path = listed(tmp_path, "# unmet figures", "", f"{ROW}  stage 2: latch arcs")
    assert rows(path) == {ROW: "stage 2: latch arcs"}


def test_reason_of_three_words_passes(tmp_path):
    assert rows(listed(tmp_path, f"{ROW} latch not built"))[ROW] == "latch not built"


def test_reason_of_two_words_fails(tmp_path):
    with pytest.raises(PendingError, match=f"pending:1: {ROW}"):
        rows(listed(tmp_path, f"{ROW} not built"))


def test_row_without_reason_fails(tmp_path):
    with pytest.raises(PendingError, match="pending:2: "):
        rows(listed(tmp_path, "# unmet figures", ROW))


def test_missing_file_fails(tmp_path):
    with pytest.raises(PendingError, match="missing list"):
        rows(tmp_path / "pending")


def test_cell_with_row_passes(tmp_path):
    path = listed(tmp_path, f"{ROW}  stage 2: latch arcs not built yet")
    assert covering_row(path, "sg13g2_dlhq_1", "tt_1p20V_25C", "sample") == ROW


def test_cell_with_cellset_row_passes(tmp_path):
    row = ROW.replace("taucompare:", "taucompare-sample:", 1)
    path = listed(tmp_path, f"{row}  stage 2: latch arcs not built yet")
    assert covering_row(path, "sg13g2_dlhq_1", "tt_1p20V_25C", "sample") == row


def test_cell_without_row_fails_naming_key(tmp_path):
    path = listed(tmp_path, f"{ROW}  stage 2: latch arcs not built yet")
    with pytest.raises(PendingError, match="taucompare:liberty:sg13g2_dllrq_1/tt_1p20V_25C/present"):
        covering_row(path, "sg13g2_dllrq_1", "tt_1p20V_25C", "sample")


def test_row_of_other_cellset_does_not_cover(tmp_path):
    row = ROW.replace("taucompare:", "taucompare-all:", 1)
    path = listed(tmp_path, f"{row}  stage 2: latch arcs not built yet")
    with pytest.raises(PendingError, match="sg13g2_dlhq_1"):
        covering_row(path, "sg13g2_dlhq_1", "tt_1p20V_25C", "sample")


def test_row_of_other_corner_does_not_cover(tmp_path):
    path = listed(tmp_path, f"{ROW}  stage 2: latch arcs not built yet")
    with pytest.raises(PendingError, match="sg13g2_dlhq_1/ss_1p08V_125C"):
        covering_row(path, "sg13g2_dlhq_1", "ss_1p08V_125C", "sample")


def test_repeated_key_fails(tmp_path):
    with pytest.raises(PendingError, match=f"pending:2: {ROW} stands twice"):
        rows(listed(tmp_path, f"{ROW} latch not built", f"{ROW} latch still not built"))


def test_tab_separated_row_reads(tmp_path):
    assert rows(listed(tmp_path, f"{ROW}\tlatch not built"))[ROW] == "latch not built"


def test_listed_tests_are_the_test_rows_only(tmp_path):
    path = listed(tmp_path, f"{ROW} latch not built", "test:tests/test_x.py::test_y  measured 6% over its bound",
                  "todo:3:tau-t0  stage 3 not built")
    assert listed_tests(path) == {"tests/test_x.py::test_y": "measured 6% over its bound"}


def test_listed_tests_refuse_a_garbled_row(tmp_path):
    with pytest.raises(PendingError):
        listed_tests(listed(tmp_path, "test:tests/test_x.py::test_y too short"))
