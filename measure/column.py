# ============================================================================
# column.py           function, rebuild and power of one column run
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
    """A finder of the last store clear (WR0 high) within a reset pulse."""
    wr0 = signals.get("v(xcol.wr0)")
    wr0_rises = crossings(signals.time, wr0, half, "rise")
    wr0_falls = crossings(signals.time, wr0, half, "fall")

    def clear_pulse(start, end):
        rises = wr0_rises[(wr0_rises > start) & (wr0_rises < end)]
        falls = wr0_falls[(wr0_falls > start) & (wr0_falls < end + 50e-9)]
        if not len(rises) or not len(falls):
            return None
        return float(rises[-1]), float(falls[-1])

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


def analyse(vectors, currents, start_after=0.0):
    signals = Signals(vectors)
    time = signals.time
    vdd = float(signals.get("v(vdda)")[-1])
    half = vdd / 2
    pixels = sorted(currents)
    report = {"faults": {}, "pixels": {}}
    faults = report["faults"]

    def at(name, instant):
        return value_at(time, signals.get(name), instant)

    def high(name, instant):
        return at(name, instant) > half

    # Frame timing from the pixel lines
    low, clear_pulse, release0 = frame_release(signals, vdd, start_after)
    shutter = crossings(time, signals.get("v(xcol.sh_n)"), half, "rise")
    shutter = shutter[shutter > release0]
    if not len(shutter):
        raise ColumnError("the shutter never closes")
    transfer = float(shutter[0])
    checkpoints = []
    for start, end in low[1:]:
        if start >= transfer:
            break
        pulse = clear_pulse(start, end)
        checkpoints.append((start, end, pulse))
    report["release0"] = release0
    report["transfer"] = transfer
    report["checkpoints"] = [start for start, _, _ in checkpoints]
    faults["checkpoint"] = sum(1 for _, _, pulse in checkpoints if pulse is None)

    # Store writes
    store_faults = 0
    dec = signals.get("v(xcol.dec)")
    for pixel in pixels:
        for start, end in high_intervals(time, signals.get(f"v(xcol.wr{pixel})"), half):
            if start < start_after or end + 30e-9 > time[-1]:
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
    valid = [(start, end) for start, end in high_intervals(time, signals.get("v(valid)"), half)
             if start > transfer]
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
        end = max(entry["end"] for entry in readout.values()) + 500e-9
    else:
        report["rebuild_err_pct"] = None
        end = transfer + 33e-6

    # Analogue power over the frame and its readout
    supply = -(signals.get("i(vdda)") + signals.get("i(vbias)"))
    end = min(end, float(time[-1]))
    report["power_uw"] = 1e6 * vdd * mean_over(time, supply, release0, end)
    return report


def figures(report):
    """The bench's printed lines, name = number."""
    lines = [f"function_faults = {report['function_faults']}"]
    for kind, count in report["faults"].items():
        lines.append(f"{kind}_faults = {count}")
    if report["rebuild_err_pct"] is not None:
        lines.append(f"rebuild_err_pct = {report['rebuild_err_pct']:.3f}")
    lines.append(f"power_uw = {report['power_uw']:.4f}")
    for pixel, entry in sorted(report["pixels"].items()):
        lines.append(f"pixel{pixel}_pedestal_mv = {1e3 * entry['pedestal']:.2f}")
        lines.append(f"pixel{pixel}_fd_swing_mv = {1e3 * entry['fd_swing']:.1f}")
        if "man" in entry:
            lines.append(f"pixel{pixel}_exp = {entry['exp']}")
            lines.append(f"pixel{pixel}_man_mv = {1e3 * entry['man']:.2f}")
        if "value" in entry:
            lines.append(f"pixel{pixel}_value_mv = {1e3 * entry['value']:.2f}")
            lines.append(f"pixel{pixel}_err_pct = {entry['error_pct']:.2f}")
    return lines
