# ============================================================================
# column.py           function, rebuild and power of a column run
# ============================================================================

import re

import numpy as np

from measure.rebuild import rebuild, worst_error_pct
from measure.wave import crossings, high_intervals, mean_over, value_at

MANTISSA_LIMIT = 0.420
MARKED_RESET_BAND = 0.020
UNMARKED_MOVE = 0.005
RESET_SEEN = 0.050
SURE_MARK = 0.130
SLOT_WRITE_DELAY = 625e-9
WRITE_LENGTH = 125e-9
HOLD_BAND = 0.001
RELEASE_SETTLE = 50e-9
SELECT_SETTLE = 150e-9
DEC_SETUP = 20e-9
WINDOW_BEFORE = 9.25e-6
READOUT_TAIL = 500e-9
READOUT_SPAN = 33e-6

# The bench runs two frames back to back and judges the second: the first
# starts from the supply ramp, which the product never repeats
FRAMES = 2


class ColumnError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def photocurrents(deck_text):
    """{pixel: photocurrent in A} from the bench's photodiode instances."""
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    found = {}
    for match in re.finditer(r"^\s*xpd(\d+)\s+\S+\s+\S+\s+photodiode\s+iph\s*=\s*([0-9.eE+-]+)([fpnu]?)\s*$",
                             deck_text, re.MULTILINE | re.IGNORECASE):
        found[int(match.group(1))] = float(match.group(2)) * scale[match.group(3).lower()]
    if not found:
        raise ColumnError("the deck has no photodiode instances")
    if sorted(found) != list(range(len(found))):
        raise ColumnError(f"photodiodes are not numbered 0..N-1: {sorted(found)}")
    if sum(1 for current in found.values() if current == 0) != 1:
        raise ColumnError("exactly one pixel must be dark")
    return found


class Signals:
    """Named vectors of a run, looked up under ngspice's spellings."""

    def __init__(self, vectors):
        self.vectors = {name.lower(): value for name, value in vectors.items()}
        self.time = self.get("time")

    def get(self, name):
        name = name.lower()
        inner = name[2:-1] if name[:2] in ("v(", "i(") and name.endswith(")") else name
        for candidate in (name, inner, f"{inner}#branch"):
            if candidate in self.vectors:
                return self.vectors[candidate]
        raise ColumnError(f"the run saved no vector {name}")


# ----------------------------------------------------------------------------
# Analysis
# ----------------------------------------------------------------------------
def reset_pulses(signals, vdd, start_after):
    """(start, end) of each low pulse of the pixels' RST_N after start-up."""
    reset_n = signals.get("v(xcol.rst_n_pix)")
    return [(start, end) for start, end in high_intervals(signals.time, vdd - reset_n, vdd / 2)
            if start > start_after]


def clear_pulses(signals, half):
    """A finder of the last store clear (WR0 high, DEC low ahead of it)
    within a reset pulse. A frame's start also sets every store inside its
    pulse, so a write with DEC high is never taken for the clear."""
    time = signals.time
    wr0 = signals.get("v(xcol.wr0)")
    dec = signals.get("v(xcol.dec)")
    wr0_rises = crossings(time, wr0, half, "rise")
    wr0_falls = crossings(time, wr0, half, "fall")
    clears = np.array([rise for rise in wr0_rises
                       if rise - DEC_SETUP >= time[0] and value_at(time, dec, rise - DEC_SETUP) < half])

    def clear_pulse(start, end):
        rises = clears[(clears > start) & (clears < end)]
        if not len(rises):
            return None
        falls = wr0_falls[(wr0_falls > rises[-1]) & (wr0_falls < end + 50e-9)]
        if not len(falls):
            return None
        return float(rises[-1]), float(falls[0])

    return clear_pulse


def frame_release(signals, vdd, start_after):
    """Reset pulses after start-up, the clear finder, and the frame's release."""
    low = reset_pulses(signals, vdd, start_after)
    if not low:
        raise ColumnError("no reset pulse after start-up")
    clear_pulse = clear_pulses(signals, vdd / 2)
    first = clear_pulse(*low[0])
    if first is None:
        raise ColumnError("the frame start has no clear pulse")
    return low, clear_pulse, first[1]


