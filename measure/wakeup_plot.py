import argparse
import sys
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from measure.post_powerdown import SOURCE_EMF, TONE_HZ, WINDOW_PERIODS, edges, envelope
from measure.rawfile import RawFileError, read_plot

SIZE_INCHES = (6.4, 3.9)
DPI = 100
MAX_BYTES = 100_000
BEFORE_S = 0.2e-6
AFTER_S = 2e-6
OFF_AFTER_S = 3.5e-6


def curves(folder):
    plot = read_plot(Path(folder) / "powerdown.raw")
    time = np.real(plot.finite("time"))
    fall, rise = edges(time, plot.finite("v(enable)"))
    supply = -plot.finite("i(vsupply)")
    output = plot.finite("v(outp)") - plot.finite("v(outn)")
    starts, amplitude = envelope(time, output, rise, rise + AFTER_S + WINDOW_PERIODS / TONE_HZ)
    gain = 20 * np.log10(np.maximum(2 * amplitude / SOURCE_EMF, 1e-6))
    centres = starts + WINDOW_PERIODS / TONE_HZ / 2 - rise
    off = (time >= fall - BEFORE_S) & (time <= fall + OFF_AFTER_S)
    on = (time >= rise - BEFORE_S) & (time <= rise + OFF_AFTER_S)
    return (centres, gain), (time[off] - fall, supply[off]), (time[on] - rise, supply[on])


def draw(folder, path, label):
    (centres, gain), turn_off, wake = curves(folder)
    figure = Figure(figsize=SIZE_INCHES)
    left, right = figure.subplots(1, 2)
    left.plot(1e6 * centres, gain, color="tab:blue")
    left.set_xlabel("time after enable rises (us)")
    left.set_ylabel("gain of a 1 GHz tone (dB)")
    left.set_ylim(-10, 10)
    left.grid(True, alpha=0.3)
    right.plot(1e6 * turn_off[0], 1e3 * turn_off[1], color="tab:red", label="enable falls")
    right.plot(1e6 * wake[0], 1e3 * wake[1], color="tab:blue", label="enable rises")
    right.set_xlabel("time after the edge (us)")
    right.set_ylabel("supply current (mA)")
    right.grid(True, alpha=0.3)
    right.legend(loc="center right", fontsize="small")
    figure.suptitle(f"power-down edges, {label}")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    if Path(path).stat().st_size > MAX_BYTES:
        raise RawFileError(f"{path} is larger than {MAX_BYTES} bytes")


def main(arguments):
    parser = argparse.ArgumentParser(description="wake-up and turn-off of the powerdown bench")
    parser.add_argument("--run", required=True, help="folder of one powerdown run")
    parser.add_argument("--label", required=True, help="corner and view, for the title")
    parser.add_argument("--out", required=True, help="PNG to write")
    options = parser.parse_args(arguments)
    try:
        draw(options.run, options.out, options.label)
    except (ValueError, OSError) as error:
        print(f"wakeup_plot: {error}", file=sys.stderr)
        return 1
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
