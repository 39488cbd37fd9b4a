"""ngspice raw files, binary or ASCII, real or complex."""

import pathlib

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Every vector of the last plot in a raw file, by lower-case name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RawError(f"no raw file at {path}")
    data = path.read_bytes()
    plots = []
    position = 0
    while position < len(data):
        plot, position = _plot(data, position, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path} holds no plot")
    return plots[-1]


def _plot(data, position, path):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: the header ends early")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "0"))
            for _ in range(count):
                end = data.find(b"\n", position)
                words = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3:
                    raise RawError(f"{path}: a garbled variable line")
                names.append(words[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            kind = line[:-1].lower()
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()
    count = int(header.get("no. variables", "0"))
    points = int(header.get("no. points", "0"))
    if count == 0 or points == 0 or len(names) != count:
        raise RawError(f"{path}: no variables or no points")
    complex_data = "complex" in header.get("flags", "").lower()
    width = 2 if complex_data else 1
    if kind == "binary":
        size = points * count * width * 8
        if position + size > len(data):
            raise RawError(f"{path}: the data is cut short")
        values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position)
        position += size
        values = values.reshape(points, count, width)
    else:
        values = np.zeros((points, count, width))
        text = data[position:].decode("latin-1").split()
        index = 0
        for point in range(points):
            index += 1
            for variable in range(count):
                if index >= len(text):
                    raise RawError(f"{path}: the data is cut short")
                parts = text[index].split(",")
                values[point, variable, :] = [float(p) for p in parts[:width]]
                index += 1
        position = len(data)
    out = {}
    for number, name in enumerate(names):
        column = values[:, number, 0]
        if complex_data:
            column = column + 1j * values[:, number, 1]
        out[name] = np.array(column)
    return out, position
