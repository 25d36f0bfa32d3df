import numpy as np
import pytest

from conftest import rc_closed_form as closed_form
from measure.rawfile import read_plot
from measure.sparams import from_plot, gain_db, mixed_mode, rollett, s11_db


@pytest.fixture(scope="module")
def network(sp_folder):
    plot = read_plot(sp_folder / "sp_hi.raw")
    frequency = np.real(plot["frequency"])
    sdd, scc, sdc, scd = mixed_mode(from_plot(plot))
    return frequency, sdd, scc, sdc, scd


def test_grid(network):
    frequency = network[0]
    assert frequency.size == 1000
    assert frequency[0] == pytest.approx(10e6)
    assert frequency[-1] == pytest.approx(10e9)


def test_sdd_against_closed_form(network):
    frequency, sdd = network[0], network[1]
    expected = closed_form(frequency)
    assert np.allclose(gain_db(sdd), 20 * np.log10(np.abs(expected["s21"])), atol=0.01)
    assert np.allclose(s11_db(sdd), 20 * np.log10(np.abs(expected["s11"])), atol=0.01)
    assert np.allclose(sdd[:, 1, 1], expected["s22"], atol=1e-6)

    # the network must be asymmetric enough for a swap to show
    assert np.min(np.abs(expected["s11"] - expected["s22"])) > 0.05


def test_sign_sensitive_values(network):
    frequency, sdd = network[0], network[1]
    index = int(np.argmin(np.abs(frequency - 1e9)))
    expected = closed_form(frequency[index:index + 1])
    assert np.angle(sdd[index, 1, 0]) == pytest.approx(np.angle(expected["s21"][0]), abs=1e-3)
    assert np.angle(sdd[index, 1, 0]) < -0.2
    assert sdd[index, 0, 0].real == pytest.approx(expected["s11"][0].real, abs=1e-6)
    assert sdd[index, 0, 0].real < -0.05


def test_common_mode_reference(network):
    # the two 25 ohm legs in parallel against a 25 ohm common-mode reference
    _, _, scc, sdc, scd = network
    assert np.allclose(scc[:, 1, 0], 0.8, atol=1e-9)
    assert np.max(np.abs(sdc)) < 1e-9
    assert np.max(np.abs(scd)) < 1e-9


def test_through_and_crossed_lines():
    through = np.zeros((1, 4, 4))
    through[0, 2, 0] = through[0, 0, 2] = 1
    through[0, 3, 1] = through[0, 1, 3] = 1
    sdd, scc, _, _ = mixed_mode(through)
    assert sdd[0, 1, 0] == pytest.approx(1.0)
    assert scc[0, 1, 0] == pytest.approx(1.0)

    crossed = np.zeros((1, 4, 4))
    crossed[0, 3, 0] = crossed[0, 0, 3] = 1
    crossed[0, 2, 1] = crossed[0, 1, 2] = 1
    sdd, scc, _, _ = mixed_mode(crossed)
    assert sdd[0, 1, 0] == pytest.approx(-1.0)
    assert scc[0, 1, 0] == pytest.approx(1.0)


def test_one_sided_line_converts_modes():
    # only inp reaches outp, so half of each mode turns into the other
    s4 = np.zeros((1, 4, 4))
    s4[0, 2, 0] = s4[0, 0, 2] = 1
    sdd, scc, sdc, scd = mixed_mode(s4)
    assert sdd[0, 1, 0] == pytest.approx(0.5)
    assert scd[0, 1, 0] == pytest.approx(0.5)
    assert sdc[0, 1, 0] == pytest.approx(0.5)


def test_rollett_known_cases():
    matrices = np.array([
        [[0.5, 0.1], [2.0, 0.5]],
        [[0.0, 0.5], [0.5, 0.0]],
    ], dtype=complex)
    k, delta = rollett(matrices)
    assert k[0] == pytest.approx(1.25625, rel=1e-9)
    assert delta[0] == pytest.approx(0.05, rel=1e-9)
    assert k[1] == pytest.approx(2.125, rel=1e-9)
    assert delta[1] == pytest.approx(0.25, rel=1e-9)


def test_rollett_of_passive_network(network):
    k, delta = rollett(network[1])
    assert np.all(k >= 1 - 1e-9)
    assert np.all(delta < 1)
