import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")

SHUNT_OHM = 200.0
SERIES_OHM = 25.0
LOAD_F = 1e-12


def rc_closed_form(frequency, series_ohm=SERIES_OHM, z0=100.0):
    # shunt r, both series legs, then shunt c, as one differential chain
    omega = 2 * np.pi * frequency
    one = np.ones_like(omega, dtype=complex)
    zero = np.zeros_like(one)
    chain = [
        np.array([[one, zero], [one / SHUNT_OHM, one]]),
        np.array([[one, 2 * series_ohm * one], [zero, one]]),
        np.array([[one, zero], [1j * omega * LOAD_F, one]]),
    ]
    total = np.moveaxis(chain[0], -1, 0)
    for block in chain[1:]:
        total = total @ np.moveaxis(block, -1, 0)
    a, b, c, d = total[:, 0, 0], total[:, 0, 1], total[:, 1, 0], total[:, 1, 1]
    denominator = a + b / z0 + c * z0 + d
    return {
        "s21": 2 / denominator,
        "s11": (a + b / z0 - c * z0 - d) / denominator,
        "s22": (-a + b / z0 - c * z0 + d) / denominator,
    }


def run_ngspice(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    result = subprocess.run(
        ["ngspice", "-b", str(CASES / deck)], cwd=folder,
        capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or "error" in result.stdout.lower():
        pytest.fail(f"ngspice failed on {deck}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return folder


def run_post(module, folder):
    environment = dict(os.environ)
    if folder is None:
        environment.pop("SIGNOFF_DIR", None)
    else:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, "-m", f"measure.{module}"], cwd=ROOT, env=environment,
        capture_output=True, text=True, timeout=120)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed line: {line!r}"
        assert match.group(1) not in figures, f"{match.group(1)} printed twice"
        figures[match.group(1)] = float(match.group(2))
    return figures


@pytest.fixture(scope="session")
def sp_folder(tmp_path_factory):
    return run_ngspice("rc_sp.sp", tmp_path_factory.mktemp("sp"))


@pytest.fixture(scope="session")
def tran_folder(tmp_path_factory):
    return run_ngspice("rc_tran.sp", tmp_path_factory.mktemp("tran"))


@pytest.fixture(scope="session")
def cell_folder(tmp_path_factory):
    return run_ngspice("cell_dc.sp", tmp_path_factory.mktemp("cell"))


@pytest.fixture(scope="session")
def ramp_cell_folder(tmp_path_factory):
    return run_ngspice("cell_ramp.sp", tmp_path_factory.mktemp("cell_ramp"))


@pytest.fixture(scope="session")
def reversed_cell_folder(tmp_path_factory):
    return run_ngspice("cell_dc_reversed.sp", tmp_path_factory.mktemp("cell_reversed"))


@pytest.fixture(scope="session")
def settle_folder(tmp_path_factory):
    folder = run_ngspice("settle_am.sp", tmp_path_factory.mktemp("settle"))
    (folder / "settle_edges.txt").write_text("t_fall = 2e-08\nt_rise = 5e-08\n")
    return folder


@pytest.fixture(scope="session")
def twotone_folder(tmp_path_factory):
    return run_ngspice("twotone_cubic.sp", tmp_path_factory.mktemp("twotone"))


@pytest.fixture(scope="session")
def celltone_folder(tmp_path_factory):
    return run_ngspice("celltone_cubic.sp", tmp_path_factory.mktemp("celltone"))


@pytest.fixture(scope="session")
def raw_folder(tmp_path_factory):
    return run_ngspice("raw_formats.sp", tmp_path_factory.mktemp("raw"))
