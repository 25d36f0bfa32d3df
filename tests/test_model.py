import math
import os
import subprocess
import sys
from dataclasses import replace

import numpy as np
import pytest

from conftest import ROOT
from measure.twotone import tone_amplitude
from model.amplifier import Amplifier, AmplifierError, grid_index
from model.bench import BenchError, tone_level, write_terminations
from model.cell import Cell, CellError, Kernel, fit_kernel, fit_transfer, iip3_dbm, source_node_k3
from model.parts import (Lines, PartsError, read_cells, read_lines, read_pairs, read_termination,
                         read_terminations, spice_value)

Z0 = 50.0
CELL_FARADS = 0.3e-12
TONE_DBM = -20.0


def lossless_lines():
    # constant-k sections of Z0 for the cell capacitance, no loss, blocks and choke out of the way
    section = Z0 ** 2 * CELL_FARADS
    return Lines(gate_section=section, drain_section=section, coil_q=math.inf, q_frequency=2e9,
                 substrate_farads=0.0, substrate_ohms=20.0, gate_ohms=0.0, gate_wire=0.0,
                 drain_wire=0.0, input_block=1.0, output_block=1.0, choke_henries=1.0,
                 choke_ohms=0.0, port_ohms=Z0)


def linear_cell(frequency, gm, c3=0.0, c5=0.0):
    admittance = 2j * np.pi * np.asarray(frequency) * CELL_FARADS
    return Cell(coefficients=[0.0, gm, 0.0, c3, 0.0, c5], gate=admittance, drain=admittance, noise=0.0)


def amplifier(frequency, cells):
    return Amplifier(frequency, lossless_lines(), cells, Z0, Z0, kelvin=300.0)


def test_lossless_line_gain_is_n_gm_z0_over_2():
    frequency = np.array([1e6, 1e7])
    gm = 0.025
    for count in (1, 4):
        result = amplifier(frequency, [linear_cell(frequency, gm) for _ in range(count)])
        expected = count * gm * Z0 / 2
        assert np.abs(2 * result.voltage_gain()) == pytest.approx([expected] * 2, rel=1e-4)


def test_matched_lossless_line_has_no_reflection():
    frequency = np.array([1e6])
    result = amplifier(frequency, [linear_cell(frequency, 0.025) for _ in range(4)])
    assert result.s11_db()[0] < -60


def test_cubic_cell_gives_its_closed_form_iip3():
    # tones at 20 and 30 MHz put IM3 at 10 and 40 MHz, all far below the line's cutoff
    frequency = np.array([1e7, 2e7, 3e7, 4e7])
    gm, c3 = 0.025, -0.4
    result = amplifier(frequency, [linear_cell(frequency, gm, c3=c3)])
    tones = result.two_tone(1, 2, TONE_DBM)

    # on a matched lossless line the differential gate voltage is the source's own amplitude, and
    # the fundamental compresses by 9/4 c3 A^3
    amplitude = tone_amplitude(TONE_DBM)
    fundamental = gm * amplitude + 2.25 * c3 * amplitude ** 3
    im3 = 0.75 * abs(c3) * amplitude ** 3
    expected_dbm = TONE_DBM + 10 * math.log10(fundamental / im3)
    assert iip3_dbm(TONE_DBM, tones["fundamental"], tones["im3"]) == pytest.approx(expected_dbm, abs=0.01)
    assert tones["peak_swing"][0] == pytest.approx(2 * tone_amplitude(TONE_DBM), rel=1e-3)


@pytest.mark.parametrize("c3, c5", [(0.3, 0.0), (0.0, -200.0), (0.03, -2.2)])
def test_im3_phasor_matches_the_polynomial_spectrum(c3, c5):
    cell = Cell(coefficients=[0.0, 0.025, 0.0, c3, 0.0, c5], gate=np.zeros(1), drain=np.zeros(1), noise=0.0)
    u1 = 0.05 * np.exp(0.4j)
    u2 = 0.03 * np.exp(-1.1j)

    # the product of a 5th-order polynomial at bins 10 and 11 lands exactly on bin 9
    points = 4096
    phase = 2 * np.pi * np.arange(points) / points
    u = np.real(u1 * np.exp(10j * phase) + u2 * np.exp(11j * phase))
    current = np.polynomial.polynomial.polyval(u, cell.coefficients)
    spectrum = 2 * np.fft.fft(current) / points
    assert cell.im3(u1, u2) == pytest.approx(spectrum[9], abs=1e-12)


