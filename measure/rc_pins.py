import re
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

DRAWING = 20
PIN = 16
LABEL = 5
CUT = 44
EDGE = 1e-3  # um, for comparing Magic's node positions with drawn edges
DIRECT_OHM = 1e-3  # a node that Magic placed on a pin is taken at the pin's potential
EXT_SCALE = re.compile(r"^scale\s+\S+\s+\S+\s+(\S+)", re.MULTILINE)
RNODE = re.compile(r'^rnode "([^"]+)"\s+\S+\s+\S+\s+(-?\d+)\s+(-?\d+)', re.MULTILINE)
PORT = re.compile(r'^port "([^"]+)"\s+\d+\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)', re.MULTILINE)
PIECE = re.compile(r"^[a-z0-9_]+__(label\d+x)([nt]\d+)$")


class PinError(ValueError):
    pass


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    def holds(self, x, y):
        return self.x0 - EDGE <= x <= self.x1 + EDGE and self.y0 - EDGE <= y <= self.y1 + EDGE

    def overlaps(self, other):
        return (min(self.x1, other.x1) - max(self.x0, other.x0) > EDGE
                and min(self.y1, other.y1) - max(self.y0, other.y0) > EDGE)

    def within(self, other):
        return (self.x0 >= other.x0 - EDGE and self.x1 <= other.x1 + EDGE
                and self.y0 >= other.y0 - EDGE and self.y1 <= other.y1 + EDGE)

    def text(self):
        return f"x {self.x0:g} to {self.x1:g}, y {self.y0:g} to {self.y1:g} um"


@dataclass
class Tie:
    pin: Box
    kind: str  # port, direct or riser
    ties: list = field(default_factory=list)  # (node, ohm)
    notes: list = field(default_factory=list)


def rectangle(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    if len(polygon.points) != 4 or abs(polygon.area() - (x1 - x0) * (y1 - y0)) > 1e-6:
        raise PinError(f"a shape at x {x0:g}, y {y0:g} on {polygon.layer}/{polygon.datatype} is not a rectangle")
    return Box(round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4))


@dataclass
class Layout:
    pins: list  # Box of every pin shape that holds a label of the net
    labels: list  # (x, y) of the net's labels
    metal: list  # Box, the pins' metal
    lower: list  # Box, the metal below
    cuts: list  # Box, the vias between them


def read_layout(path, cell_name, net, layer):
    """The net's pin shapes on one metal, and the metal, lower metal and vias around them."""
    if not Path(path).is_file():
        raise PinError(f"no layout at {path}")
    library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.cells}
    if cell_name not in cells:
        raise PinError(f"no cell {cell_name} in {path}")
    cell = cells[cell_name]

    def shapes(number, kind):
        return [rectangle(polygon) for polygon in cell.get_polygons(
            apply_repetitions=True, include_paths=True, depth=None, layer=number, datatype=kind)]

    labels = [tuple(label.origin) for label in cell.get_labels(apply_repetitions=True, depth=None)
              if label.text == net and label.layer == layer and label.texttype == LABEL]
    pin_shapes = shapes(layer, PIN)
    pins = []
    for x, y in labels:
        holders = [box for box in pin_shapes if box.holds(x, y)]
        if len(holders) != 1:
            raise PinError(f"the {net} label at x {x:g}, y {y:g} lies on {len(holders)} pin shapes, not one")
        if holders[0] not in pins:
            pins.append(holders[0])
    if not pins:
        raise PinError(f"no {net} pin on layer {layer} in {cell_name}")
    return Layout(sorted(pins, key=lambda box: (box.x0, box.y0)), labels, shapes(layer, DRAWING),
                  shapes(layer - 1, DRAWING), shapes(layer - 1, CUT))


def ext_scale(text, source):
    """um per unit of Magic's .ext and .res.ext coordinates."""
    match = EXT_SCALE.search(text)
    if not match:
        raise PinError(f"{source} has no scale line")
    # magic 8.3 writes lscale 500000 for its 0.005 um grid. the caller checks the port against the
    # drawing's labels, which catches a wrong unit.
    return float(match.group(1)) * 1e-8


