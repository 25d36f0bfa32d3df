import math
from dataclasses import dataclass, field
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
CURRENT_DENSITY = 1.0  # mA per um of met1 or met2 width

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


def via_stack(cell, x0, y0, x1, y1, bottom="met1", top="met4"):
    """Metal on every level from bottom to top over one box, joined by via arrays."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in levels:
        rect(cell, metal, x0, y0, x1, y1)
    for metal in levels[:-1]:
        via(cell, metal, x0, y0, x1, y1)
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


def track_width(current):
    return max(TRACK_MIN, math.ceil(current / CURRENT_DENSITY / 0.01 - 1e-9) * 0.01)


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
    row = mos_row(scratch, device, islands, w, l, 0, 0, **options)
    return -row.box[1], row.box[3]


def mos_row(cell, device, islands, w, l, x, y, sd_side="north", currents=None,
            sd_order=None, gate_order=None, tap=True, tap_net=None, track_span=None,
            island_pitches=2, tap_extend=1.2, dummies=True, strap=STRAP, first_tier=0):
    """Multi-finger nfet or pfet row.

    islands is a list of [sd, gate, sd, ..., sd] net sequences. x is the centre of the
    first S/D column and y the south edge of the diffusion. S/D tracks (met2) lie on
    sd_side and gate tracks on the other side, one track per net in the given order,
    nearest first. currents (mA) sets track widths, and track_span maps a net to an x
    range that its track must cover. tap draws a tap strip between the diffusion and the
    S/D tracks, a p-tap for an nfet or an n-tap in an n-well for a pfet, and the columns
    of tap_net contact it too. dummies draws a poly stripe, with no diffusion under it,
    at each row end and in each gap between islands.

    The nearest gate track covers the gate heads, so its net needs no gate straps. S/D
    straps end two via rows inside their own track, to keep neighbouring straps from
    running side by side further than needed. Where neighbouring gate heads would clash
    they alternate between two tiers, starting with first_tier (0, next to the
    diffusion, or 1), so a mirrored row can match its twin.
    """
    currents = currents or {}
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
    gates = []
    dummy_positions = []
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
            else:
                gates.append((snap(position - pitch / 2), net))
            if k % 2 == 0 and k < len(island) - 1:
                position += pitch
        end = position
        edge = LICON / 2 + DIFF_AROUND_LICON
        put("diff", start - edge, 0, end + edge, w)
        position += pitch * island_pitches
    last_column = columns[-1][0]
    dummy_positions.append(last_column + pitch)
    row_x0 = snap(x - pitch - l / 2)
    row_x1 = snap(last_column + pitch + l / 2)

    # implant and well
    implant = "psdm" if pfet else "nsdm"
    sd_implant_edge = (TAP_GAP / 2) if tap else IMPLANT_MARGIN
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
    for cx, net in columns:
        for i in range(count):
            v = licon_low + i * (LICON + LICON_SPACE)
            put("licon", cx - LICON / 2, v, cx + LICON / 2, v + LICON)
        put("li1", cx - LICON / 2, li_low, cx + LICON / 2, li_high)
        for i in range(mcon_count):
            v = mcon_low + i * 0.36
            put("mcon", cx - 0.085, v, cx + 0.085, v + 0.17)

    # gate fingers, heads in one tier or, where neighbours would clash, two
    head_width = max(l, HEAD_MIN_WIDTH)
    tiers = 1 if pitch - head_width >= POLY_SPACE else 2
    head_licons = cut_count(head_width - 0.1, LICON, LICON_SPACE)
    head_mcons = cut_count(head_width - 0.1, 0.17, 0.19)
    lowest = 0
    for index, (gx, net) in enumerate(gates):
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
    npc_top = -(HEAD_GAP + (HEAD_LENGTH - LICON) / 2) + 0.1
    npc_bottom = lowest + (HEAD_LENGTH - LICON) / 2 - 0.1
    put("npc", gates[0][0] - head_width / 2 - 0.1, npc_top, gates[-1][0] + head_width / 2 + 0.1, npc_bottom)

    # dummy stripes, tied through a head of their own to the tap strip's li1, so that they
    # never float (floating stripes also made the extracted netlist far slower to simulate)
    if dummies and not tap:
        raise ValueError("dummy stripes need the tap strip to tie them")
    for dx in dummy_positions if dummies else []:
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
        put(implant, left - IMPLANT_MARGIN, tap_y - TAP_GAP / 2, right + IMPLANT_MARGIN,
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

    def lay_tracks(order, start, direction, places, half, first_width=0.0):
        v = start
        for net in order:
            width = max(track_width(currents.get(net, 0)), first_width)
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
            tracks[net] = Track(net, "met2", snap((box[1] + box[3]) / 2), box[0], box[2], snap(box[3] - box[1]))
            v += direction * (width + TRACK_SPACE)

    # the nearest gate track lies over the heads, so that net needs no straps
    lay_tracks([n for n in sd_order if n in sd_nets], sd_start, 1, columns, strap / 2)
    gate_nets_ordered = [n for n in gate_order if n in gate_nets]
    lay_tracks(gate_nets_ordered, -HEAD_GAP, -1, gates, gate_half, first_width=-HEAD_GAP - lowest)

    def local(track):
        a = track.y0 - y if north else y + w - track.y1
        b = track.y1 - y if north else y + w - track.y0
        return a, b

    # straps and vias
    for cx, net in columns:
        low, high = local(tracks[net])
        reach = min(high, low + VIA_REACH)
        put("met1", cx - strap / 2, strap_low, cx + strap / 2, reach)
        cut_array_local(put, "via1", cx - strap / 2 + 0.055, low + 0.085, cx + strap / 2 - 0.055, reach - 0.085,
                        0.15, 0.17)
    for index, (gx, net) in enumerate(gates):
        tier = (index + first_tier) % tiers
        top = -(HEAD_GAP + tier * (HEAD_LENGTH + POLY_SPACE))
        bottom = top - HEAD_LENGTH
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
    return Row(tracks, sd_nets, gate_nets, columns, gates, diffusion, box, strip, well)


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


def res_high_po(cell, x, y, w, l):
    """Straight sky130_fd_pr__res_high_po, body along y.

    (x, y) is the lower left corner of the poly, heads included. ends holds the met1
    contact of the south head and then that of the north head.
    """
    body_low = y + RES_HEAD
    body_high = body_low + l
    top = body_high + RES_HEAD
    poly = rect(cell, "poly", x, y, x + w, top)
    rect(cell, "polyres", x, body_low, x + w, body_high)
    margin = max(0.2, (1.27 - w) / 2)
    rect(cell, "rpm", x - margin, y - 0.2, x + w + margin, top + 0.2)
    rect(cell, "psdm", x - 0.2, y - 0.2, x + w + 0.2, top + 0.2)
    rect(cell, "npc", x - 0.1, y - 0.1, x + w + 0.1, top + 0.1)
    slot_width, slot_length = RES_SLOT
    slots = cut_count(w - 0.5, slot_width, RES_SLOT_PITCH - slot_width)
    first = x + w / 2 - (slots - 1) * RES_SLOT_PITCH / 2 - slot_width / 2
    ends = []
    for head_low, head_high in ((y, body_low), (body_high, top)):
        inner = body_low - 0.08 if head_high == body_low else body_high + 0.08
        outer = inner - slot_length if head_high == body_low else inner + slot_length
        for i in range(slots):
            sx = first + i * RES_SLOT_PITCH
            rect(cell, "licon", sx, inner, sx + slot_width, outer)
        rect(cell, "li1", x, head_low, x + w, head_high)
        cut_array(cell, "mcon", x + 0.03, head_low + 0.06, x + w - 0.03, head_high - 0.06, 0.17, 0.19)
        ends.append(rect(cell, "met1", x, head_low + 0.03, x + w, head_high - 0.03))
    return Resistor(ends, (snap(x - margin), snap(y - 0.2), snap(x + w + margin), snap(top + 0.2)), poly)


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


TILE_WIDTH = 200.0
AXIS = TILE_WIDTH / 2
AXIS_GAP = 8.0
FINGER = 5.0
RING_WIDTH = 0.5
ROW_GAP = 0.6
GATE_CLEARANCE = 2.0

TAIL_CURRENTS = {"vss": 4.0, "sm_a": 3.5, "sm_b": 3.5, "sc_a": 0.5, "sc_b": 0.5, "vbn_a": 0.6, "vbn_b": 0.6}
PAIR_CURRENTS = {"sm_a": 1.8, "sm_b": 1.8, "sc_a": 0.5, "sc_b": 0.5, "gp": 0.5, "gn": 0.5}
OWN_DRAIN = 1.8
CROSS_DRAIN = 0.5
CASCODE_CURRENTS = {"dp": 4.0, "dn": 4.0, "xp_a": 2.0, "xp_b": 2.0, "xn_a": 2.0, "xn_b": 2.0, "vcas": 0.6}

# x offsets from the axis of the vertical met3 links, for the west half (the east half mirrors)
SOURCE_LINKS = {"sm_a": (8, 28), "sm_b": (12, 32), "sc_a": (16,), "sc_b": (20,)}
DRAIN_LINKS = {"a": (10, 22), "b": (14, 26)}
CROSSOVER_OFFSET = 1.5


def other_segment(unit):
    return unit[0] + ("B" if unit[1] == "A" else "A")


def tail_islands():
    west = ["MA" if i % 4 in (0, 3) else "MB" for i in range(33)]
    centre = ["CA", "CB", "CB", "CA", "CA", "CB", "CB", "CA"]
    east = [other_segment(unit) for unit in reversed(west)]
    island = ["vss"]
    for unit in west + centre + east:
        segment = unit[1].lower()
        gate = "vbn_" + segment
        drain = ("sm_" if unit[0] == "M" else "sc_") + segment
        island += [gate, drain, gate, "vss"]
    return [island]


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


def gain_cell(library, name="dda_cell", labels=True):
    """Draw the gain-cell tile into library and return it with its ports and buses."""
    cell = library.new_cell(name)
    ring_top = RING_WIDTH + 0.25

    # row plans, the east half mirroring the west
    tail = tail_islands()
    tail_length = row_length(tail, 0.3)
    tail_x = snap(AXIS - tail_length / 2)
    tail_options = dict(sd_side="north", currents=TAIL_CURRENTS, tap_net="vss",
                        sd_order=["vss", "sm_a", "sm_b", "sc_a", "sc_b"], gate_order=["vbn_a", "vbn_b"],
                        track_span={"vss": (0, TILE_WIDTH), "vbn_a": (0, TILE_WIDTH), "vbn_b": (0, TILE_WIDTH),
                                    **{net: (tail_x - 0.3, tail_x + tail_length + 0.3)
                                       for net in ("sm_a", "sm_b", "sc_a", "sc_b")}})

    pair_length = row_length(pair_islands("p"), 0.15)
    pair_west = snap(AXIS - AXIS_GAP / 2 - pair_length)
    pair_east = snap(AXIS + AXIS_GAP / 2)

    def pair_options(side):
        own, cross = ("xp", "xn") if side == "p" else ("xn", "xp")
        first, last = (pair_west, pair_west + pair_length) if side == "p" else (pair_east, pair_east + pair_length)
        near = (first - 0.3, AXIS) if side == "p" else (AXIS, last + 0.3)
        drains = [f"{own}_a", f"{cross}_a", f"{own}_b", f"{cross}_b"]
        currents = dict(PAIR_CURRENTS)
        currents.update({drains[0]: OWN_DRAIN, drains[1]: CROSS_DRAIN, drains[2]: OWN_DRAIN, drains[3]: CROSS_DRAIN})
        span = {net: near for net in ("sm_a", "sm_b", "sc_a", "sc_b")}
        span.update({net: (first - 0.3, last + 0.3) for net in drains})
        return dict(sd_side="north", currents=currents, sd_order=["sm_a", "sm_b", "sc_a", "sc_b"] + drains,
                    track_span=span)

    cascode_length = row_length(cascode_islands("p"), 0.15)
    cascode_west = snap(AXIS - AXIS_GAP / 2 - cascode_length)
    cascode_east = snap(AXIS + AXIS_GAP / 2)

    def cascode_options(side):
        own = "xp" if side == "p" else "xn"
        first = cascode_west if side == "p" else cascode_east
        span = {net: (first - 0.3, first + cascode_length + 0.3) for net in (f"{own}_a", f"{own}_b")}
        span["vcas"] = (0, AXIS) if side == "p" else (AXIS, TILE_WIDTH)
        return dict(sd_side="north", currents=CASCODE_CURRENTS, sd_order=["d" + side, f"{own}_a", f"{own}_b"],
                    track_span=span)

    # rows, south to north
    below, above = row_extent("nfet", tail, FINGER, 0.3, **tail_options)
    tail_y = snap(ring_top + 1.0 + below)
    tail_row = mos_row(cell, "nfet", tail, FINGER, 0.3, tail_x, tail_y, **tail_options)

    below, above = row_extent("nfet", pair_islands("p"), FINGER, 0.15, **pair_options("p"))
    pair_y = snap(tail_row.box[3] + GATE_CLEARANCE + below)
    pairs = {
        "p": mos_row(cell, "nfet", pair_islands("p"), FINGER, 0.15, pair_west, pair_y, **pair_options("p")),
        "n": mos_row(cell, "nfet", pair_islands("n"), FINGER, 0.15, pair_east, pair_y, first_tier=1,
                     **pair_options("n")),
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

    def link(x, width, low, high):
        """Vertical met3 from one met2 track to another, with via2s at both ends."""
        x0, x1 = x - width / 2, x + width / 2
        rect(cell, "met3", x0, low.y0, x1, high.y1)
        via(cell, "met2", x0, low.y0, x1, low.y1)
        via(cell, "met2", x0, high.y0, x1, high.y1)

    # tail sources up to the pairs
    for net, offsets in SOURCE_LINKS.items():
        width = 1.0 if net.startswith("sm") else 0.5
        for offset in offsets:
            link(AXIS - offset, width, tail_row.tracks[net], pairs["p"].tracks[net])
            link(AXIS + offset, width, tail_row.tracks[net], pairs["n"].tracks[net])

    # pair drains up to the cascode sources
    for segment, offsets in DRAIN_LINKS.items():
        for offset in offsets:
            link(AXIS - offset, 1.0, pairs["p"].tracks["xp_" + segment], cascodes["p"].tracks["xp_" + segment])
            link(AXIS + offset, 1.0, pairs["n"].tracks["xn_" + segment], cascodes["n"].tracks["xn_" + segment])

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
        via(cell, "met2", start, west_own.y - half, west_own.x1, west_own.y + half)
        rect(cell, "met3", east_turn - half, min(west_own.y, east_cross.y), east_turn + half,
             max(west_own.y, east_cross.y))
        end = east_cross.x0 + 1.0
        rect(cell, "met3", east_turn - half, east_cross.y0, end, east_cross.y1)
        via(cell, "met2", east_cross.x0, east_cross.y0, end, east_cross.y1)

    # gate and drain taps on met4
    ports = {}
    for side, sign in (("p", -1), ("n", 1)):
        gate = pairs[side].tracks["g" + side]
        gate_x = snap(AXIS + sign * (AXIS_GAP / 2 + pair_length / 2))
        via_stack(cell, gate_x - 0.4, gate.y0, gate_x + 0.4, gate.y1, "met2", "met4")
        rect(cell, "met4", gate_x - 0.4, 0, gate_x + 0.4, gate.y1)
        box = port(cell, "g" + side, "met4", gate_x - 0.4, 0, gate_x + 0.4, 1.0, label=labels)
        ports["g" + side] = Pin("met4", box)

        drain = cascodes[side].tracks["d" + side]
        drain_x = snap(AXIS + sign * (AXIS_GAP / 2 + cascode_length / 2))
        via_stack(cell, drain_x - 0.6, drain.y0, drain_x + 0.6, drain.y1, "met2", "met4")
        rect(cell, "met4", drain_x - 0.6, drain.y0, drain_x + 0.6, height)
        box = port(cell, "d" + side, "met4", drain_x - 0.6, height - 1.0, drain_x + 0.6, height, label=labels)
        ports["d" + side] = Pin("met4", box)

    # buses, labelled at the west edge
    buses = {}
    for net, track in (("vbn_a", tail_row.tracks["vbn_a"]), ("vbn_b", tail_row.tracks["vbn_b"]),
                       ("vss", vss), ("vcas", cascodes["p"].tracks["vcas"])):
        widths = {"met2": track.width}
        if net == "vss":
            widths["met3"] = snap(track.width - 1.0)
        buses[net] = Bus(net, track.y, widths, 0.0, TILE_WIDTH)
        box = port(cell, net, "met2", 0, track.y0, 1.0, track.y1, label=labels)
        ports[net] = Pin("met2", box)

    return Tile(cell, TILE_WIDTH, height, ports, buses)



# bias and range switch

LINK = 0.4  # the narrowest track that still takes a via2
RISER = 0.5
RISER_SPACE = 0.35
RES_GAP = 0.6
TALL_GAP = 1.4
STRAP_WIDTH = 2.0
TAP_EXTEND = 1.2
WELL_MARGIN = 0.2

# pmos mirror units: eight 5 um fingers at l = 0.5, named by their drain
MIRROR_L = 0.5
MIRROR_UNIT = 8
MIRROR_DRAINS = {"A": "vbn_a", "B": "ib_b", "D": "pmos_gate", "R": "ref_gate", "G": "vg", "K": "casc_gate",
                 "V": "vcas", "S": "sense"}
# the south row is the north row turned through 180 degrees about the array centre, except that
# north unit 0 (V) faces an S, north unit 1 (K) a G and north unit 12 (A) a B
MIRROR_NORTH = "VKABABABABDRARDBABABABAG"
MIRROR_SOUTH = "GABABABABDRBRDBABABABAGS"
MIRROR_ORDER = ["vdd", "pmos_gate", "ref_gate", "casc_gate", "vcas", "vg", "ib_b", "vbn_a", "sense"]


def gate_side(net):
    """Name for the gate track of a net that also has S/D columns in the row (Row.tracks keys by name)."""
    return net + ".g"


def mirror_island(units):
    gate = gate_side("pmos_gate")
    island = ["vdd"]
    for unit in units:
        island += [gate, MIRROR_DRAINS[unit], gate, "vdd"] * (MIRROR_UNIT // 2)
    return [island]


def single_fingers(source, gate, drain, count):
    return [[source, gate, drain] for _ in range(count)]


def multi_finger(source, gate, drain, fingers):
    island = [source]
    for k in range(fingers):
        island += [gate, drain if k % 2 == 0 else source]
    return island


def tail_diode(drain, gate):
    """Eight 5 um fingers laid out like the tiles' tail units."""
    return [["vss"] + [gate, drain, gate, "vss"] * 4]