def test_fit_recovers_a_polynomial():
    u = np.linspace(-0.3, 0.3, 601)
    truth = [1e-4, 0.025, 0.01, 0.03, -0.5, -2.2]
    fitted = fit_transfer(u, np.polynomial.polynomial.polyval(u, truth), 0.09)
    assert fitted == pytest.approx(truth, rel=1e-6, abs=1e-12)


def test_fit_refuses_a_window_off_the_sweep():
    u = np.linspace(-0.05, 0.05, 101)
    with pytest.raises(CellError, match="leaves the sweep"):
        fit_transfer(u, u, 0.09)


def test_fit_refuses_a_coarse_sweep():
    u = np.linspace(-0.3, 0.3, 7)
    with pytest.raises(CellError, match="sweep points"):
        fit_transfer(u, u, 0.2)


def test_cell_refuses_missing_coefficients():
    with pytest.raises(CellError):
        Cell(coefficients=[0.0, 0.025, 0.0], gate=np.zeros(1), drain=np.zeros(1), noise=0.0)


def test_amplifier_refuses_admittances_off_its_grid():
    frequency = np.array([1e7, 2e7])
    with pytest.raises(AmplifierError):
        amplifier(frequency, [linear_cell(np.array([1e7]), 0.025)])


def test_two_tone_refuses_products_off_the_grid():
    frequency = np.array([1e7, 2e7, 3e7])
    result = amplifier(frequency, [linear_cell(frequency, 0.025, c3=-0.4)])
    with pytest.raises(AmplifierError, match="off the model's grid"):
        result.two_tone(0, 1, TONE_DBM)


def test_grid_index_refuses_a_missing_frequency():
    with pytest.raises(AmplifierError):
        grid_index(np.array([1e9, 1.05e9]), 1.02e9)


def test_noise_figure_of_lossless_line_with_noiseless_cells_is_from_terminations_only():
    # the gate termination adds its own 4kT (at 290 K) to the source's, and the drain
    # termination adds nothing the gain does not already set, so F = 1 + 1 + 4 / (N gm Z0)^2
    frequency = np.array([1e6])
    gm = 0.025
    cells = [linear_cell(frequency, gm) for _ in range(4)]
    result = Amplifier(frequency, lossless_lines(), cells, Z0, Z0, kelvin=290.0)
    expected = 1 + 1 + 4 / (4 * gm * Z0) ** 2
    assert result.noise_figure_db(0) == pytest.approx(10 * math.log10(expected), abs=0.01)


def test_parts_read_the_netlists():
    lines = read_lines()
    assert lines.gate_section == pytest.approx(0.955e-9)
    assert lines.drain_section == pytest.approx(1.4e-9)
    assert lines.coil_q == 10 and lines.q_frequency == pytest.approx(2e9)
    assert lines.substrate_farads == pytest.approx(50e-15) and lines.substrate_ohms == 20
    assert lines.input_block == pytest.approx(1e-9) and lines.output_block == pytest.approx(10e-9)


def test_parts_refuse_a_tree_without_the_lines(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "bench").mkdir()
    for name in ("spice/dda.spice", "spice/dda_ind.spice", "bench/board.spice"):
        (tmp_path / name).write_text("* empty\n")
    with pytest.raises(PartsError):
        read_lines(tmp_path)


def test_spice_values():
    assert spice_value("1.2n") == pytest.approx(1.2e-9)
    assert spice_value("2meg") == pytest.approx(2e6)
    with pytest.raises(PartsError):
        spice_value("1.2 nH")


def test_bench_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert result.stdout == ""


def test_lines_with_a_loss_lower_the_gain():
    frequency = np.array([1e9])
    cells = [linear_cell(frequency, 0.025) for _ in range(4)]
    lossless = amplifier(frequency, cells)
    lossy = Amplifier(frequency, replace(lossless_lines(), coil_q=10.0), cells, Z0, Z0, kelvin=300.0)
    assert lossy.gain_db()[0] < lossless.gain_db()[0]


