# ============================================================================
# rawfile.py          ngspice raw file reader
# ============================================================================

import numpy as np


class RawFileError(ValueError):
    pass


def read_raw(path):
    """Return {vector name: numpy array} of the first plot in an ngspice raw file."""
    with open(path, "rb") as handle:
        data = handle.read()

    # Header
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before the data")
        line = data[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = _integer(header, "No. Variables", path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: variable list is cut short")
                fields = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawFileError(f"{path}: bad variable line {fields}")
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            kind = line.split(":")[0]
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()

    variables = _integer(header, "No. Variables", path)
    points = _integer(header, "No. Points", path)
    if len(names) != variables:
        raise RawFileError(f"{path}: {len(names)} names for {variables} variables")
    if "complex" in header.get("Flags", "").lower():
        raise RawFileError(f"{path}: complex data is not read here")

    # Values
    if kind == "Binary":
        needed = variables * points * 8
        block = data[position:position + needed]
        if len(block) != needed:
            raise RawFileError(f"{path}: {len(block)} bytes of data, {needed} expected")
        table = np.frombuffer(block, dtype="<f8").reshape(points, variables)
    else:
        numbers = data[position:].decode("ascii", "replace").split()
        table = np.empty((points, variables))
        index = 0
        try:
            for row in range(points):
                index += 1
                for column in range(variables):
                    table[row, column] = float(numbers[index])
                    index += 1
        except (IndexError, ValueError) as error:
            raise RawFileError(f"{path}: ASCII data is cut short or garbled") from error

    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: data holds NaN or infinity")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def _integer(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: header has no valid '{key}'") from error
