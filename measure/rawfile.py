# ngspice raw file reader

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A figure that cannot be measured from the data at hand."""


class RawFileError(MeasurementError):
    """A raw file that is missing, truncated or not understood."""


HEADER_LINE = re.compile(r"^([A-Za-z][A-Za-z. ]*):(.*)$")
VARIABLE_LINE = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\S+)")
NODE_NAME = re.compile(r"^v\((.+)\)$")
CURRENT_NAME = re.compile(r"^i\((.+)\)$")
BRANCH_NAME = re.compile(r"^(.+)#branch$")


@dataclass
class Plot:
    path: Path
    title: str
    date: str
    plotname: str
    flags: str
    names: list
    types: list
    data: np.ndarray

    @property
    def scale_name(self):
        return self.names[0]

    @property
    def scale(self):
        return self.data[0]

    @property
    def vectors(self):
        return dict(zip(self.names[1:], self.data[1:]))

    def vector(self, name):
        """Look up a vector as clk, v(clk), i(vdd) or vdd#branch, in any case."""
        wanted = name.strip().lower()
        matches = [index for index, (raw, kind) in enumerate(zip(self.names, self.types))
                   if raw.lower() == wanted]
        if not matches:
            key = _signal_key(wanted, None)
            matches = [index for index, (raw, kind) in enumerate(zip(self.names, self.types))
                       if _signal_key(raw.lower(), kind.lower()) == key]
        if not matches:
            listed = ", ".join(self.names)
            raise RawFileError(f"{self.path}: no vector {name!r} (the file holds {listed})")
        if len(matches) > 1:
            found = ", ".join(self.names[index] for index in matches)
            raise RawFileError(f"{self.path}: {name!r} is ambiguous ({found})")
        return self.data[matches[0]]


def _signal_key(name, kind):
    # Map every spelling of a node voltage or a branch current to one key
    for pattern, family in ((NODE_NAME, "v"), (CURRENT_NAME, "i"), (BRANCH_NAME, "i")):
        match = pattern.match(name)
        if match:
            return family, match.group(1).strip()
    if kind in (None, "voltage"):
        return "v", name
    if kind == "current":
        return "i", name
    return kind, name


