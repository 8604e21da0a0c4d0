# ============================================================================
# test_rawfile.py     ngspice raw reader against hand-made files
# ============================================================================

import numpy as np
import pytest

from measure.rawfile import RawFileError, read_raw


def write_raw(path, names, table, binary=True, points=None):
    table = np.asarray(table, dtype=float)
    lines = [
        "Title: test",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {table.shape[0] if points is None else points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    if binary:
        lines.append("Binary:")
        payload = ("\n".join(lines) + "\n").encode() + table.astype("<f8").tobytes()
    else:
        lines.append("Values:")
        for row, values in enumerate(table):
            lines.append(f" {row}\t" + "\n\t".join(f"{value:.12e}" for value in values))
        payload = ("\n".join(lines) + "\n").encode()
    path.write_bytes(payload)


def test_binary_known_values(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "V(Bus)", "v(vs)"], [[0, 1.0, 0.5], [1e-6, 0.75, 0.25]])
    vectors = read_raw(path)
    assert list(vectors) == ["time", "v(bus)", "v(vs)"]
    assert vectors["v(bus)"].tolist() == [1.0, 0.75]
    assert vectors["v(vs)"].tolist() == [0.5, 0.25]
    assert vectors["time"][1] == pytest.approx(1e-6)


def test_ascii_known_values(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(a)"], [[0, -1.5], [2e-9, 3.25]], binary=False)
    vectors = read_raw(path)
    assert vectors["v(a)"].tolist() == [-1.5, 3.25]


def test_cut_short_data_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(a)"], [[0, 1.0], [1e-9, 2.0]], points=3)
    with pytest.raises(RawFileError):
        read_raw(path)


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(b"Title: x\nNo. Variables: two\nVariables:\n")
    with pytest.raises(RawFileError):
        read_raw(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_raw(tmp_path / "none.raw")


def test_nan_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(a)"], [[0, 1.0], [1e-9, float("nan")]])
    with pytest.raises(RawFileError):
        read_raw(path)
