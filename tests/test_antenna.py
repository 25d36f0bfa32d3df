import sys

import gdstk
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import antenna  # noqa: E402
from antenna import CheckError, main, read_results, report  # noqa: E402

CELL = "dda_core"

# magic's box of the cell at 0.005 um per unit, matching the GDS box below
CLEAN_OUT = """\
Reading "dda_core".
antenna bbox -200 -400 40000 20000
antenna scale 0.005
Extracting dda_core_flat into dda_core_flat.ext:
antenna warning 1000 2000 1040 2100 Feedback #1: Cannot find the name of this node (probable extractor error)
Running antenna checks.
antennacheck finished.
antenna feedback 0
antenna done
"""

VIOLATION_OUT = """\
Reading "dda_core".
antenna bbox -200 -400 40000 20000
antenna scale 0.005
Extracting dda_core_flat into dda_core_flat.ext:
Running antenna checks.
antennacheck finished.
antenna feedback 2
antenna area 1 30087 15625 30117 16025 metal2 gate range
antenna area 2 29800 15000 36400 15100 metal2 wire range
antenna done
"""

VIOLATION_ERR = """\
Cell: dda_core_flat
Antenna violation detected at plane metal2
Effective antenna ratio 437.156 > limit 400
Gate rect (30087 15625) to (30117 16025)
Antenna rect (29800 15000) to (36400 15100)
"""

RUNS = {"clean": (CLEAN_OUT, ""), "violation": (VIOLATION_OUT, VIOLATION_ERR)}


@pytest.fixture
def layout(tmp_path):
    library = gdstk.Library()
    library.new_cell(CELL).add(gdstk.rectangle((-1, -2), (200, 100), layer=68, datatype=20))
    gds = tmp_path / "dda_core.gds"
    library.write_gds(gds)
    work = tmp_path / "work"
    work.mkdir()
    (work / f"{CELL}_flat.ext").write_text(
        'device msubckt sky130_fd_pr__nfet_01v8 30087 15625 30088 15626 l=30 w=400 "VSUBS" 0 0 "range" 30 0\n')
    return gds, work


def check(layout, stdout, stderr=""):
    gds, work = layout
    return read_results(stdout, stderr, gds, CELL, work)


def test_clean_run_has_no_areas_or_violations(layout, capsys):
    areas, violations, warnings = check(layout, CLEAN_OUT)
    assert areas == [] and violations == []
    (box, text), = warnings
    assert box == pytest.approx((5.0, 10.0, 5.2, 10.5))
    assert text == "Cannot find the name of this node (probable extractor error)"

    report(CELL, areas, violations, warnings)
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "note: extraction warning at (5.000, 10.000) to (5.200, 10.500) um: "
        "Cannot find the name of this node (probable extractor error)",
        "antenna: dda_core, 0 violations, 0 feedback areas",
    ]


def test_violation_is_read_in_microns_with_its_net(layout):
    areas, violations, warnings = check(layout, VIOLATION_OUT, VIOLATION_ERR)
    assert warnings == []

    violation, = violations
    assert violation.layer == "metal2"
    assert violation.ratio == pytest.approx(437.156)
    assert violation.limit == pytest.approx(400)
    assert violation.gate == pytest.approx((150.435, 78.125, 150.585, 80.125))
    assert violation.net == "range"

    assert [(area.index, area.layer, area.kind, area.nets) for area in areas] == [
        (1, "metal2", "gate", ["range"]), (2, "metal2", "wire", ["range"])]
    assert areas[1].box == pytest.approx((149.0, 75.0, 182.0, 75.5))


def test_contact_violation_keeps_its_plane_name(layout):
    stderr = VIOLATION_ERR.replace("plane metal2\n", "plane metal2 contact\n")
    _, violations, _ = check(layout, VIOLATION_OUT, stderr)
    assert [violation.layer for violation in violations] == ["metal2 contact"]


