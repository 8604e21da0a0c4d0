# ============================================================================
# test_tolerance.py   option tightening and agreement
# ============================================================================

import pytest

from measure.tolerance import (ToleranceError, agrees, deck_options, margin, option_value,
                               parse_figures, tighten)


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
