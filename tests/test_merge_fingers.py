import re
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "layout"))
from merge_fingers import NetlistError, merge  # noqa: E402

DEVICE = re.compile(r"^(Xm\d+) (\S+) (\S+) (\S+) (\S+) (\S+) (.*)$")


def devices(text):
    found = {}
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match:
            values = dict(item.split("=") for item in match.group(7).split())
            found[match.group(2, 3, 4, 6)] = {name: float(value) for name, value in values.items()}
    return found


@pytest.fixture(scope="module")
def merged():
    return merge((CASES / "fingers.spice").read_text())


def test_parallel_fingers_in_either_orientation_become_one_device(merged):
    pair = devices(merged)[("a", "g", "s", "sky130_fd_pr__nfet_01v8")]
    assert pair["nf"] == 3
    assert pair["w"] == pytest.approx(15)
    assert pair["l"] == pytest.approx(0.15)


def test_areas_follow_the_swapped_finger(merged):
    pair = devices(merged)[("a", "g", "s", "sky130_fd_pr__nfet_01v8")]
    # X1 has s as its drain, so its 1.325 um2 goes to the source side of the merged device
    assert pair["ad"] == pytest.approx(0.7 + 0.7 + 0.7)
    assert pair["as"] == pytest.approx(1.325 + 1.325 + 0.7)
    assert pair["pd"] == pytest.approx(5.28 * 3)
    assert pair["ps"] == pytest.approx(10.53 * 2 + 5.28)


def test_other_length_stays_apart(merged):
    found = devices(merged)
    assert found[("b", "g", "s", "sky130_fd_pr__nfet_01v8")]["nf"] == 1
    assert found[("b", "g", "s", "sky130_fd_pr__nfet_01v8")]["l"] == pytest.approx(0.3)
    assert len(found) == 3


def test_passives_and_wiring_pass_through(merged):
    for line in ("X5 s vss vss sky130_fd_pr__res_high_po_2p85 l=8", "X6 a vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20",
                 "Cw0 a b 1.5e-16", "Cw1 g vss 2.0e-15"):
        assert line in merged
    assert merged.rstrip().endswith(".ends")


@pytest.mark.parametrize("change", [
    ("X3 b g s vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.3",
     "X3 b g s vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5"),
    ("X3 b g s vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.3",
     "X3 b g s vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.3 m=2"),
    ("X3 b g s vss sky130_fd_pr__nfet_01v8 ad=0.7", "X3 b g sky130_fd_pr__nfet_01v8 ad=0.7"),
    (".ends\n", ""),
])
def test_garbled_netlist_fails(change):
    text = (CASES / "fingers.spice").read_text()
    assert change[0] in text
    with pytest.raises(NetlistError):
        merge(text.replace(change[0], change[1]))
