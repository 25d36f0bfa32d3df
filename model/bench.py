import csv
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from measure.rawfile import RawFileError, read_plot
from measure.twotone import iip3_from_transfer, tone_amplitude, tone_phasor
from model.amplifier import Amplifier, AmplifierError, grid_index
from model.cell import Cell, CellError, Kernel, fit_kernel, fit_transfer, iip3_dbm, source_node_k3
from model.network import NetworkError
from model.parts import ROOT, PartsError, read_cells, read_lines, read_pairs, read_terminations

LINEAR_DECKS = ("bench/model_core.sp", "bench/model_amp.sp", "bench/model_source.sp")
TONE_DECK = "bench/model_tones.sp"
TONE_FREQUENCIES = (0.5e9, 1.0e9, 1.5e9, 2.0e9, 2.5e9)   # lower tones of the cells' two-tone runs
LEVEL_STEPS = (0.0, -6.0)    # dB from the tone level, the two levels of the cells' two-tone
TONE_RECORD = 20e-9
TONE_WINDOW = 10e-9          # one period of the tone spacing, at the end of the record
WINDOW_POINTS = 4000
STEPS_PER_PERIOD = 200       # of the upper tone, the largest time step of the cells' two-tone
RANGES = ("hi", "lo")
CELLS = 4
DRIVE = 0.5                  # ac volts a side in the admittance runs
TONE_DBM = -20.0             # default tone level, set with --at tone_dbm=...
SOURCE_OHM = 100.0
TONE_SPACING = 0.1e9
IIP3_BAND = (0.5e9, 2.5e9)
IIP3_POINTS = {"1g": 1.0e9, "1g7": 1.7e9, "2g5": 2.5e9}
GAIN_BAND = (0.1e9, 3.0e9)
STEP = 1.0e9                 # gain comparison and noise figure
FIRST_WINDOW = 0.05          # V, for the fit before the swing is known
SOURCE_GRID = (0.05e9, 5.2e9, 0.05e9)   # common-source impedance, up to twice the top upper tone
SOURCE_DC = 1e3              # Hz, the common-source impedance that the DC sweep sees


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the model runs as a signoff command bench")
    return value


def tone_level():
    text = os.environ.get("SIGNOFF_TONE_DBM", "")
    if not text:
        return TONE_DBM
    try:
        level = float(text)
    except ValueError:
        raise BenchError(f"tone level '{text}' is not a number of dBm")
    if not -40.0 <= level <= -7.0:
        raise BenchError(f"tone level of {level} dBm is outside -40 to -7 dBm")
    return level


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


# generated includes
# the line terminations' legs, for the termination runs of model_core.sp
def write_terminations(folder):
    lines = []
    for name, node, termination in zip(("gate", "drain"), ("vg_copy", "vdd"), read_terminations()):
        for leg in range(1, termination.legs + 1):
            lines.append(f"xterm_{name}{leg} term_{name} {node} 0 sky130_fd_pr__res_high_po "
                         f"w={termination.width:g} l={termination.length:g}\n")
    (folder / "terminations.spice").write_text("".join(lines))


def source_nodes():
    return [(k, node, sign) for k in range(1, CELLS + 1) for node, sign in read_pairs().items()]


# a probe and a current source on every pair's common-source node, and the runs of model_source.sp.
# the extracted core is flat (xcell1/sm_a is xcell1_sm_a) and the schematic is not
def write_source_runs(folder, netlist):
    cells = read_cells()
    schematic = re.search(r"^\.subckt\s+dda_cell\b", Path(netlist).read_text(), re.MULTILINE | re.IGNORECASE)
    separator = "." if schematic else "_"
    nodes = source_nodes()
    if sorted(cells) != list(range(1, CELLS + 1)):
        raise BenchError(f"the core has cells {sorted(cells)}, the model {CELLS}")

    text = []
    for k, node, _ in nodes:
        text.append(f"vprobe{k}_{node} xcore.{cells[k]}{separator}{node} source{k}_{node} 0\n")
        text.append(f"iinject{k}_{node} 0 source{k}_{node} dc 0 ac 0\n")
    start, stop, step = SOURCE_GRID
    points = int(round((stop - start) / step)) + 1
    probes = " ".join(f"v(source{k}_{node})" for k, node, _ in nodes)
    text.append(".control\n")
    for r in RANGES:
        if r == "lo":
            text.append("alter vlevel dc = 0\n")
        text.append("tran 100u $&ramp_s 0 100u\n")
        text.append(f"write source_ramp_{r}.raw v(vd) {probes}\n")
        for k, node, _ in nodes:
            text.append(f"alter iinject{k}_{node} ac = 1\n")
            text.append(f"ac lin 1 {SOURCE_DC:g} {SOURCE_DC:g}\n")
            text.append(f"write source_dc_{r}{k}_{node}.raw v(source{k}_{node})\n")
            text.append(f"ac lin {points} {start:g} {stop:g}\n")
            text.append(f"write source_ac_{r}{k}_{node}.raw v(source{k}_{node})\n")
            text.append(f"alter iinject{k}_{node} ac = 0\n")
    text.append(".endc\n")
    (folder / "source_nodes.spice").write_text("".join(text))


