import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from sizing.tables import (CORNERS, FINGER_WIDTH, ROOT, RUNS, SizingError, Table, figures,
                          junction_text, model_header, mos_line, run_many)
from measure.twotone import derivatives, iip3_from_transfer

CELL_FILE = ROOT / "spice" / "dda_cell.spice"

# bias stand-ins, fed into the cell's own tile diodes
DIODE_CURRENT_TT = 0.125e-3
DIODE_WIDTH = 10.0
DIODE_FINGERS = 2
TAIL_LENGTH = 0.3
PAIR_LENGTH = 0.15
TAIL_VDS = 0.25
VCAS = 1.475
MAIN_VDS = 0.45
COMP_VDS = 0.25
FIRST_CUT_MAIN_MA = 1.65
BYPASS_SIDE = 20.0

# res_high_po for the constant-gm emulation
RES_WIDTH = 1.41
RES_LENGTH = 10.0
RES_VOLTS = 0.1

# transfer sweep and figures
SWEEP_HALF = 0.3
SWEEP_STEP = 0.001
TONE_DBM = -20.0
FIT_HALF_WINDOW = 0.1
AC_FREQUENCY = 1e9
GM_TARGET_MS = 25.0

DEVICE_NAMES = ("main_ap", "main_an", "main_bp", "main_bn",
                "comp_ap", "comp_an", "comp_bp", "comp_bn")
PROBE_NODES = ("sm_a", "sc_a", "xp_a")
PROBE_DEVICES = ("main_ap", "comp_ap", "cas_ap", "tail_am", "tail_ac")


@dataclass(frozen=True)
class CellDesign:
    main_width: float
    main_fingers: int
    comp_width: float
    comp_fingers: int
    cascode_width: float
    cascode_fingers: int
    main_tail_fingers: int
    comp_tail_fingers: int
    tile_lines: tuple = ()


def nfet(name, drain, gate, source, width, length, fingers):
    return mos_line(name, drain, gate, source, "vss", "nfet", width, length, fingers)


def cell_text(design):
    lines = [".subckt dda_cell gp gn dp dn vcas ia vbn_a ib vbn_b vss", *design.tile_lines]
    for segment in ("a", "b"):
        bias = f"vbn_{segment}"
        main = (design.main_width, PAIR_LENGTH, design.main_fingers)
        comp = (design.comp_width, PAIR_LENGTH, design.comp_fingers)
        cascode = (design.cascode_width, PAIR_LENGTH, design.cascode_fingers)
        lines += [
            nfet(f"xmain_{segment}p", f"xp_{segment}", "gp", f"sm_{segment}", *main),
            nfet(f"xmain_{segment}n", f"xn_{segment}", "gn", f"sm_{segment}", *main),
            nfet(f"xcomp_{segment}p", f"xn_{segment}", "gp", f"sc_{segment}", *comp),
            nfet(f"xcomp_{segment}n", f"xp_{segment}", "gn", f"sc_{segment}", *comp),
            nfet(f"xcas_{segment}p", "dp", "vcas", f"xp_{segment}", *cascode),
            nfet(f"xcas_{segment}n", "dn", "vcas", f"xn_{segment}", *cascode),
            nfet(f"xtail_{segment}m", f"sm_{segment}", bias, "vss",
                 FINGER_WIDTH * design.main_tail_fingers, TAIL_LENGTH, design.main_tail_fingers),
            nfet(f"xtail_{segment}c", f"sc_{segment}", bias, "vss",
                 FINGER_WIDTH * design.comp_tail_fingers, TAIL_LENGTH, design.comp_tail_fingers),
        ]
    lines.append(".ends dda_cell")
    return "\n".join(lines) + "\n"


def own_comp_bias(text):
    # trial only: compensator tails on diodes of their own, vbc_a and vbc_b
    out = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            line = line + " vbc_a vbc_b"
        elif words and words[0] in ("xtail_ac", "xtail_bc"):
            words[2] = "vbc_" + words[0][6]
            line = " ".join(words)
        out.append(line)
    return "\n".join(out) + "\n"


