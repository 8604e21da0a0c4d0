# ============================================================================
# make_plots.py       datasheet plots from one signoff run's folders
# ============================================================================

# Draws the datasheet's curves from the run folders that `signoff run
# signoff/column.toml` leaves (build/signoff/column/spec by default): the
# column's two frames and its power by block over the judged second frame at
# tt, the mantissa INL at tt and the comparator offset over the mismatch
# samples. The frame's instants come from the column bench's own analysis.
# The transfer curve is drawn by measure/transfer_curve.py and the layout by
# layout/plot_core.py. Needs matplotlib, which the tests do not. Every input
# is checked before anything is drawn; a missing one fails the run.

import argparse
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.transforms import blended_transform_factory  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure import inl_post  # noqa: E402
from measure.column import Signals, analyse, photocurrents  # noqa: E402
from measure.column_post import START_AFTER  # noqa: E402
from measure.power import power_by_block  # noqa: E402
from measure.rawfile import read_raw  # noqa: E402
from measure.transfer import line_deviation  # noqa: E402

SPEC = ROOT / "build/signoff/column/spec"
OUT = Path(__file__).parent
PLOTS = ("frame", "power", "inl", "offset")
LIMITS = ROOT / "signoff/column.limits.toml"
BLOCK_LABELS = {
    "bias": "bias (IB_AMP, IB_SINK, IB_IDLE)",
    "idle": "idle (bus keeper, leakage)",
    "sink": "sink",
    "preamplifier": "preamplifier",
    "rest": "pixels, latch, S/H",
}


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def need(path):
    if not path.is_file():
        raise PlotError(f"the run has no {path}")
    return path


def offset_samples():
    """The offset row's sample count, from the specification's limits."""
    rows = [row for row in tomllib.loads(LIMITS.read_text()).get("spec", []) if row.get("name") == "offset"]
    if len(rows) != 1 or "samples" not in rows[0]:
        raise PlotError(f"{LIMITS} gives no sample count for the offset row")
    return rows[0]["samples"]


def inputs(spec, plots):
    """The files each chosen plot reads; any missing one fails before drawing."""
    if not spec.is_dir():
        raise PlotError(f"no run folder {spec}")
    files = {}
    if "frame" in plots or "power" in plots:
        files["column"] = (need(spec / "column/tt/column.raw"), need(spec / "column/tt/run.sp"))
    if "inl" in plots:
        files["inl"] = need(spec / "inl/tt/run.log")
    if "offset" in plots:
        logs = sorted(spec.glob("offset/tt_sample_*/run.log"))
        samples = offset_samples()
        if len(logs) != samples:
            raise PlotError(f"the run has {len(logs)} offset samples at tt in {spec / 'offset'}, "
                            f"not {samples}")
        files["offset"] = logs
    return files


def column_run(raw, deck):
    """The column's photocurrents, frames and floating diffusions. The frames
    are the bench's own analysis; the judged (last) one must be read whole."""
    vectors = read_raw(raw)
    currents = photocurrents(deck.read_text())
    frames = analyse(vectors, currents, START_AFTER)["frames"]
    judged = frames[-1]
    unread = [pixel for pixel in sorted(currents) if "man" not in judged["pixels"][pixel]]
    if unread:
        raise PlotError(f"frame {len(frames)} of {raw} has no read of pixels {unread}")
    signals = Signals(vectors)
    diffusions = {pixel: signals.get(f"v(xcol.xpix{pixel}.fd)") for pixel in currents}
    return {"vectors": vectors, "time": signals.time, "currents": currents, "frames": frames,
            "diffusions": diffusions}


def inl_points(log):
    """Mantissa above the unexposed read, its deviation in % of full scale,
    and the row's INL."""
    text = log.read_text()
    # The row's own reading fails on missing or garbled points
    inl_pct = inl_post.inl(text)[0]
    step = float(re.search(r"^inl_step_us = (\S+)", text, re.MULTILINE).group(1))
    points = {int(i): float(v) * 1e-3 for i, v in re.findall(r"^inl_man_mv_(\d+) = (\S+)", text, re.MULTILINE)}
    exposure = np.array(sorted(points)) * step
    output = np.array([points[i] for i in sorted(points)])
    output = output - output[0]
    used = output <= inl_post.FULL_SCALE
    deviation, _ = line_deviation(exposure[used], output[used])
    return output[used], 100 * deviation / inl_post.FULL_SCALE, inl_pct


