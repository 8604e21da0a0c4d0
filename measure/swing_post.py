# ============================================================================
# swing_post.py       swing figure from the swing bench's raw file
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.rawfile import read_raw  # noqa: E402
from measure.transfer import incremental_swing  # noqa: E402

# Released at 5.2 us; the ramp is read from just after that
READ_FROM = 5.3e-6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vectors = read_raw(folder / "swing.raw")
    time = vectors["time"]
    keep = time > READ_FROM
    fd = vectors.get("v(xpix0.fd)", vectors.get("xpix0.fd"))
    vs = vectors.get("v(vs)", vectors.get("vs"))
    if fd is None or vs is None:
        raise SystemExit("swing.raw lacks v(xpix0.fd) or v(vs)")
    span, gain, low, high = incremental_swing(fd[keep], vs[keep])
    print(f"swing_v = {span:.4f}")
    print(f"swing_gain = {gain:.4f}")
    print(f"swing_low_v = {low:.4f}")
    print(f"swing_high_v = {high:.4f}")


if __name__ == "__main__":
    main()