def comp_tails_off(text):
    # uncompensated reference: compensator tail gates on vss
    out = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in ("xtail_ac", "xtail_bc"):
            words[2] = words[4]
            line = " ".join(words)
        out.append(line)
    return "\n".join(out) + "\n"


# constant-gm stand-in

def resistor_deck(corner):
    return f"""res_high_po at {corner.name}
{model_header(corner)}
vr r 0 {RES_VOLTS}
xres r 0 0 sky130_fd_pr__res_high_po w={RES_WIDTH} l={RES_LENGTH}
.control
op
let r_ohm = -{RES_VOLTS} / i(vr)
echo "r_ohm = $&r_ohm"
.endc
.end
"""


def corner_resistance():
    jobs = [(RUNS / "res" / corner.name, resistor_deck(corner)) for corner in CORNERS]
    result = {}
    for corner, log in zip(CORNERS, run_many(jobs)):
        found = figures(log)
        if "r_ohm" not in found:
            raise SizingError(f"no resistance at {corner.name}")
        result[corner.name] = found["r_ohm"]
    return result


@dataclass(frozen=True)
class Bias:
    corner: str
    vdd: float
    r_ohm: float
    density: float
    diode_ma: float
    vcas: float
    own_comp_ma: float


def knee_ratio(corner):
    # current of a tail at TAIL_VDS over that of its diode
    tail = Table("nfet", TAIL_LENGTH, corner)
    diode_density = 1e6 * DIODE_CURRENT_TT / DIODE_WIDTH
    diode_vgs = tail.at_density("vgs_v", diode_density, 0.8)
    rows = tail.at_vds(TAIL_VDS)
    return float(np.interp(diode_vgs, rows["vgs_v"], rows["id_ua_per_um"])) / diode_density


def main_density_tt(design):
    tail_ma = knee_ratio("tt") * 1e3 * DIODE_CURRENT_TT * design.main_tail_fingers / DIODE_FINGERS
    return 1e3 * tail_ma / 2 / design.main_width


def constant_gm_bias(design):
    # reference nfet at the main pair's density, its gm following 1/R of res_high_po
    resistance = corner_resistance()
    density_tt = main_density_tt(design)
    gm_tt = Table("nfet", PAIR_LENGTH, "tt").at_density("gm_us_per_um", density_tt, MAIN_VDS)
    result = {}
    for corner in CORNERS:
        ratio = resistance["tt"] / resistance[corner.name]
        density = Table("nfet", PAIR_LENGTH, corner.name).density_for(
            "gm_us_per_um", gm_tt * ratio, MAIN_VDS)
        result[corner.name] = Bias(
            corner.name, corner.vdd, resistance[corner.name], density,
            1e3 * DIODE_CURRENT_TT * density / density_tt,
            VCAS,
            1e3 * DIODE_CURRENT_TT * ratio)
    return result


def print_bias(bias):
    print("bias stand-ins (current into each tile diode, ia and ib)")
    print(f"{'corner':<8} {'R ohm':>8} {'J uA/um':>8} {'diode mA':>9} {'vcas V':>7}")
    for corner in CORNERS:
        b = bias[corner.name]
        print(f"{corner.name:<8} {b.r_ohm:>8.1f} {b.density:>8.2f} {b.diode_ma:>9.4f} "
              f"{b.vcas:>7.3f}")


# first cut from the tables

def device_derivatives(table, density, vds):
    rows = table.at_vds(vds)
    vgs, current = rows["vgs_v"], rows["id_ua_per_um"] * 1e-6
    centre = float(np.interp(density * 1e-6, current, vgs))
    near = np.abs(vgs - centre) <= 0.06
    c = np.polynomial.polynomial.polyfit(vgs[near] - centre, current[near], 5)
    return c[1], 2 * c[2], 6 * c[3]


def pair_coefficients(table, density, vds, width):
    # odd terms of a pair on an ideal tail: g1 = f', g3 = f'''/24 - f''^2/(8 f')
    first, second, third = device_derivatives(table, density, vds)
    return width * first, width * (third / 24 - second ** 2 / (8 * first))


