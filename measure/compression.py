import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from matplotlib.figure import Figure

from measure.config import ConfigError, corner_names, read_config

# Vds and Vgs range of sky130_fd_pr__nfet_01v8 in the SkyWater SKY130 PDK documentation, Device
# Details, section 1.8V NMOS FET (Operating Voltages where SPICE models are valid)
LIMIT_V = 1.95
PAST_P1DB_DB = 3.0
SMALL_SIGNAL_DB = 0.05
SOURCE_TOLERANCE_DB = 0.01
TONES_GHZ = (1.0, 2.5)
PLOT_GHZ = 1.0
TYPICAL = "tt"
GROUPS = (("cas", "cascodes"), ("main", "main pairs"), ("comp", "compensators"))
KINDS = ("vds", "vgs", "vgd")
STRESS = [f"{group}_{kind}_v" for group, _ in GROUPS for kind in KINDS]
SWEEP_FIGURES = ["pin_dbm", "pout_dbm", "gain_db"] + STRESS + ["tap_v"]
LINE = re.compile(r"^([a-z]\w*) (\S+)((?: [a-z]\w*=\S+)*): (.*)$")
SIZE_INCHES = (6.4, 4.8)
DPI = 100
MAX_BYTES = 100_000
GENERATOR = "measure/compression.py through make compression"


class CompressionError(ValueError):
    pass


@dataclass
class Run:
    corner: str
    at: dict
    figures: dict


@dataclass
class Result:
    corner: str
    tone_ghz: float
    gain_db: float
    pin_1db: float
    pout_1db: float
    last_pin: float
    peaks: dict
    points: list = field(repr=False)
    oip3_dbm: float = math.nan
    iip3_dbm: float = math.nan


def read_runs(paths, bench):
    # lines of signoff sim: BENCH CORNER name=value ...: figure=value, ...
    paths = [paths] if isinstance(paths, (str, Path)) else list(paths)
    if not paths:
        raise CompressionError(f"no log of the {bench} bench")
    runs = []
    for path in paths:
        runs += read_log(path, bench)
    if not runs:
        raise CompressionError(f"{', '.join(str(path) for path in paths)} holds no {bench} run")
    return runs


def read_log(path, bench):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CompressionError(f"cannot read {path}: {error.strerror}") from None
    runs = []
    for line in lines:
        match = LINE.match(line)
        if not match or match.group(1) != bench:
            continue
        at = dict(item.split("=", 1) for item in match.group(3).split())
        figures = {}
        for item in match.group(4).split(", "):
            name, equals, value = item.partition("=")
            try:
                figures[name] = float(value) if equals else math.nan
            except ValueError:
                figures[name] = math.nan
            if not (equals and re.fullmatch(r"[a-z]\w*", name) and math.isfinite(figures[name])):
                raise CompressionError(f"{path}: a run gave no figures: '{line[:120]}'")
        try:
            at = {name: float(value) for name, value in at.items()}
        except ValueError:
            raise CompressionError(f"{path}: bad parameter in '{line[:120]}'") from None
        runs.append(Run(match.group(2), at, figures))
    return runs


def netlist_view(folder):
    # signoff writes the cells of every run into cells.spice, with "extracted" on its second line
    # when it simulated the layout
    lines = []
    for path in sorted(Path(folder).glob("sweep.*/spec/compression/*/cells.spice")):
        with open(path) as handle:
            handle.readline()
            lines.append("extracted" in handle.readline())
    if not lines:
        raise CompressionError(f"{folder} holds no compression run")
    if all(lines):
        return "extracted"
    if not any(lines):
        return "schematic"
    raise CompressionError(f"{folder} mixes extracted and schematic runs")


def tone_of(run, path):
    if "tone_ghz" not in run.at:
        raise CompressionError(f"{path}: a {run.corner} run does not name tone_ghz")
    return run.at["tone_ghz"]


def sweep_points(runs, corner, tone_ghz, path):
    points = []
    for run in runs:
        if run.corner != corner or not math.isclose(tone_of(run, path), tone_ghz):
            continue
        missing = [name for name in SWEEP_FIGURES if name not in run.figures]
        if missing:
            raise CompressionError(f"{path}: {corner} at {tone_ghz:g} GHz lacks {', '.join(missing)}")
        if "tone_dbm" not in run.at:
            raise CompressionError(f"{path}: a {corner} run does not name tone_dbm")
        if abs(run.figures["pin_dbm"] - run.at["tone_dbm"]) > SOURCE_TOLERANCE_DB:
            raise CompressionError(
                f"{path}: {corner} at {tone_ghz:g} GHz measured {run.figures['pin_dbm']:.4g} dBm "
                f"from the source where tone_dbm={run.at['tone_dbm']:g}")
        points.append(run.figures)
    points.sort(key=lambda point: point["pin_dbm"])
    if len(points) < 3:
        raise CompressionError(f"{path}: {len(points)} points at {corner}, {tone_ghz:g} GHz")
    if any(b["pin_dbm"] - a["pin_dbm"] < 1e-6 for a, b in zip(points, points[1:])):
        raise CompressionError(f"{path}: a power repeats at {corner}, {tone_ghz:g} GHz")
    return points


