#!/usr/bin/env python3
"""Write the LEF abstract of a drawn block: CLASS BLOCK, its size, each port's pin shape on its
metal and obstructions over all other metal of every layer."""
import argparse
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from netlist import LayoutError, subcircuits  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1", 134: "TopMetal2"}
DRAWING, PIN = 0, 2
DIRECTION = {"if_p": "OUTPUT", "if_n": "OUTPUT", "vdd": "INOUT", "vss": "INOUT"}
USE = {"vdd": "POWER", "vss": "GROUND"}


def number(value):
    return f"{round(value, 3):.3f}".rstrip("0").rstrip(".")


def points(polygon):
    return " ".join(f"{number(x)} {number(y)}" for x, y in polygon.points)


def pins(cell, ports):
    """{port: (layer, pin polygons)} from the labels on metal in the top cell; every port must have one."""
    found = {}
    for text in cell.labels:
        if text.layer not in METALS or text.text not in ports or text.text in found:
            continue
        shapes = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (text.layer, PIN)
                  and polygon.contain(text.origin)]
        if not shapes:
            raise LayoutError(f"the label {text.text} at ({text.origin[0]:g}, {text.origin[1]:g}) has no "
                              f"{METALS[text.layer]} pin shape under it")
        found[text.text] = (text.layer, shapes)
    missing = [port for port in ports if port not in found]
    if missing:
        raise LayoutError(f"{cell.name}: no pin label for {', '.join(missing)} on metal in the top cell")
    return found


def write_lef(gds, name, ports, output):
    library = gdstk.read_gds(str(gds))
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise LayoutError(f"{gds} has no cell {name}")
    cell = cells[name]
    (x0, y0), (x1, y1) = cell.bounding_box()
    if abs(x0) > 1e-6 or abs(y0) > 1e-6:
        raise LayoutError(f"{name} has its lower left corner at ({x0:g}, {y0:g}), not at the origin")
    found = pins(cell, ports)

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", "",
             f"MACRO {name}", "  CLASS BLOCK ;", f"  FOREIGN {name} 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {number(x1)} BY {number(y1)} ;"]
    for port in ports:
        layer, shapes = found[port]
        lines += [f"  PIN {port}", f"    DIRECTION {DIRECTION.get(port, 'INPUT')} ;", f"    USE {USE.get(port, 'SIGNAL')} ;",
                  "    PORT", f"      LAYER {METALS[layer]} ;"]
        lines += [f"        POLYGON {points(shape)} ;" for shape in shapes]
        lines += ["    END", f"  END {port}"]

    # obstructions: every metal, less the pin shapes on it
    lines.append("  OBS")
    for layer, metal in METALS.items():
        shapes = cell.get_polygons(layer=layer, datatype=DRAWING)
        if not shapes:
            continue
        pin_shapes = [shape for pin_layer, group in found.values() if pin_layer == layer for shape in group]
        merged = gdstk.boolean(shapes, [], "or")
        if pin_shapes:
            merged = gdstk.boolean(merged, pin_shapes, "not")
        if merged:
            lines.append(f"    LAYER {metal} ;")
            lines += [f"      POLYGON {points(shape)} ;" for shape in merged]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines))
    return x1, y1, len(ports)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds" / "allquiet_mixer.gds"))
    parser.add_argument("--cell", default="allquiet_mixer")
    parser.add_argument("--schematic", default=str(ROOT / "circuit" / "mixer.sp"), help="netlist with the cell's .subckt")
    parser.add_argument("--lef", default=str(ROOT / "build" / "lef" / "allquiet_mixer.lef"))
    args = parser.parse_args()
    try:
        found = subcircuits(pathlib.Path(args.schematic).read_text())
        if args.cell not in found:
            raise LayoutError(f"{args.schematic} has no .subckt {args.cell}")
        width, height, count = write_lef(pathlib.Path(args.gds), args.cell, found[args.cell][0], pathlib.Path(args.lef))
    except LayoutError as error:
        print(f"layout/lef.py: {error}", file=sys.stderr)
        return 1
    print(f"{args.cell}: {width:g} x {height:g} um, {count} pins, {args.lef}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
