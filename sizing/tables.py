import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
RUNS = ROOT / "build" / "sizing"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
COMBINED = f"{PDK_ROOT}/sky130A/libs.tech/combined"

# two ngspice processes at a time, each on one thread
WORKERS = 2
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n"

# table grid
FINGER_WIDTH = 5.0
TABLE_FINGERS = 2
VGS_STEP = 0.01
VGS_POINTS = 181
VDS_LIST = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.6, 0.7,
            0.8, 1.0, 1.2, 1.4, 1.6, 1.8)
AC_LOW = 10e6
AC_HIGH = 100e6
TABLE_SETS = (("nfet", 0.15), ("nfet", 0.3), ("pfet", 0.5), ("pfet", 1.0))


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str

    @property
    def rescap(self):
        if self.res == "nom":
            return "res_typical__cap_typical"
        return f"res_{self.res}__cap_{self.cap}"


def locked_corners():
    # the corners are the locked limits file's own, so sizing and sign-off never disagree
    with open(ROOT / "signoff" / "dda.limits.toml", "rb") as handle:
        limits = tomllib.load(handle)
    return tuple(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                        entry.get("res", "nom"), entry.get("cap", "nom"))
                 for entry in limits["corner"])


CORNERS = locked_corners()
CORNER = {corner.name: corner for corner in CORNERS}


def model_header(corner):
    continuous = f"{COMBINED}/continuous"
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 "
        "process_mc_factor=1 mismatch_factor=1",
        f".include {continuous}/parameters_fet_{corner.process}.spice",
        f".include {continuous}/parameters_res_{corner.res}.spice",
        f".include {continuous}/parameters_cap_{corner.cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous}/models_{part}.spice")
    lines += [
        f".include {COMBINED}/corners/{corner.process}.spice",
        f".include {COMBINED}/corners/{corner.process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{corner.rescap}.spice",
        f".include {COMBINED}/rescap/{corner.rescap}__lin.spice",
        f".temp {corner.temp:g}",
    ]
    return "\n".join(lines) + "\n"


def junctions(width, fingers, diffusion=0.29):
    finger = width / fingers
    drains = (fingers + 1) // 2
    sources = fingers // 2 + 1
    return {
        "ad": drains * finger * diffusion,
        "as": sources * finger * diffusion,
        "pd": drains * 2 * (finger + diffusion),
        "ps": sources * 2 * (finger + diffusion),
    }


def junction_text(width, fingers):
    return " ".join(f"{key}={value:.6g}" for key, value in junctions(width, fingers).items())


def mos_line(name, drain, gate, source, bulk, kind, width, length, fingers):
    return (f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{kind}_01v8 "
            f"w={width:g} l={length:g} nf={fingers} {junction_text(width, fingers)}")


# ngspice runs

def run_deck(folder, deck, name="run"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
              or "timestep too small" in line.lower()
              or "singular matrix" in line.lower()]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit {result.returncode}"
        raise SizingError(f"ngspice failed in {folder}: {detail}")
    return log


def run_many(jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run_deck, *job) for job in jobs]
        return [future.result() for future in futures]


def figures(log):
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


# device tables

def table_name(kind, length, corner):
    return f"{kind}_l{length:g}_{corner}".replace(".", "p")


def table_deck(kind, length, corner):
    sign = 1 if kind == "nfet" else -1
    inner = f"@m.xdev.msky130_fd_pr__{kind}_01v8"
    width = FINGER_WIDTH * TABLE_FINGERS
    vgs = " ".join(f"{sign * VGS_STEP * k:.3f}" for k in range(VGS_POINTS))
    vds = " ".join(f"{sign * value:g}" for value in VDS_LIST)
    return f"""{kind}_01v8 l = {length} table at {corner.name}
{model_header(corner)}
vd d 0 0
vg g 0 dc 0 ac 1
{mos_line("xdev", "d", "g", "0", "0", kind, width, length, TABLE_FINGERS)}

.control
foreach vds {vds}
  alter vd dc = $vds
  foreach vgs {vgs}
    alter vg dc = $vgs
    op
    let id = {inner}[id]
    let gm = {inner}[gm]
    let gds = {inner}[gds]
    echo "op $vds $vgs $&id $&gm $&gds"
    ac dec 1 {AC_LOW:g} {AC_HIGH:g}
    let ig_low = imag(-i(vg)[0])
    let ig_high = mag(-i(vg)[1])
    let id_high = mag(-i(vd)[1])
    echo "ac $&ig_low $&ig_high $&id_high"
    destroy all
  end
end
.endc
.end
"""


TABLE_COLUMNS = ("vgs_v", "vds_v", "id_ua_per_um", "gm_id_per_v", "gm_us_per_um",
                 "gds_us_per_um", "cgg_ff_per_um", "ft_ghz")


def parse_table(log, width):
    rows = []
    pending = None
    for line in log.splitlines():
        parts = line.split()
        if not parts:
            continue
        if parts[0] == "op" and len(parts) == 6:
            pending = [float(value) for value in parts[1:]]
        elif parts[0] == "ac" and len(parts) == 4 and pending is not None:
            vds, vgs, drain, gm, gds = pending
            ig_low, ig_high, id_high = (float(value) for value in parts[1:])
            current = abs(drain)
            cgg = ig_low / (2 * math.pi * AC_LOW)
            cgg_high = ig_high / (2 * math.pi * AC_HIGH)
            # the gate current must scale with frequency for Cgg to mean anything
            if current > 1e-9 * width and abs(cgg_high / cgg - 1) > 0.02:
                raise SizingError(f"gate current not capacitive at vgs {vgs} vds {vds}")
            rows.append((abs(vgs), abs(vds), 1e6 * current / width,
                         gm / current if current > 0 else 0.0,
                         1e6 * gm / width, 1e6 * gds / width,
                         1e15 * cgg / width, 1e-9 * AC_HIGH * id_high / ig_high))
            pending = None
    expected = VGS_POINTS * len(VDS_LIST)
    if len(rows) != expected:
        raise SizingError(f"table has {len(rows)} rows, expected {expected}")
    return rows


