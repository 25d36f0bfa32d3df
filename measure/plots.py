import argparse
import csv
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure
from matplotlib.ticker import FuncFormatter

from measure.config import ConfigError, corner_names, read_config, spec_rows
from measure.post_sp import BAND, load
from measure.rawfile import RawFileError, read_plot
from measure.sparams import from_plot, gain_db, mixed_mode, s11_db
from measure.values import ValuesError, read_values_csv

CORNER_COLORS = ["tab:blue", "tab:red", "tab:green", "tab:orange", "tab:purple", "tab:brown"]
RANGES = [("high", "sp_hi.raw", "-"), ("low", "sp_lo.raw", "--")]
SIZE_INCHES = (6.4, 3.9)
DPI = 100
MAX_BYTES = 100_000
IIP3_FIGURE = "model.iip3_min_dbm"


class PlotError(ValueError):
    pass


@dataclass
class Curve:
    label: str
    frequency: np.ndarray
    values: np.ndarray
    color: str
    style: str = "-"


@dataclass
class Chart:
    name: str
    title: str
    ylabel: str
    curves: list = field(default_factory=list)
    band: tuple = BAND
    limit: float = None


def sim_view(folder, config, corners):
    # the bench's values.csv says which netlist the run simulated
    path = Path(folder) / "spec" / "values.csv"
    try:
        records = [record for _, record in read_values_csv(path)]
    except ValuesError as error:
        raise PlotError(str(error)) from None
    if not records:
        raise PlotError(f"{path}: no values")

    missing = [name for name in corners if not any(record["where"].split()[0] == name for record in records)]
    if missing:
        raise PlotError(f"{path}: no run at {', '.join(missing)}")
    netlists = {record["netlist"] for record in records}
    if netlists == {"schematic"}:
        return "schematic"
    if netlists == {"configured"} and config.get("library", {}).get("extracted"):
        return "extracted core"
    raise PlotError(f"{path}: netlist '{', '.join(sorted(netlists))}' is neither the schematic nor an extraction")


def sp_charts(folder, corners, run, view):
    caption = f"{view}, {run}, {', '.join(corners)}"
    gain = Chart("dda_gain", f"Differential gain |Sdd21| in both ranges\n{caption}", "gain (dB)")
    match = Chart("dda_s11", f"Differential input match |Sdd11| in both ranges\n{caption}", "S11 (dB)")

    for index, corner in enumerate(corners):
        color = CORNER_COLORS[index % len(CORNER_COLORS)]
        corner_folder = Path(folder) / "spec" / "sp" / corner
        for range_name, raw, style in RANGES:
            # load() checks the grid and band edges as the bench's post script does
            load(corner_folder, raw)
            plot = read_plot(corner_folder / raw)
            frequency = np.real(plot.finite("frequency"))
            sdd = mixed_mode(from_plot(plot))[0]
            label = f"{corner}, {range_name} range"
            gain.curves.append(Curve(label, frequency, gain_db(sdd), color, style))
            match.curves.append(Curve(label, frequency, s11_db(sdd), color, style))
    return [gain, match]


def model_curves(folder, corner):
    path = Path(folder) / "spec" / "model" / corner / "model_curves.csv"
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    if not records:
        raise PlotError(f"{path} is empty")

    def column(name):
        if name not in records[0]:
            raise PlotError(f"{path} has no column {name}")
        return np.array([float(r[name]) if r[name] else np.nan for r in records])
    return column


def two_tone_points(log):
    # lines of `make twotone-corners`: twotone CORNER tone_ghz=F: iip3_dbm=X, ...
    points = {}
    try:
        lines = Path(log).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {log}: {error.strerror}") from None
    for line in lines:
        match = re.match(r"twotone (\S+) tone_ghz=([0-9.]+): (.*)$", line)
        if not match:
            continue
        figures = dict(item.split("=", 1) for item in match.group(3).split(", "))
        if "iip3_dbm" not in figures:
            raise PlotError(f"{log}: no iip3_dbm in '{line}'")
        points.setdefault(match.group(1), []).append((float(match.group(2)) * 1e9, float(figures["iip3_dbm"])))
    if not points:
        raise PlotError(f"{log} holds no two-tone result")
    return points


