#!/usr/bin/env python3
import argparse

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

SIGNAL = "black"
BIAS = "0.45"
FILL = "#eef3f8"
COUPLER_FILL = "#f6f6f6"


def block(axes, x, y, width, height, name, detail, fill=FILL):
    axes.add_patch(Rectangle((x, y), width, height, facecolor=fill, edgecolor=SIGNAL, linewidth=0.9))
    middle = x + width / 2
    axes.text(middle, y + height - 2.2, name, ha="center", va="top", fontsize=7, fontweight="bold")
    axes.text(middle, y + height - 5.6, detail, ha="center", va="top", fontsize=5.8, linespacing=1.1)


def wire(axes, points, color=SIGNAL, style="-", arrow=True):
    xs, ys = zip(*points)
    axes.plot(xs, ys, color=color, linestyle=style, linewidth=0.9)
    if arrow:
        axes.annotate("", xy=points[-1], xytext=points[-2],
                      arrowprops=dict(arrowstyle="-|>", color=color, linewidth=0.9, mutation_scale=7,
                                      shrinkA=0, shrinkB=0))


def net(axes, x, y, text, color=SIGNAL, rotation=0, align="center"):
    axes.text(x, y, text, ha=align, va="center", fontsize=5.8, color=color, rotation=rotation,
              style="italic" if color == BIAS else "normal")


def draw(path):
    figure = plt.figure(figsize=(7, 3.5), dpi=100)
    axes = figure.add_axes((0, 0, 1, 1))
    axes.set_xlim(0, 140)
    axes.set_ylim(0, 70)
    axes.set_axis_off()

    # DRAWN CORE
    axes.add_patch(Rectangle((38, 2.5), 54.5, 64, facecolor="none", edgecolor="0.55", linestyle="--", linewidth=0.8))
    axes.text(39.5, 64.5, "core (drawn, circuit/core.sp)", fontsize=5.8, color="0.35", va="top")

    # BLOCKS
    block(axes, 14, 50, 19, 10, "quad couplers", "0.6 pF, rsil", COUPLER_FILL)
    block(axes, 14, 29, 19, 10, "bleeder couplers", "3.75 pF, rsil", COUPLER_FILL)
    block(axes, 14, 7, 19, 10, "RF couplers", "2.2 pF, rsil", COUPLER_FILL)
    block(axes, 62, 48, 28, 12, "switch_quad", "4 NMOS, 30/0.13 um")
    block(axes, 48, 28, 20, 12, "bleeder", "series PMOS pair,\nPMOS splitter pair")
    block(axes, 48, 6, 20, 12, "transconductor", "2 NMOS, 80/0.13 um,\ncommon source")
    block(axes, 102, 50, 20, 12, "load_buffer", "rsil 800 ohm loads,\nNMOS followers")
    block(axes, 102, 4, 20, 24, "reference", "beta multiplier,\nrsil, start-up")

    # LO AND RF INPUTS
    net(axes, 0.8, 44.5, "lo_p/lo_n", align="left")
    wire(axes, [(9.5, 44.5), (11, 44.5)], arrow=False)
    wire(axes, [(11, 34), (11, 55)], arrow=False)
    axes.plot([11], [44.5], "o", color=SIGNAL, markersize=2.2)
    wire(axes, [(11, 55), (14, 55)])
    wire(axes, [(11, 34), (14, 34)])
    net(axes, 0.8, 12, "rf_p/rf_n", align="left")
    wire(axes, [(9.5, 12), (14, 12)])

    # GATES AND GATE BIAS
    wire(axes, [(33, 56.5), (62, 56.5)])
    net(axes, 47.5, 58.2, "quad_gate_p/n")
    wire(axes, [(62, 51.5), (33, 51.5)], color=BIAS, style="--")
    net(axes, 47.5, 49.8, "lo_gate_bias", color=BIAS)
    wire(axes, [(33, 36), (48, 36)])
    net(axes, 40.5, 37.7, "bleed_gate_p/n")
    wire(axes, [(48, 31), (33, 31)], color=BIAS, style="--")
    net(axes, 40.5, 29.3, "bleed_gate_bias", color=BIAS)
    wire(axes, [(33, 14), (48, 14)])
    net(axes, 40.5, 15.7, "gate_p/n")
    wire(axes, [(48, 9), (33, 9)], color=BIAS, style="--")
    net(axes, 40.5, 7.3, "gm_gate_bias", color=BIAS)

    # COMMON NODES
    wire(axes, [(68, 12), (80, 12)], arrow=False)
    wire(axes, [(68, 34), (80, 34)], arrow=False)
    wire(axes, [(80, 12), (80, 48)])
    axes.plot([80], [34], "o", color=SIGNAL, markersize=2.2)
    net(axes, 79, 44.5, "common_p/common_n", align="right")

    # OUTPUTS
    wire(axes, [(90, 56), (102, 56)])
    net(axes, 97.3, 57.8, "out_p/out_n")
    wire(axes, [(122, 56), (127, 56)])
    net(axes, 128, 56, "if_p/if_n", align="left")
    net(axes, 128, 51.5, "IF load\n1 kohm || 1 pF", align="left")

    # BIAS CURRENTS
    wire(axes, [(112, 28), (112, 50)], color=BIAS, style="--")
    net(axes, 113.8, 39, "bias_follower", color=BIAS, rotation=90)
    wire(axes, [(102, 26.5), (98, 26.5), (98, 51), (90, 51)], color=BIAS, style="--")
    net(axes, 99.8, 38, "bias_lo", color=BIAS, rotation=90)
    wire(axes, [(102, 23), (57, 23), (57, 28)], color=BIAS, style="--")
    net(axes, 88, 21.5, "bias_bleed", color=BIAS)
    wire(axes, [(102, 8), (68, 8)], color=BIAS, style="--")
    net(axes, 86, 9.5, "bias_gm", color=BIAS)

    axes.text(139, 0.8, "allquiet_mixer (circuit/mixer.sp), tools/plot_block_diagram.py",
              ha="right", va="bottom", fontsize=5, color="0.4")
    figure.savefig(path, dpi=100, pil_kwargs={"optimize": True})
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Draw the mixer's block diagram as a PNG.")
    parser.add_argument("output", help="PNG path, e.g. doc/plots/block_diagram.png")
    args = parser.parse_args()
    draw(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
