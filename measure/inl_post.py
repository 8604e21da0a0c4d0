# ============================================================================
# inl_post.py         mantissa INL from the inl bench's printed points
# ============================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.transfer import TransferError, line_deviation  # noqa: E402

FULL_SCALE = 0.5
NEAR_RESET = 0.1
LEAST_POINTS = 12


def inl(text):
    """(inl_pct, near-reset deviation in mV, points used, top of range in V)."""
    step = re.search(r"^inl_step_us = ([0-9.eE+-]+)\s*$", text, re.MULTILINE)
    points = {int(index): float(value) * 1e-3 for index, value in
              re.findall(r"^inl_man_mv_(\d+) = ([0-9.eE+-]+)\s*$", text, re.MULTILINE)}
    if step is None or not points:
        raise TransferError("the log holds no inl points")
    if sorted(points) != list(range(len(points))):
        raise TransferError("inl points are missing from the log")
    exposures = np.array(sorted(points)) * float(step.group(1))
    outputs = np.array([points[index] for index in sorted(points)])

    # Output above the unexposed read, as the dark pixel is subtracted
    outputs = outputs - outputs[0]
    used = outputs <= FULL_SCALE
    if used.sum() < LEAST_POINTS:
        raise TransferError(f"only {used.sum()} points lie within 0 to {FULL_SCALE} V")
    deviation, _ = line_deviation(exposures[used], outputs[used])
    near = outputs[used] <= NEAR_RESET
    return (100.0 * np.max(np.abs(deviation)) / FULL_SCALE,
            1e3 * np.max(np.abs(deviation[near])) if near.any() else float("nan"),
            int(used.sum()), float(outputs[used].max()))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    pct, near_mv, count, top = inl((folder / "run.log").read_text())
    print(f"inl_pct = {pct:.4f}")
    print(f"inl_near_reset_mv = {near_mv:.3f}")
    print(f"inl_points = {count}")
    print(f"inl_top_v = {top:.4f}")


if __name__ == "__main__":
    main()
