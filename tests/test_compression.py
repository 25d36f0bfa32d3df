import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT, figures_of, run_post
from measure.compression import (
    CompressionError, analyse, compression, main, spread, worst_corner)
from measure.post_compression import devices, stress_figures

CELLS = (1, 2, 3, 4)
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")

# every net of the record at a level of its own; the exceptions make the peaks below
LEVELS = {"d": "1.8", "g": "1.0", "xp": "0.5", "xn": "0.5", "sm": "0.25", "sc": "0.35"}
SPECIAL = {
    # drain tap of cell 4 to 2.0 V: cascode Vds 1.5 V, Vgd 0.6 V, least Vds 1.1 V
    "xdut.d4n": "sin(1.8 0.2 1g)",
    # a gate spike long before the window: main Vgs 1.05 V, compensator Vgs 0.95 V, Vgd 0.8 V
    "xdut.g3n": "pwl(0 1.0 2n 1.0 3n 1.3 4n 1.0)",
    # a tail node lifted before the window, which the least Vds must leave out
    "xdut.xcore.xcell1_sm_b": "pwl(0 0.45 5n 0.45 6n 0.25)",
}
KNOWN = {
    "pin_dbm": 10 * math.log10(0.2 ** 2 / 800 / 1e-3),
    "pout_dbm": 10 * math.log10(0.5 ** 2 / 200 / 1e-3),
    "gain_db": 20 * math.log10(0.5 / 0.2) + 6.0206,
    "cas_vds_v": 1.5, "cas_vgs_v": 0.9, "cas_vgd_v": 0.6,
    "main_vds_v": 0.25, "main_vgs_v": 1.05, "main_vgd_v": 0.8,
    "comp_vds_v": 0.15, "comp_vgs_v": 0.95, "comp_vgd_v": 0.8,
    "tap_v": 2.0, "cas_vds_least_v": 1.1, "main_vds_least_v": 0.25,
}


