import hashlib
import json
import shutil

import pytest

from conftest import CASES
from measure.datasheet_table import main, scope_of

SOURCE = "model, signoff run config.toml"
EXTRACTED = "extracted, signoff run config.toml"


@pytest.fixture
def case(tmp_path, monkeypatch):
    folder = tmp_path / "datasheet"
    shutil.copytree(CASES / "datasheet", folder)
    monkeypatch.chdir(folder)
    return folder


def generate(folder):
    return main(["--config", "config.toml", "--run", "run", "--sheet", "sheet.md", "--root", str(folder)])


def table(folder):
    rows = []
    for line in (folder / "sheet.md").read_text().splitlines():
        if line.startswith("| ") and not line.startswith("| Parameter"):
            rows.append([cell.strip() for cell in line.strip("|").split(" | ")])
    return rows


def find(rows, parameter, conditions=None):
    found = [row for row in rows if row[0] == parameter and (conditions is None or row[1].startswith(conditions))]
    assert len(found) == 1, f"{parameter}: {len(found)} rows"
    return found[0]


def test_table(case):
    assert generate(case) == 0
    rows = table(case)

    # worst first, typical in the middle, best last: the extremes sit in both orders in values.csv
    assert find(rows, "Differential gain, least")[2:8] == ["6.80", "7.90", "8.30", "dB", "at least 5", EXTRACTED]
    assert find(rows, "Gain ripple")[2:5] == ["0.150", "0.150", "1.30"]
    assert find(rows, "Common-mode Rollett K, least")[2:7] == ["1.75", "2.15", "3.25", "", "at least 1 (project)"]

    # samples and sweeps give their worst at tt as typical
    cell = find(rows, "Input IP3 of the worst cell")
    assert cell[2:5] == ["8.75", "8.75", "22.5"]
    assert "worst of 3 mismatch samples at tt" in cell[1]
    startup = find(rows, "Current after start-up", "into vdd, outp and outn, 200 us after a supply ramp")
    assert startup[2:5] == ["31.2", "33.5", "36.5"]
    assert "tramp 100n, 1m" in startup[1]

    assert find(rows, "Noise figure")[6] == "at most 8 (stretch)"


def test_samples_at_their_own_corner(case):
    assert generate(case) == 0
    rows = table(case)

    # a row sampled at one corner names it, and has no typical value
    ramp = find(rows, "Current after start-up", "into vdd, outp and outn, 200 us after a 1 ms")
    assert ramp[2:8] == ["16.2", "not run", "26.8", "mA", "at least 10 (project)", EXTRACTED]
    assert ramp[1].endswith("worst of 3 mismatch samples at ss_hot")


def test_scope_of_a_statistic_row():
    row = {"samples": 30, "statistic": "3sigma", "corners": ["ss_cold"]}
    assert scope_of(row) == "judged on the mean less 3 sigma of 30 mismatch samples at ss_cold"
    assert scope_of({"samples": 10}) == "worst of 10 mismatch samples at tt"


def test_model_rows(case):
    assert generate(case) == 0
    rows = table(case)

    assert find(rows, "Input IP3, least")[2:] == ["4.25", "6.50", "6.50", "dBm", "at least 3", SOURCE]
    assert find(rows, "Model gain error")[2:] == ["0.125", "0.125", "0.375", "dB", "at most 0.5", SOURCE]

    # unjudged figures of the model bench follow the rows in their datasheet wording, judged
    # ones are not repeated, and the transistor run of the bench is marked as such
    iip3_1g = find(rows, "Input IP3", "tones at 1.0 and 1.1 GHz")
    assert iip3_1g[2:] == ["4.50", "7.50", "7.50", "dBm", "none (not judged)", SOURCE]
    assert find(rows, "Input IP3", "tones at 2.5 and 2.6 GHz")[2:5] == ["5.25", "6.75", "6.75"]
    assert find(rows, "Differential gain", "1 GHz, high range")[5] == "dB"
    transistors = find(rows, "Differential gain", "transistor AC run")
    assert transistors[7].startswith("extracted, transistors in the model bench")
    names = [row[0] for row in rows]
    assert not any(name.startswith("model.") for name in names)

    # a figure with no datasheet wording is named under the table, not dropped
    text = " ".join(line.strip() for line in (case / "sheet.md").read_text().splitlines())
    assert "Not in this table:" in text
    assert "model.gm_hi_ms" in text


