"""Reader of ngspice raw files (binary and ASCII)."""

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Return {name: array} for the first plot of an ngspice raw file.

    Names are lower case, with node voltages as v(net) and the sweep as 'time',
    'frequency' or 'v-sweep'. Complex plots give complex arrays.
    """
    with open(path, "rb") as handle:
        data = handle.read()
    if not data:
        raise RawError(f"{path}: empty raw file")
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends before the data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = _count(header, "no. variables", path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list is cut short")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            binary = line.startswith("Binary:")
            break
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()

    count = _count(header, "no. variables", path)
    points = _count(header, "no. points", path)
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variables listed, {count} declared")
    is_complex = "complex" in header.get("flags", "").lower()
    width = 2 if is_complex else 1

    if binary:
        values = np.frombuffer(data, dtype="<f8", offset=position)
        expected = points * count * width
        if values.size < expected:
            raise RawError(f"{path}: {values.size} numbers, {expected} expected")
        table = values[:expected].reshape(points, count * width)
    else:
        table = _ascii_values(data[position:].decode("latin-1"), points, count, width, path)

    if is_complex:
        table = table[:, 0::2] + 1j * table[:, 1::2]
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def _count(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no valid '{key}' in the header") from None


def _ascii_values(text, points, count, width, path):
    tokens = text.split()
    table = np.empty((points, count * width))
    index = 0
    try:
        for point in range(points):
            if int(tokens[index]) != point:
                raise RawError(f"{path}: point {point} is out of order")
            index += 1
            for column in range(count):
                if width == 2:
                    real, _, imag = tokens[index].partition(",")
                    table[point, 2 * column] = float(real)
                    table[point, 2 * column + 1] = float(imag)
                else:
                    table[point, column] = float(tokens[index])
                index += 1
    except (IndexError, ValueError):
        raise RawError(f"{path}: ASCII values are cut short or garbled") from None
    return table