# wiring helpers shared by the bias and the range switch

def spanning_row(cell, device, islands, w, l, left, y, reach=0.0, **options):
    """mos_row placed by the west end of its tap strip, with every track spanning the row and reach beyond."""
    pitch = row_pitch(l)
    x = snap(left + TAP_EXTEND + pitch + l / 2)
    right = snap(x + row_length(islands, l) + pitch + l / 2 + TAP_EXTEND + reach)
    nets = {net for island in islands for net in island}
    span = {net: (left, right) for net in nets}
    span.update(options.pop("track_span", {}))
    currents = {net: LINK for net in nets}
    currents.update(options.pop("currents", {}))
    return mos_row(cell, device, islands, w, l, x, y, currents=currents, track_span=span, tap_extend=TAP_EXTEND,
                   **options)


def row_depth(device, islands, w, l, **options):
    """How far a spanning_row reaches below its y."""
    currents = {net: LINK for island in islands for net in island}
    currents.update(options.pop("currents", {}))
    return row_extent(device, islands, w, l, currents=currents, **options)[0]


def lane(cell, net, y, x0, x1, width=LINK):
    """Horizontal met2 wire, returned as a Track so that risers can land on it."""
    box = rect(cell, "met2", x0, y - width / 2, x1, y + width / 2)
    return Track(net, "met2", snap(y), box[0], box[2], snap(width))