def tone_file(range_name, tone, step_db):
    return f"tones_{range_name}_{tone / 1e9:.1f}_{abs(step_db):.0f}db.raw"


# every cell's tones from the model's gate line at both levels, the drain wire, and the runs of
# model_tones.sp. the upper tone starts in antiphase, so each cell's drive rises from near zero
def write_tone_runs(folder, frequency, amplifiers, tone_dbm):
    lines = read_lines()
    vectors = " ".join([f"v(g{k}p) v(g{k}n)" for k in range(1, CELLS + 1)]
                       + [f"i(vdrain{k}p) i(vdrain{k}n)" for k in range(1, CELLS + 1)]
                       + [f"v(t{k}p) v(t{k}n)" for k in range(1, CELLS + 1)])
    text = [f".param drain_wire={lines.drain_wire:.6g} tone_hz=1e9 high=1 steps={STEPS_PER_PERIOD}\n"]
    text += [f".param lower_v{k}=0 lower_deg{k}=0 upper_v{k}=0 upper_deg{k}=0\n" for k in range(1, CELLS + 1)]
    text.append(".control\n")
    for r in RANGES:
        a = amplifiers[r].gate_transfer()
        for step_db in LEVEL_STEPS:
            emf = tone_amplitude(tone_dbm + step_db)
            for tone in TONE_FREQUENCIES:
                i, j = grid_index(frequency, tone), grid_index(frequency, tone + TONE_SPACING)
                text.append(f"alterparam high={0 if r == 'lo' else 1}\n")
                text.append(f"alterparam tone_hz={tone:g}\n")
                for k in range(1, CELLS + 1):
                    lower = 2.0 * emf * a[k - 1, i]
                    upper = -2.0 * emf * a[k - 1, j]
                    # sin() takes its phase in degrees, and a cosine is a sine 90 degrees on
                    text.append(f"alterparam lower_v{k}={abs(lower):.8g}\n")
                    text.append(f"alterparam lower_deg{k}={np.degrees(np.angle(lower)) + 90:.6f}\n")
                    text.append(f"alterparam upper_v{k}={abs(upper):.8g}\n")
                    text.append(f"alterparam upper_deg{k}={np.degrees(np.angle(upper)) + 90:.6f}\n")
                text.append("reset\n")
                text.append(f"tran $&step {TONE_RECORD:g} 0 $&step\n")
                text.append(f"write {tone_file(r, tone, step_db)} {vectors}\n")
    text.append(".endc\n")
    (folder / "tone_runs.spice").write_text("".join(text))


# linear runs
def transfers(folder, range_name):
    # ngspice counts a source's current from its + node through it, so the drain current is -i
    ramp = read_plot(folder / f"ramp_{range_name}.raw")
    u = ramp.finite("v(vd)")
    return [(u, ramp.finite(f"i(vdrain{k}n)") - ramp.finite(f"i(vdrain{k}p)")) for k in range(1, CELLS + 1)]


# cells of one range, fitted over FIRST_WINDOW until the swing on the lines is known
def read_cells_of_range(folder, range_name, sweeps):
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


def interpolate(frequency, tones, values):
    values = np.asarray(values)
    return np.interp(frequency, tones, values.real) + 1j * np.interp(frequency, tones, values.imag)


