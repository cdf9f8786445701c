"""ngspice raw files"""
import re

import numpy as np

SINGLE_FIELDS = ("title", "date", "plotname", "flags", "no. variables", "no. points", "dimensions")
REQUIRED_FIELDS = ("title", "date", "plotname", "flags", "no. variables", "no. points")
VARIABLE_PARAMS = ("min", "max", "color", "grid", "plot", "scale")
COUNT = re.compile(r"^\d+$")
NUMBER = re.compile(r"^[-+]?((\d+\.?\d*|\.\d+)([eE][-+]?\d+)?|nan|inf(inity)?)$", re.I)


class RawFileError(Exception):
    """A raw file that is missing, cut short or not in ngspice's format."""


class Plot:
    """One plot (one analysis) of a raw file.

    title, date, plotname: the header's text, for example plotname "AC Analysis".
    names, types: the variables as ngspice wrote them (names lowercase, the scale first, for
    example "frequency", "v(op)", "i(vip)"; types "frequency", "voltage", "current", ...).
    data: array of shape (points, variables), float64 for a real plot, complex128 for a
    complex one (AC), in SI units.
    """

    def __init__(self, header, names, types, data):
        self.title = header["title"]
        self.date = header["date"]
        self.plotname = header["plotname"]
        self.commands = header["command"]
        self.options = header["option"]
        self.is_complex = np.iscomplexobj(data)
        self.names = names
        self.types = types
        self.data = data

    def __repr__(self):
        kind = "complex" if self.is_complex else "real"
        return f"<Plot {self.plotname!r}, {kind}, {self.points} points, {len(self.names)} variables>"

    @property
    def points(self):
        return self.data.shape[0]

    @property
    def scale(self):
        """The first variable: time (s), frequency (Hz) or the swept source's value."""
        return self.data[:, 0]

    def __contains__(self, name):
        return name.lower() in self.names

    def __getitem__(self, name):
        """One variable by name, case-insensitive, as a 1-D array."""
        key = name.lower()
        if key not in self.names:
            raise KeyError(f"no vector {name} in plot {self.plotname!r} (it has {', '.join(self.names)})")
        return self.data[:, self.names.index(key)]


def read(path):
    """Read every plot of an ngspice raw file, binary or ASCII.

    path: the file. Returns a list of Plot, in the order written. Raises RawFileError when the
    file is missing, cut short (fewer points than its header gives, or a binary block that
    ends early) or garbled (an unknown or missing header field, a bad count, a number that
    does not parse), so that no partial data is ever returned.
    """
    try:
        with open(path, "rb") as f:
            raw = f.read()
    except OSError as error:
        raise RawFileError(f"cannot read raw file {path}: {error.strerror}") from None
    if not raw:
        raise RawFileError(f"{path} is empty")
    plots = []
    position = 0
    while True:
        position = _skip_blank_lines(raw, position)
        if position >= len(raw):
            break
        plot, position = _read_plot(raw, position, path, len(plots) + 1)
        plots.append(plot)
    return plots


def read_plots(path, plotname, count=None):
    """The plots of a raw file whose plotname starts with plotname (case-insensitive).

    count: the number of such plots expected, or None for any number but zero. Raises
    RawFileError when the file holds a different number.
    """
    plots = [p for p in read(path) if p.plotname.lower().startswith(plotname.lower())]
    if not plots or (count is not None and len(plots) != count):
        want = "at least one" if count is None else str(count)
        raise RawFileError(f"{path} holds {len(plots)} plots named {plotname!r}, not {want}")
    return plots


def read_plot(path, plotname):
    """The one plot of a raw file whose plotname starts with plotname."""
    return read_plots(path, plotname, 1)[0]


def _skip_blank_lines(raw, position):
    while position < len(raw) and raw[position:position + 1] in (b"\n", b"\r", b" ", b"\t"):
        position += 1
    return position


def _next_line(raw, position, path, what):
    end = raw.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path} is cut short in {what}")
    return raw[position:end].decode("latin-1").rstrip("\r"), end + 1


def _count(text, field, path, least):
    text = text.strip()
    if not COUNT.match(text) or int(text) < least:
        raise RawFileError(f"{path}: bad count in '{field}: {text}'")
    return int(text)


def _number(text, path, point):
    if not NUMBER.match(text):
        raise RawFileError(f"{path}: unparsable number {text!r} at point {point}")
    return float(text)


