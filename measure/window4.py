# ============================================================================
# window4.py          window-4 decisions, faults and projected mantissas
# ============================================================================

from measure.column import (DEC_SETUP, MARKED_RESET_BAND, RELEASE_SETTLE, RESET_SEEN,
                            SELECT_SETTLE, SLOT_WRITE_DELAY, SURE_MARK, UNMARKED_MOVE,
                            ColumnError, Signals, frame_release)
from measure.wave import crossings, high_intervals, value_at

# Checkpoint 3's release to the transfer at T
TO_TRANSFER = 80e-6
SLOT_LENGTH = 1e-6
WRITE_SETTLE = 30e-9
SELECT_GUARD = 10e-9
SLOPE_FROM = 200e-9
SLOPE_TO = 1.2e-6


def analyse(vectors, start_after=0.0, placed_pixel=0):
    """Faults, drops and projected mantissas of one window-4 run.

    The frame's release stands for checkpoint 3's, and the run reaches past
    checkpoint 4. A pixel's drop at its decision is its FD's fall from its
    release level to just before its select rises, scaled to the
    comparator's strobe by the time since that level was taken. Selecting the pixel pulls its FD
    down by some tens of mV until select falls; that pull is the same for
    every pixel, is left out of the drop and is reported apart, so the drop
    is the integrated signal that goes on to T. placed_pixel is the pixel set
    130 mV below its release: it must be marked whatever the last fraction
    of a mV of its drop.
    """
    signals = Signals(vectors)
    time = signals.time
    vdd = float(signals.get("v(vdda)")[-1])
    half = vdd / 2

    def at(name, instant):
        return value_at(time, signals.get(name), instant)

    def high(name, instant):
        return at(name, instant) > half

    # Frame release and checkpoint 4 from the pixel lines
    low, clear_pulse, release = frame_release(signals, vdd, start_after)
    if len(low) < 2:
        raise ColumnError("the run ends before checkpoint 4's reset pulse")
    checkpoint_start, checkpoint_end = low[1]
    if checkpoint_end + SLOPE_TO > time[-1]:
        raise ColumnError("the run ends too soon after checkpoint 4 to judge its resets")
    faults = {"checkpoint": 0, "slot": 0, "store": 0, "release": 0, "reset": 0, "unmarked": 0}
    clear = clear_pulse(checkpoint_start, checkpoint_end)
    if clear is None:
        faults["checkpoint"] = 1
    pixels = sorted(int(name[len("v(xcol.wr"):-1]) for name in signals.vectors
                    if name.startswith("v(xcol.wr") and name.endswith(")"))
    if not pixels:
        raise ColumnError("the run saved no write lines")

    # Store writes
    dec = signals.get("v(xcol.dec)")
    for pixel in pixels:
        for start, end in high_intervals(time, signals.get(f"v(xcol.wr{pixel})"), half):
            if start < start_after or end + WRITE_SETTLE > time[-1]:
                continue
            wanted = value_at(time, dec, start - DEC_SETUP) > half
            if high(f"v(xcol.xpix{pixel}.q)", end + WRITE_SETTLE) != wanted:
                faults["store"] += 1

    # Decisions: one slot a pixel, its strobe, and the drop there at FD
    strobes = crossings(time, signals.get("v(xcol.cmp_clk)"), half, "rise")
    report = {"release": release, "checkpoint": checkpoint_start, "pixels": {}}
    for pixel in pixels:
        others = [signals.get(f"v(xcol.wr{other})") for other in pixels if other != pixel]
        writes = [(start, end) for start, end in high_intervals(time, signals.get(f"v(xcol.wr{pixel})"), half)
                  if release < start < checkpoint_start
                  and not any(value_at(time, line, 0.5 * (start + end)) > half for line in others)]
        slot = writes[0][0] - SLOT_WRITE_DELAY if len(writes) == 1 else None
        inside = strobes[(strobes > slot) & (strobes < slot + SLOT_LENGTH)] if slot is not None else []
        if len(inside) != 1:
            faults["slot"] += 1
            continue
        strobe = float(inside[0])
        fd = f"v(xcol.xpix{pixel}.fd)"
        settled = release + RELEASE_SETTLE
        released = at(fd, settled)
        unselected = slot - SELECT_GUARD
        drop = (released - at(fd, unselected)) * (strobe - settled) / (unselected - settled)
        marked = high(f"v(xcol.xpix{pixel}.q)", writes[0][1] + WRITE_SETTLE)
        entry = {"slot": slot, "strobe": strobe, "drop": drop, "marked": marked,
                 "select_pull": released - at(fd, strobe) - drop}
        if not marked:
            entry["mantissa"] = drop * TO_TRANSFER / (strobe - release)
            if drop >= SURE_MARK or pixel == placed_pixel:
                faults["unmarked"] += 1

        # Checkpoint 4: a marked pixel resets to VDDA, an unmarked one holds
        pd = f"v(pd{pixel})"
        before = at(pd, slot - 10e-9)
        after = at(pd, checkpoint_end + 100e-9)
        if clear is not None:
            held_mark = high(f"v(xcol.xpix{pixel}.q)", clear[0] - 20e-9)
            if held_mark != marked:
                faults["store"] += 1
            if held_mark:
                if abs(at(pd, clear[0]) - vdd) > MARKED_RESET_BAND:
                    faults["release"] += 1
            else:
                quiet = at(pd, checkpoint_start + SELECT_SETTLE)
                slope = (at(pd, checkpoint_end + SLOPE_TO) - at(pd, checkpoint_end + SLOPE_FROM)) / (SLOPE_TO - SLOPE_FROM)
                moved = after - quiet - slope * (checkpoint_end + 100e-9 - checkpoint_start - SELECT_SETTLE)
                if abs(moved) > UNMARKED_MOVE:
                    faults["release"] += 1
            # The exponent rises by the mark, so a reset must follow it
            if (after - before > RESET_SEEN) != held_mark:
                faults["reset"] += 1
        report["pixels"][pixel] = entry

    report["faults"] = faults
    report["window4_faults"] = sum(faults.values())

    # Threshold seen at FD, and the worst unmarked pixel's mantissa at T
    entries = report["pixels"].values()
    marked = [entry["drop"] for entry in entries if entry["marked"]]
    unmarked = [entry["drop"] for entry in entries if not entry["marked"]]
    report["marked_least"] = min(marked) if marked else None
    report["unmarked_most"] = max(unmarked) if unmarked else None
    report["threshold"] = None
    if marked and unmarked:
        report["threshold"] = 0.5 * (min(marked) + max(unmarked))
    report["inversions"] = sum(1 for high_drop in marked for low_drop in unmarked if high_drop < low_drop)
    mantissas = [entry["mantissa"] for entry in entries if "mantissa" in entry]
    report["mantissa"] = max(mantissas) if mantissas else None
    return report


