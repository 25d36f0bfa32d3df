import pytest

from measure.model_twotone import ModelTwoToneError, main, parse_case, rows

TWOTONE_LOG = """twotone ff_cold tone_dbm=-20.0 tone_ghz=1.0: iip3_dbm=5.9252, im3_dbc=-51.85, gain_db=7.5501
twotone ff_cold tone_dbm=-20.0 tone_ghz=1.7: iip3_dbm=6.0665, im3_dbc=-52.133, gain_db=7.9257
twotone ff_cold tone_dbm=-20.0 tone_ghz=2.5: iip3_dbm=6.3825, im3_dbc=-52.765, gain_db=8.3556
Not a sign-off.
"""


def model_log(level=-20):
    names = {"iip3": (5.95, 6.09, 6.28), "iip3_source": (6.77, 6.98, 7.33), "iip3_dc": (7.16, 7.09, 7.04)}
    lines = [f"{prefix}_{label}_hi_dbm = {value}" for prefix, values in names.items()
             for label, value in zip(("1g", "1g7", "2g5"), values)]
    return "\n".join(lines + [f"tone_dbm = {level}", ""])


def write_case(folder, corner="ff_cold", level=-20, model_level=-20, twotone=TWOTONE_LOG):
    (folder / f"{corner}_{level}.twotone.log").write_text(twotone)
    log = folder / f"{corner}_{level}.model" / "spec" / "model" / corner / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(model_log(model_level))


def test_rows_pair_the_model_with_the_transistors(tmp_path):
    write_case(tmp_path)
    table = rows(tmp_path, [("ff_cold", -20.0)])
    assert [row[2] for row in table] == ["1.0", "1.7", "2.5"]
    corner, level, tone, transistor, figures, run = table[1]
    assert transistor == pytest.approx(6.0665)
    assert figures == pytest.approx([6.09, 6.98, 7.09])
    assert run == "ff_cold_-20"


def test_a_missing_case_fails(tmp_path):
    with pytest.raises(ModelTwoToneError):
        rows(tmp_path, [("tt", -10.0)])


def test_a_model_run_at_another_level_fails(tmp_path):
    write_case(tmp_path, model_level=-10)
    with pytest.raises(ModelTwoToneError, match="not -20 dBm"):
        rows(tmp_path, [("ff_cold", -20.0)])


def test_a_missing_tone_fails(tmp_path):
    write_case(tmp_path, twotone=TWOTONE_LOG.splitlines()[0] + "\n")
    with pytest.raises(ModelTwoToneError, match="1.7 GHz"):
        rows(tmp_path, [("ff_cold", -20.0)])


def test_case_text():
    assert parse_case("ff_hot_lowres:-20") == ("ff_hot_lowres", -20.0)
    with pytest.raises(ModelTwoToneError):
        parse_case("tt")


def test_main_prints_the_errors(tmp_path, capsys):
    write_case(tmp_path)
    assert main([str(tmp_path), "ff_cold:-20"]) == 0
    text = capsys.readouterr().out
    assert "| ff_cold | -20 | 2.5 | 6.38 | 6.28 | -0.10 | 7.33 | +0.95 | 7.04 | +0.66 | ff_cold_-20 |" in text
