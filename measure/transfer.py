# ============================================================================
# transfer.py         swing and linearity of a transfer curve
# ============================================================================

import numpy as np


class TransferError(ValueError):
    pass


def incremental_swing(stimulus, response, share=0.9, points=2000):
    """Output span over which d(response)/d(stimulus) stays at least share of
    its value at mid-scale, mid-scale being halfway through the response's
    excursion. Returns (span, mid-scale gain, low end, high end)."""
    stimulus = np.asarray(stimulus, dtype=float)
    response = np.asarray(response, dtype=float)
    if stimulus.shape != response.shape or stimulus.size < 10:
        raise TransferError("stimulus and response must pair up, ten points or more")
    order = np.argsort(stimulus)
    stimulus, response = stimulus[order], response[order]
    keep = np.concatenate(([True], np.diff(stimulus) > 0))
    stimulus, response = stimulus[keep], response[keep]

    # Even grid in the stimulus, light smoothing against time-step noise
    grid = np.linspace(stimulus[0], stimulus[-1], points)
    values = np.interp(grid, stimulus, response)
    kernel = np.ones(5) / 5
    values = np.convolve(np.pad(values, 2, mode="edge"), kernel, mode="valid")
    gain = np.gradient(values, grid)

    middle = 0.5 * (values.max() + values.min())
    centre = int(np.argmin(np.abs(values - middle)))
    mid_gain = gain[centre]
    if not np.isfinite(mid_gain) or abs(mid_gain) < 1e-6:
        raise TransferError("no gain at mid-scale")
    good = gain / mid_gain >= share
    low = centre
    while low > 0 and good[low - 1]:
        low -= 1
    high = centre
    while high < points - 1 and good[high + 1]:
        high += 1
    span = abs(values[high] - values[low])
    return float(span), float(mid_gain), float(min(values[low], values[high])), float(max(values[low], values[high]))


def line_deviation(charges, outputs):
    """Deviations of outputs from their least-squares line against charges."""
    charges = np.asarray(charges, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if charges.shape != outputs.shape or charges.size < 3:
        raise TransferError("at least three paired points are needed")
    slope, offset = np.polyfit(charges, outputs, 1)
    return outputs - (slope * charges + offset), float(slope)
