#!/usr/bin/env python3
"""Draw the cell core of circuit/core.sp from the kit's PCells and write build/gds/core.gds."""
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import draw  # noqa: E402
from draw import METAL, ROOT, run_script, Devices, draw_row, metal_path, rows_of  # noqa: E402
from netlist import LayoutError, leaf_devices, series_chains, subcircuits  # noqa: E402
BLOCKS = ["transconductor", "switch_quad", "bleeder"]

# PLACEMENT
# instance: (row, group, units, strips between the gates)
# Rows go from the bottom up in the order of their first entry. The first group of a row sits
# on the axis and every later group is split in half around it, so each group is common-centroid.
# A group's devices are laid A B .. B A, half their units each way.
PLACEMENT = {
    "bleeder.xtop": ("series_top", "top", 1, "d"),
    "bleeder.xbottom": ("series_bottom", "bottom", 1, "d"),
    "transconductor.xm_p": ("pair", "transconductor", 2, "d"),
    "transconductor.xm_n": ("pair", "transconductor", 2, "d"),
    "bleeder.xsplit_p": ("pair", "splitter", 2, "d"),
    "bleeder.xsplit_n": ("pair", "splitter", 2, "d"),
    "switch_quad.xm_pp": ("quad", "quad", 2, "s"),
    "switch_quad.xm_pn": ("quad", "quad", 2, "s"),
    "switch_quad.xm_np": ("quad", "quad", 2, "s"),
    "switch_quad.xm_nn": ("quad", "quad", 2, "s"),
    "transconductor.xrep": ("replica", "transconductor_replica", 1, "d"),
    "switch_quad.xrep": ("replica", "quad_replica", 1, "d"),
    "bleeder.xtop_rep": ("replica", "top_replica", 1, "d"),
    "bleeder.xbottom_rep": ("replica", "bottom_replica", 1, "d"),
    "bleeder.xsplit_rep": ("replica", "splitter_replica", 1, "d"),
    "transconductor.xlevel": ("resistor", "transconductor_level", 1, None),
    "transconductor.xfilter": ("resistor", "transconductor_filter", 1, None),
    "switch_quad.xcopy": ("resistor", "quad_copy", 1, None),
    "switch_quad.xfilter": ("resistor", "quad_filter", 1, None),
    "bleeder.xlevel": ("resistor", "bleeder_level", 1, None),
    "bleeder.xfilter": ("resistor", "bleeder_filter", 1, None),
    "bleeder.xfilter_cascode": ("resistor", "bleeder_filter_cascode", 1, None),
    "transconductor.xcap": ("capacitor", "transconductor_cap", 1, None),
    "switch_quad.xcap": ("capacitor", "quad_cap", 1, None),
    "bleeder.xcap": ("capacitor_upper", "bleeder_cap", 1, None),
    "bleeder.xcap_cascode": ("capacitor_upper", "bleeder_cap_cascode", 1, None),
}

# Common-node tracks keep twice the track pitch to their neighbours, because their
# capacitance passes a switch's gate error to IF.
QUIET = {"common_p", "common_n"}

# STRAP WIDTHS (um)
# Tracks and risers carry a net's whole current, at 2 mA/um of Metal3 and Metal4 (the kit's
# maximum at 105 C) with 8 to 20% to spare over the fast_hot operating point. Stubs of these
# nets are 1 um apart, 2.5 um on the bleeder's wide units, so each stub, its vias and the
# Metal1 bar it lands on carry about 0.3 mA at most.
WIDTHS = {
    "vdd": 1.8,              # bleeder 3.0 mA at the crossing
    "vss": 1.8,              # transconductor and replicas 3.1 mA
    "xbleeder.mid": 1.7,     # bleeder 3.0 mA
    "xbleeder.bleed": 1.7,
    "common_p": 0.8,         # one transconductor side 1.5 mA
    "common_n": 0.8,
}
PITCHES = {net: 1.0 for net in WIDTHS}
PITCHES.update({"vdd": 2.5, "xbleeder.mid": 2.5})   # the bleeder's wide units need fewer stubs

# Metal1 over the splitters' source strips, 0.4 um wide: two fingers give 0.37 mA at fast_hot,
# over the 0.36 mA of a strip under 0.36 um, and 0.4 um keeps 0.2 um to the drain pads.
SOURCE_STRIPS = {"bleeder.xsplit_p": 0.40, "bleeder.xsplit_n": 0.40}


def core_netlist(folder):
    """Ports of core and every device of its leaves, with nodes renamed to the nets of core."""
    cells = subcircuits((folder / "core.sp").read_text())
    if "core" not in cells:
        raise LayoutError("circuit/core.sp has no .subckt core")
    ports, body = cells["core"]
    devices = []
    for line in body:
        tokens = line.split()
        if tokens[0].lower().startswith("cwire_"):
            continue
        instance, *nodes, block = [token for token in tokens if "=" not in token]
        if block not in BLOCKS:
            raise LayoutError(f"core instance {instance} of {block}, which the layout does not draw")
        leaf_ports, leaf = leaf_devices((folder / f"{block}.sp").read_text(), block)
        leaf = series_chains(leaf, leaf_ports)
        if len(nodes) != len(leaf_ports):
            raise LayoutError(f"{instance}: {len(nodes)} nodes for the {len(leaf_ports)} ports of {block}")
        mapping = dict(zip(leaf_ports, nodes))
        for item in leaf:
            item["key"] = f"{block}.{item['name']}"
            item["path"] = f"{instance}.{item['name']}"
            item["nets"] = [mapping.get(node, f"{instance}.{node}") for node in item["nodes"]]
            devices.append(item)
    return ports, devices


def draw_channels(top, rows, ports, quiet):
    return draw.draw_channels(top, rows, ports, quiet, WIDTHS, PITCHES)


def draw_core(folder, output):
    ports, items = core_netlist(folder)
    devices_by_key = {item["key"]: item for item in items}
    for key, width in SOURCE_STRIPS.items():
        devices_by_key[key]["source_strip"] = width
    library = gdstk.Library("allquiet_core", unit=1e-6, precision=1e-9)
    devices = Devices(library, output.parent.parent / "layout" / "devices")
    top = library.new_cell("core")
    METAL.reset()

    rows = []
    for name, groups in rows_of(PLACEMENT, devices_by_key).items():
        cell, terminals, (y0, y1) = draw_row(library, devices, f"core_{name}", groups)
        rows.append({"name": name, "cell": cell, "terminals": terminals, "y0": y0, "y1": y1})

    draw_channels(top, rows, ports, QUIET)

    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    METAL.write(metal_path(output), "core")
    return top


def main():
    return run_script("core", draw_core, ROOT / "circuit", __doc__)


if __name__ == "__main__":
    sys.exit(main())
