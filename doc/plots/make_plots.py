# ============================================================================
# make_plots.py       datasheet plots from a column bench run
# ============================================================================

# Generates doc/plots/column_frame_tt.png from the raw file that the column
# bench leaves in its run folder at tt: by default the one of
# `signoff sim signoff/column.toml column --corner tt`, or the folder given.
# Needs matplotlib, which the tests do not.

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure.column import photocurrents  # noqa: E402
from measure.rawfile import read_raw  # noqa: E402

RUN = Path("build/signoff/column.sim.column/spec/column/tt")


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else RUN
    vectors = read_raw(run / "column.raw")
    currents = photocurrents((run / "run.sp").read_text())
    time_us = vectors["time"] * 1e6
    figure, axis = plt.subplots(figsize=(7, 3.6), dpi=90)
    for pixel in sorted(currents, key=lambda p: -currents[p]):
        label = f"{currents[pixel] * 1e12:g} pA" if currents[pixel] else "dark"
        axis.plot(time_us, vectors[f"v(xcol.xpix{pixel}.fd)"], linewidth=0.8, label=f"pixel {pixel}, {label}")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("floating diffusion (V)")
    axis.set_title("One frame at tt, extracted core: conditional resets at 320, 480, 560, 600 us after release", fontsize=9)
    axis.set_ylim(0.8, 2.0)
    axis.legend(fontsize=7, ncol=2, loc="lower left")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(Path(__file__).parent / "column_frame_tt.png")


if __name__ == "__main__":
    main()
