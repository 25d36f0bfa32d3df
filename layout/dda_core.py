import math
import os
import re
from collections import Counter
from dataclasses import dataclass, field
from functools import cache
from pathlib import Path

import gdstk

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "rpm": (86, 20),
    "diode": (81, 23),
}
LABEL_TYPE = 5
PIN_TYPE = 16

METALS = ["li1", "met1", "met2", "met3", "met4"]

# cut, size, spacing, enclosure by the lower and the upper metal (the larger one-direction
# value, applied on every side)
CUTS = {
    "li1": ("mcon", 0.17, 0.19, 0.0, 0.06),
    "met1": ("via1", 0.15, 0.17, 0.085, 0.085),
    "met2": ("via2", 0.20, 0.20, 0.085, 0.065),
    "met3": ("via3", 0.20, 0.20, 0.09, 0.065),
}

GRID = 0.005


# kit data: DC current limits and sheet resistances

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A"
TECH_LEF = KIT / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef"
WIRE_MODELS = KIT / "libs.tech" / "ngspice" / "sky130_fd_pr__model__r+c.model.spice"
WIRE_CORNERS = KIT / "libs.tech" / "ngspice" / "r+c"
MAGIC_TECH = KIT / "libs.tech" / "magic" / "sky130A.tech"

# layer names of this script as the tech LEF spells them, and as the kit's wire models do
LEF_NAMES = {"met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4",
             "mcon": "mcon", "via1": "via", "via2": "via2", "via3": "via3"}
MODEL_NAMES = {"met2": ("rm2", "rm2"), "met3": ("rm3", "rm3"), "via2": ("rcvia2", "rvia2")}
HOT = 85.0  # C, where the vss drop is judged


class KitError(RuntimeError):
    pass


def read_tech_lef(path=TECH_LEF):
    """DC current limits (mA per um of width, or per cut) and resistances (ohm per square, or per cut).

    Both come from the LAYER blocks of the tech LEF, whose limits hold at Tj = 90 C.
    """
    if not path.is_file():
        raise KitError(f"no tech LEF at {path}")
    blocks = dict(re.findall(r"^LAYER (\S+)\s*$(.*?)^END \1\s*$", path.read_text(), re.MULTILINE | re.DOTALL))
    limits, resistances = {}, {}
    for layer, name in LEF_NAMES.items():
        if name not in blocks:
            raise KitError(f"{path} has no layer {name}")
        body = blocks[name]
        limit = re.search(r"^\s*DCCURRENTDENSITY AVERAGE ([0-9.]+)", body, re.MULTILINE)
        resistance = re.search(r"^\s*RESISTANCE " + ("RPERSQ " if layer.startswith("met") else "") + r"([0-9.]+)",
                               body, re.MULTILINE)
        if not limit or not resistance:
            raise KitError(f"{path} gives no DC current limit or resistance for {name}")
        limits[layer] = float(limit.group(1))
        resistances[layer] = float(resistance.group(1))
    return limits, resistances


def kit_parameters(path):
    if not path.is_file():
        raise KitError(f"no kit file at {path}")
    return {name.lower(): float(value) for name, value in
            re.findall(r"(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\b", path.read_text(), re.IGNORECASE)}


@cache
def hot_factors():
    """How much the kit's wire models raise each resistance at 85 C and at its high-resistance corners.

    Returns layer -> (temperature factor, corner factor), the latter the larger of the two high
    corners over typical.
    """
    models = kit_parameters(WIRE_MODELS)
    nominal = re.search(r"res_generic_m3 .*tnom\s*=\s*([0-9.]+)", WIRE_MODELS.read_text())
    if not nominal:
        raise KitError(f"{WIRE_MODELS} gives no tnom for the metal models")
    rise = HOT - float(nominal.group(1))
    typical = kit_parameters(WIRE_CORNERS / "res_typical__cap_typical.spice")
    highs = [kit_parameters(WIRE_CORNERS / name) for name in ("res_high__cap_high.spice", "res_high__cap_low.spice")]
    factors = {}
    for layer, (sheet, coefficient) in MODEL_NAMES.items():
        try:
            temperature = 1 + models["tc1" + coefficient] * rise + models["tc2" + coefficient] * rise ** 2
            corner = max(high[sheet] for high in highs) / typical[sheet]
        except KeyError as missing:
            raise KitError(f"the kit's wire models give no {missing} for {layer}") from None
        factors[layer] = (temperature, corner)
    return factors


# sheet and cut resistances of the gate path, by tech LEF layer, wire-model parameter and Magic
# extraction name. The largest typical value is taken, and the high corner takes the larger of
# the wire models' two high-resistance corners.
GATE_SOURCES = {
    "poly": (None, "rp1", r"resist \(allpolynonres\)/active"),
    "licon": (None, "rcp1", r"contact pc,xpc"),
    "li1": ("li1", "rl1", None),
    "mcon": ("mcon", "rcl1", None),
    "met1": ("met1", "rm1", None),
    "via1": ("via", "rcvia", None),
    "met2": ("met2", "rm2", None),
    "via2": ("via2", "rcvia2", None),
    "met4": ("met4", "rm4", None),
    "via3": ("via3", "rcvia3", None),
}


def lef_resistance(name, path=TECH_LEF):
    block = re.search(rf"^LAYER {name}\s*$(.*?)^END {name}\s*$", path.read_text(), re.MULTILINE | re.DOTALL)
    value = block and re.search(r"^\s*RESISTANCE (?:RPERSQ )?([0-9.]+)", block.group(1), re.MULTILINE)
    if not value:
        raise KitError(f"{path} gives no resistance for {name}")
    return float(value.group(1))


@cache
def gate_values(corner="typical"):
    """Sheet and cut resistances of the gate path, with where each was read."""
    if corner == "typical":
        models = [kit_parameters(WIRE_CORNERS / "res_typical__cap_typical.spice")]
    else:
        models = [kit_parameters(WIRE_CORNERS / name) for name in ("res_high__cap_high.spice", "res_high__cap_low.spice")]
    magic = MAGIC_TECH.read_text() if corner == "typical" and MAGIC_TECH.is_file() else None
    if corner == "typical" and magic is None:
        raise KitError(f"no Magic tech file at {MAGIC_TECH}")
    values = {}
    for layer, (lef, model, extraction) in GATE_SOURCES.items():
        found = [(model_values[model], "wire models") for model_values in models if model in model_values]
        if not found:
            raise KitError(f"the kit's wire models give no {model} for {layer}")
        if corner == "typical" and lef:
            found.append((lef_resistance(lef), "tech LEF"))
        if magic is not None and extraction:
            match = re.search(rf"^\s*{extraction}\s+([0-9]+)", magic, re.MULTILINE)
            if not match:
                raise KitError(f"{MAGIC_TECH} gives no {extraction}")
            found.append((float(match.group(1)) / 1000, "Magic"))
        values[layer] = max(found)
    return values


def cuts_in(lower, width, height):
    """How many cuts via() puts from metal lower up into a box of this size."""
    _, size, space, below, above = CUTS[lower]
    margin = max(below, above)
    return cut_count(width - 2 * margin, size, space) * cut_count(height - 2 * margin, size, space)


def segment_resistance(sheet, ends, loads):
    """Effective resistance of a strip fed at ends (one or two x positions) that delivers loads.

    loads are (x, share of the tap's current). The figure is the power that the strip takes
    over the square of the tap's current, so the strips of a tap add.
    """
    total = 0.0
    for x, share in loads:
        for x_other, share_other in loads:
            if len(ends) == 2:
                a, b = ends
                low, high = sorted((x, x_other))
                shared = (low - a) * (b - high) / (b - a)
            else:
                shared = min(abs(x - ends[0]), abs(x_other - ends[0]))
            total += share * share_other * sheet * shared
    return total


def gate_resistance(gate, tap_length, corner="typical"):
    """Drawn gate resistance of one tap, with its terms.

    Every finger is fed from both ends, the south end through its neck, the bar, the bar's licons,
    the met1 strip and the south track, the north end the same way through the gap mcons, the
    risers and the north track. The tracks meet on the met4 tap, which runs on to the pin. With
    rs and rn the south and north paths and rf the fingers of the tap in parallel, a distributed
    finger fed from both ends takes a share i = (rn + rf / 2) / (rs + rn + rf) from the south,
    and the tap is rs i + rf (i / 2 - 1 / 6) plus the met4 to the pin (rf / 12 when rs = rn = 0,
    rs + rf / 3 when the north end is open).
    """
    values = {layer: value for layer, (value, _) in gate_values(corner).items()}
    fingers, bars, l = gate["fingers"], gate["bars"], gate["l"]
    poly = values["poly"]
    finger = poly * gate["w"] / l / fingers
    neck = poly * BAR_GAP / l / fingers
    bar = poly * (BAR_LICON - BAR_GAP) / (LICON + LICON_SPACE) / fingers

    def track(track_width, length, parallel=0.0):
        sheet = 1 / (track_width / values["met2"] + parallel / values["met1"])
        return sheet * length / 12

    def stack(track_width):
        return (values["via2"] / cuts_in("met2", GATE_STACK, track_width)
                + values["via3"] / cuts_in("met3", GATE_STACK, track_width))

    south, north = bars["south"], bars["north"]
    strip = BAR_EDGE - (BAR_LICON - 0.08)
    south_terms = {
        "neck": neck,
        "bar": bar,
        "licons": values["licon"] / south["licons_over_islands"],
        "mcons": values["mcon"] / south["mcons"],
        "via1": values["via1"] / south["via1"],
        "track": track(gate["south"].width, bars["length"], strip),
        "via stack": stack(gate["south"].width),
    }
    gaps = bars["gap_positions"]
    loads = [(x, 1 / fingers) for x in gate["finger_x"]]
    pieces = [([gaps[0]], bars["start"], gaps[0])] + [([a, b], a, b) for a, b in zip(gaps, gaps[1:])]
    pieces.append(([gaps[-1]], gaps[-1], bars["end"]))
    li1 = sum(segment_resistance(values["li1"] / strip, feeds, [(x, share) for x, share in loads if low <= x <= high])
              for feeds, low, high in pieces)
    risers = len(gaps)
    north_terms = {
        "neck": neck,
        "bar": bar,
        "licons": values["licon"] / north["licons_over_islands"],
        "li1": li1,
        "mcons": values["mcon"] / north["mcons"],
        "risers": (values["met1"] * north["riser"] / BAR_RISER + values["via1"] / (north["via1"] / risers)) / risers,
        "track": track(gate["north"].width, gaps[-1] - gaps[0]),
        "via stack": stack(gate["north"].width),
        "met4 up": values["met4"] * (gate["north"].y - gate["south"].y) / GATE_TAP,
    }
    rs, rn = sum(south_terms.values()), sum(north_terms.values())
    share = (rn + finger / 2) / (rs + rn + finger)
    fed = rs * share + finger * (share / 2 - 1 / 6)
    tap = values["met4"] * tap_length / GATE_TAP
    return {"fingers": finger, "south": south_terms, "north": north_terms, "rs": rs, "rn": rn, "share": share,
            "both ends": fed, "tap": tap, "total": fed + tap}


# design currents (mA)
# the largest corner or crossing draws about one and a half times the typical current, more at
# 1.9 V, so every path is sized for 1.6 times its typical current
MARGIN = 1.6
TILE_TYPICAL = 8.5  # into one tile's tails and diodes
BIAS_TYPICAL = 1.5  # from vdd into the bias
IREF_TYPICAL = 0.118  # the bias loop's reference
OUTPUT_TYPICAL = 0.125  # each of ia1..ia4, ib1..ib4 and vbn_rep
SMALL_CURRENT = 0.1  # lighter conductors are not sized for current

TILE_CURRENT = MARGIN * TILE_TYPICAL
BIAS_CURRENT = MARGIN * BIAS_TYPICAL
IREF = MARGIN * IREF_TYPICAL
OUTPUT = MARGIN * OUTPUT_TYPICAL


@dataclass
class Load:
    size: float
    current: float
    limit: float


class CurrentTable:
    """Every conductor and via array that carries more than SMALL_CURRENT, checked against the tech LEF.

    carry() refuses a conductor (size in um of width) or a via array (size in cuts) whose design
    current is over its limit, and keeps the one with the least margin for each block, net and layer.
    """

    def __init__(self):
        self.block = ""
        self.loads = {}
        self.paused = False
        self._lef = None

    def _read(self):
        if self._lef is None:
            self._lef = read_tech_lef()
        return self._lef

    @property
    def limits(self):
        return self._read()[0]

    @property
    def resistances(self):
        return self._read()[1]

    def width(self, layer, current, least=0.0):
        """The narrowest width on a 0.01 um grid that carries current on layer, and never under least."""
        if current <= SMALL_CURRENT:
            return least
        return max(least, math.ceil(current / self.limits[layer] / 0.01 - 1e-9) * 0.01)

    def carry(self, net, layer, size, current):
        if current <= SMALL_CURRENT or self.paused:
            return
        limit = size * self.limits[layer]
        if current > limit * (1 + 1e-6):
            unit = "um" if layer.startswith("met") else "cuts"
            raise ValueError(f"{self.block} {net}: {current:.3g} mA on {size:g} {unit} of {layer}, "
                             f"over its limit of {limit:.3g} mA")
        key = (self.block, net, layer)
        old = self.loads.get(key)
        if old is None or current / limit > old.current / old.limit:
            self.loads[key] = Load(size, current, limit)

    def lines(self):
        """The least margin of each block and net on a metal and on a via, the four tiles' nets as one."""
        tightest = {}
        for (block, net, layer), load in self.loads.items():
            net = re.sub(r"^(ia|ib|vbn_b)[1-4]$", r"\1K", net.removesuffix(".g"))
            key = (block, net, layer.startswith("met"))
            old = tightest.get(key)
            if old is None or load.current / load.limit > old[1].current / old[1].limit:
                tightest[key] = (layer, load)
        yield "block      net          layer  width/cuts  mA     limit mA"
        for (block, net, _), (layer, load) in sorted(tightest.items()):
            size = f"{load.size:g} um" if layer.startswith("met") else f"{load.size:g}"
            yield f"{block:<10} {net:<12} {layer:<6} {size:<11} {load.current:<6.2f} {load.limit:.2f}"


TABLE = CurrentTable()


def wire_drop(layer, length, width, current, factors):
    """mV across a straight wire at 85 C and the kit's high-resistance corner."""
    temperature, corner = factors[layer]
    return current * TABLE.resistances[layer] * temperature * corner * length / width


def via_drop(layer, cuts, current, factors):
    temperature, corner = factors[layer]
    return current * TABLE.resistances[layer] * temperature * corner / cuts


LICON = 0.17
LICON_SPACE = 0.17
GATE_TO_LICON = 0.055
DIFF_AROUND_LICON = 0.04
DIFF_END_LICON = 0.06
POLY_ENDCAP = 0.13
POLY_SPACE = 0.21
HEAD_LENGTH = 0.34
HEAD_MIN_WIDTH = 0.27
HEAD_GAP = 0.2
STRAP = 0.26
TRACK_MIN = 0.32
TRACK_SPACE = 0.28
VIA_REACH = 0.64
TAP_HEIGHT = 0.29
TAP_GAP = 0.65  # room for the dummy heads between the diffusion and the tap strip
DUMMY_LICON = 0.235  # licon.9 with psdm.5a, poly contact to p diffusion
IMPLANT_MARGIN = 0.125
BAR_GAP = POLY_ENDCAP  # gate bar from the diffusion
BAR_LICON = DUMMY_LICON  # gate bar's licon row from the diffusion, licon.14 and licon.9
BAR_EDGE = BAR_LICON + LICON + 0.08  # far edge of a gate bar
BAR_RISER = 0.3  # met1 from a north gate bar to its track, between the S/D straps

RES_HEAD = 2.16
RES_SLOT = (0.19, 2.0)
RES_SLOT_PITCH = 0.71


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return (x0, y0, x1, y1)


def cut_count(span, size, space):
    return max(0, int(math.floor((span + space) / (size + space) + 1e-9)))


def cut_array(cell, layer, x0, y0, x1, y1, size, space):
    """Fill a box with a centred array of square cuts and return how many were drawn."""
    return cut_array_local(lambda *box: rect(cell, *box), layer, x0, y0, x1, y1, size, space)


def via(cell, lower, x0, y0, x1, y1):
    """Cuts from metal `lower` to the next metal up, inside a box that both metals cover."""
    name, size, space, below, above = CUTS[lower]
    margin = max(below, above)
    return cut_array(cell, name, x0 + margin, y0 + margin, x1 - margin, y1 - margin, size, space)