def riser(cell, placed, tracks, x0, x1, low=None, high=None):
    """met3 joining the tracks at the first x in x0..x1 clear of the risers in placed, with via2s onto each.

    low and high stretch it to a strap below or above. Returns the x used.
    """
    bottom = min([t.y0 for t in tracks] + ([low] if low is not None else []))
    top = max([t.y1 for t in tracks] + ([high] if high is not None else []))
    first = max([x0] + [t.x0 for t in tracks]) + RISER / 2
    last = min([x1] + [t.x1 for t in tracks]) - RISER / 2
    x = snap(first)
    while any(abs(x - rx) < RISER + RISER_SPACE and bottom < ry1 + RISER_SPACE and ry0 < top + RISER_SPACE
              for rx, ry0, ry1 in placed):
        x = snap(x + 10 * GRID)
    if x > last + 1e-6:
        raise ValueError(f"no room for a riser on {tracks[0].net} between {x0} and {x1}")
    placed.append((x, bottom, top))
    rect(cell, "met3", x - RISER / 2, bottom, x + RISER / 2, top)
    for track in tracks:
        via(cell, "met2", x - RISER / 2, track.y0, x + RISER / 2, track.y1)
    return x


def power_frame(cell, width, height, vdd_low, labels=True):
    """Substrate ring round the block, vss strap along the south edge and vdd strap along the north edge."""
    tap_ring(cell, 0.25, 0.25, width - 0.25, height - 0.25, "p", width=RING_WIDTH)
    via(cell, "met1", 0.25, 0.25, width - 0.25, 0.25 + RING_WIDTH)
    for y0, y1 in ((0, STRAP_WIDTH), (vdd_low, height)):
        rect(cell, "met2", 0, y0, width, y1)
        via(cell, "met2", 0, y0, width, y1)
    ports = {"vss": Pin("met3", port(cell, "vss", "met3", 0, 0, width, STRAP_WIDTH, label=labels)),
             "vdd": Pin("met3", port(cell, "vdd", "met3", 0, vdd_low, width, height, label=labels))}
    strap = snap(height - vdd_low)
    buses = {"vss": Bus("vss", STRAP_WIDTH / 2, {"met2": STRAP_WIDTH, "met3": STRAP_WIDTH}, 0.0, width),
             "vdd": Bus("vdd", snap((vdd_low + height) / 2), {"met2": strap, "met3": strap}, 0.0, width)}
    return ports, buses


