# ============================================================================
# column_table.py     per-pixel tables from the column bench's figures
# ============================================================================

import re
import sys
from pathlib import Path

FIELDS = ("exp", "man_mv", "value_mv", "err_pct", "pedestal_mv")
SUMMARY = re.compile(r"^(function_faults|frame\d+_function_faults|rebuild\d*_err_pct|power\d*_uw) = (\S+)\s*$",
                     re.MULTILINE)


class TableError(ValueError):
    pass


def pixel_rows(text, prefix=""):
    """{pixel: {field: value}} from the bench's 'PREFIXpixelN_FIELD = number'
    lines; the judged frame's have no prefix, an earlier frame's 'frameK_'."""
    rows = {}
    pattern = rf"^{re.escape(prefix)}pixel(\d+)_(\w+) = ([-0-9.eE+]+)\s*$"
    for pixel, field, value in re.findall(pattern, text, re.MULTILINE):
        rows.setdefault(int(pixel), {})[field] = float(value)
    if not rows:
        raise TableError(f"no {prefix}pixel figures found")
    for pixel, row in rows.items():
        if "exp" not in row or "man_mv" not in row:
            raise TableError(f"{prefix}pixel {pixel} has no exponent or mantissa")
    return rows


def frame_prefixes(text):
    """Each frame's prefix in order: the earlier frames', then the judged one's ''."""
    numbers = sorted(set(int(number) for number in re.findall(r"^frame(\d+)_pixel\d+_", text, re.MULTILINE)))
    if numbers != list(range(1, len(numbers) + 1)):
        raise TableError(f"earlier frames numbered {numbers}, not from 1 in turn")
    return [f"frame{number}_" for number in numbers] + [""]


def pixel_table(rows):
    lines = ["pixel  EXP  mantissa mV  rebuilt mV  error %  pedestal mV"]
    for pixel in sorted(rows):
        row = rows[pixel]
        value = f"{row['value_mv']:10.2f}" if "value_mv" in row else "      dark"
        error = f"{row['err_pct']:7.2f}" if "err_pct" in row else "      -"
        pedestal = f"{row['pedestal_mv']:11.2f}" if "pedestal_mv" in row else "          -"
        lines.append(f"{pixel:5d}  {int(row['exp']):3d}  {row['man_mv']:11.2f}  {value}  {error}  {pedestal}")
    return lines


def table(text):
    prefixes = frame_prefixes(text)
    lines = []
    for number, prefix in enumerate(prefixes, 1):
        if len(prefixes) > 1:
            lines.append(f"frame {number}" + ("" if prefix else ", judged"))
        lines += pixel_table(pixel_rows(text, prefix))
    lines += [f"{name} = {value}" for name, value in SUMMARY.findall(text)]
    return "\n".join(lines)


if __name__ == "__main__":
    print(table(Path(sys.argv[1]).read_text()))