def polynomial_products(coefficients, u1, u2):
    # spectrum of the polynomial at bins 10 and 11, products at bins 9 and 12
    points = 4096
    phase = 2 * np.pi * np.arange(points) / points
    u = np.real(u1 * np.exp(10j * phase) + u2 * np.exp(11j * phase))
    spectrum = 2 * np.fft.fft(np.polynomial.polynomial.polyval(u, coefficients)) / points
    return spectrum[9], spectrum[12]


def test_kernels_of_a_memoryless_cell_are_its_c3_and_c5():
    coefficients = [0.0, 0.025, 0.01, 0.03, -0.5, -2.2]
    u1, u2 = 0.09 * np.exp(0.4j), 0.08 * np.exp(-1.1j)
    first = polynomial_products(coefficients, u1, u2)
    second = polynomial_products(coefficients, u1 / 2, u2 / 2)
    lower = fit_kernel((u1, u2, first[0]), (u1 / 2, u2 / 2, second[0]))
    upper = fit_kernel((u2, u1, first[1]), (u2 / 2, u1 / 2, second[1]))
    for fitted in (lower, upper):
        assert fitted.k3 == pytest.approx(0.03, abs=1e-9)
        assert fitted.k5 == pytest.approx(-2.2, abs=1e-7)


def test_kernel_at_another_level_follows_the_polynomial():
    coefficients = [0.0, 0.025, 0.0, 0.03, 0.0, -2.2]
    u1, u2 = 0.09, 0.09 * np.exp(0.3j)
    fitted = fit_kernel((u1, u2, polynomial_products(coefficients, u1, u2)[0]),
                        (u1 / 2, u2 / 2, polynomial_products(coefficients, u1 / 2, u2 / 2)[0]))
    v1, v2 = 0.15 * np.exp(0.2j), 0.14
    assert fitted.im3(v1, v2) == pytest.approx(polynomial_products(coefficients, v1, v2)[0], abs=1e-12)


def polynomial_fundamental(coefficients, u1, u2):
    points = 4096
    phase = 2 * np.pi * np.arange(points) / points
    u = np.real(u1 * np.exp(10j * phase) + u2 * np.exp(11j * phase))
    return (2 * np.fft.fft(np.polynomial.polynomial.polyval(u, coefficients)) / points)[10]


def test_dc_compression_follows_the_polynomial():
    coefficients = [0.0, 0.025, 0.01, 0.03, -0.5, -2.2]
    cell = Cell(coefficients=coefficients, gate=np.zeros(1), drain=np.zeros(1), noise=0.0)
    u1, u2 = 0.2 * np.exp(0.4j), 0.15 * np.exp(-1.1j)
    linear = 0.025 * u1 * cell.dc_kernel.compression(u1, u2)
    assert linear == pytest.approx(polynomial_fundamental(coefficients, u1, u2), abs=1e-12)


def test_kernel_fit_takes_the_compression_of_a_cubic_cell():
    coefficients = [0.0, 0.025, 0.0, -0.4, 0.0, 0.0]
    u1, u2 = 0.09 * np.exp(0.4j), 0.08 * np.exp(-1.1j)
    runs = []
    for scale in (1.0, 0.5):
        v1, v2 = u1 * scale, u2 * scale
        runs.append((v1, v2, polynomial_products(coefficients, v1, v2)[0],
                     polynomial_fundamental(coefficients, v1, v2)))
    fitted = fit_kernel(*runs)
    assert fitted.m3 == pytest.approx(-0.4 / 0.025, rel=1e-9)
    assert fitted.m5 == 0


def test_kernel_fit_refuses_equal_levels():
    u1, u2 = 0.05, 0.05
    with pytest.raises(CellError, match="too close"):
        fit_kernel((u1, u2, 1e-6), (u1, u2, 2e-6))


def test_kernel_fit_refuses_a_zero_tone():
    with pytest.raises(CellError, match="zero tone"):
        fit_kernel((0.0, 0.05, 1e-6), (0.02, 0.02, 1e-7))


def test_dc_kernel_is_the_transfer():
    cell = linear_cell(np.array([1e7]), 0.025, c3=0.03, c5=-2.2)
    assert cell.dc_kernel == Kernel(0.03, -2.2, 0.03 / 0.025, -2.2 / 0.025)