# bias

def bias_block(library, name="dda_bias", labels=True):
    """Draw the bias into library. Returns the Tile and the met2 boxes of the nets that benches probe."""
    cell = library.new_cell(name)
    risers = []

    def head_via(end, track):
        via(cell, "met1", end[0], max(end[1], track.y0), end[2], min(end[3], track.y1))

    # vertical plan, set by the three gate tracks of the replica row
    rep_islands = [["casc_low", gate_side("casc_gate"), "casc_gate"],
                   ["vg", "vcas", "cas_source", gate_side("vg"), "tail_replica"]]
    rep_options = dict(sd_order=["casc_low", "casc_gate", "vg", "cas_source", "tail_replica"],
                       gate_order=[gate_side("casc_gate"), "vcas", gate_side("vg")])
    row_base = snap(STRAP_WIDTH + 0.5 + row_depth("nfet", rep_islands, FINGER, 0.15, **rep_options))
    res_base = snap(row_base + 0.5)
    south_lanes = [snap(res_base + 0.4 + 0.68 * k) for k in range(3)]
    north_lanes = [snap(res_base + 8 + 2.16 + 0.4 + 0.68 * k) for k in range(2)]
    well_bottom = snap(res_base + 8 + 2 * 2.16 + 1.2)
    ring_bottom = snap(well_bottom + WELL_MARGIN)
    south_y = snap(ring_bottom + RING_WIDTH + 1.4)

    # horizontal plan: the pull-up over xlift at the west end of the n-well, the mirror, then the tall resistors
    pitch = row_pitch(MIRROR_L)
    unit = MIRROR_UNIT * pitch
    well_x0 = 1.5
    ring_x0 = snap(well_x0 + WELL_MARGIN)
    pull_x = snap(ring_x0 + RING_WIDTH + 1.2)
    mirror_left = snap(pull_x + 8 + 0.28 + 1.5)
    mirror_x = snap(mirror_left + TAP_EXTEND + pitch + MIRROR_L / 2)
    mirror_right = snap(mirror_x + unit * len(MIRROR_NORTH) + pitch + MIRROR_L / 2 + TAP_EXTEND)
    ring_x1 = snap(mirror_right + RING_WIDTH)
    well_x1 = snap(ring_x1 + WELL_MARGIN)
    tall_x = [snap(well_x1 + 1.3)]
    tall_x.append(snap(tall_x[0] + 0.69 + TALL_GAP))
    tall_x.append(snap(tall_x[1] + 1.41 + TALL_GAP))
    width = snap(tall_x[2] + 0.69 + 1.1 + RING_WIDTH + 0.25)

    # pmos mirror, pull-up and xlift in one n-well
    mirror_options = dict(sd_side="north", tap_net="vdd", currents={"vdd": 1.0}, sd_order=MIRROR_ORDER)
    spans = {net: (mirror_left, width) for net in ("vbn_a", "ib_b", "vg")}
    spans.update({net: (2.0, mirror_right) for net in ("pmos_gate", "sense")})
    south = spanning_row(cell, "pfet", mirror_island(MIRROR_SOUTH), FINGER, MIRROR_L, mirror_left, south_y,
                         track_span=spans, **mirror_options)
    north_y = snap(south.box[3] + 1.1)
    north = spanning_row(cell, "pfet", mirror_island(MIRROR_NORTH), FINGER, MIRROR_L, mirror_left, north_y,
                         track_span={"vcas": (mirror_left, width), "casc_gate": (2.0, mirror_right)},
                         **mirror_options)
    pull = mos_row(cell, "pfet", [["vdd", "vss", "kick"]], 0.42, 8, pull_x, north_y, tap=False, dummies=False,
                   currents={"vdd": LINK, "kick": LINK, "vss": LINK},
                   track_span={net: (2.0, mirror_left - 0.5) for net in ("vdd", "vss", "kick")})
    lift = mos_row(cell, "pfet", [["vdd", "sense", "casc_gate"]], 0.42, 8, pull_x, south_y, tap=False, dummies=False,
                   currents={"vdd": LINK, "casc_gate": LINK, "sense": LINK},
                   track_span={net: (2.0, mirror_left - 0.5) for net in ("vdd", "casc_gate", "sense")})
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
                      sd_order=["vss", "deg_drain", "deg_source", "ref_drain"])
    m2_islands = [multi_finger("ref_top", "casc_gate", "ref_gate", 4),
                  multi_finger("deg_drain", "casc_gate", "pmos_gate", 4)]
    m2 = spanning_row(cell, "nfet", m2_islands, FINGER, 0.15, m1.tap.box[2] + 1.0, row_base,
                      sd_order=["ref_top", "deg_drain", "ref_gate", "pmos_gate"])
    sink = spanning_row(cell, "nfet", [["vss", "vdd", "sense"]], 0.42, 15, m2.tap.box[2] + 1.0,
                        row_base + FINGER - 0.42, tap_net="vss", dummies=False, sd_order=["vss", "sense"])

    # east nmos group under the end of the mirror: replicas, then the tail diode
    tail_islands = tail_diode("vbn_a", gate_side("vbn_a")) + [["vss", gate_side("vbn_a"), "tail_replica"]]
    tail_width = row_length(tail_islands, 0.3) + 2 * (row_pitch(0.3) + TAP_EXTEND) + 0.3
    tail_left = snap(mirror_right - 2.0 - tail_width)
    rep_width = row_length(rep_islands, 0.15) + 2 * (row_pitch(0.15) + TAP_EXTEND) + 0.15 + 3.0
    rep = spanning_row(cell, "nfet", rep_islands, FINGER, 0.15, tail_left - 1.0 - rep_width, row_base, reach=3.0,
                       **rep_options)
    tail = spanning_row(cell, "nfet", tail_islands, FINGER, 0.3, tail_left, row_base, tap_net="vss",
                        currents={"vss": 0.6}, sd_order=["vss", "vbn_a", "tail_replica"])

    for west, east in ((inv_row, start_row), (m1, m2), (m2, sink), (rep, tail)):
        tap_strip(cell, west.tap.box[2], east.tap.box[0], west.tap.box[1], "p", pads=False)
    deg_drain = m1.tracks["deg_drain"]
    rect(cell, "met2", deg_drain.x1 - 0.1, deg_drain.y0, m2.tracks["deg_drain"].x0 + 0.1, deg_drain.y1)

    # tall resistors east of the n-well, the north head of xrcas on the vcas track
    vcas = north.tracks["vcas"]
    rcas = res_high_po(cell, tall_x[0], snap(vcas.y - 21.5 - 1.5 * 2.16), 0.69, 21.5)
    rtail = res_high_po(cell, tall_x[1], res_base, 1.41, 19.5)
    rcasc = res_high_po(cell, tall_x[2], res_base, 0.69, 40)

    ports, buses = power_frame(cell, width, height, snap(ring_top - RING_WIDTH - 0.05), labels)

    # resistor bank, from the west: xrstart1, xrstart2, xrmatch, xrdeg, xrstart3, xrstart4
    start_1, start_2, match, degeneration, start_3, start_4 = bank
    for west, east in ((start_1, start_2), (start_3, start_4)):
        rect(cell, "met1", west.ends[1][2], west.ends[1][1], east.ends[1][0], west.ends[1][3])
    for resistor in (degeneration, start_4):
        end = resistor.ends[0]
        rect(cell, "met1", end[0], 0.25, end[2], end[1] + 0.1)
    start_lane = lane(cell, "start_source", south_lanes[0], start_row.tap.box[0], start_1.ends[0][2])
    chain_lane = lane(cell, "start_2", south_lanes[1], start_2.ends[0][0], start_3.ends[0][2])
    drain_lane = lane(cell, "ref_drain", south_lanes[2], match.ends[0][0], m1.tap.box[2])
    source_lane = lane(cell, "deg_source", north_lanes[0], degeneration.ends[1][0], m1.tap.box[2])
    top_lane = lane(cell, "ref_top", north_lanes[1], match.ends[1][0], m2.tap.box[2])
    for end, track in ((start_1.ends[0], start_lane), (start_2.ends[0], chain_lane), (start_3.ends[0], chain_lane),
                       (match.ends[0], drain_lane), (degeneration.ends[1], source_lane),
                       (match.ends[1], top_lane)):
        head_via(end, track)

    # tall resistors: vss heads on met1 to the ring, the others through lanes
    for resistor in (rtail, rcasc):
        end = resistor.ends[1]
        rect(cell, "met1", end[0], end[1], width - 0.25 - RING_WIDTH + 0.1, end[3])
    tail_lane = lane(cell, "tail_replica", south_lanes[0], rep.tap.box[0], rtail.ends[0][2])
    low_lane = lane(cell, "casc_low", south_lanes[1], rep.tap.box[0], rcasc.ends[0][2])
    head_via(rtail.ends[0], tail_lane)
    head_via(rcasc.ends[0], low_lane)
    head_via(rcas.ends[1], vcas)
    end = rcas.ends[0]
    rect(cell, "met2", *end)
    via(cell, "met1", *end)
    cas_head = Track("vg", "met2", snap((end[1] + end[3]) / 2), end[0], end[2], snap(end[3] - end[1]))

    # mirror risers: vdd in the middle of every unit, two for each net shared by the rows
    for k in range(len(MIRROR_NORTH)):
        centre = snap(mirror_x + unit * k + unit / 2)
        riser(cell, risers, [north.tracks["vdd"], south.tracks["vdd"]], centre - RISER / 2, centre + RISER / 2,
              high=height)
    gates = [mirror.tracks[net] for mirror in (north, south) for net in ("pmos_gate", gate_side("pmos_gate"))]
    for fraction in (0.2, 0.7):
        start = snap(mirror_x + fraction * unit * len(MIRROR_SOUTH))
        riser(cell, risers, gates, start, start + unit)
        for net in ("ref_gate", "vg", "ib_b", "vbn_a"):
            riser(cell, risers, [north.tracks[net], south.tracks[net]], start, start + unit)

    # mirror down to the nmos rows
    for mirror, net, nmos, extra in ((south, "ref_gate", m1, []),
                                     (south, "ref_gate", m2, []), (south, "pmos_gate", start_row, []),
                                     (south, "pmos_gate", m2, []), (north, "casc_gate", m2, []),
                                     (north, "casc_gate", rep, [gate_side("casc_gate")]), (north, "vcas", rep, []),
                                     (south, "vg", rep, [gate_side("vg")]),
                                     (south, "vbn_a", tail, [gate_side("vbn_a")])):
        tracks = [mirror.tracks[net], nmos.tracks[net]] + [nmos.tracks[other] for other in extra]
        riser(cell, risers, tracks, nmos.tap.box[0], nmos.tap.box[2])

    # pull-up and xlift: vdd up, the vss gate down, kick to xinv and xstart, casc_gate to the north row
    riser(cell, risers, [pull.tracks["vdd"], lift.tracks["vdd"]], 2.0, mirror_left, high=height)
    riser(cell, risers, [pull.tracks["vss"]], 2.0, mirror_left, low=0)
    for nmos in (inv_row, start_row):
        riser(cell, risers, [pull.tracks["kick"], nmos.tracks["kick"]], nmos.tap.box[0], nmos.tap.box[2])
    riser(cell, risers, [north.tracks["casc_gate"], lift.tracks["casc_gate"]], 2.0, mirror_left)

    # sense from the copy unit to xlift, xinv and xsink, and xsink's gate to the mirror's vdd track
    riser(cell, risers, [south.tracks["sense"], lift.tracks["sense"], inv_row.tracks["sense"]], inv_row.tap.box[0],
          inv_row.tap.box[2])
    riser(cell, risers, [south.tracks["sense"], sink.tracks["sense"]], sink.tap.box[0], sink.tap.box[2])
    riser(cell, risers, [south.tracks["vdd"], sink.tracks["vdd"]], sink.tap.box[0], sink.tap.box[2])

    # nmos rows to the vss strap and to the resistor lanes
    for nmos in (inv_row, m1, tail, sink):
        riser(cell, risers, [nmos.tracks["vss"]], nmos.tap.box[0], nmos.tap.box[2], low=0)
    for track, nmos in ((start_lane, start_row), (source_lane, m1), (drain_lane, m1), (top_lane, m2),
                        (tail_lane, rep), (tail_lane, tail), (low_lane, rep)):
        riser(cell, risers, [track, nmos.tracks[track.net]], nmos.tap.box[0], nmos.tap.box[2])
    riser(cell, risers, [cas_head, south.tracks["vg"]], rcas.poly[0] - 0.5, rcas.poly[2] + 0.5)

    # outputs on the east edge
    for net, track in (("vbn_a", south.tracks["vbn_a"]), ("ib_b", south.tracks["ib_b"]),
                       ("vg", south.tracks["vg"]), ("vcas", north.tracks["vcas"])):
        ports[net] = Pin("met2", port(cell, net, "met2", width - 1.0, track.y0, width, track.y1, label=labels))
    probes = {net: Pin("met2", (track.x0, track.y0, track.x1, track.y1)) for net, track in
              (("start_source", start_row.tracks["start_source"]), ("ref_top", m2.tracks["ref_top"]),
               ("ref_drain", m1.tracks["ref_drain"]), ("vbn_a", tail.tracks["vbn_a"]))}
    return Tile(cell, width, height, ports, buses), probes


