import os
import sys

from measure.post_compression import CELLS, cell_nets, stress_figures
from measure.rawfile import RawFileError, read_time_plot, run_post

MIN_RECORD_S = 1e-6


def measure(folder):
    name = "supply_edge.raw"
    plot, time = read_time_plot(os.path.join(folder, name))
    if time[-1] - time[0] < MIN_RECORD_S * (1 - 1e-9):
        raise RawFileError(
            f"{name}: record of {(time[-1] - time[0]) * 1e9:.3g} ns is shorter than {MIN_RECORD_S * 1e9:g} ns")

    cells = [cell_nets(plot, cell) for cell in CELLS]
    vcas = plot.finite("v(xdut.xcore.vcas)")
    peaks = stress_figures(time, cells, vcas, time[-1])
    output = max(plot.finite("v(outp)").max(), plot.finite("v(outn)").max())

    # the current and vcas at the end show whether the record holds the cells' turn-on
    return [(figure, value) for figure, value in peaks if not figure.endswith("_least_v")] + [
        ("out_v", output),
        ("supply_ma", 1e3 * plot.finite("i(pins)")[-1]),
        ("vcas_v", vcas[-1]),
    ]


if __name__ == "__main__":
    sys.exit(run_post(measure))
