import math
import shutil

import numpy as np
import pytest

from conftest import SERIES_OHM, figures_of, rc_closed_form, run_post
from measure.sparams import rollett

SCRIPTS = {
    "post_sp": ["sp_hi.raw", "sp_lo.raw"],
    "post_tran": ["tran.raw"],
    "post_cell": ["cell.raw"],
    "post_settle": ["settle.raw", "settle_edges.txt"],
    "post_twotone": ["twotone.raw", "twotone_low.raw", "twotone_tone.txt"],
    "post_celltone": ["celltone.raw", "celltone_tone.txt"],
}


def copy_inputs(source, folder, names, rename=None):
    rename = rename or {}
    for name in names:
        shutil.copy(source / name, folder / rename.get(name, name))
    return folder


def db(x):
    return 20 * np.log10(np.abs(x))


def test_sp_figures(sp_folder):
    figures = figures_of(run_post("post_sp", sp_folder))
    frequency = np.arange(1, 1001) * 10e6
    band = (frequency >= 0.1e9 - 1) & (frequency <= 3e9 + 1)
    at_1g = 99
    high = rc_closed_form(frequency)
    low = rc_closed_form(frequency, series_ohm=2 * SERIES_OHM)
    gain_high, gain_low = db(high["s21"]), db(low["s21"])

    def stability(s):
        matrix = np.array([[s["s11"], s["s21"]], [s["s21"], s["s22"]]]).transpose(2, 0, 1)
        return rollett(matrix)

    k_high, delta_high = stability(high)
    k_low, delta_low = stability(low)
    expected = {
        "gain_min_hi_db": gain_high[band].min(),
        "ripple_hi_db": gain_high[band].max() - gain_high[band].min(),
        "range_step_db": gain_high[at_1g] - gain_low[at_1g],
        "s11_max_hi_db": db(high["s11"][band]).max(),
        "s11_max_lo_db": db(low["s11"][band]).max(),
        "k_min_hi": k_high.min(),
        "k_min_lo": k_low.min(),
        "delta_max_hi": delta_high.max(),
        "delta_max_lo": delta_low.max(),
        "gain_1g_hi_db": gain_high[at_1g],
        "gain_1g_lo_db": gain_low[at_1g],
        "gain_min_lo_db": gain_low[band].min(),
        "ripple_lo_db": gain_low[band].max() - gain_low[band].min(),
        "s22_max_hi_db": db(high["s22"][band]).max(),
        # series legs alone in common mode, 12.5 or 25 ohm against 25 ohm
        "k_cm_min_hi": 1.0,
        "k_cm_min_lo": 1.0,
        "delta_cm_max_hi": 0.6,
        "delta_cm_max_lo": 1 / 3,
    }
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-3), name


def test_sp_band_edge_off_grid(sp_folder, tmp_path):
    copy_inputs(sp_folder, tmp_path, ["sp_off_grid.raw", "sp_lo.raw"],
                {"sp_off_grid.raw": "sp_hi.raw"})
    result = run_post("post_sp", tmp_path)
    assert result.returncode != 0
    assert "not on the frequency grid" in result.stderr
    assert result.stdout == ""


def test_tran_figures(tran_folder):
    figures = figures_of(run_post("post_tran", tran_folder))
    omega = 2 * np.pi * 1e9
    load = 1 / (1 / 100 + 1j * omega * 1e-12)
    ratio = abs(load / (load + 100 + 2 * SERIES_OHM))
    assert list(figures) == ["gain_db", "vout_mv"]
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2 * ratio), abs=0.02)
    assert figures["vout_mv"] == pytest.approx(200 * ratio, rel=0.003)


def test_tran_short_record(tran_folder, tmp_path):
    copy_inputs(tran_folder, tmp_path, ["tran_short.raw"], {"tran_short.raw": "tran.raw"})
    result = run_post("post_tran", tmp_path)
    assert result.returncode != 0
    assert "shorter than 20 ns" in result.stderr


