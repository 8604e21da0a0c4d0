# ============================================================================
# column_post.py      figures of the column bench from its raw file
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.column import analyse, figures, photocurrents  # noqa: E402
from measure.rawfile import read_raw  # noqa: E402
from measure.strobe import StrobeError, check, strobe_figures  # noqa: E402

# The logic is held in reset until 3 us; nothing before counts
START_AFTER = 3e-6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    deck = folder / "run.sp"
    raw = folder / "column.raw"
    currents = photocurrents(deck.read_text())
    vectors = read_raw(raw)
    report = analyse(vectors, currents, START_AFTER)
    for line in figures(report):
        print(line)
    lines, rising = strobe_figures([vectors], "v(xcol.cmp_clk)", START_AFTER)
    print("\n".join(lines))
    check(rising)


if __name__ == "__main__":
    try:
        main()
    except StrobeError as error:
        sys.exit(f"column bench: {error}")
