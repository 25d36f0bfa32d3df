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


# third- and fifth-order kernels of a cell's IM3 at one tone pair, in the units of the transfer's
# c3 and c5, so that a memoryless cell's kernels are exactly its c3 and c5. m3 and m5 scale the
# fundamental against its linear term in the same way, relative to c1
@dataclass(frozen=True)
class Kernel:
    k3: complex
    k5: complex
    m3: complex = 0.0
    m5: complex = 0.0

    # weight of k5 against k3 for gate phasors u1 at f1 and u2 at f2, product at 2 f1 - f2
    @staticmethod
    def weight(u1, u2):
        return 1.25 * abs(u1) ** 2 + 1.875 * abs(u2) ** 2

    # weights of m3 and m5 in the current at f1
    @staticmethod
    def fundamental_weights(u1, u2):
        a, b = abs(u1) ** 2, abs(u2) ** 2
        return 0.75 * a + 1.5 * b, 0.625 * a * a + 3.75 * a * b + 1.875 * b * b

    def im3(self, u1, u2):
        return u1 * u1 * np.conj(u2) * (0.75 * self.k3 + self.k5 * self.weight(u1, u2))

    # current at f1 over its linear term
    def compression(self, u1, u2):
        w3, w5 = self.fundamental_weights(u1, u2)
        return 1.0 + self.m3 * w3 + self.m5 * w5


def check_tones(u1, u2, current, name):
    if not (abs(u1) > 0 and abs(u2) > 0):
        raise CellError("a two-tone with a zero tone has no kernel")
    if not np.isfinite(current):
        raise CellError(f"{name} of {current}")


# kernels from one cell's product at 2 f1 - f2 at two tone levels, each given as (u1, u2, product)
# or as (u1, u2, product, fundamental) with the current at f1. two levels cannot part the
# fundamental's third and fifth order, so its compression is fitted as third order alone
def fit_kernel(first, second):
    ratios, weights, linear, compression = [], [], [], []
    for run in (first, second):
        u1, u2, product = run[:3]
        check_tones(u1, u2, product, "IM3 product")
        ratios.append(product / (u1 * u1 * np.conj(u2)))
        weights.append(Kernel.weight(u1, u2))
        if len(run) > 3:
            check_tones(u1, u2, run[3], "fundamental")
            linear.append(run[3] / u1)
            compression.append(Kernel.fundamental_weights(u1, u2)[0])
    if abs(weights[0] - weights[1]) < 1e-3 * max(weights):
        raise CellError("the two tone levels are too close to part the third and fifth order")
    k5 = (ratios[0] - ratios[1]) / (weights[0] - weights[1])
    k3 = (ratios[0] - k5 * weights[0]) / 0.75
    m3 = 0.0
    if len(linear) == 2:
        slope = (linear[0] - linear[1]) / (compression[0] - compression[1])
        m3 = slope / (linear[0] - slope * compression[0])
    return Kernel(complex(k3), complex(k5), complex(m3))


@dataclass
class Cell:
    coefficients: np.ndarray    # i_diff = sum c[n] u_diff^n, A and V
    gate: np.ndarray            # gate-tap admittance a side over the grid, S
    drain: np.ndarray           # drain-tap admittance a side over the grid, S
    noise: float                # differential drain-current noise at the noise frequency, A^2/Hz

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

    # kernels of the DC transfer alone
    @property
    def dc_kernel(self):
        c1, c3, c5 = self.coefficients[1], self.coefficients[3], self.coefficients[5]
        if c1 == 0:
            raise CellError("a cell without g_m has no compression")
        return Kernel(c3, c5, c3 / c1, c5 / c1)

    # differential current at 2 f1 - f2 of the DC transfer alone
    def im3(self, u1, u2):
        return self.dc_kernel.im3(u1, u2)


# change of a cell's k3 from one pair's second-order current at its common-source node. the node
# moves by z a2 u^2 / 2 at the tones' difference and sum frequencies and mixes back through a2,
# which the DC transfer holds at z(0) alone. a2 comes from the node's own DC sweep, whose u^2
# coefficient (curvature) is z(0) a2 / 2. sign is +1 for a pair whose current the cell passes on
# and -1 for a cross-coupled one.
def source_node_k3(sign, curvature, z_dc, z_difference, z_sum):
    if sign not in (-1, 1):
        raise CellError(f"pair sign of {sign}")
    if not (np.isfinite(curvature) and np.isfinite(z_dc) and z_dc > 0):
        raise CellError(f"common-source node with curvature {curvature} V/V^2 and DC impedance {z_dc} ohm")
    a2 = 2.0 * curvature / z_dc
    return sign * a2 ** 2 * (z_dc - (2.0 * z_difference + z_sum) / 3.0)


def iip3_dbm(tone_dbm, fundamental, im3):
    if not (fundamental > 0 and im3 > 0):
        raise CellError("fundamental or IM3 is zero, IIP3 undefined")
    return tone_dbm + 10.0 * math.log10(fundamental / im3)
