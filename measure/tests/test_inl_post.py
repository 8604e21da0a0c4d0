# ============================================================================
# test_inl_post.py    INL from printed points
# ============================================================================

import pytest

from measure.inl_post import inl
from measure.transfer import TransferError


def log(outputs, step=0.6):
    lines = [f"inl_step_us = {step}"]
    lines += [f"inl_man_mv_{index} = {1e3 * value:.6f}" for index, value in enumerate(outputs)]
    return "\n".join(lines) + "\n"


def test_straight_line_has_no_inl():
    pct, near, count, top = inl(log([0.002 + 0.034 * k for k in range(21)]))
    assert pct == pytest.approx(0.0, abs=1e-4)
    assert count == 15 and top == pytest.approx(0.476)


def test_range_counts_from_the_unexposed_read():
    _, _, count, top = inl(log([0.2 + 0.034 * k for k in range(21)]))
    assert count == 15 and top == pytest.approx(0.476)


def test_one_bent_point_is_found():
    outputs = [0.034 * k for k in range(15)]
    outputs[7] += 0.005
    pct, near, _, _ = inl(log(outputs))
    # 5 mV less its share in the fit, of 0.5 V
    assert 0.8 < pct < 1.0
    assert near < 1.0


def test_a_bend_near_reset_is_reported_there():
    outputs = [0.034 * k for k in range(15)]
    outputs[1] -= 0.003
    _, near, _, _ = inl(log(outputs))
    # 3 mV less its share in the fit
    assert 2.2 < near < 3.0


def test_too_few_points_or_a_gap_fails():
    with pytest.raises(TransferError):
        inl(log([0.1 * k for k in range(10)]))
    text = log([0.034 * k for k in range(15)]).replace("inl_man_mv_3 ", "inl_man_xx_3 ")
    with pytest.raises(TransferError):
        inl(text)
    with pytest.raises(TransferError):
        inl("nothing\n")
