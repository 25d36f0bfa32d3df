import os
import sys

import numpy as np

from measure.rawfile import RawFileError, read_transient, run_post
from measure.twotone import tone_phasor

TONE_HZ = 1e9
WINDOW_PERIODS = 10
MIN_RECORD_S = 20e-9


def measure(folder):
    time, output, source = read_transient(os.path.join(folder, "tran.raw"), MIN_RECORD_S)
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
