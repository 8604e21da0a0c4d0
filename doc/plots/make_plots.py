# ============================================================================
# make_plots.py       datasheet plots from one signoff run's folders
# ============================================================================

# Draws the datasheet's curves from the run folders that `signoff run
# signoff/column.toml` leaves (build/signoff/column/spec by default): the
# column's frame and its power by block at tt, the mantissa INL at tt and
# the comparator offset over the mismatch samples. The transfer curve is
# drawn by measure/transfer_curve.py and the layout by layout/plot_core.py.
# Needs matplotlib, which the tests do not.

import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure.column import photocurrents  # noqa: E402
from measure.inl_post import FULL_SCALE  # noqa: E402
from measure.rawfile import read_raw  # noqa: E402
from measure.transfer import line_deviation  # noqa: E402
from measure.wave import high_intervals, mean_over  # noqa: E402

SPEC = ROOT / "build/signoff/column/spec"
OUT = Path(__file__).parent


def frame(run, vectors):
    currents = photocurrents((run / "run.sp").read_text())
    time_us = vectors["time"] * 1e6
    figure, axis = plt.subplots(figsize=(7, 3.6), dpi=90)
    for pixel in sorted(currents, key=lambda p: -currents[p]):
        label = f"{currents[pixel] * 1e12:g} pA" if currents[pixel] else "dark"
        axis.plot(time_us, vectors[f"v(xcol.xpix{pixel}.fd)"], linewidth=0.8, label=f"pixel {pixel}, {label}")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("floating diffusion (V)")
    axis.set_title("One frame at tt (schematic pixels, extracted core): conditional resets "
                   "320, 480, 560, 600 us after the release", fontsize=8)
    axis.set_ylim(0.8, 2.0)
    axis.legend(fontsize=7, ncol=2, loc="lower left")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "column_frame_tt.png")


def power_by_block(vectors):
    """Average power of each block over the frame and its readout, in uW.

    The sink's current is VDDA's over the readout, where the sink alone is
    on, less the idle current; the preamplifier's is VDDA's over the windows
    less the sink's. The bias is the bench's IBIAS supply; the rest of VDDA
    (pixels, latch, sample-and-hold) is what is left.
    """
    time = vectors["time"]
    vdd = float(vectors["v(vdda)"][-1])
    supply = -vectors["i(vdda)"]
    bias = -vectors["i(vbias)"]
    half = 0.5 * vdd
    sink_on = high_intervals(time, vectors["v(xcol.en_sink)"], half)
    amp_on = high_intervals(time, vectors["v(xcol.en_amp)"], half)
    release, end = 6e-6, float(time[-1])
    readout = [(s, e) for s, e in sink_on if not any(s < b and e > a for a, b in amp_on)]
    if not readout or not amp_on:
        raise ValueError("the run shows no readout or no window")
    idle = mean_over(time, supply, 100e-6, 300e-6)
    sink = np.mean([mean_over(time, supply, s + 1e-6, e) for s, e in readout]) - idle
    preamp = np.mean([mean_over(time, supply, s + 1e-6, e) for s, e in amp_on]) - idle - sink
    frame_time = end - release
    sink_time = sum(e - s for s, e in sink_on)
    amp_time = sum(e - s for s, e in amp_on)
    total = vdd * mean_over(time, supply + bias, release, end)
    blocks = {
        "bias (IBIAS)": vdd * mean_over(time, bias, release, end),
        "sink": vdd * sink * sink_time / frame_time,
        "preamplifier": vdd * preamp * amp_time / frame_time,
    }
    blocks["pixels, latch, S/H"] = total - sum(blocks.values())
    return {name: 1e6 * value for name, value in blocks.items()}, 1e6 * total


def power(vectors):
    blocks, total = power_by_block(vectors)
    figure, axis = plt.subplots(figsize=(5.5, 2.8), dpi=90)
    names = list(blocks)
    axis.barh(names, [blocks[n] for n in names], color="0.45")
    for index, name in enumerate(names):
        axis.text(blocks[name], index, f" {blocks[name]:.3f}", va="center", fontsize=8)
    axis.set_xlabel("average power over the frame and readout (uW)")
    axis.set_title(f"Power by block at tt, column bench: {total:.3f} uW in all", fontsize=9)
    axis.set_xlim(0, 1.25 * max(blocks.values()))
    figure.tight_layout()
    figure.savefig(OUT / "power_tt.png")
    return blocks, total


def inl(run):
    text = (run / "run.log").read_text()
    step = float(re.search(r"^inl_step_us = (\S+)", text, re.MULTILINE).group(1))
    points = {int(i): float(v) * 1e-3 for i, v in re.findall(r"^inl_man_mv_(\d+) = (\S+)", text, re.MULTILINE)}
    exposure = np.array(sorted(points)) * step
    output = np.array([points[i] for i in sorted(points)])
    output = output - output[0]
    used = output <= FULL_SCALE
    deviation, _ = line_deviation(exposure[used], output[used])
    figure, axis = plt.subplots(figsize=(5.5, 2.8), dpi=90)
    axis.plot(output[used], 100 * deviation / FULL_SCALE, "o-", markersize=3)
    axis.axhline(0, color="0.6", linewidth=0.6)
    axis.set_xlabel("mantissa above the unexposed read (V)")
    axis.set_ylabel("deviation (% of 0.5 V)")
    axis.set_title("Mantissa INL at tt, inl bench (schematic pixel, extracted core)", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "inl_tt.png")


def offset(spec):
    values = []
    for log in sorted(spec.glob("offset/tt_sample_*/run.log")):
        found = re.search(r"^offset_mv = (\S+)", log.read_text(), re.MULTILINE)
        if found is None:
            raise ValueError(f"{log} holds no offset_mv")
        values.append(float(found.group(1)))
    if not values:
        raise ValueError("no offset samples in the run")
    figure, axis = plt.subplots(figsize=(5.5, 2.8), dpi=90)
    axis.hist(values, bins=12, color="0.45")
    axis.set_xlabel("comparator input offset (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"Offset over {len(values)} mismatch samples at tt (schematic): "
                   f"sigma {np.std(values, ddof=1):.2f} mV", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "offset_tt.png")


def main():
    spec = Path(sys.argv[1]) if len(sys.argv) > 1 else SPEC
    column = spec / "column/tt"
    vectors = read_raw(column / "column.raw")
    frame(column, vectors)
    blocks, total = power(vectors)
    for name, value in blocks.items():
        print(f"{name}: {value:.4f} uW")
    print(f"total: {total:.4f} uW")
    inl(spec / "inl/tt")
    offset(spec)


if __name__ == "__main__":
    main()