def first_cut_devices(design):
    pair = Table("nfet", PAIR_LENGTH, "tt")
    tail = Table("nfet", TAIL_LENGTH, "tt")
    density = pair.density_for("gm_id_per_v", 10.0, MAIN_VDS)
    vgs = pair.at_density("vgs_v", density, MAIN_VDS)
    print(f"main device at tt: gm/ID 10 at {density:.1f} uA/um (Vgs {vgs:.3f} V, "
          f"Vds {MAIN_VDS} V)")
    print(f"  {FIRST_CUT_MAIN_MA} mA a device and segment gives W = "
          f"{1e3 * FIRST_CUT_MAIN_MA / density:.1f} um, "
          f"drawn {design.main_width:g} um in {design.main_fingers} fingers")

    # the tail sits at 0.25 V while its diode sits at its own Vgs
    diode_density = 1e6 * DIODE_CURRENT_TT / DIODE_WIDTH
    diode_vgs = tail.at_density("vgs_v", diode_density, 0.8)
    knee = knee_ratio("tt")
    print(f"tail at tt: diode {diode_density:.1f} uA/um at Vgs {diode_vgs:.3f} V, a tail at "
          f"Vds {TAIL_VDS} V carries {100 * knee:.0f} % of that")
    main_tail_ma = knee * DIODE_CURRENT_TT * 1e3 * design.main_tail_fingers / DIODE_FINGERS
    print(f"  main tail {design.main_tail_fingers} fingers of {FINGER_WIDTH:g} um: "
          f"{main_tail_ma:.2f} mA a segment, {main_tail_ma / 2 / design.main_width * 1e3:.1f} "
          f"uA/um in the main pair")

    cascode_ma = main_tail_ma / 2
    cascode_density = 1e3 * cascode_ma / design.cascode_width
    cascode_vgs = pair.at_density("vgs_v", cascode_density, 1.0)
    print(f"cascode at tt: {design.cascode_width:g} um at {cascode_density:.1f} uA/um, "
          f"Vgs {cascode_vgs:.3f} V before body effect")

    # the bias reference is one main finger at the main density, so g_m tracks 1/R
    reference_ua = density * FINGER_WIDTH
    print(f"bias at tt: reference one {FINGER_WIDTH:g} um finger at L = {PAIR_LENGTH} um, "
          f"{reference_ua:.0f} uA; ia and ib {1e3 * DIODE_CURRENT_TT:.3f} mA each into the "
          f"tile's {DIODE_WIDTH:g} um diodes at L = {TAIL_LENGTH} um")


def first_cut(design, bias, tails=(6, 8, 10)):
    print(f"first cut of the compensator from the tables: pairs on ideal tails, Vds "
          f"{MAIN_VDS} V main and {COMP_VDS} V compensator, currents per cell")
    print(f"{'corner':<8} {'I_main mA':>9} {'I_comp mA':>9} {'J_comp':>7} {'W_comp um':>9} "
          f"{'gm_main mS':>10} {'gm_comp mS':>10}")
    for corner in CORNERS:
        table = Table("nfet", PAIR_LENGTH, corner.name)
        diode_ma = bias[corner.name].diode_ma * knee_ratio(corner.name)
        main_ma = diode_ma * design.main_tail_fingers / DIODE_FINGERS / 2
        g1_main, g3_main = pair_coefficients(table, 1e3 * main_ma / design.main_width,
                                             MAIN_VDS, design.main_width)
        densities = np.geomspace(0.3, 20.0, 200)
        for fingers in tails:
            comp_ma = diode_ma * fingers / DIODE_FINGERS / 2
            cubic = np.array([pair_coefficients(table, density, COMP_VDS,
                                                1e3 * comp_ma / density)[1]
                              for density in densities])
            density = densities[np.argmin(np.abs(cubic - g3_main))]
            width = 1e3 * comp_ma / density
            g1_comp = pair_coefficients(table, density, COMP_VDS, width)[0]
            print(f"{corner.name:<8} {4 * main_ma:>9.3f} {4 * comp_ma:>9.3f} {density:>7.2f} "
                  f"{width:>9.1f} {2e3 * g1_main:>10.2f} {2e3 * g1_comp:>10.2f}")


# whole-cell runs

