import math

import numpy as np
import pytest

from measure.twotone import (
    TwoToneError, derivatives, iip3_from_spectrum, iip3_from_transfer, tone_amplitude)

SWEEP = np.round(np.arange(-300, 301) * 1e-3, 9)
G1 = 25e-3


def closed_form_iip3(g1, g3, amplitude, p_tone_dbm):
    fund = g1 * amplitude + 2.25 * g3 * amplitude ** 3
    im3 = 0.75 * abs(g3) * amplitude ** 3
    return p_tone_dbm + 10.0 * math.log10(fund / im3)


def test_tone_amplitude():
    assert tone_amplitude(-20.0) == pytest.approx(44.72e-3, rel=1e-3)
    assert tone_amplitude(-20.0, 50.0) == pytest.approx(31.62e-3, rel=1e-3)


# compression and expansion differ by 1.5 dB, so a sign slip in 9/4 g3 shows
@pytest.mark.parametrize("g3", [-0.5, 0.5])
@pytest.mark.parametrize("p_tone_dbm", [-20.0, -26.0])
def test_transfer_against_cubic(g3, p_tone_dbm):
    result = iip3_from_transfer(SWEEP, G1 * SWEEP + g3 * SWEEP ** 3, p_tone_dbm)
    amplitude = tone_amplitude(p_tone_dbm)
    assert result["amplitude"] == pytest.approx(amplitude, rel=1e-12)
    assert result["im3_low"] == pytest.approx(0.75 * abs(g3) * amplitude ** 3, rel=1e-3)
    assert result["iip3_dbm"] == pytest.approx(
        closed_form_iip3(G1, g3, amplitude, p_tone_dbm), abs=0.1)


def test_transfer_takes_larger_im3_and_ignores_even_order():
    # an offset and a square term must leave the odd-order result alone
    current = 1e-3 + G1 * SWEEP + 0.05 * SWEEP ** 2 - 0.5 * SWEEP ** 3
    result = iip3_from_transfer(SWEEP, current)
    assert result["iip3_dbm"] == pytest.approx(
        closed_form_iip3(G1, -0.5, tone_amplitude(-20.0), -20.0), abs=0.1)


def test_interpolation_adds_no_distortion():
    # a smooth transfer with IM3 near -99 dBc, against the same record
    # evaluated directly instead of through the 1 mV sweep
    def transfer(v):
        return G1 * v + 1e-6 * (np.tanh(v / 0.1) - v / 0.1) + 2e-8 * np.exp(v / 0.04)

    result = iip3_from_transfer(SWEEP, transfer(SWEEP))
    phase = 2 * np.pi * np.arange(8192) / 8192
    amplitude = tone_amplitude(-20.0)
    spectrum = np.fft.fft(transfer(amplitude * (np.cos(100 * phase) + np.cos(101 * phase))))
    fund = (np.abs(spectrum[100]) + np.abs(spectrum[101])) / 2
    im3 = max(np.abs(spectrum[99]), np.abs(spectrum[102]))
    assert 20 * math.log10(im3 / fund) < -90
    assert result["iip3_dbm"] == pytest.approx(-20.0 + 10 * math.log10(fund / im3), abs=0.1)


def test_spectrum_against_known_tones():
    rng = np.random.default_rng(7)
    f1, f2 = 1.00e9, 1.01e9
    steps = 10e-12 * (0.5 + rng.random(30000))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= 250e-9]
    fund, im3_low, im3_high = 0.1, 2e-4, 5e-4
    record = (
        0.3 + fund * np.cos(2 * np.pi * f1 * time + 0.3)
        + fund * np.cos(2 * np.pi * f2 * time - 1.1)
        + im3_low * np.cos(2 * np.pi * (2 * f1 - f2) * time + 2.0)
        + im3_high * np.cos(2 * np.pi * (2 * f2 - f1) * time - 0.4)
        + 0.02 * np.cos(2 * np.pi * 3 * f1 * time))

    result = iip3_from_spectrum(time, record, f1, f2, -20.0)
    expected = -20.0 + 10.0 * math.log10(fund / im3_high)
    assert result["iip3_dbm"] == pytest.approx(expected, abs=0.1)
    assert result["im3_low"] == pytest.approx(im3_low, rel=0.01)
    assert result["fund"] == pytest.approx(fund, rel=1e-3)


def test_swing_outside_sweep_raises():
    with pytest.raises(TwoToneError, match="leaves the sweep"):
        iip3_from_transfer(SWEEP, G1 * SWEEP, p_tone_dbm=10.0)


def test_sweep_in_millivolts_raises():
    millivolts = SWEEP * 1e3
    with pytest.raises(TwoToneError, match="wrong unit"):
        iip3_from_transfer(millivolts, G1 * SWEEP)


def test_unsorted_sweep_raises():
    with pytest.raises(TwoToneError):
        iip3_from_transfer(SWEEP[::-1], G1 * SWEEP[::-1])


def test_tones_off_the_spacing_grid_raise():
    time = np.linspace(0, 200e-9, 20001)
    record = np.cos(2 * np.pi * 1.0e9 * time)
    with pytest.raises(TwoToneError, match="integer multiples"):
        iip3_from_spectrum(time, record, 1.0e9, 1.03e9 + 1e6, -20.0)


def test_derivatives_of_quartic():
    current = G1 * SWEEP + 0.04 * SWEEP ** 2 - 0.5 * SWEEP ** 3 + 0.9 * SWEEP ** 4
    slope = derivatives(SWEEP, current, 0.05)
    assert slope["gm"] == pytest.approx(G1, rel=1e-6)
    assert slope["gm1"] == pytest.approx(0.08, rel=1e-6)
    assert slope["gm2"] == pytest.approx(-3.0, rel=1e-6)
    assert slope["gm3"] == pytest.approx(21.6, rel=1e-6)
