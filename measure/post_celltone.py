import math
import os
import sys

from measure.rawfile import RawFileError, read_plot, run_post
from measure.twotone import iip3_from_spectrum, tone_phasor

PERIODS_OF_SPACING = 1
SPACING = 0.1
SOURCE_OHM = 100.0


def read_tone(path):
    try:
        name, _, value = open(path).read().strip().partition("=")
        tone_hz = float(value)
    except (OSError, ValueError) as error:
        raise RawFileError(f"{os.path.basename(path)}: {error}") from None
    if name.strip() != "tone_hz" or not tone_hz > 0:
        raise RawFileError(f"{os.path.basename(path)}: no tone frequency")
    return tone_hz


def measure(folder):
    tone_hz = read_tone(os.path.join(folder, "celltone_tone.txt"))
    plot = read_plot(os.path.join(folder, "celltone.raw"))
    if plot.names[0] != "time" or plot.is_complex:
        raise RawFileError(f"celltone.raw: last plot '{plot.plotname}' is not a transient")
    time = plot.finite("time")
    current = plot.finite("current")
    drive = plot.finite("drive")

    # the drive's own tone sets the level, a differential peak read as power into 100 ohm
    window = PERIODS_OF_SPACING / (SPACING * tone_hz)
    amplitude = abs(tone_phasor(time, drive, tone_hz, time[-1] - window, round(tone_hz * window)))
    tone_dbm = 10.0 * math.log10(amplitude ** 2 / (2.0 * SOURCE_OHM) / 1e-3)
    result = iip3_from_spectrum(time, current, tone_hz, (1.0 + SPACING) * tone_hz, tone_dbm)
    return [
        ("iip3_dbm", result["iip3_dbm"]),
        ("im3_dbc", result["im3_dbc"]),
        ("tone_mv", 1e3 * amplitude),
    ]


if __name__ == "__main__":
    sys.exit(run_post(measure))