def device_probe(name, quantity="id"):
    return f"@m.xcell.x{name}.msky130_fd_pr__nfet_01v8[{quantity}]"


def bench_text(corner, bias, cell):
    own = "vbc_a" in cell
    lines = [
        f"dda_cell sizing at {corner.name}",
        model_header(corner),
        cell,
        "xcell gp gn dp dn vcas ia vbn_a ib vbn_b 0 " + ("vbc_a vbc_b " if own else "")
        + "dda_cell",
        "",
        "* drains held at vdd, ac drive through vy",
        f"vvdd vdd 0 {corner.vdd:g}",
        "vy y 0 dc 0 ac 0",
        "edp dp vdd y 0 0.5",
        "edn dn vdd y 0 -0.5",
        "",
        "* gates at vg +- v/2",
        f"vcas vcas 0 {bias.vcas:g}",
        "vcm cm 0 1.1",
        "vx x 0 dc 0 ac 1",
        "egp gpx cm x 0 0.5",
        "egn gnx cm x 0 -0.5",
        "vigp gpx gp 0",
        "vign gnx gn 0",
        "",
        "* tile diodes fed as the constant-gm bias would, segment b's switch closed",
        f"ifeed_a 0 ia {bias.diode_ma * 1e-3:.6g}",
        f"ifeed_b 0 ib {bias.diode_ma * 1e-3:.6g}",
        "vclose_b ib vbn_b 0",
        "",
        "* the core's vbn_a bypass, which holds the tail gates behind xrfilt at rf",
        f"xbyp_vbn_a vbn_a 0 sky130_fd_pr__cap_mim_m3_1 w={BYPASS_SIDE:g} l={BYPASS_SIDE:g}",
    ]
    if own:
        for tag in ("a", "b"):
            node = f"vbc_{tag}"
            lines += [
                f"xdiode_c{tag} {node} {node} 0 0 sky130_fd_pr__nfet_01v8 w={DIODE_WIDTH:g} "
                f"l={TAIL_LENGTH:g} nf={DIODE_FINGERS} "
                f"{junction_text(DIODE_WIDTH, DIODE_FINGERS)}",
                f"ifeed_c{tag} 0 {node} {bias.own_comp_ma * 1e-3:.6g}",
            ]
    return "\n".join(lines) + "\n"


def control_text(low_range=False, capacitance=False, tail_vds=TAIL_VDS):
    out = [".control", "save all " + " ".join(device_probe(name) for name in DEVICE_NAMES)]
    if low_range:
        out.append("alter ifeed_b dc = 0")

    # vg that puts the main tail at its Vds, as the bias replica does
    out += [
        "dc vcm 0.7 1.7 0.002",
        f"meas dc vg_found find v(cm) when v(xcell.sm_a) = {tail_vds}",
        "set vg_value = \"$&vg_found\"",
        "alter vcm dc = $vg_value",
        "op",
        "echo \"vg = $vg_value\"",
    ]
    out += [f"echo \"{node} = $&v(xcell.{node})\"" for node in PROBE_NODES]
    for name in PROBE_DEVICES:
        out += [f"let vds_{name} = {device_probe(name, 'vds')}",
                f"echo \"vds_{name} = $&vds_{name}\""]

    # transfer
    out += [
        f"dc vx {-SWEEP_HALF} {SWEEP_HALF} {SWEEP_STEP}",
        "wrdata sweep.txt i(edp) i(edn) "
        + " ".join(device_probe(name) for name in DEVICE_NAMES),
    ]

    # per-side gate and drain capacitance
    if capacitance:
        omega = f"(2 * pi * {AC_FREQUENCY:g} * 0.5)"
        out += [
            f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
            f"let cg = imag(i(vigp)) / {omega} * 1e15",
            "echo \"cgate_ff = $&cg\"",
            "alter vx acmag = 0",
            "alter vy acmag = 1",
            f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
            f"let cd = imag(-i(edp)) / {omega} * 1e15",
            "echo \"cdrain_ff = $&cd\"",
        ]
    out += [".endc", ".end"]
    return "\n".join(out) + "\n"