def frame_timing(signals, vdd, start_after, frames):
    """Release, transfer and checkpoint pulses of each frame, in order.

    The first frame opens with the first reset pulse after start-up; each
    later one with the pulse that begins after the previous transfer, which
    holds that frame's readout and its own start. A frame's release is the
    last store clear within its opening pulse.
    """
    time = signals.time
    low, clear_pulse, release = frame_release(signals, vdd, start_after)
    closes = crossings(time, signals.get("v(xcol.sh_n)"), vdd / 2, "rise")
    timing = []
    opening = 0
    for number in range(1, frames + 1):
        if number > 1:
            later = [index for index, (start, _) in enumerate(low) if start > timing[-1]["transfer"]]
            if not later:
                raise ColumnError(f"the run ends before frame {number}'s release: "
                                  f"{len(timing)} of {frames} frames")
            opening = later[0]
            pulse = clear_pulse(*low[opening])
            if pulse is None:
                raise ColumnError(f"frame {number}'s start has no clear pulse")
            release = pulse[1]
        shutter = closes[closes > release]
        if not len(shutter):
            raise ColumnError(f"frame {number}'s shutter never closes")
        transfer = float(shutter[0])
        checkpoints = []
        for start, end in low[opening + 1:]:
            if start >= transfer:
                break
            checkpoints.append((start, end, clear_pulse(start, end)))
        timing.append({"release": release, "transfer": transfer, "checkpoints": checkpoints})
    return timing


def analyse(vectors, currents, start_after=0.0, frames=FRAMES):
    """Every frame judged apart; faults over all of them, rebuild and power
    of the last, which the figures call the judged frame."""
    signals = Signals(vectors)
    vdd = float(signals.get("v(vdda)")[-1])
    timing = frame_timing(signals, vdd, start_after, frames)
    reports = []
    span_start = start_after
    for number, frame in enumerate(timing):
        following = timing[number + 1]["release"] if number + 1 < len(timing) else float(signals.time[-1])
        reports.append(analyse_frame(signals, currents, vdd, frame, span_start, following))
        span_start = reports[-1]["end"]
    judged = reports[-1]
    faults = {kind: sum(report["faults"][kind] for report in reports) for kind in judged["faults"]}
    return {
        "frames": reports,
        "faults": faults,
        "function_faults": sum(faults.values()),
        "rebuild_err_pct": judged["rebuild_err_pct"],
        "power_uw": judged["power_uw"],
        "pixels": judged["pixels"],
        "release0": judged["release0"],
        "transfer": judged["transfer"],
    }


