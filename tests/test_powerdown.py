import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import figures_of, run_post

# four one-port loads: 100 ohm on every port gives S11 = S22 = 1/3 (-9.54 dB), and 100 kohm from
# each input to its output leaks a known forward and reverse isolation
SP_DECK = """powerdown post test: s-parameters with enable low
vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
vport2 p2 0 dc 0 ac 1 portnum 2 z0 50
vport3 p3 0 dc 0 ac 1 portnum 3 z0 50
vport4 p4 0 dc 0 ac 1 portnum 4 z0 50
r1 p1 0 100
r2 p2 0 100
r3 p3 0 100
r4 p4 0 100
rleak_p p1 p3 100k
rleak_n p2 p4 100k
.control
sp lin 291 100meg 3g
write powerdown_sp.raw s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end
"""

# running record: 44.72 mV a side at the source and 2 x 50 mV at the output, 6.99 dB
RUN_DECK = """powerdown post test: running gain
vsp srcp 0 sin(0 44.72m 1g)
vsn srcn 0 sin(0 -44.72m 1g)
vop outp 0 sin(1.8 50m 1g)
von outn 0 sin(1.8 -50m 1g)
.control
tran 0.1n 40n 0 0.1n
write powerdown_run.raw v(outp) v(outn) v(srcp) v(srcn)
.endc
.end
"""

CASCODES = [f"xdut.xcore.xcell{cell}.x{side}_{segment}" for cell in range(1, 5) for side in "pn" for segment in "ab"]


def wake_deck(wake_ns, tone_after_mv, drain_peak):
    # enable falls at 2 us and rises at 12 us; 34 mA runs before, 1 uA while down; the output
    # tone comes back at wake_ns after the edge to tone_after_mv a side
    drains = "\n".join(f"vd{cell}{side} xdut.d{cell}{side} 0 pwl(0 1.8 2.2u 1.8 2.3u {drain_peak} 2.5u 1.8)"
                       for cell in range(1, 5) for side in "pn")
    sources = "\n".join(f"vs{k} {name} 0 0.7" for k, name in enumerate(CASCODES))
    rise = 12e-6 + wake_ns * 1e-9
    return f"""powerdown post test: turn-off and wake-up
venable enable 0 pwl(0 1.8 2u 1.8 2.002u 0 12u 0 12.002u 1.8)
isupply supply_node 0 pwl(0 34m 2u 34m 2.5u 1u 12u 1u 12.1u 34m)
vsupply supply_node 0 0
vg xdut.vg 0 pwl(0 1.18 12u 1.179)
bamp amp 0 v = time > {rise} ? {tone_after_mv}e-3 : 1e-6
bop outp 0 v = 1.8 + v(amp)*sin(6.283185307e9*time)
bon outn 0 v = 1.8 - v(amp)*sin(6.283185307e9*time)
{drains}
{sources}
.options method=gear
.control
tran 0.1n 20u 0 0.1n
write powerdown.raw
.endc
.end
"""


def simulate(folder, wake_ns=100, tone_after_mv=50, drain_peak=2.0):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = Path(folder)
    decks = {"sp.sp": SP_DECK, "run.sp": RUN_DECK, "wake.sp": wake_deck(wake_ns, tone_after_mv, drain_peak)}
    for name, text in decks.items():
        (folder / name).write_text(text)
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=300)
        if result.returncode != 0 or "error" in result.stdout.lower():
            pytest.fail(f"ngspice failed on {name}:\n{result.stdout[-2000:]}")
    return folder


@pytest.fixture(scope="module")
def woken(tmp_path_factory):
    return figures_of(run_post("post_powerdown", simulate(tmp_path_factory.mktemp("powerdown"))))


def test_match_and_isolation(woken):
    assert woken["off_s11_db"] == pytest.approx(-9.54, abs=0.02)
    assert woken["off_s22_db"] == pytest.approx(-9.54, abs=0.02)
    assert woken["off_forward_db"] < -60
    assert woken["off_forward_db"] == pytest.approx(woken["off_reverse_db"], abs=0.01)


def test_currents_and_wake(woken):
    assert woken["run_ma"] == pytest.approx(34, rel=1e-3)
    assert woken["off_ua"] == pytest.approx(1, rel=1e-3)
    assert woken["wake_ma"] == pytest.approx(34, rel=1e-3)
    assert woken["run_gain_db"] == pytest.approx(6.99, abs=0.01)
    assert woken["wake_error_db"] == pytest.approx(0, abs=0.01)
    assert woken["wake_us"] == pytest.approx(0.1, abs=0.006)
    assert woken["vg_droop_mv"] == pytest.approx(0.833, abs=0.01)


def test_stress(woken):
    assert woken["peak_drain_off_v"] == pytest.approx(2.0, abs=1e-3)
    assert woken["peak_cascode_vds_off_v"] == pytest.approx(1.3, abs=1e-3)
    assert woken["peak_cascode_vds_on_v"] == pytest.approx(1.1, abs=1e-3)


def test_dead_wake_reads_the_gain_it_lost(tmp_path):
    figures = figures_of(run_post("post_powerdown", simulate(tmp_path, tone_after_mv=5)))
    assert figures["wake_error_db"] == pytest.approx(20, abs=0.01)
    assert "wake_us" not in figures


def test_missing_cascode_source(tmp_path):
    folder = simulate(tmp_path)
    (folder / "wake.sp").write_text(wake_deck(100, 50, 2.0).replace(f"vs0 {CASCODES[0]} 0 0.7\n", ""))
    subprocess.run(["ngspice", "-b", "wake.sp"], cwd=folder, capture_output=True, timeout=300)
    result = run_post("post_powerdown", folder)
    assert result.returncode != 0
    assert "no source net of the cascode" in result.stderr
    assert result.stdout == ""


def test_wakeup_plot(tmp_path):
    from measure import wakeup_plot

    folder = simulate(tmp_path)
    path = tmp_path / "wakeup.png"
    assert wakeup_plot.main(["--run", str(folder), "--label", "test record", "--out", str(path)]) == 0
    assert 0 < path.stat().st_size <= wakeup_plot.MAX_BYTES
