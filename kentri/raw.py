"""Reader for ngspice raw files (binary or ASCII, real transient data)."""

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Return {vector name in lower case: numpy array} of the first plot in the file."""
    with open(path, "rb") as stream:
        data = stream.read()
    header = {}
    names = []
    offset = 0
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawError(f"{path}: the header has no data section")
        line = data[offset:end].decode("latin-1").rstrip("\r")
        offset = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header.get("no. variables", "0"))
            if count < 1:
                raise RawError(f"{path}: no variables are listed")
            for _ in range(count):
                end = data.find(b"\n", offset)
                words = data[offset:end].decode("latin-1").split()
                offset = end + 1
                if len(words) < 3:
                    raise RawError(f"{path}: a variable line is cut off")
                names.append(words[1].lower())
            continue
        if key in ("binary", "values"):
            kind = key
            break
        header[key] = value.strip()
    if "complex" in header.get("flags", "").lower():
        raise RawError(f"{path}: complex data is not read here")
    points = int(header.get("no. points", "-1"))
    if points < 1:
        raise RawError(f"{path}: the header gives no points")
    width = len(names)
    if kind == "binary":
        table = np.frombuffer(data, dtype="<f8", count=points * width, offset=offset) if len(data) - offset >= 8 * points * width else None
        if table is None:
            raise RawError(f"{path}: the data is cut off ({len(data) - offset} bytes for {points} points of {width})")
        table = table.reshape(points, width)
    else:
        words = data[offset:].decode("latin-1").split()
        table = _ascii_values(words, points, width, path)
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def _ascii_values(words, points, width, path):
    values = np.empty((points, width))
    position = 0
    for point in range(points):
        if position >= len(words) or int(words[position]) != point:
            raise RawError(f"{path}: point {point} is missing")
        position += 1
        for column in range(width):
            if position >= len(words):
                raise RawError(f"{path}: the data is cut off at point {point}")
            values[point, column] = float(words[position].split(",")[0])
            position += 1
    return values
