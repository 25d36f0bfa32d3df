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
from model.cell import Cell, CellError, fit_transfer, iip3_dbm, kernel
from model.parts import Lines, PartsError, read_lines, spice_value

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
    tones = result.two_tone(1, 2, TONE_DBM, memory=False)

    # on a matched lossless line the differential gate voltage is the source's own amplitude
    intercept_volts = math.sqrt(4 * gm / (3 * abs(c3)))
    expected_dbm = 10 * math.log10(intercept_volts ** 2 / (2 * 100) / 1e-3)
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


def test_kernels_of_a_memoryless_cell_give_its_dc_iip3():
    frequency = np.array([1e7, 2e7, 3e7, 4e7])
    cell = linear_cell(frequency, 0.025, c3=0.03, c5=-2.2)
    swing = 2 * tone_amplitude(TONE_DBM)
    u1, u2 = swing / 2, swing / 2 * np.exp(0.3j)
    cell.kernel = {1: kernel(u1, u2, cell.im3(u1, u2), cell.im3(u2, u1))}
    result = amplifier(frequency, [cell])
    with_kernel = result.two_tone(1, 2, TONE_DBM)
    dc_only = result.two_tone(1, 2, TONE_DBM, memory=False)
    assert with_kernel["im3"] == pytest.approx(dc_only["im3"], rel=1e-3)


def test_two_tone_refuses_a_cell_without_its_kernel():
    frequency = np.array([1e7, 2e7, 3e7, 4e7])
    result = amplifier(frequency, [linear_cell(frequency, 0.025, c3=-0.4)])
    with pytest.raises(CellError, match="no two-tone kernel"):
        result.two_tone(1, 2, TONE_DBM)
