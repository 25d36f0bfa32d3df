import os
import sys

import numpy as np

from measure.post_sp import band_mask, BAND
from measure.rawfile import RawFileError, read_plot, read_transient, run_post
from measure.sparams import db, from_plot, mixed_mode
from measure.twotone import tone_phasor

TONE_HZ = 1e9
SOURCE_EMF = 2 * 44.72e-3
WINDOW_PERIODS = 4
RUN_PERIODS = 10
WAKE_AT_S = 2e-6
FINAL_S = 1e-6
OFF_AVERAGE_S = 100e-6
HALF_SUPPLY = 0.9
THIN_S = 5e-12
CASCODES = [(f"v(xdut.d{cell}{side})", f"x{side}_{segment}", cell)
            for cell in range(1, 5) for side in "pn" for segment in "ab"]


def match(folder):
    plot = read_plot(os.path.join(folder, "powerdown_sp.raw"))
    if plot.names[0] != "frequency" or not plot.is_complex:
        raise RawFileError("powerdown_sp.raw: last plot is not a complex frequency sweep")
    frequency = np.real(plot.finite("frequency"))
    sdd, _, _, _ = mixed_mode(from_plot(plot))
    band = band_mask(frequency, *BAND)
    return [
        ("off_s11_db", np.max(db(sdd[band, 0, 0]))),
        ("off_s22_db", np.max(db(sdd[band, 1, 1]))),
        ("off_forward_db", np.max(db(sdd[band, 1, 0]))),
        ("off_reverse_db", np.max(db(sdd[band, 0, 1]))),
    ]


def edges(time, enable):
    high = enable > HALF_SUPPLY
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    rises = np.flatnonzero(~high[:-1] & high[1:])
    if falls.size != 1 or rises.size != 1 or rises[0] < falls[0]:
        raise RawFileError("powerdown.raw: enable does not fall once and then rise once")
    return time[falls[0] + 1], time[rises[0] + 1]


def average(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise RawFileError(f"no points from {start:.4g} s to {stop:.4g} s")
    t, v = time[inside], value[inside]
    return np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2) / (t[-1] - t[0])


def envelope(time, output, start, stop):
    period = 1 / TONE_HZ
    starts = np.arange(start, stop - WINDOW_PERIODS * period, period)
    amplitude = np.array([abs(tone_phasor(time, output, TONE_HZ, t, WINDOW_PERIODS)) for t in starts])
    return starts, amplitude


def cascode_vds(plot):
    # drain to source of every cascode, from whichever spelling of its source the view has
    columns = []
    for drain, source, cell in CASCODES:
        names = [f"v(xdut.xcore.xcell{cell}.{source})", f"v(xdut.xcore.xcell{cell}_{source})"]
        found = [name for name in names if name in plot]
        if not found:
            raise RawFileError(f"powerdown.raw: no source net of the cascode at {drain}")
        columns.append(plot.finite(drain) - plot.finite(found[0]))
    return np.max(columns, axis=0)


def running_gain(folder):
    time, output, source = read_transient(os.path.join(folder, "powerdown_run.raw"), RUN_PERIODS / TONE_HZ)
    start = time[-1] - RUN_PERIODS / TONE_HZ
    vout = abs(tone_phasor(time, output, TONE_HZ, start, RUN_PERIODS))
    return 20 * np.log10(2 * vout / SOURCE_EMF)


def wake(folder):
    reference = running_gain(folder)
    plot = read_plot(os.path.join(folder, "powerdown.raw"))
    if plot.names[0] != "time":
        raise RawFileError("powerdown.raw: last plot is not a transient")
    # where ngspice cuts its step it leaves points femtoseconds apart, on which the envelope's
    # six-point interpolation blows up, so only the last point of each 5 ps is kept
    time = np.real(plot.finite("time"))
    bins = np.floor(time / THIN_S)
    kept = np.append(np.diff(bins) > 0, True)
    time = time[kept]
    fall, rise = edges(time, plot.finite("v(enable)")[kept])
    supply = -plot.finite("i(vsupply)")[kept]
    output = (plot.finite("v(outp)") - plot.finite("v(outn)"))[kept]
    vg = plot.finite("v(xdut.vg)")[kept]
    drains = np.max([plot.finite(drain) for drain, _, _ in CASCODES], axis=0)[kept]
    vds = cascode_vds(plot)[kept]
    off_window = (time >= fall) & (time < rise)

    run = average(time, supply, fall - 1e-6, fall)
    off = average(time, supply, rise - min(OFF_AVERAGE_S, (rise - fall) / 10), rise - 50e-9)
    woken = average(time, supply, time[-1] - FINAL_S, time[-1])

    # gain of each window against the running gain before the power-down
    starts, amplitude = envelope(time, output, rise, time[-1])
    error = np.abs(20 * np.log10(2 * np.maximum(amplitude, 1e-12) / SOURCE_EMF) - reference)
    at = np.searchsorted(starts, rise + WAKE_AT_S)
    final = error[starts >= time[-1] - FINAL_S - WINDOW_PERIODS / TONE_HZ]
    outside = np.flatnonzero(error > 1.0)
    settled = []
    if outside.size == 0:
        settled = [("wake_us", 1e6 * (starts[0] - rise))]
    elif outside[-1] + 1 < starts.size:
        settled = [("wake_us", 1e6 * (starts[outside[-1] + 1] + WINDOW_PERIODS / TONE_HZ - rise))]
    else:
        print("post_powerdown: the tone is not within 1 dB of the running gain at the end of the record, so no wake_us",
              file=sys.stderr)

    return settled + [
        ("run_gain_db", reference),
        ("wake_error_db", error[at]),
        ("final_error_db", np.max(final)),
        ("run_ma", 1e3 * run),
        ("off_ua", 1e6 * off),
        ("wake_ma", 1e3 * woken),
        ("vg_droop_mv", 1e3 * (np.interp(fall, time, vg) - np.interp(rise, time, vg))),
        ("peak_drain_off_v", np.max(drains[off_window])),
        ("peak_drain_on_v", np.max(drains[time >= rise])),
        ("peak_cascode_vds_off_v", np.max(vds[off_window])),
        ("peak_cascode_vds_on_v", np.max(vds[time >= rise])),
    ]


def measure(folder):
    return match(folder) + wake(folder)


if __name__ == "__main__":
    sys.exit(run_post(measure))
