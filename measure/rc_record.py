import argparse
import math
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

from measure.config import ConfigError, read_config

ROOT = Path(__file__).resolve().parent.parent
TAIL_LENGTH = 0.3
TAIL_NET = re.compile(r"^xcell(\d+)_(sm|sc)_(a|b)$")
TAIL_NETS = ("sm_a", "sc_a", "sm_b", "sc_b")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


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


def read_netlist(text, cell):
    """Ports of the cell and its MOS devices as (name, drain, gate, source, length, fingers)."""
    ports = None
    devices = []
    inside = False
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = words[2:]
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and len(words) > 5 and "fet" in words[5]:
            values = dict(item.split("=", 1) for item in words[6:] if "=" in item)
            if "l" not in values:
                raise RecordError(f"no length on {words[0]}")
            fingers = int(float(values.get("nf", 1)))
            devices.append((words[0], words[1], words[2], words[3], float(values["l"]), fingers))
    if ports is None:
        raise RecordError(f"no .subckt {cell} in the netlist")
    return ports, devices


def pick_nodes(text, cell="dda_core", tiles=4, ground="vss", diode="vbn_a"):
    """vss nodes at the tail sources of every tile and at the bias's mirror diode.

    A tail is a finger of length 0.3 with one side on a tile's sm or sc net and the other on
    ground. The tile comes from the net's name (xcellK_sm_a), which the extraction keeps.
    """
    ports, devices = read_netlist(text, cell)
    tails = defaultdict(set)
    nets = defaultdict(set)
    fingers = defaultdict(int)
    diode_nodes = set()
    for name, drain, gate, source, length, count in devices:
        if not math.isclose(length, TAIL_LENGTH):
            continue
        sides = (base_net(drain), base_net(source))
        for index, side in enumerate(sides):
            match = TAIL_NET.match(side)
            if not match:
                continue
            other = (source, drain)[index]
            if base_net(other) != ground:
                raise RecordError(f"tail finger {name} has its source on {other}, not on {ground}")
            tile = int(match.group(1))
            tails[tile].add(other)
            nets[tile].add(f"{match.group(2)}_{match.group(3)}")
            fingers[tile] += count
        if base_net(gate) == diode and diode in sides and ground in sides:
            diode_nodes.add((drain, source)[sides.index(ground)])

    if sorted(tails) != list(range(1, tiles + 1)):
        raise RecordError(f"expected tail fingers in tiles 1 to {tiles}, found tiles {sorted(tails)}")
    for tile in tails:
        missing = [net for net in TAIL_NETS if net not in nets[tile]]
        if missing:
            raise RecordError(f"tile {tile} has no tail on {', '.join(missing)}")
    if not diode_nodes:
        raise RecordError(f"no diode of length {TAIL_LENGTH} on {diode} with its source on {ground}")
    return {
        "ports": ports,
        "tails": {tile: sorted(nodes) for tile, nodes in sorted(tails.items())},
        "fingers": dict(sorted(fingers.items())),
        "diode": sorted(diode_nodes),
    }


def probe(node, ports, instance):
    # a port is probed at the deck's own net, which bench/rc_dc.sp names as the port
    return f"v({node})" if node in ports else f"v({instance}.{node})"


def rise_lines(name, nodes, ports, instance):
    lines = [f"let {name} = vector({len(nodes)})"]
    lines += [f"let {name}[{index}] = {probe(node, ports, instance)}" for index, node in enumerate(nodes)]
    for bound, function in (("max", "vecmax"), ("min", "vecmin")):
        figure = f"{name}_{bound}_mv"
        lines += [f"let {figure} = 1000*{function}({name})", f"echo {figure} = $&{figure}"]
    return lines


def probe_deck(picked, source, instance="xcore"):
    ports = picked["ports"]
    lines = [f"* vss nodes at the tail sources and at the bias's mirror diode, picked from {source}"]
    for tile, count in picked["fingers"].items():
        lines.append(f"* tile {tile}: {count} tail fingers, {len(picked['tails'][tile])} source nodes")
    lines.append(f"* bias mirror diode: {len(picked['diode'])} source nodes")
    lines.append(".control")
    for tile, nodes in picked["tails"].items():
        lines += rise_lines(f"tile{tile}_rise", nodes, ports, instance)
    lines += rise_lines("diode_rise", picked["diode"], ports, instance)
    lines.append(".endc")
    return "\n".join(lines) + "\n"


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


def expected_figures(tiles):
    names = []
    for tile in range(1, tiles + 1):
        names += [f"tile{tile}_ma", f"tile{tile}_rise_max_mv", f"tile{tile}_rise_min_mv"]
    return names + ["supply_ma", "core_ma", "spread_pct", "diode_rise_max_mv", "diode_rise_min_mv"]


def read_figures(text, tiles=4):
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
    missing = [name for name in expected_figures(tiles) if name not in figures]
    if missing:
        raise RecordError(f"the run printed no {', '.join(missing)}")
    return {name: figures[name] for name in expected_figures(tiles)}


SPICEINIT = """set ngbehavior=hsa
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
setcs sourcepath = ( $sourcepath {root} )
"""


def set_up(run, corner_name, netlist, config, tiles, diode):
    """A run folder for bench/rc_dc.sp: models, netlist, probes and ngspice's settings."""
    corners = {entry["name"]: entry for entry in read_config(config, ROOT).get("corner", [])}
    if corner_name not in corners:
        raise RecordError(f"no corner {corner_name} in {config}")
    picked = pick_nodes(netlist.read_text(), tiles=tiles, diode=diode)
    run.mkdir(parents=True, exist_ok=True)
    (run / "corner.spice").write_text(corner_header(corners[corner_name]))
    text = probe_deck(picked, netlist.name)
    (run / "probes.spice").write_text(text)
    core = run / "core.spice"
    if core.is_symlink() or core.exists():
        core.unlink()
    core.symlink_to(netlist.resolve())
    (run / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    return [line[2:] for line in text.splitlines() if line.startswith("* ")]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m measure.rc_record")
    commands = parser.add_subparsers(dest="command", required=True)
    setup = commands.add_parser("setup", help="write a run folder for bench/rc_dc.sp")
    setup.add_argument("run", type=Path)
    setup.add_argument("corner")
    setup.add_argument("netlist", type=Path)
    setup.add_argument("--config", type=Path, default=ROOT / "signoff" / "dda.toml")
    setup.add_argument("--tiles", type=int, default=4)
    setup.add_argument("--diode", default="vbn_a")
    figures = commands.add_parser("figures", help="check and print the figures of a run's log")
    figures.add_argument("log", type=Path)
    figures.add_argument("--tiles", type=int, default=4)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "setup":
            for line in set_up(arguments.run, arguments.corner, arguments.netlist,
                               arguments.config, arguments.tiles, arguments.diode):
                print(line)
        else:
            for name, value in read_figures(arguments.log.read_text(), arguments.tiles).items():
                print(f"{name} = {value:.6g}")
    except (RecordError, ConfigError, OSError) as error:
        print(f"rc_record: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
