#-------------------------------------------------------------------------------
# test_table.py   table reader
#-------------------------------------------------------------------------------
import pytest

from etal import table


def test_reads_rows_and_skips_comments(tmp_path):
    p = tmp_path / "t.txt"
    p.write_text("# v gm\n0.1 2.0e-5\n\n0.2 -3.5e-5\n")
    assert table.read_rows(str(p), 2) == [[0.1, 2.0e-5], [0.2, -3.5e-5]]


def test_wrong_column_count_fails(tmp_path):
    p = tmp_path / "t.txt"
    p.write_text("0.1 2.0e-5 7\n")
    with pytest.raises(ValueError, match="expected 2 columns"):
        table.read_rows(str(p), 2)


def test_garbled_and_nan_fail(tmp_path):
    p = tmp_path / "t.txt"
    p.write_text("0.1 x\n")
    with pytest.raises(ValueError, match="not a number"):
        table.read_rows(str(p), 2)
    p.write_text("0.1 nan\n")
    with pytest.raises(ValueError, match="not finite"):
        table.read_rows(str(p), 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        table.read_rows(str(tmp_path / "none.txt"), 2)
