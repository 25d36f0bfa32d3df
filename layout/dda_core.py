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
}
LABEL_TYPE = 5
PIN_TYPE = 16

METALS = ["li1", "met1", "met2", "met3", "met4"]

# cut name, size, spacing, enclosure by the lower and by the upper metal (the larger,
# one-direction value, applied on every side)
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
TAP_HEIGHT = 0.29
TAP_GAP = 0.3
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
    """Fill a box with a centred array of square cuts; returns the number drawn."""
    columns = cut_count(x1 - x0, size, space)
    rows = cut_count(y1 - y0, size, space)
    if not columns or not rows:
        return 0
    pitch = size + space
    left = snap(x0 + (x1 - x0 - (columns * pitch - space)) / 2)
    bottom = snap(y0 + (y1 - y0 - (rows * pitch - space)) / 2)
    for i in range(columns):
        for j in range(rows):
            x = left + i * pitch
            y = bottom + j * pitch
            rect(cell, layer, x, y, x + size, y + size)
    return columns * rows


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


def port(cell, name, metal, x0, y0, x1, y1):
    """Metal, pin shape and a label at its centre, so the label always sits on its shape."""
    box = rect(cell, metal, x0, y0, x1, y1)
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

    kind "p" is a substrate tap (psdm), "n" a well tap (nsdm) that the caller places in
    an n-well. li1 runs the whole length; met1 and mcons are drawn only on the end pads
    (pad_length long), so met1 straps can cross the strip.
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