def test_two_tone_with_dc_kernels_is_the_dc_form():
    frequency = np.array([1e7, 2e7, 3e7, 4e7])
    cells = [linear_cell(frequency, 0.025, c3=0.03, c5=-2.2) for _ in range(2)]
    result = amplifier(frequency, cells)
    kernels = [(cell.dc_kernel, cell.dc_kernel) for cell in cells]
    assert result.two_tone(1, 2, TONE_DBM, kernels)["im3"] == pytest.approx(
        result.two_tone(1, 2, TONE_DBM)["im3"], rel=1e-12)


def test_two_tone_refuses_a_kernel_count_unlike_the_cells():
    frequency = np.array([1e7, 2e7, 3e7, 4e7])
    cell = linear_cell(frequency, 0.025, c3=-0.4)
    result = amplifier(frequency, [cell, cell])
    with pytest.raises(AmplifierError, match="kernel pairs"):
        result.two_tone(1, 2, TONE_DBM, [(cell.dc_kernel, cell.dc_kernel)])


def test_source_node_correction_vanishes_at_the_dc_impedance():
    assert source_node_k3(1, 0.2, 150.0, 150.0, 150.0) == 0.0


def test_source_node_correction_of_a_square_law_pair():
    # i = k (v_ov + u/2 - v_s)^2 a side puts k u^2 / 2 into a node of R, and the DC transfer
    # holds -k^2 R u^3 from it, which a node shorted at the product frequencies takes away
    k, ohms = 0.02, 200.0
    curvature = ohms * k / 2
    assert source_node_k3(1, curvature, ohms, 0.0, 0.0) == pytest.approx(k ** 2 * ohms)
    assert source_node_k3(-1, curvature, ohms, 0.0, 0.0) == pytest.approx(-k ** 2 * ohms)


def test_source_node_correction_weighs_the_difference_twice():
    low = source_node_k3(1, 1.0, 100.0, 40.0, 100.0)
    high = source_node_k3(1, 1.0, 100.0, 100.0, 40.0)
    assert low == pytest.approx(2 * high)


def test_source_node_correction_refuses_a_bad_node():
    with pytest.raises(CellError):
        source_node_k3(1, 0.1, 0.0, 10.0, 10.0)
    with pytest.raises(CellError):
        source_node_k3(2, 0.1, 100.0, 10.0, 10.0)


def test_parts_read_the_terminations():
    for termination in read_terminations():
        assert termination.legs == 4
        assert termination.width == pytest.approx(5.73) and termination.length == pytest.approx(2.24)


def test_parts_refuse_unequal_termination_legs(tmp_path):
    path = tmp_path / "line.spice"
    path.write_text("xrtp1 endp vg vss sky130_fd_pr__res_high_po w=5.73 l=2.24\n"
                    "xrtp2 endp vg vss sky130_fd_pr__res_high_po w=5.73 l=2.5\n")
    with pytest.raises(PartsError, match="unequal"):
        read_termination(path)
    path.write_text("rtp1 endp vg 50\n")
    with pytest.raises(PartsError, match="no res_high_po"):
        read_termination(path)


def test_parts_read_the_pairs_and_cells():
    assert read_pairs() == {"sm_a": 1, "sc_a": -1, "sm_b": 1, "sc_b": -1}
    assert read_cells() == {1: "xcell1", 2: "xcell2", 3: "xcell3", 4: "xcell4"}


def test_bench_writes_the_terminations_of_the_netlists(tmp_path):
    write_terminations(tmp_path)
    text = (tmp_path / "terminations.spice").read_text().splitlines()
    assert len(text) == 8
    assert text[0] == "xterm_gate1 term_gate vg_copy 0 sky130_fd_pr__res_high_po w=5.73 l=2.24"
    assert text[-1] == "xterm_drain4 term_drain vdd 0 sky130_fd_pr__res_high_po w=5.73 l=2.24"


def test_tone_level_from_the_bench_parameter(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TONE_DBM", raising=False)
    assert tone_level() == -20.0
    monkeypatch.setenv("SIGNOFF_TONE_DBM", "-10")
    assert tone_level() == -10.0
    for text in ("loud", "-5"):
        monkeypatch.setenv("SIGNOFF_TONE_DBM", text)
        with pytest.raises(BenchError):
            tone_level()
