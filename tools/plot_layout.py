#!/usr/bin/env python3
"""Plot a GDS cell with the kit's layer colours and a caption (doc/core_layout.png, doc/mixer_layout.png)."""
import argparse
import os
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
COMMAND = "make layout-plot"


def render(gds, png, width):
    """Draw the layout alone with KLayout's own view (runs under $PYTHON_EXE)."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    properties = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(round(width * box.height() / box.width()))
    view.save_image(str(png), width, height)


def caption(gds, png, output, title):
    """Title, scale and the command that made the plot (runs under the project's venv)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.image
    import matplotlib.pyplot as plt
    import gdstk

    top = gdstk.read_gds(str(gds)).top_level()[0]
    (x0, y0), (x1, y1) = top.bounding_box()
    image = matplotlib.image.imread(str(png))
    height = 6.0
    figure, axes = plt.subplots(figsize=(height * image.shape[1] / image.shape[0] + 0.4, height + 0.6), dpi=100)
    axes.imshow(image, extent=(0, image.shape[1], 0, image.shape[0]), interpolation="antialiased")
    axes.set_axis_off()
    axes.set_title(f"{title} ({top.name}), {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=10)
    figure.text(0.5, 0.015, f"{gds.relative_to(ROOT) if gds.is_relative_to(ROOT) else gds}, made by '{COMMAND}'",
                ha="center", fontsize=7)
    figure.subplots_adjust(left=0.02, right=0.98, top=0.95, bottom=0.04)
    figure.savefig(output, dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("--render", action="store_true", help="only the KLayout view, under $PYTHON_EXE")
    parser.add_argument("--width", type=int, default=520, help="pixels of the KLayout view")
    parser.add_argument("--title", default="Drawn core")
    args = parser.parse_args()
    if args.render:
        render(args.gds, args.output, args.width)
        return 0

    python = os.environ.get("PYTHON_EXE")
    if not python:
        print("plot_layout.py: PYTHON_EXE (a Python with the klayout module) is not set", file=sys.stderr)
        return 1
    with tempfile.TemporaryDirectory() as folder:
        raw = pathlib.Path(folder) / "view.png"
        command = [python, __file__, str(args.gds.resolve()), str(raw), "--render", "--width", str(args.width)]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode or not raw.exists():
            print(f"plot_layout.py: KLayout view failed:\n{result.stdout}{result.stderr}", file=sys.stderr)
            return 1
        caption(args.gds.resolve(), raw, args.output, args.title)
    print(f"{args.output}: {args.output.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
