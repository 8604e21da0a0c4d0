# ============================================================================
# strobe.py           simulator time step across comparator strobes
# ============================================================================

import numpy as np

# A strobe integrated in one 0.6 ns step once resolved the wrong way; the
# bridge's 100 ps ramps keep the rising edge fine, and this holds them to it
LONGEST_STEP = 100e-12


class StrobeError(ValueError):
    pass


def steps_across(time, clock, level, edge, after):
    """The time step that holds each crossing of clock through level, on
    edge 'rise' or 'fall', for crossings that begin after the instant after."""
    if edge not in ("rise", "fall"):
        raise StrobeError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if time.ndim != 1 or time.shape != clock.shape or len(time) < 2:
        raise StrobeError("time and clock must be one-dimensional records of equal length")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(clock)):
        raise StrobeError("the record holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise StrobeError("time does not increase at every point")
    above = clock > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    index = index[time[index] >= after]
    return time[index + 1] - time[index]


def longest_step(time, clock, vdd, after, edge="rise"):
    """Longest step across the clock's midpoint on edge, and the number of
    such crossings; a record with no crossing after the instant fails."""
    if not vdd > 0:
        raise StrobeError(f"supply {vdd!r} V is not positive")
    steps = steps_across(time, clock, 0.5 * vdd, edge, after)
    if not len(steps):
        raise StrobeError(f"the clock has no {edge} through {0.5 * vdd:g} V after {after:g} s")
    return float(np.max(steps)), len(steps)


def strobe_figures(records, clock_name, after, prefix="strobe"):
    """Figure lines for the longest rising and falling steps over every
    record (a list of vector dicts), and the longest rising step in s."""
    if not records:
        raise StrobeError("no record to read the strobes from")
    rising, falling, count = 0.0, 0.0, 0
    for vectors in records:
        try:
            time, clock, supply = vectors["time"], vectors[clock_name], vectors["v(vdda)"]
        except KeyError as error:
            raise StrobeError(f"the record has no vector {error}") from error
        vdd = float(supply[-1])
        step, crossings = longest_step(time, clock, vdd, after, "rise")
        rising = max(rising, step)
        count += crossings
        falling = max(falling, longest_step(time, clock, vdd, after, "fall")[0])
    lines = [f"{prefix}_rise_step_ps = {1e12 * rising:.1f}",
             f"{prefix}_fall_step_ps = {1e12 * falling:.1f}",
             f"{prefix}_rises = {count}"]
    return lines, rising


def check(rising):
    """Fails where a strobe rose through its midpoint in a step over LONGEST_STEP."""
    if not rising <= LONGEST_STEP:
        raise StrobeError(f"a strobe rose through its midpoint in one {1e12 * rising:.1f} ps step, "
                          f"over {1e12 * LONGEST_STEP:.0f} ps")
