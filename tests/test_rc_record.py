import math

import pytest

from conftest import CASES
from measure.rc_record import RecordError, expected_figures, pick_nodes, probe_deck, read_figures


@pytest.fixture(scope="module")
def netlist():
    return (CASES / "rc_tiles.spice").read_text()


@pytest.fixture(scope="module")
def picked(netlist):
    return pick_nodes(netlist, tiles=2)


def test_tail_sources_of_each_tile(picked):
    # X2 has its source on the port node, X0 and X7 are drawn with source and drain swapped,
    # and X3 and X4 share one source node
    assert picked["tails"] == {
        1: ["vss", "vss__label1xt1", "vss__label1xt3", "vss__label1xt5"],
        2: ["vss__label1xt11", "vss__label1xt12", "vss__label1xt13", "vss__label1xt9"],
    }
    assert picked["fingers"] == {1: 5, 2: 4}


def test_bias_diode_leaves_out_the_replica_and_the_tile_diode(picked):
    assert picked["diode"] == ["vss__label1xt14", "vss__label1xt16"]


def test_ports_are_probed_at_the_deck_net(picked):
    deck = probe_deck(picked, "rc_tiles.spice")
    assert "let tile1_rise[0] = v(vss)" in deck
    assert "let tile1_rise[1] = v(xcore.vss__label1xt1)" in deck
    assert "let tile2_rise = vector(4)" in deck
    assert "echo diode_rise_min_mv = $&diode_rise_min_mv" in deck
    assert deck.count(".control") == 1 and deck.count(".endc") == 1


def test_merged_fingers_count_by_nf():
    text = (".subckt dda_core vss\n"
            "Xm0 vss vbn_a xcell1_sm_a vss sky130_fd_pr__nfet_01v8 w=330 l=0.3 nf=66\n"
            "Xm1 vss vbn_a xcell1_sc_a vss sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=8\n"
            "Xm2 vss vbn_b xcell1_sm_b vss sky130_fd_pr__nfet_01v8 w=330 l=0.3 nf=66\n"
            "Xm3 vss vbn_b xcell1_sc_b vss sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=8\n"
            "Xm4 vbn_a vbn_a vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=8\n"
            ".ends\n")
    picked = pick_nodes(text, tiles=1)
    assert picked["fingers"] == {1: 148}
    assert picked["tails"] == {1: ["vss"]} and picked["diode"] == ["vss"]


def test_unnamed_tail_nets_fail():
    text = (CASES / "rc_tiles_unnamed.spice").read_text()
    with pytest.raises(RecordError, match="tile 2 has no tail on sm_b, sc_b"):
        pick_nodes(text, tiles=2)


@pytest.mark.parametrize("changes, tiles, message", [
    ([], 4, "expected tail fingers in tiles 1 to 4"),
    ([("X6 xcell2_sm_a__a_300_50t1 vbn_a__label8xt4 vss__label1xt9",
       "X6 xcell2_sm_a__a_300_50t1 vbn_a__label8xt4 xcell2_tap__a_1_1t1")], 2, "not on vss"),
    ([("X10 vbn_a__label8xt6", "X10 xbias_ref__a_1_1t1"),
      ("X11 vss__label1xt16 vbn_a__label8xt8 vbn_a__label8xt9", "X11 vss__label1xt16 vbn_a__label8xt8 xbias_ref__a_1_1t2")],
     2, "no diode"),
    ([(".subckt dda_core", ".subckt dda_other")], 2, "no .subckt dda_core"),
    ([("ps=5.28 w=5 l=0.3\nX1 ", "ps=5.28 w=5\nX1 ")], 2, "no length on X0"),
])
def test_wrong_nets_fail(netlist, changes, tiles, message):
    text = netlist
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    with pytest.raises(RecordError, match=message):
        pick_nodes(text, tiles=tiles)


def log_of(values):
    return "\n".join(["Circuit: dda core", "No. of Data Rows : 1"] +
                     [f"{name} = {value}" for name, value in values.items()]) + "\n"


def test_figures_are_read_in_order():
    values = {name: float(index) for index, name in enumerate(reversed(expected_figures(4)))}
    figures = read_figures(log_of(values))
    assert list(figures) == expected_figures(4)
    assert figures["spread_pct"] == values["spread_pct"]


@pytest.mark.parametrize("broken", ["missing", "nan", "text", "twice"])
def test_broken_figures_fail(broken):
    values = {name: 1.0 for name in expected_figures(4)}
    text = log_of(values)
    if broken == "missing":
        text = text.replace("tile3_ma = 1.0\n", "")
    elif broken == "nan":
        text = text.replace("tile3_ma = 1.0", f"tile3_ma = {math.nan}")
    elif broken == "text":
        text = text.replace("tile3_ma = 1.0", "tile3_ma = $&tile3_ma")
    else:
        text += "tile3_ma = 1.0\n"
    with pytest.raises(RecordError, match="tile3_ma"):
        read_figures(text)
