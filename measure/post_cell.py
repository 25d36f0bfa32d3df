import os
import sys

import numpy as np

from measure.rawfile import RawFileError, read_plot, run_post
from measure.twotone import derivatives, iip3_from_transfer
from measure.worst import worst

CELLS = 4
TONE_DBM = -20.0
LOAD_OHM = 100.0
FIT_HALF_WINDOW = 0.05
SWEEP_NAMES = ("v-sweep", "v(v-sweep)")
RAMP_NAME = "v(vd)"
DEVICE_NAMES = {
    "main": ("i(vmain)", "imain", "i(imain)"),
    "compensator": ("i(vcomp)", "icomp", "i(icomp)"),
}


def device_current(plot, role):
    for name in DEVICE_NAMES[role]:
        if name in plot:
            return plot.finite(name)
    return None


def measure(folder):
    plot = read_plot(os.path.join(folder, "cell.raw"))
    if plot.is_complex:
        raise RawFileError(f"cell.raw: last plot '{plot.plotname}' is complex")
    if plot.names[0] in SWEEP_NAMES:
        sweep = plot.finite(plot.names[0])
    elif plot.names[0] == "time" and RAMP_NAME in plot:
        # a quasi-static ramp: the drive voltage is the sweep
        sweep = plot.finite(RAMP_NAME)
    else:
        raise RawFileError(f"cell.raw: last plot '{plot.plotname}' is neither a DC sweep nor a ramp in {RAMP_NAME}")
    if np.any(np.diff(sweep) <= 0):
        raise RawFileError("cell.raw: sweep is not strictly increasing")
    span = sweep[-1] - sweep[0]
    if span <= 0 or abs(sweep[0] + sweep[-1]) > 1e-6 * span:
        raise RawFileError("cell.raw: sweep is not symmetric about 0 V")

    transfer = {}
    iip3 = {}
    for cell in range(1, CELLS + 1):
        current = plot.finite(f"i(vdrain{cell}p)") - plot.finite(f"i(vdrain{cell}n)")
        transfer[cell] = current
        iip3[cell] = iip3_from_transfer(sweep, current, TONE_DBM, LOAD_OHM)["iip3_dbm"]

    worst_name, worst_iip3 = worst({f"cell{cell}": value for cell, value in iip3.items()}, "min")
    worst_cell = int(worst_name.removeprefix("cell"))
    slope = derivatives(sweep, transfer[worst_cell], FIT_HALF_WINDOW)

    # a drain-tap source counts current out of the drain when its + node is
    # the drain, so orient the transfer to a positive g_m before printing
    if slope["gm"] < 0:
        slope = {name: -value for name, value in slope.items()}

    figures = [("iip3_dbm", worst_iip3)]
    figures += [(f"iip3_cell{cell}_dbm", iip3[cell]) for cell in iip3]
    figures += [
        ("gm_ms", 1e3 * slope["gm"]),
        ("gm1_ms_per_v", 1e3 * slope["gm1"]),
        ("gm2_ms_per_v2", 1e3 * slope["gm2"]),
    ]

    main = device_current(plot, "main")
    compensator = device_current(plot, "compensator")
    if main is not None and compensator is not None:
        main_gm2 = derivatives(sweep, main, FIT_HALF_WINDOW)["gm2"]
        compensator_gm2 = derivatives(sweep, compensator, FIT_HALF_WINDOW)["gm2"]
        if main_gm2 == 0:
            raise RawFileError("cell.raw: main pair has no g_m'' to cancel")
        figures.append(("residual_pct", 100.0 * (main_gm2 + compensator_gm2) / main_gm2))
    elif main is not None or compensator is not None:
        raise RawFileError("cell.raw: only one of the main and compensator currents is saved")
    else:
        print("post_cell: main and compensator currents are not saved, residual_pct left out",
              file=sys.stderr)
    return figures


if __name__ == "__main__":
    sys.exit(run_post(measure))