def test_not_measured_rows_are_printed(case):
    assert generate(case) == 0
    power = find(table(case), "Supply power")
    assert power[2:5] == ["not measured"] * 3
    assert "tt only" in power[1]
    text = (case / "sheet.md").read_text()
    assert "- power: there is no [[bench]] named power yet (pending: the power bench is not written yet)" in " ".join(
        line.strip() for line in text.splitlines())


def test_model_not_built(case):
    values = case / "run" / "spec" / "values.csv"
    kept = [line for line in values.read_text().splitlines() if not line.startswith(("iip3,", "model_agreement,"))]
    values.write_text("\n".join(kept) + "\n")
    shutil.rmtree(case / "run" / "spec" / "model")

    assert generate(case) == 0
    rows = table(case)
    assert find(rows, "Input IP3, least")[2:5] == ["not measured"] * 3
    assert find(rows, "Input IP3, least")[7] == SOURCE
    assert find(rows, "Model gain error")[2:5] == ["not measured"] * 3
    assert not [row for row in rows if row[0].startswith("model.")]


def test_only_the_marked_part_changes(case):
    assert generate(case) == 0
    first = (case / "sheet.md").read_text()
    assert first.startswith("# Datasheet case\n\nText above the table.\n\n<!-- generated by measure/datasheet_table.py from "
                            "signoff run config.toml;")
    assert first.endswith("<!-- end of the table generated by measure/datasheet_table.py -->\n\nText below the table.\n")
    assert "old table" not in first
    assert "ended in SIGNOFF OPEN" in first

    assert generate(case) == 0
    assert (case / "sheet.md").read_text() == first


def refused(case, capsys, words):
    before = (case / "sheet.md").read_text()
    assert generate(case) == 1
    assert words in capsys.readouterr().err
    assert (case / "sheet.md").read_text() == before


def test_garbled_value(case, capsys):
    values = case / "run" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("gain_hi,tt,7.9,", "gain_hi,tt,7.9x,"))
    refused(case, capsys, "value '7.9x' is not a number")


def test_short_line(case, capsys):
    values = case / "run" / "spec" / "values.csv"
    values.write_text(values.read_text() + "gain_hi,tt\n")
    refused(case, capsys, "2 fields, not 5")


def test_unknown_row(case, capsys):
    values = case / "run" / "spec" / "values.csv"
    values.write_text(values.read_text() + "gain_lo,tt,2.1,dB,configured\n")
    refused(case, capsys, "row 'gain_lo' is not in the configuration")


def test_unknown_corner(case, capsys):
    values = case / "run" / "spec" / "values.csv"
    values.write_text(values.read_text() + "gain_hi,ss_cold,6.5,dB,configured\n")
    refused(case, capsys, "'ss_cold' is at no locked corner")


def test_missing_report(case, capsys):
    (case / "run" / "report.json").unlink()
    refused(case, capsys, "cannot read run/report.json")


def test_row_missing_from_report(case, capsys):
    path = case / "run" / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"] if item["name"] != "k_cm_hi"]
    path.write_text(json.dumps(report))
    refused(case, capsys, "no item for row 'k_cm_hi'")


def test_source_changed_after_run(case, capsys):
    path = case / "run" / "report.json"
    report = json.loads(path.read_text())
    report["inputs"] = {"limits.toml": hashlib.sha256((case / "limits.toml").read_bytes()).hexdigest()}
    path.write_text(json.dumps(report))
    assert generate(case) == 0

    (case / "limits.toml").write_text((case / "limits.toml").read_text() + "\n")
    refused(case, capsys, "limits.toml changed after the run")


def test_markers(case, capsys):
    sheet = case / "sheet.md"
    sheet.write_text(sheet.read_text().replace("<!-- end of the table generated by measure/datasheet_table.py -->\n", ""))
    refused(case, capsys, "must hold one line")


def test_nan_from_the_model(case, capsys):
    log = case / "run" / "spec" / "model" / "ss_hot" / "command.log"
    log.write_text(log.read_text().replace("iip3_1g_hi_dbm = 4.5", "iip3_1g_hi_dbm = nan"))
    refused(case, capsys, "iip3_1g_hi_dbm is nan")


def test_statistic_row_gives_its_judged_figure(tmp_path):
    from measure.datasheet_table import read_values
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        'cell_yield,"ss_cold, 3sigma of 30 samples",-0.87,dBm,configured\n'
        'cell_yield,"ss_cold, 3sigma of 30 samples",15.38,dBm,configured\n')
    values = read_values(tmp_path, {"cell_yield"}, ["tt", "ss_cold"])
    assert values == {"cell_yield": [("ss_cold", -0.87, "configured")]}