def record_deck(stop_ns=30, leave_out=None, special=None, head=None, control=None):
    special = SPECIAL if special is None else special
    lines = head or ["compression bench's record with a known tone and known device voltages",
                     "vsrcp srcp 0 sin(0 0.1 1g)", "vsrcn srcn 0 sin(0 -0.1 1g)",
                     "voutp outp 0 sin(1.8 0.25 1g)", "voutn outn 0 sin(1.8 -0.25 1g)"]
    lines = lines + ["vvcas xdut.xcore.vcas 0 1.4"]
    nets = []
    for cell in CELLS:
        nets += [(f"xdut.{kind}{cell}{side}", LEVELS[kind]) for kind in "dg" for side in "pn"]
        nets += [(f"xdut.xcore.xcell{cell}_{kind}_{segment}", LEVELS[kind])
                 for kind in ("xp", "xn", "sm", "sc") for segment in "ab"]
    for index, (net, level) in enumerate(nets):
        if net != leave_out:
            lines.append(f"v{index} {net} 0 {special.get(net, level)}")
    control = control or [f"tran 2p {stop_ns}n 0 2p", "write compression.raw"]
    lines += [".control"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, tone="tone_hz = 1e9\n", **options):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "record.sp").write_text(record_deck(**options))
    result = subprocess.run(["ngspice", "-b", "record.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or "error" in result.stdout.lower():
        pytest.fail(f"ngspice failed:\n{result.stdout[-2000:]}")
    if tone is not None:
        (folder / "compression_tone.txt").write_text(tone)
    return folder


@pytest.fixture(scope="session")
def record_folder(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("compression"))


def assert_fails(folder, words):
    result = run_post("post_compression", folder)
    assert result.returncode != 0
    assert words in result.stderr
    assert result.stdout == ""


def test_known_record(record_folder):
    figures = figures_of(run_post("post_compression", record_folder))
    assert list(figures) == list(KNOWN)
    for name, value in KNOWN.items():
        assert figures[name] == pytest.approx(value, abs=2e-3), name


def test_devices_follow_the_cell_netlist():
    # every pair, compensator and cascode of spice/dda_cell.spice, as (group, drain, gate, source)
    expected = []
    for line in (ROOT / "spice" / "dda_cell.spice").read_text().splitlines():
        match = re.match(r"^x(cas|main|comp)_[ab][pn] (\S+) (\S+) (\S+) vss ", line)
        if match:
            expected.append(match.groups())
    assert len(expected) == 12

    nets = {name: name for name in ("dp", "dn", "gp", "gn")}
    nets.update({f"{kind}_{segment}": f"{kind}_{segment}"
                 for kind in ("xp", "xn", "sm", "sc") for segment in "ab"})
    assert sorted(devices(nets, "vcas")) == sorted(expected)


def flat_cell(**levels):
    nets = {f"{kind}{side}": float(LEVELS[kind]) for kind in "dg" for side in "pn"}
    nets.update({f"{kind}_{segment}": float(LEVELS[kind]) for kind in ("xp", "xn", "sm", "sc") for segment in "ab"})
    nets.update(levels)
    return {name: np.full(4, value) if np.isscalar(value) else np.asarray(value, dtype=float)
            for name, value in nets.items()}


@pytest.mark.parametrize("high_cell", [0, 3])
def test_stress_takes_the_worst_cell_in_either_order(high_cell):
    cells = [flat_cell() for _ in CELLS]
    cells[high_cell] = flat_cell(dp=[1.8, 2.2, 1.8, 1.8])
    cells[3 - high_cell] = flat_cell(dn=[1.8, 1.8, 2.1, 1.8])
    figures = dict(stress_figures(np.arange(4.0), cells, np.full(4, 1.4), start=0.0))
    assert figures["cas_vds_v"] == pytest.approx(1.7)
    assert figures["cas_vgd_v"] == pytest.approx(0.8)
    assert figures["tap_v"] == pytest.approx(2.2)


def test_stress_reads_magnitudes():
    # a gate below its source and a drain below its source count by their size
    cells = [flat_cell(gp=[1.0, -0.6, 1.0, 1.0], xp_a=[0.5, 0.5, 0.5, -0.3])] + [flat_cell() for _ in CELLS[1:]]
    figures = dict(stress_figures(np.arange(4.0), cells, np.full(4, 1.4), start=0.0))
    assert figures["main_vgs_v"] == pytest.approx(0.85)
    assert figures["main_vds_v"] == pytest.approx(0.55)
    assert figures["main_vgd_v"] == pytest.approx(1.3)
    assert figures["cas_vds_v"] == pytest.approx(2.1)
    assert figures["main_vds_least_v"] == pytest.approx(-0.55)


def test_missing_net(tmp_path):
    simulate(tmp_path, leave_out="xdut.xcore.xcell2_sc_a")
    assert_fails(tmp_path, "xcell2_sc_a")


def test_missing_tone_file(record_folder, tmp_path):
    shutil.copy(record_folder / "compression.raw", tmp_path)
    assert_fails(tmp_path, "compression_tone.txt")


def test_short_record(tmp_path):
    simulate(tmp_path, stop_ns=15)
    assert_fails(tmp_path, "shorter than 20 ns")


def test_tone_off_the_window(record_folder, tmp_path):
    shutil.copy(record_folder / "compression.raw", tmp_path)
    (tmp_path / "compression_tone.txt").write_text("tone_hz = 1.05e9\n")
    assert_fails(tmp_path, "whole periods")


def test_garbled_record(record_folder, tmp_path):
    blob = (record_folder / "compression.raw").read_bytes()
    (tmp_path / "compression.raw").write_bytes(blob[:len(blob) // 2])
    (tmp_path / "compression_tone.txt").write_text("tone_hz = 1e9\n")
    assert_fails(tmp_path, "truncated")


# sweep analysis: the gain falls from 8 dB to 7.5 dB at -6 dBm and 6.5 dB at -4 dBm, so the input
# P1dB is -5 dBm and the output P1dB +2 dBm; the cascode Vds rises and the compensator Vgs falls
# with the drive, and the points past -2 dBm (3 dB past -5 dBm) are left out of the peaks
SWEEP = [(-25, 8.0), (-20, 8.0), (-10, 7.98), (-6, 7.5), (-4, 6.5), (-2, 5.5), (0, 4.5), (2, 3.5)]


def sweep_line(corner, tone_ghz, pin, gain, shift=0.0, cas_vds=None):
    figures = {"pin_dbm": pin, "pout_dbm": pin + gain, "gain_db": gain}
    for group in ("cas", "main", "comp"):
        for kind in ("vds", "vgs", "vgd"):
            figures[f"{group}_{kind}_v"] = 0.5
    figures["cas_vds_v"] = cas_vds if cas_vds is not None else 1.3 + 0.01 * (pin + 25) + shift
    figures["comp_vgs_v"] = 0.9 - 0.01 * (pin + 25)
    figures["tap_v"] = 2.0 + 0.01 * pin
    text = ", ".join(f"{name}={value:.6g}" for name, value in figures.items())
    return f"compression {corner} tone_dbm={pin:.1f} tone_ghz={tone_ghz}: {text}"


def write_logs(folder, sweep=SWEEP, shifts=None, drop=(), twotone_gain=8.0, extra=()):
    shifts = shifts or {}
    lines = []
    for tone_ghz in (1.0, 2.5):
        for corner in CORNERS:
            for pin, gain in sweep:
                if (corner, tone_ghz, pin) in drop:
                    continue
                offset = shifts.get(corner, 0.0)
                lines.append(sweep_line(corner, tone_ghz, pin, gain - (pin > -10) * offset, offset))
    lines += list(extra)
    lines.append("Not a sign-off. Configured netlists; runs in build/compression/sweep/spec")
    sweep_log = Path(folder) / "sweep.log"
    sweep_log.write_text("\n".join(lines) + "\n")

    twotone = [f"twotone {corner} tone_ghz={tone_ghz}: iip3_dbm={9.0 + index:.6g}, im3_dbc=-58, "
               f"gain_db={twotone_gain:.6g}, tone_dbm=-20"
               for tone_ghz in (1.0, 2.5) for index, corner in enumerate(CORNERS)]
    twotone_log = Path(folder) / "twotone.log"
    twotone_log.write_text("\n".join(twotone) + "\n")
    return sweep_log, twotone_log


def write_config(folder):
    config = Path(folder) / "corners.toml"
    config.write_text("".join(f'[[corner]]\nname = "{corner}"\n' for corner in CORNERS))
    return config


def test_known_compression_point(tmp_path):
    results = analyse(*write_logs(tmp_path), CORNERS)
    assert len(results) == 8
    result = results[0]
    assert (result.corner, result.tone_ghz) == ("tt", 1.0)
    assert result.gain_db == pytest.approx(8.0)
    assert result.pin_1db == pytest.approx(-5.0)
    assert result.pout_1db == pytest.approx(2.0)
    assert result.last_pin == pytest.approx(-2.0)
    assert result.peaks["cas_vds_v"] == pytest.approx(1.53)
    assert result.peaks["comp_vgs_v"] == pytest.approx(0.9)
    assert result.peaks["tap_v"] == pytest.approx(1.98)
    assert result.iip3_dbm == pytest.approx(9.0)
    assert result.oip3_dbm == pytest.approx(17.0)


def test_worst_corner_in_either_order(tmp_path):
    # a larger shift lowers a corner's P1dB
    for low, high in (("ss_cold", "ff_cold"), ("ff_cold", "ss_cold")):
        results = analyse(*write_logs(tmp_path, shifts={low: 0.4, high: -0.3}), CORNERS)
        assert worst_corner(results, 1.0) == low
        (least, least_corner), typical, (most, most_corner) = spread(results, 1.0, "pout_1db")
        assert (least_corner, most_corner) == (low, high)
        assert typical == pytest.approx(2.0)
        assert least == pytest.approx(1.2)
        assert most == pytest.approx(2.6)


def test_sweep_short_of_three_db(tmp_path):
    drop = {(corner, tone, pin) for corner in CORNERS for tone in (1.0, 2.5) for pin in (-2, 0, 2)}
    with pytest.raises(CompressionError, match="short of -2.00 dBm"):
        analyse(*write_logs(tmp_path, drop=drop), CORNERS)


def test_no_compression(tmp_path):
    flat = [(pin, 8.0 - 0.01 * (pin + 25) / 27) for pin, _ in SWEEP]
    with pytest.raises(CompressionError, match="never falls 1 dB"):
        analyse(*write_logs(tmp_path, sweep=flat), CORNERS)


def test_sweep_not_in_small_signal(tmp_path):
    with pytest.raises(CompressionError, match="small signal"):
        analyse(*write_logs(tmp_path, sweep=[(-25, 8.2)] + SWEEP[1:]), CORNERS)


def test_failed_run(tmp_path):
    failed = "compression ss_hot tone_dbm=-3.0 tone_ghz=2.5: ngspice: timestep too small; see run.log"
    with pytest.raises(CompressionError, match="gave no figures"):
        analyse(*write_logs(tmp_path, extra=[failed]), CORNERS)


def test_missing_corner(tmp_path):
    drop = {("ss_hot", 2.5, pin) for pin, _ in SWEEP}
    with pytest.raises(CompressionError, match="0 points at ss_hot, 2.5 GHz"):
        analyse(*write_logs(tmp_path, drop=drop), CORNERS)


def test_source_disagrees_with_the_parameter(tmp_path):
    line = sweep_line("tt", 1.0, -3, 6.0).replace("tone_dbm=-3.0", "tone_dbm=-3.5")
    with pytest.raises(CompressionError, match="where tone_dbm=-3.5"):
        analyse(*write_logs(tmp_path, extra=[line]), CORNERS)


def test_missing_two_tone(tmp_path):
    sweep_log, twotone_log = write_logs(tmp_path)
    twotone_log.write_text("\n".join(line for line in twotone_log.read_text().splitlines()
                                     if not line.startswith("twotone ff_cold tone_ghz=2.5")) + "\n")
    with pytest.raises(CompressionError, match="no two-tone at ff_cold, 2.5 GHz"):
        analyse(sweep_log, twotone_log, CORNERS)


def write_runs(folder, views=("extracted",), **options):
    # the logs as make compression names them, and one cells.spice a run folder
    sweep_log, twotone_log = write_logs(folder, **options)
    sweep_log.rename(Path(folder) / "sweep.tt.log")
    twotone_log.rename(Path(folder) / "twotone.tt.log")
    for index, view in enumerate(views):
        run = Path(folder) / f"sweep.tt/spec/compression/tt_tone_dbm_{index}"
        run.mkdir(parents=True)
        second = "dda_core, extracted by the project" if view == "extracted" else "dda_core, schematic"
        (run / "cells.spice").write_text(f"* The cells of bench compression\n* {second}\n")
    return ["--config", str(write_config(folder)), "--runs", str(folder)]


def test_main_prints_and_plots(tmp_path, capsys):
    arguments = write_runs(tmp_path, shifts={"ss_cold": 0.4})
    plot = tmp_path / "p1db.png"
    status = main(arguments + ["--plot", str(plot)])
    out = capsys.readouterr().out
    assert status == 0
    assert out.startswith("extracted, make compression")
    assert "output P1dB at 1 GHz: min" in out and "(ss_cold)" in out
    assert "| tt | 1 | 8.00 | -5.00 | 2.00 | 9.00 | 17.00 | -2 |" in out
    assert plot.stat().st_size > 1000
    assert b"make compression" in plot.read_bytes()


def test_main_names_the_schematic(tmp_path, capsys):
    assert main(write_runs(tmp_path, views=("schematic", "schematic"))) == 0
    assert capsys.readouterr().out.startswith("schematic, make compression")


def test_main_fails_on_mixed_views(tmp_path, capsys):
    assert main(write_runs(tmp_path, views=("extracted", "schematic"))) == 1
    assert "mixes extracted and schematic" in capsys.readouterr().err


def test_main_fails_without_runs(tmp_path, capsys):
    arguments = write_runs(tmp_path, views=())
    assert main(arguments) == 1
    assert "holds no compression run" in capsys.readouterr().err


def test_main_fails_over_the_limit(tmp_path, capsys):
    over = sweep_line("ff_cold", 1.0, -4, 6.5, cas_vds=1.96)
    arguments = write_runs(tmp_path, drop={("ff_cold", 1.0, -4)}, extra=[over])
    assert main(arguments) == 1
    assert "cas_vds_v 1.960 V at ff_cold, 1 GHz is over 1.95 V" in capsys.readouterr().err


def test_main_fails_on_a_missing_log(tmp_path, capsys):
    arguments = write_runs(tmp_path)
    (tmp_path / "twotone.tt.log").unlink()
    assert main(arguments) == 1
    assert "no log of the twotone bench" in capsys.readouterr().err


def test_logs_of_several_corners(tmp_path):
    sweep_log, twotone_log = write_logs(tmp_path)
    lines = sweep_log.read_text().splitlines()
    parts = [tmp_path / f"sweep.{corner}.log" for corner in CORNERS]
    for part, corner in zip(parts, CORNERS):
        part.write_text("\n".join(line for line in lines if line.startswith(f"compression {corner} ")) + "\n")
    results = analyse(parts, [twotone_log], CORNERS)
    assert [result.corner for result in results] == list(CORNERS) * 2
    assert results[0].pout_1db == pytest.approx(2.0)
