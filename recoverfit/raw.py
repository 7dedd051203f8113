from dataclasses import dataclass
from pathlib import Path

import numpy as np

from recoverfit.errors import RawError
from recoverfit.storage import space_error

REQUIRED = ("Plotname", "Flags", "No. Variables", "No. Points", "Variables")
HEADER_KEYS = {"title", "date", "command", "plotname", "flags", "no. variables", "no. points",
               "dimensions", "option", "variables", "binary", "values"}


@dataclass
class Plot:
    title: str
    date: str
    plotname: str
    flags: set[str]
    variables: list[tuple[str, str]]
    vectors: dict[str, np.ndarray]
    path: str = ""

    def vector(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            known = ", ".join(self.vectors)
            raise RawError(f"{self.path}: plot '{self.plotname}' has no vector '{name}' "
                           f"(it has {known})") from None


def read_raw(path):
    path = Path(path)
    try:
        return _read_plots(path)
    except RawError as error:
        # ngspice exits 0 with a cut raw file when its device fills up
        full = space_error(path.parent, f"the raw file {path.name} is short or unreadable")
        if full is not None:
            raise full from error
        raise


def _read_plots(path):
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: cannot read raw file ({error.strerror})") from None
    if not data:
        raise RawError(f"{path}: raw file is empty")

    # latin-1 maps every byte to one character, so text offsets are byte offsets
    text = data.decode("latin-1")
    plots = []
    position = 0
    while position < len(data):
        if plots and _line_key(text, position) not in HEADER_KEYS:
            raise RawError(f"{path}: {len(data) - position} bytes after plot {len(plots)} "
                           "do not start a new header")
        plot, position = _read_plot(path, data, text, position)
        plots.append(plot)
    return plots


def _line_key(text, position):
    end = text.find("\n", position)
    line = text[position:] if end < 0 else text[position:end]
    key, colon, _ = line.partition(":")
    return key.strip().lower() if colon else None


def _read_plot(path, data, text, position):
    fields, variables, position, binary = _read_header(path, text, position)
    for key in REQUIRED:
        if key.lower() not in fields:
            raise RawError(f"{path}: header has no '{key}:' line")
    count = _count(path, fields, "No. Variables", 1)
    points = _count(path, fields, "No. Points", 0)
    if len(variables) != count:
        raise RawError(f"{path}: header lists {len(variables)} variables, "
                       f"No. Variables is {count}")

    flags = set(fields["flags"].lower().split())
    if "unpadded" in flags:
        raise RawError(f"{path}: unpadded raw files are not supported")
    complex_data = "complex" in flags

    # data block
    if binary:
        dtype = np.dtype("<c16" if complex_data else "<f8")
        size = points * count * dtype.itemsize
        if len(data) - position < size:
            raise RawError(f"{path}: plot '{fields['plotname']}' is cut short, "
                           f"{len(data) - position} of {size} data bytes present")
        table = np.frombuffer(data, dtype, points * count, position).reshape(points, count)
        position += size
    else:
        table, position = _read_values(path, text, position, points, count, complex_data)

    dtype = np.complex128 if complex_data else np.float64
    vectors = {name.lower(): table[:, index].astype(dtype)
               for index, (name, _) in enumerate(variables)}
    plot = Plot(fields.get("title", ""), fields.get("date", ""), fields["plotname"], flags,
                variables, vectors, str(path))
    return plot, position


def _read_header(path, text, position):
    fields = {}
    variables = []
    listing = False
    while True:
        end = text.find("\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends without a 'Binary:' or 'Values:' line")
        line = text[position:end].rstrip("\r")
        position = end + 1
        if not line.strip():
            continue

        if listing and line[0].isspace():
            words = line.split()
            if len(words) < 3 or words[0] != str(len(variables)):
                raise RawError(f"{path}: bad variable line {line.strip()!r}")
            variables.append((words[1], words[2]))
            continue
        listing = False

        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawError(f"{path}: bad header line {line[:60]!r}")
        if key in ("binary", "values"):
            return fields, variables, position, key == "binary"
        listing = key == "variables"
        fields[key] = value.strip()


def _count(path, fields, key, least):
    value = fields[key.lower()]
    try:
        number = int(value)
    except ValueError:
        raise RawError(f"{path}: bad {key} value {value!r}") from None
    if number < least:
        raise RawError(f"{path}: {key} is {number}")
    return number


def _read_values(path, text, position, points, count, complex_data):
    table = np.empty((points, count), np.complex128 if complex_data else np.float64)
    for point in range(points):
        for index in range(count):
            if position >= len(text):
                raise RawError(f"{path}: values end at point {point} of {points}")
            end = text.find("\n", position)
            end = len(text) if end < 0 else end
            line = text[position:end]
            words = line.split()
            position = end + 1

            # the first line of a point starts with its index
            expected = 2 if index == 0 else 1
            if len(words) != expected or (index == 0 and words[0] != str(point)):
                raise RawError(f"{path}: bad value line {line.strip()[:60]!r}")
            table[point, index] = _number(path, words[-1], complex_data)
    return table, min(position, len(text))


def _number(path, word, complex_data):
    try:
        if complex_data:
            real, imaginary = word.split(",")
            return complex(float(real), float(imaginary))
        return float(word)
    except ValueError:
        raise RawError(f"{path}: bad number {word!r}") from None
