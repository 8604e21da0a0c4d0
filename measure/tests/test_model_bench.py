# ============================================================================
# test_model_bench.py deck handling of the model bench
# ============================================================================

import pytest

from measure import model_bench as bench
from measure.model import ModelError


def environment(tmp_path):
    return {"$SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "$SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "$ROOT": str(tmp_path)}


def test_expand_writes_out_includes_and_leaves_out_listed_cells(tmp_path):
    (tmp_path / "core.sp").write_text(".subckt core A B\n.ends\n")
    (tmp_path / "bias.sp").write_text(".subckt bias A\nR1 A 0 $ROOT\n.ends\n")
    deck = "title\n.include $ROOT/core.sp\n.include $ROOT/bias.sp\nX1 a b core\n"
    text = bench.expand(deck, environment(tmp_path), {"core"})
    assert ".subckt core" not in text and "left out" in text
    assert f"R1 A 0 {tmp_path}" in text and ".include" not in text


def test_kit_goes_after_the_title(tmp_path):
    text = bench.with_kit("my bench\nV1 a 0 1\n", environment(tmp_path))
    assert text.splitlines()[:3] == ["my bench", f".include {tmp_path}/header.spice",
                                     f".include {tmp_path}/cells.spice"]


def test_deck_parameter_once_with_its_prefix():
    assert bench.deck_parameter(".param i_lit = 80p\n", "i_lit") == pytest.approx(80e-12)
    for text in ("", ".param i_lit = 80p\n.param i_lit = 8p\n", ".param i_lit = {2*a}\n"):
        with pytest.raises(ModelError):
            bench.deck_parameter(text, "i_lit")


def test_currents_set_in_the_threshold_deck():
    deck = "".join(f".param iph{pixel} = 40p\n" for pixel in range(8))
    text = bench.with_currents(deck, [1e-12 * (pixel + 1) for pixel in range(8)])
    assert ".param iph0 = 1.000000p" in text and ".param iph7 = 8.000000p" in text
    with pytest.raises(ModelError):
        bench.with_currents(deck.replace(".param iph3 = 40p\n", ""), [1e-12] * 8)
