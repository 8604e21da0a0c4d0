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


TWO_FRAMES = TEXT.replace("rebuild_err_pct = 3.5\n", "rebuild_err_pct = 3.5\nrebuild1_err_pct = 1.25\n") + """\
frame1_pixel0_exp = 2
frame1_pixel0_man_mv = 150.25
frame1_pixel0_value_mv = 600.0
frame1_pixel0_err_pct = 1.25
frame1_pixel1_exp = 0
frame1_pixel1_man_mv = 25.0
"""


def test_each_frame_is_read_apart():
    assert pixel_rows(TWO_FRAMES)[0]["exp"] == 3
    assert pixel_rows(TWO_FRAMES, "frame1_")[0]["exp"] == 2
    assert pixel_rows(TWO_FRAMES, "frame1_")[0]["man_mv"] == 150.25


def test_table_shows_both_frames_the_second_judged():
    lines = table(TWO_FRAMES).splitlines()
    assert lines[0] == "frame 1" and lines[2].split()[:4] == ["0", "2", "150.25", "600.00"]
    second = lines.index("frame 2, judged")
    assert lines[second + 2].split()[:4] == ["0", "3", "190.50", "1300.00"]
    assert "rebuild_err_pct = 3.5" in lines and "rebuild1_err_pct = 1.25" in lines


def test_frames_out_of_turn_fail():
    with pytest.raises(TableError):
        table(TWO_FRAMES.replace("frame1_", "frame2_"))


def test_missing_or_partial_figures_fail():
    with pytest.raises(TableError):
        pixel_rows("function_faults = 0\n")
    with pytest.raises(TableError):
        pixel_rows("pixel0_value_mv = 3\n")
    with pytest.raises(TableError):
        pixel_rows(TEXT, "frame1_")