def read_positions(text, label, source):
    """Position (um) of every node that Magic's resistance extraction made of one net, keyed by the
    suffix that the netlist gives it."""
    unit = ext_scale(text, source)
    positions = {}
    for name, x, y in RNODE.findall(text):
        if name == label:
            positions[""] = (int(x) * unit, int(y) * unit)
        elif name.startswith(label + "."):
            positions[name[len(label) + 1:]] = (int(x) * unit, int(y) * unit)
    if not positions:
        raise PinError(f"{source} has no node of {label}")
    return positions


def read_port(text, label, source):
    unit = ext_scale(text, source)
    for name, x0, y0, x1, y1 in PORT.findall(text):
        if name == label:
            return ((int(x0) + int(x1)) / 2 * unit, (int(y0) + int(y1)) / 2 * unit)
    raise PinError(f"{source} has no port {label}")


def net_label(nodes, ground):
    """Magic's label of the net, from the names of its pieces (vss__label0xn12)."""
    labels = set()
    for node in nodes:
        if node == ground:
            continue
        match = PIECE.match(node)
        if not match or not node.startswith(ground + "__"):
            raise PinError(f"{node} is not named as a piece of {ground}")
        labels.add(match.group(1))
    if len(labels) != 1:
        raise PinError(f"the pieces of {ground} carry {len(labels)} labels, not one")
    return labels.pop()


def suffix(node):
    return node.split("__", 1)[1][len(PIECE.match(node).group(1)):]


def span(box, axis):
    return (box.y0, box.y1) if axis == "y" else (box.x0, box.x1)


def common(first, second):
    return Box(max(first.x0, second.x0), max(first.y0, second.y0), min(first.x1, second.x1), min(first.y1, second.y1))


def joined_band(top, region, axis, layout):
    """Extent on axis of a metal shape and of the lower metal that reaches into region and is joined to it by vias."""
    low, high = span(top, axis)
    for lower in layout.lower:
        if not lower.overlaps(region) or not lower.overlaps(top):
            continue
        overlap = common(lower, top)
        if any(cut.within(overlap) for cut in layout.cuts):
            low, high = min(low, span(lower, axis)[0]), max(high, span(lower, axis)[1])
    return low, high


def leaving_side(riser, pin):
    sides = [side for side, past in (("up", riser.y1 > pin.y1 + EDGE), ("down", riser.y0 < pin.y0 - EDGE),
                                     ("right", riser.x1 > pin.x1 + EDGE), ("left", riser.x0 < pin.x0 - EDGE))
             if past]
    if len(sides) != 1:
        raise PinError(f"the metal at {riser.text()} leaves the pin at {pin.text()} on {len(sides)} sides")
    return sides[0]


def frame(box, side):
    """The box as (cross low, cross high, along near, along far) walking away from the pin on side."""
    if side == "up":
        return box.x0, box.x1, box.y0, box.y1
    if side == "down":
        return box.x0, box.x1, -box.y1, -box.y0
    if side == "right":
        return box.y0, box.y1, box.x0, box.x1
    return box.y0, box.y1, -box.x1, -box.x0


def local(position, side):
    x, y = position
    return {"up": (x, y), "down": (x, -y), "right": (y, x), "left": (y, -x)}[side]


def beyond(riser, pin, side):
    """The part of a riser outside the pin."""
    return {"up": Box(riser.x0, pin.y1, riser.x1, riser.y1), "down": Box(riser.x0, riser.y0, riser.x1, pin.y0),
            "right": Box(pin.x1, riser.y0, riser.x1, riser.y1), "left": Box(riser.x0, riser.y0, pin.x0, riser.y1)}[side]


