"""ngspice raw files"""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import MeasureError

KNOWN_HEADERS = ("title", "date", "plotname", "flags", "no. variables", "no. points", "command", "option",
                 "options", "dimensions", "offset")


class RawError(MeasureError):
    pass


@dataclass
class Plot:
    """One plot of a raw file, its vectors by lower-case name in file order."""

    title: str
    name: str
    complex: bool
    points: int
    names: list
    kinds: list
    vectors: dict = field(repr=False)

    @property
    def scale(self):
        return self.vectors[self.names[0]]

    def vector(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise RawError(f"{self.name}: no vector {name!r} among the {len(self.names)} in the raw file")
        return self.vectors[key]

    def time(self):
        if self.names[0] != "time":
            raise RawError(f"{self.name}: the plot has no time scale (its scale is {self.names[0]!r})")
        return self.vectors["time"]

    def node(self, node):
        """Return a node voltage, written as v(node) by ngspice 45 and as node by older versions."""
        key = node.lower()
        if key in ("0", "gnd"):
            return np.zeros(self.points)
        for name in (f"v({key})", key):
            if name in self.vectors and self.kinds[self.names.index(name)] == "voltage":
                return self.vectors[name]
        raise RawError(f"{self.name}: node {node!r} is not in the raw file (looked for v({key}) and {key})")

    def branch(self, source):
        """Return a source current, written as i(source) by ngspice 45 and as source#branch by older versions."""
        key = source.lower()
        for name in (f"i({key})", f"{key}#branch"):
            if name in self.vectors:
                return self.vectors[name]
        raise RawError(f"{self.name}: current of source {source!r} is not in the raw file "
                       f"(looked for i({key}) and {key}#branch)")


def read(path):
    """Return the last plot of a raw file."""
    return read_plots(path)[-1]


def read_plots(path):
    """Return every plot of a binary or ASCII raw file, in file order."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise RawError(f"{path}: raw file not found") from None
    except OSError as error:
        raise RawError(f"{path}: raw file cannot be read: {error}") from None
    if not data:
        raise RawError(f"{path}: raw file is empty")

    plots = []
    position = 0
    while True:
        position = skip_blank(data, position)
        if position >= len(data):
            break
        plot, position = read_plot(data, position, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: no plot in the raw file")
    return plots


def skip_blank(data, position):
    while position < len(data) and data[position:position + 1] in (b"\n", b"\r", b" ", b"\t"):
        position += 1
    return position


def next_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawError(f"{path}: header ends without a Binary: or Values: line (file truncated)")
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def header_number(headers, key, path):
    if key not in headers:
        raise RawError(f"{path}: header has no '{key}' line")
    try:
        value = int(headers[key].split()[0])
    except (ValueError, IndexError):
        raise RawError(f"{path}: header line '{key}: {headers[key]}' is not a whole number") from None
    if value < 0:
        raise RawError(f"{path}: header line '{key}: {headers[key]}' is negative")
    return value


def read_plot(data, position, path):
    """Parse one plot from position and return it with the position after its data."""
    # Read the header lines
    headers = {}
    variables = []
    in_variables = False
    while True:
        line, position = next_line(data, position, path)
        if in_variables and line[:1] in (" ", "\t"):
            variables.append(line)
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or not key:
            raise RawError(f"{path}: header line {line[:60]!r} cannot be parsed")
        if key in ("binary", "values"):
            encoding = key
            break
        if key == "variables":
            in_variables = True
            continue
        if in_variables or key not in KNOWN_HEADERS:
            raise RawError(f"{path}: header line {line[:60]!r} cannot be parsed")
        headers[key] = value.strip()

    # Check the counts, flags and variable list
    count = header_number(headers, "no. variables", path)
    points = header_number(headers, "no. points", path)
    flags = headers.get("flags", "").lower().split()
    if "complex" in flags:
        is_complex = True
    elif "real" in flags:
        is_complex = False
    else:
        raise RawError(f"{path}: header flags {headers.get('flags')!r} name neither real nor complex")
    if count == 0 or len(variables) != count:
        raise RawError(f"{path}: header announces {count} variables but lists {len(variables)}")
    names, kinds = [], []
    for index, line in enumerate(variables):
        words = line.split()
        if len(words) < 3 or words[0] != str(index):
            raise RawError(f"{path}: variable line {line.strip()!r} cannot be parsed")
        names.append(words[1].lower())
        kinds.append(words[2].lower())

    # Read the data block
    if encoding == "binary":
        table, position = binary_block(data, position, points, count, is_complex, path)
    else:
        table, position = ascii_block(data, position, points, count, is_complex, path)

    # Keep the first of a repeated name, because ngspice repeats the scale when it writes chosen vectors.
    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, table[:, index])
    plot = Plot(headers.get("title", ""), headers.get("plotname", ""), is_complex, points, names, kinds, vectors)
    return plot, position


def binary_block(data, position, points, count, is_complex, path):
    width = 16 if is_complex else 8
    size = points * count * width
    if len(data) - position < size:
        raise RawError(f"{path}: binary data block holds {len(data) - position} bytes, "
                       f"{size} expected for {points} points of {count} vectors (file truncated)")
    values = np.frombuffer(data, dtype="<f8", count=size // 8, offset=position)
    if is_complex:
        values = values.view("<c16")
    table = values.reshape(points, count)
    position += size
    rest = skip_blank(data, position)
    if rest < len(data) and not data.startswith(b"Title:", rest):
        raise RawError(f"{path}: {len(data) - position} bytes after the binary data block are not a plot")
    return table, position


def ascii_number(text, is_complex, path):
    try:
        if is_complex:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawError(f"{path}: value {text[:40]!r} in the Values: block is not a number") from None


def value_line(data, position, point, points, path):
    """Return the next line that is not blank and the position after it."""
    while True:
        if position >= len(data):
            raise RawError(f"{path}: Values: block ends at point {point} of {points} (file truncated)")
        end = data.find(b"\n", position)
        end = len(data) if end < 0 else end
        line = data[position:end].decode("latin-1")
        position = end + 1
        if line.strip():
            return line, min(position, len(data))


def ascii_block(data, position, points, count, is_complex, path):
    table = np.empty((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        for index in range(count):
            line, position = value_line(data, position, point, points, path)
            words = line.split()

            # Expect the point's index before its first value
            if index == 0:
                if len(words) != 2 or words[0] != str(point):
                    raise RawError(f"{path}: line {line.strip()[:60]!r} does not start point {point} "
                                   f"of {points} (file truncated or garbled)")
                words = words[1:]
            elif len(words) != 1:
                raise RawError(f"{path}: line {line.strip()[:60]!r} in point {point} is not one value")
            table[point, index] = ascii_number(words[0], is_complex, path)
    rest = skip_blank(data, position)
    if rest < len(data) and not data.startswith(b"Title:", rest):
        raise RawError(f"{path}: text after the Values: block is not a plot")
    return table, position
