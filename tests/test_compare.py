import pytest

from measure.compare import CompareError, read_values, side_by_side

HEADER = "row,where,value,unit,netlist\n"


def write(path, text):
    path.write_text(text)
    return path


def test_difference_is_extracted_minus_schematic(tmp_path):
    schematic = read_values(write(tmp_path / "a.csv", HEADER + "gain_hi,tt,7.5,dB,schematic\n"))
    extracted = read_values(write(tmp_path / "b.csv", HEADER + "gain_hi,tt,7.0,dB,extracted\n"))
    table = side_by_side(schematic, extracted).splitlines()
    assert table[2] == "| gain_hi | tt | 7.5 | 7.0 | -0.5 | dB |"


def test_row_missing_on_one_side_stays_listed(tmp_path):
    schematic = read_values(write(tmp_path / "a.csv", HEADER + "power,tt,61.0,mW,schematic\n"))
    extracted = read_values(write(tmp_path / "b.csv", HEADER + "gain_hi,tt,7.0,dB,extracted\n"))
    table = side_by_side(schematic, extracted)
    assert "| power | tt | 61.0 |  |  | mW |" in table
    assert "| gain_hi | tt |  | 7.0 |  | dB |" in table


def test_statistic_row_keeps_its_judged_figure(tmp_path):
    text = HEADER + 'cell_yield,"ss_cold, 3sigma of 30 samples",-0.87,dBm,configured\n' \
        + 'cell_yield,"ss_cold, 3sigma of 30 samples",15.38,dBm,configured\n'
    values = read_values(write(tmp_path / "a.csv", text))
    assert values[("cell_yield", "ss_cold, 3sigma of 30 samples")] == ("-0.87", "dBm")


@pytest.mark.parametrize("text", ["", "a,b,c\n1,2,3\n", HEADER])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(CompareError):
        read_values(write(tmp_path / "bad.csv", text))
