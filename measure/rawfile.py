import os
import sys
from dataclasses import dataclass, field

import numpy as np

KNOWN_FLAGS = {"real", "complex", "forward", "log", "padded", "unpadded"}
KNOWN_KEYS = {
    "title", "date", "plotname", "flags", "no. variables", "no. points",
    "command", "option", "dimensions", "offset",
}


class RawFileError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    plotname: str
    flags: tuple
    names: list
    data: dict = field(repr=False)

    @property
    def is_complex(self):
        return "complex" in self.flags

    @property
    def scale(self):
        return self.data[self.names[0]]

    def __contains__(self, name):
        return name.lower() in self.data

    def __getitem__(self, name):
        try:
            return self.data[name.lower()]
        except KeyError:
            raise RawFileError(
                f"plot '{self.plotname}' has no variable '{name}'") from None

    def finite(self, name):
        values = self[name]
        if not np.all(np.isfinite(values)):
            raise RawFileError(f"'{name}' in plot '{self.plotname}' holds NaN or inf")
        return values


def _header_line(blob, position):
    end = blob.find(b"\n", position)
    if end < 0:
        end = len(blob)
    line = blob[position:end].decode("latin-1").rstrip("\r")
    return line, end + 1


def _as_count(text, what):
    try:
        value = int(text.strip())
    except ValueError:
        raise RawFileError(f"bad {what}: '{text.strip()}'") from None
    if value < 0:
        raise RawFileError(f"negative {what}")
    return value


def _read_header(blob, position):
    header = {}
    while True:
        if position >= len(blob):
            raise RawFileError("header ends before its data")
        line, position = _header_line(blob, position)
        if not line.strip():
            continue
        if line.startswith("Variables:"):
            break
        key, colon, value = line.partition(":")
        if not colon or key.strip().lower() not in KNOWN_KEYS:
            raise RawFileError(f"garbled header line: '{line[:60]}'")
        header[key.strip().lower()] = value.strip()

    for required in ("plotname", "flags", "no. variables", "no. points"):
        if required not in header:
            raise RawFileError(f"header lacks '{required}'")

    flags = tuple(header["flags"].lower().split())
    unknown = set(flags) - KNOWN_FLAGS
    if unknown or not flags:
        raise RawFileError(f"unknown flag in '{header['flags']}'")
    if "real" in flags and "complex" in flags:
        raise RawFileError("plot is flagged both real and complex")
    nvars = _as_count(header["no. variables"], "variable count")
    npoints = _as_count(header["no. points"], "point count")
    if nvars == 0:
        raise RawFileError("plot has no variables")

    names = []
    for index in range(nvars):
        if position >= len(blob):
            raise RawFileError("variable list is cut short")
        line, position = _header_line(blob, position)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(f"garbled variable line: '{line[:60]}'")
        names.append(fields[1].lower())
    if len(set(names)) != len(names):
        raise RawFileError("variable names repeat")

    line, position = _header_line(blob, position)
    mode = line.strip().lower()
    if mode not in ("binary:", "values:"):
        raise RawFileError(f"expected 'Binary:' or 'Values:', found '{line[:60]}'")

    return header, flags, names, npoints, mode == "binary:", position


def _read_binary(blob, position, nvars, npoints, is_complex):
    width = 2 if is_complex else 1
    count = npoints * nvars * width
    size = 8 * count
    if position + size > len(blob):
        have = (len(blob) - position) // (8 * nvars * width)
        raise RawFileError(f"truncated: {have} of {npoints} points")
    values = np.frombuffer(blob, dtype="<f8", count=count, offset=position)
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(npoints, nvars), position + size


def _parse_value(token, is_complex):
    try:
        if is_complex:
            real, comma, imag = token.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imag))
        return float(token)
    except ValueError:
        raise RawFileError(f"garbled value '{token[:40]}'") from None