# range switch

def range_block(library, name="dda_range", labels=True):
    """Draw the range switch into library and return it with its ports and power straps."""
    cell = library.new_cell(name)
    risers = []

    # row plans: nmos band, a channel of shared lanes, pmos band
    diodes = tail_diode("ib_b", "vbn_b") + tail_diode("ib_b", "dump_gate")
    diode_options = dict(tap_net="vss", currents={"vss": 0.6, "ib_b": 0.6}, sd_order=["vss", "ib_b"],
                         gate_order=["vbn_b", "dump_gate"])
    switches_n = [multi_finger("vbn_b", "range_on", "ib_b", 4), multi_finger("dump_gate", "range_n", "ib_b", 4)]
    switch_n_options = dict(currents={"ib_b": 0.6}, sd_order=["vbn_b", "dump_gate", "ib_b"],
                            gate_order=["range_on", "range_n"])
    buffer_n = [["range_n", "range", "vss"],
                ["range_on", gate_side("range_n"), "vss", gate_side("range_n"), "range_on"],
                multi_finger("vbn_b", gate_side("range_n"), "vss", 4),
                ["dump_gate", gate_side("range_on"), "vss"]]
    buffer_n_options = dict(tap_net="vss", sd_order=["vss", "range_n", "range_on", "vbn_b", "dump_gate"],
                            gate_order=["range", gate_side("range_n"), gate_side("range_on")])
    switches_p = [multi_finger("vbn_b", "range_n", "ib_b", 4), multi_finger("dump_gate", "range_on", "ib_b", 4)]
    switch_p_options = dict(sd_order=["vbn_b", "dump_gate", "ib_b"], gate_order=["range_n", "range_on"])
    buffer_p = [["range_n", "range", "vdd"],
                ["range_on", gate_side("range_n"), "vdd", gate_side("range_n"), "range_on"]]
    buffer_p_options = dict(tap_net="vdd", sd_order=["vdd", "range_n", "range_on"],
                            gate_order=["range", gate_side("range_n")])
    below = max(row_depth("nfet", diodes, FINGER, 0.3, **diode_options),
                row_depth("nfet", switches_n, FINGER, 0.15, **switch_n_options),
                row_depth("nfet", buffer_n, 1, 0.15, **buffer_n_options) - 4)
    row_base = snap(STRAP_WIDTH + 0.5 + below)

    # nmos band, diffusion tops aligned so the tap strips join
    left = 2.0
    diode_row = spanning_row(cell, "nfet", diodes, FINGER, 0.3, left, row_base, **diode_options)
    switch_n_row = spanning_row(cell, "nfet", switches_n, FINGER, 0.15, diode_row.tap.box[2] + 1.0, row_base,
                                **switch_n_options)
    buffer_n_row = spanning_row(cell, "nfet", buffer_n, 1, 0.15, switch_n_row.tap.box[2] + 1.0, row_base + 4,
                                **buffer_n_options)
    nmos_rows = (diode_row, switch_n_row, buffer_n_row)
    for west, east in zip(nmos_rows, nmos_rows[1:]):
        tap_strip(cell, west.tap.box[2], east.tap.box[0], west.tap.box[1], "p", pads=False)

    # channel
    channel_nets = ["range", "range_n", "range_on", "dump_gate", "vbn_b", "ib_b"]
    channel_widths = {net: 0.6 if net == "ib_b" else LINK for net in channel_nets}
    lane_y = {}
    edge = snap(max(r.box[3] for r in nmos_rows) + 0.6)
    for net in channel_nets:
        lane_y[net] = snap(edge + channel_widths[net] / 2)
        edge = snap(edge + channel_widths[net] + 0.28)

    # pmos band in its own n-well and n-tap ring, the pull-up at the east end
    well_bottom = snap(edge + 0.3)
    ring_bottom = snap(well_bottom + WELL_MARGIN)
    ring_x0 = snap(left - 0.5)
    pmos_base = snap(ring_bottom + RING_WIDTH + 0.8 + row_depth("pfet", switches_p, FINGER, 0.15,
                                                                   **switch_p_options))
    switch_p_row = spanning_row(cell, "pfet", switches_p, FINGER, 0.15, ring_x0 + RING_WIDTH, pmos_base,
                                **switch_p_options)
    buffer_p_row = spanning_row(cell, "pfet", buffer_p, 2, 0.15, switch_p_row.tap.box[2] + 1.0, pmos_base + 3,
                                **buffer_p_options)
    pull = spanning_row(cell, "pfet", [["vdd", "vss", "range"]], 0.42, 4, buffer_p_row.tap.box[2] + 1.0,
                        pmos_base + FINGER - 0.42, tap_net="vdd", dummies=False, sd_order=["vdd", "range"])
    pmos_rows = (switch_p_row, buffer_p_row, pull)
    for west, east in zip(pmos_rows, pmos_rows[1:]):
        tap_strip(cell, west.tap.box[2], east.tap.box[0], west.tap.box[1], "n", pads=False)
    ring_x1 = snap(pull.tap.box[2] + RING_WIDTH)
    ring_top = snap(max(r.box[3] for r in pmos_rows) + 0.6 + RING_WIDTH)
    nwell(cell, ring_x0 - WELL_MARGIN, well_bottom, ring_x1 + WELL_MARGIN, ring_top + WELL_MARGIN)
    tap_ring(cell, ring_x0, ring_bottom, ring_x1, ring_top, "n", width=RING_WIDTH)
    via(cell, "met1", ring_x0, ring_top - RING_WIDTH, ring_x1, ring_top)

    width = snap(max(buffer_n_row.tap.box[2], ring_x1 + WELL_MARGIN) + 1.0 + RING_WIDTH + 0.25)
    height = snap(ring_top + WELL_MARGIN + 0.5 + RING_WIDTH + 0.25)
    ports, buses = power_frame(cell, width, height, snap(ring_top - RING_WIDTH - 0.05), labels)

    # range reaches the west edge, vbn_b and ib_b the east edge
    reach = {"range": (0, width - 2.0), "vbn_b": (left, width), "ib_b": (left, width)}
    channel = {net: lane(cell, net, lane_y[net], *reach.get(net, (left, width - 2.0)), channel_widths[net])
               for net in channel_nets}

    # rows to the channel and to the straps
    for row, nets in ((diode_row, ["ib_b", "vbn_b", "dump_gate"]),
                      (switch_n_row, ["ib_b", "vbn_b", "dump_gate", "range_on", "range_n"]),
                      (buffer_n_row, ["range_n", "range_on", "range", "vbn_b", "dump_gate"]),
                      (switch_p_row, ["ib_b", "vbn_b", "dump_gate", "range_on", "range_n"]),
                      (buffer_p_row, ["range_n", "range_on", "range"]), (pull, ["range"])):
        for net in nets:
            tracks = [row.tracks[net], channel[net]]
            if gate_side(net) in row.tracks:
                tracks.append(row.tracks[gate_side(net)])
            riser(cell, risers, tracks, row.tap.box[0], row.tap.box[2])
    for row in (diode_row, buffer_n_row):
        riser(cell, risers, [row.tracks["vss"]], row.tap.box[0], row.tap.box[2], low=0)
    riser(cell, risers, [pull.tracks["vss"]], pull.tap.box[0], pull.tap.box[2], low=0)
    for row in (buffer_p_row, pull):
        riser(cell, risers, [row.tracks["vdd"]], row.tap.box[0], row.tap.box[2], high=height)

    # antenna diode in the gap west of the nmos buffer, contacted to the lane itself. magic's
    # check missed it on the nmos buffer's own track, because at the met2 step it follows the
    # pfet buffer's gate no further than the lane.
    antenna_diode(cell, snap((switch_n_row.tap.box[2] + buffer_n_row.tap.box[0]) / 2), channel["range"])

    pin = channel["range"]
    ports["range"] = Pin("met2", port(cell, "range", "met2", 0, pin.y0, 1.0, pin.y1, label=labels))
    for net in ("vbn_b", "ib_b"):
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


