import sys
from pathlib import Path

from matplotlib.figure import Figure
from matplotlib.patches import Rectangle

SIZE_INCHES = (9.0, 4.8)
DPI = 100
MAX_BYTES = 100_000

TAPS = [4.5, 6.5, 8.5, 10.5]
GATE_Y = 1.2
DRAIN_Y = 5.8
CELL_BOTTOM, CELL_TOP = 2.5, 3.5
BUS_Y = 3.0
CORE_COLOR = "#dde8f4"
LINE_COLOR = "#f4ead5"
PIN_COLOR = "#e6e6e6"


def box(axes, x0, y0, x1, y1, text, color, size=8):
    axes.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, facecolor=color, edgecolor="black",
                             linewidth=0.8, zorder=3))
    axes.text((x0 + x1) / 2, (y0 + y1) / 2, text, ha="center", va="center", fontsize=size, zorder=4)


def wire(axes, points, style="-"):
    xs, ys = zip(*points)
    axes.plot(xs, ys, style, color="black", linewidth=0.8, zorder=2)


def dot(axes, x, y):
    axes.plot([x], [y], "o", color="black", markersize=3, zorder=5)


def label(axes, x, y, text, align="left", size=7):
    axes.text(x, y, text, ha=align, va="center", fontsize=size, zorder=4)


def bypass(axes, x, y, text, side=1):
    # capacitor from a node down to vss
    wire(axes, [(x, y), (x, y - 0.3)])
    wire(axes, [(x - 0.15, y - 0.3), (x + 0.15, y - 0.3)])
    wire(axes, [(x - 0.15, y - 0.38), (x + 0.15, y - 0.38)])
    wire(axes, [(x, y - 0.38), (x, y - 0.6)])
    for step, half in enumerate((0.15, 0.1, 0.05)):
        wire(axes, [(x - half, y - 0.6 - 0.05 * step), (x + half, y - 0.6 - 0.05 * step)])
    label(axes, x + 0.2 * side, y - 0.34, text, align="left" if side > 0 else "right")


def spiral(axes, x, y, text):
    box(axes, x - 0.3, y - 0.15, x + 0.3, y + 0.15, text, LINE_COLOR, size=7)


def draw_line(axes, y, start, end):
    # half sections at both ends, full sections between the taps
    spiral(axes, (start + TAPS[0]) / 2 + 0.2, y, "L/2")
    for left, right in zip(TAPS, TAPS[1:]):
        spiral(axes, (left + right) / 2, y, "L")
    spiral(axes, TAPS[-1] + 0.7, y, "L/2")
    wire(axes, [(start, y), (end, y)])
    for x in TAPS:
        dot(axes, x, y)


