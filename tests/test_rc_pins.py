import math

import gdstk
import pytest

from conftest import CASES
from measure.rc_pins import PinError, read_layout, read_port, read_positions, sheet_resistance, tie_pins
from measure.rc_record import locate_pins

PINS = {"port": (0, 0, 10, 2), "direct": (20, 0, 40, 2), "risers": (60, 0, 80, 2), "end": (99, 9, 100, 12)}
METAL = [(60, 0, 65, 12), (75, 0, 80, 12), (50, 9, 100, 12)]
PIECES = ["vss"] + [f"vss__label1xn{number}" for number in range(1, 11)] + ["vss__label1xt1"]
PICKED = {"pieces": PIECES, "instances": 0}

# a small extraction in Magic's formats, written here so that no extraction file is committed:
# the core's ports, and the resistance extraction's nodes and one resistor
PORTS_EXT = """timestamp 1626557169
version 8.3
tech sky130A
style ngspice()
scale 1000 1 500000
port "label2x" 1 4000 200 4000 200 m2
port "label1x" 2 1000 200 1000 200 m3
"""
NODES_EXT = """scale 1000 1 500000
rnode "label1x" 0 0 1000 200 0
rnode "label1x.n1" 0 0 5000 200 0
rnode "label1x.n2" 0 0 7000 100 0
rnode "label1x.t1" 0 0 6000 200 0
rnode "label1x.n3" 0 0 12400 1720 0
rnode "label1x.n4" 0 0 12600 1000 0
rnode "label1x.n5" 0 0 14600 2100 0
rnode "label1x.n6" 0 0 16400 2100 0
rnode "label1x.n7" 0 0 13600 2100 0
rnode "label1x.n8" 0 0 18000 2100 0
rnode "label1x.n9" 0 0 11000 2100 0
rnode "label1x.n10" 0 0 15400 1000 0
rnode "label2x.n1" 0 0 4000 200 0
resist "label1x" "label1x.n1" 0.5
"""


def draw(path, extra=(), labels=()):
    library = gdstk.Library()
    cell = library.new_cell("dda_core")
    for x0, y0, x1, y1 in list(PINS.values()) + METAL + list(extra):
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=70, datatype=20))
    for x0, y0, x1, y1 in list(PINS.values()) + [box for box in extra if box[0] >= 200]:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=70, datatype=16))
        cell.add(gdstk.Label("vss", ((x0 + x1) / 2, (y0 + y1) / 2), layer=70, texttype=5))
    for origin in labels:
        cell.add(gdstk.Label("vss", origin, layer=70, texttype=5))
    cell.add(gdstk.rectangle((50, 8.5), (100, 12.5), layer=69, datatype=20))
    cell.add(gdstk.rectangle((70, 10), (70.2, 10.2), layer=69, datatype=44))
    cell.add(gdstk.rectangle((0, 0), (10, 2), layer=69, datatype=20))
    library.write_gds(str(path))
    return path


def ties_of(path, pieces=PIECES, positions=None, port=(5.0, 1.0)):
    if positions is None:
        positions = read_positions(NODES_EXT, "label1x", "rc_pins.res.ext")
    layout = read_layout(path, "dda_core", "vss", 70)
    return tie_pins(layout, port, positions, pieces, "vss", 0.05)


@pytest.fixture
def layout_file(tmp_path):
    return draw(tmp_path / "pins.gds")


def by_node(tie):
    return {node.split("__label1x")[1]: round(ohm, 6) for node, ohm in tie.ties}


def test_every_pin_is_found_west_to_east(layout_file):
    ties = ties_of(layout_file)
    assert [(tie.pin.x0, tie.pin.y0, tie.pin.x1, tie.pin.y1) for tie in ties] == list(PINS.values())
    assert [tie.kind for tie in ties] == ["port", "direct", "riser", "riser"]


def test_nodes_on_a_pin_are_tied_directly_but_not_device_terminals(layout_file):
    assert by_node(ties_of(layout_file)[1]) == {"n1": 0.001, "n2": 0.001}


