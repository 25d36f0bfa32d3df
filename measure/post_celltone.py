import math
import os
import sys

from measure.rawfile import RawFileError, read_frequency, read_time_plot, run_post
from measure.twotone import iip3_from_spectrum, tone_phasor

PERIODS_OF_SPACING = 1
SPACING = 0.1
SOURCE_OHM = 100.0


def vector(plot, name):
    # ngspice writes a let vector by its bare name or, in some settings, as v(name)
    for candidate in (name, f"v({name})", f"i({name})"):
        if candidate in plot:
            return plot.finite(candidate)
    raise RawFileError(f"celltone.raw has no vector {name}")


def measure(folder):
    tone_hz = read_frequency(os.path.join(folder, "celltone_tone.txt"))
    plot, time = read_time_plot(os.path.join(folder, "celltone.raw"))
    if time[-1] - time[0] < 2 * PERIODS_OF_SPACING / (SPACING * tone_hz):
        raise RawFileError("celltone.raw: record shorter than two periods of the tone spacing")
    current = vector(plot, "current")
    drive = vector(plot, "drive")

    # the drive's own tone sets the level, a differential peak read as power into 100 ohm
    window = PERIODS_OF_SPACING / (SPACING * tone_hz)
    amplitude = abs(tone_phasor(time, drive, tone_hz, time[-1] - window, round(tone_hz * window)))
    tone_dbm = 10.0 * math.log10(amplitude ** 2 / (2.0 * SOURCE_OHM) / 1e-3)
    # the last period of the spacing only, after the cells' own settling
    last = time >= time[-1] - 1.5 * window
    result = iip3_from_spectrum(time[last], current[last], tone_hz, (1.0 + SPACING) * tone_hz, tone_dbm)
    return [
        ("iip3_dbm", result["iip3_dbm"]),
        ("im3_dbc", result["im3_dbc"]),
        ("tone_mv", 1e3 * amplitude),
    ]


if __name__ == "__main__":
    sys.exit(run_post(measure))
