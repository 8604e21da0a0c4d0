# ============================================================================
# test_column_table.py  per-pixel table from printed figures
# ============================================================================

import pytest

from measure.column_table import TableError, pixel_rows, table

TEXT = """function_faults = 0
rebuild_err_pct = 3.5
pixel0_exp = 3
pixel0_man_mv = 190.5
pixel0_value_mv = 1300.0
pixel0_err_pct = -2.5
pixel1_exp = 0
pixel1_man_mv = 27.0
"""


def test_rows_are_read_per_pixel():
    rows = pixel_rows(TEXT)
    assert rows[0]["exp"] == 3 and rows[0]["err_pct"] == -2.5
    assert rows[1]["man_mv"] == 27.0 and "value_mv" not in rows[1]


def test_table_marks_the_dark_pixel():
    lines = table(TEXT).splitlines()
    assert lines[1].split()[:4] == ["0", "3", "190.50", "1300.00"]
    assert "dark" in lines[2]
    assert lines[-1] == "rebuild_err_pct = 3.5"


def test_missing_or_partial_figures_fail():
    with pytest.raises(TableError):
        pixel_rows("function_faults = 0\n")
    with pytest.raises(TableError):
        pixel_rows("pixel0_value_mv = 3\n")