def evaluate(folder, found):
    path = folder / "sweep.txt"
    if not path.exists():
        raise SizingError(f"{path} missing")
    # wrdata writes the scale before every vector
    data = np.loadtxt(path)
    v, columns = data[:, 0], data[:, 1::2]
    if columns.shape[1] != 2 + len(DEVICE_NAMES) or v.size != round(2 * SWEEP_HALF / SWEEP_STEP) + 1:
        raise SizingError(f"{path} has the wrong shape {data.shape}")
    dp, dn = -columns[:, 0], -columns[:, 1]
    ids = dict(zip(DEVICE_NAMES, columns[:, 2:].T))
    total = dp - dn
    main = ids["main_ap"] - ids["main_an"] + ids["main_bp"] - ids["main_bn"]
    comp = ids["comp_an"] - ids["comp_ap"] + ids["comp_bn"] - ids["comp_bp"]
    if np.max(np.abs(main + comp - total)) > 1e-3 * np.max(np.abs(total)):
        raise SizingError(f"device currents in {folder} do not add up to the drain currents")
    zero = np.argmin(np.abs(v))
    fit_main = derivatives(v, main, FIT_HALF_WINDOW)
    fit_comp = derivatives(v, comp, FIT_HALF_WINDOW)
    result = {
        "gm_ms": 1e3 * derivatives(v, total, FIT_HALF_WINDOW)["gm"],
        "iip3_dbm": iip3_from_transfer(v, total, TONE_DBM)["iip3_dbm"],
        "supply_ma": 1e3 * (dp[zero] + dn[zero]),
        "gm_main_ms": 1e3 * fit_main["gm"],
        "gm_comp_ms": -1e3 * fit_comp["gm"],
        "residual_pct": 100 * (fit_main["gm2"] + fit_comp["gm2"]) / fit_main["gm2"],
    }
    keys = ("vg",) + PROBE_NODES + tuple(f"vds_{name}" for name in PROBE_DEVICES) \
        + ("cgate_ff", "cdrain_ff")
    result.update({key: found[key] for key in keys if key in found})
    if "vg" not in result:
        raise SizingError(f"no vg found in {folder}")
    return result


def run_cells(tag, cells, bias, low_range=False, capacitance=False, tail_vds=TAIL_VDS):
    # one short ngspice run per corner and cell, two at a time
    jobs, places = [], []
    for corner in CORNERS:
        for index, cell in enumerate(cells):
            deck = (bench_text(corner, bias[corner.name], cell)
                    + control_text(low_range, capacitance, tail_vds))
            jobs.append((RUNS / tag / corner.name / f"point{index}", deck))
            places.append(corner.name)
    logs = run_many(jobs)
    results = {corner.name: [] for corner in CORNERS}
    for (folder, _), name, log in zip(jobs, places, logs):
        results[name].append(evaluate(Path(folder), figures(log)))
    return results


# compensator search

def grid(design, widths, tails):
    return [replace(design, comp_width=width,
                    comp_fingers=max(2, round(width / FINGER_WIDTH)),
                    comp_tail_fingers=tail)
            for tail in tails for width in widths]


def search(design, bias, tag, widths, tails, own=False, robust=False):
    points = grid(design, widths, tails)
    cells = [cell_text(point) for point in points]
    if own:
        cells = [own_comp_bias(cell) for cell in cells]
    results = run_cells(f"search_{tag}", cells, bias)

    worst = np.array([min(results[c.name][index]["iip3_dbm"] for c in CORNERS)
                      for index in range(len(points))]).reshape(len(tails), len(widths))
    gm_tt = np.array([results["tt"][index]["gm_ms"]
                      for index in range(len(points))]).reshape(len(tails), len(widths))

    # a point scores the least worst case of itself and its grid neighbours
    score = worst.copy()
    if robust:
        for row in range(len(tails)):
            for column in range(len(widths)):
                for step_row, step_column in ((-1, 0), (1, 0), (0, -1), (0, 1)):
                    r, c = row + step_row, column + step_column
                    if 0 <= r < len(tails) and 0 <= c < len(widths):
                        score[row, column] = min(score[row, column], worst[r, c])

    print(f"{'W_comp':>7} {'tail nf':>7} " + "".join(f"{c.name:>9}" for c in CORNERS)
          + f"{'worst':>8}" + (f"{'robust':>8}" if robust else "") + f"{'gm tt':>8}{'gm min':>8}")
    for index, point in enumerate(points):
        row, column = divmod(index, len(widths))
        iip3 = [results[c.name][index]["iip3_dbm"] for c in CORNERS]
        gm_min = min(results[c.name][index]["gm_ms"] for c in CORNERS)
        print(f"{point.comp_width:>7g} {point.comp_tail_fingers:>7d} "
              + "".join(f"{x:>9.2f}" for x in iip3) + f"{worst[row, column]:>8.2f}"
              + (f"{score[row, column]:>8.2f}" if robust else "")
              + f"{gm_tt[row, column]:>8.2f}{gm_min:>8.2f}")

    eligible = gm_tt >= GM_TARGET_MS
    if not eligible.any():
        raise SizingError(f"no point of the {tag} search reaches {GM_TARGET_MS} mS at tt")
    choice = np.unravel_index(np.argmax(np.where(eligible, score, -np.inf)), score.shape)
    return points[choice[0] * len(widths) + choice[1]], worst[choice], score[choice]