def via_stack(cell, x0, y0, x1, y1, bottom="met1", top="met4", net="", current=0.0):
    """Metal on every level from bottom to top over one box, joined by via arrays that carry current."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in levels:
        rect(cell, metal, x0, y0, x1, y1)
    for metal in levels[:-1]:
        TABLE.carry(net, CUTS[metal][0], via(cell, metal, x0, y0, x1, y1), current)
    return (snap(x0), snap(y0), snap(x1), snap(y1))


def port(cell, name, metal, x0, y0, x1, y1, label=True):
    """Metal, pin shape and a label at its centre, so the label always sits on its shape.

    Blocks placed in the core are drawn with label=False, because a label left in a subcell
    names every copy of its net alike once the core is flattened.
    """
    box = rect(cell, metal, x0, y0, x1, y1)
    if not label:
        return box
    number = LAYERS[metal][0]
    cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=PIN_TYPE))
    centre = (snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2))
    cell.add(gdstk.Label(name, centre, layer=number, texttype=LABEL_TYPE))
    return box


def track_width(width, current=0.0):
    """A met2 track at least width wide (rounded up to 0.01 um) and wide enough for current."""
    drawn = max(TRACK_MIN, math.ceil(width / 0.01 - 1e-9) * 0.01)
    return TABLE.width("met2", current, drawn)


# substrate and well ties

@dataclass
class Tap:
    box: tuple
    pads: list = field(default_factory=list)


def tap_strip(cell, x0, x1, y, kind="p", height=TAP_HEIGHT, pads=True, pad_length=0.6):
    """Horizontal tap strip from x0 to x1 with its lower edge at y.

    A p-tap (kind "p") gets psdm and an n-tap ("n") nsdm, and the caller draws the n-well.
    li1 runs the whole length, but met1 and mcons cover only the end pads, so met1 straps
    can cross the strip elsewhere.
    """
    implant = "psdm" if kind == "p" else "nsdm"
    box = rect(cell, "tap", x0, y, x1, y + height)
    rect(cell, implant, x0 - IMPLANT_MARGIN, y - IMPLANT_MARGIN, x1 + IMPLANT_MARGIN, y + height + IMPLANT_MARGIN)
    middle = y + height / 2
    rect(cell, "li1", x0, middle - LICON / 2, x1, middle + LICON / 2)
    cut_array(cell, "licon", x0 + 0.12, middle - LICON / 2, x1 - 0.12, middle + LICON / 2, LICON, LICON_SPACE)
    tap = Tap(box)
    if pads:
        for left, right in ((x0, x0 + pad_length), (x1 - pad_length, x1)):
            cut_array(cell, "mcon", left + 0.06, middle - 0.085, right - 0.06, middle + 0.085, 0.17, 0.19)
            tap.pads.append(rect(cell, "met1", left, middle - 0.145, right, middle + 0.145))
    return tap


def tap_ring(cell, x0, y0, x1, y1, kind="p", width=TAP_HEIGHT, metal=True):
    """Closed tap ring whose outer edge is the given box, with li1 and (optionally) met1 all round."""
    implant = "psdm" if kind == "p" else "nsdm"
    sides = [
        (x0, y0, x1, y0 + width),
        (x0, y1 - width, x1, y1),
        (x0, y0 + width, x0 + width, y1 - width),
        (x1 - width, y0 + width, x1, y1 - width),
    ]
    for sx0, sy0, sx1, sy1 in sides:
        rect(cell, "tap", sx0, sy0, sx1, sy1)
        rect(cell, "li1", sx0, sy0, sx1, sy1)
        if metal:
            rect(cell, "met1", sx0, sy0, sx1, sy1)
    rect(cell, implant, x0 - IMPLANT_MARGIN, y0 - IMPLANT_MARGIN, x1 + IMPLANT_MARGIN, y0 + width + IMPLANT_MARGIN)
    rect(cell, implant, x0 - IMPLANT_MARGIN, y1 - width - IMPLANT_MARGIN, x1 + IMPLANT_MARGIN, y1 + IMPLANT_MARGIN)
    rect(cell, implant, x0 - IMPLANT_MARGIN, y0, x0 + width + IMPLANT_MARGIN, y1)
    rect(cell, implant, x1 - width - IMPLANT_MARGIN, y0, x1 + IMPLANT_MARGIN, y1)
    inset = (width - LICON) / 2
    for sx0, sy0, sx1, sy1 in sides[:2]:
        cut_array(cell, "licon", sx0 + 0.12, sy0 + inset, sx1 - 0.12, sy1 - inset, LICON, LICON_SPACE)
        if metal:
            cut_array(cell, "mcon", sx0 + 0.06, sy0 + inset, sx1 - 0.06, sy1 - inset, 0.17, 0.19)
    for sx0, sy0, sx1, sy1 in sides[2:]:
        cut_array(cell, "licon", sx0 + inset, sy0 + 0.2, sx1 - inset, sy1 - 0.2, LICON, LICON_SPACE)
        if metal:
            cut_array(cell, "mcon", sx0 + inset, sy0 + 0.2, sx1 - inset, sy1 - 0.2, 0.17, 0.19)
    return (snap(x0), snap(y0), snap(x1), snap(y1))


def nwell(cell, x0, y0, x1, y1):
    return rect(cell, "nwell", x0, y0, x1, y1)


# transistor rows

@dataclass
class Track:
    net: str
    layer: str
    y: float
    x0: float
    x1: float
    width: float

    @property
    def y0(self):
        return snap(self.y - self.width / 2)

    @property
    def y1(self):
        return snap(self.y + self.width / 2)


@dataclass
class Row:
    tracks: dict
    sd_nets: list
    gate_nets: list
    columns: list
    gates: list
    diffusion: tuple
    box: tuple
    tap: Tap | None = None
    well: tuple | None = None
    contacts: tuple = ()
    bars: dict = field(default_factory=dict)


def row_pitch(l):
    return snap(l + 2 * GATE_TO_LICON + LICON)


def row_length(islands, l, island_pitches=2):
    """Distance from the first to the last S/D column of a row."""
    pitch = row_pitch(l)
    fingers = sum((len(island) - 1) // 2 for island in islands)
    return snap(pitch * (fingers + island_pitches * (len(islands) - 1)))


def row_extent(device, islands, w, l, **options):
    """How far a row's box reaches below and above its y, without drawing it."""
    scratch = gdstk.Cell("scratch")
    TABLE.paused = True
    try:
        row = mos_row(scratch, device, islands, w, l, 0, 0, **options)
    finally:
        TABLE.paused = False
    return -row.box[1], row.box[3]


def mos_row(cell, device, islands, w, l, x, y, sd_side="north", widths=None, currents=None,
            finger_currents=None, sd_order=None, gate_order=None, tap=True, tap_net=None, track_span=None,
            island_pitches=2, tap_extend=1.2, dummies=True, strap=STRAP, first_tier=0, local_nets=(),
            gate_bars=False):
    """Multi-finger nfet or pfet row.

    islands is a list of [sd, gate, sd, ..., sd] net sequences. x is the centre of the
    first S/D column and y the south edge of the diffusion. S/D tracks (met2) lie on
    sd_side and gate tracks on the other side, one track per net in the given order,
    nearest first. widths (um) gives a track its least width, and track_span maps a net to
    an x range that its track must cover. tap draws a tap strip between the diffusion and
    the S/D tracks, a p-tap for an nfet or an n-tap in an n-well for a pfet, and the
    columns of tap_net contact it too. dummies draws a poly stripe, with no diffusion
    under it, at each row end and in each gap between islands.

    currents (mA) is the most that the row's track of a net carries, and finger_currents
    what one finger of a net's S/D columns carries. A column carries its fingers' current,
    never more than its net's track, and tracks and columns are widened or refused against
    the tech LEF. A track that shares its current with other metal is left out of currents
    and checked by the caller.

    The nearest gate track covers the gate heads, so its net needs no gate straps. S/D
    straps end two via rows inside their own track, to keep neighbouring straps from
    running side by side further than needed. Where neighbouring gate heads would clash
    they alternate between two tiers, starting with first_tier (0, next to the
    diffusion, or 1), so a mirrored row can match its twin.

    local_nets get no track. Their columns keep a met1 strap over the diffusion only (its
    y range is returned as Row.contacts), and a gate of a local net is strapped on met1 to
    the column of the same net beside it, which makes a diode of a one-column unit.

    gate_bars contacts every finger at both ends, for a row of one gate net. A poly bar on
    each side of the diffusion joins all the fingers, and a row of licons along it reaches a
    li1 strip. On the gate side a met1 strip over the li1 drops via1 all along into the gate
    track. On the S/D side the straps leave no room for met1 over the bar, so mcons sit only
    in the gaps between islands, where met1 risers climb to a second gate track, the nearest
    of the S/D side. The gaps get no dummy stripes, because stripes joined to the bars added
    about 16 fF to each gate tap. Every finger sits beside a gap, so all keep the same poly
    surroundings. Row.bars gives what the gate resistance needs, and
    Row.tracks[net + ".far"] the S/D side's gate track.
    """
    widths = widths or {}
    currents = currents or {}
    finger_currents = finger_currents or {}
    track_span = track_span or {}
    pfet = device.endswith("pfet_01v8") or device == "pfet"
    pitch = row_pitch(l)
    north = sd_side == "north"

    # local frame: diffusion from 0 to w, S/D side up, gate side down
    def to_y(v):
        return y + v if north else y + w - v

    def put(layer, x0, v0, x1, v1):
        return rect(cell, layer, x0, to_y(v0), x1, to_y(v1))

    columns = []
    fingers_at = []
    gates = []
    dummy_positions = []
    island_spans = []
    position = x
    for index, island in enumerate(islands):
        if len(island) % 2 == 0 or len(island) < 3:
            raise ValueError(f"island {index} must be sd, gate, ..., sd")
        if index:
            dummy_positions.append(position - pitch * island_pitches / 2)
        else:
            dummy_positions.append(position - pitch)
        start = position
        for k, net in enumerate(island):
            if k % 2 == 0:
                columns.append((snap(position), net))
                fingers_at.append(1 if k in (0, len(island) - 1) else 2)
            else:
                gates.append((snap(position - pitch / 2), net))
            if k % 2 == 0 and k < len(island) - 1:
                position += pitch
        end = position
        edge = LICON / 2 + DIFF_AROUND_LICON
        put("diff", start - edge, 0, end + edge, w)
        island_spans.append((start - edge, end + edge))
        position += pitch * island_pitches
    last_column = columns[-1][0]
    dummy_positions.append(last_column + pitch)
    row_x0 = snap(x - pitch - l / 2)
    row_x1 = snap(last_column + pitch + l / 2)

    if gate_bars and (len({net for _, net in gates}) != 1 or len(islands) < 2 or not (tap and dummies)
                      or local_nets):
        raise ValueError("gate bars need one gate net, gaps between islands, the tap strip and no local nets")

    # implant and well
    # under gate bars the implant edge moves up to the tap's own margin, so that the S/D
    # side's bar licons stay in n+ poly, 0.12 from the tap's psdm (licon.9)
    implant = "psdm" if pfet else "nsdm"
    implant_split = TAP_GAP - IMPLANT_MARGIN if gate_bars else TAP_GAP / 2
    sd_implant_edge = implant_split if tap else IMPLANT_MARGIN
    put(implant, x - LICON / 2 - DIFF_AROUND_LICON - IMPLANT_MARGIN, -IMPLANT_MARGIN,
        last_column + LICON / 2 + DIFF_AROUND_LICON + IMPLANT_MARGIN, w + sd_implant_edge)

    # S/D columns
    span = w - 2 * DIFF_END_LICON
    count = cut_count(span, LICON, LICON_SPACE)
    if count == 0:
        raise ValueError("finger too narrow for a contact")
    licon_low = snap(DIFF_END_LICON + (span - (count * (LICON + LICON_SPACE) - LICON_SPACE)) / 2)
    licon_high = snap(licon_low + count * (LICON + LICON_SPACE) - LICON_SPACE)
    li_low, li_high = licon_low - 0.08, licon_high + 0.08
    mcon_count = cut_count(li_high - li_low, 0.17, 0.19)
    mcon_low = snap(li_low + (li_high - li_low - (mcon_count * 0.36 - 0.19)) / 2)
    strap_low = mcon_low - 0.06
    strap_high = snap(mcon_low + mcon_count * 0.36 - 0.19 + 0.06)
    for cx, net in columns:
        for i in range(count):
            v = licon_low + i * (LICON + LICON_SPACE)
            put("licon", cx - LICON / 2, v, cx + LICON / 2, v + LICON)
        put("li1", cx - LICON / 2, li_low, cx + LICON / 2, li_high)
        for i in range(mcon_count):
            v = mcon_low + i * 0.36
            put("mcon", cx - 0.085, v, cx + 0.085, v + 0.17)

    # gate fingers, heads in one tier or, where neighbours would clash, two, or bars
    head_width = max(l, HEAD_MIN_WIDTH)
    tiers = 1 if pitch - head_width >= POLY_SPACE else 2
    if local_nets and tiers > 1:
        raise ValueError("local nets need gate heads in one tier")
    head_licons = cut_count(head_width - 0.1, LICON, LICON_SPACE)
    head_mcons = cut_count(head_width - 0.1, 0.17, 0.19)
    lowest = 0
    bars = {}
    if gate_bars:
        gaps = dummy_positions[1:-1] if dummies else []
        for gx, _ in gates:
            put("poly", gx - l / 2, -BAR_EDGE, gx + l / 2, w + BAR_EDGE)
        bar_x0, bar_x1 = gates[0][0] - l / 2, gates[-1][0] + l / 2
        for near, far in ((-BAR_GAP, -BAR_EDGE), (w + BAR_GAP, w + BAR_EDGE)):
            sign = 1 if far > 0 else -1
            licon_near = near + sign * (BAR_LICON - BAR_GAP)
            licon_far = licon_near + sign * LICON
            put("poly", bar_x0, near, bar_x1, far)
            count = cut_array_local(put, "licon", bar_x0 + 0.05, licon_near, bar_x1 - 0.05, licon_far,
                                    LICON, LICON_SPACE)
            span = count * (LICON + LICON_SPACE) - LICON_SPACE
            licon_x0 = snap((bar_x0 + bar_x1 - span) / 2)
            put("li1", licon_x0 - 0.08, near + sign * (BAR_LICON - BAR_GAP - 0.08), licon_x0 + span + 0.08, far)
            bars["li1"] = (snap(licon_x0 - 0.08), snap(licon_x0 + span + 0.08))
            put("npc", licon_x0 - 0.1, licon_near - sign * 0.1, licon_x0 + span + 0.1, licon_far + sign * 0.1)
            pitch_licon = LICON + LICON_SPACE
            centres = [licon_x0 + LICON / 2 + k * pitch_licon for k in range(count)]
            over = sum(1 for c in centres
                       if any(island_x0 <= c <= island_x1 for island_x0, island_x1 in island_spans))
            bars["south" if sign < 0 else "north"] = {"licons": count, "licons_over_islands": over,
                                                      "licon_row": (licon_near, licon_far)}
        bars.update(fingers=len(gates), gaps=len(gaps), length=snap(bar_x1 - bar_x0), start=snap(bar_x0),
                    end=snap(bar_x1), gap_positions=[snap(dx) for dx in gaps])
    for index, (gx, net) in enumerate(gates if not gate_bars else []):
        tier = (index + first_tier) % tiers
        top = -(HEAD_GAP + tier * (HEAD_LENGTH + POLY_SPACE))
        bottom = top - HEAD_LENGTH
        lowest = min(lowest, bottom)
        put("poly", gx - l / 2, bottom, gx + l / 2, w + POLY_ENDCAP)
        put("poly", gx - head_width / 2, bottom, gx + head_width / 2, top)
        middle = (top + bottom) / 2
        cut_array_local(put, "licon", gx - head_width / 2 + 0.05, middle - 0.085,
                        gx + head_width / 2 - 0.05, middle + 0.085, LICON, LICON_SPACE)
        licon_half = (head_licons * 0.34 - 0.17) / 2
        put("li1", gx - licon_half, bottom, gx + licon_half, top)
        cut_array_local(put, "mcon", gx - licon_half, middle - 0.085, gx + licon_half, middle + 0.085, 0.17, 0.19)
    if not gate_bars:
        npc_top = -(HEAD_GAP + (HEAD_LENGTH - LICON) / 2) + 0.1
        npc_bottom = lowest + (HEAD_LENGTH - LICON) / 2 - 0.1
        put("npc", gates[0][0] - head_width / 2 - 0.1, npc_top, gates[-1][0] + head_width / 2 + 0.1, npc_bottom)

    # dummy stripes, tied through a head of their own to the tap strip's li1, so that they
    # never float (floating stripes also made the extracted netlist far slower to simulate)
    if dummies and not tap:
        raise ValueError("dummy stripes need the tap strip to tie them")
    tied = [dummy_positions[0], dummy_positions[-1]] if gate_bars else dummy_positions
    for dx in tied if dummies else []:
        licon_v = w + DUMMY_LICON
        put("poly", dx - l / 2, -POLY_ENDCAP, dx + l / 2, licon_v)
        put("poly", dx - HEAD_MIN_WIDTH / 2, licon_v - 0.08, dx + HEAD_MIN_WIDTH / 2, licon_v + LICON + 0.08)
        put("licon", dx - LICON / 2, licon_v, dx + LICON / 2, licon_v + LICON)
        put("npc", dx - LICON / 2 - 0.1, licon_v - 0.1, dx + LICON / 2 + 0.1, licon_v + LICON + 0.1)
        put("li1", dx - LICON / 2, licon_v - 0.08, dx + LICON / 2, w + TAP_GAP + TAP_HEIGHT / 2)

    # tap strip on the S/D side
    strip = None
    well = None
    sd_start = w + TAP_GAP
    if tap:
        tap_y = w + TAP_GAP
        left, right = row_x0 - tap_extend, row_x1 + tap_extend
        implant = "nsdm" if pfet else "psdm"
        strip_box = put("tap", left, tap_y, right, tap_y + TAP_HEIGHT)
        put(implant, left - IMPLANT_MARGIN, w + implant_split, right + IMPLANT_MARGIN,
            tap_y + TAP_HEIGHT + IMPLANT_MARGIN)
        middle = tap_y + TAP_HEIGHT / 2
        put("li1", left, middle - LICON / 2, right, middle + LICON / 2)
        cut_array_local(put, "licon", left + 0.12, middle - LICON / 2, right - 0.12, middle + LICON / 2,
                        LICON, LICON_SPACE)
        strip = Tap(strip_box)
        pad = tap_extend - 0.3
        for pad_left, pad_right in ((left, left + pad), (right - pad, right)):
            cut_array_local(put, "mcon", pad_left + 0.06, middle - 0.085, pad_right - 0.06, middle + 0.085,
                            0.17, 0.19)
            strip.pads.append(put("met1", pad_left, middle - 0.145, pad_right, middle + 0.145))
        for cx, net in columns:
            if net == tap_net:
                put("mcon", cx - 0.085, middle - 0.085, cx + 0.085, middle + 0.085)
        sd_start = tap_y + TAP_HEIGHT + IMPLANT_MARGIN + 0.2
        if pfet:
            well = put("nwell", left - 0.2, -0.2, right + 0.2, tap_y + TAP_HEIGHT + 0.2)
    elif pfet:
        well = put("nwell", x - 0.5, -0.2, last_column + 0.5, w + 0.2)

    # tracks
    sd_nets = list(dict.fromkeys(net for _, net in columns))
    gate_nets = list(dict.fromkeys(net for _, net in gates))
    sd_order = list(sd_order or sd_nets)
    gate_order = list(gate_order or gate_nets)
    tracks = {}

    head_mcon_half = (head_mcons * 0.36 - 0.19) / 2
    gate_half = max(STRAP / 2, head_mcon_half + 0.03)

    def lay_tracks(order, start, direction, places, half, first_width=0.0, suffix=""):
        v = start
        for net in order:
            width = max(track_width(widths.get(net, 0), currents.get(net, 0)), first_width)
            first_width = 0.0
            xs = [px for px, n in places if n == net]
            if not xs:
                continue
            near, far = v, v + direction * width
            x0, x1 = min(xs) - half - 0.07, max(xs) + half + 0.07
            if net in track_span:
                x0 = min(x0, track_span[net][0])
                x1 = max(x1, track_span[net][1])
            if direction < 0:
                near, far = far, near
            box = put("met2", x0, near, x1, far)
            tracks[net + suffix] = Track(net, "met2", snap((box[1] + box[3]) / 2), box[0], box[2],
                                         snap(box[3] - box[1]))
            TABLE.carry(net, "met2", tracks[net + suffix].width, currents.get(net, 0))
            v += direction * (width + TRACK_SPACE)
        return v

    # the nearest gate track lies over the heads, so that net needs no straps
    gate_nets_ordered = [n for n in gate_order if n in gate_nets and n not in local_nets]
    if gate_bars:
        far_places = [(dx, gate_nets[0]) for dx in bars["gap_positions"]]
        sd_start = lay_tracks(gate_nets, sd_start, 1, far_places, BAR_RISER / 2, suffix=".far")
        lay_tracks(gate_nets, -BAR_GAP, -1, gates, l / 2)
    else:
        lay_tracks(gate_nets_ordered, -HEAD_GAP, -1, gates, gate_half, first_width=-HEAD_GAP - lowest)
    lay_tracks([n for n in sd_order if n in sd_nets and n not in local_nets], sd_start, 1, columns, strap / 2)

    def local(track):
        a = track.y0 - y if north else y + w - track.y1
        b = track.y1 - y if north else y + w - track.y0
        return a, b

    # straps and vias, each column checked for its fingers' current
    for (cx, net), fingers in zip(columns, fingers_at):
        current = currents.get(net, 0.0)
        if net in finger_currents:
            current = min(fingers * finger_currents[net], currents.get(net, math.inf))
        TABLE.carry(net, "mcon", mcon_count, current)
        TABLE.carry(net, "met1", strap, current)
        if net in local_nets:
            # a narrow finger's strap is stretched to met1's least area (met1.6)
            short = 0.083 / strap - (strap_high - strap_low)
            grow = short / 2 + 0.005 if short > 0 else 0.0
            put("met1", cx - strap / 2, strap_low - grow, cx + strap / 2, strap_high + grow)
            continue
        low, high = local(tracks[net])
        reach = min(high, low + VIA_REACH)
        put("met1", cx - strap / 2, strap_low, cx + strap / 2, reach)
        cuts = cut_array_local(put, "via1", cx - strap / 2 + 0.055, low + 0.085, cx + strap / 2 - 0.055,
                               reach - 0.085, 0.15, 0.17)
        TABLE.carry(net, "via1", cuts, current)
    if gate_bars:
        net = gate_nets[0]
        x0, x1 = bars["li1"]
        near, far = -(BAR_LICON - 0.08), -BAR_EDGE
        bars["south"]["mcons"] = cut_array_local(put, "mcon", x0 + 0.08, -BAR_LICON, x1 - 0.08,
                                                 -(BAR_LICON + LICON), 0.17, 0.19)
        put("met1", x0, near, x1, far)
        bars["south"]["via1"] = cut_array_local(put, "via1", x0 + 0.085, near - 0.085, x1 - 0.085, far + 0.085,
                                                0.15, 0.17)
        low, high = local(tracks[net + ".far"])
        risers = []
        for dx in bars["gap_positions"]:
            put("mcon", dx - 0.085, w + BAR_LICON, dx + 0.085, w + BAR_LICON + LICON)
            put("met1", dx - BAR_RISER / 2, w + BAR_LICON - 0.08, dx + BAR_RISER / 2, high)
            risers.append(cut_array_local(put, "via1", dx - 0.075, low + 0.085, dx + 0.075, high - 0.085,
                                          0.15, 0.17))
        bars["north"].update(mcons=len(risers), via1=sum(risers), riser=snap(high - (w + BAR_LICON - 0.08)))
    for index, (gx, net) in enumerate(gates if not gate_bars else []):
        tier = (index + first_tier) % tiers
        top = -(HEAD_GAP + tier * (HEAD_LENGTH + POLY_SPACE))
        bottom = top - HEAD_LENGTH
        if net in local_nets:
            for cx, column_net in columns:
                if column_net == net and abs(cx - gx) < pitch:
                    put("met1", min(cx - strap / 2, gx - gate_half), bottom, max(cx + strap / 2, gx + gate_half),
                        top)
                    put("met1", cx - strap / 2, bottom, cx + strap / 2, strap_low)
            continue
        if net == gate_nets_ordered[0]:
            put("met1", gx - gate_half, top, gx + gate_half, bottom)
            cut_array_local(put, "via1", gx - gate_half + 0.055, bottom + 0.085, gx + gate_half - 0.055,
                            top - 0.085, 0.15, 0.17)
            continue
        low, high = local(tracks[net])
        reach = max(low, high - VIA_REACH)
        put("met1", gx - gate_half, top, gx + gate_half, reach)
        cut_array_local(put, "via1", gx - gate_half + 0.055, reach + 0.085, gx + gate_half - 0.055,
                        high - 0.085, 0.15, 0.17)

    diffusion = (snap(x - LICON / 2 - DIFF_AROUND_LICON), snap(y),
                 snap(last_column + LICON / 2 + DIFF_AROUND_LICON), snap(y + w))
    ys = [diffusion[1], diffusion[3]] + [t.y0 for t in tracks.values()] + [t.y1 for t in tracks.values()]
    xs = [row_x0, row_x1] + [t.x0 for t in tracks.values()] + [t.x1 for t in tracks.values()]
    if strip:
        xs += [strip.box[0], strip.box[2]]
        ys += [strip.box[1], strip.box[3]]
    box = (min(xs), min(ys), max(xs), max(ys))
    contacts = tuple(sorted((snap(to_y(strap_low)), snap(to_y(strap_high)))))
    return Row(tracks, sd_nets, gate_nets, columns, gates, diffusion, box, strip, well, contacts, bars)


