"""Draws doc/plots/block_diagram.png, the blocks of Rinola and the nets between them."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import FancyBboxPatch  # noqa: E402

PNG = Path(__file__).resolve().parent / "plots" / "block_diagram.png"
CORE = "#dbe8f5"
BLOCK = "#f2f2f2"
LOAD = "#fbeedd"


def block(axes, x, y, width, height, title, lines=(), colour=BLOCK, dashed=False):
    axes.add_patch(FancyBboxPatch((x, y), width, height, boxstyle="round,pad=0,rounding_size=0.08",
                                  facecolor=colour, edgecolor="0.2", linewidth=1.0,
                                  linestyle="--" if dashed else "-"))
    axes.text(x + width / 2, y + height - 0.17, title, ha="center", va="top", fontsize=9, weight="bold")
    for index, line in enumerate(lines):
        axes.text(x + width / 2, y + height - 0.5 - 0.27 * index, line, ha="center", va="top", fontsize=7.5)


def wire(axes, points, arrow=False, label=None, at=0, offset=(0, 0.08), **text):
    xs, ys = zip(*points)
    axes.plot(xs, ys, color="0.15", linewidth=1.0)
    if arrow:
        axes.annotate("", xy=points[-1], xytext=points[-2],
                      arrowprops={"arrowstyle": "-|>", "color": "0.15", "linewidth": 1.0, "shrinkA": 0, "shrinkB": 0})
    if label:
        (x0, y0), (x1, y1) = points[at], points[at + 1]
        axes.text((x0 + x1) / 2 + offset[0], (y0 + y1) / 2 + offset[1], label, ha="center", va="bottom",
                  fontsize=7.5, **text)


def pin(axes, x, y, name, side="left"):
    axes.plot(x, y, "s", color="0.15", markersize=4)
    axes.text(x - 0.1 if side == "left" else x + 0.1, y, name, ha="right" if side == "left" else "left",
              va="center", fontsize=8)


def draw(path):
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    axes.set_xlim(0, 10.4)
    axes.set_ylim(0, 6.8)
    axes.set_aspect("equal")
    axes.axis("off")

    # bias on top
    block(axes, 2.0, 5.35, 3.0, 1.15, "bias", ["constant-gm, start-up, PD", "VBP VBPC VBNC VBN, VBO"])

    # rinola_core, the drawn cell
    axes.add_patch(FancyBboxPatch((1.55, 2.05), 3.0, 2.75, boxstyle="round,pad=0,rounding_size=0.1",
                                  facecolor=CORE, edgecolor="0.2", linewidth=1.0, linestyle="--"))
    axes.text(3.05, 4.72, "rinola_core (drawn)", ha="center", va="top", fontsize=8, style="italic")
    block(axes, 1.8, 3.2, 2.5, 1.15, "fc_stage", ["folded cascode", "PMOS pair, mirror"], colour="white")
    block(axes, 1.8, 2.2, 2.5, 0.85, "trim_dac", ["6-bit, FA / FB"], colour="white")
    axes.text(1.95, 3.67, "+", fontsize=10, va="center")
    axes.text(1.95, 3.35, "−", fontsize=10, va="center")

    # output stage
    block(axes, 5.3, 2.95, 2.0, 1.45, "out_stage", ["PMOS CS, NMOS sink", "Miller rz + 2 cc", "X to VDD in PD"])

    # feedback divider
    block(axes, 4.9, 0.35, 2.8, 1.3, "fb_divider", ["16 rhigh bars, C_F", "sense switch: VFB,", "or VOUT in unity"])

    # sar load
    block(axes, 8.55, 2.2, 1.65, 1.15, "SAR input", ["10 kΩ ∥ 10 pF"], colour=LOAD, dashed=True)

    # bias lines
    wire(axes, [(3.05, 5.35), (3.05, 4.8)], arrow=True)
    wire(axes, [(4.6, 5.35), (4.6, 5.1), (6.3, 5.1), (6.3, 4.4)], arrow=True, label="VBO", at=1)

    # signal path
    pin(axes, 0.55, 3.67, "VIP")
    wire(axes, [(0.55, 3.67), (1.8, 3.67)], arrow=True)
    wire(axes, [(4.3, 3.77), (5.3, 3.77)], arrow=True, label="X")
    pin(axes, 8.0, 3.77, "", side="right")
    wire(axes, [(7.3, 3.77), (8.0, 3.77)])
    axes.text(8.0, 3.9, "VOUT", ha="center", va="bottom", fontsize=8)
    wire(axes, [(8.0, 3.77), (8.3, 3.77), (8.3, 2.77), (8.55, 2.77)], arrow=True)

    # feedback
    wire(axes, [(8.0, 3.77), (8.0, 1.3), (7.7, 1.3)], arrow=True)
    wire(axes, [(4.9, 1.3), (1.2, 1.3), (1.2, 3.35), (1.8, 3.35)], arrow=True, label="SENSE", at=0)

    # power-down
    pin(axes, 0.55, 5.92, "PD")
    wire(axes, [(0.55, 5.92), (2.0, 5.92)], arrow=True)

    # trim code, unity and reference
    pin(axes, 0.55, 2.62, "TRIM5..0")
    wire(axes, [(0.55, 2.62), (1.8, 2.62)], arrow=True)
    pin(axes, 0.55, 0.95, "UNITY")
    wire(axes, [(0.55, 0.95), (4.9, 0.95)], arrow=True)
    pin(axes, 0.55, 0.6, "VREF")
    wire(axes, [(0.55, 0.6), (4.9, 0.6)], arrow=True)
    axes.text(10.2, 0.6, "VDD 3.0 to 3.6 V\nVSS 0 V", fontsize=7.5, ha="right", va="center", color="0.35")

    figure.tight_layout(pad=0.2)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)


def main():
    draw(PNG)
    print(f"wrote {PNG}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
