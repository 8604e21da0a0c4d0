# ============================================================================
# test_wave.py        crossings and averages on known signals
# ============================================================================

import numpy as np
import pytest

from measure.wave import WaveError, crossings, high_intervals, mean_over, value_at

TIME = np.linspace(0.0, 4e-6, 4001)
# 1 MHz square-ish wave: high over [0.25, 0.75] us of each period
PULSE = np.where((TIME % 1e-6 > 0.25e-6) & (TIME % 1e-6 < 0.75e-6), 1.8, 0.0)


def test_rise_and_fall_are_not_swapped():
    rises = crossings(TIME, PULSE, 0.9, "rise")
    falls = crossings(TIME, PULSE, 0.9, "fall")
    assert rises[0] == pytest.approx(0.25e-6, abs=2e-9)
    assert falls[0] == pytest.approx(0.75e-6, abs=2e-9)
    assert len(rises) == 4 and len(falls) == 4


def test_interpolated_crossing_of_a_ramp():
    ramp = 2.0 * TIME / 4e-6
    assert crossings(TIME, ramp, 0.5, "rise")[0] == pytest.approx(1e-6, rel=1e-9)
    assert len(crossings(TIME, ramp, 0.5, "fall")) == 0


def test_high_intervals():
    pairs = high_intervals(TIME, PULSE, 0.9)
    assert len(pairs) == 4
    start, end = pairs[1]
    assert end - start == pytest.approx(0.5e-6, abs=2e-9)


def test_mean_of_a_known_duty():
    assert mean_over(TIME, PULSE, 0.0, 4e-6) == pytest.approx(0.9, rel=5e-3)
    assert mean_over(TIME, 2.0 * TIME, 1e-6, 3e-6) == pytest.approx(4e-6, rel=1e-9)


def test_value_at_and_bounds():
    ramp = 2.0 * TIME
    assert value_at(TIME, ramp, 1e-6) == pytest.approx(2e-6)
    with pytest.raises(WaveError):
        value_at(TIME, ramp, 5e-6)
    with pytest.raises(WaveError):
        mean_over(TIME, ramp, 3e-6, 5e-6)
    with pytest.raises(WaveError):
        crossings(TIME, ramp, 0.5, "up")