def _read_plot(raw, position, path, index):
    header = {"command": [], "option": []}
    where = f"the header of plot {index}"

    # read the header up to the variables
    while True:
        line, position = _next_line(raw, position, path, where)
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawFileError(f"{path}: line {line!r} in {where} is not a field")
        if key in SINGLE_FIELDS:
            if key in header:
                raise RawFileError(f"{path}: field {key!r} twice in {where}")
            header[key] = value.strip()
        elif key in ("command", "option"):
            header[key].append(value.strip())
        elif key == "variables":
            if value.strip():
                raise RawFileError(f"{path}: text after 'Variables:' in {where}")
            break
        else:
            raise RawFileError(f"{path}: unknown field {key!r} in {where}")

    # check the fields
    missing = [k for k in REQUIRED_FIELDS if k not in header]
    if missing:
        raise RawFileError(f"{path}: {where} lacks {', '.join(missing)}")
    if "dimensions" in header:
        raise RawFileError(f"{path}: plot {index} has dimensions {header['dimensions']}, which are not read")
    flags = header["flags"].lower().split()
    kinds = [f for f in flags if f in ("real", "complex")]
    others = [f for f in flags if f not in ("real", "complex", "padded")]
    if len(kinds) != 1 or others:
        raise RawFileError(f"{path}: flags {header['flags']!r} in {where} are not read")
    is_complex = kinds[0] == "complex"
    variables = _count(header["no. variables"], "No. Variables", path, 1)
    points = _count(header["no. points"], "No. Points", path, 0)

    # read the variable lines
    names, types = [], []
    for number in range(variables):
        line, position = _next_line(raw, position, path, where)
        # split on tabs, as ngspice writes them: a device's noise source may have spaces in its name
        words = [word.strip() for word in line.split("\t") if word.strip()]
        if len(words) < 3 or words[0] != str(number):
            raise RawFileError(f"{path}: bad variable line {line!r} in {where}")
        for word in words[3:]:
            name, equals, _ = word.partition("=")
            if not equals or name.lower() not in VARIABLE_PARAMS:
                raise RawFileError(f"{path}: unknown variable parameter {word!r} in {where}")
        names.append(words[1].lower())
        types.append(words[2].lower())

    # read the values
    line, position = _next_line(raw, position, path, where)
    mode = line.strip().lower()
    if mode == "binary:":
        data, position = _binary_values(raw, position, points, variables, is_complex, path, index)
    elif mode == "values:":
        data, position = _ascii_values(raw, position, points, variables, is_complex, path, index)
    else:
        raise RawFileError(f"{path}: {line!r} where plot {index}'s values should start")

    # allow a repeated name only for a copy
    # ngspice writes an operating point's first vector twice, once as the plot's scale.
    for column, name in enumerate(names):
        first = names.index(name)
        if first != column and not np.array_equal(data[:, first], data[:, column]):
            raise RawFileError(f"{path}: two different vectors named {name} in plot {index}")
    return Plot(header, names, types, data), position


def _binary_values(raw, position, points, variables, is_complex, path, index):
    width = 2 if is_complex else 1
    size = points * variables * width * 8
    if position + size > len(raw):
        raise RawFileError(f"{path}: plot {index}'s binary block is cut short "
                           f"({len(raw) - position} of {size} bytes)")
    values = np.frombuffer(raw, dtype="<f8", count=points * variables * width, offset=position)
    values = values.reshape(points, variables, width)
    if is_complex:
        data = values[:, :, 0] + 1j * values[:, :, 1]
    else:
        data = values[:, :, 0].copy()
    return data, position + size


def _ascii_values(raw, position, points, variables, is_complex, path, index):
    data = np.zeros((points, variables), dtype=complex if is_complex else float)
    where = f"the values of plot {index}"
    for point in range(points):

        # find the point's first line, which carries its index
        line = ""
        while not line.strip():
            line, position = _next_line(raw, position, path, where)
        words = line.split()
        if len(words) != 2 or words[0] != str(point):
            raise RawFileError(f"{path}: point {point} of plot {index} starts with {line!r}")
        data[point, 0] = _ascii_value(words[1], is_complex, path, point)

        # read one value a line for the other variables
        for column in range(1, variables):
            line, position = _next_line(raw, position, path, where)
            words = line.split()
            if len(words) != 1:
                raise RawFileError(f"{path}: bad value line {line!r} at point {point} of plot {index}")
            data[point, column] = _ascii_value(words[0], is_complex, path, point)
    return data, position


def _ascii_value(text, is_complex, path, point):
    if not is_complex:
        return _number(text, path, point)
    parts = text.split(",")
    if len(parts) != 2:
        raise RawFileError(f"{path}: {text!r} at point {point} is not a complex value")
    return complex(_number(parts[0], path, point), _number(parts[1], path, point))
