# ============================================================================
# test_tolerance.py   option tightening and agreement
# ============================================================================

import pytest

from measure import tolerance
from measure.tolerance import (ToleranceError, agrees, deck_options, logged_figures, margin,
                               option_value, parse_figures, tighten, verdict_of)


def test_tighten_divides_by_ten_and_keeps_the_rest():
    assert tighten("reltol=1e-4 gmin=1e-15", "reltol") == "reltol=1e-05 gmin=1e-15"
    assert tighten("reltol=1e-4 gmin=1e-15", "gmin") == "reltol=1e-4 gmin=1e-16"
    assert tighten(".options reltol=1e-3 klu", "reltol") == ".options reltol=0.0001 klu"


def test_a_missing_option_fails():
    with pytest.raises(ToleranceError):
        tighten("reltol=1e-4", "abstol")
    with pytest.raises(ToleranceError):
        option_value("gmin=1e-15", "reltol")


def test_deck_options_read_every_line():
    deck = "* title\n.options reltol=1e-3 klu\n.tran 1n 1u\n.option abstol=1e-13\n"
    assert deck_options(deck) == "reltol=1e-3 klu abstol=1e-13"
    assert option_value(deck_options(deck), "abstol") == 1e-13


def test_figures_of_the_right_bench_and_corner():
    text = ("settle tt: settle_err_mv=0.0004, settle_step_mv=682.77\n"
            "settle ss_cold: settle_err_mv=0.7, settle_step_mv=600\n")
    assert parse_figures(text, "settle", "ss_cold") == {"settle_err_mv": 0.7, "settle_step_mv": 600.0}
    assert parse_figures(text, "settle", "tt")["settle_err_mv"] == 0.0004


def test_a_range_is_kept_apart_from_single_figures():
    figures = parse_figures("inl tt: vr_at=0.99..1.01, inl_pct=0.19\n", "inl", "tt")
    assert figures == {"vr_at": "0.99..1.01", "inl_pct": 0.19}


def test_a_cut_line_keeps_its_leading_figures():
    text = "column tt: function_faults=0, rebuild_err_pct=1.17, pixel3_man_mv=104.2 and 26 more\n"
    assert parse_figures(text, "column", "tt") == {"function_faults": 0.0, "rebuild_err_pct": 1.17,
                                                   "pixel3_man_mv": 104.2}


def test_mismatch_samples_give_their_sigma():
    text = "offset tt mismatch: offset_mv=-6.25..5.62(sigma 2.84), t_up=6.8e-06..8.6e-06(sigma 3.1e-07)\n"
    figures = parse_figures(text, "offset", "tt")
    assert figures["offset_mv"] == 2.84
    assert figures["t_up"] == 3.1e-07


def test_missing_or_garbled_figures_fail():
    with pytest.raises(ToleranceError):
        parse_figures("settle tt: settle_err_mv=0.1\n", "settle", "ff_hot")
    with pytest.raises(ToleranceError):
        parse_figures("settle tt: settle_err_mv=nothing\n", "settle", "tt")


def test_margin_follows_the_bound():
    assert margin(1.5, "max", 7) == pytest.approx(5.5)
    assert margin(0.8, "min", 0.5) == pytest.approx(0.3)
    assert margin(-3.0, "abs", 10) == pytest.approx(7.0)
    assert margin(8.0, "max", 7) < 0
    with pytest.raises(ToleranceError):
        margin(1, "between", 2)


def test_agreement_is_a_tenth_of_the_margin():
    # rebuild 1.52 % against 1.28 %: margin 5.72, a tenth 0.572
    assert agrees(1.52, 1.28, "max", 7)
    assert agrees(1.28, 1.52, "max", 7)
    # twice the room is not enough
    assert not agrees(2.0, 1.28, "max", 7)
    assert not agrees(0.56, 1.28, "max", 7)
    # a figure over its limit never agrees
    assert not agrees(7.5, 7.4, "max", 7)
    # a zero-count row must match exactly
    assert agrees(0, 0, "max", 0)
    assert not agrees(1, 0, "max", 0)


def test_logged_figures_take_whole_lines_only():
    text = "fd_drift_mv = 0.273\nnote: fd_drift = 3\nleak_total_pa = -0.03\nwidth = 1u\n"
    assert logged_figures(text) == {"fd_drift_mv": 0.273, "leak_total_pa": -0.03}


def test_a_row_missed_either_way_is_said_so():
    assert verdict_of(2.42, 2.46, "max", 0.5) == "row missed at both"
    assert verdict_of(0.4, 0.6, "max", 0.5) == "differs"
    assert verdict_of(0.6, 0.4, "max", 0.5) == "differs"
    assert verdict_of(0.27, 0.274, "abs", 1.0) == "agrees"


def test_a_command_bench_is_tightened_through_the_configuration(tmp_path, monkeypatch):
    monkeypatch.setattr(tolerance, "WORK", tmp_path)
    text = tolerance.variant_config("model", "tt", "reltol").read_text()
    assert 'options = "reltol=1e-05 gmin=1e-15"' in text
    assert tolerance.setting("model", "reltol") == 1e-4
    base = tolerance.variant_config("model", "tt", "").read_text()
    assert 'options = "reltol=1e-4 gmin=1e-15"' in base


def test_rows_name_their_commit(monkeypatch):
    class Done:
        def __init__(self, stdout):
            self.stdout = stdout

    def git(answers):
        def run(arguments, **_):
            return Done(answers[arguments[1]])
        return run

    monkeypatch.setattr(tolerance.subprocess, "run", git({"rev-parse": "abc1234\n", "status": ""}))
    assert tolerance.source_commit() == "abc1234"
    monkeypatch.setattr(tolerance.subprocess, "run", git({"rev-parse": "abc1234\n", "status": " M benches/column.sp\n"}))
    assert tolerance.source_commit() == "abc1234 with uncommitted changes"
    # documents are read by no run
    monkeypatch.setattr(tolerance.subprocess, "run", git({"rev-parse": "abc1234\n",
                                                         "status": " M doc/failures.md\n M README.md\n"}))
    assert tolerance.source_commit() == "abc1234"
    monkeypatch.setattr(tolerance.subprocess, "run", git({"rev-parse": "abc1234\n",
                                                         "status": " M doc/failures.md\n M Makefile\n"}))
    assert tolerance.source_commit() == "abc1234 with uncommitted changes"
    monkeypatch.setattr(tolerance.subprocess, "run", git({"rev-parse": "\n", "status": ""}))
    with pytest.raises(ToleranceError):
        tolerance.source_commit()

    def fails(arguments, **_):
        raise tolerance.subprocess.CalledProcessError(128, arguments)
    monkeypatch.setattr(tolerance.subprocess, "run", fails)
    with pytest.raises(ToleranceError):
        tolerance.source_commit()


def test_a_run_names_its_commit_on_its_first_line(tmp_path):
    output = tmp_path / "tol.out"
    assert tolerance.run_commit("commit = abc1234\nsettle tt: settle_err_mv=0.1\n", output) == "abc1234"
    assert tolerance.run_commit("commit = abc1234 with uncommitted changes\n", output) == \
        "abc1234 with uncommitted changes"
    with pytest.raises(ToleranceError):
        tolerance.run_commit("settle tt: settle_err_mv=0.1\ncommit = abc1234\n", output)
    with pytest.raises(ToleranceError):
        tolerance.run_commit("", output)
