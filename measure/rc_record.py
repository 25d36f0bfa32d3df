import argparse
import math
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from measure.config import ConfigError, read_config
from measure.post_sp import BAND, STEP_HZ, band_mask, point_index
from measure.rawfile import RawFileError, read_plot
from measure.sparams import db, from_plot, mixed_mode
from measure.rc_pins import PinError, net_label, read_layout, read_port, read_positions, sheet_resistance, \
    tie_pins

ROOT = Path(__file__).resolve().parent.parent
TAIL_LENGTH = 0.3
XREF_LENGTH = 0.15
XREF_GATE = "xbias_ref_gate"
XREF_DRAINS = ("ref_drain", "xbias_ref_drain")  # a probe net at core level, or the bias's own
TAIL_NET = re.compile(r"^xcell(\d+)_(sm|sc)_(a|b)$")
TAIL_NETS = ("sm_a", "sc_a", "sm_b", "sc_b")
SEGMENT_A = re.compile(r"^ia(\d+)$")
SEGMENT_B = re.compile(r"^ib(\d+)$")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
PIN_LAYER = 70  # met3
PIN_METAL = "met3"
TECH_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
MAGIC = "build/signoff/extract_rc.extract.dda_core/cells/dda_core/rc"


class RecordError(ValueError):
    pass