def riser_ties(pin, riser, layout, nodes, sheet):
    """Network nodes where a riser from the pin meets the net, and the riser's resistance to each."""
    side = leaving_side(riser, pin)
    cross0, cross1, _, far = frame(riser, side)
    start = frame(pin, side)[3]
    width = cross1 - cross0
    along = "y" if side in ("up", "down") else "x"
    spots = [(node, *local(spot, side)) for node, spot in nodes]
    crossing = []
    for other in layout.metal:
        if other == riser or other.within(pin) or not other.overlaps(riser):
            continue
        low, high, near, _ = frame(other, side)
        if low < cross0 - EDGE and high > cross1 + EDGE and near > start + EDGE:
            crossing.append((near, other))

    # a riser into a bus
    if crossing:
        near, bus = min(crossing, key=lambda item: item[0])
        low, high = joined_band(bus, common(riser, bus), along, layout)
        if side in ("down", "left"):
            low, high = -high, -low
        inside = [(node, across) for node, across, run in spots if low - EDGE <= run <= high + EDGE]
        here = [node for node, across in inside if cross0 - EDGE <= across <= cross1 + EDGE]
        note = f"bus at {bus.text()}"
        if not here:
            before = [(cross0 - across, node) for node, across in inside if across < cross0]
            after = [(across - cross1, node) for node, across in inside if across > cross1]
            here = [min(group)[1] for group in (before, after) if group and min(group)[0] <= width]
            note += ", no node within the riser's width, so the nearest on each side"
        if not here:
            raise PinError(f"no node of the net where the riser at {riser.text()} meets the bus at {bus.text()}")
        ohm = sheet * (near - start) / width
        return [(node, ohm * len(here)) for node in here], note, near - start, width

    # a pin on a bus end
    low, high = joined_band(riser, beyond(riser, pin, side), "y" if along == "x" else "x", layout)
    along_run = [(run, node) for node, across, run in spots
                 if low - EDGE <= across <= high + EDGE and start - EDGE <= run <= far + EDGE]
    if not along_run:
        raise PinError(f"no node of the net along the metal at {riser.text()} from the pin at {pin.text()}")
    nearest = min(run for run, _ in along_run)
    here = [node for run, node in along_run if run <= nearest + EDGE]
    ohm = sheet * (nearest - start) / width
    note = f"bus end, {nearest - start:.2f} um to its first node"
    return [(node, ohm * len(here)) for node in here], note, nearest - start, width


def tie_pins(layout, port, positions, nodes, ground, sheet):
    """How every pin of the net is held at ground in the deck.

    The pin holding Magic's port node is the deck's own ground. Nodes that Magic placed on a
    pin are tied to it directly. A pin with none is reached through the metal that leaves it:
    each riser is tied, with its own sheet resistance from the pin's edge to the bus it runs
    into, to the network nodes on that bus within the riser's width.
    """
    if not any(pin.holds(*port) for pin in layout.pins):
        raise PinError(f"Magic's port of {ground} at x {port[0]:g}, y {port[1]:g} lies on no {ground} pin")
    spots = []
    for node in nodes:
        if node == ground:
            continue
        key = suffix(node)
        if key not in positions:
            raise PinError(f"Magic's resistance extraction places no node {key} of {ground}")
        if key.startswith("n"):
            spots.append((node, positions[key]))
    result = []
    for pin in layout.pins:
        if pin.holds(*port):
            result.append(Tie(pin, "port", notes=["Magic's port node"]))
            continue
        direct = [node for node, spot in spots if pin.holds(*spot)]
        if direct:
            result.append(Tie(pin, "direct", [(node, DIRECT_OHM) for node in sorted(direct)],
                              [f"{len(direct)} nodes on the pin"]))
            continue
        risers = [box for box in layout.metal if box.overlaps(pin) and not box.within(pin)]
        if not risers:
            raise PinError(f"no metal leaves the {ground} pin at {pin.text()}")
        tie = Tie(pin, "riser")
        for riser in sorted(risers, key=lambda box: (box.x0, box.y0)):
            ties, note, length, width = riser_ties(pin, riser, layout, spots, sheet)
            tie.ties += ties
            tie.notes.append(f"riser {riser.text()}: {length:.3f} um of {width:g} um, "
                             f"{ties[0][1] / len(ties):.4f} ohm to {len(ties)} node(s), {note}")
        result.append(tie)
    return result


def sheet_resistance(path, layer_name):
    """Ohm per square of a metal, from a LEF's RESISTANCE RPERSQ."""
    if not Path(path).is_file():
        raise PinError(f"no tech LEF at {path}")
    blocks = dict(re.findall(r"^LAYER (\S+)\s*$(.*?)^END \1\s*$", Path(path).read_text(), re.MULTILINE | re.DOTALL))
    match = re.search(r"^\s*RESISTANCE RPERSQ ([0-9.eE+-]+)", blocks.get(layer_name, ""), re.MULTILINE)
    if not match:
        raise PinError(f"{path} gives no RESISTANCE RPERSQ for {layer_name}")
    return float(match.group(1))
