import math

import pytest

from conftest import CASES
from measure.rc_pins import Box, Tie
from measure.rc_record import RecordError, expected_figures, pick_nodes, probe_deck, read_figures, sp_figures, \
    tie_lines, with_ties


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


def test_segment_diodes_of_each_tile_leave_out_the_dump_diode(picked):
    # X11 is segment a's second finger with source and drain swapped; X15 sits on ib1 with the
    # range switch's dump gate
    assert picked["diodes"] == {
        (1, "a"): ["vss__label1xt14", "vss__label1xt16"],
        (1, "b"): ["vss__label1xt17"],
        (2, "a"): ["vss__label1xt18"],
        (2, "b"): ["vss__label1xt19"],
    }


def test_bias_reference_is_the_replica_tail_and_its_diode(picked):
    assert picked["reference"] == ["vss__label1xt22", "vss__label1xt24"]


def test_xref_source_is_the_finger_on_ref_drain(picked):
    # X21 is an xdeg finger on the same gate, with its source on deg_source
    assert picked["xref"] == ["vss__label1xt26"]
    deck = probe_deck(picked, "rc_tiles.spice")
    assert "let xref_source[0] = v(xcore.vss__label1xt26)" in deck
    assert "let xref_source_mv = 1000*mean(xref_source)" in deck


def test_every_vss_node_is_collected(picked):
    assert "vss" in picked["pieces"] and "vss__label1xn1" in picked["pieces"]
    assert "vss__label1xt25" in picked["pieces"]
    assert len(picked["pieces"]) == 28
    assert all(piece.split("__")[0] == "vss" for piece in picked["pieces"])


def test_ports_are_probed_at_the_deck_net(picked):
    deck = probe_deck(picked, "rc_tiles.spice")
    assert "let tile1_tail[0] = v(vss)" in deck
    assert "let tile1_tail[1] = v(xcore.vss__label1xt1)" in deck
    assert "let tile2_tail = vector(4)" in deck
    assert "let tile1_diode_a_mv = 1000*mean(tile1_diode_a)" in deck
    assert "let over_reference_mv = vecmax(tops) - reference_min_mv" in deck
    assert "let core_ma = 1000*i(vground)" in deck
    assert deck.count(".control") == 1 and deck.count(".endc") == 1


def test_pin_currents_are_summed_from_their_ties(picked):
    pins = [Tie(Box(0, 0, 10, 2), "port"),
            Tie(Box(20, 0, 40, 2), "riser", [("vss__label1xn1", 0.2), ("vss__label1xt9", 0.4)])]
    deck = probe_deck(picked, "rc_tiles.spice", pins)
    assert "let pin1_ma = 1000*i(vground)" in deck
    assert "let pin2_ma = pin2_ma + 1000*v(xcore.vss__label1xt9)/0.4" in deck
    assert "let core_ma = core_ma + pin2_ma" in deck
    lines = tie_lines(pins)
    assert "Rpin2_1 vss__label1xn1 0 0.2" in lines and len([line for line in lines if line.startswith("R")]) == 2


def test_ties_go_inside_the_core(netlist):
    text = with_ties(netlist, "dda_core", ["Rpin1_1 vss__label1xn1 0 0.2"])
    assert text.index("Rpin1_1") < text.index(".ends dda_core") and text.count("Rpin1_1") == 1
    with pytest.raises(RecordError, match="no .subckt dda_other"):
        with_ties(netlist, "dda_other", [])


def test_merged_fingers_count_by_nf():
    text = (".subckt dda_core vss\n"
            "Xm0 vss vbn_a1 xcell1_sm_a vss sky130_fd_pr__nfet_01v8 w=330 l=0.3 nf=66\n"
            "Xm1 vss vbn_a1 xcell1_sc_a vss sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=8\n"
            "Xm2 vss vbn_b1 xcell1_sm_b vss sky130_fd_pr__nfet_01v8 w=330 l=0.3 nf=66\n"
            "Xm3 vss vbn_b1 xcell1_sc_b vss sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=8\n"
            "Xm4 ia1 ia1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2\n"
            "Xm5 ib1 vbn_b1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2\n"
            "Xm6 vss xbias_vbn_rep xbias_tail_replica vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1\n"
            "Xm7 xbias_vbn_rep xbias_vbn_rep vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2\n"
            "Xm8 ref_drain xbias_ref_gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1\n"
            ".ends\n")
    picked = pick_nodes(text, tiles=1)
    assert picked["fingers"] == {1: 148}
    assert picked["tails"] == {1: ["vss"]} and picked["reference"] == ["vss"] and picked["xref"] == ["vss"]
    assert picked["pieces"] == ["vss"]