def base_net(node):
    # magic's resistance extraction names every piece of a net NET__SUFFIX, the port node NET
    return node.split("__", 1)[0]


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise RecordError("continuation with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_netlist(text, cell, ground="vss"):
    """Ports of the cell, its MOS devices as (name, drain, gate, source, length, fingers), every
    node of ground, and the number of its instances."""
    ports = None
    devices = []
    pieces = set()
    instances = 0
    inside = False
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = words[2:]
            inside = True
            continue
        if keyword == ".ends":
            inside = False
        if not inside:
            continue
        if keyword[0] in "xrc":
            pieces.update(word for word in words[1:5] if base_net(word) == ground)
        instances += keyword.startswith("x")
        if keyword.startswith("x") and len(words) > 5 and "fet" in words[5]:
            values = dict(item.split("=", 1) for item in words[6:] if "=" in item)
            if "l" not in values:
                raise RecordError(f"no length on {words[0]}")
            fingers = int(float(values.get("nf", 1)))
            devices.append((words[0], words[1], words[2], words[3], float(values["l"]), fingers))
    if ports is None:
        raise RecordError(f"no .subckt {cell} in the netlist")
    return ports, devices, pieces, instances


def pick_nodes(text, cell="dda_core", tiles=4, ground="vss", reference="xbias_vbn_rep"):
    """vss nodes at the tails and segment diodes of every tile, at the bias's vss reference and
    at the source of the bias's reference device xref.

    A tail is a finger of length 0.3 with one side on a tile's sm or sc net (xcellK_sm_a) and its
    gate on the tile's own vbn_aK or vbn_bK. Segment a's diode has gate and drain on iaK, segment
    b's its drain on ibK and its gate on vbn_bK, which keeps out the range switch's dump diodes on
    ibK. The reference is the sources of the vg replica's tail and of its diode, both on the
    reference net's gate. xref is the finger of length 0.15 with its gate on xbias_ref_gate,
    one side on vss and the other on ref_drain.
    """
    ports, devices, pieces, instances = read_netlist(text, cell, ground)
    tails = defaultdict(set)
    nets = defaultdict(set)
    fingers = defaultdict(int)
    diodes = defaultdict(set)
    replica = defaultdict(set)
    xref = set()
    for name, drain, gate, source, length, count in devices:
        if math.isclose(length, XREF_LENGTH) and base_net(gate) == XREF_GATE:
            ends = {base_net(drain): drain, base_net(source): source}
            if ground in ends and any(net in ends for net in XREF_DRAINS):
                xref.add(ends[ground])
            continue
        if not math.isclose(length, TAIL_LENGTH):
            continue
        sides = (base_net(drain), base_net(source))
        gate_net = base_net(gate)
        tail = [(index, TAIL_NET.match(side)) for index, side in enumerate(sides) if TAIL_NET.match(side)]
        if tail:
            index, match = tail[0]
            other = (source, drain)[index]
            if base_net(other) != ground:
                raise RecordError(f"tail finger {name} has its source on {other}, not on {ground}")
            tile, segment = int(match.group(1)), match.group(3)
            if gate_net != f"vbn_{segment}{tile}":
                raise RecordError(f"tail finger {name} of tile {tile} has its gate on {gate_net}, "
                                  f"not on vbn_{segment}{tile}")
            tails[tile].add(other)
            nets[tile].add(f"{match.group(2)}_{segment}")
            fingers[tile] += count
            continue
        if ground not in sides:
            continue
        low, high = (source, drain) if sides[1] == ground else (drain, source)
        match_a, match_b = SEGMENT_A.match(base_net(high)), SEGMENT_B.match(base_net(high))
        if match_a and gate_net == base_net(high):
            diodes[(int(match_a.group(1)), "a")].add(low)
        elif match_b and gate_net == f"vbn_b{match_b.group(1)}":
            diodes[(int(match_b.group(1)), "b")].add(low)
        elif gate_net == reference:
            replica["diode" if base_net(high) == reference else "tail"].add(low)

    if sorted(tails) != list(range(1, tiles + 1)):
        raise RecordError(f"expected tail fingers in tiles 1 to {tiles}, found tiles {sorted(tails)}")
    for tile in tails:
        missing = [net for net in TAIL_NETS if net not in nets[tile]]
        if missing:
            raise RecordError(f"tile {tile} has no tail on {', '.join(missing)}")
    unknown = sorted({tile for tile, _ in diodes} - set(tails))
    if unknown:
        raise RecordError(f"segment diodes of tiles {unknown}, which have no tails")
    for tile in tails:
        for segment in "ab":
            if not diodes[(tile, segment)]:
                raise RecordError(f"tile {tile} has no segment {segment} diode of length {TAIL_LENGTH} "
                                  f"on {ground}")
    for part in ("tail", "diode"):
        if not replica[part]:
            raise RecordError(f"no replica {part} of length {TAIL_LENGTH} on {reference} with its source on {ground}")
    if not xref:
        raise RecordError(f"no xref of length {XREF_LENGTH} with its gate on {XREF_GATE}, one side on {ground} "
                          f"and the other on {' or '.join(XREF_DRAINS)}")
    return {
        "ports": ports,
        "pieces": sorted(pieces),
        "instances": instances,
        "tails": {tile: sorted(nodes) for tile, nodes in sorted(tails.items())},
        "fingers": dict(sorted(fingers.items())),
        "diodes": {key: sorted(nodes) for key, nodes in sorted(diodes.items())},
        "reference": sorted(replica["tail"] | replica["diode"]),
        "xref": sorted(xref),
    }


def probe(node, ports, instance):
    # a port is probed at the deck's own net, which bench/rc_dc.sp names as the port
    return f"v({node})" if node in ports else f"v({instance}.{node})"


def vector_lines(name, nodes, ports, instance):
    lines = [f"let {name} = vector({len(nodes)})"]
    return lines + [f"let {name}[{index}] = {probe(node, ports, instance)}" for index, node in enumerate(nodes)]


def echo(figure, expression):
    return [f"let {figure} = {expression}", f"echo {figure} = $&{figure}"]


def probe_deck(picked, source, pins=(), instance="xcore"):
    """The deck's probes: vss rises at the tails, the segment diodes and the bias's reference, and
    each pin's current."""
    ports = picked["ports"]
    lines = [f"* vss nodes at the tails, the tile diodes and the bias's reference, picked from {source}"]
    for tile, count in picked["fingers"].items():
        lines.append(f"* tile {tile}: {count} tail fingers, {len(picked['tails'][tile])} source nodes")
    lines.append(f"* bias reference: {len(picked['reference'])} source nodes")
    lines.append(f"* xref: {len(picked['xref'])} source nodes")
    lines.append(".control")
    for tile, nodes in picked["tails"].items():
        lines += vector_lines(f"tile{tile}_tail", nodes, ports, instance)
        lines += echo(f"tile{tile}_tail_max_mv", f"1000*vecmax(tile{tile}_tail)")
        lines += echo(f"tile{tile}_tail_min_mv", f"1000*vecmin(tile{tile}_tail)")
        for segment in "ab":
            name = f"tile{tile}_diode_{segment}"
            lines += vector_lines(name, picked["diodes"][(tile, segment)], ports, instance)
            lines += echo(f"{name}_mv", f"1000*mean({name})")
    lines += vector_lines("reference", picked["reference"], ports, instance)
    lines += echo("reference_max_mv", "1000*vecmax(reference)")
    lines += echo("reference_min_mv", "1000*vecmin(reference)")
    lines += vector_lines("xref_source", picked["xref"], ports, instance)
    lines += echo("xref_source_mv", "1000*mean(xref_source)")
    tiles = list(picked["tails"])
    lines.append(f"let tops = vector({len(tiles)})")
    lines += [f"let tops[{index}] = tile{tile}_tail_max_mv" for index, tile in enumerate(tiles)]
    lines += echo("over_reference_mv", "vecmax(tops) - reference_min_mv")
    lines.append("let core_ma = 0")
    for number, tie in enumerate(pins, 1):
        figure = f"pin{number}_ma"
        if tie.kind == "port":
            lines.append(f"let {figure} = 1000*i(vground)")
        else:
            lines.append(f"let {figure} = 0")
            lines += [f"let {figure} = {figure} + 1000*v({instance}.{node})/{ohm:.6g}" for node, ohm in tie.ties]
        lines += [f"echo {figure} = $&{figure}", f"let core_ma = core_ma + {figure}"]
    if not pins:
        lines.append("let core_ma = 1000*i(vground)")
    lines.append("echo core_ma = $&core_ma")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def tie_lines(pins):
    lines = []
    for number, tie in enumerate(pins, 1):
        lines.append(f"* vss pin {number} ({tie.kind}) at {tie.pin.text()}")
        lines += [f"* {note}" for note in tie.notes]
        lines += [f"Rpin{number}_{index} {node} 0 {ohm:.6g}" for index, (node, ohm) in enumerate(tie.ties, 1)]
    return lines


def locate_pins(picked, layout, magic, lef, cell, ground):
    """Every vss pin of the drawing, and how the deck holds it at ground."""
    label = net_label(picked["pieces"], ground)
    res_ext, ext = magic / "flat.res.ext", magic / "flat.ext"
    for path in (res_ext, ext):
        if not path.is_file():
            raise RecordError(f"no {path.name} of Magic's resistance extraction in {magic}")
    text = res_ext.read_text()
    devices = len(re.findall(r"^device ", text, re.MULTILINE))
    if devices != picked["instances"]:
        raise RecordError(f"{res_ext} holds {devices} devices and the netlist {picked['instances']}, "
                          "so they come from different extractions")
    positions = read_positions(text, label, res_ext.name)
    port = read_port(ext.read_text(), label, ext.name)
    drawn = read_layout(layout, cell, ground, PIN_LAYER)
    if not any(math.dist(port, spot) < 0.01 for spot in drawn.labels):
        raise RecordError(f"Magic's port of {ground} at x {port[0]:g}, y {port[1]:g} sits on none of the "
                          f"{ground} labels")
    return tie_pins(drawn, port, positions, picked["pieces"], ground, sheet_resistance(lef, PIN_METAL))


def corner_header(corner):
    """The corner's models as signoff's own runs load them."""
    combined = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/combined"
    res = corner.get("res", "nom")
    cap = corner.get("cap", "nom")
    rescap = "res_typical__cap_typical" if res == "nom" else f"res_{res}__cap_{cap}"
    process = corner["process"]
    lines = [f"* {corner['name']}: {process}, {corner['vdd']:g} V, {corner['temp']:g} C, res {res}, cap {cap}"]
    lines += [f".param {name}={value}" for name, value in (
        ("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
        ("process_mc_factor", 1), ("mismatch_factor", 1))]
    lines += [f".include {combined}/continuous/parameters_fet_{process}.spice",
              f".include {combined}/continuous/parameters_res_{res}.spice",
              f".include {combined}/continuous/parameters_cap_{cap}.spice"]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {combined}/continuous/models_{part}.spice")
    lines += [f".include {combined}/corners/{process}.spice",
              f".include {combined}/corners/{process}/specialized_cells.spice",
              f".include {combined}/rescap/{rescap}.spice",
              f".include {combined}/rescap/{rescap}__lin.spice",
              ".option seed=1",
              f".temp {corner['temp']:g}",
              f".param vdd={corner['vdd']:g}"]
    return "\n".join(lines) + "\n"


def expected_figures(tiles, pins=0):
    names = []
    for tile in range(1, tiles + 1):
        names += [f"tile{tile}_ma", f"tile{tile}_tail_max_mv", f"tile{tile}_tail_min_mv",
                  f"tile{tile}_diode_a_mv", f"tile{tile}_diode_b_mv"]
    names += ["spread_pct", "reference_max_mv", "reference_min_mv", "over_reference_mv", "xref_source_mv"]
    names += [f"pin{number}_ma" for number in range(1, pins + 1)]
    return names + ["core_ma", "supply_ma"]


def read_figures(text, tiles=4, pins=0):
    """Every figure of the deck, once and finite, or an error naming what is missing."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise RecordError(f"{name} has no number: {value!r}") from None
        if not math.isfinite(number):
            raise RecordError(f"{name} is {value}")
        if name in figures:
            raise RecordError(f"{name} printed twice")
        figures[name] = number
    expected = expected_figures(tiles, pins)
    missing = [name for name in expected if name not in figures]
    if missing:
        raise RecordError(f"the run printed no {', '.join(missing)}")
    return {name: figures[name] for name in expected}


SPICEINIT = """set ngbehavior=hsa
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
setcs sourcepath = ( $sourcepath {root} )
"""


def with_ties(text, cell, lines):
    """The netlist with lines added inside the cell, before its .ends."""
    start = re.search(rf"^\.subckt\s+{re.escape(cell)}\b", text, re.MULTILINE | re.IGNORECASE)
    end = re.compile(r"^\.ends\b", re.MULTILINE | re.IGNORECASE).search(text, start.end()) if start else None
    if not end:
        raise RecordError(f"no .subckt {cell} with its .ends in the netlist")
    return text[:end.start()] + "\n".join(lines) + "\n" + text[end.start():]


def set_up(run, corner_name, netlist, config, tiles, layout, magic, lef, pins, cell="dda_core", ground="vss"):
    """A run folder for bench/rc_dc.sp: models, netlist, probes and ngspice's settings.

    A netlist with resistance gets every vss pin of the drawing tied to ground inside the core;
    on the capacitance-only netlist every pin is the one vss port already.
    """
    corners = {entry["name"]: entry for entry in read_config(config, ROOT).get("corner", [])}
    if corner_name not in corners:
        raise RecordError(f"no corner {corner_name} in {config}")
    text = netlist.read_text()
    picked = pick_nodes(text, cell=cell, tiles=tiles, ground=ground)
    resistive = any(piece != ground for piece in picked["pieces"])
    ties = locate_pins(picked, layout, magic, lef, cell, ground) if resistive else []
    if resistive and len(ties) != pins:
        raise RecordError(f"the drawing has {len(ties)} {ground} pins, not {pins}")
    run.mkdir(parents=True, exist_ok=True)
    (run / "corner.spice").write_text(corner_header(corners[corner_name]))
    probes = probe_deck(picked, netlist.name, ties)
    (run / "probes.spice").write_text(probes)
    core = run / "core.spice"
    if core.is_symlink() or core.exists():
        core.unlink()
    if ties:
        core.write_text(with_ties(text, cell, tie_lines(ties)))
    else:
        core.symlink_to(netlist.resolve())
    (run / "pins").write_text(f"{len(ties)}\n")
    (run / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    report = [line[2:] for line in probes.splitlines() if line.startswith("* ")]
    return report + [line[2:] for line in tie_lines(ties) if line.startswith("* ")]


def read_run(run, tiles):
    pins = run / "pins"
    if not pins.is_file():
        raise RecordError(f"{run} was not set up: no pins file")
    return read_figures((run / "run.log").read_text(), tiles, int(pins.read_text()))


def sp_figures(run):
    """High-range gain figures of a run of bench/rc_sp.sp, with the gate resistance it used."""
    plot = read_plot(str(run / "sp_hi.raw"))
    if plot.names[0] != "frequency" or not plot.is_complex:
        raise RecordError(f"{run}/sp_hi.raw holds no complex frequency sweep")
    frequency = np.real(plot.finite("frequency"))
    sdd = mixed_mode(from_plot(plot))[0]
    gain = db(sdd[:, 1, 0])
    band = band_mask(frequency, *BAND)
    figures = {
        "gain_min_hi_db": gain[band].min(),
        "ripple_hi_db": gain[band].max() - gain[band].min(),
        "gain_1g_hi_db": gain[point_index(frequency, STEP_HZ)],
        "gain_3g_hi_db": gain[point_index(frequency, BAND[1])],
    }
    matches = [FIGURE.match(line.strip()) for line in (run / "run.log").read_text().splitlines()]
    printed = [match.group(2) for match in matches if match and match.group(1) == "rgate_ohm"]
    try:
        ohms = float(printed[0]) if len(printed) == 1 else math.nan
    except ValueError:
        ohms = math.nan
    if not math.isfinite(ohms):
        raise RecordError(f"{run}/run.log gives no single rgate_ohm")
    return {"rgate_ohm": ohms, **figures}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m measure.rc_record")
    commands = parser.add_subparsers(dest="command", required=True)
    setup = commands.add_parser("setup", help="write a run folder for bench/rc_dc.sp")
    setup.add_argument("run", type=Path)
    setup.add_argument("corner")
    setup.add_argument("netlist", type=Path)
    setup.add_argument("--config", type=Path, default=ROOT / "signoff" / "dda.toml")
    setup.add_argument("--tiles", type=int, default=4)
    setup.add_argument("--pins", type=int, default=6, help="vss pins the drawing must have")
    setup.add_argument("--layout", type=Path, default=ROOT / "build" / "gds" / "dda_core.gds")
    setup.add_argument("--magic", type=Path, default=ROOT / MAGIC,
                       help="folder of Magic's resistance extraction (flat.ext, flat.res.ext)")
    setup.add_argument("--lef", type=Path, default=Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / TECH_LEF)
    figures = commands.add_parser("figures", help="check and print the figures of a run")
    figures.add_argument("run", type=Path)
    figures.add_argument("--tiles", type=int, default=4)
    sp = commands.add_parser("sp", help="print the gain figures of a run of bench/rc_sp.sp")
    sp.add_argument("run", type=Path)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "setup":
            for line in set_up(arguments.run, arguments.corner, arguments.netlist, arguments.config,
                               arguments.tiles, arguments.layout, arguments.magic, arguments.lef, arguments.pins):
                print(line)
        elif arguments.command == "sp":
            for name, value in sp_figures(arguments.run).items():
                print(f"{name} = {value:.6g}")
        else:
            for name, value in read_run(arguments.run, arguments.tiles).items():
                print(f"{name} = {value:.6g}")
    except (RecordError, PinError, ConfigError, RawFileError, OSError) as error:
        print(f"rc_record: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
