import pytest

from conftest import figures_of, run_ngspice, run_post

LOWER_DBC = -40.0
UPPER_DBC = -50.0


@pytest.fixture(scope="session")
def ripple_folder(tmp_path_factory):
    folder = run_ngspice("ripple_am.sp", tmp_path_factory.mktemp("ripple"))
    (folder / "ripple_hz.txt").write_text("ripple_hz = 1e8\n")
    (folder / "ripple_window.txt").write_text("window_s = 2e-8\n")
    return folder


def copy_with(source, folder, hz="ripple_hz = 1e8\n", window="window_s = 2e-8\n", raw=None):
    (folder / "ripple.raw").write_bytes(raw if raw is not None else (source / "ripple.raw").read_bytes())
    (folder / "ripple_hz.txt").write_text(hz)
    (folder / "ripple_window.txt").write_text(window)
    return folder


def assert_fails(folder, words):
    result = run_post("post_ripple", folder)
    assert result.returncode != 0
    assert words in result.stderr
    assert result.stdout == ""


def test_known_sidebands_and_ripples(ripple_folder):
    figures = figures_of(run_post("post_ripple", ripple_folder))
    assert figures["lower_dbc"] == pytest.approx(LOWER_DBC, abs=0.05)
    assert figures["upper_dbc"] == pytest.approx(UPPER_DBC, abs=0.05)
    assert figures["carrier_mv"] == pytest.approx(200.0, rel=1e-3)
    assert figures["supply_ripple_mv"] == pytest.approx(10.0, rel=1e-3)
    assert figures["pin_ripple_ma"] == pytest.approx(0.27, rel=1e-3)
    for tile in (1, 2, 3, 4):
        assert figures[f"vbn_a{tile}_mv"] == pytest.approx(0.1 * tile, rel=1e-3)
        assert figures[f"vbn_b{tile}_mv"] == pytest.approx(0.05 * tile, rel=1e-3)
    assert figures["vbn_a_max_mv"] == pytest.approx(0.4, rel=1e-3)
    assert figures["vbn_b_max_mv"] == pytest.approx(0.2, rel=1e-3)


def test_window_longer_than_record(ripple_folder, tmp_path):
    copy_with(ripple_folder, tmp_path, window="window_s = 4e-8\n")
    assert_fails(tmp_path, "longer than the record")


def test_window_not_whole_periods(ripple_folder, tmp_path):
    copy_with(ripple_folder, tmp_path, window="window_s = 2.5e-8\n")
    assert_fails(tmp_path, "whole number of ripple periods")


def test_window_of_one_period(ripple_folder, tmp_path):
    copy_with(ripple_folder, tmp_path, window="window_s = 1e-8\n")
    assert_fails(tmp_path, "fewer than 2 ripple periods")


def test_ripple_off_the_carrier_grid(ripple_folder, tmp_path):
    copy_with(ripple_folder, tmp_path, hz="ripple_hz = 3e8\n", window="window_s = 1e-8\n")
    assert_fails(tmp_path, "not a whole multiple")


def test_garbled_frequency(ripple_folder, tmp_path):
    copy_with(ripple_folder, tmp_path, hz="ripple_hz = 100 MHz\n")
    assert_fails(tmp_path, "bad frequency")


def test_truncated_record(ripple_folder, tmp_path):
    blob = (ripple_folder / "ripple.raw").read_bytes()
    copy_with(ripple_folder, tmp_path, raw=blob[:len(blob) // 2])
    assert_fails(tmp_path, "truncated")


def test_missing_tile(ripple_folder, tmp_path):
    blob = (ripple_folder / "ripple.raw").read_bytes().replace(b"v(vbn_b4)", b"v(vbn_b5)")
    copy_with(ripple_folder, tmp_path, raw=blob)
    assert_fails(tmp_path, "no variable 'v(vbn_b4)'")