def make_tables():
    TABLES.mkdir(parents=True, exist_ok=True)
    jobs, names = [], []
    for corner in CORNERS:
        for kind, length in TABLE_SETS:
            name = table_name(kind, length, corner.name)
            jobs.append((RUNS / "tables" / name, table_deck(kind, length, corner)))
            names.append(name)
    logs = run_many(jobs)
    width = FINGER_WIDTH * TABLE_FINGERS
    for name, log in zip(names, logs):
        rows = parse_table(log, width)
        with open(TABLES / f"{name}.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(TABLE_COLUMNS)
            for row in rows:
                writer.writerow([f"{value:.6g}" for value in row])
        print(f"wrote {TABLES / name}.csv ({len(rows)} rows)")


class Table:
    def __init__(self, kind, length, corner):
        path = TABLES / f"{table_name(kind, length, corner)}.csv"
        if not path.exists():
            raise SizingError(f"{path} missing, run `python3 -m sizing.tables tables`")
        data = np.genfromtxt(path, delimiter=",", names=True)
        self.vds_values = np.unique(data["vds_v"])
        self.data = data

    def at_vds(self, vds):
        # nearest tabulated Vds, the grid is dense enough for sizing
        nearest = self.vds_values[np.argmin(abs(self.vds_values - vds))]
        return self.data[self.data["vds_v"] == nearest]

    def at_density(self, column, density, vds):
        rows = self.at_vds(vds)
        order = np.argsort(rows["id_ua_per_um"])
        return float(np.interp(density, rows["id_ua_per_um"][order], rows[column][order]))

    def density_for(self, column, value, vds):
        rows = self.at_vds(vds)
        rising = rows[rows["id_ua_per_um"] > 0.01]
        order = np.argsort(rising[column])
        return float(np.interp(value, rising[column][order], rising["id_ua_per_um"][order]))


# device check against signoff

CHECK_WIDTH = 10.0
CHECK_FINGERS = 2
CHECK_LENGTH = 0.15
CHECK_VGS = 0.85
CHECK_VDS = 0.45


def check_deck(corner):
    inner = "@m.xdev.msky130_fd_pr__nfet_01v8"
    return f"""nfet_01v8 check point
{model_header(corner)}
vds d 0 {CHECK_VDS}
vgs g 0 dc {CHECK_VGS} ac 1
{mos_line("xdev", "d", "g", "0", "0", "nfet", CHECK_WIDTH, CHECK_LENGTH, CHECK_FINGERS)}

.control
op
let id_ua = {inner}[id] * 1e6
echo "id_ua = $&id_ua"
ac dec 1 {AC_LOW:g} {AC_HIGH:g}
let cgg_ff = imag(-i(vgs)[0]) / (2 * pi * {AC_LOW:g}) * 1e15
echo "cgg_ff = $&cgg_ff"
.endc
.end
"""


def check_device():
    local = figures(run_deck(RUNS / "check", check_deck(CORNER["tt"])))
    result = subprocess.run(["signoff", "sim", "signoff/dda.toml", "device", "--corner", "tt"],
                            cwd=ROOT, capture_output=True, text=True)
    log_path = ROOT / "build/signoff/dda.sim.device/spec/device/tt/run.log"
    if result.returncode != 0 or not log_path.exists():
        raise SizingError("signoff sim device failed:\n" + result.stdout + result.stderr)
    remote = figures(log_path.read_text())

    print(f"nfet_01v8 w={CHECK_WIDTH:g} nf={CHECK_FINGERS} l={CHECK_LENGTH:g} "
          f"vgs {CHECK_VGS} V vds {CHECK_VDS} V at tt")
    print(f"{'figure':<8} {'sizing':>10} {'signoff':>10} {'diff %':>8}")
    worst = 0.0
    for name in ("id_ua", "cgg_ff"):
        if name not in local or name not in remote:
            raise SizingError(f"{name} missing from one of the runs")
        difference = 100 * (local[name] / remote[name] - 1)
        worst = max(worst, abs(difference))
        print(f"{name:<8} {local[name]:>10.4g} {remote[name]:>10.4g} {difference:>8.3f}")

    table = Table("nfet", CHECK_LENGTH, "tt")
    rows = table.at_vds(CHECK_VDS)
    row = rows[np.argmin(abs(rows["vgs_v"] - CHECK_VGS))]
    print(f"table    id {row['id_ua_per_um'] * CHECK_WIDTH:.4g} uA, "
          f"cgg {row['cgg_ff_per_um'] * CHECK_WIDTH:.4g} fF")
    if worst > 1.0:
        raise SizingError(f"sizing and signoff differ by {worst:.2f} %")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.tables")
    parser.add_argument("step", choices=("tables", "check"))
    args = parser.parse_args(argv)
    try:
        {"tables": make_tables, "check": check_device}[args.step]()
    except SizingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