def test_unnamed_tail_nets_fail():
    text = (CASES / "rc_tiles_unnamed.spice").read_text()
    with pytest.raises(RecordError, match="tile 2 has no tail on sm_b, sc_b"):
        pick_nodes(text, tiles=2)


@pytest.mark.parametrize("changes, tiles, message", [
    ([], 4, "expected tail fingers in tiles 1 to 4"),
    ([("X6 xcell2_sm_a__a_300_50t1 vbn_a2__label12xt1 vss__label1xt9",
       "X6 xcell2_sm_a__a_300_50t1 vbn_a2__label12xt1 xcell2_tap__a_1_1t1")], 2, "not on vss"),
    ([("X8 xcell2_sm_b__a_320_50t1 vbn_b2__label13xt1", "X8 xcell2_sm_b__a_320_50t1 vbn_b1__label9xt9")],
     2, "tile 2 has its gate on vbn_b1, not on vbn_b2"),
    ([("X14 ib2__label17xt1 vbn_b2__label13xt3", "X14 ib2__label17xt1 xrange_dump_gate__a_5_5t2")],
     2, "tile 2 has no segment b diode"),
    ([("X13 ia2__label16xt1 ia2__label16xt2", "X13 ia2__label16xt1 xcell2_vbn_a__a_1_1t1")],
     2, "tile 2 has no segment a diode"),
    ([("X17 xbias_vbn_rep__a_22_10t2 xbias_vbn_rep__a_22_10t3", "X17 xbias_vbn_rep__a_22_10t2 xbias_ref__a_1_1t1")],
     2, "no replica diode"),
    ([("X16 xbias_tail_replica__a_20_10t1 xbias_vbn_rep__a_22_10t1", "X16 xbias_tail_replica__a_20_10t1 vg__a_1_1t1")],
     2, "no replica tail"),
    ([("X20 ref_drain__label2xt1", "X20 xbias_deg_drain__a_41_10t2")], 2, "no xref of length 0.15"),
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
    values = {name: float(index) for index, name in enumerate(reversed(expected_figures(4, 6)))}
    figures = read_figures(log_of(values), pins=6)
    assert list(figures) == expected_figures(4, 6)
    assert figures["over_reference_mv"] == values["over_reference_mv"]
    assert "pin6_ma" in figures and "pin7_ma" not in figures


def test_a_missing_pin_current_fails():
    values = {name: 1.0 for name in expected_figures(4, 6) if name != "pin4_ma"}
    with pytest.raises(RecordError, match="pin4_ma"):
        read_figures(log_of(values), pins=6)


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


def test_sp_figures_of_the_rc_network(sp_folder, tmp_path):
    # the test network's shunt capacitance makes its gain fall across the band
    (tmp_path / "sp_hi.raw").write_bytes((sp_folder / "sp_hi.raw").read_bytes())
    (tmp_path / "run.log").write_text("rgate_ohm = 6.21\n")
    figures = sp_figures(tmp_path)
    assert figures["rgate_ohm"] == pytest.approx(6.21)
    assert figures["gain_min_hi_db"] == pytest.approx(figures["gain_3g_hi_db"])
    assert figures["gain_1g_hi_db"] > figures["gain_3g_hi_db"]
    assert figures["ripple_hi_db"] > figures["gain_1g_hi_db"] - figures["gain_3g_hi_db"]


@pytest.mark.parametrize("log", ["", "rgate_ohm = nan\n", "rgate_ohm = 1\nrgate_ohm = 2\n"])
def test_sp_figures_need_one_gate_resistance(sp_folder, tmp_path, log):
    (tmp_path / "sp_hi.raw").write_bytes((sp_folder / "sp_hi.raw").read_bytes())
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(RecordError, match="rgate_ohm"):
        sp_figures(tmp_path)
