import math
import os
import sys

import numpy as np

from measure.rawfile import RawFileError, read_frequency, read_time_plot, run_post
from measure.twotone import tone_phasor

SOURCE_OHM = 100.0
LOAD_OHM = 100.0
WINDOW_S = 10e-9
MIN_RECORD_S = 20e-9
CELLS = (1, 2, 3, 4)
SEGMENTS = ("a", "b")
GROUPS = ("cas", "main", "comp")


def dbm(watts):
    return 10.0 * math.log10(watts / 1e-3)


def cell_nets(plot, cell):
    # taps are nets of dda; the rest keep their names in the extracted core as xcellK_net
    nets = {}
    for side in ("p", "n"):
        nets[f"d{side}"] = plot.finite(f"v(xdut.d{cell}{side})")
        nets[f"g{side}"] = plot.finite(f"v(xdut.g{cell}{side})")
    for segment in SEGMENTS:
        for name in ("xp", "xn", "sm", "sc"):
            nets[f"{name}_{segment}"] = plot.finite(f"v(xdut.xcore.xcell{cell}_{name}_{segment})")
    return nets


def devices(nets, vcas):
    # (group, drain, gate, source) as dda_cell connects them
    for segment in SEGMENTS:
        xp, xn = nets[f"xp_{segment}"], nets[f"xn_{segment}"]
        sm, sc = nets[f"sm_{segment}"], nets[f"sc_{segment}"]
        yield "cas", nets["dp"], vcas, xp
        yield "cas", nets["dn"], vcas, xn
        yield "main", xp, nets["gp"], sm
        yield "main", xn, nets["gn"], sm
        yield "comp", xn, nets["gp"], sc
        yield "comp", xp, nets["gn"], sc


def stress_figures(time, cells, vcas, start):
    # peaks over the whole record, least Vds over the settled window
    settled = time >= start - 1e-15
    peaks = {group: {"vds": 0.0, "vgs": 0.0, "vgd": 0.0} for group in GROUPS}
    least = {"cas": math.inf, "main": math.inf}
    tap = -math.inf
    for nets in cells:
        tap = max(tap, nets["dp"].max(), nets["dn"].max())
        for group, drain, gate, source in devices(nets, vcas):
            peak = peaks[group]
            peak["vds"] = max(peak["vds"], np.abs(drain - source).max())
            peak["vgs"] = max(peak["vgs"], np.abs(gate - source).max())
            peak["vgd"] = max(peak["vgd"], np.abs(gate - drain).max())
            if group in least:
                least[group] = min(least[group], (drain - source)[settled].min())

    figures = []
    for group in GROUPS:
        figures += [(f"{group}_{kind}_v", peaks[group][kind]) for kind in ("vds", "vgs", "vgd")]
    figures += [("tap_v", tap), ("cas_vds_least_v", least["cas"]), ("main_vds_least_v", least["main"])]
    return figures


def tone_figures(time, output, source, tone_hz):
    periods = WINDOW_S * tone_hz
    if abs(periods - round(periods)) > 1e-6:
        raise RawFileError(f"{tone_hz:.6g} Hz does not fit whole periods in {WINDOW_S * 1e9:g} ns")
    periods = int(round(periods))
    start = time[-1] - WINDOW_S

    emf = abs(tone_phasor(time, source, tone_hz, start, periods))
    if emf == 0:
        raise RawFileError("the source tone is zero")
    out = abs(tone_phasor(time, output, tone_hz, start, periods))
    if out == 0:
        raise RawFileError("the output tone is zero")

    # available power of the source EMF, and the power in the 100 ohm load
    pin = dbm(emf ** 2 / (8.0 * SOURCE_OHM))
    pout = dbm(out ** 2 / (2.0 * LOAD_OHM))
    return [("pin_dbm", pin), ("pout_dbm", pout), ("gain_db", pout - pin)], start


def measure(folder):
    tone_hz = read_frequency(os.path.join(folder, "compression_tone.txt"))
    name = "compression.raw"
    plot, time = read_time_plot(os.path.join(folder, name))
    if time[-1] - time[0] < MIN_RECORD_S * (1 - 1e-9):
        raise RawFileError(
            f"{name}: record of {(time[-1] - time[0]) * 1e9:.3g} ns is shorter than {MIN_RECORD_S * 1e9:.3g} ns")

    output = plot.finite("v(outp)") - plot.finite("v(outn)")
    source = plot.finite("v(srcp)") - plot.finite("v(srcn)")
    figures, start = tone_figures(time, output, source, tone_hz)

    cells = [cell_nets(plot, cell) for cell in CELLS]
    return figures + stress_figures(time, cells, plot.finite("v(xdut.xcore.vcas)"), start)


if __name__ == "__main__":
    sys.exit(run_post(measure))
