import math

import numpy as np

# tone bins of the synthetic two-tone record
TONE_BIN_1 = 100
TONE_BIN_2 = 101
RECORD_POINTS = 8192

STENCIL_POINTS = 6
FIT_ORDER = 7
MIN_POINTS_IN_SWING = 16


class TwoToneError(ValueError):
    pass


def tone_amplitude(p_dbm, r_ohm=100.0):
    power_w = 1e-3 * 10.0 ** (p_dbm / 10.0)
    return math.sqrt(2.0 * r_ohm * power_w)


def _check_grid(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise TwoToneError("sweep and response must be 1-d arrays of equal length")
    if x.size < STENCIL_POINTS:
        raise TwoToneError(f"only {x.size} sweep points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise TwoToneError("sweep or response holds NaN or inf")
    if np.any(np.diff(x) <= 0):
        raise TwoToneError("sweep is not strictly increasing")
    return x, y


def local_interpolate(x, y, points):
    # quintic Lagrange over the six nearest samples, exact for polynomials up
    # to fifth order, so a cubic transfer gives the closed-form IM3 and a
    # smooth one on a 1 mV grid gains no distortion of its own
    x, y = _check_grid(x, y)
    points = np.asarray(points, dtype=float)
    if points.min() < x[0] or points.max() > x[-1]:
        raise TwoToneError("interpolation point outside the sweep")

    half = STENCIL_POINTS // 2
    index = np.searchsorted(x, points, side="right") - half
    index = np.clip(index, 0, x.size - STENCIL_POINTS)
    stencil = index[:, None] + np.arange(STENCIL_POINTS)[None, :]
    xs = x[stencil]
    ys = y[stencil]

    result = np.zeros_like(points)
    for j in range(STENCIL_POINTS):
        weight = np.ones_like(points)
        for m in range(STENCIL_POINTS):
            if m != j:
                weight *= (points - xs[:, m]) / (xs[:, j] - xs[:, m])
        result += weight * ys[:, j]
    return result


def _bin_amplitude(record, k):
    n = record.size
    phase = np.exp(-2j * np.pi * k * np.arange(n) / n)
    return 2.0 * np.abs(np.dot(record, phase)) / n


def _figures(p_tone_dbm, fund_1, fund_2, im3_low, im3_high):
    fund = 0.5 * (fund_1 + fund_2)
    im3 = max(im3_low, im3_high)
    if not (fund > 0 and im3 > 0):
        raise TwoToneError("fundamental or IM3 is zero, IIP3 undefined")
    fund_db = 20.0 * math.log10(fund)
    im3_db = 20.0 * math.log10(im3)
    return {
        "iip3_dbm": p_tone_dbm + (fund_db - im3_db) / 2.0,
        "fund": fund,
        "fund_1": fund_1,
        "fund_2": fund_2,
        "im3_low": im3_low,
        "im3_high": im3_high,
        "im3_dbc": im3_db - fund_db,
    }


def iip3_from_transfer(v, i, p_tone_dbm=-20.0, r_ohm=100.0):
    v, i = _check_grid(v, i)
    amplitude = tone_amplitude(p_tone_dbm, r_ohm)
    swing = 2.0 * amplitude
    if -swing < v[0] or swing > v[-1]:
        raise TwoToneError(
            f"two-tone swing +-{swing:.4g} V leaves the sweep "
            f"[{v[0]:.4g}, {v[-1]:.4g}] V")
    inside = np.count_nonzero((v >= -swing) & (v <= swing))
    if inside < MIN_POINTS_IN_SWING:
        raise TwoToneError(
            f"only {inside} sweep points inside +-{swing:.4g} V, "
            "sweep too coarse or given in the wrong unit")

    phase = 2.0 * np.pi * np.arange(RECORD_POINTS) / RECORD_POINTS
    drive = amplitude * (np.cos(TONE_BIN_1 * phase) + np.cos(TONE_BIN_2 * phase))
    response = local_interpolate(v, i, drive)

    result = _figures(
        p_tone_dbm,
        _bin_amplitude(response, TONE_BIN_1),
        _bin_amplitude(response, TONE_BIN_2),
        _bin_amplitude(response, 2 * TONE_BIN_1 - TONE_BIN_2),
        _bin_amplitude(response, 2 * TONE_BIN_2 - TONE_BIN_1))
    result["amplitude"] = amplitude
    return result


def iip3_from_spectrum(t, v, f1, f2, p_tone_dbm):
    t, v = _check_grid(t, v)
    spacing = abs(f2 - f1)
    if spacing <= 0:
        raise TwoToneError("tones must differ in frequency")

    period = 1.0 / spacing
    periods = int(math.floor((t[-1] - t[0]) / period * (1 + 1e-9)))
    if periods < 1:
        raise TwoToneError("record is shorter than one period of the tone spacing")
    window = periods * period
    bin_1 = f1 * window
    bin_2 = f2 * window
    if abs(bin_1 - round(bin_1)) > 1e-6 or abs(bin_2 - round(bin_2)) > 1e-6:
        raise TwoToneError("tones are not integer multiples of their spacing")
    bin_1 = int(round(bin_1))
    bin_2 = int(round(bin_2))

    # at least 8 samples per period of the third harmonic of the upper tone
    points = max(t.size, 24 * max(bin_1, bin_2))
    grid = t[-1] - window + window * np.arange(points) / points
    grid[0] = max(grid[0], t[0])
    record = local_interpolate(t, v, grid)

    return _figures(
        p_tone_dbm,
        _bin_amplitude(record, min(bin_1, bin_2)),
        _bin_amplitude(record, max(bin_1, bin_2)),
        _bin_amplitude(record, 2 * min(bin_1, bin_2) - max(bin_1, bin_2)),
        _bin_amplitude(record, 2 * max(bin_1, bin_2) - min(bin_1, bin_2)))


def derivatives(v, i, half_window):
    # seventh-order least-squares fit over +-half_window
    v, i = _check_grid(v, i)
    if half_window <= 0:
        raise TwoToneError("half window must be positive")
    if v[0] > -half_window * (1 - 1e-9) or v[-1] < half_window * (1 - 1e-9):
        raise TwoToneError("fit window leaves the sweep")
    inside = np.abs(v) <= half_window * (1 + 1e-9)
    if np.count_nonzero(inside) < 2 * (FIT_ORDER + 1):
        raise TwoToneError("too few sweep points inside the fit window")

    scaled = v[inside] / half_window
    coefficients = np.polynomial.polynomial.polyfit(scaled, i[inside], FIT_ORDER)
    c = coefficients / half_window ** np.arange(FIT_ORDER + 1)
    return {
        "gm": c[1],
        "gm1": 2.0 * c[2],
        "gm2": 6.0 * c[3],
        "gm3": 24.0 * c[4],
    }


def tone_phasor(t, x, frequency, start, periods, points_per_period=100):
    # complex peak amplitude of one tone over whole periods from start
    t, x = _check_grid(t, x)
    window = periods / frequency
    if start < t[0] - 1e-15 or start + window > t[-1] + 1e-15:
        raise TwoToneError(
            f"window {start:.4g} s to {start + window:.4g} s leaves the record")
    points = int(periods * points_per_period)
    grid = start + window * np.arange(points) / points
    grid = np.clip(grid, t[0], t[-1])
    record = local_interpolate(t, x, grid)
    return 2.0 * np.dot(record, np.exp(-2j * np.pi * frequency * (grid - start))) / points
