import os
import sys

import numpy as np

from measure.rawfile import RawFileError, read_plot, run_post
from measure.sparams import db, from_plot, mixed_mode, rollett

TOLERANCE_HZ = 1e3
BAND = (0.1e9, 3e9)
STABILITY_BAND = (10e6, 10e9)
STEP_HZ = 1e9


def band_mask(frequency, low, high):
    for edge in (low, high):
        if np.min(np.abs(frequency - edge)) > TOLERANCE_HZ:
            raise RawFileError(f"band edge {edge:.6g} Hz is not on the frequency grid")
    return (frequency >= low - TOLERANCE_HZ) & (frequency <= high + TOLERANCE_HZ)


def point_index(frequency, target):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > TOLERANCE_HZ:
        raise RawFileError(f"{target:.6g} Hz is not on the frequency grid")
    return index


def load(folder, name):
    plot = read_plot(os.path.join(folder, name))
    if plot.names[0] != "frequency" or not plot.is_complex:
        raise RawFileError(f"{name}: last plot '{plot.plotname}' is not a complex frequency sweep")
    frequency = np.real(plot.finite("frequency"))
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise RawFileError(f"{name}: frequency is not strictly increasing")

    sdd, scc, _, _ = mixed_mode(from_plot(plot))
    band = band_mask(frequency, *BAND)
    stability = band_mask(frequency, *STABILITY_BAND)
    gain = db(sdd[:, 1, 0])
    k, delta = rollett(sdd)
    k_cm, delta_cm = rollett(scc)

    return {
        "gain_min": gain[band].min(),
        "ripple": gain[band].max() - gain[band].min(),
        "gain_1g": gain[point_index(frequency, STEP_HZ)],
        "s11_max": db(sdd[band, 0, 0]).max(),
        "s22_max": db(sdd[band, 1, 1]).max(),
        "k_min": k[stability].min(),
        "delta_max": delta[stability].max(),
        "k_cm_min": k_cm[stability].min(),
        "delta_cm_max": delta_cm[stability].max(),
    }


def measure(folder):
    high = load(folder, "sp_hi.raw")
    low = load(folder, "sp_lo.raw")
    return [
        ("gain_min_hi_db", high["gain_min"]),
        ("ripple_hi_db", high["ripple"]),
        ("range_step_db", high["gain_1g"] - low["gain_1g"]),
        ("s11_max_hi_db", high["s11_max"]),
        ("s11_max_lo_db", low["s11_max"]),
        ("k_min_hi", high["k_min"]),
        ("k_min_lo", low["k_min"]),
        ("delta_max_hi", high["delta_max"]),
        ("delta_max_lo", low["delta_max"]),
        ("gain_1g_hi_db", high["gain_1g"]),
        ("gain_1g_lo_db", low["gain_1g"]),
        ("gain_min_lo_db", low["gain_min"]),
        ("ripple_lo_db", low["ripple"]),
        ("s22_max_hi_db", high["s22_max"]),
        ("k_cm_min_hi", high["k_cm_min"]),
        ("k_cm_min_lo", low["k_cm_min"]),
        ("delta_cm_max_hi", high["delta_cm_max"]),
        ("delta_cm_max_lo", low["delta_cm_max"]),
    ]


if __name__ == "__main__":
    sys.exit(run_post(measure))