def compression(points, corner="", tone_ghz=math.nan):
    where = f"{corner}, {tone_ghz:g} GHz"
    gain = points[0]["gain_db"]
    if abs(points[1]["gain_db"] - gain) > SMALL_SIGNAL_DB:
        raise CompressionError(
            f"{where}: gain moves by {points[1]['gain_db'] - gain:+.3f} dB between the two lowest "
            "powers, so the sweep does not start in small signal")

    # input power at which the gain first falls 1 dB under small signal, linear between points
    target = gain - 1.0
    pin_1db = None
    for before, after in zip(points, points[1:]):
        if after["gain_db"] <= target:
            share = (before["gain_db"] - target) / (before["gain_db"] - after["gain_db"])
            pin_1db = before["pin_dbm"] + share * (after["pin_dbm"] - before["pin_dbm"])
            break
    if pin_1db is None:
        raise CompressionError(f"{where}: the gain never falls 1 dB (last point {points[-1]['pin_dbm']:g} dBm)")

    # peaks up to the first point at least 3 dB past the input P1dB
    reach = [point for point in points if point["pin_dbm"] >= pin_1db + PAST_P1DB_DB - 1e-9]
    if not reach:
        raise CompressionError(
            f"{where}: the sweep ends at {points[-1]['pin_dbm']:g} dBm, short of "
            f"{pin_1db + PAST_P1DB_DB:.2f} dBm (3 dB past the input P1dB)")
    last_pin = reach[0]["pin_dbm"]
    judged = [point for point in points if point["pin_dbm"] <= last_pin]
    peaks = {name: max(point[name] for point in judged) for name in STRESS + ["tap_v"]}
    return Result(corner, tone_ghz, gain, pin_1db, pin_1db + gain - 1.0, last_pin, peaks, points)


def add_oip3(result, twotone_runs, path):
    # output intercept from the two-tone's own input intercept and tone gain at -20 dBm a tone
    for run in twotone_runs:
        if run.corner == result.corner and math.isclose(tone_of(run, path), result.tone_ghz):
            for name in ("iip3_dbm", "gain_db"):
                if name not in run.figures:
                    raise CompressionError(f"{path}: {run.corner} at {result.tone_ghz:g} GHz lacks {name}")
            result.iip3_dbm = run.figures["iip3_dbm"]
            result.oip3_dbm = run.figures["iip3_dbm"] + run.figures["gain_db"]
            return result
    raise CompressionError(f"{path} has no two-tone at {result.corner}, {result.tone_ghz:g} GHz")


def label(logs, several):
    return logs if isinstance(logs, (str, Path)) else several


def analyse(sweep_logs, twotone_logs, corners):
    runs = read_runs(sweep_logs, "compression")
    twotone_runs = read_runs(twotone_logs, "twotone")
    sweep_label = label(sweep_logs, "the sweep logs")
    twotone_label = label(twotone_logs, "the two-tone logs")
    results = []
    for tone_ghz in TONES_GHZ:
        for corner in corners:
            points = sweep_points(runs, corner, tone_ghz, sweep_label)
            results.append(add_oip3(compression(points, corner, tone_ghz), twotone_runs, twotone_label))
    return results


def spread(results, tone_ghz, name):
    # least, typical and most of one figure over the corners
    values = {result.corner: getattr(result, name) for result in results
              if math.isclose(result.tone_ghz, tone_ghz)}
    least = min(values, key=values.get)
    most = max(values, key=values.get)
    return (values[least], least), values.get(TYPICAL, math.nan), (values[most], most)


def worst_corner(results, tone_ghz):
    (_, corner), _, _ = spread(results, tone_ghz, "pout_1db")
    return corner


def over_limit(results):
    return [(result, name, value) for result in results
            for name, value in result.peaks.items() if name in STRESS and value > LIMIT_V]


