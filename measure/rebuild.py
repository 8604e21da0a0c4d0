# ============================================================================
# rebuild.py          pixel value rebuild and its error of reading
# ============================================================================

import numpy as np


class RebuildError(ValueError):
    pass


def rebuild(mantissas, exponents, dark_mantissa):
    """Value = (Man - Man_dark) * 2^EXP, pixel by pixel."""
    mantissas = np.asarray(mantissas, dtype=float)
    exponents = np.asarray(exponents)
    if mantissas.shape != exponents.shape:
        raise RebuildError("one exponent is needed for each mantissa")
    if np.any(exponents < 0) or np.any(exponents != np.round(exponents)):
        raise RebuildError(f"exponents must be whole and not negative: {exponents}")
    return (mantissas - dark_mantissa) * 2.0 ** exponents


def best_fit_gain(values, references):
    """The one gain g that minimises the sum of ((g*value - ref)/ref)^2."""
    values = np.asarray(values, dtype=float)
    references = np.asarray(references, dtype=float)
    if values.shape != references.shape or values.size == 0:
        raise RebuildError("values and references must pair up")
    if np.any(references <= 0):
        raise RebuildError("references must be positive")
    ratio = values / references
    if not np.any(ratio):
        raise RebuildError("every value is zero: no gain fits")
    return float(np.sum(ratio) / np.sum(ratio * ratio))


def worst_error_pct(values, references):
    """Largest |g*value - ref| / ref in percent after the best-fit gain g, and g."""
    gain = best_fit_gain(values, references)
    references = np.asarray(references, dtype=float)
    errors = np.abs(gain * np.asarray(values, dtype=float) - references) / references
    return float(100.0 * np.max(errors)), gain
