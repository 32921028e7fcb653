from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


class RawData(dict):
    """Vectors of one plot by lower-case name, with time under "time"."""

    def __init__(self, vectors, source=""):
        super().__init__(vectors)
        self.source = source

    def __missing__(self, name):
        raise RawFileError(f"{self.source}: no vector {name!r}, have {sorted(self)}")


def read_raw(path, names=()):
    """Read the transient plot of an ngspice raw file (binary or ASCII).

    A file holding several plots (an operating point ahead of the transient)
    gives its last transient plot. Every name in names must be present.
    """
    path = Path(path)
    plots = _read_plots(path)
    transient = [plot for plot in plots if "time" in plot]
    if not transient:
        raise RawFileError(f"{path}: no transient plot")
    data = RawData(transient[-1], str(path))

    time = data["time"]
    if not np.all(np.isfinite(time)):
        raise RawFileError(f"{path}: time axis holds non-finite values")
    if np.any(np.diff(time) < 0):
        step = int(np.argmax(np.diff(time) < 0))
        raise RawFileError(f"{path}: time axis goes backwards at point {step + 1}")
    missing = [name for name in names if name.lower() not in data]
    if missing:
        raise RawFileError(f"{path}: no vector {missing}, have {sorted(data)}")
    return data


def read_operating_point(path, names=()):
    """Read the last operating-point plot of an ngspice raw file as {name: value}.

    Every name in names must be present, and every value must be finite.
    """
    path = Path(path)
    plots = [plot for plot in _read_plots(path) if "time" not in plot and "frequency" not in plot]
    if not plots:
        raise RawFileError(f"{path}: no operating-point plot")
    data = RawData(plots[-1], str(path))
    if any(len(vector) != 1 for vector in data.values()):
        raise RawFileError(f"{path}: the last operating-point plot holds more than one point")
    missing = [name for name in names if name.lower() not in data]
    if missing:
        raise RawFileError(f"{path}: no vector {missing}")
    bad = sorted(name for name, vector in data.items() if not np.isfinite(vector[0]))
    if bad:
        raise RawFileError(f"{path}: non-finite values in {bad[:5]}")
    return RawData({name: float(vector[0]) for name, vector in data.items()}, str(path))


def _read_plots(path):
    if not path.is_file():
        raise RawFileError(f"{path}: raw file not found")
    buffer = path.read_bytes()

    plots = []
    position = 0
    while position < len(buffer):
        header, position = _read_header(buffer, position, path)
        vectors, position = _read_values(buffer, position, header, path)
        plots.append(vectors)
        while position < len(buffer) and buffer[position:position + 1].isspace():
            position += 1
    if not plots:
        raise RawFileError(f"{path}: empty raw file")
    return plots


# HEADER

def _read_header(buffer, position, path):
    fields = {}
    names = []
    while True:
        end = buffer.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before the data")
        line = buffer[position:end].decode("latin-1").strip()
        position = end + 1
        if not line:
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: garbled header line {line!r}")
        key = key.strip().lower()
        if key in ("binary", "values"):
            fields["format"] = key
            break
        if key == "variables":
            names, position = _read_variables(buffer, position, fields, path)
            continue
        fields[key] = value.strip()

    for key in ("flags", "variables"):
        if key not in fields:
            raise RawFileError(f"{path}: header has no {key!r} line")
    if "complex" in fields["flags"].lower():
        raise RawFileError(f"{path}: complex plots are not supported")
    fields["names"] = names
    return fields, position


def _read_variables(buffer, position, fields, path):
    try:
        count = int(fields["no. variables"])
        fields["points"] = int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: garbled variable or point count") from None
    if count < 1 or fields["points"] < 1:
        raise RawFileError(f"{path}: {count} variables, {fields['points']} points")
    fields["variables"] = count

    names = []
    for index in range(count):
        end = buffer.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: variable list ends early")
        words = buffer[position:end].decode("latin-1").split()
        position = end + 1
        if len(words) < 3 or words[0] != str(index):
            raise RawFileError(f"{path}: garbled variable line {index}: {words}")
        names.append(words[1].lower())
    return names, position


# DATA

def _read_values(buffer, position, header, path):
    names = header["names"]
    points = header["points"]

    if header["format"] == "binary":
        size = 8 * points * len(names)
        if len(buffer) - position < size:
            raise RawFileError(f"{path}: data truncated, {len(buffer) - position} "
                               f"of {size} bytes")
        table = np.frombuffer(buffer, dtype="<f8", count=points * len(names), offset=position)
        table = table.reshape(points, len(names))
        position += size
    else:
        end = buffer.find(b"\nTitle:", position)
        end = len(buffer) if end < 0 else end + 1
        words = buffer[position:end].split()
        expected = points * (len(names) + 1)
        if len(words) < expected:
            raise RawFileError(f"{path}: data truncated, {len(words)} of {expected} numbers")
        if len(words) > expected:
            raise RawFileError(f"{path}: garbled data, {len(words)} numbers for {expected}")
        try:
            numbers = np.array(words, dtype=float)
        except ValueError:
            raise RawFileError(f"{path}: garbled value in the data") from None
        numbers = numbers.reshape(points, len(names) + 1)
        if not np.array_equal(numbers[:, 0], np.arange(points)):
            raise RawFileError(f"{path}: point indices out of order")
        table = numbers[:, 1:]
        position = end

    return {name: table[:, column].copy() for column, name in enumerate(names)}, position