# each cell's gate phasors and Norton currents at the tones and the IM3 products of one run. the
# pin current holds the cell's own drain admittance working on the line's voltage at its tap,
# which the model's drain line already holds, so that part is taken off
def read_products(folder, frequency, cells, range_name, tone, step_db):
    plot = read_plot(folder / tone_file(range_name, tone, step_db))
    time = plot.finite("time")
    frequencies = (tone, tone + TONE_SPACING, tone - TONE_SPACING, tone + 2 * TONE_SPACING)
    indices = [grid_index(frequency, f) for f in frequencies]
    products = []
    for k, cell in enumerate(cells, start=1):
        drive = plot.finite(f"v(g{k}p)") - plot.finite(f"v(g{k}n)")
        current = plot.finite(f"i(vdrain{k}n)") - plot.finite(f"i(vdrain{k}p)")
        tap = plot.finite(f"v(t{k}p)") - plot.finite(f"v(t{k}n)")
        norton = [phasor(time, current, f) - cell.drain[i] * phasor(time, tap, f)
                  for f, i in zip(frequencies, indices)]
        products.append((phasor(time, drive, frequencies[0]), phasor(time, drive, frequencies[1]), *norton))
    return products


# each cell's kernels at every tone pair of the IIP3 band, fitted at the two levels of every run
# and interpolated between the runs
def read_kernels(folder, frequency, pairs, cells, range_name):
    fitted = [[] for _ in cells]
    for tone in TONE_FREQUENCIES:
        first, second = (read_products(folder, frequency, cells, range_name, tone, step_db)
                         for step_db in LEVEL_STEPS)
        for k, (at_level, under_level) in enumerate(zip(first, second)):
            u1, u2, tone_1, tone_2, lower, upper = at_level
            v1, v2, tone_1b, tone_2b, lower_b, upper_b = under_level
            fitted[k].append((fit_kernel((u1, u2, lower, tone_1), (v1, v2, lower_b, tone_1b)),
                              fit_kernel((u2, u1, upper, tone_2), (v2, v1, upper_b, tone_2b))))

    tones = np.array(TONE_FREQUENCIES)
    kernels = {}
    for i, _ in pairs:
        kernels[i] = []
        for table in fitted:
            side = []
            for s in (0, 1):
                terms = [complex(interpolate(frequency[i], tones, [getattr(pair[s], name) for pair in table]))
                         for name in ("k3", "k5", "m3")]
                side.append(Kernel(*terms))
            kernels[i].append(tuple(side))
    return kernels


# each cell's DC kernels with the second-order interaction at its pairs' common-source nodes. the
# fundamental keeps the DC transfer's compression
def read_source_kernels(folder, frequency, pairs, cells, sweeps, windows, range_name):
    ramp = read_plot(folder / f"source_ramp_{range_name}.raw")
    u = ramp.finite("v(vd)")
    start, stop, step = SOURCE_GRID
    grid = None
    corrections = [{i: [0.0, 0.0] for i, _ in pairs} for _ in cells]
    for k, node, sign in source_nodes():
        name = f"v(source{k}_{node})"
        curvature = fit_transfer(u, ramp.finite(name), windows[k - 1])[2]
        z_dc = float(np.real(read_plot(folder / f"source_dc_{range_name}{k}_{node}.raw")[name][0]))
        plot = read_plot(folder / f"source_ac_{range_name}{k}_{node}.raw")
        grid = np.real(plot["frequency"])
        impedance = plot[name]

        def at(f):
            index = grid_index(grid, f)
            return impedance[index]

        for i, j in pairs:
            f1, f2 = frequency[i], frequency[j]
            # f1 - f2 is negative, so the lower product sees the conjugate of z at the spacing
            difference = at(f2 - f1)
            corrections[k - 1][i][0] += source_node_k3(sign, curvature, z_dc, np.conj(difference), at(2 * f1))
            corrections[k - 1][i][1] += source_node_k3(sign, curvature, z_dc, difference, at(2 * f2))

    kernels = {}
    for i, _ in pairs:
        kernels[i] = [tuple(replace(cell.dc_kernel, k3=cell.coefficients[3] + correction[i][s]) for s in (0, 1))
                      for cell, correction in zip(cells, corrections)]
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


