# ============================================================================
# test_rebuild.py     rebuild with a pedestal, gain fit, worst error
# ============================================================================

import numpy as np
import pytest

from measure.rebuild import RebuildError, best_fit_gain, rebuild, worst_error_pct

CURRENTS = np.array([100, 50, 25, 12.5, 6.25, 3.125, 1.5625])
EXPONENTS = np.array([4, 3, 3, 2, 1, 0, 0])
VOLTS_PER_PA = 2.67e-3
PEDESTAL = 0.010


def ideal_mantissas():
    return PEDESTAL + VOLTS_PER_PA * CURRENTS / 2.0 ** EXPONENTS


def test_known_answer_with_pedestal():
    values = rebuild(ideal_mantissas(), EXPONENTS, PEDESTAL)
    assert values == pytest.approx(VOLTS_PER_PA * CURRENTS, rel=1e-12)
    error, gain = worst_error_pct(values, CURRENTS)
    assert error == pytest.approx(0.0, abs=1e-9)
    assert gain == pytest.approx(1.0 / VOLTS_PER_PA, rel=1e-12)


def test_pedestal_not_subtracted_shows_up():
    values = rebuild(ideal_mantissas(), EXPONENTS, 0.0)
    error, _ = worst_error_pct(values, CURRENTS)
    assert error > 7.0


def test_exponent_off_by_one_is_a_factor_of_two():
    wrong = EXPONENTS.copy()
    wrong[0] += 1
    values = rebuild(ideal_mantissas(), wrong, PEDESTAL)
    assert values[0] == pytest.approx(2 * VOLTS_PER_PA * CURRENTS[0])
    error, _ = worst_error_pct(values, CURRENTS)
    assert error > 40.0


def test_worst_is_picked_in_either_order():
    references = np.array([10.0, 20.0])
    values = np.array([10.0, 23.0])
    first = worst_error_pct(values, references)[0]
    second = worst_error_pct(values[::-1], references[::-1])[0]
    assert first == pytest.approx(second)
    assert first > 5.0


def test_sign_of_error_does_not_cancel():
    references = np.array([1.0, 1.0, 1.0])
    error, gain = worst_error_pct(np.array([0.9, 1.0, 1.1]), references)
    assert gain == pytest.approx(3.0 / 3.02)
    assert error == pytest.approx(abs(gain * 0.9 - 1.0) * 100.0)
    assert error > abs(gain * 1.1 - 1.0) * 100.0


def test_bad_inputs_fail():
    with pytest.raises(RebuildError):
        rebuild([0.1, 0.2], [1], 0.0)
    with pytest.raises(RebuildError):
        rebuild([0.1], [-1], 0.0)
    with pytest.raises(RebuildError):
        best_fit_gain([0.0, 0.0], [1.0, 2.0])
    with pytest.raises(RebuildError):
        best_fit_gain([1.0], [0.0])
