import pytest

from conftest import figures_of, run_post
from test_compression import simulate

HEAD = ["supply edge bench's record with known device voltages and pin current",
        "voutp outp 0 pwl(0 0 100n 1.8 700n 1.8 710n 2.3 720n 1.8)", "voutn outn 0 1.8",
        "ipins 0 pins_node 25m", "vsense pins_node 0 0"]
CONTROL = ["tran 1n 1200n 0 1n", "let pins = vsense#branch", "settype current pins",
           "write supply_edge.raw"]

# a cascode drain ringing to 2.1 V late in the record and a gate lifted early: cascode Vds
# 1.6 V and Vgd 0.7 V, main Vgs 1.05 V, compensator Vgs 0.95 V and Vgd 0.8 V
SPECIAL = {
    "xdut.d2p": "pwl(0 1.8 800n 1.8 810n 2.1 820n 1.8)",
    "xdut.g3n": "pwl(0 1.0 200n 1.0 210n 1.3 220n 1.0)",
}
KNOWN = {
    "cas_vds_v": 1.6, "cas_vgs_v": 0.9, "cas_vgd_v": 0.7,
    "main_vds_v": 0.25, "main_vgs_v": 1.05, "main_vgd_v": 0.8,
    "comp_vds_v": 0.15, "comp_vgs_v": 0.95, "comp_vgd_v": 0.8,
    "tap_v": 2.1, "out_v": 2.3, "supply_ma": 25.0, "vcas_v": 1.4,
}


@pytest.fixture(scope="session")
def edge_folder(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("edge"), tone=None, head=HEAD, special=SPECIAL, control=CONTROL)


def test_known_record(edge_folder):
    figures = figures_of(run_post("post_supply_edge", edge_folder))
    assert list(figures) == list(KNOWN)
    for name, value in KNOWN.items():
        assert figures[name] == pytest.approx(value, abs=1e-3), name


def test_short_record(tmp_path):
    control = [line.replace("1200n", "800n") for line in CONTROL]
    simulate(tmp_path, tone=None, head=HEAD, special=SPECIAL, control=control)
    result = run_post("post_supply_edge", tmp_path)
    assert result.returncode != 0
    assert "shorter than 1000 ns" in result.stderr
    assert result.stdout == ""


def test_missing_current(tmp_path):
    control = [line for line in CONTROL if "pins" not in line]
    simulate(tmp_path, tone=None, head=HEAD, special=SPECIAL, control=control)
    result = run_post("post_supply_edge", tmp_path)
    assert result.returncode != 0
    assert "no variable 'i(pins)'" in result.stderr
    assert result.stdout == ""


def test_missing_record(tmp_path):
    result = run_post("post_supply_edge", tmp_path)
    assert result.returncode != 0
    assert "supply_edge.raw" in result.stderr
