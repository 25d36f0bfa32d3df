import numpy as np

from measure.rawfile import RawFileError

# single-ended ports 1 inp, 2 inn, 3 outp, 4 outn into [d1, d2, c1, c2]
_MODE = np.array([
    [1, -1, 0, 0],
    [0, 0, 1, -1],
    [1, 1, 0, 0],
    [0, 0, 1, 1],
]) / np.sqrt(2.0)


def mixed_mode(s4):
    s4 = np.asarray(s4)
    if s4.ndim != 3 or s4.shape[1:] != (4, 4):
        raise ValueError(f"expected shape (n, 4, 4), got {s4.shape}")
    smm = _MODE @ s4 @ _MODE.T
    sdd = smm[:, 0:2, 0:2]
    sdc = smm[:, 0:2, 2:4]
    scd = smm[:, 2:4, 0:2]
    scc = smm[:, 2:4, 2:4]
    return sdd, scc, sdc, scd


def rollett(s2):
    s2 = np.asarray(s2)
    if s2.ndim != 3 or s2.shape[1:] != (2, 2):
        raise ValueError(f"expected shape (n, 2, 2), got {s2.shape}")
    s11, s12 = s2[:, 0, 0], s2[:, 0, 1]
    s21, s22 = s2[:, 1, 0], s2[:, 1, 1]
    delta = np.abs(s11 * s22 - s12 * s21)
    with np.errstate(divide="ignore"):
        k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta ** 2) / (2 * np.abs(s12 * s21))
    return k, delta


def from_plot(plot, ports=4):
    points = plot.scale.size
    s = np.empty((points, ports, ports), dtype=complex)
    for row in range(ports):
        for column in range(ports):
            name = f"s_{row + 1}_{column + 1}"
            if name not in plot:
                raise RawFileError(f"plot '{plot.plotname}' lacks {name}")
            s[:, row, column] = plot.finite(name)
    return s


def db(x):
    return 20.0 * np.log10(np.abs(x))


def gain_db(sdd):
    return db(sdd[:, 1, 0])


def s11_db(sdd):
    return db(sdd[:, 0, 0])
