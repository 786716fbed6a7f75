"""Reader for ngspice raw files, binary and ASCII."""

import os

import numpy as np


class RawFileError(ValueError):
    pass


class Plot(dict):
    """Vectors of one plot, keyed by lower-case name, with the plot's header kept."""

    def __init__(self, vectors, title="", plotname="", flags=""):
        super().__init__(vectors)
        self.title = title
        self.plotname = plotname
        self.flags = flags


def _header(data, position, path):
    fields = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends without a Values: or Binary: line")
        line = data[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1

        if line.startswith("Variables:"):
            count = _count(fields, "no. variables", path)
            for index in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: variable list is cut short")
                parts = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(parts) < 2 or parts[0] != str(index):
                    raise RawFileError(f"{path}: garbled variable line {index}")
                names.append(parts[1].lower())
            continue

        if line in ("Values:", "Binary:"):
            return fields, names, line[:-1].lower(), position

        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: unexpected header line {line!r}")
        fields[key.strip().lower()] = value.strip()


def _count(fields, key, path):
    try:
        value = int(fields[key])
    except (KeyError, ValueError):
        raise RawFileError(f"{path}: header has no valid '{key}' line") from None
    if value < 1:
        raise RawFileError(f"{path}: header gives {key} = {value}")
    return value


def _binary(data, position, points, count, complex_values, path):
    width = 2 * count if complex_values else count
    size = points * width * 8
    if len(data) - position < size:
        raise RawFileError(
            f"{path}: truncated, binary plot needs {size} bytes and "
            f"{len(data) - position} remain"
        )
    block = np.frombuffer(data, dtype="<f8", count=points * width, offset=position)
    block = block.reshape(points, width)
    if complex_values:
        block = block[:, 0::2] + 1j * block[:, 1::2]
    return block, position + size


def _ascii(data, position, points, count, complex_values, path):
    dtype = complex if complex_values else float
    block = np.empty((points, count), dtype=dtype)
    for point in range(points):
        for index in range(count):
            # A line cut short by truncation can still parse as a number, so every
            # value line must end in a newline and every point in a blank line.
            end = data.find(b"\n", position)
            if end < 0:
                raise RawFileError(f"{path}: truncated, ASCII plot ends at point {point} of {points}")
            line = data[position:end].decode("ascii", "replace").strip()
            position = end + 1
            parts = line.split()
            if index == 0:
                if len(parts) != 2 or parts[0] != str(point):
                    raise RawFileError(f"{path}: garbled value line at point {point}: {line!r}")
                text = parts[1]
            else:
                if len(parts) != 1:
                    raise RawFileError(f"{path}: garbled value line at point {point}: {line!r}")
                text = parts[0]
            try:
                if complex_values:
                    real, imag = text.split(",")
                    block[point, index] = complex(float(real), float(imag))
                else:
                    block[point, index] = float(text)
            except ValueError:
                raise RawFileError(f"{path}: unparsed value {text!r} at point {point}") from None
        if data[position:position + 1] != b"\n":
            raise RawFileError(f"{path}: truncated or garbled, point {point} has no closing blank line")
        position += 1
    return block, position


def read_raw_plots(path):
    """Return every plot in an ngspice raw file as a list of Plot dicts."""
    if not os.path.isfile(path):
        raise RawFileError(f"{path}: raw file not found")
    with open(path, "rb") as handle:
        data = handle.read()
    if not data:
        raise RawFileError(f"{path}: raw file is empty")

    plots = []
    position = 0
    while position < len(data):
        rest = data[position:]
        if not rest.strip():
            break
        position += len(rest) - len(rest.lstrip())
        if not data.startswith(b"Title:", position):
            raise RawFileError(f"{path}: expected a Title: line at byte {position}")
        fields, names, kind, position = _header(data, position, path)
        count = _count(fields, "no. variables", path)
        points = _count(fields, "no. points", path)
        if len(names) != count:
            raise RawFileError(f"{path}: {count} variables declared, {len(names)} listed")
        flags = fields.get("flags", "").lower().split()
        complex_values = "complex" in flags
        if not complex_values and "real" not in flags:
            raise RawFileError(f"{path}: unknown flags {fields.get('flags')!r}")

        reader = _binary if kind == "binary" else _ascii
        block, position = reader(data, position, points, count, complex_values, path)
        if not np.all(np.isfinite(block)):
            raise RawFileError(f"{path}: plot holds non-finite values")

        vectors = {}
        for index, name in enumerate(names):
            vectors.setdefault(name, np.array(block[:, index]))
        if complex_values and "frequency" in vectors:
            vectors["frequency"] = vectors["frequency"].real.copy()
        plots.append(
            Plot(vectors, fields.get("title", ""), fields.get("plotname", ""), " ".join(flags))
        )

    if not plots:
        raise RawFileError(f"{path}: no plot found")
    return plots


def read_raw(path):
    """Return the vectors of a raw file that holds exactly one plot."""
    plots = read_raw_plots(path)
    if len(plots) != 1:
        names = ", ".join(plot.plotname for plot in plots)
        raise RawFileError(f"{path}: holds {len(plots)} plots ({names}), use read_raw_plots")
    return plots[0]
