import math
import os
import sys

import numpy as np

from measure.rawfile import RawFileError, read_frequency, read_time_plot, run_post
from measure.twotone import local_interpolate

CARRIER_HZ = 1e9
MIN_PERIODS = 2
POINTS_PER_CARRIER_PERIOD = 64
TILES = (1, 2, 3, 4)


def hann_phasor(time, values, frequency, start, window):
    # complex peak amplitude over a hann window, so that the slow tails of the supply network's
    # start leak into no bin at the sidebands
    points = int(math.ceil(window * CARRIER_HZ * POINTS_PER_CARRIER_PERIOD))
    grid = start + window * np.arange(points) / points
    grid = np.clip(grid, time[0], time[-1])
    record = local_interpolate(time, values, grid)
    weight = 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(points) / points)
    return 2.0 * np.dot(weight * record, np.exp(-2j * np.pi * frequency * (grid - start))) \
        / weight.sum()


def ripple_figures(time, signals, ripple_hz, window):
    carrier_bins = CARRIER_HZ / ripple_hz
    if abs(carrier_bins - round(carrier_bins)) > 1e-6:
        raise RawFileError(f"the carrier is not a whole multiple of {ripple_hz:.6g} Hz")
    periods = window * ripple_hz
    if abs(periods - round(periods)) > 1e-6:
        raise RawFileError(f"a window of {window:.6g} s is not a whole number of ripple periods")
    if round(periods) < MIN_PERIODS:
        raise RawFileError(f"a window of {window:.6g} s holds fewer than {MIN_PERIODS} ripple periods")
    start = time[-1] - window
    if start < time[0] - 1e-15:
        raise RawFileError(f"a window of {window:.6g} s is longer than the record")

    carrier = abs(hann_phasor(time, signals["out"], CARRIER_HZ, start, window))
    if carrier == 0:
        raise RawFileError("the carrier is zero")
    lower = abs(hann_phasor(time, signals["out"], CARRIER_HZ - ripple_hz, start, window))
    upper = abs(hann_phasor(time, signals["out"], CARRIER_HZ + ripple_hz, start, window))

    def ripple(name):
        return abs(hann_phasor(time, signals[name], ripple_hz, start, window))

    figures = [
        ("lower_dbc", 20.0 * math.log10(lower / carrier)),
        ("upper_dbc", 20.0 * math.log10(upper / carrier)),
        ("carrier_mv", 1e3 * carrier),
        ("supply_ripple_mv", 1e3 * ripple("supply")),
        ("pin_ripple_ma", 1e3 * ripple("pins")),
    ]
    vbn_a = [1e3 * ripple(f"vbn_a{tile}") for tile in TILES]
    vbn_b = [1e3 * ripple(f"vbn_b{tile}") for tile in TILES]
    figures += [(f"vbn_a{tile}_mv", value) for tile, value in zip(TILES, vbn_a)]
    figures += [(f"vbn_b{tile}_mv", value) for tile, value in zip(TILES, vbn_b)]
    figures += [("vbn_a_max_mv", max(vbn_a)), ("vbn_b_max_mv", max(vbn_b))]
    return figures


def measure(folder):
    ripple_hz = read_frequency(os.path.join(folder, "ripple_hz.txt"), "ripple_hz")
    window = read_frequency(os.path.join(folder, "ripple_window.txt"), "window_s")
    plot, time = read_time_plot(os.path.join(folder, "ripple.raw"))
    signals = {"out": plot.finite("v(out)"), "supply": plot.finite("v(supply)"),
               "pins": plot.finite("i(pins)")}
    for tile in TILES:
        for segment in ("a", "b"):
            name = f"vbn_{segment}{tile}"
            signals[name] = plot.finite(f"v({name})")
    return ripple_figures(time, signals, ripple_hz, window)


if __name__ == "__main__":
    sys.exit(run_post(measure))