def diagram(axes):
    # drawn core outline
    axes.add_patch(Rectangle((0.45, 2.2), 10.75, 2.9, facecolor="none", edgecolor="0.4",
                             linestyle="--", linewidth=0.8, zorder=1))
    label(axes, 11.1, 4.9, "dda_core (drawn)", align="right")

    # gate line, input to the termination at vg
    box(axes, 1.9, GATE_Y - 0.2, 2.9, GATE_Y + 0.2, "inp, inn", PIN_COLOR)
    draw_line(axes, GATE_Y, 2.9, 11.6)
    box(axes, 11.6, GATE_Y - 0.25, 12.7, GATE_Y + 0.25, "2 x 50 ohm", LINE_COLOR, size=7)
    wire(axes, [(12.7, GATE_Y), (12.95, GATE_Y)])
    dot(axes, 12.95, GATE_Y)
    label(axes, 12.95, GATE_Y + 0.25, "vg", align="center")
    bypass(axes, 12.95, GATE_Y, "20 pF", side=-1)
    label(axes, 7.5, GATE_Y - 0.45, "gate line, L = 1.2 nH a side", align="center")

    # drain line, back termination to the output
    box(axes, 2.2, DRAIN_Y - 0.25, 3.3, DRAIN_Y + 0.25, "2 x 50 ohm", LINE_COLOR, size=7)
    wire(axes, [(1.9, DRAIN_Y), (2.2, DRAIN_Y)])
    dot(axes, 1.9, DRAIN_Y)
    label(axes, 1.8, DRAIN_Y + 0.2, "centre tap", align="right")
    bypass(axes, 1.9, DRAIN_Y, "20 pF")
    draw_line(axes, DRAIN_Y, 3.3, 11.8)
    box(axes, 11.8, DRAIN_Y - 0.2, 13.0, DRAIN_Y + 0.2, "outp, outn", PIN_COLOR)
    label(axes, 12.4, DRAIN_Y - 0.42, "chokes to vdd off chip", align="center")
    label(axes, 7.5, DRAIN_Y + 0.4, "drain line, L = 1.0 nH a side", align="center")

    # gain cells on the taps, with the bias bus through them
    wire(axes, [(2.5, BUS_Y), (TAPS[-1] + 0.4, BUS_Y)])
    for number, x in enumerate(TAPS, start=1):
        wire(axes, [(x, GATE_Y), (x, CELL_BOTTOM)])
        wire(axes, [(x, CELL_TOP), (x, DRAIN_Y)])
        box(axes, x - 0.55, CELL_BOTTOM, x + 0.55, CELL_TOP, f"cell {number}\nA + B", CORE_COLOR)
    label(axes, 2.55, BUS_Y - 0.17, "ia1 to ia4, vcas")

    # bias and range switch
    box(axes, 0.6, 2.6, 2.5, 3.4, "dda_bias\nconstant gm, start-up", CORE_COLOR, size=7)
    box(axes, 0.6, 3.9, 2.5, 4.7, "dda_range\nrange switch, pull-up", CORE_COLOR, size=7)
    wire(axes, [(1.55, 3.4), (1.55, 3.9)])
    label(axes, 1.62, 3.65, "ib1 to ib4")
    wire(axes, [(2.5, 4.3), (2.75, 4.3), (2.75, BUS_Y)])
    label(axes, 2.8, 4.45, "ib1 to ib4, vbn_b1 to vbn_b4")
    box(axes, -0.5, 4.3, 0.2, 4.7, "range", PIN_COLOR)
    wire(axes, [(0.2, 4.5), (0.6, 4.5)])

    # vg from the bias to the gate termination
    wire(axes, [(1.0, 2.6), (1.0, 0.35), (13.4, 0.35), (13.4, GATE_Y), (12.95, GATE_Y)])
    label(axes, 1.1, 0.5, "vg")

    # supply
    box(axes, -0.5, 3.35, 0.2, 3.75, "vdd", PIN_COLOR)
    wire(axes, [(0.2, 3.55), (0.35, 3.55)])
    wire(axes, [(0.35, 3.0), (0.35, 4.1)])
    wire(axes, [(0.35, 3.0), (0.6, 3.0)])
    wire(axes, [(0.35, 4.1), (0.6, 4.1)])


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m measure.block_diagram PNG", file=sys.stderr)
        return 2
    path = Path(arguments[0])

    figure = Figure(figsize=SIZE_INCHES, dpi=DPI)
    axes = figure.add_axes((0.01, 0.01, 0.98, 0.9))
    axes.set_xlim(-0.6, 13.7)
    axes.set_ylim(-0.2, 6.4)
    axes.set_aspect("equal")
    axes.axis("off")
    diagram(axes)
    figure.suptitle("Block diagram of dda from the netlists in spice/ (schematic structure)\n"
                    "each line stands for both sides of a differential pair, vss is drawn at the bypasses only",
                    fontsize=9)

    try:
        figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    except OSError as error:
        print(f"block_diagram: cannot write {path}: {error.strerror}", file=sys.stderr)
        return 1
    size = path.stat().st_size
    if size > MAX_BYTES:
        print(f"block_diagram: {path} is {size} bytes, over {MAX_BYTES}", file=sys.stderr)
        return 1
    print(f"{path}: {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