def figures(report, placed_pixel=0):
    """The bench's printed lines, name = number."""
    if report["mantissa"] is None:
        raise ColumnError("every pixel was marked, so no unmarked mantissa can be projected")
    if placed_pixel not in report["pixels"]:
        raise ColumnError(f"pixel {placed_pixel} had no decision in window 4")
    lines = [f"window4_faults = {report['window4_faults']}"]
    for kind, count in report["faults"].items():
        lines.append(f"w4_{kind}_faults = {count}")
    lines.append(f"w4_mantissa_mv = {1e3 * report['mantissa']:.2f}")
    placed = report["pixels"][placed_pixel]
    lines.append(f"w4_pixel{placed_pixel}_drop_mv = {1e3 * placed['drop']:.2f}")
    lines.append(f"w4_pixel{placed_pixel}_select_pull_mv = {1e3 * placed['select_pull']:.2f}")
    if report["threshold"] is not None:
        lines.append(f"w4_threshold_mv = {1e3 * report['threshold']:.2f}")
    if report["marked_least"] is not None:
        lines.append(f"w4_marked_least_mv = {1e3 * report['marked_least']:.2f}")
    lines.append(f"w4_unmarked_most_mv = {1e3 * report['unmarked_most']:.2f}")
    lines.append(f"w4_inversions = {report['inversions']}")
    for pixel, entry in sorted(report["pixels"].items()):
        if pixel != placed_pixel:
            lines.append(f"w4_pixel{pixel}_drop_mv = {1e3 * entry['drop']:.2f}")
        lines.append(f"w4_pixel{pixel}_marked = {int(entry['marked'])}")
    return lines