def offsets(logs):
    values = []
    for log in logs:
        found = re.search(r"^offset_mv = (\S+)", log.read_text(), re.MULTILINE)
        if found is None:
            raise PlotError(f"{log} holds no offset_mv")
        values.append(float(found.group(1)))
    return values


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
def frame_plot(column, out):
    currents, frames = column["currents"], column["frames"]
    time_us = column["time"] * 1e6
    judged = frames[-1]
    resets = ", ".join(f"{1e6 * (start - judged['release0']):.0f}" for start in judged["checkpoints"])
    figure, axis = plt.subplots(figsize=(10, 4.0), dpi=90)
    axis.axvspan(1e6 * judged["release0"], 1e6 * judged["end"], color="0.92", zorder=0)
    for pixel in sorted(currents, key=lambda p: -currents[p]):
        label = f"{currents[pixel] * 1e12:g} pA" if currents[pixel] else "dark"
        axis.plot(time_us, column["diffusions"][pixel], linewidth=0.7, label=f"pixel {pixel}, {label}")
    above = blended_transform_factory(axis.transData, axis.transAxes)
    for number, entry in enumerate(frames, 1):
        release = 1e6 * entry["release0"]
        axis.axvline(release, color="0.4", linestyle="--", linewidth=0.6)
        note = ", judged" if entry is judged else ""
        axis.text(release, 1.01, f"frame {number} release{note}", transform=above, fontsize=7)
    axis.set_xlim(0, time_us[-1])
    axis.set_xlabel("time (us)")
    axis.set_ylabel("floating diffusion (V)")
    axis.set_title(f"{len(frames)} frames back to back at tt (schematic pixels, extracted core); "
                   f"frame {len(frames)}, shaded to the end of its readout, is judged\n"
                   f"conditional resets {resets} us after each release", fontsize=8, pad=14)
    axis.set_ylim(0.7, 2.0)
    axis.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "column_frame_tt.png")


def power_plot(split, frame_number, out):
    blocks = {BLOCK_LABELS[name]: 1e6 * value for name, value in split["blocks"].items()}
    total = 1e6 * split["total"]
    figure, axis = plt.subplots(figsize=(7, 2.9), dpi=90)
    names = list(blocks)
    axis.barh(names, [blocks[n] for n in names], color="0.45")
    for index, name in enumerate(names):
        axis.text(max(blocks[name], 0), index, f" {blocks[name]:.3f}", va="center", fontsize=8)
    axis.set_xlabel(f"average over frame {frame_number}, release to end of readout (uW)")
    axis.set_title(f"Power by block at tt, column bench, frame {frame_number}: {total:.3f} uW in all",
                   fontsize=9)
    axis.set_xlim(min(0, min(blocks.values())), 1.25 * max(blocks.values()))
    figure.tight_layout()
    figure.savefig(out / "power_tt.png")


def inl_plot(points, out):
    output, deviation_pct, _ = points
    figure, axis = plt.subplots(figsize=(5.5, 2.8), dpi=90)
    axis.plot(output, deviation_pct, "o-", markersize=3)
    axis.axhline(0, color="0.6", linewidth=0.6)
    axis.set_xlabel("mantissa above the unexposed read (V)")
    axis.set_ylabel("deviation (% of 0.5 V)")
    axis.set_title("Mantissa INL at tt, inl bench (schematic pixel, extracted core)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "inl_tt.png")


def offset_plot(values, out):
    figure, axis = plt.subplots(figsize=(5.5, 2.8), dpi=90)
    axis.hist(values, bins=12, color="0.45")
    axis.set_xlabel("comparator input offset (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"Offset over {len(values)} mismatch samples at tt (schematic): "
                   f"sigma {np.std(values, ddof=1):.2f} mV", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "offset_tt.png")


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
def draw(spec, plots, out):
    # Inputs and figures first
    files = inputs(spec, plots)
    if "column" in files:
        column = column_run(*files["column"])
        frames = column["frames"]
        for number, entry in enumerate(frames, 1):
            print(f"frame {number}: release {1e6 * entry['release0']:.3f} us, "
                  f"end of readout {1e6 * entry['end']:.3f} us")
    if "power" in plots:
        split = power_by_block(column["vectors"], frames[-1]["release0"], frames[-1]["end"])
        first, last = split["idle_stretch"]
        print(f"idle current {1e9 * split['idle_current']:.2f} nA over {1e6 * first:.3f} to {1e6 * last:.3f} us")
        for name, value in split["blocks"].items():
            print(f"{BLOCK_LABELS[name]}: {1e6 * value:.4f} uW")
        print(f"total: {1e6 * split['total']:.4f} uW")
    if "inl" in plots:
        points = inl_points(files["inl"])
        print(f"inl: {points[2]:.4f} %")
    if "offset" in plots:
        values = offsets(files["offset"])
        print(f"offset sigma: {np.std(values, ddof=1):.3f} mV over {len(values)} samples")

    if "frame" in plots:
        frame_plot(column, out)
    if "power" in plots:
        power_plot(split, len(frames), out)
    if "inl" in plots:
        inl_plot(points, out)
    if "offset" in plots:
        offset_plot(values, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from one signoff run's folders.")
    parser.add_argument("spec", nargs="?", default=str(SPEC),
                        help="the run's spec folder (default build/signoff/column/spec)")
    parser.add_argument("--out", default=str(OUT), help="folder of the plots (default doc/plots)")
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=list(PLOTS),
                        help="draw these plots alone")
    arguments = parser.parse_args(argv)
    try:
        out = Path(arguments.out)
        if not out.is_dir():
            raise PlotError(f"no folder {out} for the plots")
        draw(Path(arguments.spec), arguments.only, out)
    except (PlotError, ValueError, OSError) as error:
        print(f"make_plots: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