def analyse_frame(signals, currents, vdd, frame, span_start, following):
    """One frame from its release to the end of its readout.

    Store writes count from span_start (the previous frame's end, or
    start-up) to this frame's end; the readout is the VALID pulses between
    the transfer and the next frame's release (following).
    """
    time = signals.time
    half = vdd / 2
    pixels = sorted(currents)
    report = {"faults": {}, "pixels": {}}
    faults = report["faults"]

    def at(name, instant):
        return value_at(time, signals.get(name), instant)

    def high(name, instant):
        return at(name, instant) > half

    # Frame timing from the pixel lines, and its end after the readout
    release0, transfer = frame["release"], frame["transfer"]
    checkpoints = frame["checkpoints"]
    report["release0"] = release0
    report["transfer"] = transfer
    report["checkpoints"] = [start for start, _, _ in checkpoints]
    faults["checkpoint"] = sum(1 for _, _, pulse in checkpoints if pulse is None)
    valid = [(start, end) for start, end in high_intervals(time, signals.get("v(valid)"), half)
             if transfer < start < following]
    frame_end = (max(end for _, end in valid) + READOUT_TAIL) if valid else transfer + READOUT_SPAN
    frame_end = min(frame_end, float(time[-1]))
    report["end"] = frame_end

    # Store writes
    store_faults = 0
    dec = signals.get("v(xcol.dec)")
    for pixel in pixels:
        for start, end in high_intervals(time, signals.get(f"v(xcol.wr{pixel})"), half):
            if start < span_start or start >= frame_end or end + 30e-9 > time[-1]:
                continue
            # The value the logic set up before the write, not DEC while
            # eight latches pull on it
            wanted = value_at(time, dec, start - DEC_SETUP) > half
            if high(f"v(xcol.xpix{pixel}.q)", end + 30e-9) != wanted:
                store_faults += 1
    faults["store"] = store_faults

    # Slot writes: write pulses of one pixel alone
    slot_starts = {}
    for pixel in pixels:
        others = [signals.get(f"v(xcol.wr{other})") for other in pixels if other != pixel]
        slot_starts[pixel] = [
            start - SLOT_WRITE_DELAY
            for start, end in high_intervals(time, signals.get(f"v(xcol.wr{pixel})"), half)
            if release0 < start < transfer
            and not any(value_at(time, line, 0.5 * (start + end)) > half for line in others)
        ]

    # Releases, resets and mantissas at the floating diffusion
    release_faults = 0
    mantissa_faults = 0
    resets_seen = {}
    for pixel in pixels:
        pd = f"v(pd{pixel})"
        releases = [release0]
        seen = 0
        for start, end, pulse in checkpoints:
            if pulse is None:
                continue
            clear_start, clear_end = pulse
            marked = high(f"v(xcol.xpix{pixel}.q)", clear_start - 20e-9)
            # From the pixel's slot in this window, if it had one: a marked
            # store may start the reset early through the reset switch's leakage
            slots = [slot for slot in slot_starts[pixel] if start - WINDOW_BEFORE < slot < start]
            before = at(pd, slots[-1] - 10e-9) if slots else at(pd, start - 20e-9)
            after = at(pd, end + 100e-9)
            if after - before > RESET_SEEN:
                seen += 1
            if marked:
                releases.append(clear_end)
                if abs(at(pd, clear_start) - vdd) > MARKED_RESET_BAND:
                    release_faults += 1
            else:
                # From just after the last slot's select has let go, against
                # the pixel's own slope over the microsecond after the pulse
                settled = at(pd, start + SELECT_SETTLE)
                slope = (at(pd, end + 1.2e-6) - at(pd, end + 200e-9)) / 1e-6
                moved = after - settled - slope * (end + 100e-9 - start - SELECT_SETTLE)
                if abs(moved) > UNMARKED_MOVE:
                    release_faults += 1
        resets_seen[pixel] = seen
        fd = f"v(xcol.xpix{pixel}.fd)"
        released = at(fd, releases[-1] + RELEASE_SETTLE)
        swing = released - at(fd, transfer - 20e-9)
        if swing > MANTISSA_LIMIT:
            mantissa_faults += 1
        report["pixels"][pixel] = {
            "releases": releases[1:],
            "current": currents[pixel],
            "resets_seen": seen,
            "fd_swing": swing,
            "pedestal": at(fd, release0 + RELEASE_SETTLE) - vdd,
        }
    faults["release"] = release_faults
    faults["mantissa"] = mantissa_faults

    # A pixel SURE_MARK below its release level when its slot starts must be
    # marked. Slot writes are the write pulses of one pixel alone.
    missed = 0
    for pixel in pixels:
        pd = f"v(pd{pixel})"
        releases = sorted([release0] + report["pixels"][pixel].get("releases", []))
        for slot in slot_starts[pixel]:
            released = [instant for instant in releases if instant < slot]
            drop = at(pd, released[-1] + RELEASE_SETTLE) - at(pd, slot - 10e-9)
            written = slot + SLOT_WRITE_DELAY + WRITE_LENGTH + 30e-9
            if drop >= SURE_MARK and not high(f"v(xcol.xpix{pixel}.q)", written):
                missed += 1
    faults["unmarked"] = missed

    # Readout
    readout = {}
    readout_faults = 0
    for start, end in valid:
        middle = 0.5 * (start + end)
        pixel = sum(int(high(f"v(pix{bit})", middle)) << bit for bit in range(3))
        exponent = sum(int(high(f"v(exp{bit})", middle)) << bit for bit in range(3))
        early, late = start + 50e-9, end - 50e-9
        signal_drift = at("v(vs)", late) - at("v(vs)", early)
        reset_drift = at("v(vr)", late) - at("v(vr)", early)
        held = abs(signal_drift) < HOLD_BAND and abs(reset_drift) < HOLD_BAND
        if pixel in readout or not held:
            readout_faults += 1
            continue
        readout[pixel] = {
            "exp": exponent,
            "man": at("v(vr)", middle) - at("v(vs)", middle),
            "end": end,
        }
    exp_faults = 0
    for pixel in pixels:
        if pixel not in readout:
            readout_faults += 1
            continue
        report["pixels"][pixel].update(readout[pixel])
        if readout[pixel]["exp"] != resets_seen[pixel]:
            exp_faults += 1
    faults["readout"] = readout_faults
    faults["exponent"] = exp_faults
    report["function_faults"] = sum(faults.values())

    # Rebuild
    complete = all("man" in report["pixels"][pixel] for pixel in pixels)
    if complete:
        dark = next(pixel for pixel in pixels if currents[pixel] == 0)
        lit = [pixel for pixel in pixels if pixel != dark]
        values = rebuild([report["pixels"][p]["man"] for p in lit],
                         [report["pixels"][p]["exp"] for p in lit],
                         report["pixels"][dark]["man"])
        error, gain = worst_error_pct(values, [currents[p] for p in lit])
        for pixel, value in zip(lit, values):
            report["pixels"][pixel]["value"] = value
            report["pixels"][pixel]["error_pct"] = 100.0 * (gain * value - currents[pixel]) / currents[pixel]
        report["rebuild_err_pct"] = error
    else:
        report["rebuild_err_pct"] = None

    # Analogue power over the frame and its readout
    supply = -(signals.get("i(vdda)") + signals.get("i(vbias)"))
    report["power_uw"] = 1e6 * vdd * mean_over(time, supply, release0, frame_end)
    return report