def mos_row(cell, device, islands, w, l, x, y, sd_side="north", currents=None,
            sd_order=None, gate_order=None, tap=True, tap_net=None, track_span=None,
            island_pitches=2, tap_extend=1.2, dummies=True, strap=STRAP):
    """Multi-finger nfet or pfet row.

    islands is a list of [sd, gate, sd, ..., sd] net sequences. x is the centre of the
    first S/D column and y the south edge of the diffusion. S/D tracks (met2) lie on
    sd_side, gate tracks on the other side, one track per net in the given order,
    nearest first. currents (mA) sets track widths. track_span maps a net to an x range
    that its track must cover. tap draws a tap strip between the diffusion and the S/D
    tracks (p-tap for an nfet, n-tap and n-well for a pfet); tap_net names an S/D net
    whose columns also contact it. dummies draws a poly stripe, with no diffusion under
    it, at each row end and in each gap between islands.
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
        tier = index % tiers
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

    for dx in dummy_positions if dummies else []:
        put("poly", dx - l / 2, -POLY_ENDCAP, dx + l / 2, w + POLY_ENDCAP)

    # tap strip on the S/D side
    strip = None
    well = None
    sd_start = w + TAP_GAP
    if tap:
        tap_y = w + TAP_GAP
        left, right = row_x0 - tap_extend, row_x1 + tap_extend
        kind = "n" if pfet else "p"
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

    def lay_tracks(order, start, direction, places, half):
        v = start
        for net in order:
            width = track_width(currents.get(net, 0))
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
            tracks[net] = Track(net, "met2", snap((box[1] + box[3]) / 2), box[0], box[2], snap(width))
            v += direction * (width + TRACK_SPACE)

    lay_tracks([n for n in sd_order if n in sd_nets], sd_start, 1, columns, strap / 2)
    gate_start = lowest - 0.2
    lay_tracks([n for n in gate_order if n in gate_nets], gate_start, -1, gates, gate_half)

    def local(track):
        a = track.y0 - y if north else y + w - track.y1
        b = track.y1 - y if north else y + w - track.y0
        return a, b

    # straps and vias
    for cx, net in columns:
        low, high = local(tracks[net])
        put("met1", cx - strap / 2, strap_low, cx + strap / 2, high)
        cut_array_local(put, "via1", cx - strap / 2 + 0.055, low + 0.085, cx + strap / 2 - 0.055, high - 0.085,
                        0.15, 0.17)
    for index, (gx, net) in enumerate(gates):
        tier = index % tiers
        top = -(HEAD_GAP + tier * (HEAD_LENGTH + POLY_SPACE))
        middle = top - HEAD_LENGTH / 2
        low, high = local(tracks[net])
        put("met1", gx - gate_half, middle + 0.085 + 0.06, gx + gate_half, low)
        cut_array_local(put, "via1", gx - gate_half + 0.055, low + 0.085, gx + gate_half - 0.055, high - 0.085,
                        0.15, 0.17)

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

    (x, y) is the lower left corner of the poly, heads included; ends holds the met1
    contact of the south and of the north head.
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
    bottom_met4: tuple | None
    capm: tuple


def mim_cap(cell, x, y, w, l, bottom_contact=True):
    """sky130_fd_pr__cap_mim_m3_1 with capm lower left at (x, y).

    top is the met4 plate (the device's first pin), bottom the met3 plate. With
    bottom_contact the met3 plate runs on to the east, where via3s lift it to a met4
    strip (bottom_met4), as the kit's own generator draws it.
    """
    capm = rect(cell, "capm", x, y, x + w, y + l)
    east = x + w + 0.2
    strip = None
    if bottom_contact:
        east = x + w + 1.66
        strip = rect(cell, "met4", x + w + 1.16, y - 0.14, x + w + 1.64, y + l + 0.14)
        cut_array(cell, "via3", x + w + 1.3, y + 0.1, x + w + 1.5, y + l - 0.1, 0.2, 0.2)
    bottom = rect(cell, "met3", x - 0.2, y - 0.2, east, y + l + 0.2)
    top = rect(cell, "met4", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
    cut_array(cell, "via3", x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3, 0.2, 0.2)
    return Capacitor(top, bottom, strip, capm)


def row_extent(device, islands, w, l, **options):
    """How far a row's box reaches below and above its y, without drawing it."""
    scratch = gdstk.Cell("scratch")
    row = mos_row(scratch, device, islands, w, l, 0, 0, **options)
    return -row.box[1], row.box[3]


# gain cell tile

@dataclass
class Pin:
    layer: str
    box: tuple


@dataclass
class Bus:
    net: str
    layers: list
    y: float
    width: float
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
    west = ["MA" if i % 2 == 0 else "MB" for i in range(33)]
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
    for kind in "MCMCMMCMMCMC":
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


def mirror_x(x):
    return snap(2 * AXIS - x)


def gain_cell(library, name="dda_cell"):
    """Draw the gain-cell tile into library and return it with its ports and buses."""
    cell = library.new_cell(name)
    ring_top = RING_WIDTH + 0.25

    # row plans, west half first; the east half is the mirror image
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
    pair_y = snap(tail_row.box[3] + ROW_GAP + below)
    pairs = {
        "p": mos_row(cell, "nfet", pair_islands("p"), FINGER, 0.15, pair_west, pair_y, **pair_options("p")),
        "n": mos_row(cell, "nfet", pair_islands("n"), FINGER, 0.15, pair_east, pair_y, **pair_options("n")),
    }

    below, above = row_extent("nfet", cascode_islands("p"), FINGER, 0.15, **cascode_options("p"))
    cascode_y = snap(max(r.box[3] for r in pairs.values()) + ROW_GAP + below)
    cascodes = {
        "p": mos_row(cell, "nfet", cascode_islands("p"), FINGER, 0.15, cascode_west, cascode_y,
                     **cascode_options("p")),
        "n": mos_row(cell, "nfet", cascode_islands("n"), FINGER, 0.15, cascode_east, cascode_y,
                     **cascode_options("n")),
    }
    height = snap(max(r.box[3] for r in cascodes.values()) + 1.0 + ring_top)

    # substrate ring, joined to every row's tap strip and to the vss bus
    tap_ring(cell, 0.25, 0.25, TILE_WIDTH - 0.25, height - 0.25, "p", width=RING_WIDTH)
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
    rect(cell, "met3", 0, vss.y0, TILE_WIDTH, vss.y1 - 0.5)
    via(cell, "met2", 0.5, vss.y0, TILE_WIDTH - 0.5, vss.y1 - 0.5)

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

    # compensator crossover at the axis: x?_own of one half meets x?_cross of the other, once on
    # met2 and once on met3, as mirror images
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
        box = port(cell, "g" + side, "met4", gate_x - 0.4, 0, gate_x + 0.4, 1.0)
        ports["g" + side] = Pin("met4", box)

        drain = cascodes[side].tracks["d" + side]
        drain_x = snap(AXIS + sign * (AXIS_GAP / 2 + cascode_length / 2))
        via_stack(cell, drain_x - 0.6, drain.y0, drain_x + 0.6, drain.y1, "met2", "met4")
        rect(cell, "met4", drain_x - 0.6, drain.y0, drain_x + 0.6, height)
        box = port(cell, "d" + side, "met4", drain_x - 0.6, height - 1.0, drain_x + 0.6, height)
        ports["d" + side] = Pin("met4", box)

    # buses, labelled at the west edge
    buses = {}
    for net, track in (("vbn_a", tail_row.tracks["vbn_a"]), ("vbn_b", tail_row.tracks["vbn_b"]),
                       ("vss", vss), ("vcas", cascodes["p"].tracks["vcas"])):
        layers = ["met2", "met3"] if net == "vss" else ["met2"]
        buses[net] = Bus(net, layers, track.y, track.width, 0.0, TILE_WIDTH)
        box = port(cell, net, "met2", 0, track.y0, 1.0, track.y1)
        ports[net] = Pin("met2", box)

    return Tile(cell, TILE_WIDTH, height, ports, buses)


def main():
    library = gdstk.Library()
    gain_cell(library)
    output = Path(__file__).resolve().parent.parent / "build" / "gds" / "dda_core.gds"
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)


if __name__ == "__main__":
    main()
