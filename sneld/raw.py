"""ngspice raw file reader"""
import pathlib

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Read the last plot of an ngspice raw file into a dict of arrays."""
    path = pathlib.Path(path)
    if not path.exists():
        raise RawError(f"{path}: no such raw file")
    data = path.read_bytes()
    plots = []
    offset = 0
    while offset < len(data):
        plot, offset = _plot(data, offset, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: empty raw file")
    return plots[-1]


def vectors(path, names, error=RawError):
    """Read named real vectors of a raw file, raising error for a missing one."""
    plot = read(path)
    try:
        return [np.real(plot[name]) for name in names]
    except KeyError as missing:
        raise error(f"{path}: no vector {missing}") from None


def _plot(data, offset, path):
    header = {}
    names = []
    position = offset
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends early")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Binary:") or line.startswith("Values:"):
            binary = line.startswith("Binary:")
            break
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "0"))
            if count <= 0:
                raise RawError(f"{path}: no variables in header")
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list ends early")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
            continue
        if ":" in line:
            key, _, value = line.partition(":")
            header[key.strip().lower()] = value.strip()
    try:
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no point count in header") from None
    flags = header.get("flags", "real").lower()
    complex_values = "complex" in flags
    width = len(names)
    if binary:
        dtype = np.complex128 if complex_values else np.float64
        size = points * width * np.dtype(dtype).itemsize
        if position + size > len(data):
            raise RawError(f"{path}: truncated, {len(data) - position} of {size} data bytes")
        values = np.frombuffer(data, dtype=dtype, count=points * width, offset=position)
        position += size
    else:
        values, position = _ascii(data, position, points, width, complex_values, path)
    values = values.reshape(points, width)
    plot = {name: values[:, index] for index, name in enumerate(names)}
    plot["_header"] = header
    plot["_points"] = points
    while position < len(data) and data[position:position + 1] in (b"\n", b"\r"):
        position += 1
    return plot, position


def _ascii(data, position, points, width, complex_values, path):
    text = data[position:].decode("latin-1")
    tokens = text.split()
    values = []
    index = 0
    try:
        for _ in range(points):
            index += 1
            for _ in range(width):
                token = tokens[index]
                index += 1
                if complex_values:
                    real, imag = token.split(",")
                    values.append(complex(float(real), float(imag)))
                else:
                    values.append(float(token))
    except (IndexError, ValueError):
        raise RawError(f"{path}: truncated or garbled values") from None
    if len(tokens) > index:
        raise RawError(f"{path}: text after the last point of an ASCII plot")
    return np.array(values), len(data)