def read_plots(path):
    """Read every plot of a raw file, in the order written."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"no raw file at {path}")
    content = path.read_bytes()
    if not content.strip():
        raise RawFileError(f"{path}: the file is empty")

    plots = []
    offset = 0
    while offset < len(content):
        plot, offset = _read_plot(path, content, offset)
        plots.append(plot)

        # Skip blank space between plots
        rest = content[offset:]
        stripped = rest.lstrip()
        if not stripped:
            break
        if not stripped.startswith(b"Title:"):
            raise RawFileError(f"{path}: unexpected data after the points of plot "
                               f"{plot.plotname!r} (more points than declared?)")
        offset += len(rest) - len(stripped)
    return plots


def read_raw(path, plotname=None):
    """Read one plot. With plotname, pick the plot whose name starts with it."""
    plots = read_plots(path)
    if plotname is None:
        if len(plots) > 1:
            names = ", ".join(repr(plot.plotname) for plot in plots)
            raise RawFileError(f"{path}: holds several plots ({names}), name one")
        return plots[0]
    chosen = [plot for plot in plots if plot.plotname.lower().startswith(plotname.lower())]
    if not chosen:
        names = ", ".join(repr(plot.plotname) for plot in plots)
        raise RawFileError(f"{path}: no {plotname!r} plot (found {names})")
    if len(chosen) > 1:
        raise RawFileError(f"{path}: holds {len(chosen)} plots named {plotname!r}")
    return chosen[0]


def _next_line(path, content, offset):
    end = content.find(b"\n", offset)
    if end < 0:
        raise RawFileError(f"{path}: header ends before its Binary: or Values: line")
    line = content[offset:end].decode("latin-1").rstrip("\r")
    return line, end + 1


def _read_plot(path, content, offset):
    # Read the fields up to Variables:
    fields = {}
    line, offset = _next_line(path, content, offset)
    if not line.startswith("Title:"):
        raise RawFileError(f"{path}: not a raw file (first line {line[:40]!r})")
    while True:
        match = HEADER_LINE.match(line)
        if not match:
            raise RawFileError(f"{path}: garbled header line {line[:60]!r}")
        key = match.group(1).strip().lower()
        if key == "variables":
            break
        if key in ("binary", "values"):
            raise RawFileError(f"{path}: header has no Variables: list")
        fields[key] = match.group(2).strip()
        line, offset = _next_line(path, content, offset)

    for required in ("plotname", "flags", "no. variables", "no. points"):
        if required not in fields:
            raise RawFileError(f"{path}: header has no {required.title()}: field")
    count = _count(path, fields, "no. variables")
    points = _count(path, fields, "no. points")
    if count < 1:
        raise RawFileError(f"{path}: declares no variables")
    if points < 1:
        raise RawFileError(f"{path}: declares no points")
    flags = fields["flags"].lower().split()
    if "complex" in flags:
        raise RawFileError(f"{path}: complex data is not supported")
    if "real" not in flags:
        raise RawFileError(f"{path}: unknown Flags: {fields['flags']!r}")

    # Read the variable list
    names, types = [], []
    while True:
        line, offset = _next_line(path, content, offset)
        stripped = line.strip()
        if stripped in ("Binary:", "Values:"):
            break
        if not stripped:
            continue
        match = VARIABLE_LINE.match(line)
        if not match:
            raise RawFileError(f"{path}: garbled variable line {line[:60]!r}")
        if int(match.group(1)) != len(names):
            raise RawFileError(f"{path}: variable {match.group(2)!r} is numbered "
                               f"{match.group(1)}, expected {len(names)}")
        names.append(match.group(2))
        types.append(match.group(3))
    if len(names) != count:
        raise RawFileError(f"{path}: declares {count} variables but lists {len(names)}")

    # Read the points
    if stripped == "Binary:":
        data, offset = _binary_points(path, content, offset, count, points)
    else:
        data, offset = _ascii_points(path, content, offset, count, points)

    bad = ~np.isfinite(data)
    if bad.any():
        variable, point = np.argwhere(bad)[0]
        raise RawFileError(f"{path}: {names[variable]} is not finite at point {point}")

    plot = Plot(path=path, title=fields.get("title", ""), date=fields.get("date", ""),
                plotname=fields["plotname"], flags=fields["flags"],
                names=names, types=types, data=data)
    return plot, offset


def _count(path, fields, key):
    text = fields[key]
    if not re.fullmatch(r"\d+", text):
        raise RawFileError(f"{path}: {key.title()}: is {text!r}, not a count")
    return int(text)


def _binary_points(path, content, offset, count, points):
    size = count * points * 8
    available = len(content) - offset
    if available < size:
        whole = available // (count * 8)
        raise RawFileError(f"{path}: truncated, {whole} of {points} points present")
    values = np.frombuffer(content, dtype="<f8", count=count * points, offset=offset)
    return values.reshape(points, count).T.copy(), offset + size


def _ascii_points(path, content, offset, count, points):
    # The next plot, if any, starts at a Title: line
    end = content.find(b"\nTitle:", offset)
    end = len(content) if end < 0 else end + 1
    tokens = content[offset:end].decode("latin-1").split()

    stride = count + 1
    if len(tokens) < stride * points:
        raise RawFileError(f"{path}: truncated, {len(tokens) // stride} of {points} points present")
    if len(tokens) > stride * points:
        raise RawFileError(f"{path}: more values than {points} points of {count} variables")

    table = np.array(tokens, dtype=object).reshape(points, stride)
    for point, index in enumerate(table[:, 0]):
        if index != str(point):
            raise RawFileError(f"{path}: point {point} is labelled {index!r}")
    try:
        values = np.array(table[:, 1:], dtype=float)
    except ValueError as error:
        raise RawFileError(f"{path}: garbled value ({error})") from None
    return values.T.copy(), end