def cut_array_local(put, layer, x0, v0, x1, v1, size, space):
    """cut_array in a row's local frame, where put() maps the y coordinates."""
    v0, v1 = sorted((v0, v1))
    columns = cut_count(x1 - x0, size, space)
    rows = cut_count(v1 - v0, size, space)
    if not columns or not rows:
        return 0
    pitch = size + space
    left = snap(x0 + (x1 - x0 - (columns * pitch - space)) / 2)
    bottom = snap(v0 + (v1 - v0 - (rows * pitch - space)) / 2)
    for i in range(columns):
        for j in range(rows):
            put(layer, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)
    return columns * rows


# passives

@dataclass
class Resistor:
    ends: list
    box: tuple
    poly: tuple


def res_high_po(cell, x, y, w, l, horizontal=False):
    """Straight sky130_fd_pr__res_high_po, body along y, or along x when horizontal.

    (x, y) is the lower left corner of the poly, heads included. ends holds the met1
    contact of the south (west) head and then that of the north (east) head.
    """
    def put(layer, across0, along0, across1, along1):
        if horizontal:
            return rect(cell, layer, x + along0, y + across0, x + along1, y + across1)
        return rect(cell, layer, x + across0, y + along0, x + across1, y + along1)

    def cuts(layer, across0, along0, across1, along1, size, space):
        return cut_array_local(lambda name, a0, b0, a1, b1: put(name, a0, b0, a1, b1), layer, across0, along0,
                               across1, along1, size, space)

    body_low = RES_HEAD
    body_high = body_low + l
    top = body_high + RES_HEAD
    poly = put("poly", 0, 0, w, top)
    put("polyres", 0, body_low, w, body_high)
    margin = max(0.2, (1.27 - w) / 2)
    box = put("rpm", -margin, -0.2, w + margin, top + 0.2)
    put("psdm", -0.2, -0.2, w + 0.2, top + 0.2)
    put("npc", -0.1, -0.1, w + 0.1, top + 0.1)
    slot_width, slot_length = RES_SLOT
    slots = cut_count(w - 0.5, slot_width, RES_SLOT_PITCH - slot_width)
    first = w / 2 - (slots - 1) * RES_SLOT_PITCH / 2 - slot_width / 2
    ends = []
    for head_low, head_high in ((0, body_low), (body_high, top)):
        inner = body_low - 0.08 if head_high == body_low else body_high + 0.08
        outer = inner - slot_length if head_high == body_low else inner + slot_length
        for i in range(slots):
            sx = first + i * RES_SLOT_PITCH
            put("licon", sx, inner, sx + slot_width, outer)
        put("li1", 0, head_low, w, head_high)
        cuts("mcon", 0.03, head_low + 0.06, w - 0.03, head_high - 0.06, 0.17, 0.19)
        ends.append(put("met1", 0, head_low + 0.03, w, head_high - 0.03))
    return Resistor(ends, box, poly)


@dataclass
class Capacitor:
    top: tuple
    bottom: tuple
    capm: tuple