def _read_ascii(blob, position, nvars, npoints, is_complex):
    end = blob.find(b"\nTitle:", position)
    end = len(blob) if end < 0 else end + 1
    tokens = blob[position:end].decode("latin-1").split()
    per_point = nvars + 1
    if len(tokens) < npoints * per_point:
        raise RawFileError(
            f"truncated: {len(tokens) // per_point} of {npoints} points")
    if len(tokens) > npoints * per_point:
        raise RawFileError("more values than the header declares")

    values = np.empty((npoints, nvars), dtype=complex if is_complex else float)
    for point in range(npoints):
        row = tokens[point * per_point:(point + 1) * per_point]
        if row[0] != str(point):
            raise RawFileError(f"point index '{row[0]}' where {point} was expected")
        values[point] = [_parse_value(token, is_complex) for token in row[1:]]
    return values, end


def read_raw(path):
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise RawFileError(f"cannot read {path}: {error.strerror}") from None
    if not blob.strip():
        raise RawFileError(f"{path} is empty")

    plots = []
    position = 0
    while position < len(blob):
        if not blob[position:].strip():
            break
        header, flags, names, npoints, binary, position = _read_header(blob, position)
        is_complex = "complex" in flags
        reader = _read_binary if binary else _read_ascii
        values, position = reader(blob, position, len(names), npoints, is_complex)
        data = {name: values[:, column].copy() for column, name in enumerate(names)}
        plots.append(Plot(header.get("title", ""), header["plotname"], flags, names, data))
    return plots


def read_plot(path, plotname=None):
    plots = read_raw(path)
    if plotname is None:
        return plots[-1]
    wanted = plotname.strip().lower()
    matches = [plot for plot in plots if plot.plotname.strip().lower() == wanted]
    if not matches:
        found = ", ".join(repr(plot.plotname) for plot in plots)
        raise RawFileError(f"{path} has no plot '{plotname}' (found {found})")
    return matches[-1]


def read_frequency(path, name="tone_hz"):
    # the one "name = value" line that a deck echoes for its post script
    base = os.path.basename(path)
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise RawFileError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) != 1:
        raise RawFileError(f"{base}: expected one line, found {len(lines)}")
    key, equals, value = lines[0].partition("=")
    if not equals or key.strip() != name:
        raise RawFileError(f"{base}: unexpected line '{lines[0][:60]}'")
    try:
        frequency = float(value)
    except ValueError:
        raise RawFileError(f"{base}: bad frequency in '{lines[0][:60]}'") from None
    if not (np.isfinite(frequency) and frequency > 0):
        raise RawFileError(f"{base}: bad frequency in '{lines[0][:60]}'")
    return frequency


def read_time_plot(path):
    plot = read_plot(path)
    if plot.names[0] != "time" or plot.is_complex:
        raise RawFileError(f"{os.path.basename(path)}: last plot '{plot.plotname}' is not a transient")
    return plot, plot.finite("time")


def read_transient(path, min_record_s):
    # differential output and source of a transient bench's record
    name = os.path.basename(path)
    plot, time = read_time_plot(path)
    if time[-1] - time[0] < min_record_s * (1 - 1e-9):
        raise RawFileError(
            f"{name}: record of {(time[-1] - time[0]) * 1e9:.3g} ns is shorter than {min_record_s * 1e9:.3g} ns")
    output = plot.finite("v(outp)") - plot.finite("v(outn)")
    source = plot.finite("v(srcp)") - plot.finite("v(srcn)")
    return time, output, source


def bench_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RawFileError("SIGNOFF_DIR is not set")
    if not os.path.isdir(folder):
        raise RawFileError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def run_post(measure):
    # print nothing unless every figure is computed and finite
    script = os.path.basename(sys.argv[0]) or "post"
    try:
        figures = measure(bench_folder())
        for name, value in figures:
            if not np.isfinite(value):
                raise RawFileError(f"{name} is {value}")
    except (ValueError, OSError) as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0