def refine_axes(point):
    width = point.comp_width
    return ([width - 5, width - 2.5, width, width + 2.5, width + 5],
            [point.comp_tail_fingers - 1, point.comp_tail_fingers, point.comp_tail_fingers + 1])


# the cell as drawn

SIZED_DEVICES = tuple(f"x{kind}_{segment}{side}" for segment in "ab"
                      for kind, side in (("main", "p"), ("main", "n"), ("comp", "p"),
                                         ("comp", "n"), ("cas", "p"), ("cas", "n"),
                                         ("tail", "m"), ("tail", "c")))


def read_cell(path=CELL_FILE):
    text = path.read_text()
    sizes, tile_lines = {}, []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("x"):
            continue
        if any(word.lower().startswith("m=") for word in words):
            raise SizingError(f"{words[0]} carries m=")
        if words[0] not in SIZED_DEVICES:
            tile_lines.append(line)

        # the filter resistor and any other part that is not a mos is copied, not sized
        if len(words) < 6 or not words[5].endswith(("nfet_01v8", "pfet_01v8")):
            continue
        params = dict(word.split("=", 1) for word in words[5:] if "=" in word)
        missing = [key for key in ("w", "l", "nf", "ad", "as", "pd", "ps") if key not in params]
        if missing:
            raise SizingError(f"{words[0]} lacks {', '.join(missing)}")
        sizes[words[0]] = (float(params["w"]), int(params["nf"]))
    absent = [name for name in SIZED_DEVICES + ("xdiode_a", "xdiode_b") if name not in sizes]
    if absent:
        raise SizingError(f"{path} lacks {', '.join(absent)}")
    design = CellDesign(
        main_width=sizes["xmain_ap"][0], main_fingers=sizes["xmain_ap"][1],
        comp_width=sizes["xcomp_ap"][0], comp_fingers=sizes["xcomp_ap"][1],
        cascode_width=sizes["xcas_ap"][0], cascode_fingers=sizes["xcas_ap"][1],
        main_tail_fingers=sizes["xtail_am"][1], comp_tail_fingers=sizes["xtail_ac"][1],
        tile_lines=tuple(tile_lines))
    for name in ("xdiode_a", "xdiode_b"):
        if sizes[name] != (DIODE_WIDTH, DIODE_FINGERS):
            raise SizingError(f"{name} is {sizes[name][0]:g} um in {sizes[name][1]} fingers, "
                              f"the stand-ins assume {DIODE_WIDTH:g} um in {DIODE_FINGERS}")
    return design, text


def report_table(title, rows, results):
    print(title)
    print(f"{'figure':<24}" + "".join(f"{c.name:>10}" for c in CORNERS))
    for label, key, digits in rows:
        values = [results[c.name][0].get(key) for c in CORNERS]
        cells = "".join(f"{'-':>10}" if v is None else f"{v:>10.{digits}f}" for v in values)
        print(f"{label:<24}{cells}")


