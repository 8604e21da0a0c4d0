# ============================================================================
# column_post.py      figures of the column bench from its raw file
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.column import analyse, figures, photocurrents  # noqa: E402
from measure.rawfile import read_raw  # noqa: E402

# The logic is held in reset until 3 us; nothing before counts
START_AFTER = 3e-6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    deck = folder / "run.sp"
    raw = folder / "column.raw"
    currents = photocurrents(deck.read_text())
    report = analyse(read_raw(raw), currents, START_AFTER)
    for line in figures(report):
        print(line)


if __name__ == "__main__":
    main()