def pixel_figures(pixels, prefix=""):
    """One frame's pixel lines, each name led by prefix."""
    lines = []
    for pixel, entry in sorted(pixels.items()):
        name = f"{prefix}pixel{pixel}"
        lines.append(f"{name}_pedestal_mv = {1e3 * entry['pedestal']:.2f}")
        lines.append(f"{name}_fd_swing_mv = {1e3 * entry['fd_swing']:.1f}")
        if "man" in entry:
            lines.append(f"{name}_exp = {entry['exp']}")
            lines.append(f"{name}_man_mv = {1e3 * entry['man']:.2f}")
        if "value" in entry:
            lines.append(f"{name}_value_mv = {1e3 * entry['value']:.2f}")
            lines.append(f"{name}_err_pct = {entry['error_pct']:.2f}")
    return lines


def figures(report):
    """The bench's printed lines, name = number: faults over every frame;
    the judged (last) frame's rebuild, power and pixels under plain names,
    and each earlier frame's under its number."""
    lines = [f"function_faults = {report['function_faults']}"]
    for kind, count in report["faults"].items():
        lines.append(f"{kind}_faults = {count}")
    frames = report["frames"]
    for number, frame in enumerate(frames, 1):
        lines.append(f"frame{number}_function_faults = {sum(frame['faults'].values())}")
        lines.append(f"frame{number}_release_us = {1e6 * frame['release0']:.4f}")
    judged = frames[-1]
    if judged["rebuild_err_pct"] is not None:
        lines.append(f"rebuild_err_pct = {judged['rebuild_err_pct']:.3f}")
    lines.append(f"power_uw = {judged['power_uw']:.4f}")
    for number, frame in enumerate(frames[:-1], 1):
        if frame["rebuild_err_pct"] is not None:
            lines.append(f"rebuild{number}_err_pct = {frame['rebuild_err_pct']:.3f}")
        lines.append(f"power{number}_uw = {frame['power_uw']:.4f}")
    lines += pixel_figures(judged["pixels"])
    for number, frame in enumerate(frames[:-1], 1):
        lines += pixel_figures(frame["pixels"], f"frame{number}_")
    return lines
