# -----------------------------------------------------------------------------
# raw.py  ngspice raw file reader
# -----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np

from .errors import MeasureError


class Waves:
    """The time vector and the other vectors of one transient plot, by lower-case name."""

    def __init__(self, time, vectors, source="raw file"):
        self.time = time
        self.vectors = vectors
        self.source = source

    def vector(self, name):
        for spelling in spellings(name):
            if spelling in self.vectors:
                return self.vectors[spelling]
        raise MeasureError(f"no vector {name} in {self.source}")

    def node(self, name):
        """A node voltage, where the global ground reads as zero."""
        if name.lower() in ("0", "gnd"):
            return np.zeros_like(self.time)
        return self.vector(name)


def spellings(name):
    """Both ways that ngspice writes a vector name (out and v(out), vdd#branch and i(vdd))."""
    name = name.strip().lower()
    if match := re.fullmatch(r"v\((.+)\)", name):
        return [name, match[1]]
    if match := re.fullmatch(r"i\((.+)\)", name):
        return [name, f"{match[1]}#branch"]
    if name.endswith("#branch"):
        return [name, f"i({name[:-len('#branch')]})"]
    return [name, f"v({name})"]


# =============================================================================
# File parsing
# =============================================================================

def read_raw(path):
    """The transient plot of an ngspice raw file, binary or ASCII."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as reason:
        raise MeasureError(f"cannot read {path}: {reason.strerror}") from None

    plots = []
    position = 0
    while position < len(data):
        plot, position = _plot(data, position, path.name)
        plots.append(plot)
    transient = [plot for plot in plots if "transient" in plot["plotname"].lower()]
    if not transient:
        raise MeasureError(f"{path.name} holds no transient plot")
    if len(transient) > 1:
        raise MeasureError(f"{path.name} holds {len(transient)} transient plots, so the one to measure is not known")
    plot = transient[0]
    if plot["complex"]:
        raise MeasureError(f"{path.name} holds a complex transient plot")

    names = plot["names"]
    if "time" not in names:
        raise MeasureError(f"{path.name} has no time vector")
    table = plot["values"]
    time = table[:, names.index("time")]
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path.name} holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"the time vector of {path.name} runs backwards")
    vectors = {name: table[:, index] for index, name in enumerate(names) if name != "time"}
    return Waves(time, vectors, path.name)


def _plot(data, position, filename):
    """One plot from position on, and where the next one starts."""
    fields = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"the header of {filename} ends before its data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, rest = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _count(fields, "no. variables", filename)
            lines = [rest] if rest.strip() else []
            while len(lines) < count:
                end = data.find(b"\n", position)
                if end < 0:
                    raise MeasureError(f"the variable list of {filename} is cut short")
                lines.append(data[position:end].decode("latin-1"))
                position = end + 1
            names = [_variable(text, index, filename) for index, text in enumerate(lines)]
        elif key in ("binary", "values"):
            break
        elif rest or key:
            fields[key] = rest.strip()

    variables = _count(fields, "no. variables", filename)
    points = _count(fields, "no. points", filename)
    if len(names) != variables:
        raise MeasureError(f"{filename} lists {len(names)} variables, not {variables}")
    if points == 0:
        raise MeasureError(f"{filename} holds no points")
    flags = fields.get("flags", "").lower().split()
    complex_values = "complex" in flags
    if "real" not in flags and not complex_values:
        raise MeasureError(f"{filename} has no real or complex flag")

    reader = _binary if key == "binary" else _ascii
    values, position = reader(data, position, points, variables, complex_values, filename)
    plot = {"plotname": fields.get("plotname", ""), "names": names, "complex": complex_values, "values": values}
    return plot, position


def _count(fields, key, filename):
    text = fields.get(key)
    if text is None or not text.isdigit():
        raise MeasureError(f"{filename} has no readable '{key}' line")
    return int(text)


def _variable(text, index, filename):
    words = text.split()
    if len(words) < 3 or words[0] != str(index):
        raise MeasureError(f"{filename} has a garbled variable line: {text.strip()!r}")
    return words[1].lower()


def _binary(data, position, points, variables, complex_values, filename):
    width = 2 if complex_values else 1
    size = points * variables * width * 8
    if len(data) - position < size:
        raise MeasureError(f"{filename} is shorter than its {points} points need, so it is cut or garbled")
    tail = data[position + size:]
    if tail and not tail.lstrip(b"\r\n").startswith(b"Title:"):
        raise MeasureError(f"{filename} is longer than its {points} points need, so its point count is wrong")
    values = np.frombuffer(data, "<f8", points * variables * width, position)
    values = values.reshape(points, variables, width)[:, :, 0].copy()
    return values, position + size + (len(tail) - len(tail.lstrip(b"\r\n")))


def _ascii(data, position, points, variables, complex_values, filename):
    following = data.find(b"\nTitle:", position)
    stop = len(data) if following < 0 else following + 1
    words = data[position:stop].decode("latin-1").split()
    if len(words) != points * (variables + 1):
        raise MeasureError(f"{filename} holds {len(words)} values, but its {points} points need {points * (variables + 1)}")
    table = np.array(words, dtype=object).reshape(points, variables + 1)
    if any(table[row, 0] != str(row) for row in range(points)):
        raise MeasureError(f"the point numbers of {filename} are out of sequence")
    try:
        if complex_values:
            values = np.array([[float(word.split(",")[0]) for word in row] for row in table[:, 1:]])
        else:
            values = table[:, 1:].astype(float)
    except ValueError:
        raise MeasureError(f"{filename} holds a value that is not a number") from None
    return values, stop
