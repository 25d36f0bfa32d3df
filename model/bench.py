import csv
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.rawfile import RawFileError, read_plot
from measure.twotone import iip3_from_transfer, tone_phasor
from model.amplifier import Amplifier, AmplifierError, grid_index
from model.cell import Cell, CellError, fit_transfer, iip3_dbm, kernel
from model.network import NetworkError
from model.parts import ROOT, PartsError, read_lines

LINEAR_DECKS = ("bench/model_core.sp", "bench/model_amp.sp")
TONE_DECK = "bench/model_tones.sp"
TONE_FREQUENCIES = (0.5e9, 1.0e9, 1.5e9, 2.0e9, 2.5e9)   # lower tones of the cells' two-tone runs
TONE_WINDOW = 10e-9          # one period of the tone spacing, at the end of the record
WINDOW_POINTS = 4000
RANGES = ("hi", "lo")
CELLS = 4
DRIVE = 0.5                  # ac volts a side in the admittance runs
TONE_DBM = -20.0
SOURCE_OHM = 100.0
TONE_SPACING = 0.1e9
IIP3_BAND = (0.5e9, 2.5e9)
GAIN_BAND = (0.1e9, 3.0e9)
STEP = 1.0e9                 # gain comparison and noise figure
FIRST_WINDOW = 0.05          # V, for the fit before the swing is known


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the model runs as a signoff command bench")
    return value


def run_decks(folder, header, netlist, decks):
    (folder / ".spiceinit").write_text(
        "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    for deck in decks:
        text = (ROOT / deck).read_text()
        for token, path in (("$SIGNOFF_HEADER", header), ("$SIGNOFF_NETLIST", netlist)):
            if token not in text:
                raise BenchError(f"{deck} does not include {token}")
            text = text.replace(token, path)
        name = Path(deck).stem
        (folder / f"{name}.sp").write_text(text)
        try:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=folder,
                                    capture_output=True, text=True)
        except OSError as error:
            raise BenchError(f"ngspice on {deck}: {error}")
        log = (folder / f"{name}.log").read_text(errors="replace")
        errors = [line for line in log.splitlines() if line.lower().startswith("error")]
        if result.returncode != 0 or errors:
            raise BenchError(f"ngspice on {deck} failed: " + "; ".join(errors[:3] or [result.stderr.strip()]))


def transfers(folder, range_name):
    # ngspice counts a source's current from its + node through it, so the drain current is -i
    ramp = read_plot(folder / f"ramp_{range_name}.raw")
    u = ramp.finite("v(vd)")
    return [(u, ramp.finite(f"i(vdrain{k}n)") - ramp.finite(f"i(vdrain{k}p)")) for k in range(1, CELLS + 1)]


# cells of one range, fitted over FIRST_WINDOW until the swing on the lines is known
def read_cells(folder, range_name, sweeps):
    gate = read_plot(folder / f"gate_{range_name}.raw")
    drain = read_plot(folder / f"drain_{range_name}.raw")
    cells = []
    for k, (u, current) in enumerate(sweeps, start=1):
        noise = read_plot(folder / f"noise_{range_name}{k}.raw")
        cells.append(Cell(
            coefficients=fit_transfer(u, current, FIRST_WINDOW),
            gate=-gate[f"i(vgate{k}p)"] / DRIVE,
            drain=-drain[f"i(vdrain{k}p)"] / DRIVE,
            noise=float(np.abs(noise["onoise_spectrum"][0]) ** 2)))
    return cells


