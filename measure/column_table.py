# ============================================================================
# column_table.py     per-pixel table from the column bench's figures
# ============================================================================

import re
import sys
from pathlib import Path

FIELDS = ("exp", "man_mv", "value_mv", "err_pct", "pedestal_mv")


class TableError(ValueError):
    pass


def pixel_rows(text):
    """{pixel: {field: value}} from the bench's 'pixelN_FIELD = number' lines."""
    rows = {}
    for pixel, field, value in re.findall(r"^pixel(\d+)_(\w+) = ([-0-9.eE+]+)\s*$", text, re.MULTILINE):
        rows.setdefault(int(pixel), {})[field] = float(value)
    if not rows:
        raise TableError("no pixel figures found")
    for pixel, row in rows.items():
        if "exp" not in row or "man_mv" not in row:
            raise TableError(f"pixel {pixel} has no exponent or mantissa")
    return rows


def table(text):
    rows = pixel_rows(text)
    lines = ["pixel  EXP  mantissa mV  rebuilt mV  error %  pedestal mV"]
    for pixel in sorted(rows):
        row = rows[pixel]
        value = f"{row['value_mv']:10.2f}" if "value_mv" in row else "      dark"
        error = f"{row['err_pct']:7.2f}" if "err_pct" in row else "      -"
        pedestal = f"{row['pedestal_mv']:11.2f}" if "pedestal_mv" in row else "          -"
        lines.append(f"{pixel:5d}  {int(row['exp']):3d}  {row['man_mv']:11.2f}  {value}  {error}  {pedestal}")
    summary = re.findall(r"^(function_faults|rebuild_err_pct|power_uw) = (\S+)\s*$", text, re.MULTILINE)
    lines += [f"{name} = {value}" for name, value in summary]
    return "\n".join(lines)


if __name__ == "__main__":
    print(table(Path(sys.argv[1]).read_text()))