def closed_form_iip3(g3, g1=25e-3, amplitude=math.sqrt(2e-3)):
    fund = g1 * amplitude + 2.25 * g3 * amplitude ** 3
    return -20 + 10 * math.log10(fund / (0.75 * abs(g3) * amplitude ** 3))


@pytest.mark.parametrize("folder", ["cell_folder", "reversed_cell_folder", "ramp_cell_folder"])
def test_cell_figures(folder, request):
    figures = figures_of(run_post("post_cell", request.getfixturevalue(folder)))
    expected = {f"iip3_cell{cell}_dbm": closed_form_iip3(g3)
                for cell, g3 in zip(range(1, 5), [-0.2, -0.1, -0.5, 0.3])}
    assert list(figures) == [
        "iip3_dbm", *expected, "gm_ms", "gm1_ms_per_v", "gm2_ms_per_v2", "residual_pct"]
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.1), name
    assert figures["iip3_dbm"] == figures["iip3_cell3_dbm"]
    assert figures["gm_ms"] == pytest.approx(25.0, rel=1e-4)
    assert abs(figures["gm1_ms_per_v"]) < 1e-6
    assert figures["gm2_ms_per_v2"] == pytest.approx(-3000.0, rel=1e-4)
    assert figures["residual_pct"] == pytest.approx(10.0, rel=1e-4)


def test_cell_without_device_currents(cell_folder, tmp_path):
    copy_inputs(cell_folder, tmp_path, ["cell_drains.raw"], {"cell_drains.raw": "cell.raw"})
    result = run_post("post_cell", tmp_path)
    figures = figures_of(result)
    assert "residual_pct" not in figures
    assert "iip3_dbm" in figures
    assert "residual_pct left out" in result.stderr


def test_cell_with_one_device_current(cell_folder, tmp_path):
    copy_inputs(cell_folder, tmp_path, ["cell_main_only.raw"], {"cell_main_only.raw": "cell.raw"})
    result = run_post("post_cell", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_settle_figures(settle_folder):
    figures = figures_of(run_post("post_settle", settle_folder))
    assert figures == {"range_ns": 4.0, "range_fall_ns": 4.0, "range_rise_ns": 1.0}


@pytest.mark.parametrize("edges", [
    "t_fall = 2e-08\n",
    "t_fall = 2e-08\nt_rise = 5e-08\nt_other = 6e-08\n",
    "t_fall = 20n\nt_rise = 5e-08\n",
    "t_fall = 2e-08\nt_rise = 9e-08\n",
])
def test_settle_bad_edges(settle_folder, tmp_path, edges):
    copy_inputs(settle_folder, tmp_path, ["settle.raw"])
    (tmp_path / "settle_edges.txt").write_text(edges)
    result = run_post("post_settle", tmp_path)
    assert result.returncode != 0
    assert result.stderr


def cubic_two_tone(p_tone_dbm, g1=1.25, g3=-0.2):
    # tones of 44.72 mV and 14.14 mV a side, as the case deck writes them
    amplitude = 2 * (44.72e-3 if p_tone_dbm == -20 else 14.14e-3)
    fund = g1 * amplitude + 2.25 * g3 * amplitude ** 3
    im3 = 0.75 * abs(g3) * amplitude ** 3
    power = 10 * math.log10(amplitude ** 2 / 800 / 1e-3)
    return {
        "iip3_dbm": power + 10 * math.log10(fund / im3),
        "im3_dbc": 20 * math.log10(im3 / fund),
        "gain_db": 20 * math.log10(2 * fund / amplitude),
        "tone_dbm": power,
    }


def test_twotone_figures(twotone_folder):
    figures = figures_of(run_post("post_twotone", twotone_folder))
    high, low = cubic_two_tone(-20), cubic_two_tone(-30)
    expected = {
        **high,
        "iip3_low_dbm": low["iip3_dbm"],
        "im3_low_dbc": low["im3_dbc"],
        "tone_low_dbm": low["tone_dbm"],
        "im3_slope": 3.0,
    }
    assert list(figures) == [*expected, "iip3_spread_db"]
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.01), name
    assert 0 <= figures["iip3_spread_db"] < 0.01


