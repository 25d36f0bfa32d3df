import shutil

import pytest

from conftest import CASES
from measure.config import read_config
from measure.plots import MAX_BYTES, main, sim_view, sp_charts

CORNERS = ["tt", "ss_hot", "ff_cold"]


@pytest.fixture
def sim(tmp_path, monkeypatch, sp_folder):
    # the rc network's sweeps stand in for the sp bench at each corner of the datasheet case
    shutil.copy(CASES / "datasheet" / "config.toml", tmp_path)
    shutil.copy(CASES / "datasheet" / "limits.toml", tmp_path)
    folder = tmp_path / "sim"
    rows = ["row,where,value,unit,netlist"]
    for corner in CORNERS:
        target = folder / "spec" / "sp" / corner
        target.mkdir(parents=True)
        for name in ("sp_hi.raw", "sp_lo.raw"):
            shutil.copy(sp_folder / name, target / name)
        rows.append(f"gain_hi,{corner},-3.5,dB,configured")
    (folder / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    (tmp_path / "doc").mkdir()
    monkeypatch.chdir(tmp_path)
    return tmp_path


def plot():
    return main(["--config", "config.toml", "--sp", "sim", "--out", "doc"])


def test_charts(sim, capsys):
    assert plot() == 0
    for name in ("dda_gain.png", "dda_s11.png"):
        path = sim / "doc" / name
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert 1000 < path.stat().st_size < MAX_BYTES
    assert "doc/dda_gain.png" in capsys.readouterr().out


def test_missing_corner(sim, capsys):
    (sim / "sim" / "spec" / "sp" / "ss_hot" / "sp_lo.raw").unlink()
    assert plot() == 1
    assert "sp_lo.raw" in capsys.readouterr().err


def test_truncated_raw(sim, capsys):
    path = sim / "sim" / "spec" / "sp" / "tt" / "sp_hi.raw"
    path.write_bytes(path.read_bytes()[:-4000])
    assert plot() == 1
    assert "truncated" in capsys.readouterr().err


def test_corner_not_run(sim, capsys):
    values = sim / "sim" / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines() if ",ff_cold," not in line) + "\n")
    assert plot() == 1
    assert "no run at ff_cold" in capsys.readouterr().err


def test_view_in_the_titles(sim):
    config = read_config("config.toml")
    charts = sp_charts("sim", CORNERS, "signoff sim config.toml sp", sim_view("sim", config, CORNERS))
    assert [chart.name for chart in charts] == ["dda_gain", "dda_s11"]
    assert all("extracted core, signoff sim config.toml sp" in chart.title for chart in charts)
    assert len(charts[0].curves) == 2 * len(CORNERS)

    values = sim / "sim" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("configured", "schematic"))
    assert sim_view("sim", config, CORNERS) == "schematic"


def model_run(sim):
    folder = sim / "model"
    rows = ["row,where,value,unit,netlist"]
    for corner in CORNERS:
        target = folder / "spec" / "model" / corner
        target.mkdir(parents=True)
        lines = ["frequency_ghz,gain_hi_db,iip3_hi_dbm"]
        for step in range(1, 31):
            iip3 = "" if not 5 <= step <= 25 else f"{10 - 0.1 * step:.3g}"
            lines.append(f"{0.1 * step:.3g},8.0,{iip3}")
        (target / "model_curves.csv").write_text("\n".join(lines) + "\n")
        rows.append(f"iip3,{corner},7.5,dBm,configured")
    (folder / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    log = sim / "twotone.log"
    log.write_text("".join(f"twotone {corner} tone_ghz={f}: iip3_dbm=8.1, im3_dbc=-56\n"
                           for corner in CORNERS for f in ("1.0", "2.5")))
    return ["--model", "model", "--two-tone", "twotone.log"]


def test_iip3_chart(sim):
    assert main(["--config", "config.toml", "--sp", "sim", "--out", "doc"] + model_run(sim)) == 0
    assert (sim / "doc" / "dda_iip3.png").stat().st_size < MAX_BYTES


def test_iip3_chart_needs_every_corner_of_the_two_tone(sim, capsys):
    arguments = model_run(sim)
    log = sim / "twotone.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if "ff_cold" not in line))
    assert main(["--config", "config.toml", "--sp", "sim", "--out", "doc"] + arguments) == 1
    assert "no two-tone at ff_cold" in capsys.readouterr().err


def test_iip3_chart_needs_both_inputs(sim, capsys):
    model_run(sim)
    assert main(["--config", "config.toml", "--sp", "sim", "--out", "doc", "--model", "model"]) == 1
    assert "needs both" in capsys.readouterr().err
