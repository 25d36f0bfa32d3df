import math
from dataclasses import dataclass

import numpy as np

FIT_ORDER = 5
MIN_POINTS_IN_WINDOW = 16


class CellError(ValueError):
    pass


# i = sum c[n] u^n over +-half_window of a DC sweep, u and i differential
def fit_transfer(u, i, half_window):
    u = np.asarray(u, dtype=float)
    i = np.asarray(i, dtype=float)
    if u.ndim != 1 or u.shape != i.shape:
        raise CellError("sweep and current must be 1-d arrays of equal length")
    if not (np.all(np.isfinite(u)) and np.all(np.isfinite(i))):
        raise CellError("sweep or current holds NaN or inf")
    if not half_window > 0:
        raise CellError(f"fit window of {half_window} V")
    if u.min() > -half_window or u.max() < half_window:
        raise CellError(f"fit window +-{half_window:.4g} V leaves the sweep [{u.min():.4g}, {u.max():.4g}] V")
    inside = np.abs(u) <= half_window
    if np.count_nonzero(inside) < MIN_POINTS_IN_WINDOW:
        raise CellError(f"only {np.count_nonzero(inside)} sweep points inside +-{half_window:.4g} V")
    scaled = np.polynomial.polynomial.polyfit(u[inside] / half_window, i[inside], FIT_ORDER)
    return scaled / half_window ** np.arange(FIT_ORDER + 1)


@dataclass
class Cell:
    coefficients: np.ndarray    # i_diff = sum c[n] u_diff^n, A and V
    gate: np.ndarray            # gate-tap admittance a side over the grid, S
    drain: np.ndarray           # drain-tap admittance a side over the grid, S
    noise: float                # differential drain-current noise at the noise frequency, A^2/Hz
    kernel: dict = None         # lower tone's grid index -> (K_lower, K_upper) at the tone level, A/V^3

    def __post_init__(self):
        self.coefficients = np.asarray(self.coefficients, dtype=float)
        if self.coefficients.shape != (FIT_ORDER + 1,):
            raise CellError(f"a cell needs {FIT_ORDER + 1} transfer coefficients")
        if not np.all(np.isfinite(self.coefficients)):
            raise CellError("transfer coefficients hold NaN or inf")
        if not self.noise >= 0:
            raise CellError(f"drain noise of {self.noise} A^2/Hz")

    # g_m and its derivatives at zero input
    @property
    def gm(self):
        return self.coefficients[1]

    @property
    def gm1(self):
        return 2.0 * self.coefficients[2]

    @property
    def gm2(self):
        return 6.0 * self.coefficients[3]

    @property
    def gm3(self):
        return 24.0 * self.coefficients[4]

    @property
    def gm4(self):
        return 120.0 * self.coefficients[5]

    # differential current at 2 f1 - f2 for gate phasors u1 at f1 and u2 at f2; a memoryless
    # cell makes it from its odd terms only, and the fifth order scales it by both tones' power
    def im3(self, u1, u2):
        c3, c5 = self.coefficients[3], self.coefficients[5]
        product = u1 * u1 * np.conj(u2)
        return product * (0.75 * c3 + c5 * (1.25 * abs(u1) ** 2 + 1.875 * abs(u2) ** 2))


    # the same product from the cell's own two-tone at the lower tone's frequency, whose
    # third-order kernel K = I_IM3 / (U1^2 conj(U2)) holds what the DC transfer cannot
    def im3_at(self, index, u1, u2, upper=False):
        if not self.kernel or index not in self.kernel:
            raise CellError(f"no two-tone kernel of the cell at grid point {index}")
        return self.kernel[index][1 if upper else 0] * u1 * u1 * np.conj(u2)


# third-order kernels of one two-tone, I_lower / (U1^2 U2*) and I_upper / (U2^2 U1*)
def kernel(u1, u2, lower, upper):
    if not (abs(u1) > 0 and abs(u2) > 0):
        raise CellError("a two-tone with a zero tone has no kernel")
    return lower / (u1 * u1 * np.conj(u2)), upper / (u2 * u2 * np.conj(u1))


def iip3_dbm(tone_dbm, fundamental, im3):
    if not (fundamental > 0 and im3 > 0):
        raise CellError("fundamental or IM3 is zero, IIP3 undefined")
    return tone_dbm + 10.0 * math.log10(fundamental / im3)
