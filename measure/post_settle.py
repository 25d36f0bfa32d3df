import math
import os
import sys

import numpy as np

from measure.rawfile import RawFileError, read_plot, run_post
from measure.twotone import tone_phasor
from measure.worst import worst

TONE_HZ = 1e9
WINDOW_S = 1e-9
LEVEL_S = 5e-9
TOLERANCE_DB = 1.0
EDGE_NAMES = ("t_fall", "t_rise")


def read_edges(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RawFileError(f"cannot read {path}: {error.strerror}") from None

    edges = {}
    for line in lines:
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in EDGE_NAMES or name in edges:
            raise RawFileError(f"settle_edges.txt: unexpected line '{line[:60]}'")
        try:
            edges[name] = float(value)
        except ValueError:
            raise RawFileError(f"settle_edges.txt: bad time in '{line[:60]}'") from None
        if not math.isfinite(edges[name]):
            raise RawFileError(f"settle_edges.txt: bad time in '{line[:60]}'")
    missing = [name for name in EDGE_NAMES if name not in edges]
    if missing:
        raise RawFileError(f"settle_edges.txt lacks {', '.join(missing)}")
    return edges


def envelope(time, output, start, count):
    return np.array([
        abs(tone_phasor(time, output, TONE_HZ, start + k * WINDOW_S, 1))
        for k in range(count)
    ])


def settle_time(time, output, edge, end):
    # windows tile forward from the edge, and the level is taken from windows
    # that tile back from the next edge, so neither straddles an edge
    count = int(math.floor((end - edge) / WINDOW_S * (1 + 1e-9)))
    level_count = int(round(LEVEL_S / WINDOW_S))
    if count < level_count + 1:
        raise RawFileError(
            f"only {(end - edge) * 1e9:.3g} ns after the edge at {edge * 1e9:.4g} ns")

    level = envelope(time, output, end - LEVEL_S, level_count).mean()
    if level <= 0:
        raise RawFileError(f"no output tone after the edge at {edge * 1e9:.4g} ns")
    amplitude = envelope(time, output, edge, count)
    error_db = np.abs(20.0 * np.log10(np.maximum(amplitude, 1e-300) / level))

    outside = np.nonzero(error_db > TOLERANCE_DB)[0]
    if outside.size == 0:
        return 0.0
    first = outside[-1] + 1
    if first >= count:
        raise RawFileError(
            f"output is still outside 1 dB of its level before the next edge "
            f"(edge at {edge * 1e9:.4g} ns)")
    return first * WINDOW_S


def measure(folder):
    edges = read_edges(os.path.join(folder, "settle_edges.txt"))
    plot = read_plot(os.path.join(folder, "settle.raw"))
    if plot.names[0] != "time" or plot.is_complex:
        raise RawFileError(f"settle.raw: last plot '{plot.plotname}' is not a transient")
    time = plot.finite("time")
    output = plot.finite("v(outp)") - plot.finite("v(outn)")

    for name, edge in edges.items():
        if not time[0] <= edge < time[-1]:
            raise RawFileError(f"{name} = {edge:.4g} s lies outside the record")
    if edges["t_fall"] == edges["t_rise"]:
        raise RawFileError("t_fall and t_rise coincide")

    settle = {}
    for name, edge in edges.items():
        later = [other for other in edges.values() if other > edge]
        end = min(later) if later else time[-1]
        settle[name] = settle_time(time, output, edge, end)

    _, longest = worst(settle, "max")
    return [
        ("range_ns", 1e9 * longest),
        ("range_fall_ns", 1e9 * settle["t_fall"]),
        ("range_rise_ns", 1e9 * settle["t_rise"]),
    ]


if __name__ == "__main__":
    sys.exit(run_post(measure))
