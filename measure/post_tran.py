import os
import sys

import numpy as np

from measure.rawfile import RawFileError, read_plot, run_post
from measure.twotone import tone_phasor

TONE_HZ = 1e9
WINDOW_PERIODS = 10
MIN_RECORD_S = 20e-9


def measure(folder):
    plot = read_plot(os.path.join(folder, "tran.raw"))
    if plot.names[0] != "time" or plot.is_complex:
        raise RawFileError(f"tran.raw: last plot '{plot.plotname}' is not a transient")
    time = plot.finite("time")
    if time[-1] - time[0] < MIN_RECORD_S * (1 - 1e-9):
        raise RawFileError(
            f"tran.raw: record of {(time[-1] - time[0]) * 1e9:.3g} ns is shorter than 20 ns")

    output = plot.finite("v(outp)") - plot.finite("v(outn)")
    source = plot.finite("v(srcp)") - plot.finite("v(srcn)")
    start = time[-1] - WINDOW_PERIODS / TONE_HZ
    vout = abs(tone_phasor(time, output, TONE_HZ, start, WINDOW_PERIODS))
    vs = abs(tone_phasor(time, source, TONE_HZ, start, WINDOW_PERIODS))
    if vs == 0:
        raise RawFileError("tran.raw: source tone is zero")

    # the source EMF sees 100 ohm of its own, so a matched load gets half of it
    return [
        ("gain_db", 20.0 * np.log10(2.0 * vout / vs)),
        ("vout_mv", 1e3 * vout),
    ]


if __name__ == "__main__":
    sys.exit(run_post(measure))
