# ============================================================================
# wave.py             crossings and samples of sampled waveforms
# ============================================================================

import numpy as np


class WaveError(ValueError):
    pass


def value_at(time, signal, instant):
    """Linear interpolation of signal at instant; the instant must lie inside the record."""
    if instant < time[0] or instant > time[-1]:
        raise WaveError(f"instant {instant:g} s lies outside the record")
    return float(np.interp(instant, time, signal))


def crossings(time, signal, level, edge):
    """Times where signal crosses level, edge 'rise' or 'fall', interpolated."""
    if edge not in ("rise", "fall"):
        raise WaveError(f"edge must be 'rise' or 'fall', not {edge!r}")
    above = signal > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before = signal[index]
    after = signal[index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def high_intervals(time, signal, level):
    """(start, end) pairs where signal stays above level; an open end is dropped."""
    rises = crossings(time, signal, level, "rise")
    falls = crossings(time, signal, level, "fall")
    if signal[0] > level:
        rises = np.concatenate(([time[0]], rises))
    pairs = []
    for start in rises:
        later = falls[falls > start]
        if len(later):
            pairs.append((float(start), float(later[0])))
    return pairs


def mean_over(time, signal, start, end):
    """Time average of signal over [start, end], by the trapezoid rule."""
    if not (time[0] <= start < end <= time[-1]):
        raise WaveError(f"window {start:g}..{end:g} s lies outside the record")
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (end - start))