def phasor(time, values, frequency):
    periods = int(round(frequency * TONE_WINDOW))
    return tone_phasor(time, values, frequency, time[-1] - TONE_WINDOW, periods,
                       points_per_period=WINDOW_POINTS // periods)


# each cell's kernels at every tone pair, interpolated between its two-tone runs
def read_kernels(folder, frequency, pairs, range_name):
    measured = [[] for _ in range(CELLS)]
    for tone in TONE_FREQUENCIES:
        plot = read_plot(folder / f"tones_{range_name}_{tone / 1e9:.1f}.raw")
        time = plot.finite("time")
        drive = plot.finite("v(gp)") - plot.finite("v(gn)")
        u1 = phasor(time, drive, tone)
        u2 = phasor(time, drive, tone + TONE_SPACING)
        for k in range(1, CELLS + 1):
            current = plot.finite(f"i(vdrain{k}n)") - plot.finite(f"i(vdrain{k}p)")
            lower = phasor(time, current, tone - TONE_SPACING)
            upper = phasor(time, current, tone + 2 * TONE_SPACING)
            measured[k - 1].append(kernel(u1, u2, lower, upper))

    tones = np.array(TONE_FREQUENCIES)
    kernels = []
    for cell in measured:
        table = np.array(cell)
        kernels.append({i: tuple(np.interp(frequency[i], tones, table[:, side].real)
                                 + 1j * np.interp(frequency[i], tones, table[:, side].imag)
                                 for side in (0, 1))
                        for i, _ in pairs})
    return kernels


# cell 1's DC-form IIP3 from its polynomial minus a two-tone through its sampled DC transfer, at
# its own tone level: what the fit alone costs
def fit_error(u, current, cell, amplitude):
    tone_dbm = 10.0 * np.log10(amplitude ** 2 / (2.0 * SOURCE_OHM) / 1e-3)
    sampled = iip3_from_transfer(u, current, tone_dbm, SOURCE_OHM)["iip3_dbm"]
    fitted = iip3_dbm(tone_dbm, cell.gm * amplitude, abs(cell.im3(amplitude, amplitude)))
    return fitted - sampled


def frequency_grid(folder):
    plot = read_plot(folder / "gate_hi.raw")
    return np.real(plot["frequency"])


def terminations(folder):
    plot = read_plot(folder / "term.raw")
    return 1.0 / -plot["i(vterm_gate)"], 1.0 / -plot["i(vterm_drain)"]


def transistor_gain_db(folder, range_name):
    plot = read_plot(folder / f"amp_{range_name}.raw")
    return 20.0 * np.log10(np.abs(2.0 * (plot["v(loadp)"] - plot["v(loadn)"])))


def tone_pairs(frequency):
    step = grid_index(frequency, frequency[0] + TONE_SPACING)
    return [(i, i + step) for i, f in enumerate(frequency) if IIP3_BAND[0] - 1 <= f <= IIP3_BAND[1] + 1]


# the linear runs: both ranges' amplifiers, each cell fitted over its own two-tone swing, and the
# tone level of the cells' two-tone deck
def prepare(folder, kelvin):
    lines = read_lines()
    frequency = frequency_grid(folder)
    gate_termination, drain_termination = terminations(folder)
    pairs = tone_pairs(frequency)
    amplifiers, swing, fit = {}, {}, {}
    for r in RANGES:
        sweeps = transfers(folder, r)
        cells = read_cells(folder, r, sweeps)
        amplifiers[r] = Amplifier(frequency, lines, cells, gate_termination, drain_termination, kelvin)
        # the swing needs the gate line only, so the fit can follow it
        swing[r] = amplifiers[r].tone_swing(pairs, TONE_DBM)
        for cell, (u, current), window in zip(cells, sweeps, swing[r]):
            cell.coefficients = fit_transfer(u, current, window)
        fit[r] = fit_error(*sweeps[0], cells[0], swing[r][0] / 2)
    (folder / "tone_level.spice").write_text(
        "".join(f".param tone_mv_{r}={1e3 * swing[r].max() / 2:.4f}\n" for r in RANGES))
    return frequency, pairs, amplifiers, swing, fit


def model(folder, frequency, pairs, amplifiers, swing, fit):
    band = (frequency >= GAIN_BAND[0] - 1) & (frequency <= GAIN_BAND[1] + 1)
    step = grid_index(frequency, STEP)
    figures, curves = {}, {"frequency_ghz": frequency / 1e9}
    for r in RANGES:
        amplifier = amplifiers[r]
        cells = amplifier.cells
        for cell, cell_kernel in zip(cells, read_kernels(folder, frequency, pairs, r)):
            cell.kernel = cell_kernel

        gain = amplifier.gain_db()
        s11 = amplifier.s11_db()
        transistor = transistor_gain_db(folder, r)
        iip3 = np.full(frequency.size, np.nan)
        iip3_dc = np.full(frequency.size, np.nan)
        for i, j in pairs:
            tones = amplifier.two_tone(i, j, TONE_DBM)
            iip3[i] = iip3_dbm(TONE_DBM, tones["fundamental"], tones["im3"])
            tones = amplifier.two_tone(i, j, TONE_DBM, memory=False)
            iip3_dc[i] = iip3_dbm(TONE_DBM, tones["fundamental"], tones["im3"])
        measured = np.isfinite(iip3)

        figures[f"gain_1g_{r}_db"] = gain[step]
        figures[f"transistor_gain_1g_{r}_db"] = transistor[step]
        figures[f"gain_difference_{r}_db"] = gain[step] - transistor[step]
        figures[f"gain_min_{r}_db"] = gain[band].min()
        figures[f"ripple_{r}_db"] = gain[band].max() - gain[band].min()
        figures[f"s11_max_{r}_db"] = s11[band].max()
        figures[f"nf_{r}_db"] = amplifier.noise_figure_db(step)
        figures[f"iip3_min_{r}_dbm"] = iip3[measured].min()
        figures[f"iip3_1g_{r}_dbm"] = iip3[grid_index(frequency, 1.0e9)]
        figures[f"iip3_2g5_{r}_dbm"] = iip3[grid_index(frequency, 2.5e9)]
        figures[f"iip3_dc_min_{r}_dbm"] = iip3_dc[measured].min()
        figures[f"iip3_dc_1g_{r}_dbm"] = iip3_dc[grid_index(frequency, 1.0e9)]
        figures[f"iip3_dc_2g5_{r}_dbm"] = iip3_dc[grid_index(frequency, 2.5e9)]
        figures[f"swing_{r}_mv"] = 1e3 * swing[r].max()
        figures[f"fit_error_{r}_db"] = fit[r]
        figures[f"gm_{r}_ms"] = 1e3 * np.mean([c.gm for c in cells])
        figures[f"gm2_{r}_ms_per_v2"] = 1e3 * np.mean([c.gm2 for c in cells])
        figures[f"gm4_{r}_ms_per_v4"] = 1e3 * np.mean([c.gm4 for c in cells])
        curves.update({f"gain_{r}_db": gain, f"transistor_gain_{r}_db": transistor,
                       f"s11_{r}_db": s11, f"iip3_{r}_dbm": iip3, f"iip3_dc_{r}_dbm": iip3_dc})

    # the locked rows
    figures["iip3_min_dbm"] = figures["iip3_min_hi_dbm"]
    figures["gain_error_db"] = abs(figures["gain_difference_hi_db"])
    return figures, curves


def write_curves(path, curves):
    names = list(curves)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(names)
        for row in zip(*(curves[name] for name in names)):
            writer.writerow(["" if not np.isfinite(v) else f"{v:.6g}" for v in row])


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        kelvin = float(environment("SIGNOFF_TEMP")) + 273.15
        run_decks(folder, header, netlist, LINEAR_DECKS)
        prepared = prepare(folder, kelvin)
        run_decks(folder, header, netlist, [TONE_DECK])
        figures, curves = model(folder, *prepared)
        for name, value in figures.items():
            if not np.isfinite(value):
                raise BenchError(f"{name} is {value}")
        write_curves(folder / "model_curves.csv", curves)
    except (BenchError, RawFileError, CellError, AmplifierError, NetworkError, PartsError,
            OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
