# ============================================================================
# lines.py            logic lines for the column measurement tests
# ============================================================================

import numpy as np

US = 1e-6


def logic_line(time, intervals, low, high):
    """A logic line over TIME, high over each interval in us, with 1 ns edges."""
    points_t, points_v = [0.0], [low]
    for start, end in sorted(intervals):
        points_t += [start * US, start * US + 1e-9, end * US, end * US + 1e-9]
        points_v += [low, high, high, low]
    points_t.append(time[-1])
    points_v.append(low)
    return np.interp(time, points_t, points_v)
