# ============================================================================
# window4_post.py     window-4 run with pixel 0 placed at 130 mV
# ============================================================================

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.column import SURE_MARK, ColumnError  # noqa: E402
from measure.ngspice import refuse_log, run_deck  # noqa: E402
from measure.rawfile import read_raw  # noqa: E402
from measure.strobe import StrobeError, check, strobe_figures  # noqa: E402
from measure.window4 import analyse, figures  # noqa: E402

# The logic is held in reset until 3 us; nothing before counts
START_AFTER = 3e-6
PLACED_PIXEL = 0
PLACED_BAND = 0.5e-3
MOST_PASSES = 3
FIRST_RAW = "window4.raw"


def placed_drop(report):
    if PLACED_PIXEL not in report["pixels"]:
        raise ColumnError(f"pixel {PLACED_PIXEL} had no decision in window 4")
    return report["pixels"][PLACED_PIXEL]["drop"]


def parameter(deck_text, name, suffix):
    """A .param of the deck, from its one definition, written with this unit prefix."""
    scale = {"f": 1e-15, "m": 1e-3, "u": 1e-6}[suffix]
    found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*([0-9.eE+-]+){suffix}\s*$", deck_text)
    if len(found) != 1:
        raise ColumnError(f"the deck defines {name} {len(found)} times, not once as a number in {suffix}")
    return float(found[0]) * scale


def with_capacitance(deck_text, farads, raw_name):
    """The same deck, with c_pixel set and its record written under raw_name."""
    text, settings = re.subn(r"(?im)^(\.param\s+c_pixel\s*=\s*)\S+\s*$", rf"\g<1>{farads * 1e15:.6f}f", deck_text)
    if settings != 1:
        raise ColumnError(f"the deck defines c_pixel {settings} times, not once")
    text, writes = re.subn(rf"(?im)^write\s+{re.escape(FIRST_RAW)}\s*$", f"write {raw_name}", text)
    if writes != 1:
        raise ColumnError(f"the deck writes {FIRST_RAW} {writes} times, not once")
    return text


def simulate(folder, name, deck_text, t_stop):
    """One more pass of the deck in the run's folder; any ngspice error fails it."""
    run_deck(folder, name, deck_text)
    vectors = read_raw(folder / f"{name}.raw")
    if vectors["time"][-1] < t_stop * (1 - 1e-6):
        raise ColumnError(f"{name} ended at {vectors['time'][-1]:g} s, before {t_stop:g} s")
    return vectors


def place(folder, deck_text, report, t_stop, records):
    """Rerun the deck until the placed pixel's drop is within PLACED_BAND of 130 mV.

    The drop follows the photocurrent, so c_pixel is first scaled by the
    drop's error, then set by the secant through the last two passes.
    Each pass's record is added to records. Returns the last pass's report,
    its c_pixel and the number of passes.
    """
    tried = [(parameter(deck_text, "c_pixel", "f"), placed_drop(report))]
    while abs(tried[-1][1] - SURE_MARK) > PLACED_BAND:
        if len(tried) == MOST_PASSES:
            raise ColumnError(f"pixel {PLACED_PIXEL} reached {1e3 * tried[-1][1]:.2f} mV after "
                              f"{MOST_PASSES} passes, not {1e3 * SURE_MARK:.0f} mV")
        if len(tried) == 1:
            farads = tried[-1][0] * SURE_MARK / tried[-1][1]
        else:
            (c_a, d_a), (c_b, d_b) = tried[-2:]
            if d_b == d_a:
                raise ColumnError(f"pixel {PLACED_PIXEL}'s drop did not follow c_pixel")
            farads = c_b + (SURE_MARK - d_b) * (c_b - c_a) / (d_b - d_a)
        name = f"window4_pass{len(tried) + 1}"
        vectors = simulate(folder, name, with_capacitance(deck_text, farads, f"{name}.raw"), t_stop)
        records.append(vectors)
        report = analyse(vectors, START_AFTER, PLACED_PIXEL)
        tried.append((farads, placed_drop(report)))
    return report, tried[-1][0], len(tried)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    deck_text = (folder / "run.sp").read_text()
    refuse_log(folder / "run.log")
    t_stop = parameter(deck_text, "t_stop", "u")
    records = [read_raw(folder / FIRST_RAW)]
    report = analyse(records[0], START_AFTER, PLACED_PIXEL)
    report, farads, passes = place(folder, deck_text, report, t_stop, records)

    for line in figures(report, PLACED_PIXEL):
        print(line)
    current = farads * parameter(deck_text, "drop0", "m") / parameter(deck_text, "strobe0", "u")
    strobe = report["pixels"][PLACED_PIXEL]["strobe"] - report["release"]
    print(f"w4_c_pixel_ff = {1e15 * farads:.4f}")
    print(f"w4_pixel{PLACED_PIXEL}_iph_pa = {1e12 * current:.3f}")
    print(f"w4_pixel{PLACED_PIXEL}_strobe_us = {1e6 * strobe:.4f}")
    print(f"w4_passes = {passes}")

    # Every pass decides, so every pass's strobes are held to the step
    lines, rising = strobe_figures(records, "v(xcol.cmp_clk)", START_AFTER, prefix="w4_strobe")
    print("\n".join(lines))
    check(rising)


if __name__ == "__main__":
    try:
        main()
    except StrobeError as error:
        sys.exit(f"window-4 bench: {error}")
