# ============================================================================
# test_results_table.py  results tables from values.csv
# ============================================================================

import pytest

from measure import results_table as results
from measure.column_table import TableError
from measure.results_table import ResultsError

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return path


def row_of(lines, name):
    return next(line for line in lines if line[0] == f"{name} (column)")


def test_corners_and_states(tmp_path):
    path = write(tmp_path, "rebuild,tt,1.2,%,schematic\nrebuild,fs_hot,7.5,%,schematic\n"
                           "swing,ss_cold,0.61,V,schematic\n")
    lines = results.table_rows("signoff/column.toml", path, set())
    rebuild = row_of(lines, "rebuild")
    assert rebuild[1] == "<= 7 %"
    assert rebuild[2] == "1.2" and rebuild[6] == "7.5" and rebuild[-1] == "missed"
    assert row_of(lines, "swing")[3] == "0.61" and row_of(lines, "swing")[-1] == "met"
    assert row_of(lines, "swing")[-2] == "schematic, extracted core"
    assert row_of(lines, "offset")[-1] == "not measured"


def test_samples_show_their_worst_in_either_order(tmp_path):
    for order in (["120.5", "238.2"], ["238.2", "120.5"]):
        text = "".join(f"column_mismatch,tt sample {i + 1},{v},mV,schematic\n" for i, v in enumerate(order))
        lines = results.table_rows("signoff/column.toml", write(tmp_path, text), set())
        assert row_of(lines, "column_mismatch")[2] == "238.2 (worst of 2 samples)"


def test_pending_rows_say_so(tmp_path):
    path = write(tmp_path, "history,tt,2.4,mV,schematic\n")
    lines = results.table_rows("signoff/column.toml", path, {"column:spec:history", "column:spec:model"})
    assert row_of(lines, "history")[-1] == "missed, pending"
    assert row_of(lines, "model")[-1] == "open, pending"


def test_garbled_values_fail(tmp_path):
    with pytest.raises(ResultsError):
        results.read_values(write(tmp_path, "rebuild,tt,1.2,%\n"))
    path = tmp_path / "bad.csv"
    path.write_text("name,value\n")
    with pytest.raises(ResultsError):
        results.read_values(path)
    with pytest.raises(ValueError):
        results.read_values(write(tmp_path, "rebuild,tt,abc,%,schematic\n"))


def test_markers_replaced_once():
    text = f"a\n{results.MARKDOWN[0]}\nold\n{results.MARKDOWN[1]}\nb\n"
    assert results.replace_between(text, results.MARKDOWN, "new") == \
        f"a\n{results.MARKDOWN[0]}\n\nnew\n\n{results.MARKDOWN[1]}\nb\n"
    with pytest.raises(ResultsError):
        results.replace_between("no markers", results.MARKDOWN, "new")


def test_pixel_lines_pair_currents():
    post = "pixel0_exp = 3\npixel0_man_mv = 214.5\npixel0_value_mv = 1166.6\npixel0_err_pct = -0.11\n" \
           "pixel1_exp = 0\npixel1_man_mv = 68.7\n" \
           "frame1_pixel0_exp = 3\nframe1_pixel0_man_mv = 216.5\nframe1_pixel0_value_mv = 1180.6\n" \
           "frame1_pixel0_err_pct = 1.37\nframe1_pixel1_exp = 0\nframe1_pixel1_man_mv = 64.2\n"
    deck = "xpd0 PD0 0 photodiode iph=50p\nxpd1 PD1 0 photodiode iph=0\n"
    lines = results.pixel_lines(post, deck)
    assert lines[0] == ["0", "50 pA", "3", "214.50", "1166.60", "-0.11", "1.37"]
    assert lines[1] == ["1", "dark", "0", "68.70", "", "", ""]
    with pytest.raises(ResultsError):
        results.pixel_lines(post, deck + "xpd2 PD2 0 photodiode iph=1p\n")
    with pytest.raises(TableError):
        results.pixel_lines(post.split("frame1_")[0], deck)


def test_command_rows_name_what_they_judge(tmp_path):
    path = write(tmp_path, "logic_bench,tt,0,failures,configured\nflow_route,tt,0,violations,configured\n")
    lines = results.table_rows("signoff/column.toml", path, set())
    assert row_of(lines, "logic_bench")[-2] == "RTL in Icarus"
    assert row_of(lines, "flow_route")[-2] == "routed netlist in OpenSTA"

