import math
import os
import sys

import numpy as np

from measure.rawfile import RawFileError, read_frequency, read_transient, run_post
from measure.twotone import iip3_from_spectrum, tone_phasor

SPACING_HZ = 100e6
SOURCE_OHM = 100.0
MIN_RECORD_S = 30e-9
SPREAD_WINDOWS = 10
SOURCE_BALANCE_DB = 0.1


def read_tone(path):
    tone_hz = read_frequency(path)
    if abs(tone_hz / SPACING_HZ - round(tone_hz / SPACING_HZ)) > 1e-6:
        raise RawFileError(
            f"{os.path.basename(path)}: {tone_hz:.6g} Hz is not a multiple of the 100 MHz spacing")
    return tone_hz


def window(time, values, end):
    # from the last sample at or before end - one beat period to the last at or before end
    first = np.searchsorted(time, end - 1.0 / SPACING_HZ, side="right") - 1
    last = np.searchsorted(time, end, side="right")
    if first < 0:
        raise RawFileError("window starts before the record")
    return time[first:last], values[first:last]


def two_tone(time, output, source, tone_hz, end):
    upper_hz = tone_hz + SPACING_HZ
    start = end - 1.0 / SPACING_HZ

    # each tone's EMF from the differential source, whose own 100 ohm takes half of it
    emf = [abs(tone_phasor(time, source, frequency, start, round(frequency / SPACING_HZ)))
           for frequency in (tone_hz, upper_hz)]
    if min(emf) <= 0:
        raise RawFileError("a source tone is zero")
    if abs(20.0 * math.log10(emf[0] / emf[1])) > SOURCE_BALANCE_DB:
        raise RawFileError(
            f"source tones differ: {1e3 * emf[0]:.4g} mV and {1e3 * emf[1]:.4g} mV")
    emf = sum(emf) / 2.0
    p_tone_dbm = 10.0 * math.log10(emf ** 2 / (8.0 * SOURCE_OHM) / 1e-3)

    result = iip3_from_spectrum(*window(time, output, end), tone_hz, upper_hz, p_tone_dbm)
    result["p_tone_dbm"] = p_tone_dbm
    result["gain_db"] = 20.0 * math.log10(2.0 * result["fund"] / emf)
    return result


def measure(folder):
    tone_hz = read_tone(os.path.join(folder, "twotone_tone.txt"))
    time, output, source = read_transient(os.path.join(folder, "twotone.raw"), MIN_RECORD_S)
    low_time, low_output, low_source = read_transient(os.path.join(folder, "twotone_low.raw"), MIN_RECORD_S)

    end = time[-1]
    high = two_tone(time, output, source, tone_hz, end)
    low = two_tone(low_time, low_output, low_source, tone_hz, low_time[-1])

    # windows sliding over the beat period before the last one, which a settled record repeats
    shifts = np.arange(1, SPREAD_WINDOWS + 1) / (SPREAD_WINDOWS * SPACING_HZ)
    earlier = [two_tone(time, output, source, tone_hz, end - shift)["iip3_dbm"]
               for shift in shifts]
    spread = max(earlier + [high["iip3_dbm"]]) - min(earlier + [high["iip3_dbm"]])

    # output IM3 against tone power between the two levels, 3 dB/dB for a cubic
    im3_high_db = 20.0 * math.log10(max(high["im3_low"], high["im3_high"]))
    im3_low_db = 20.0 * math.log10(max(low["im3_low"], low["im3_high"]))
    step_db = high["p_tone_dbm"] - low["p_tone_dbm"]
    if step_db < 1.0:
        raise RawFileError(
            f"twotone_low.raw: tone power {low['p_tone_dbm']:.4g} dBm is not below "
            f"{high['p_tone_dbm']:.4g} dBm")

    return [
        ("iip3_dbm", high["iip3_dbm"]),
        ("im3_dbc", high["im3_dbc"]),
        ("gain_db", high["gain_db"]),
        ("tone_dbm", high["p_tone_dbm"]),
        ("iip3_low_dbm", low["iip3_dbm"]),
        ("im3_low_dbc", low["im3_dbc"]),
        ("tone_low_dbm", low["p_tone_dbm"]),
        ("im3_slope", (im3_high_db - im3_low_db) / step_db),
        ("iip3_spread_db", spread),
    ]


if __name__ == "__main__":
    sys.exit(run_post(measure))