# core

CELLS = 4
CHANNEL_NETS = ["vss", "ib_b", "vg", "vbn_a", "vbn_b", "vcas"]  # riser order, west to east
CHANNEL_PITCH = 2.0
BYPASS = 20.0  # side of each MIM bypass, one for vcas and one for vbn_a beside every tile
BYPASS_Y = 17.0
PROBES = ["start_source", "ref_top", "ref_drain"]


def dda_core(library):
    """Place the bias, the range switch and four tiles, join them and label the core's pins."""
    tile = gain_cell(library, labels=False)
    bias, probes = bias_block(library, labels=False)
    switch = range_block(library, labels=False)
    core = library.new_cell("dda_core")

    # placement: bias at the origin, range switch on it flush east, then a riser channel and the tiles
    switch_x = snap(bias.width - switch.width)
    switch_y = snap(bias.height + 1.5)
    riser_x = {net: snap(bias.width + 2.0 + CHANNEL_PITCH * k) for k, net in enumerate(CHANNEL_NETS)}
    tiles_x = snap(riser_x["vcas"] + 2.0)
    core.add(gdstk.Reference(bias.cell, (0, 0)))
    core.add(gdstk.Reference(switch.cell, (switch_x, switch_y)))
    for k in range(CELLS):
        core.add(gdstk.Reference(tile.cell, (tiles_x + k * TILE_WIDTH, 0)))

    def bias_pin(net):
        return bias.ports[net].box

    def switch_pin(net):
        x0, y0, x1, y1 = switch.ports[net].box
        return (x0 + switch_x, y0 + switch_y, x1 + switch_x, y1 + switch_y)

    def tile_bus(net):
        bus = tile.buses[net]
        half = bus.widths["met2"] / 2
        return (tiles_x, snap(bus.y - half), tiles_x + 1.0, snap(bus.y + half))

    # channel: met2 lanes from the block edges to one met3 riser a net, then on to the tile buses
    ends = {"vss": [bias_pin("vss"), switch_pin("vss"), tile_bus("vss")],
            "ib_b": [bias_pin("ib_b"), switch_pin("ib_b")],
            "vg": [bias_pin("vg")],
            "vbn_a": [bias_pin("vbn_a"), tile_bus("vbn_a")],
            "vbn_b": [switch_pin("vbn_b"), tile_bus("vbn_b")],
            "vcas": [bias_pin("vcas"), tile_bus("vcas")]}
    placed = []
    for net, boxes in ends.items():
        x = riser_x[net]
        lanes = []
        for box in boxes:
            x0, x1 = (box[2] - 0.5, x + RISER) if box[0] < x else (x - RISER, box[0] + 0.5)
            lanes.append(lane(core, net, (box[1] + box[3]) / 2, x0, x1, box[3] - box[1]))
        riser(core, placed, lanes, x - RISER / 2, x + RISER / 2, low=0.0 if net == "vg" else None)

    # supplies of the bias and the range switch
    vdd = bias.buses["vdd"]
    vdd_x = snap(switch_x - 6.0)
    rect(core, "met3", vdd_x - 1.0, bias.height - 1.0, vdd_x + 1.0, switch_y + switch.height)
    rect(core, "met3", vdd_x - 1.0, switch_pin("vdd")[1], switch_x + 1.0, switch_pin("vdd")[3])

    # mim bypasses beside every tile, bottom plates on the tiles' vss met3
    vss_bus = tile.buses["vss"]
    vss_top = snap(vss_bus.y + vss_bus.widths["met3"] / 2)
    bypass_x = {"vcas": 8.0, "vbn_a": snap(TILE_WIDTH - 8.0 - BYPASS)}
    for k in range(CELLS):
        left = tiles_x + k * TILE_WIDTH
        for net, offset in bypass_x.items():
            x = left + offset
            capacitor = mim_cap(core, x, BYPASS_Y, BYPASS, BYPASS)
            rect(core, "met3", capacitor.bottom[0], vss_top - 0.5, capacitor.bottom[2], capacitor.bottom[1])
            bus = tile.buses[net]
            half = bus.widths["met2"] / 2
            middle = x + BYPASS / 2
            plate_edge = capacitor.top[1] + 1.0 if bus.y < BYPASS_Y else capacitor.top[3] - 1.0
            rect(core, "met4", middle - 3.0, plate_edge, middle + 3.0, bus.y)
            via_stack(core, middle - 3.0, bus.y - half, middle + 3.0, bus.y + half, "met2", "met4")

    # pins: supplies and bias levels at the west, rf taps on the tiles' edges
    port(core, "vdd", "met3", 0, vdd.y - vdd.widths["met3"] / 2, 1.0, vdd.y + vdd.widths["met3"] / 2)
    port(core, "vss", "met3", 0, 0, 1.0, bias.buses["vss"].widths["met3"])
    east = tiles_x + CELLS * TILE_WIDTH
    port(core, "vss", "met3", east - 1.0, vss_bus.y - vss_bus.widths["met3"] / 2, east,
         vss_bus.y + vss_bus.widths["met3"] / 2)
    port(core, "vg", "met3", riser_x["vg"] - RISER / 2, 0, riser_x["vg"] + RISER / 2, 1.0)
    range_pin = switch_pin("range")
    rect(core, "met2", 0, range_pin[1], range_pin[2], range_pin[3])
    port(core, "range", "met2", 0, range_pin[1], 1.0, range_pin[3])
    for k in range(CELLS):
        left = tiles_x + k * TILE_WIDTH
        for name, pin in tile.ports.items():
            if name[0] in "gd" and len(name) == 2:
                x0, y0, x1, y1 = pin.box
                port(core, f"{name[0]}{k + 1}{name[1]}", pin.layer, left + x0, y0, left + x1, y1)

    # nets that benches probe, brought up to the core and labelled where the bias draws them
    for net in PROBES:
        x0, y0, x1, y1 = probes[net].box
        port(core, net, "met2", x0, y0, x1, y1)
    port(core, "vbn_a", "met2", *tile_bus("vbn_a"))
    port(core, "vbn_b", "met2", *tile_bus("vbn_b"))
    return core


def main():
    library = gdstk.Library()
    dda_core(library)
    output = Path(__file__).resolve().parent.parent / "build" / "gds" / "dda_core.gds"
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)

if __name__ == "__main__":
    main()