def test_twotone_short_record(twotone_folder, tmp_path):
    copy_inputs(twotone_folder, tmp_path, ["twotone_short.raw", "twotone_low.raw", "twotone_tone.txt"],
                {"twotone_short.raw": "twotone.raw"})
    result = run_post("post_twotone", tmp_path)
    assert result.returncode != 0
    assert "shorter than 30 ns" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("tone, message", [
    ("tone_hz = 1.1e9\n", "source tones differ"),
    ("tone_hz = 1.05e9\n", "not a multiple"),
    ("tone_hz = 1 GHz\n", "bad frequency"),
    ("tone_hz = 1e9\ntone_hz = 1e9\n", "expected one line"),
])
def test_twotone_wrong_tone(twotone_folder, tmp_path, tone, message):
    copy_inputs(twotone_folder, tmp_path, ["twotone.raw", "twotone_low.raw"])
    (tmp_path / "twotone_tone.txt").write_text(tone)
    result = run_post("post_twotone", tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_twotone_levels_swapped(twotone_folder, tmp_path):
    copy_inputs(twotone_folder, tmp_path, ["twotone.raw", "twotone_low.raw", "twotone_tone.txt"],
                {"twotone.raw": "twotone_low.raw", "twotone_low.raw": "twotone.raw"})
    result = run_post("post_twotone", tmp_path)
    assert result.returncode != 0
    assert "is not below" in result.stderr


def test_celltone_figures(celltone_folder):
    # a cubic cell's tones come out at c1 A + 9/4 c3 A^3 and its IM3 at 3/4 |c3| A^3
    figures = figures_of(run_post("post_celltone", celltone_folder))
    amplitude, c1, c3 = 46.4e-3, 0.025, -0.4
    fund = c1 * amplitude + 2.25 * c3 * amplitude ** 3
    im3 = 0.75 * abs(c3) * amplitude ** 3
    power = 10 * math.log10(amplitude ** 2 / 200 / 1e-3)
    assert figures["iip3_dbm"] == pytest.approx(power + 10 * math.log10(fund / im3), abs=0.01)
    assert figures["tone_mv"] == pytest.approx(46.4, rel=1e-3)


def test_celltone_wrong_tone(celltone_folder, tmp_path):
    copy_inputs(celltone_folder, tmp_path, ["celltone.raw"])
    (tmp_path / "celltone_tone.txt").write_text("tone_hz = 1 GHz\n")
    result = run_post("post_celltone", tmp_path)
    assert result.returncode != 0
    assert "bad frequency" in result.stderr
    assert result.stdout == ""


@pytest.fixture
def good_folders(sp_folder, tran_folder, cell_folder, settle_folder, twotone_folder, celltone_folder):
    return {
        "post_celltone": celltone_folder,
        "post_sp": sp_folder,
        "post_tran": tran_folder,
        "post_cell": cell_folder,
        "post_settle": settle_folder,
        "post_twotone": twotone_folder,
    }


@pytest.mark.parametrize("script", SCRIPTS)
def test_missing_input_fails(script, good_folders, tmp_path):
    names = SCRIPTS[script]
    for missing in names:
        folder = tmp_path / missing
        folder.mkdir()
        copy_inputs(good_folders[script], folder, [name for name in names if name != missing])
        result = run_post(script, folder)
        assert result.returncode != 0, missing
        assert result.stdout == ""
        assert missing in result.stderr


@pytest.mark.parametrize("script", SCRIPTS)
def test_truncated_input_fails(script, good_folders, tmp_path):
    names = SCRIPTS[script]
    for cut in [name for name in names if name.endswith(".raw")]:
        folder = tmp_path / cut
        folder.mkdir()
        copy_inputs(good_folders[script], folder, names)
        blob = (folder / cut).read_bytes()
        (folder / cut).write_bytes(blob[:int(len(blob) * 0.9)])
        result = run_post(script, folder)
        assert result.returncode != 0, cut
        assert result.stdout == ""
        assert "truncated" in result.stderr


@pytest.mark.parametrize("script", SCRIPTS)
def test_unset_folder_fails(script):
    result = run_post(script, None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