def test_risers_reach_the_bus_nodes_through_their_own_resistance(layout_file):
    # the first riser's node lies on the met2 under the bus, which a via joins to it; the
    # second riser has no node within its width, so it takes the nearest on each side, and
    # neither takes the nodes that lie under a riser below the bus
    assert by_node(ties_of(layout_file)[2]) == {"n3": 0.07, "n5": 0.14, "n6": 0.14}


def test_a_pin_on_the_end_of_a_bus_reaches_its_first_node(layout_file):
    assert by_node(ties_of(layout_file)[3]) == {"n8": 0.15}


def test_positions_and_port_follow_magic_scale():
    positions = read_positions(NODES_EXT, "label1x", "rc_pins.res.ext")
    assert positions[""] == pytest.approx((5.0, 1.0))
    assert positions["n3"] == pytest.approx((62.0, 8.6))
    assert "n1" in positions and len(positions) == 12
    assert read_port(PORTS_EXT, "label1x", "rc_pins.ext") == pytest.approx((5.0, 1.0))


def test_sheet_resistance_is_read_from_the_lef():
    assert math.isclose(sheet_resistance(CASES / "rc_pins.lef", "met3"), 0.05)
    with pytest.raises(PinError, match="no RESISTANCE RPERSQ for met4"):
        sheet_resistance(CASES / "rc_pins.lef", "met4")


def test_located_from_the_files(layout_file, tmp_path):
    magic = tmp_path / "magic"
    magic.mkdir()
    (magic / "flat.ext").write_text(PORTS_EXT)
    (magic / "flat.res.ext").write_text(NODES_EXT)
    ties = locate_pins(PICKED, layout_file, magic, CASES / "rc_pins.lef", "dda_core", "vss")
    assert [tie.kind for tie in ties] == ["port", "direct", "riser", "riser"]
    with pytest.raises(ValueError, match="come from different extractions"):
        locate_pins({**PICKED, "instances": 3}, layout_file, magic, CASES / "rc_pins.lef", "dda_core", "vss")
    (magic / "flat.ext").write_text(PORTS_EXT.replace("1000 200 1000 200", "9000 200 9000 200"))
    with pytest.raises(ValueError, match="sits on none of the vss labels"):
        locate_pins(PICKED, layout_file, magic, CASES / "rc_pins.lef", "dda_core", "vss")
    (magic / "flat.res.ext").unlink()
    with pytest.raises(ValueError, match="no flat.res.ext"):
        locate_pins(PICKED, layout_file, magic, CASES / "rc_pins.lef", "dda_core", "vss")


def test_a_label_off_every_pin_fails(tmp_path):
    path = draw(tmp_path / "pins.gds", labels=[(150, 1)])
    with pytest.raises(PinError, match="label at x 150, y 1 lies on 0 pin shapes"):
        ties_of(path)


def test_a_port_off_every_pin_fails(layout_file):
    with pytest.raises(PinError, match="lies on no vss pin"):
        ties_of(layout_file, port=(45.0, 1.0))


def test_a_riser_with_no_node_near_fails(layout_file):
    positions = read_positions(NODES_EXT, "label1x", "rc_pins.res.ext")
    for key in ("n5", "n6"):
        del positions[key]
    pieces = [piece for piece in PIECES if not piece.endswith(("n5", "n6"))]
    with pytest.raises(PinError, match="no node of the net where the riser at x 75 to 80"):
        ties_of(layout_file, pieces=pieces, positions=positions)


def test_a_node_that_magic_did_not_place_fails(layout_file):
    with pytest.raises(PinError, match="places no node n99 of vss"):
        ties_of(layout_file, pieces=PIECES + ["vss__label1xn99"])


def test_a_pin_that_nothing_leaves_fails(tmp_path):
    path = draw(tmp_path / "pins.gds", extra=[(200, 0, 210, 2)])
    with pytest.raises(PinError, match="no metal leaves the vss pin at x 200 to 210"):
        ties_of(path)


def test_a_shape_that_is_not_a_rectangle_fails(tmp_path):
    path = tmp_path / "pins.gds"
    draw(path)
    library = gdstk.read_gds(str(path))
    library.cells[0].add(gdstk.Polygon([(0, 20), (4, 20), (4, 22), (2, 24), (0, 22)], layer=70, datatype=20))
    library.write_gds(str(path))
    with pytest.raises(PinError, match="not a rectangle"):
        ties_of(path)