# the linear runs: both ranges' amplifiers, each cell fitted over its own two-tone swing, with the
# DC kernels corrected at the common-source nodes
def prepare(folder, kelvin, tone_dbm):
    lines = read_lines()
    frequency = frequency_grid(folder)
    gate_termination, drain_termination = terminations(folder)
    pairs = tone_pairs(frequency)
    amplifiers, swing, fit, source_kernels = {}, {}, {}, {}
    for r in RANGES:
        sweeps = transfers(folder, r)
        cells = read_cells_of_range(folder, r, sweeps)
        amplifiers[r] = Amplifier(frequency, lines, cells, gate_termination, drain_termination, kelvin)
        # the swing needs the gate line only, so the fit can follow it
        swing[r] = amplifiers[r].tone_swing(pairs, tone_dbm)
        for cell, (u, current), window in zip(cells, sweeps, swing[r]):
            cell.coefficients = fit_transfer(u, current, window)
        fit[r] = fit_error(*sweeps[0], cells[0], swing[r][0] / 2)
        source_kernels[r] = read_source_kernels(folder, frequency, pairs, cells, sweeps, swing[r], r)
    return frequency, pairs, amplifiers, swing, fit, source_kernels


def iip3_curve(amplifier, frequency, pairs, tone_dbm, kernels=None):
    curve = np.full(frequency.size, np.nan)
    for i, j in pairs:
        tones = amplifier.two_tone(i, j, tone_dbm, None if kernels is None else kernels[i])
        curve[i] = iip3_dbm(tone_dbm, tones["fundamental"], tones["im3"])
    return curve


def model(folder, tone_dbm, frequency, pairs, amplifiers, swing, fit, source_kernels):
    band = (frequency >= GAIN_BAND[0] - 1) & (frequency <= GAIN_BAND[1] + 1)
    step = grid_index(frequency, STEP)
    figures, curves = {}, {"frequency_ghz": frequency / 1e9}
    for r in RANGES:
        amplifier = amplifiers[r]
        cells = amplifier.cells
        kernels = read_kernels(folder, frequency, pairs, cells, r)

        gain = amplifier.gain_db()
        s11 = amplifier.s11_db()
        transistor = transistor_gain_db(folder, r)
        iip3 = iip3_curve(amplifier, frequency, pairs, tone_dbm, kernels)
        iip3_dc = iip3_curve(amplifier, frequency, pairs, tone_dbm)
        iip3_source = iip3_curve(amplifier, frequency, pairs, tone_dbm, source_kernels[r])
        measured = np.isfinite(iip3)

        figures[f"gain_1g_{r}_db"] = gain[step]
        figures[f"transistor_gain_1g_{r}_db"] = transistor[step]
        figures[f"gain_difference_{r}_db"] = gain[step] - transistor[step]
        figures[f"gain_min_{r}_db"] = gain[band].min()
        figures[f"ripple_{r}_db"] = gain[band].max() - gain[band].min()
        figures[f"s11_max_{r}_db"] = s11[band].max()
        figures[f"nf_{r}_db"] = amplifier.noise_figure_db(step)
        for form, curve in (("", iip3), ("dc_", iip3_dc), ("source_", iip3_source)):
            figures[f"iip3_{form}min_{r}_dbm"] = curve[measured].min()
            for label, point in IIP3_POINTS.items():
                figures[f"iip3_{form}{label}_{r}_dbm"] = curve[grid_index(frequency, point)]
        figures[f"swing_{r}_mv"] = 1e3 * swing[r].max()
        figures[f"fit_error_{r}_db"] = fit[r]
        figures[f"gm_{r}_ms"] = 1e3 * np.mean([c.gm for c in cells])
        figures[f"gm2_{r}_ms_per_v2"] = 1e3 * np.mean([c.gm2 for c in cells])
        figures[f"gm4_{r}_ms_per_v4"] = 1e3 * np.mean([c.gm4 for c in cells])
        curves.update({f"gain_{r}_db": gain, f"transistor_gain_{r}_db": transistor,
                       f"s11_{r}_db": s11, f"iip3_{r}_dbm": iip3, f"iip3_dc_{r}_dbm": iip3_dc,
                       f"iip3_source_{r}_dbm": iip3_source})

    # the locked rows
    figures["tone_dbm"] = tone_dbm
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
        tone_dbm = tone_level()
        write_terminations(folder)
        write_source_runs(folder, netlist)
        run_decks(folder, header, netlist, LINEAR_DECKS)
        prepared = prepare(folder, kelvin, tone_dbm)
        frequency, _, amplifiers = prepared[:3]
        write_tone_runs(folder, frequency, amplifiers, tone_dbm)
        run_decks(folder, header, netlist, [TONE_DECK])
        figures, curves = model(folder, tone_dbm, *prepared)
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