def cell_sizing():
    design, text = read_cell()
    bias = constant_gm_bias(design)
    print_bias(bias)
    print()
    first_cut_devices(design)
    print()
    first_cut(design, bias)
    print()

    # compensator on the whole cell, main pair, cascodes and main tails as drawn
    print("coarse search, IIP3 in dBm at -20 dBm per tone")
    coarse, _, _ = search(design, bias, "coarse", [40, 55, 70, 85, 100], [7, 9, 11])
    print()
    print("refined search, robust = least worst case of the point and its grid neighbours")
    best, worst, robust = search(design, bias, "refine", *refine_axes(coarse), robust=True)
    print(f"chosen: W_comp {best.comp_width:g} um and {best.comp_tail_fingers} compensator "
          f"tail fingers, {worst:.2f} dBm worst corner, {robust:.2f} dBm with its neighbours "
          f"(best robust score with gm at tt of {GM_TARGET_MS:g} mS or more)")
    if (best.comp_width, best.comp_tail_fingers) != (design.comp_width,
                                                      design.comp_tail_fingers):
        print(f"note: {CELL_FILE.name} has W_comp {design.comp_width:g} um and "
              f"{design.comp_tail_fingers} compensator tail fingers")
    print()

    # compensator tails on a bias of their own, current following 1/R alone
    print(f"trial: compensator tails on their own diode fed {1e3 * DIODE_CURRENT_TT:g} mA "
          f"* R_tt / R at each corner")
    search(design, bias, "own_bias", [50, 55, 60, 65], [8, 9, 10], own=True)
    print()

    high = run_cells("cell_high", [text], bias, capacitance=True)
    low = run_cells("cell_low", [text], bias, low_range=True, capacitance=True)
    plain = run_cells("cell_uncompensated", [comp_tails_off(text)], bias)
    report_table(f"{CELL_FILE.name}, high range", [
        ("vg V", "vg", 3),
        ("net gm mS", "gm_ms", 2),
        ("main gm mS", "gm_main_ms", 2),
        ("compensator gm mS", "gm_comp_ms", 2),
        ("IIP3 dBm", "iip3_dbm", 2),
        ("residual %", "residual_pct", 1),
        ("gate C per side fF", "cgate_ff", 1),
        ("drain C per side fF", "cdrain_ff", 1),
        ("supply mA", "supply_ma", 2),
        ("main Vds V", "vds_main_ap", 3),
        ("compensator Vds V", "vds_comp_ap", 3),
        ("cascode Vds V", "vds_cas_ap", 3),
        ("main tail Vds V", "vds_tail_am", 3),
        ("compensator tail Vds V", "vds_tail_ac", 3),
    ], high)
    print()
    report_table(f"{CELL_FILE.name}, low range (vbn_b at 0 V)", [
        ("net gm mS", "gm_ms", 2),
        ("IIP3 dBm", "iip3_dbm", 2),
        ("gate C per side fF", "cgate_ff", 1),
        ("drain C per side fF", "cdrain_ff", 1),
        ("supply mA", "supply_ma", 2),
    ], low)
    print()
    report_table("uncompensated reference (compensator tails off), high range", [
        ("net gm mS", "gm_ms", 2),
        ("IIP3 dBm", "iip3_dbm", 2),
        ("supply mA", "supply_ma", 2),
    ], plain)
    print()

    # how far the stand-ins may move
    print("IIP3 in dBm against the bias stand-ins")
    print(f"{'case':<24}" + "".join(f"{c.name:>10}" for c in CORNERS))
    cases = [(f"tail Vds {value:g} V", bias, value) for value in (0.2, 0.3)]
    for step in (-0.05, 0.05):
        moved = {name: replace(b, vcas=b.vcas + step) for name, b in bias.items()}
        cases.append((f"vcas {1e3 * step:+.0f} mV", moved, TAIL_VDS))
    for index, (label, trial, tail_vds) in enumerate(cases):
        results = run_cells(f"stand_in{index}", [text], trial, tail_vds=tail_vds)
        print(f"{label:<24}" + "".join(f"{results[c.name][0]['iip3_dbm']:>10.2f}"
                                       for c in CORNERS))


def main():
    try:
        cell_sizing()
    except SizingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
