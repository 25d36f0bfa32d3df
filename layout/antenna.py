import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

SCRIPT = Path(__file__).resolve().parent / "antenna.tcl"
TIMEOUT = 1800

NUMBER = r"\d+(?:\.\d*)?(?:e[-+]?\d+)?"
VIOLATION = re.compile(
    r"Antenna violation detected at plane (\S+)( contact)?\s*\n"
    rf"Effective antenna ratio ({NUMBER}) > limit ({NUMBER})\s*\n"
    r"Gate rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)")
AREA = re.compile(r"^antenna area (\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (\S+) (wire|gate) ?(.*)$")
WARNING = re.compile(r"^antenna warning (-?\d+) (-?\d+) (-?\d+) (-?\d+) Feedback #\d+: (.*)$")


class CheckError(RuntimeError):
    pass


@dataclass
class Violation:
    layer: str
    ratio: float
    limit: float
    gate: tuple
    net: str = "?"


@dataclass
class Area:
    index: int
    box: tuple
    layer: str
    kind: str
    nets: list


def run_magic(gds, cell, work):
    rcfile = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise CheckError(f"no magic rc file at {rcfile}")
    work.mkdir(parents=True, exist_ok=True)
    for old in work.glob("*.ext"):
        old.unlink()
    env = dict(os.environ, ANTENNA_GDS=str(gds.resolve()), ANTENNA_CELL=cell)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)]
    try:
        result = subprocess.run(command, cwd=work, env=env, capture_output=True, text=True, timeout=TIMEOUT,
                                stdin=subprocess.DEVNULL)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CheckError(f"magic did not finish: {error}") from error
    (work / "magic.out").write_text(result.stdout)
    (work / "magic.err").write_text(result.stderr)
    if result.returncode:
        raise CheckError(f"magic exited with {result.returncode}, see {work}/magic.err")
    return result.stdout, result.stderr


def read_results(stdout, stderr, gds, cell, work):
    """Areas and violations from magic's output, after checking that every step really ran."""
    failure = re.search(r"^antenna error (.*)$", stdout, re.M)
    if failure:
        raise CheckError(f"magic: {failure.group(1)}")
    for marker in ("antenna done", "antennacheck finished."):
        if marker not in stdout:
            raise CheckError(f"magic's output lacks '{marker}', see {work}/magic.out")
    bbox = re.search(r"^antenna bbox (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", stdout, re.M)
    scale = re.search(rf"^antenna scale ({NUMBER})$", stdout, re.M)
    count = re.search(r"^antenna feedback (\d+)$", stdout, re.M)
    if not (bbox and scale and count):
        raise CheckError(f"magic's output has no bounding box, scale or feedback count, see {work}/magic.out")

    # the scale must turn magic's box of the flattened cell into the GDS's own
    scale = float(scale.group(1))
    try:
        library = gdstk.read_gds(gds)
    except OSError as error:
        raise CheckError(f"cannot read {gds}: {error}") from error
    top = [c for c in library.top_level() if c.name == cell]
    if not top or top[0].bounding_box() is None:
        raise CheckError(f"{cell} is not a top cell of {gds} with any shapes")
    (x0, y0), (x1, y1) = top[0].bounding_box()
    magic_box = [int(v) * scale for v in bbox.groups()]
    if max(abs(a - b) for a, b in zip(magic_box, (x0, y0, x1, y1))) > 0.01:
        raise CheckError(f"magic's box {magic_box} um does not match the GDS box {(x0, y0, x1, y1)} um")

    extracted = (work / f"{cell}_flat.ext").read_text() if (work / f"{cell}_flat.ext").is_file() else ""
    if not re.search(r"^device ", extracted, re.M):
        raise CheckError("magic extracted no devices")

    areas = []
    for line in stdout.splitlines():
        match = AREA.match(line)
        if match:
            index, *box, layer, kind, nets = match.groups()
            areas.append(Area(int(index), tuple(int(v) * scale for v in box), layer, kind, nets.split()))
    if len(areas) != int(count.group(1)):
        raise CheckError(f"read {len(areas)} of {count.group(1)} feedback areas, see {work}/magic.out")

    violations = []
    for match in VIOLATION.finditer(stderr):
        layer, contact, ratio, limit, *gate = match.groups()
        gate_um = tuple(int(v) * scale for v in gate)
        nets = [net for area in areas if area.kind == "gate" and close(area.box, gate_um) for net in area.nets]
        violations.append(Violation(layer + (" contact" if contact else ""), float(ratio), float(limit), gate_um,
                                    " ".join(sorted(set(nets))) or "?"))
    if stderr.count("Antenna violation detected") != len(violations):
        raise CheckError(f"could not read every violation in {work}/magic.err")
    if areas and not violations:
        raise CheckError("feedback areas without a reported violation")

    warnings = [(tuple(int(v) * scale for v in match.groups()[:4]), match.group(5))
                for match in map(WARNING.match, stdout.splitlines()) if match]
    return areas, violations, warnings


def close(a, b):
    return max(abs(p - q) for p, q in zip(a, b)) < 0.001


def place(box):
    return "({:.3f}, {:.3f}) to ({:.3f}, {:.3f})".format(*box)


def report(cell, areas, violations, warnings):
    for box, text in warnings:
        print(f"note: extraction warning at {place(box)} um: {text}")
    print(f"antenna: {cell}, {len(violations)} violations, {len(areas)} feedback areas")
    for number, violation in enumerate(violations, 1):
        print(f"violation {number}: net {violation.net}, {violation.layer}, ratio {violation.ratio:g} "
              f"(limit {violation.limit:g}), gate {place(violation.gate)} um")
    for area in areas:
        nets = " ".join(area.nets) or "?"
        print(f"area {area.index}: net {nets}, {area.layer} {area.kind}, {place(area.box)} um")


def main(arguments):
    if len(arguments) != 3:
        print("usage: antenna.py GDS CELL WORK", file=sys.stderr)
        return 2
    gds, cell, work = Path(arguments[0]), arguments[1], Path(arguments[2])
    try:
        if not gds.is_file():
            raise CheckError(f"no layout at {gds}")
        stdout, stderr = run_magic(gds, cell, work)
        areas, violations, warnings = read_results(stdout, stderr, gds, cell, work)
    except CheckError as error:
        print(f"antenna: check failed: {error}")
        return 1
    report(cell, areas, violations, warnings)
    if areas or violations:
        print("antenna: FAIL")
        return 1
    print("antenna: clean")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