@pytest.mark.parametrize("run, stream, old, new, message", [
    ("clean", 0, "antenna done\n", "", "lacks 'antenna done'"),
    ("clean", 0, "antennacheck finished.\n", "", "lacks 'antennacheck finished.'"),
    ("clean", 0, "antenna done\n", "antenna error dda_core is not in dda_core.gds\n", "magic: dda_core is not in"),
    ("clean", 0, "antenna bbox -200 -400 40000 20000\n", "", "no bounding box"),
    ("clean", 0, "antenna scale 0.005", "antenna scale 0.0o5", "no bounding box"),
    ("clean", 0, "antenna feedback 0\n", "", "no bounding box"),
    ("clean", 0, "antenna scale 0.005", "antenna scale 0.01", "does not match the GDS box"),
    ("clean", 0, "antenna bbox -200 -400 40000 20000", "antenna bbox -400 -200 20000 40000",
     "does not match the GDS box"),
    ("clean", 0, "antenna feedback 0", "antenna feedback 1", "read 0 of 1"),
    ("violation", 0, "antenna feedback 2", "antenna feedback 3", "read 2 of 3"),
    ("violation", 0, "antenna area 2 29800 15000 36400 15100 metal2 wire range\n", "", "read 1 of 2"),
    ("violation", 0, "metal2 gate range", "metal2 range", "read 1 of 2"),
    ("violation", 1, "ratio 437.156 >", "ratio 437.1x6 >", "could not read every violation"),
    ("violation", 1, "limit 400\n", "limit 4OO\n", "could not read every violation"),
    ("violation", 1, "Gate rect (30087 15625)", "Gate rect (30087 156.25)", "could not read every violation"),
    ("violation", 1, VIOLATION_ERR, "", "feedback areas without a reported violation"),
])
def test_garbled_output_fails(layout, run, stream, old, new, message):
    texts = list(RUNS[run])
    assert old in texts[stream]
    texts[stream] = texts[stream].replace(old, new)
    with pytest.raises(CheckError, match=message):
        check(layout, *texts)


@pytest.mark.parametrize("extracted", [None, "tech sky130A\nnode \"range\" 0 0 30087 15625 p 0 0\n"])
def test_extraction_without_devices_fails(layout, extracted):
    ext = layout[1] / f"{CELL}_flat.ext"
    if extracted is None:
        ext.unlink()
    else:
        ext.write_text(extracted)
    with pytest.raises(CheckError, match="extracted no devices"):
        check(layout, CLEAN_OUT)


@pytest.mark.parametrize("change", ["garbled", "renamed", "empty"])
def test_unreadable_layout_fails(layout, change):
    gds = layout[0]
    if change == "garbled":
        gds.write_bytes(gds.read_bytes()[:40])
    else:
        library = gdstk.Library()
        cell = library.new_cell(CELL if change == "empty" else "dda_top")
        if change == "renamed":
            cell.add(gdstk.rectangle((-1, -2), (200, 100)))
        library.write_gds(gds)
    with pytest.raises(CheckError):
        check(layout, CLEAN_OUT)


@pytest.mark.parametrize("run, code, last", [("clean", 0, "antenna: clean"), ("violation", 1, "antenna: FAIL")])
def test_main_reports_the_verdict(layout, monkeypatch, capsys, run, code, last):
    gds, work = layout
    monkeypatch.setattr(antenna, "run_magic", lambda *arguments: RUNS[run])
    assert main([str(gds), CELL, str(work)]) == code
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == last
    if run == "violation":
        assert ("violation 1: net range, metal2, ratio 437.156 (limit 400), "
                "gate (150.435, 78.125) to (150.585, 80.125) um") in lines


def test_main_fails_without_a_layout(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(antenna, "run_magic", lambda *arguments: RUNS["clean"])
    assert main([str(tmp_path / "missing.gds"), CELL, str(tmp_path / "work")]) == 1
    assert "antenna: check failed: no layout at" in capsys.readouterr().out


def test_main_fails_without_magic_setup(layout, monkeypatch, capsys):
    # an empty PDK_ROOT stops run_magic at its rc file check, before magic is started
    gds, work = layout
    monkeypatch.setenv("PDK_ROOT", str(gds.parent))
    assert main([str(gds), CELL, str(work)]) == 1
    assert "antenna: check failed: no magic rc file" in capsys.readouterr().out
