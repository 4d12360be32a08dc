# ----------------------------------------------------------------------
# raw.py                  Reader of ngspice waveform (raw) files
# ----------------------------------------------------------------------
"""ngspice writes raw files in ASCII or binary form, with one or more plots."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawError(Exception):
    """The file is missing, cut short or not a raw file."""


@dataclass
class Plot:
    name: str
    vectors: dict = field(default_factory=dict)

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise RawError(f"plot '{self.name}' has no vector {name}; it has {', '.join(self.vectors)}")
        return self.vectors[key]


def read(path):
    """Every plot of the file, in order."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such file")
    data = path.read_bytes()
    plots, at = [], 0
    while at < len(data):
        plot, at = _plot(path, data, at)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: empty file")
    return plots


def last(path, kind="transient"):
    """The last plot whose name holds kind."""
    found = [plot for plot in read(path) if kind.lower() in plot.name.lower()]
    if not found:
        raise RawError(f"{path}: no {kind} plot")
    return found[-1]


def _line(path, data, at):
    end = data.find(b"\n", at)
    if end < 0:
        raise RawError(f"{path}: cut short in the header")
    return data[at:end].decode("ascii", "replace").rstrip("\r"), end + 1


def _plot(path, data, at):
    header = {}
    while True:
        line, at = _line(path, data, at)
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key in ("variables", "binary", "values"):
            break
        if not key:
            continue
        if key not in ("title", "date", "plotname", "flags", "no. variables", "no. points", "command", "option", "dimensions"):
            raise RawError(f"{path}: unknown header line '{line[:60]}'")
        header[key] = value.strip()
    try:
        count, points = int(header["no. variables"]), int(header["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header without variable or point count") from None
    if "real" not in header.get("flags", "real").lower():
        raise RawError(f"{path}: only real plots are read")
    names = []
    if key == "variables":
        for index in range(count):
            line, at = _line(path, data, at)
            words = line.split()
            if len(words) < 3 or words[0] != str(index):
                raise RawError(f"{path}: garbled variable line '{line[:60]}'")
            names.append(words[1].lower())
        line, at = _line(path, data, at)
        key = line.strip().rstrip(":").lower()
    if len(names) != count or key not in ("binary", "values"):
        raise RawError(f"{path}: garbled variable list")
    if key == "binary":
        size = count * points * 8
        if at + size > len(data):
            raise RawError(f"{path}: cut short, {len(data) - at} of {size} data bytes")
        values = np.frombuffer(data, dtype="<f8", count=count * points, offset=at).reshape(points, count)
        at += size
    else:
        values = np.empty((points, count))
        for point in range(points):
            for index in range(count):
                line, at = _line(path, data, at)
                words = line.split()
                try:
                    if index == 0 and (len(words) != 2 or int(words[0]) != point):
                        raise ValueError
                    values[point, index] = float(words[-1])
                except (ValueError, IndexError):
                    raise RawError(f"{path}: garbled value line '{line[:60]}'") from None
    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: values that are not finite")
    plot = Plot(header.get("plotname", ""), {name: values[:, index].copy() for index, name in enumerate(names)})
    if names and names[0] == "time" and np.any(np.diff(plot.vectors["time"]) < 0):
        raise RawError(f"{path}: time runs backwards")
    return plot, at