def iip3_limit(config):
    for row in spec_rows(config):
        if row["figure"] == IIP3_FIGURE and "min" in row:
            return float(row["min"])
    raise PlotError(f"no row of the configuration bounds {IIP3_FIGURE} from below")


def iip3_chart(model_folder, two_tone_log, corners, view, limit):
    points = two_tone_points(two_tone_log)
    chart = Chart("dda_iip3", "High-range input IP3, two tones 100 MHz apart at -20 dBm each\n"
                  f"lines: model, dots: transistor two-tone, {view}",
                  "IIP3 (dBm)", band=(0.5e9, 2.5e9), limit=limit)
    for index, corner in enumerate(corners):
        color = CORNER_COLORS[index % len(CORNER_COLORS)]
        column = model_curves(model_folder, corner)
        frequency = column("frequency_ghz") * 1e9
        iip3 = column("iip3_hi_dbm")
        inside = np.isfinite(iip3)
        chart.curves.append(Curve(f"{corner}, model", frequency[inside], iip3[inside], color))
        if corner not in points:
            raise PlotError(f"{two_tone_log} has no two-tone at {corner}")
        tones = sorted(points[corner])
        chart.curves.append(Curve(f"{corner}, two-tone", np.array([f for f, _ in tones]),
                                  np.array([v for _, v in tones]), color, "o"))
    return chart


def draw(chart, folder, log_axis=True):
    figure = Figure(figsize=SIZE_INCHES, dpi=DPI)
    axes = figure.subplots()
    low, high = chart.band
    axes.axvspan(low / 1e9, high / 1e9, color="0.92", zorder=0,
                 label=f"{low / 1e9:g} to {high / 1e9:g} GHz")
    if chart.limit is not None:
        axes.axhline(chart.limit, color="0.3", linestyle=":", linewidth=1.0, label=f"limit {chart.limit:g}")
    for curve in chart.curves:
        axes.plot(curve.frequency / 1e9, curve.values, curve.style, color=curve.color,
                  linewidth=1.0, label=curve.label)

    if log_axis:
        axes.set_xscale("log")
    axes.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel(chart.ylabel)
    axes.set_title(chart.title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3, color="0.8")
    axes.legend(fontsize=7, ncol=2, loc="best", framealpha=0.9)
    figure.tight_layout()

    path = Path(folder) / f"{chart.name}.png"
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size} bytes, over {MAX_BYTES}")
    return path, size


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.plots")
    parser.add_argument("--config", default="signoff/dda.toml")
    parser.add_argument("--sp", default="build/signoff/dda.sim.sp", help="folder of signoff sim CONFIG sp")
    parser.add_argument("--model", help="folder of signoff sim CONFIG model, for the IIP3 chart")
    parser.add_argument("--two-tone", help="log of make twotone-corners, for the IIP3 chart")
    parser.add_argument("--out", default="doc")
    options = parser.parse_args(arguments)

    try:
        config = read_config(options.config)
        corners = corner_names(config)
        view = sim_view(options.sp, config, corners)
        charts = sp_charts(options.sp, corners, f"signoff sim {options.config} sp", view)
        for chart in charts:
            path, size = draw(chart, options.out)
            print(f"{path}: {size} bytes")
        if options.model or options.two_tone:
            if not (options.model and options.two_tone):
                raise PlotError("the IIP3 chart needs both --model and --two-tone")
            chart = iip3_chart(options.model, options.two_tone, corners, sim_view(options.model, config, corners),
                               iip3_limit(config))
            path, size = draw(chart, options.out, log_axis=False)
            print(f"{path}: {size} bytes")
    except (ConfigError, PlotError, RawFileError, ValueError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
