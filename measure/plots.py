import argparse
import csv
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure
from matplotlib.ticker import FuncFormatter

from measure.config import ConfigError, corner_names, read_config
from measure.post_sp import BAND, load
from measure.rawfile import RawFileError, read_plot
from measure.sparams import from_plot, gain_db, mixed_mode, s11_db

CORNER_COLORS = ["tab:blue", "tab:red", "tab:green", "tab:orange", "tab:purple", "tab:brown"]
RANGES = [("high", "sp_hi.raw", "-"), ("low", "sp_lo.raw", "--")]
SIZE_INCHES = (6.4, 3.9)
DPI = 100
MAX_BYTES = 100_000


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


def sim_view(folder, config, corners):
    # the bench's values.csv says which netlist the run simulated
    path = Path(folder) / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    if not records or "netlist" not in records[0] or "where" not in records[0]:
        raise PlotError(f"{path}: not a signoff values.csv")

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


def draw(chart, folder):
    figure = Figure(figsize=SIZE_INCHES, dpi=DPI)
    axes = figure.subplots()
    low, high = chart.band
    axes.axvspan(low / 1e9, high / 1e9, color="0.92", zorder=0,
                 label=f"{low / 1e9:g} to {high / 1e9:g} GHz")
    for curve in chart.curves:
        axes.plot(curve.frequency / 1e9, curve.values, curve.style, color=curve.color,
                  linewidth=1.0, label=curve.label)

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
    except (ConfigError, PlotError, RawFileError, ValueError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
