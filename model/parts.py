import math
import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class PartsError(ValueError):
    pass


def spice_value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise PartsError(f"'{text}' is not a SPICE value")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def find(path, pattern):
    text = path.read_text()
    match = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise PartsError(f"{path.relative_to(ROOT)} has no line matching {pattern!r}")
    return match.group(1)


@dataclass(frozen=True)
class Lines:
    gate_section: float          # H
    drain_section: float         # H
    coil_q: float                # at q_frequency
    q_frequency: float           # Hz
    substrate_farads: float      # at each end of every spiral
    substrate_ohms: float
    gate_ohms: float             # cell gate resistance at each gate tap
    gate_wire: float             # F from spiral to core pin at each gate tap
    drain_wire: float            # F at each drain tap
    input_block: float           # F
    output_block: float          # F
    choke_henries: float
    choke_ohms: float
    port_ohms: float = 50.0

    def coil_ohms(self, henries):
        return 2.0 * math.pi * self.q_frequency * henries / self.coil_q


def read_lines(root=ROOT):
    spice = Path(root) / "spice"
    board = Path(root) / "bench" / "board.spice"
    top = spice / "dda.spice"
    coil = spice / "dda_ind.spice"
    loss = re.search(r"rloss\s*=\s*\{2\*3\.14159265\*(\S+?)\*l/(\S+?)\}", coil.read_text())
    if not loss:
        raise PartsError("spice/dda_ind.spice has no rloss of the form {2*pi*F*l/Q}")
    return Lines(
        gate_section=spice_value(find(top, r"^\.param\s+.*\bdda_lgate=(\S+)")),
        drain_section=spice_value(find(top, r"^\.param\s+.*\bdda_ldrain=(\S+)")),
        coil_q=spice_value(loss.group(2)),
        q_frequency=spice_value(loss.group(1)),
        substrate_farads=spice_value(find(coil, r"^csub_a\s+a\s+sub_a\s+(\S+)")),
        substrate_ohms=spice_value(find(coil, r"^rsub_a\s+sub_a\s+vss\s+(\S+)")),
        gate_ohms=spice_value(find(top, r"^\.param\s+rgate=(\S+)")),
        gate_wire=spice_value(find(top, r"^cwire_g1p\s+gt1p\s+vss\s+(\S+)")),
        drain_wire=spice_value(find(top, r"^cwire_d1p\s+d1p\s+vss\s+(\S+)")),
        input_block=spice_value(find(board, r"^cblock_p\s+srcp\s+inp\s+(\S+)")),
        output_block=spice_value(find(board, r"^cblock_p\s+outp\s+loadp\s+(\S+)")),
        choke_henries=spice_value(find(board, r"^lchoke_p\s+vdd\s+choke_p\s+(\S+)")),
        choke_ohms=spice_value(find(board, r"^rchoke_p\s+choke_p\s+outp\s+(\S+)")),
    )


@dataclass(frozen=True)
class Termination:
    legs: int                    # res_high_po legs in parallel a side
    width: float                 # um
    length: float                # um


def read_termination(path):
    legs = re.findall(r"^xrtp\d+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__res_high_po\s+w=(\S+)\s+l=(\S+)\s*$",
                      Path(path).read_text(), re.MULTILINE | re.IGNORECASE)
    if not legs:
        raise PartsError(f"{Path(path).name} has no res_high_po termination legs")
    if len(set(legs)) != 1:
        raise PartsError(f"{Path(path).name} has termination legs of unequal size")
    width, length = legs[0]
    return Termination(len(legs), float(width), float(length))


def read_terminations(root=ROOT):
    spice = Path(root) / "spice"
    return read_termination(spice / "dda_gate_line.spice"), read_termination(spice / "dda_drain_line.spice")


# each cell's pairs by their common-source node, with the sign that their differential current
# takes at the cell's drains: +1 for the main pair, -1 for the cross-coupled compensator
def read_pairs(root=ROOT):
    path = Path(root) / "spice" / "dda_cell.spice"
    devices = re.findall(r"^x\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__nfet_01v8\b",
                         path.read_text(), re.MULTILINE | re.IGNORECASE)
    side = {source: +1 if drain == "dp" else -1 for drain, _, source in devices if drain in ("dp", "dn")}
    pairs = {source: side[drain] for drain, gate, source in devices if gate == "gp" and drain in side}
    if not pairs:
        raise PartsError("spice/dda_cell.spice has no pair driven from gp through a cascode")
    return pairs


# cell instances of the core by the number of their gate pins
def read_cells(root=ROOT):
    path = Path(root) / "spice" / "dda_core.spice"
    cells = re.findall(r"^(x\S+)\s+g(\d+)p\s+g\d+n\s+.*\bdda_cell\s*$", path.read_text(),
                       re.MULTILINE | re.IGNORECASE)
    if not cells:
        raise PartsError("spice/dda_core.spice has no dda_cell instance")
    return {int(k): name for name, k in cells}