def mim_cap(cell, x, y, w, l):
    """sky130_fd_pr__cap_mim_m3_1 with capm lower left at (x, y).

    top is the met4 plate (the device's first pin), bottom the met3 plate, which the caller
    joins to its net. Unrelated met3 must stay 1.34 um from capm (Magic's capm.11).
    """
    capm = rect(cell, "capm", x, y, x + w, y + l)
    bottom = rect(cell, "met3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    top = rect(cell, "met4", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
    cut_array(cell, "via3", x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3, 0.2, 0.2)
    return Capacitor(top, bottom, capm)


# gain cell tile

@dataclass
class Pin:
    layer: str
    box: tuple


@dataclass
class Bus:
    net: str
    y: float
    widths: dict
    x0: float
    x1: float


@dataclass
class Tile:
    cell: gdstk.Cell
    width: float
    height: float
    ports: dict
    buses: dict
    row: tuple = ()  # x range of a tile's tail row
    drop: float = 0.0  # mV, rise of a block's vss reference over its pin
    gate: dict = field(default_factory=dict)  # what gate_resistance() needs of a pair row


TILE_WIDTH = 200.0
AXIS = TILE_WIDTH / 2
AXIS_GAP = 8.0
FINGER = 5.0
RING_WIDTH = 0.5
ROW_GAP = 0.6
GATE_CLEARANCE = 2.0

# least track widths (um). The lines were tuned with these, so no current check narrows them.
TAIL_WIDTHS = {"vss": 4.0, "sm_a": 3.5, "sm_b": 3.5, "sc_a": 0.5, "sc_b": 0.5, "vbn_a": 0.6, "vbn_b": 0.6}
PAIR_WIDTHS = {"sm_a": 1.8, "sm_b": 1.8, "sc_a": 0.5, "sc_b": 0.5, "gp": 0.5, "gn": 0.5}
OWN_DRAIN = 1.8
CROSS_DRAIN = 0.5
CASCODE_WIDTHS = {"dp": 4.0, "dn": 4.0, "xp_a": 2.0, "xp_b": 2.0, "xn_a": 2.0, "xn_b": 2.0, "vcas": 0.6}

# x offsets from the axis of the vertical met3 links, for the west half (the east half mirrors)
SOURCE_LINKS = {"sm_a": (8, 28), "sm_b": (12, 32), "sc_a": (16,), "sc_b": (20,)}
DRAIN_LINKS = {"a": (10, 22), "b": (14, 26)}
CROSSOVER_OFFSET = 1.5

# gate taps: met4 from the pin, and via stacks onto both gate tracks of a pair row, which must
# clear the met3 links at 8 um and 20 um from the row's centre
GATE_TAP = 2.0
GATE_STACK = 4.0

# mim bypasses, placed by the core beside each tile: lower left corners in the tile's frame
BYPASS = 20.0
BYPASS_Y = 17.0
BYPASS_X = {"vcas": 8.0, "vbn_a": TILE_WIDTH - 8.0 - BYPASS}
BYPASS_DROP = 3.0  # half width of the met4 from a bypass down to its bus

# the segment a filter resistor, west of the vbn_a bypass under the tail gate tracks
FILTER = (0.69, 21.5)
VBN_B_TAP = 3.0  # x offset from the axis where vbn_b is reached


def other_segment(unit):
    return unit[0] + ("B" if unit[1] == "A" else "A")


def tail_islands():
    west = ["MA" if i % 4 in (0, 3) else "MB" for i in range(33)]
    centre = ["CA", "CB", "CB", "CA", "DA", "DB", "CA", "CB", "CB", "CA"]
    east = [other_segment(unit) for unit in reversed(west)]
    island = ["vss"]
    for unit in west + centre + east:
        segment = unit[1].lower()
        if unit == "DA":
            island += ["ia", "ia", "ia", "vss"]
        elif unit == "DB":
            island += ["vbn_b", "ib", "vbn_b", "vss"]
        else:
            gate = "vbn_" + segment
            drain = ("sm_" if unit[0] == "M" else "sc_") + segment
            island += [gate, drain, gate, "vss"]
    return [island]


def tail_fingers():
    """Fingers of the tail row by drain net. Every unit is gate, drain, gate between two vss columns."""
    island = tail_islands()[0]
    fingers = Counter()
    for k in range(1, len(island), 2):
        fingers[island[k + 1] if island[k + 1] != "vss" else island[k - 1]] += 1
    return fingers


def pair_units():
    units = []
    flipped = {"M": False, "C": False}
    for kind in "MCMCMCMMCMCM":
        first, second = kind + "A", kind + "B"
        units += [second, first] if flipped[kind] else [first, second]
        flipped[kind] = not flipped[kind]
    return units


def pair_islands(side):
    own, cross = ("xp", "xn") if side == "p" else ("xn", "xp")
    gate = "g" + side
    islands = []
    for unit in pair_units():
        segment = unit[1].lower()
        if unit[0] == "M":
            source, drain = "sm_" + segment, f"{own}_{segment}"
        else:
            source, drain = "sc_" + segment, f"{cross}_{segment}"
        islands.append([source, gate, drain, gate, source])
    return islands if side == "p" else islands[::-1]


def cascode_islands(side, fingers=60):
    own = "xp" if side == "p" else "xn"
    island = []
    for k in range(fingers + 1):
        if k % 2:
            island.append("d" + side)
        else:
            island.append(f"{own}_a" if k % 4 == 0 else f"{own}_b")
        if k < fingers:
            island.append("vcas")
    return [island]


@dataclass
class TileCurrents:
    finger: float  # one tail finger
    main: float  # one main device
    comp: float  # one compensator device
    main_finger: float
    comp_finger: float
    cascode_finger: float


def tile_currents():
    """Design currents (mA) of a tile, shared among its tail fingers at one density."""
    fingers = tail_fingers()
    finger = TILE_CURRENT / sum(fingers.values())
    main, comp = fingers["sm_a"] * finger / 2, fingers["sc_a"] * finger / 2
    devices = Counter(island[0] for island in pair_islands("p"))
    cascode = sum(1 for net in cascode_islands("p")[0] if net == "vcas") / 2
    return TileCurrents(finger, main, comp, main / (2 * devices["sm_a"]), comp / (2 * devices["sc_a"]),
                        (main + comp) / cascode)


def gain_cell(library, name="dda_cell", labels=True):
    """Draw the gain-cell tile into library and return it with its ports and buses."""
    cell = library.new_cell(name)
    TABLE.block = name
    load = tile_currents()
    ring_top = RING_WIDTH + 0.25

    # row plans, the east half mirroring the west
    tail = tail_islands()
    tail_length = row_length(tail, 0.3)
    tail_x = snap(AXIS - tail_length / 2)
    tail_fingers_by_net = tail_fingers()
    tail_nets = ("sm_a", "sm_b", "sc_a", "sc_b")
    vbn_a_end = BYPASS_X["vbn_a"] + BYPASS / 2 + BYPASS_DROP + 0.5
    tail_options = dict(sd_side="north", widths=TAIL_WIDTHS, tap_net="vss", local_nets=("ia", "ib"),
                        currents={"ia": OUTPUT, "ib": OUTPUT,
                                  **{net: tail_fingers_by_net[net] * load.finger for net in tail_nets}},
                        finger_currents={"vss": load.finger, "ia": OUTPUT / 2, "ib": OUTPUT / 2,
                                         **{net: load.finger for net in tail_nets}},
                        sd_order=["vss", "sm_a", "sm_b", "sc_a", "sc_b"], gate_order=["vbn_a", "vbn_b"],
                        track_span={"vss": (0, TILE_WIDTH), "vbn_a": (tail_x - 0.3, vbn_a_end),
                                    **{net: (tail_x - 0.3, tail_x + tail_length + 0.3)
                                       for net in ("vbn_b",) + tail_nets}})

    pair_length = row_length(pair_islands("p"), 0.15)
    pair_west = snap(AXIS - AXIS_GAP / 2 - pair_length)
    pair_east = snap(AXIS + AXIS_GAP / 2)

    def pair_options(side):
        own, cross = ("xp", "xn") if side == "p" else ("xn", "xp")
        first, last = (pair_west, pair_west + pair_length) if side == "p" else (pair_east, pair_east + pair_length)
        near = (first - 0.3, AXIS) if side == "p" else (AXIS, last + 0.3)
        drains = [f"{own}_a", f"{cross}_a", f"{own}_b", f"{cross}_b"]
        widths = dict(PAIR_WIDTHS)
        widths.update({drains[0]: OWN_DRAIN, drains[1]: CROSS_DRAIN, drains[2]: OWN_DRAIN, drains[3]: CROSS_DRAIN})
        currents = {"sm_a": load.main, "sm_b": load.main, "sc_a": load.comp, "sc_b": load.comp,
                    drains[0]: load.main, drains[1]: load.comp, drains[2]: load.main, drains[3]: load.comp}
        fingers = {net: load.main_finger for net in ("sm_a", "sm_b", drains[0], drains[2])}
        fingers.update({net: load.comp_finger for net in ("sc_a", "sc_b", drains[1], drains[3])})
        span = {net: near for net in ("sm_a", "sm_b", "sc_a", "sc_b")}
        span.update({net: (first - 0.3, last + 0.3) for net in drains})
        return dict(sd_side="north", widths=widths, currents=currents, finger_currents=fingers,
                    sd_order=["sm_a", "sm_b", "sc_a", "sc_b"] + drains, track_span=span, gate_bars=True)

    cascode_length = row_length(cascode_islands("p"), 0.15)
    cascode_west = snap(AXIS - AXIS_GAP / 2 - cascode_length)
    cascode_east = snap(AXIS + AXIS_GAP / 2)

    def cascode_options(side):
        own = "xp" if side == "p" else "xn"
        first = cascode_west if side == "p" else cascode_east
        span = {net: (first - 0.3, first + cascode_length + 0.3) for net in (f"{own}_a", f"{own}_b")}
        span["vcas"] = (0, AXIS) if side == "p" else (AXIS, TILE_WIDTH)
        device = load.main + load.comp
        currents = {f"{own}_a": device, f"{own}_b": device, "d" + side: 2 * device}
        return dict(sd_side="north", widths=CASCODE_WIDTHS, currents=currents,
                    finger_currents={net: load.cascode_finger for net in currents},
                    sd_order=["d" + side, f"{own}_a", f"{own}_b"], track_span=span)

    # rows, south to north
    below, above = row_extent("nfet", tail, FINGER, 0.3, **tail_options)
    tail_y = snap(ring_top + 1.0 + below)
    tail_row = mos_row(cell, "nfet", tail, FINGER, 0.3, tail_x, tail_y, **tail_options)

    below, above = row_extent("nfet", pair_islands("p"), FINGER, 0.15, **pair_options("p"))
    pair_y = snap(tail_row.box[3] + GATE_CLEARANCE + below)
    pairs = {
        "p": mos_row(cell, "nfet", pair_islands("p"), FINGER, 0.15, pair_west, pair_y, **pair_options("p")),
        "n": mos_row(cell, "nfet", pair_islands("n"), FINGER, 0.15, pair_east, pair_y, **pair_options("n")),
    }

    below, above = row_extent("nfet", cascode_islands("p"), FINGER, 0.15, **cascode_options("p"))
    cascode_y = snap(max(r.box[3] for r in pairs.values()) + ROW_GAP + below)
    cascodes = {
        "p": mos_row(cell, "nfet", cascode_islands("p"), FINGER, 0.15, cascode_west, cascode_y,
                     **cascode_options("p")),
        "n": mos_row(cell, "nfet", cascode_islands("n"), FINGER, 0.15, cascode_east, cascode_y, first_tier=1,
                     **cascode_options("n")),
    }
    height = snap(max(r.box[3] for r in cascodes.values()) + 1.0 + ring_top)

    # substrate ring, joined to every row's tap strip and to the vss bus. Its implant runs to
    # the tile edge, because abutting tiles would otherwise leave a psdm slit (psdm.1).
    tap_ring(cell, 0.25, 0.25, TILE_WIDTH - 0.25, height - 0.25, "p", width=RING_WIDTH)
    reach = 0.25 + RING_WIDTH + IMPLANT_MARGIN
    for x0, y0, x1, y1 in ((0, 0, reach, height), (TILE_WIDTH - reach, 0, TILE_WIDTH, height),
                           (0, 0, TILE_WIDTH, reach), (0, height - reach, TILE_WIDTH, height)):
        rect(cell, "psdm", x0, y0, x1, y1)
    inner_west, inner_east = 0.25 + RING_WIDTH - 0.1, TILE_WIDTH - 0.25 - RING_WIDTH + 0.1
    for row, side in [(tail_row, "both"), (pairs["p"], "west"), (pairs["n"], "east"),
                      (cascodes["p"], "west"), (cascodes["n"], "east")]:
        strip = row.tap.box
        middle = (strip[1] + strip[3]) / 2
        reaches = []
        if side in ("both", "west"):
            reaches.append((inner_west, strip[0], inner_west + 0.3, strip[0] - 0.25))
        if side in ("both", "east"):
            reaches.append((strip[2], inner_east, strip[2] + 0.25, inner_east - 0.3))
        for x0, x1, cut0, cut1 in reaches:
            tap_strip(cell, x0, x1, strip[1], "p", pads=False)
            rect(cell, "met1", x0, middle - 0.145, x1, middle + 0.145)
            cut_array(cell, "mcon", cut0, middle - 0.085, cut1, middle + 0.085, 0.17, 0.19)
    vss = tail_row.tracks["vss"]
    for x0 in (0.25, TILE_WIDTH - 0.85):
        rect(cell, "met1", x0, vss.y0, x0 + 0.6, vss.y1)
        via(cell, "met1", x0, vss.y0, x0 + 0.6, vss.y1)

    # vss bus doubled on met3, held back from the met3 links above it
    rect(cell, "met3", 0, vss.y0 + 0.5, TILE_WIDTH, vss.y1 - 0.5)
    via(cell, "met2", 0.5, vss.y0 + 0.5, TILE_WIDTH - 0.5, vss.y1 - 0.5)

    def link(net, x, width, low, high, current):
        """Vertical met3 from one met2 track to another, with via2s at both ends."""
        x0, x1 = x - width / 2, x + width / 2
        rect(cell, "met3", x0, low.y0, x1, high.y1)
        TABLE.carry(net, "met3", width, current)
        TABLE.carry(net, "via2", via(cell, "met2", x0, low.y0, x1, low.y1), current)
        TABLE.carry(net, "via2", via(cell, "met2", x0, high.y0, x1, high.y1), current)

    # tail sources up to the pairs, each link sized as if it carried its side alone
    for net, offsets in SOURCE_LINKS.items():
        width, current = (1.0, load.main) if net.startswith("sm") else (0.5, load.comp)
        for offset in offsets:
            link(net, AXIS - offset, width, tail_row.tracks[net], pairs["p"].tracks[net], current)
            link(net, AXIS + offset, width, tail_row.tracks[net], pairs["n"].tracks[net], current)

    # pair drains up to the cascode sources
    for segment, offsets in DRAIN_LINKS.items():
        for offset in offsets:
            for side, sign in (("p", -1), ("n", 1)):
                net = f"x{side}_{segment}"
                link(net, AXIS + sign * offset, 1.0, pairs[side].tracks[net], cascodes[side].tracks[net],
                     load.main + load.comp)

    # compensator crossover at the axis. Each half's own drain track meets the other half's
    # cross drain track, one pair on met2 and the other on met3, drawn as mirror images.
    for segment in ("a", "b"):
        west_own = pairs["p"].tracks["xp_" + segment]
        west_cross = pairs["p"].tracks["xn_" + segment]
        east_own = pairs["n"].tracks["xn_" + segment]
        east_cross = pairs["n"].tracks["xp_" + segment]
        half = CROSS_DRAIN / 2
        west_turn, east_turn = AXIS - CROSSOVER_OFFSET, AXIS + CROSSOVER_OFFSET

        rect(cell, "met2", west_cross.x1 - 0.1, west_cross.y0, west_turn + half, west_cross.y1)
        rect(cell, "met2", west_turn - half, min(west_cross.y, east_own.y), west_turn + half,
             max(west_cross.y, east_own.y))
        rect(cell, "met2", west_turn - half, east_own.y - half, east_own.x0 + 0.1, east_own.y + half)

        start = west_own.x1 - 1.0
        rect(cell, "met3", start, west_own.y - half, east_turn + half, west_own.y + half)
        crossing = via(cell, "met2", start, west_own.y - half, west_own.x1, west_own.y + half)
        TABLE.carry(west_own.net, "via2", crossing, load.comp)
        rect(cell, "met3", east_turn - half, min(west_own.y, east_cross.y), east_turn + half,
             max(west_own.y, east_cross.y))
        end = east_cross.x0 + 1.0
        rect(cell, "met3", east_turn - half, east_cross.y0, end, east_cross.y1)
        TABLE.carry(east_cross.net, "via2", via(cell, "met2", east_cross.x0, east_cross.y0, end, east_cross.y1),
                    load.comp)
        TABLE.carry(west_cross.net, "met2", CROSS_DRAIN, load.comp)
        TABLE.carry(west_own.net, "met3", CROSS_DRAIN, load.comp)

    # gate and drain taps on met4
    ports = {}
    for side, sign in (("p", -1), ("n", 1)):
        gate_x = snap(AXIS + sign * (AXIS_GAP / 2 + pair_length / 2))
        for key in ("g" + side, f"g{side}.far"):
            track = pairs[side].tracks[key]
            via_stack(cell, gate_x - GATE_STACK / 2, track.y0, gate_x + GATE_STACK / 2, track.y1, "met2", "met4")
        far = pairs[side].tracks[f"g{side}.far"]
        rect(cell, "met4", gate_x - GATE_TAP / 2, 0, gate_x + GATE_TAP / 2, far.y1)
        box = port(cell, "g" + side, "met4", gate_x - GATE_TAP / 2, 0, gate_x + GATE_TAP / 2, 1.0, label=labels)
        ports["g" + side] = Pin("met4", box)

        drain = cascodes[side].tracks["d" + side]
        drain_x = snap(AXIS + sign * (AXIS_GAP / 2 + cascode_length / 2))
        current = 2 * (load.main + load.comp)
        via_stack(cell, drain_x - 0.6, drain.y0, drain_x + 0.6, drain.y1, "met2", "met4", "d" + side, current)
        rect(cell, "met4", drain_x - 0.6, drain.y0, drain_x + 0.6, height)
        TABLE.carry("d" + side, "met4", 1.2, current)
        box = port(cell, "d" + side, "met4", drain_x - 0.6, height - 1.0, drain_x + 0.6, height, label=labels)
        ports["d" + side] = Pin("met4", box)

    # tile diodes, reached from the south on met3 over their drain columns
    def landing(column_net, net):
        cx = next(x for x, name in tail_row.columns if name == column_net)
        low, high = tail_row.contacts
        middle = (low + high) / 2
        box = rect(cell, "met2", cx - 0.2, middle - 0.6, cx + 0.2, middle + 0.6)
        TABLE.carry(net, "via1", cut_array(cell, "via1", cx - 0.075, middle - 0.515, cx + 0.075, middle + 0.515,
                                           0.15, 0.17), OUTPUT)
        TABLE.carry(net, "via2", via(cell, "met2", *box), OUTPUT)
        return Pin("met3", rect(cell, "met3", *box))

    ports["ia"] = landing("ia", "ia")
    ports["ib"] = landing("ib", "ib")
    vbn_b = tail_row.tracks["vbn_b"]
    box = (AXIS + VBN_B_TAP - 0.2, vbn_b.y0, AXIS + VBN_B_TAP + 0.2, vbn_b.y1)
    via(cell, "met2", *box)
    ports["vbn_b"] = Pin("met3", rect(cell, "met3", *box))

    # filter resistor from ia to vbn_a, its west head reached from the south like the diodes and
    # its east head strapped on met1 up to the vbn_a track overhead. Its implant runs on into the
    # ring's, which would otherwise leave a psdm slit (psdm.1).
    vbn_a = tail_row.tracks["vbn_a"]
    filter_width, filter_length = FILTER
    rfilt = res_high_po(cell, snap(tail_row.tap.box[2] + 1.8), ring_top + 0.5, filter_width, filter_length,
                        horizontal=True)
    rect(cell, "psdm", rfilt.box[0], 0, rfilt.box[2], ring_top + 0.5)
    west, east = rfilt.ends
    rect(cell, "met2", *west)
    via(cell, "met1", *west)
    via(cell, "met2", *west)
    ports["ia.filter"] = Pin("met3", rect(cell, "met3", *west))
    rect(cell, "met1", east[0], east[1], east[2], vbn_a.y1)
    via(cell, "met1", east[0], vbn_a.y0, east[2], vbn_a.y1)
    if rfilt.box[2] > BYPASS_X["vbn_a"] + BYPASS / 2 - BYPASS_DROP - 0.5:
        raise ValueError("the filter resistor runs under the vbn_a bypass drop")

    # buses, and a spot on vbn_a for its label
    buses = {}
    for net, track in (("vbn_a", vbn_a), ("vss", vss), ("vcas", cascodes["p"].tracks["vcas"])):
        widths = {"met2": track.width}
        if net == "vss":
            widths["met3"] = snap(track.width - 1.0)
        buses[net] = Bus(net, track.y, widths, track.x0, track.x1)
    ports["vbn_a"] = Pin("met2", port(cell, "vbn_a", "met2", vbn_a.x0, vbn_a.y0, vbn_a.x0 + 1.0, vbn_a.y1,
                                      label=labels))

    row = pairs["p"]
    gate = {"fingers": len(row.gates), "w": FINGER, "l": 0.15, "bars": row.bars, "finger_x": [x for x, _ in row.gates],
            "south": row.tracks["gp"], "north": row.tracks["gp.far"]}
    return Tile(cell, TILE_WIDTH, height, ports, buses, (tail_row.diffusion[0], tail_row.diffusion[2]), gate=gate)


# bias and range switch

LINK = 0.4  # the narrowest track that still takes a via2
RISER = 0.5
RISER_SPACE = 0.35
RES_GAP = 0.6
TALL_GAP = 1.4
STRAP_WIDTH = 2.0
TAP_EXTEND = 1.2
WELL_MARGIN = 0.2

# pmos mirror: 5 um fingers at l = 0.5 in quarter units of two fingers, named by their drain. A
# unit of the loop is four quarters and carries iref / 4; each tile current is 17 quarters.
MIRROR_L = 0.5
MIRROR_DRAINS = {"D": "pmos_gate", "R": "ref_gate", "G": "vg", "K": "casc_gate", "V": "vcas", "S": "sense"}
OUTPUTS = ["ia1", "ia2", "ia3", "ia4", "ib1", "ib2", "ib3", "ib4", "vbn_rep"]
OUTPUT_QUARTERS = 17
MIRROR_ORDER = ["vdd", "pmos_gate", "ref_gate", "casc_gate", "vcas", "vg"] + OUTPUTS + ["sense"]

# power-down lanes of the bias, south to north, and where the enable block's met4 drops land on them
PD_LANES = ["ramp", "kick", "loop_off", "loop_off_n"]
PD_DROPS = {"loop_off": 92.0, "loop_off_n": 96.0, "ramp": 100.0}
PD_DROP_ROOM = 3.0


def mirror_rows():
    """Drains of the north and south mirror rows, a quarter unit an entry, None for an empty quarter.

    The south row is the north row turned through 180 degrees about the array centre, except
    that north's V faces an S and its K a G. Outside the centre every output quarter faces
    one of the same output, so each such pair is centred on the array, and the pairs are
    dealt out in turn along both blocks. The ten quarters at the centre hold the odd
    quarter of each output, and the middle one of the north row stays empty.
    """
    def units(letters):
        return [MIRROR_DRAINS[letter] for letter in letters for _ in range(4)]

    centre_quarters = 5
    west, east = 34, 38
    north = (units("VK") + [None] * west + units("DR") + [None] * centre_quarters + units("RD") + [None] * east
             + units("G"))
    turned = {"vcas": "sense", "casc_gate": "vg"}
    south = [turned.get(net, net) for net in reversed(north)]
    size = len(north)
    middle = size // 2
    outer = [q for q in range(size) if north[q] is None and abs(q - middle) > centre_quarters // 2]
    if len(outer) != len(OUTPUTS) * (OUTPUT_QUARTERS // 2):
        raise ValueError("the mirror's outer blocks do not hold the outputs' pairs")
    for rank, q in enumerate(outer):
        north[q] = south[size - 1 - q] = OUTPUTS[rank % len(OUTPUTS)]
    # ia at one quarter from the middle, ib at two, vbn_rep on it
    singles = [(north, -1), (north, 1), (south, -1), (south, 1), (north, -2), (north, 2), (south, -2), (south, 2),
               (south, 0)]
    for output, (row, offset) in zip(OUTPUTS, singles):
        row[middle + offset] = output
    return north, south


def mirror_islands(quarters):
    gate = gate_side("pmos_gate")
    islands = [["vdd"]]
    for drain in quarters:
        if drain is None:
            islands.append(["vdd"])
        else:
            islands[-1] += [gate, drain, gate, "vdd"]
    return islands


def gate_side(net):
    """Name for the gate track of a net that also has S/D columns in the row (Row.tracks keys by name)."""
    return net + ".g"


def single_fingers(source, gate, drain, count):
    return [[source, gate, drain] for _ in range(count)]


def multi_finger(source, gate, drain, fingers):
    island = [source]
    for k in range(fingers):
        island += [gate, drain if k % 2 == 0 else source]
    return island


def tail_diode(drain, gate, units=1):
    """Units of two 5 um fingers laid out like the tiles' tail units."""
    return [["vss"] + [gate, drain, gate, "vss"] * units]


# wiring helpers shared by the bias and the range switch

def spanning_row(cell, device, islands, w, l, left, y, reach=0.0, **options):
    """mos_row placed by the west end of its tap strip, with every track spanning the row and reach beyond."""
    pitch = row_pitch(l)
    x = snap(left + TAP_EXTEND + pitch + l / 2)
    right = snap(x + row_length(islands, l) + pitch + l / 2 + TAP_EXTEND + reach)
    nets = {net for island in islands for net in island}
    span = {net: (left, right) for net in nets}
    span.update(options.pop("track_span", {}))
    widths = {net: LINK for net in nets}
    widths.update(options.pop("widths", {}))
    return mos_row(cell, device, islands, w, l, x, y, widths=widths, track_span=span, tap_extend=TAP_EXTEND,
                   **options)


def row_depth(device, islands, w, l, **options):
    """How far a spanning_row reaches below its y."""
    widths = {net: LINK for island in islands for net in island}
    widths.update(options.pop("widths", {}))
    return row_extent(device, islands, w, l, widths=widths, **options)[0]


def lane(cell, net, y, x0, x1, width=LINK, current=0.0):
    """Horizontal met2 wire, returned as a Track so that risers can land on it."""
    width = TABLE.width("met2", current, width)
    box = rect(cell, "met2", x0, y - width / 2, x1, y + width / 2)
    TABLE.carry(net, "met2", width, current)
    return Track(net, "met2", snap(y), box[0], box[2], snap(width))


def riser(cell, placed, tracks, x0, x1, low=None, high=None, current=0.0, width=RISER):
    """met3 joining the tracks at the first x in x0..x1 clear of the risers in placed, with via2s onto each.

    low and high stretch it to a strap below or above. The met3 and each via2 array carry
    current. Returns the x used.
    """
    bottom = min([t.y0 for t in tracks] + ([low] if low is not None else []))
    top = max([t.y1 for t in tracks] + ([high] if high is not None else []))
    first = max([x0] + [t.x0 for t in tracks]) + width / 2
    last = min([x1] + [t.x1 for t in tracks]) - width / 2
    x = snap(first)
    while any(abs(x - rx) < (width + rw) / 2 + RISER_SPACE and bottom < ry1 + RISER_SPACE and ry0 < top + RISER_SPACE
              for rx, rw, ry0, ry1 in placed):
        x = snap(x + 10 * GRID)
    if x > last + 1e-6:
        raise ValueError(f"no room for a riser on {tracks[0].net} between {x0} and {x1}")
    placed.append((x, width, bottom, top))
    rect(cell, "met3", x - width / 2, bottom, x + width / 2, top)
    TABLE.carry(tracks[0].net, "met3", width, current)
    for track in tracks:
        TABLE.carry(track.net, "via2", via(cell, "met2", x - width / 2, track.y0, x + width / 2, track.y1), current)
    return x


def power_frame(cell, width, height, vdd_low, labels=True, vss_current=0.0, vdd_current=0.0):
    """Substrate ring round the block, vss strap along the south edge and vdd strap along the north edge.

    Each strap is met2 and met3 joined along their length, and carries its current on met3 alone.
    """
    tap_ring(cell, 0.25, 0.25, width - 0.25, height - 0.25, "p", width=RING_WIDTH)
    via(cell, "met1", 0.25, 0.25, width - 0.25, 0.25 + RING_WIDTH)
    for y0, y1 in ((0, STRAP_WIDTH), (vdd_low, height)):
        rect(cell, "met2", 0, y0, width, y1)
        via(cell, "met2", 0, y0, width, y1)
    ports = {"vss": Pin("met3", port(cell, "vss", "met3", 0, 0, width, STRAP_WIDTH, label=labels)),
             "vdd": Pin("met3", port(cell, "vdd", "met3", 0, vdd_low, width, height, label=labels))}
    strap = snap(height - vdd_low)
    TABLE.carry("vss", "met3", STRAP_WIDTH, vss_current)
    TABLE.carry("vdd", "met3", strap, vdd_current)
    buses = {"vss": Bus("vss", STRAP_WIDTH / 2, {"met2": STRAP_WIDTH, "met3": STRAP_WIDTH}, 0.0, width),
             "vdd": Bus("vdd", snap((vdd_low + height) / 2), {"met2": strap, "met3": strap}, 0.0, width)}
    return ports, buses


# bias

def bias_block(library, name="dda_bias", labels=True, drops=None):
    """Draw the bias into library. Returns the Tile and the met2 boxes of the nets that benches probe.

    drops maps each net that the enable block drives to the least x of its met4 drop, which lands
    on that net's lane within PD_DROP_ROOM east of it. Tile.ports gives the met4 where each drop
    leaves the north edge.
    """
    drops = drops or PD_DROPS
    cell = library.new_cell(name)
    TABLE.block = name
    risers = []

    def head_via(end, track, current=0.0):
        TABLE.carry(track.net, "met1", min(end[2] - end[0], end[3] - end[1]), current)
        cuts = via(cell, "met1", end[0], max(end[1], track.y0), end[2], min(end[3], track.y1))
        TABLE.carry(track.net, "via1", cuts, current)

    # vertical plan, set by the four gate tracks of the replica row. xrep_switch sits at its west
    # end, so that the replica keeps its surroundings.
    rep_islands = [["vg", "loop_off_n", "rep_top", "loop_off_n", "vg"],
                   ["casc_low", gate_side("casc_gate"), "casc_gate"],
                   ["rep_top", "vcas", "cas_source", gate_side("vg"), "tail_replica"]]
    rep_options = dict(sd_order=["casc_low", "casc_gate", "vg", "rep_top", "cas_source", "tail_replica"],
                       gate_order=[gate_side("casc_gate"), "vcas", gate_side("vg"), "loop_off_n"],
                       currents={net: IREF for net in ("vg", "rep_top", "cas_source", "tail_replica")})
    row_base = snap(STRAP_WIDTH + 0.5 + row_depth("nfet", rep_islands, FINGER, 0.15, **rep_options))
    res_base = snap(row_base + 0.5)
    south_lanes = [snap(res_base + 0.4 + 0.68 * k) for k in range(3)]
    north_lanes = [snap(res_base + 8 + 2.16 + 0.4 + 0.68 * k) for k in range(2)]
    well_bottom = snap(res_base + 8 + 2 * 2.16 + 1.2)
    ring_bottom = snap(well_bottom + WELL_MARGIN)
    south_y = snap(ring_bottom + RING_WIDTH + 1.4)

    # horizontal plan: the pull-up over xlift at the west end of the n-well, the mirror, then the tall resistors
    pitch = row_pitch(MIRROR_L)
    quarter = 2 * pitch
    north_quarters, south_quarters = mirror_rows()
    well_x0 = 1.5
    ring_x0 = snap(well_x0 + WELL_MARGIN)
    pull_x = snap(ring_x0 + RING_WIDTH + 1.2)
    mirror_left = snap(pull_x + 8 + 0.28 + 1.5)
    mirror_x = snap(mirror_left + TAP_EXTEND + pitch + MIRROR_L / 2)
    mirror_right = snap(mirror_x + quarter * len(north_quarters) + pitch + MIRROR_L / 2 + TAP_EXTEND)
    ring_x1 = snap(mirror_right + RING_WIDTH)
    well_x1 = snap(ring_x1 + WELL_MARGIN)
    tall_x = [snap(well_x1 + 1.3)]
    tall_x.append(snap(tall_x[0] + 0.69 + TALL_GAP))
    tall_x.append(snap(tall_x[1] + 1.41 + TALL_GAP))
    width = snap(tall_x[2] + 0.69 + 1.1 + RING_WIDTH + 0.25)

    # pmos mirror, pull-up and xlift in one n-well. Every mirror finger carries iref / 32.
    mirror_currents = {"vdd": BIAS_CURRENT, "pmos_gate": IREF, "ref_gate": IREF, "vg": IREF,
                       **{net: OUTPUT for net in OUTPUTS}}
    mirror_options = dict(sd_side="north", tap_net="vdd", widths={"vdd": 1.0}, currents=mirror_currents,
                          finger_currents={net: IREF / 32 for net in mirror_currents}, sd_order=MIRROR_ORDER)
    spans = {net: (mirror_left, width) for net in OUTPUTS[:-1] + ["vg"]}
    spans.update({net: (2.0, mirror_right) for net in ("pmos_gate", "sense")})
    south = spanning_row(cell, "pfet", mirror_islands(south_quarters), FINGER, MIRROR_L, mirror_left, south_y,
                         track_span=spans, **mirror_options)
    north_y = snap(south.box[3] + 1.1)
    north = spanning_row(cell, "pfet", mirror_islands(north_quarters), FINGER, MIRROR_L, mirror_left, north_y,
                         track_span={"vcas": (mirror_left, width), "casc_gate": (2.0, mirror_right)},
                         **mirror_options)
    pull = mos_row(cell, "pfet", [["vdd", "loop_off", "kick"]], 0.42, 8, pull_x, north_y, tap=False, dummies=False,
                   widths={"vdd": LINK, "kick": LINK, "loop_off": LINK},
                   track_span={net: (2.0, mirror_left - 0.5) for net in ("vdd", "loop_off", "kick")})
    lift = mos_row(cell, "pfet", [["vdd", "sense", "casc_gate"]], 0.42, 8, pull_x, south_y, tap=False, dummies=False,
                   widths={"vdd": LINK, "casc_gate": LINK, "sense": LINK},
                   track_span={net: (2.0, mirror_left - 0.5) for net in ("vdd", "casc_gate", "sense")})

    # xoff_pmos and xoff_sense in the west end of the n-well, between the mirror's pmos_gate and
    # sense tracks
    west_span = (2.0, mirror_left - 0.5)
    holds = []
    low = south.tracks["pmos_gate"].y1 + TRACK_SPACE
    for drain, w, l in (("pmos_gate", 1, 0.15), ("sense", 0.42, 0.5)):
        islands = [[drain, "loop_off_n", "vdd"]]
        options = dict(tap=False, dummies=False, widths={net: LINK for net in islands[0]},
                       track_span={net: west_span for net in islands[0]})
        below, _ = row_extent("pfet", islands, w, l, **options)
        holds.append(mos_row(cell, "pfet", islands, w, l, pull_x, snap(low + below), **options))
        low = holds[-1].box[3] + TRACK_SPACE
    if low > south.tracks["sense"].y0:
        raise ValueError("the loop's hold devices do not fit under the mirror's sense track")

    ring_top = snap(north.box[3] + 0.6 + RING_WIDTH)
    nwell(cell, well_x0, well_bottom, well_x1, ring_top + WELL_MARGIN)
    tap_ring(cell, ring_x0, ring_bottom, ring_x1, ring_top, "n", width=RING_WIDTH)
    via(cell, "met1", ring_x0, ring_top - RING_WIDTH, ring_x1, ring_top)
    height = snap(max(ring_top + WELL_MARGIN + 0.5 + RING_WIDTH + 0.25,
                      res_base + 40 + 2 * 2.16 + 1.0 + RING_WIDTH + 0.25))

    # west nmos group: xinv, xstart, resistor bank, xref among the xdeg fingers, cascodes, xsink
    inv_row = spanning_row(cell, "nfet", [["vss", "sense", "kick"]], 4, 0.5, 2.0, row_base + 1,
                           tap_net="vss", sd_order=["vss", "kick"])
    start_row = spanning_row(cell, "nfet", [["start_source", "kick", "pmos_gate"]], 1, 0.5,
                             inv_row.tap.box[2] + 1.0, row_base + 4, sd_order=["start_source", "pmos_gate"])
    bank_x = snap(start_row.tap.box[2] + 1.5)
    bank = [res_high_po(cell, bank_x + k * (2.85 + RES_GAP), res_base, 2.85, 8) for k in range(6)]
    for layer in ("rpm", "psdm"):
        rect(cell, layer, bank[0].box[0], bank[0].box[1], bank[-1].box[2], bank[-1].box[3])
    m1_islands = (single_fingers("deg_source", "ref_gate", "deg_drain", 4) + [["vss", "ref_gate", "ref_drain"]]
                  + single_fingers("deg_source", "ref_gate", "deg_drain", 4))
    m1 = spanning_row(cell, "nfet", m1_islands, FINGER, 0.15, bank[-1].poly[2] + 1.5, row_base, tap_net="vss",
                      sd_order=["vss", "deg_drain", "deg_source", "ref_drain"],
                      currents={net: IREF for net in ("vss", "deg_drain", "deg_source", "ref_drain")})
    m2_islands = [multi_finger("ref_top", "casc_gate", "ref_gate", 4),
                  multi_finger("deg_drain", "casc_gate", "pmos_gate", 4)]
    m2 = spanning_row(cell, "nfet", m2_islands, FINGER, 0.15, m1.tap.box[2] + 1.0, row_base,
                      sd_order=["ref_top", "deg_drain", "ref_gate", "pmos_gate"],
                      currents={net: IREF for net in ("ref_top", "deg_drain", "ref_gate", "pmos_gate")})
    sink = spanning_row(cell, "nfet", [["vss", "loop_off_n", "sense"]], 0.42, 15, m2.tap.box[2] + 1.0,
                        row_base + FINGER - 0.42, tap_net="vss", dummies=False, sd_order=["vss", "sense"])

    # power-down group east of xsink: the tail pull-downs, one row for each segment, then xoff_ref
    # and xoff_kick. In the first part of a power-down every pull-down takes a whole segment current.
    downs = []
    left = sink.tap.box[2] + 1.0
    for segment in ("ia", "ib"):
        nets = [f"{segment}{k}" for k in range(1, CELLS + 1)]
        islands = [[nets[k], "ramp", "vss", "ramp", nets[k + 1]] for k in (0, 2)]
        downs.append(spanning_row(cell, "nfet", islands, 4, 0.5, left, row_base + 1, tap_net="vss",
                                  widths={"vss": 1.0}, sd_order=["vss"] + nets,
                                  currents={"vss": CELLS * OUTPUT, **{net: OUTPUT for net in nets}},
                                  finger_currents={"vss": OUTPUT, **{net: OUTPUT for net in nets}}))
        left = downs[-1].tap.box[2] + 1.0
    off = spanning_row(cell, "nfet", [["ref_gate", "loop_off", "vss", "loop_off", "kick"]], 1, 0.15, left,
                       row_base + 4, tap_net="vss", sd_order=["vss", "ref_gate", "kick"])

    # east nmos group under the end of the mirror: replicas, then the replica's own tile diode
    tail_islands = tail_diode("vbn_rep", gate_side("vbn_rep")) + [["vss", gate_side("vbn_rep"), "tail_replica"]]
    tail_width = row_length(tail_islands, 0.3) + 2 * (row_pitch(0.3) + TAP_EXTEND) + 0.3
    tail_left = snap(mirror_right - 2.0 - tail_width)
    rep_width = row_length(rep_islands, 0.15) + 2 * (row_pitch(0.15) + TAP_EXTEND) + 0.15 + 3.0
    rep = spanning_row(cell, "nfet", rep_islands, FINGER, 0.15, tail_left - 1.0 - rep_width, row_base, reach=3.0,
                       **rep_options)
    tail = spanning_row(cell, "nfet", tail_islands, FINGER, 0.3, tail_left, row_base, tap_net="vss",
                        widths={"vss": 1.0},
                        currents={"vss": OUTPUT + IREF, "vbn_rep": OUTPUT, "tail_replica": IREF},
                        finger_currents={"vss": IREF, "vbn_rep": OUTPUT / 2},
                        sd_order=["vss", "vbn_rep", "tail_replica"])

    if off.tap.box[2] + 1.0 > rep.tap.box[0]:
        raise ValueError("the power-down group runs into the replica row")
    for west, east in ((inv_row, start_row), (m1, m2), (m2, sink), (sink, downs[0]), (downs[0], downs[1]),
                       (downs[1], off), (rep, tail)):
        tap_strip(cell, west.tap.box[2], east.tap.box[0], west.tap.box[1], "p", pads=False)
    deg_drain = m1.tracks["deg_drain"]
    rect(cell, "met2", deg_drain.x1 - 0.1, deg_drain.y0, m2.tracks["deg_drain"].x0 + 0.1, deg_drain.y1)

    # tall resistors east of the n-well, the north head of xrcas on the vcas track
    vcas = north.tracks["vcas"]
    rcas = res_high_po(cell, tall_x[0], snap(vcas.y - 21.5 - 1.5 * 2.16), 0.69, 21.5)
    rtail = res_high_po(cell, tall_x[1], res_base, 1.41, 19.5)
    rcasc = res_high_po(cell, tall_x[2], res_base, 0.69, 40)

    ports, buses = power_frame(cell, width, height, snap(ring_top - RING_WIDTH - 0.05), labels,
                               vss_current=BIAS_CURRENT - 8 * OUTPUT, vdd_current=BIAS_CURRENT)

    # resistor bank, from the west: xrstart1, xrstart2, xrmatch, xrdeg, xrstart3, xrstart4
    start_1, start_2, match, degeneration, start_3, start_4 = bank
    for west, east in ((start_1, start_2), (start_3, start_4)):
        rect(cell, "met1", west.ends[1][2], west.ends[1][1], east.ends[1][0], west.ends[1][3])
    for resistor in (degeneration, start_4):
        end = resistor.ends[0]
        rect(cell, "met1", end[0], 0.25, end[2], end[1] + 0.1)
        via(cell, "met1", end[0], 0.25 + RING_WIDTH, end[2], STRAP_WIDTH)

    # xref's source straight down to the vss strap
    # xref carries iref in one finger and each xdeg finger an eighth of it, so a resistance in
    # xref's source acts against the drop on xrdeg ohm for ohm. From the tech LEF's sheets and
    # cuts, and the kit's typical wire corner for licon (182 ohm a cut on n+ diffusion, which
    # has 120 ohm/sq), each branch from its sources to the vss strap reads
    #   xref: 14 licons 13.0, 0.055 um of diffusion 1.3, 13 mcons 0.72, the met1 along the
    #     finger 0.27, the 0.535 um leg 0.33, the foot 0.07, 27 via1 0.17, and 16.4 um of strap
    #     to xrdeg's foot 0.28, 16.2 ohm
    #   xdeg: the eight fingers' contacts 1.88, their straps and single via1 0.84, the 0.4 um
    #     deg_source track 1.44, two single via2 6.82, the riser 0.30, the lane 3.0, 8 via1
    #     onto xrdeg's head 0.56, 48 mcons on each of its heads 0.39, its foot 0.29, 15.5 ohm
    # or 0.08 mV apart at 0.12 mA. The contacts of one finger cannot be drawn small, so the
    # degeneration branch keeps its single via2 and thin lane to match them. The kit's high and
    # low resistance corners move licons and vias alike, so the two stay within 1.3 ohm there.
    # From -40 to 85 C the metal moves more than the licons, and they stay within 2.8 ohm.
    source_x = next(x for x, net in m1.columns if net == "vss")
    finger_pitch = row_pitch(0.15)
    leg_x0 = snap(source_x - 2 * finger_pitch + STRAP / 2 + 0.14)
    leg_x1 = snap(source_x + finger_pitch / 2 - STRAP / 2 - 0.14)
    foot_top = snap(m1.tracks["ref_gate"].y0 - 0.14)
    rect(cell, "met1", leg_x0, foot_top, leg_x1, m1.contacts[1])

    # under 3 um wide, so that the gate heads above it keep met1's ordinary spacing
    rect(cell, "met1", source_x - 1.45, 0.25, source_x + 1.45, foot_top)
    TABLE.carry("vss", "met1", leg_x1 - leg_x0, IREF)
    TABLE.carry("vss", "via1", via(cell, "met1", source_x - 1.45, 0.25 + RING_WIDTH, source_x + 1.45, STRAP_WIDTH),
                IREF)

    start_lane = lane(cell, "start_source", south_lanes[0], start_row.tap.box[0], start_1.ends[0][2])
    chain_lane = lane(cell, "start_2", south_lanes[1], start_2.ends[0][0], start_3.ends[0][2])
    drain_lane = lane(cell, "ref_drain", south_lanes[2], match.ends[0][0], m1.tap.box[2])
    source_lane = lane(cell, "deg_source", north_lanes[0], degeneration.ends[1][0], m1.tap.box[2])
    top_lane = lane(cell, "ref_top", north_lanes[1], match.ends[1][0], m2.tap.box[2])
    for end, track in ((start_1.ends[0], start_lane), (start_2.ends[0], chain_lane), (start_3.ends[0], chain_lane),
                       (match.ends[0], drain_lane), (degeneration.ends[1], source_lane),
                       (match.ends[1], top_lane)):
        head_via(end, track, IREF if track.net in ("ref_drain", "deg_source", "ref_top") else 0.0)

    # tall resistors: vss heads on met1 to the ring, the others through lanes
    for resistor in (rtail, rcasc):
        end = resistor.ends[1]
        rect(cell, "met1", end[0], end[1], width - 0.25 - RING_WIDTH + 0.1, end[3])
    tail_lane = lane(cell, "tail_replica", south_lanes[0], rep.tap.box[0], rtail.ends[0][2])
    low_lane = lane(cell, "casc_low", south_lanes[1], rep.tap.box[0], rcasc.ends[0][2])
    head_via(rtail.ends[0], tail_lane, IREF)
    head_via(rcasc.ends[0], low_lane)
    head_via(rcas.ends[1], vcas)
    end = rcas.ends[0]
    rect(cell, "met2", *end)
    via(cell, "met1", *end)
    cas_head = Track("vg", "met2", snap((end[1] + end[3]) / 2), end[0], end[2], snap(end[3] - end[1]))

    # mirror risers: vdd in the middle of every four quarters, two for each net shared by the rows.
    # A vdd riser is taken to carry twice its share of the array's current.
    centres = [snap(mirror_x + quarter * (q + 2)) for q in range(0, len(north_quarters) - 2, 4)]
    for centre in centres:
        riser(cell, risers, [north.tracks["vdd"], south.tracks["vdd"]], centre - RISER / 2, centre + RISER / 2,
              high=height, current=2 * BIAS_CURRENT / len(centres))

    # mirror down to the nmos rows
    for mirror, net, nmos, extra in ((south, "ref_gate", m1, []),
                                     (south, "ref_gate", m2, []), (south, "pmos_gate", start_row, []),
                                     (south, "pmos_gate", m2, []), (north, "casc_gate", m2, []),
                                     (north, "casc_gate", rep, [gate_side("casc_gate")]), (north, "vcas", rep, []),
                                     (south, "vg", rep, [gate_side("vg")]),
                                     (south, "vbn_rep", tail, [gate_side("vbn_rep")])):
        tracks = [mirror.tracks[net], nmos.tracks[net]] + [nmos.tracks[other] for other in extra]
        riser(cell, risers, tracks, nmos.tap.box[0], nmos.tap.box[2], current=mirror_currents.get(net, 0.0))

    # power-down lanes over the resistor bank, under the n-well, from the west end to the replica row
    lane_y = snap(max(top_lane.y1, max(row.box[3] for row in (rep, tail) + tuple(downs))) + TRACK_SPACE + LINK / 2)
    pd_lanes = {}
    for net in PD_LANES:
        east = {"kick": off.tap.box[2], "loop_off": off.tap.box[2], "ramp": downs[1].tap.box[2]}.get(net, rep.tap.box[2])
        west = drops[net] if net == "ramp" else 2.0
        pd_lanes[net] = lane(cell, net, lane_y, west, east)
        lane_y = snap(lane_y + LINK + TRACK_SPACE)
    if lane_y - LINK / 2 > min(south.box[1], lift.box[1]):
        raise ValueError("the power-down lanes run into the mirror rows")

    # the enable block's drops: met4 from the north edge onto each lane
    for net, x in drops.items():
        lane_track = pd_lanes[net]
        x = riser(cell, risers, [lane_track], x, x + PD_DROP_ROOM, low=lane_track.y0 - 0.1, high=lane_track.y1 + 0.1)
        via(cell, "met3", x - RISER / 2, lane_track.y0, x + RISER / 2, lane_track.y1)
        rect(cell, "met4", x - RISER / 2, lane_track.y0, x + RISER / 2, height)
        ports[net] = Pin("met4", (snap(x - RISER / 2), snap(height - 1.0), snap(x + RISER / 2), height))

    # pull-up and xlift: vdd up, the loop_off gate down, kick to xinv and xstart, casc_gate to the north row
    riser(cell, risers, [pull.tracks["vdd"], lift.tracks["vdd"]] + [row.tracks["vdd"] for row in holds], 2.0,
          mirror_left, high=height)
    riser(cell, risers, [pull.tracks["loop_off"], pd_lanes["loop_off"]], 2.0, mirror_left)
    riser(cell, risers, [pull.tracks["kick"], inv_row.tracks["kick"], pd_lanes["kick"]], inv_row.tap.box[0],
          inv_row.tap.box[2])
    riser(cell, risers, [pull.tracks["kick"], start_row.tracks["kick"]], start_row.tap.box[0], start_row.tap.box[2])
    riser(cell, risers, [north.tracks["casc_gate"], lift.tracks["casc_gate"]], 2.0, mirror_left)

    # sense from the copy unit to xlift, xinv and xsink, and xsink's gate to its lane
    riser(cell, risers, [south.tracks["sense"], lift.tracks["sense"], inv_row.tracks["sense"]], inv_row.tap.box[0],
          inv_row.tap.box[2])
    riser(cell, risers, [south.tracks["sense"], sink.tracks["sense"]], sink.tap.box[0], sink.tap.box[2])
    riser(cell, risers, [sink.tracks["loop_off_n"], pd_lanes["loop_off_n"]], sink.tap.box[0], sink.tap.box[2])

    # power-down group: hold devices, pull-downs and switches to their nets and lanes
    holds_gate = [row.tracks["loop_off_n"] for row in holds]
    riser(cell, risers, holds_gate + [pd_lanes["loop_off_n"]], 2.0, mirror_left)
    for row, net in zip(holds, ("pmos_gate", "sense")):
        riser(cell, risers, [row.tracks[net], south.tracks[net]], 2.0, mirror_left)
    for row in downs:
        riser(cell, risers, [row.tracks["ramp"], pd_lanes["ramp"]], row.tap.box[0], row.tap.box[2])
        riser(cell, risers, [row.tracks["vss"]], row.tap.box[0], row.tap.box[2], low=0, current=CELLS * OUTPUT,
              width=1.0)
        for net in row.sd_nets:
            if net != "vss":
                riser(cell, risers, [row.tracks[net], south.tracks[net]], row.tap.box[0], row.tap.box[2],
                      current=OUTPUT)
    riser(cell, risers, [off.tracks["loop_off"], pd_lanes["loop_off"]], off.tap.box[0], off.tap.box[2])
    riser(cell, risers, [off.tracks["kick"], pd_lanes["kick"]], off.tap.box[0], off.tap.box[2])
    riser(cell, risers, [off.tracks["ref_gate"], south.tracks["ref_gate"]], off.tap.box[0], off.tap.box[2])
    riser(cell, risers, [off.tracks["vss"]], off.tap.box[0], off.tap.box[2], low=0)
    riser(cell, risers, [rep.tracks["loop_off_n"], pd_lanes["loop_off_n"]], rep.tap.box[0], rep.tap.box[2])

    # nmos rows to the vss strap and to the resistor lanes
    for nmos in (inv_row, m1, sink):
        riser(cell, risers, [nmos.tracks["vss"]], nmos.tap.box[0], nmos.tap.box[2], low=0, current=IREF)

    # vg is referred to the replica's vss, so its riser is wide and its rise over the pin is kept
    reference = tail.tracks["vss"]
    riser(cell, risers, [reference], tail.tap.box[0], tail.tap.box[2], low=0, current=IREF + OUTPUT, width=1.0)
    factors = hot_factors()
    cuts = cut_count(1.0 - 0.17, 0.2, 0.2) * cut_count(reference.width - 0.17, 0.2, 0.2)
    drop = (wire_drop("met3", reference.y - STRAP_WIDTH / 2, 1.0, IREF + OUTPUT, factors)
            + via_drop("via2", cuts, IREF + OUTPUT, factors))
    for track, nmos in ((start_lane, start_row), (source_lane, m1), (drain_lane, m1), (top_lane, m2),
                        (tail_lane, rep), (tail_lane, tail), (low_lane, rep)):
        riser(cell, risers, [track, nmos.tracks[track.net]], nmos.tap.box[0], nmos.tap.box[2],
              current=IREF if track.net in ("deg_source", "ref_drain", "ref_top", "tail_replica") else 0.0)
    riser(cell, risers, [cas_head, south.tracks["vg"]], rcas.poly[0] - 0.5, rcas.poly[2] + 0.5)

    # the rows' shared nets, in whatever room the risers above leave
    gates = [mirror.tracks[net] for mirror in (north, south) for net in ("pmos_gate", gate_side("pmos_gate"))]
    for fraction in (0.2, 0.7):
        start = snap(mirror_x + fraction * quarter * len(south_quarters))
        riser(cell, risers, gates, start, mirror_right, current=IREF)
        for net in ["ref_gate", "vg"] + OUTPUTS:
            riser(cell, risers, [north.tracks[net], south.tracks[net]], start, mirror_right,
                  current=mirror_currents[net])

    # outputs on the east edge
    for net, track in [(net, south.tracks[net]) for net in OUTPUTS[:-1] + ["vg"]] + [("vcas", north.tracks["vcas"])]:
        ports[net] = Pin("met2", port(cell, net, "met2", width - 1.0, track.y0, width, track.y1, label=labels))
    probes = {net: Pin("met2", (track.x0, track.y0, track.x1, track.y1)) for net, track in
              (("start_source", start_row.tracks["start_source"]), ("ref_top", m2.tracks["ref_top"]),
               ("ref_drain", m1.tracks["ref_drain"]))}
    return Tile(cell, width, height, ports, buses, drop=drop), probes


# range switch

def range_block(library, name="dda_range", labels=True):
    """Draw the range switch into library and return it with its ports and power straps."""
    cell = library.new_cell(name)
    TABLE.block = name
    risers = []
    tiles = range(1, CELLS + 1)
    ib = [f"ib{k}" for k in tiles]
    vbn_b = [f"vbn_b{k}" for k in tiles]

    # row plans: nmos band, a channel of shared lanes, pmos band. The dump diodes carry each tile's
    # segment b current in the low range.
    dumps = [["vss"] + [net for k in tiles for net in ("dump_gate", f"ib{k}", "dump_gate", "vss")]]
    dump_options = dict(tap_net="vss", widths={"vss": 1.0},
                        currents={"vss": CELLS * OUTPUT, **{net: OUTPUT for net in ib}},
                        finger_currents={net: OUTPUT / 2 for net in ["vss"] + ib}, sd_order=["vss"] + ib,
                        gate_order=["dump_gate"])

    def steering(select, dump):
        return [[f"vbn_b{k}", select, f"ib{k}", dump, "dump_gate", dump, f"ib{k + 1}", select, f"vbn_b{k + 1}"]
                for k in (1, 3)]

    switches_n = steering("range_on", "range_n")
    switch_n_options = dict(sd_order=vbn_b + ib + ["dump_gate"], gate_order=["range_on", "range_n"])
    buffer_n = [["range_n", "range", "vss"],
                ["range_on", gate_side("range_n"), "vss", gate_side("range_n"), "range_on"],
                ["vbn_b1", gate_side("range_n"), "vss", gate_side("range_n"), "vbn_b2"],
                ["vbn_b3", gate_side("range_n"), "vss", gate_side("range_n"), "vbn_b4"],
                ["dump_gate", gate_side("range_on"), "vss"]]
    buffer_n_options = dict(tap_net="vss", sd_order=["vss", "range_n", "range_on"] + vbn_b + ["dump_gate"],
                            gate_order=["range", gate_side("range_n"), gate_side("range_on")])
    switches_p = steering("range_n", "range_on")
    switch_p_options = dict(sd_order=vbn_b + ib + ["dump_gate"], gate_order=["range_n", "range_on"])
    buffer_p = [["range_n", "range", "vdd"],
                ["range_on", gate_side("range_n"), "vdd", gate_side("range_n"), "range_on"]]
    buffer_p_options = dict(tap_net="vdd", sd_order=["vdd", "range_n", "range_on"],
                            gate_order=["range", gate_side("range_n")])
    below = max(row_depth("nfet", dumps, FINGER, 0.3, **dump_options),
                row_depth("nfet", switches_n, FINGER, 0.15, **switch_n_options),
                row_depth("nfet", buffer_n, 1, 0.15, **buffer_n_options) - 4)
    row_base = snap(STRAP_WIDTH + 0.5 + below)

    # nmos band, diffusion tops aligned so the tap strips join. The switch rows' tracks run on
    # east of them, where their risers find room among those of the other rows.
    left = 2.0
    riser_room = RISER + RISER_SPACE
    dump_row = spanning_row(cell, "nfet", dumps, FINGER, 0.3, left, row_base, **dump_options)
    switch_n_row = spanning_row(cell, "nfet", switches_n, FINGER, 0.15, dump_row.tap.box[2] + 1.0, row_base,
                                reach=4 * riser_room, **switch_n_options)
    buffer_n_row = spanning_row(cell, "nfet", buffer_n, 1, 0.15, switch_n_row.tap.box[2] + 4 * riser_room + 1.0,
                                row_base + 4, reach=2 * riser_room, **buffer_n_options)
    nmos_rows = (dump_row, switch_n_row, buffer_n_row)
    for west, east in zip(nmos_rows, nmos_rows[1:]):
        tap_strip(cell, west.tap.box[2], east.tap.box[0], west.tap.box[1], "p", pads=False)

    # channel
    channel_nets = ["range", "range_n", "range_on", "dump_gate"] + vbn_b + ib
    lane_y = {}
    edge = snap(max(r.box[3] for r in nmos_rows) + 0.6)
    for net in channel_nets:
        lane_y[net] = snap(edge + LINK / 2)
        edge = snap(edge + LINK + 0.28)

    # pmos band in its own n-well and n-tap ring. The pin's pull-up and keeper are drawn in the
    # enable block, beside the pin and en_n.
    well_bottom = snap(edge + 0.3)
    ring_bottom = snap(well_bottom + WELL_MARGIN)
    ring_x0 = snap(left - 0.5)
    pmos_base = snap(ring_bottom + RING_WIDTH + 0.8 + row_depth("pfet", switches_p, FINGER, 0.15,
                                                                   **switch_p_options))
    switch_p_row = spanning_row(cell, "pfet", switches_p, FINGER, 0.15, ring_x0 + RING_WIDTH, pmos_base,
                                reach=24 * riser_room, **switch_p_options)
    buffer_p_row = spanning_row(cell, "pfet", buffer_p, 2, 0.15, switch_p_row.tap.box[2] + 24 * riser_room + 1.0,
                                pmos_base + 3, **buffer_p_options)
    pmos_rows = (switch_p_row, buffer_p_row)
    for west, east in zip(pmos_rows, pmos_rows[1:]):
        tap_strip(cell, west.tap.box[2], east.tap.box[0], west.tap.box[1], "n", pads=False)
    ring_x1 = snap(buffer_p_row.tap.box[2] + RING_WIDTH)
    ring_top = snap(max(r.box[3] for r in pmos_rows) + 0.6 + RING_WIDTH)
    nwell(cell, ring_x0 - WELL_MARGIN, well_bottom, ring_x1 + WELL_MARGIN, ring_top + WELL_MARGIN)
    tap_ring(cell, ring_x0, ring_bottom, ring_x1, ring_top, "n", width=RING_WIDTH)
    via(cell, "met1", ring_x0, ring_top - RING_WIDTH, ring_x1, ring_top)

    width = snap(max(buffer_n_row.box[2], ring_x1 + WELL_MARGIN) + 1.0 + RING_WIDTH + 0.25)
    height = snap(ring_top + WELL_MARGIN + 0.5 + RING_WIDTH + 0.25)
    ports, buses = power_frame(cell, width, height, snap(ring_top - RING_WIDTH - 0.05), labels,
                               vss_current=CELLS * OUTPUT)

    # range reaches the west edge, vbn_b and ib the east edge
    reach = {"range": (0, width - 2.0), **{net: (left, width) for net in vbn_b + ib}}
    channel = {net: lane(cell, net, lane_y[net], *reach.get(net, (left, width - 2.0)),
                         current=OUTPUT if net in ib else 0.0)
               for net in channel_nets}

    # rows to the channel and to the straps
    for row, nets in ((dump_row, ib + ["dump_gate"]),
                      (switch_n_row, vbn_b + ib + ["dump_gate", "range_on", "range_n"]),
                      (buffer_n_row, ["range_n", "range_on", "range"] + vbn_b + ["dump_gate"]),
                      (switch_p_row, vbn_b + ib + ["dump_gate", "range_on", "range_n"]),
                      (buffer_p_row, ["range_n", "range_on", "range"])):
        for net in nets:
            tracks = [row.tracks[net], channel[net]]
            if gate_side(net) in row.tracks:
                tracks.append(row.tracks[gate_side(net)])
            current = OUTPUT if row is dump_row and net in ib else 0.0
            riser(cell, risers, tracks, row.tap.box[0], width, current=current)
    for row in (dump_row, buffer_n_row):
        riser(cell, risers, [row.tracks["vss"]], row.tap.box[0], row.tap.box[2], low=0,
              current=CELLS * OUTPUT if row is dump_row else 0.0)
    riser(cell, risers, [buffer_p_row.tracks["vdd"]], buffer_p_row.tap.box[0], buffer_p_row.tap.box[2], high=height)

    # antenna diode in the gap west of the nmos buffer, contacted to the lane itself. magic's
    # check missed it on the nmos buffer's own track, because at the met2 step it follows the
    # pfet buffer's gate no further than the lane.
    antenna_diode(cell, snap((switch_n_row.box[2] + buffer_n_row.tap.box[0]) / 2), channel["range"])

    pin = channel["range"]
    ports["range"] = Pin("met2", port(cell, "range", "met2", 0, pin.y0, 1.0, pin.y1, label=labels))
    for net in vbn_b + ib:
        track = channel[net]
        ports[net] = Pin("met2", port(cell, net, "met2", width - 1.0, track.y0, width, track.y1, label=labels))
    return Tile(cell, width, height, ports, buses)


ANTENNA_DIODE = (1.0, 0.5)


def antenna_diode(cell, x, track):
    """n+ diode in the substrate under a met2 track, centred on x and contacted straight up to the track."""
    width, height = ANTENNA_DIODE
    x0, y0, x1, y1 = rect(cell, "diff", x - width / 2, track.y - height / 2, x + width / 2, track.y + height / 2)
    rect(cell, "diode", x0, y0, x1, y1)
    rect(cell, "nsdm", x0 - IMPLANT_MARGIN, y0 - IMPLANT_MARGIN, x1 + IMPLANT_MARGIN, y1 + IMPLANT_MARGIN)
    contacts = cut_array(cell, "licon", x0 + 0.06, track.y - LICON / 2, x1 - 0.06, track.y + LICON / 2, LICON,
                         LICON_SPACE)
    reach = (contacts * (LICON + LICON_SPACE) - LICON_SPACE) / 2 + 0.08
    rect(cell, "li1", x - reach, track.y - LICON / 2, x + reach, track.y + LICON / 2)
    rect(cell, "mcon", x - 0.085, track.y - 0.085, x + 0.085, track.y + 0.085)
    rect(cell, "met1", x - track.width / 2, track.y0, x + track.width / 2, track.y1)
    via(cell, "met1", x - track.width / 2, track.y0, x + track.width / 2, track.y1)


# enable block

RAMP_CAP = 35.0
CAP_CLEARANCE = 1.6  # met3 of other nets from capm, over Magic's 1.34 (capm.11)


def enable_block(library, width, height, range_y, drops, name="dda_enable", labels=True):
    """Draw the enable input, the power-down timing and the range pin's weak devices.

    The block fills the room west of the range switch and north of the bias, with the switch's
    height. range_y is the centre of the switch's range lane, which the block carries from its
    west edge round the ramp capacitor to its east edge, and drops maps loop_off, loop_off_n and
    ramp to the x of the bias's met4 drops, which the block meets on its south edge.
    """
    cell = library.new_cell(name)
    TABLE.block = name
    risers = []

    # ramp capacitor at the east end, with nothing under it (capm.10)
    cap_x = snap(width - RING_WIDTH - 1.9 - RAMP_CAP)
    cap_y = snap((height - RAMP_CAP) / 2)
    detour_x = snap(cap_x - 0.9)
    limit = snap(cap_x - CAP_CLEARANCE - RISER)
    if max(drops.values()) + RISER > limit:
        raise ValueError("the bias's drops land under the ramp capacitor")

    # channel of lanes, with range on the switch's range lane and enable beside it
    channel_nets = ["enable", "en_n", "range", "en", "ramp", "loop_off_n", "loop_off"]
    first = range_y - channel_nets.index("range") * (LINK + TRACK_SPACE)
    lane_y = {net: snap(first + k * (LINK + TRACK_SPACE)) for k, net in enumerate(channel_nets)}

    # row plans: inverters, ramp switch, loop inverter and the enable pull-down in the nmos band,
    # and inverters, ramp charger, range pull-up and keeper in the pmos band
    nmos_plans = [
        (1, 0.15, [["en_n", "enable", "vss", gate_side("en_n"), "en"], ["loop_off", "loop_off_n", "vss"]],
         dict(sd_order=["vss", "en_n", "en", "loop_off"], gate_order=["enable", gate_side("en_n"), "loop_off_n"])),
        (2, 0.15, [["ramp", "en", "vss"]], dict(sd_order=["vss", "ramp"])),
        (0.42, 2, [["loop_off_n", "ramp", "vss"]], dict(sd_order=["vss", "loop_off_n"])),
        (0.42, 8, [["enable", "vdd", "vss"]], dict(sd_order=["vss", "enable"], dummies=False)),
    ]
    pmos_plans = [
        (2, 0.15, [["en_n", "enable", "vdd", gate_side("en_n"), "en"],
                   ["loop_off_n", "ramp", "vdd", gate_side("loop_off_n"), "loop_off"]],
         dict(sd_order=["vdd", "en_n", "en", "loop_off_n", "loop_off"],
              gate_order=["enable", gate_side("en_n"), "ramp", gate_side("loop_off_n")])),
        (0.42, 8, [["ramp", "en", "vdd"]], dict(sd_order=["vdd", "ramp"], dummies=False)),
        (0.42, 4, [["vdd", "en_n", "range"]], dict(sd_order=["vdd", "range"], dummies=False)),
        (0.42, 8, [["range", "vss", "keep1", "vss", "keep2", "vss", "vdd"]],
         dict(sd_order=["vdd", "range"], dummies=False, local_nets=("keep1", "keep2"))),
    ]

    def compact(options, islands, x0, x1):
        """Options of a long-channel row without tap strip or dummies, its tracks from x0 to x1."""
        nets = {net for island in islands for net in island} - set(options.get("local_nets", ()))
        return dict(options, tap=False, dummies=False, widths={net: LINK for net in nets},
                    track_span={net: (x0, x1) for net in nets})

    def band(device, plans, tap_net, top=None, bottom=None):
        """Rows side by side from the west, diffusion tops aligned so that the tap strips join.

        A row of long channels takes no tap strip, because its strip would reach a whole finger
        beyond each end, and the well or substrate is tied by the rings and the other rows.
        """
        placed = []
        left = 2.0
        for w, l, islands, options in plans:
            if options.get("dummies", True):
                reach = snap(len({net for island in islands for net in island}) * (RISER + RISER_SPACE))
                placed.append((w, l, islands, dict(options, tap_net=tap_net, reach=reach), left))
                extent = row_length(islands, l) + 2 * (row_pitch(l) + TAP_EXTEND) + l + reach
            else:
                extent = row_length(islands, l) + 2.0
                placed.append((w, l, islands, compact(options, islands, left, left + extent), left))
            left = snap(left + extent + 1.0)
        extents = [row_extent(device, islands, w, l, **dict({"widths": {net: LINK for island in islands
                                                                         for net in island}},
                                                             **{k: v for k, v in options.items() if k != "reach"}))
                   for w, l, islands, options, _ in placed]
        if top is not None:
            diffusion_top = snap(top - max(above - w for (below, above), (w, *_) in zip(extents, placed)))
        else:
            diffusion_top = snap(bottom + max(below + w for (below, above), (w, *_) in zip(extents, placed)))
        rows = []
        for w, l, islands, options, x in placed:
            if options.get("tap", True):
                rows.append(spanning_row(cell, device, islands, w, l, x, snap(diffusion_top - w), **options))
            else:
                rows.append(mos_row(cell, device, islands, w, l, snap(x + 1.0), snap(diffusion_top - w), **options))
                rows[-1].tap = Tap((x, 0, snap(x + row_length(islands, l) + 2.0), 0))
        kind = "n" if device == "pfet" else "p"
        tapped = [row for row, (*_, options, _) in zip(rows, placed) if options.get("tap", True)]
        for west, east in zip(tapped, tapped[1:]):
            tap_strip(cell, west.tap.box[2], east.tap.box[0], west.tap.box[1], kind, pads=False)
        if max(row.tap.box[2] for row in rows) > limit:
            raise ValueError(f"the enable block's {device} rows run under the ramp capacitor")
        return rows

    nmos_rows = band("nfet", nmos_plans, "vss", top=lane_y["enable"] - LINK / 2 - 0.6)
    if min(row.box[1] for row in nmos_rows) < STRAP_WIDTH + 0.5:
        raise ValueError("the enable block's nmos rows run into the vss strap")

    # pmos band in its own n-well and n-tap ring, under the vdd strap
    well_bottom = snap(lane_y["loop_off"] + LINK / 2 + 0.3)
    ring_bottom = snap(well_bottom + WELL_MARGIN)
    ring_x0 = 1.5
    ring_top = snap(height - WELL_MARGIN - 0.5 - RING_WIDTH - 0.25)
    pmos_rows = band("pfet", pmos_plans, "vdd", bottom=ring_bottom + RING_WIDTH + 0.8)
    if max(row.box[3] for row in pmos_rows) + 0.6 > ring_top - RING_WIDTH:
        raise ValueError("the enable block's pmos rows run into the vdd strap")
    ring_x1 = snap(pmos_rows[-1].tap.box[2] + RING_WIDTH)
    nwell(cell, ring_x0 - WELL_MARGIN, well_bottom, ring_x1 + WELL_MARGIN, ring_top + WELL_MARGIN)
    tap_ring(cell, ring_x0, ring_bottom, ring_x1, ring_top, "n", width=RING_WIDTH)
    via(cell, "met1", ring_x0, ring_top - RING_WIDTH, ring_x1, ring_top)
    ports, buses = power_frame(cell, width, height, snap(ring_top - RING_WIDTH - 0.05), labels)

    # lanes: enable from the west edge, range to the detour, the drops' nets on to their drops
    rows_east = max(row.tap.box[2] for row in nmos_rows + pmos_rows)
    channel = {}
    for net in channel_nets:
        x0 = 0 if net in ("enable", "range") else 2.0
        x1 = detour_x + LINK / 2 if net == "range" else max(rows_east, drops.get(net, 0) + RISER)
        channel[net] = lane(cell, net, lane_y[net], x0, x1)

    # range round the capacitor, down its west side, east along its south side and up its east side
    detour_y = snap(STRAP_WIDTH + TRACK_SPACE + LINK / 2)
    east_x = snap(width - 1.0)
    range_lane = channel["range"]
    rect(cell, "met2", detour_x - LINK / 2, detour_y - LINK / 2, detour_x + LINK / 2, range_lane.y1)
    rect(cell, "met2", detour_x - LINK / 2, detour_y - LINK / 2, east_x + LINK / 2, detour_y + LINK / 2)
    rect(cell, "met2", east_x - LINK / 2, detour_y - LINK / 2, east_x + LINK / 2, range_lane.y1)
    ports["range.east"] = Pin("met2", rect(cell, "met2", east_x - LINK / 2, range_lane.y0, width, range_lane.y1))

    # capacitor: bottom plate on the vss strap, top plate reached on met4 from the ramp drop
    capacitor = mim_cap(cell, cap_x, cap_y, RAMP_CAP, RAMP_CAP)
    rect(cell, "met3", capacitor.bottom[0], STRAP_WIDTH - 0.5, capacitor.bottom[2], capacitor.bottom[1])

    # drops: a via stack on each lane and met4 down to the south edge, placed before the risers
    for net, x in drops.items():
        track = channel[net]
        rect(cell, "met3", x - RISER / 2, track.y0 - 0.1, x + RISER / 2, track.y1 + 0.1)
        via(cell, "met2", x - RISER / 2, track.y0, x + RISER / 2, track.y1)
        via(cell, "met3", x - RISER / 2, track.y0, x + RISER / 2, track.y1)
        rect(cell, "met4", x - RISER / 2, 0, x + RISER / 2, track.y1)
        risers.append((x, RISER, track.y0 - 0.1, track.y1 + 0.1))
        ports[net] = Pin("met4", (snap(x - RISER / 2), 0.0, snap(x + RISER / 2), 1.0))
    ramp = channel["ramp"]
    rect(cell, "met4", drops["ramp"] - RISER / 2, ramp.y0, capacitor.top[0] + 1.0, ramp.y1)

    # rows to the channel and to the straps
    joins = [(nmos_rows[0], ["en_n", "en", "loop_off", "enable", "loop_off_n"]), (nmos_rows[1], ["ramp", "en"]),
             (nmos_rows[2], ["loop_off_n", "ramp"]), (nmos_rows[3], ["enable"]),
             (pmos_rows[0], ["en_n", "en", "loop_off_n", "loop_off", "enable", "ramp"]),
             (pmos_rows[1], ["ramp", "en"]), (pmos_rows[2], ["range", "en_n"]), (pmos_rows[3], ["range"])]
    for row, nets in joins:
        for net in nets:
            tracks = [row.tracks[net], channel[net]]
            if gate_side(net) in row.tracks:
                tracks.append(row.tracks[gate_side(net)])
            riser(cell, risers, tracks, row.tap.box[0], limit)
    for row in nmos_rows:
        riser(cell, risers, [row.tracks["vss"]], row.tap.box[0], row.tap.box[2], low=0)
    for row in pmos_rows:
        riser(cell, risers, [row.tracks["vdd"]], row.tap.box[0], row.tap.box[2], high=height)
    riser(cell, risers, [nmos_rows[3].tracks["vdd"]], nmos_rows[3].tap.box[0], limit, high=height)
    riser(cell, risers, [pmos_rows[3].tracks["vss"]], pmos_rows[3].tap.box[0], limit, low=0)

    # antenna diode near the pin, contacted to the enable lane itself, as on the range pin
    antenna_diode(cell, 3.0, channel["enable"])

    for net in ("enable", "range"):
        track = channel[net]
        ports[net] = Pin("met2", port(cell, net, "met2", 0, track.y0, 1.0, track.y1, label=labels))
    return Tile(cell, width, height, ports, buses)


# core

CELLS = 4
BAND_NETS = [f"{name}{k}" for k in range(1, CELLS + 1) for name in ("ia", "ib", "vbn_b")]  # lanes, south to north
CHANNEL_NETS = ["vss", "vg", "vcas"] + BAND_NETS  # riser order, west to east
CHANNEL_PITCH = 1.0
SOUTH_RAIL = 2.5  # vss on met3 along the south edge, from the bias to the first tile
BAND_BASE = 3.0
BAND_PITCH = LINK + 0.28
VSS_RISERS = (-14.0, 14.0)  # x offsets from a tile's axis of the risers down to its vss pin
VSS_RISER = 5.0
VSS_PIN = 2.0
VSS_DROP = 10.0  # mV at 85 C between the bias's vss reference and any tile's tail sources
PROBES = ["start_source", "ref_top", "ref_drain"]

# vss drop
# Every tile drops its current down two met3 risers to a vss pin of its own, and the bias's
# strap is its own pin, so the bias's vss reference and a tile's tail sources differ by the
# drops to their own pins. At 85 C and the kit's high-resistance corner the tech LEF's sheets
# become 0.125 x 1.17 x 1.16 = 0.170 ohm/sq for met2 and 0.047 x 1.19 x 1.19 = 0.066 ohm/sq
# for met3, and a via2 cut 3.41 x 1.10 x 2.35 = 8.8 ohm. Then
#   bus: 4 um of met2 beside 3 um of met3, 1 / (4 / 0.170 + 3 / 0.066) = 0.0146 ohm/um
#   along the bus: 13.6 mA over the 88.4 um tail row is 0.154 mA/um, and each riser takes half
#     a row, 6.8 mA, from at most 27.7 um away, 0.154 x 0.0146 x 27.7^2 / 2 = 0.86 mV
#   track to doubling: 483 via2 under the 1.5 mA that met2 carries there, 0.03 mV
#   down a riser: 20.7 um of 5 um met3, 6.8 x 0.066 x 20.7 / 5 = 1.87 mV
#   in the bias: the replica's 1 um riser of 10.7 um and its 4 via2 at 0.39 mA, 0.28 + 0.85 = 1.13 mV
# which is 3.9 mV against the 10 mV limit. tile_vss_drop() and the bias repeat this from the
# drawing, and dda_core() refuses a drawing over the limit.


def tile_vss_drop(row, bus, riser_length, factors):
    """Rise (mV) of a tile's tail sources over its vss pin, and the current of one riser.

    The tail row's current enters the bus evenly along the row and flows to the nearest riser
    edge. The bus is the met2 track and its met3 doubling, joined by via2 along their length,
    in parallel; each riser is met3 straight down to the pin.
    """
    x0, x1 = row
    per_um = TILE_CURRENT / (x1 - x0)
    edges = sorted(AXIS + offset for offset in VSS_RISERS)
    bounds = [x0] + [(a + b) / 2 for a, b in zip(edges, edges[1:])] + [x1]
    sheet = {layer: TABLE.resistances[layer] * factors[layer][0] * factors[layer][1] for layer in ("met2", "met3")}
    ohm_per_um = 1 / (bus.widths["met2"] / sheet["met2"] + bus.widths["met3"] / sheet["met3"])
    along, riser_current, reach = 0.0, 0.0, 0.0
    for centre, low, high in zip(edges, bounds, bounds[1:]):
        riser_current = max(riser_current, per_um * (high - low))
        for length in (centre - VSS_RISER / 2 - low, high - centre - VSS_RISER / 2):
            reach = max(reach, length)
            along = max(along, per_um * ohm_per_um * length ** 2 / 2)
    down = wire_drop("met3", riser_length, VSS_RISER, riser_current, factors)
    cuts = cut_count(reach, 0.2, 0.2) * cut_count(bus.widths["met3"] - 0.17, 0.2, 0.2)
    share = (bus.widths["met2"] / sheet["met2"]) * ohm_per_um
    through = via_drop("via2", cuts, share * per_um * reach, factors)
    TABLE.carry("vss", "met2", bus.widths["met2"], share * per_um * reach)
    TABLE.carry("vss", "met3", bus.widths["met3"], (1 - share) * per_um * reach)
    TABLE.carry("vss", "via2", cuts, share * per_um * reach)
    return {"along the bus": along, "through the via2": through, "down the riser": down}, riser_current


def dda_core(library):
    """Place the bias, the range switch, the enable block and four tiles, join them and label the core's pins."""
    tile = gain_cell(library, labels=False)
    bias, probes = bias_block(library, labels=False)
    switch = range_block(library, labels=False)
    switch_x = snap(bias.width - switch.width)
    switch_y = snap(bias.height + 1.5)
    vdd_x = snap(switch_x - 6.0)
    drops = {net: snap((bias.ports[net].box[0] + bias.ports[net].box[2]) / 2) for net in PD_DROPS}
    enable = enable_block(library, snap(vdd_x - 1.5), switch.height, (switch.ports["range"].box[1]
                                                                       + switch.ports["range"].box[3]) / 2,
                          drops, labels=False)
    core = library.new_cell("dda_core")
    TABLE.block = "dda_core"

    # placement: bias at the origin, range switch on it flush east with the enable block west of
    # it, a riser channel, then the tiles north of a band of lanes
    band_y = {net: snap(BAND_BASE + LINK / 2 + BAND_PITCH * k) for k, net in enumerate(BAND_NETS)}
    tiles_y = snap(max(band_y.values()) + LINK / 2 + 0.6)
    riser_x = {net: snap(bias.width + 2.0 + CHANNEL_PITCH * k) for k, net in enumerate(CHANNEL_NETS)}
    tiles_x = snap(riser_x[CHANNEL_NETS[-1]] + 2.0)
    core.add(gdstk.Reference(bias.cell, (0, 0)))
    core.add(gdstk.Reference(switch.cell, (switch_x, switch_y)))
    core.add(gdstk.Reference(enable.cell, (0, switch_y)))
    for k in range(CELLS):
        core.add(gdstk.Reference(tile.cell, (tiles_x + k * TILE_WIDTH, tiles_y)))

    def bias_pin(net):
        return bias.ports[net].box

    def switch_pin(net):
        x0, y0, x1, y1 = switch.ports[net].box
        return (x0 + switch_x, y0 + switch_y, x1 + switch_x, y1 + switch_y)

    def in_tile(k, box):
        left = tiles_x + k * TILE_WIDTH
        return (snap(left + box[0]), snap(tiles_y + box[1]), snap(left + box[2]), snap(tiles_y + box[3]))

    def tile_bus(net):
        bus = tile.buses[net]
        half = bus.widths["met2"] / 2
        return (tiles_x, snap(tiles_y + bus.y - half), tiles_x + 1.0, snap(tiles_y + bus.y + half))

    def landings(net):
        """The tile's met3 landing spots of a band net, in tile K's frame."""
        name, k = net.rstrip("1234"), int(net[-1]) - 1
        return [in_tile(k, pin.box) for key, pin in tile.ports.items() if key.split(".")[0] == name]

    # channel: met2 lanes from the block edges to one met3 riser a net, then on to the tile buses
    # or along the band to the tiles
    ends = {"vss": [switch_pin("vss")], "vg": [bias_pin("vg")], "vcas": [bias_pin("vcas"), tile_bus("vcas")]}
    for k in range(1, CELLS + 1):
        ends[f"ia{k}"] = [bias_pin(f"ia{k}")]
        ends[f"ib{k}"] = [bias_pin(f"ib{k}"), switch_pin(f"ib{k}")]
        ends[f"vbn_b{k}"] = [switch_pin(f"vbn_b{k}")]
    currents = {net: OUTPUT for net in BAND_NETS if not net.startswith("vbn_b")}
    currents["vss"] = CELLS * OUTPUT
    placed = []
    band = {}
    for net, boxes in ends.items():
        x = riser_x[net]
        lanes = []
        for box in boxes:
            x0, x1 = (box[2] - 0.5, x + RISER) if box[0] < x else (x - RISER, box[0] + 0.5)
            lanes.append(lane(core, net, (box[1] + box[3]) / 2, x0, x1, box[3] - box[1], currents.get(net, 0.0)))
        low = None
        if net in band_y:
            band[net] = lane(core, net, band_y[net], x - RISER, max(box[2] for box in landings(net)) + 0.5,
                             current=currents.get(net, 0.0))
            lanes.append(band[net])
        elif net in ("vss", "vg"):
            low = 0.0
        riser(core, placed, lanes, x - RISER / 2, x + RISER / 2, low=low, current=currents.get(net, 0.0))

    # supplies of the bias, the range switch and the enable block. The enable block's vss strap
    # passes under the vdd riser on met2 to the switch's.
    vdd = bias.buses["vdd"]
    rect(core, "met3", vdd_x - 1.0, bias.height - 1.0, vdd_x + 1.0, switch_y + switch.height)
    rect(core, "met3", vdd_x - 1.0, switch_pin("vdd")[1], switch_x + 1.0, switch_pin("vdd")[3])
    rect(core, "met3", enable.width - 1.0, switch_pin("vdd")[1], vdd_x, switch_pin("vdd")[3])
    rect(core, "met2", enable.width - 1.0, switch_y, switch_x + 1.0, switch_y + STRAP_WIDTH)

    # the bias's power-down nets from the enable block on met4
    for net, x in drops.items():
        rect(core, "met4", x - RISER / 2, bias.height - 1.0, x + RISER / 2, switch_y + 1.0)

    # vss: a rail along the south edge and a riser into the first tile's bus join the bias's pin
    # to the tiles. They carry little while every pin is grounded, and are sized for a whole
    # tile's current all the same.
    vss_bus = tile.buses["vss"]
    doubling = (snap(tiles_y + vss_bus.y - vss_bus.widths["met3"] / 2),
                snap(tiles_y + vss_bus.y + vss_bus.widths["met3"] / 2))
    vg_x = riser_x["vg"]
    gap = RISER / 2 + 0.3
    rail_riser = (tiles_x + 1.5, tiles_x + 4.5)
    rect(core, "met3", bias.width - 1.0, 0, vg_x - gap, SOUTH_RAIL)
    rect(core, "met3", vg_x + gap, 0, rail_riser[1], SOUTH_RAIL)
    rect(core, "met3", rail_riser[0], 0, rail_riser[1], doubling[1])
    TABLE.carry("vss", "met3", SOUTH_RAIL, TILE_CURRENT)
    TABLE.carry("vss", "met3", rail_riser[1] - rail_riser[0], TILE_CURRENT)

    # the rail crosses the vg pin on met4
    rect(core, "met4", vg_x - gap - SOUTH_RAIL, 0, vg_x + gap + SOUTH_RAIL, SOUTH_RAIL)
    TABLE.carry("vss", "met4", SOUTH_RAIL, TILE_CURRENT)
    for x0 in (vg_x - gap - SOUTH_RAIL, vg_x + gap):
        TABLE.carry("vss", "via3", via(core, "met3", x0, 0, x0 + SOUTH_RAIL, SOUTH_RAIL), TILE_CURRENT)

    # each tile's risers and pin
    drop, riser_current = tile_vss_drop(tile.row, vss_bus, doubling[0] - VSS_PIN / 2, hot_factors())
    drop["in the bias"] = bias.drop
    if sum(drop.values()) > VSS_DROP:
        raise ValueError(f"vss between the bias and a tile moves {sum(drop.values()):.1f} mV, over {VSS_DROP} mV")
    for k in range(CELLS):
        centre = tiles_x + k * TILE_WIDTH + AXIS
        for offset in VSS_RISERS:
            x = centre + offset
            rect(core, "met3", x - VSS_RISER / 2, 0, x + VSS_RISER / 2, doubling[1])
            placed.append((x, VSS_RISER, 0, doubling[1]))
        TABLE.carry("vss", "met3", VSS_RISER, riser_current)
        port(core, "vss", "met3", centre + min(VSS_RISERS) - VSS_RISER / 2, 0,
             centre + max(VSS_RISERS) + VSS_RISER / 2, VSS_PIN)

    # band nets up into each tile at their own landings
    for net, track in band.items():
        for box in landings(net):
            riser(core, placed, [track], box[0], box[2], high=box[3], current=currents.get(net, 0.0), width=0.4)

    # mim bypasses beside every tile, bottom plates on the tiles' vss met3
    for k in range(CELLS):
        left = tiles_x + k * TILE_WIDTH
        for net, offset in BYPASS_X.items():
            x = left + offset
            capacitor = mim_cap(core, x, tiles_y + BYPASS_Y, BYPASS, BYPASS)
            rect(core, "met3", capacitor.bottom[0], doubling[1] - 0.5, capacitor.bottom[2], capacitor.bottom[1])
            bus = tile.buses[net]
            half = bus.widths["met2"] / 2
            bus_y = tiles_y + bus.y
            middle = x + BYPASS / 2
            plate_edge = capacitor.top[1] + 1.0 if bus.y < BYPASS_Y else capacitor.top[3] - 1.0
            rect(core, "met4", middle - BYPASS_DROP, plate_edge, middle + BYPASS_DROP, bus_y)
            via_stack(core, middle - BYPASS_DROP, bus_y - half, middle + BYPASS_DROP, bus_y + half, "met2", "met4")

    # pins: supplies and bias levels at the west, rf taps on the tiles' edges, the gate taps
    # carried down across the band to the south edge
    port(core, "vdd", "met3", 0, vdd.y - vdd.widths["met3"] / 2, 1.0, vdd.y + vdd.widths["met3"] / 2)
    port(core, "vss", "met3", 0, 0, bias.width, bias.buses["vss"].widths["met3"])
    east = tiles_x + CELLS * TILE_WIDTH
    port(core, "vss", "met3", east - 1.0, doubling[0], east, doubling[1])
    port(core, "vg", "met3", vg_x - RISER / 2, 0, vg_x + RISER / 2, 1.0)
    range_pin = switch_pin("range")
    rect(core, "met2", enable.width - 1.0, range_pin[1], range_pin[2], range_pin[3])
    port(core, "range", "met2", 0, range_pin[1], 1.0, range_pin[3])
    enable_pin = enable.ports["enable"].box
    port(core, "enable", "met2", 0, switch_y + enable_pin[1], 1.0, switch_y + enable_pin[3])
    for k in range(CELLS):
        for name, pin in tile.ports.items():
            if name[0] in "gd" and len(name) == 2:
                x0, y0, x1, y1 = in_tile(k, pin.box)
                if name[0] == "g":
                    rect(core, "met4", x0, 0, x1, y1)
                    y0, y1 = 0, 1.0
                port(core, f"{name[0]}{k + 1}{name[1]}", pin.layer, x0, y0, x1, y1)

    # nets that benches probe, labelled in the top cell where the blocks draw them
    for net in PROBES:
        x0, y0, x1, y1 = probes[net].box
        port(core, net, "met2", x0, y0, x1, y1)
    for k in range(CELLS):
        port(core, f"vbn_a{k + 1}", "met2", *in_tile(k, tile.ports["vbn_a"].box))
        port(core, f"vbn_b{k + 1}", "met3", *in_tile(k, tile.ports["vbn_b"].box))
    gate = {corner: gate_resistance(tile.gate, tiles_y + tile.gate["south"].y, corner) for corner in ("typical", "high")}
    return core, drop, gate


def simulated_rgate(path=Path(__file__).resolve().parent.parent / "spice" / "dda.spice"):
    match = re.search(r"^\.param rgate=([0-9.]+)\s*$", path.read_text(), re.MULTILINE)
    if not match:
        raise ValueError(f"{path} gives no rgate")
    return float(match.group(1))


def gate_lines(gate):
    typical = gate["typical"]

    def terms(side):
        return ", ".join(f"{name} {value:.2f}" for name, value in typical[side].items())

    yield (f"gate resistance of a tap, typical: fingers {typical['fingers']:.2f} ohm in parallel, "
           f"south {typical['rs']:.2f} ohm ({terms('south')})")
    yield f"  north {typical['rn']:.2f} ohm ({terms('north')})"
    yield (f"  both ends {typical['both ends']:.2f} ohm with {typical['share']:.3f} from the south, met4 to the pin "
           f"{typical['tap']:.2f} ohm, {typical['total']:.2f} ohm in all; {gate['high']['total']:.2f} ohm at the "
           f"wire models' high-resistance corner")


def main():
    library = gdstk.Library()
    _, drop, gate = dda_core(library)
    rgate = simulated_rgate()
    if abs(rgate - gate["typical"]["total"]) > 0.05:
        raise ValueError(f"rgate is {rgate:g} ohm in spice/dda.spice, but the drawing gives "
                         f"{gate['typical']['total']:.2f} ohm a tap")
    output = Path(__file__).resolve().parent.parent / "build" / "gds" / "dda_core.gds"
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)
    for line in TABLE.lines():
        print(line)
    print("vss drop at 85 C and high metal resistance: "
          + ", ".join(f"{value:.2f} mV {term}" for term, value in drop.items())
          + f", {sum(drop.values()):.2f} mV in all against {VSS_DROP:g} mV")
    for line in gate_lines(gate):
        print(line)


if __name__ == "__main__":
    main()
