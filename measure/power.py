# ============================================================================
# power.py            power by block over one frame
# ============================================================================

from measure.column import Signals
from measure.wave import high_intervals, mean_over

# A block's first microsecond after its enable is left out of its current
TURN_ON = 1e-6
# The idle stretch keeps this far from the windows on either side
IDLE_MARGIN = 10e-6


class PowerError(ValueError):
    pass


def within(intervals, start, end, name):
    """The intervals inside [start, end]; one across either bound fails."""
    kept = []
    for first, last in intervals:
        if start <= first and last <= end:
            kept.append((first, last))
        elif first < end and last > start:
            raise PowerError(f"{name} is high from {1e6 * first:.3f} to {1e6 * last:.3f} us, "
                             f"across the frame's bounds {1e6 * start:.3f} and {1e6 * end:.3f} us")
    return kept


def idle_stretch(windows, margin=IDLE_MARGIN):
    """The longest gap between two consecutive windows, less a margin at each end."""
    if len(windows) < 2:
        raise PowerError(f"the frame has {len(windows)} windows; the idle stretch lies between two")
    windows = sorted(windows)
    gaps = [(end, start) for (_, end), (start, _) in zip(windows, windows[1:])]
    first, last = max(gaps, key=lambda gap: gap[1] - gap[0])
    if last - first <= 2 * margin:
        raise PowerError(f"no gap between windows is longer than {2e6 * margin:g} us")
    return first + margin, last - margin


def mean_while_on(time, signal, intervals):
    """Time average of signal over the intervals, each from TURN_ON after its start."""
    spans = [(start + TURN_ON, end) for start, end in intervals]
    if any(end <= start for start, end in spans):
        raise PowerError(f"an enable lasts {1e6 * TURN_ON:g} us or less")
    total = sum(end - start for start, end in spans)
    return sum(mean_over(time, signal, start, end) * (end - start) for start, end in spans) / total


def power_by_block(vectors, release, end):
    """Average power of each block over one frame, from its release to the
    end of its readout, in W.

    The idle current is VDDA's over the longest stretch between two windows,
    where neither the sink nor the preamplifier is on: the bus keeper
    through the idle followers, and leakage. It flows all frame. The sink's
    current is VDDA's over the readout, where the sink alone is on, less the
    idle current, for as long as the sink is on; the preamplifier's is
    VDDA's over the windows less both, for as long as the windows last. The
    bias is the bench's VIB supply (IB_AMP, IB_SINK and IB_IDLE). The rest
    of VDDA (pixels, latch, sample-and-hold) is what is left.
    """
    signals = Signals(vectors)
    time = signals.time
    if not time[0] <= release < end <= time[-1]:
        raise PowerError(f"the frame {1e6 * release:.3f} to {1e6 * end:.3f} us is not inside the record")
    vdd = float(signals.get("v(vdda)")[-1])
    supply = -signals.get("i(vdda)")
    bias = -signals.get("i(vbias)")
    sink_on = within(high_intervals(time, signals.get("v(xcol.en_sink)"), vdd / 2), release, end, "EN_SINK")
    windows = within(high_intervals(time, signals.get("v(xcol.en_amp)"), vdd / 2), release, end, "EN_AMP")
    readout = [(s, e) for s, e in sink_on if not any(s < b and e > a for a, b in windows)]
    if not windows:
        raise PowerError("the frame has no window")
    if not readout:
        raise PowerError("the frame has no readout with the sink alone on")

    # Idle, sink and preamplifier currents
    stretch = idle_stretch(windows)
    if any(s < stretch[1] and e > stretch[0] for s, e in sink_on):
        raise PowerError("the sink is on between the windows")
    idle = mean_over(time, supply, *stretch)
    sink = mean_while_on(time, supply, readout) - idle
    preamp = mean_while_on(time, supply, windows) - idle - sink
    if sink <= 0 or preamp <= 0:
        raise PowerError(f"sink {1e9 * sink:.1f} nA, preamplifier {1e9 * preamp:.1f} nA: "
                         "each must draw current")

    # Shares of the frame
    frame = end - release
    sink_time = sum(e - s for s, e in sink_on)
    window_time = sum(e - s for s, e in windows)
    total = vdd * mean_over(time, supply + bias, release, end)
    if total <= 0:
        raise PowerError("the supplies deliver no power over the frame")
    blocks = {
        "bias": vdd * mean_over(time, bias, release, end),
        "idle": vdd * idle,
        "sink": vdd * sink * sink_time / frame,
        "preamplifier": vdd * preamp * window_time / frame,
    }
    blocks["rest"] = total - sum(blocks.values())
    return {"blocks": blocks, "total": total, "idle_current": idle, "idle_stretch": stretch}