def report(results):
    lines = ["| corner | tone (GHz) | small-signal gain (dB) | input P1dB (dBm) | output P1dB (dBm) "
             "| IIP3 (dBm) | OIP3 (dBm) | last point (dBm) |",
             "|---|---|---|---|---|---|---|---|"]
    for result in results:
        lines.append(
            f"| {result.corner} | {result.tone_ghz:g} | {result.gain_db:.2f} | {result.pin_1db:.2f} "
            f"| {result.pout_1db:.2f} | {result.iip3_dbm:.2f} | {result.oip3_dbm:.2f} | {round(result.last_pin, 2):g} |")
    lines += ["", "peak device voltages up to the last point (V), against "
              f"{LIMIT_V:g} V:", ""]
    lines.append("| corner | tone (GHz) | " + " | ".join(
        f"{label} {kind}" for _, label in GROUPS for kind in ("Vds", "Vgs", "Vgd")) + " | drain tap |")
    lines.append("|---|---|" + "---|" * (len(STRESS) + 1))
    for result in results:
        lines.append(f"| {result.corner} | {result.tone_ghz:g} | " + " | ".join(
            f"{result.peaks[name]:.3f}" for name in STRESS) + f" | {result.peaks['tap_v']:.3f} |")
    lines.append("")
    for tone_ghz in TONES_GHZ:
        for name, label in (("pout_1db", "output P1dB"), ("oip3_dbm", "OIP3")):
            (low, low_corner), typical, (high, high_corner) = spread(results, tone_ghz, name)
            lines.append(f"{label} at {tone_ghz:g} GHz: min {low:.2f} dBm ({low_corner}), "
                         f"typ {typical:.2f} dBm, max {high:.2f} dBm ({high_corner})")
    peak = max(((result.peaks[name], name, result) for result in results for name in STRESS),
               key=lambda item: item[0])
    lines.append(f"highest device voltage {peak[0]:.3f} V ({peak[1]}, {peak[2].corner}, "
                 f"{peak[2].tone_ghz:g} GHz) against {LIMIT_V:g} V")
    return "\n".join(lines)


def draw(results, path, caption):
    corners = [TYPICAL, worst_corner(results, PLOT_GHZ)]
    if corners[1] == TYPICAL:
        corners = corners[:1]
    figure = Figure(figsize=SIZE_INCHES, dpi=DPI)
    power, gain = figure.subplots(2, 1, sharex=True)
    for corner, color in zip(corners, ("tab:blue", "tab:red")):
        result = next(r for r in results if r.corner == corner and math.isclose(r.tone_ghz, PLOT_GHZ))
        pin = [point["pin_dbm"] for point in result.points]
        power.plot(pin, [point["pout_dbm"] for point in result.points], "o-", color=color,
                   markersize=3, linewidth=1.0, label=f"{corner}, output P1dB {result.pout_1db:.2f} dBm")
        power.plot(pin, [p + result.gain_db for p in pin], ":", color=color, linewidth=0.8)
        power.plot([result.pin_1db], [result.pout_1db], "s", color=color, markersize=6, fillstyle="none")
        gain.plot(pin, [point["gain_db"] for point in result.points], "o-", color=color,
                  markersize=3, linewidth=1.0, label=corner)
        gain.axhline(result.gain_db - 1.0, color=color, linestyle=":", linewidth=0.8)
    power.set_ylabel("output power (dBm)")
    gain.set_ylabel("gain (dB)")
    gain.set_xlabel("available input power (dBm)")
    power.set_title(f"Output power and gain of a {PLOT_GHZ:g} GHz tone, high range\n{caption}", fontsize=9)
    for axes in (power, gain):
        axes.grid(True, linewidth=0.3, color="0.8")
        axes.legend(fontsize=7, loc="best", framealpha=0.9)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": GENERATOR}, pil_kwargs={"optimize": True})
    size = Path(path).stat().st_size
    if size > MAX_BYTES:
        raise CompressionError(f"{path} is {size} bytes, over {MAX_BYTES}")
    return size


def main(arguments):
    # doc/dda_p1db.png is drawn here, by make compression or make compression-report
    parser = argparse.ArgumentParser(prog="python3 -m measure.compression")
    parser.add_argument("--config", default="signoff/dda.toml")
    parser.add_argument("--runs", required=True,
                        help="folder of make compression, with sweep.CORNER.log and twotone.CORNER.log")
    parser.add_argument("--plot", help="PNG of output power and gain at tt and the worst corner")
    options = parser.parse_args(arguments)

    try:
        corners = corner_names(read_config(options.config))
        folder = Path(options.runs)
        view = netlist_view(folder)
        results = analyse(sorted(folder.glob("sweep.*.log")), sorted(folder.glob("twotone.*.log")), corners)
        print(f"{view}, make compression")
        print(report(results))
        if options.plot:
            size = draw(results, options.plot, f"{view} core, make compression")
            print(f"{options.plot}: {size} bytes")
    except (ConfigError, CompressionError, OSError) as error:
        print(f"compression: {error}", file=sys.stderr)
        return 1

    over = over_limit(results)
    for result, name, value in over:
        print(f"compression: {name} {value:.3f} V at {result.corner}, {result.tone_ghz:g} GHz "
              f"is over {LIMIT_V:g} V", file=sys.stderr)
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
