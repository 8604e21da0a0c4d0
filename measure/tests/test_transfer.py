# ============================================================================
# test_transfer.py    swing and line deviation on known curves
# ============================================================================

import numpy as np
import pytest

from measure.transfer import TransferError, incremental_swing, line_deviation


def clipped(stimulus, gain=0.85, low=0.3, high=0.9):
    return np.clip(gain * stimulus - 0.6, low, high)


def test_clipped_line_gives_its_span():
    stimulus = np.linspace(0.5, 1.8, 3000)
    span, gain, low, high = incremental_swing(stimulus, clipped(stimulus))
    assert gain == pytest.approx(0.85, rel=1e-3)
    assert span == pytest.approx(0.6, abs=0.01)
    assert low == pytest.approx(0.3, abs=0.01) and high == pytest.approx(0.9, abs=0.01)


def test_falling_sweep_order_does_not_matter():
    stimulus = np.linspace(1.8, 0.5, 3000)
    span, _, _, _ = incremental_swing(stimulus, clipped(stimulus))
    assert span == pytest.approx(0.6, abs=0.01)


def test_soft_compression_counts_where_gain_drops():
    stimulus = np.linspace(0.0, 1.0, 4000)
    response = np.tanh(2 * (stimulus - 0.5))
    span, gain, _, _ = incremental_swing(stimulus, response)
    assert gain == pytest.approx(2.0, rel=1e-2)
    # gain falls to 90% where sech^2 = 0.9, x - 0.5 = +-0.1639
    assert span == pytest.approx(2 * np.tanh(2 * 0.1639), rel=0.02)


def test_inverting_stage_keeps_its_span():
    stimulus = np.linspace(0.5, 1.8, 3000)
    span, gain, _, _ = incremental_swing(stimulus, -clipped(stimulus))
    assert gain == pytest.approx(-0.85, rel=1e-3)
    assert span == pytest.approx(0.6, abs=0.01)


def test_line_deviation_of_a_bowed_curve():
    # x^2 on [0, 1] is best fitted by x - 1/6, which misses by 1/6 at the ends
    charges = np.linspace(0.0, 1.0, 1001)
    outputs = 0.5 * charges + 0.01 * charges * charges
    deviation, slope = line_deviation(charges, outputs)
    assert slope == pytest.approx(0.51, rel=1e-3)
    assert np.max(np.abs(deviation)) == pytest.approx(0.01 / 6, rel=0.01)
    assert deviation[0] > 0 and deviation[500] < 0


def test_bad_inputs_fail():
    with pytest.raises(TransferError):
        incremental_swing([1, 2, 3], [1, 2, 3])
    with pytest.raises(TransferError):
        incremental_swing(np.linspace(0, 1, 50), np.zeros(50))
    with pytest.raises(TransferError):
        line_deviation([1.0, 2.0], [1.0, 2.0])
