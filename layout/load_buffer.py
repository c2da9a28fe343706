#!/usr/bin/env python3
"""Draw the cell load_buffer of circuit/load_buffer.sp from the kit's PCells and write build/gds/load_buffer.gds."""
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from draw import METAL, ROOT, run_script, Devices, draw_channels, draw_row, metal_path, rows_of  # noqa: E402
from netlist import LayoutError, leaf_devices, series_chains  # noqa: E402

# PLACEMENT
# instance: (row, group, units, strips between the gates)
# Rows go from the bottom up in the order of their first entry. The first group of a row sits
# on the axis and a later group with an even count is split in half around it.
# The sink diode shares the sinks' group, so it sits at the centre of their array.
PLACEMENT = {
    "xms_p": ("sinks", "sinks", 2, "d"),
    "xms_n": ("sinks", "sinks", 2, "d"),
    "xmd": ("sinks", "sinks", 2, "d"),
    "xcb": ("sinks", "sink_cap", 1, None),
    "xmf_p": ("followers", "followers", 4, "s"),
    "xmf_n": ("followers", "followers", 4, "s"),
    "xfollower_header": ("followers", "follower_header", 2, "d"),
    "xrl_p": ("loads", "loads", 1, None),
    "xrl_n": ("loads", "loads", 1, None),
    "xcf_n": ("loads", "filters", 1, None),
    "xcf_p": ("loads", "filters", 1, None),
    "xload_header": ("loads", "load_header", 2, "d"),
}

# The two loads of the group loads are rsil chains, drawn as their single segments interdigitated.
INTERDIGITATED = ("loads", "loads")

# Output tracks keep twice the track pitch to their neighbours, because out_p and out_n are the
# high-impedance follower gates.
QUIET = {"out_p", "out_n"}

# STRAP WIDTHS (um)
# The kit allows 2 mA per um of Metal2 to Metal5 wider than 0.3 um and 0.4 mA a via at 105 C
# (SG13G2 Process Specification, Maximum Current Densities). These tracks and risers carry about
# a quarter of that at fast_hot. The header stubs are 1 um apart, so each stub, its vias and the
# Metal1 bar under it carry about 0.3 mA.
WIDTHS = {
    "vdd": 8.2,              # followers 3.3 mA and loads 0.8 mA
    "vss": 6.8,              # sinks 3.3 mA and the diode
    "follower_supply": 6.6,  # both followers, 3.3 mA
    "if_p": 3.3,             # one follower, 1.65 mA
    "if_n": 3.3,
    "load_supply": 1.6,      # both loads, 0.8 mA
}
PITCHES = {"vdd": 1.0, "follower_supply": 1.0}


def buffer_netlist(path):
    """Ports of load_buffer and its kit devices, each keyed by its instance name."""
    ports, devices = leaf_devices(path.read_text(), "load_buffer")
    devices = series_chains(devices, ports)
    for item in devices:
        item["key"] = item["path"] = item["name"]
        item["nets"] = list(item["nodes"])
    return ports, devices


def interdigitate(count):
    """Positions of the segments of two resistors of count segments each, A B B A repeated:
    (resistor, segment) pairs from left to right."""
    order = []
    for index in range(count):
        pair = [(0, index), (1, index)]
        order += pair if index % 2 == 0 else pair[::-1]
    return order


def fold(first, second):
    """The segments of the two load chains as single-segment items, interdigitated.

    Each segment keeps its schematic name and nodes. Even segments have their first node at
    the bottom and odd ones at the top, so the jumpers alternate between the two channels and
    both ends of each load are at the bottom. The second load runs from right to left, so out_p
    and out_n leave at the two ends of the array.
    """
    chains = []
    for item in (first, second):
        members = item.get("members")
        if not members:
            raise LayoutError(f"{item['key']} is a single rsil, and the loads are drawn from their schematic segments")
        chains.append(members)
    if [(item["w"], item["l"]) for item in chains[0]] != [(item["w"], item["l"]) for item in chains[1]]:
        raise LayoutError(f"{first['key']} and {second['key']} differ in size or segments and cannot be interdigitated")
    folded = []
    for chain in chains:
        pieces = []
        for index, segment in enumerate(chain):
            ends = list(segment["nodes"][:2])
            if index % 2:
                ends.reverse()
            names = ["2", "1"] if index % 2 else ["1", "2"]
            pieces.append(dict(segment, key=segment["name"], path=segment["name"], ends=names,
                               nets=ends + [segment["nodes"][2]]))
        folded.append(pieces)
    folded[1].reverse()
    return [folded[resistor][index] for resistor, index in interdigitate(len(chains[0]))]


def draw_buffer(circuit, output):
    ports, items = buffer_netlist(circuit)
    devices_by_key = {item["key"]: item for item in items}
    library = gdstk.Library("allquiet_load_buffer", unit=1e-6, precision=1e-9)
    devices = Devices(library, output.parent.parent / "layout" / "devices")
    top = library.new_cell("load_buffer")
    METAL.reset()

    placed = rows_of(PLACEMENT, devices_by_key)
    row_name, group = INTERDIGITATED
    members = placed[row_name][group]
    if len(members) != 2 or {item["kind"] for item in members} != {"rsil"}:
        raise LayoutError(f"group {group} must hold exactly two rsil loads")
    placed[row_name][group] = fold(*members)

    rows = []
    for name, groups in placed.items():
        cell, terminals, (y0, y1) = draw_row(library, devices, f"load_buffer_{name}", groups)
        rows.append({"name": name, "cell": cell, "terminals": terminals, "y0": y0, "y1": y1})
    draw_channels(top, rows, ports, QUIET, WIDTHS, PITCHES)

    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    METAL.write(metal_path(output), "load_buffer")
    return top


def main():
    return run_script("load_buffer", draw_buffer, ROOT / "circuit" / "load_buffer.sp", __doc__)


if __name__ == "__main__":
    sys.exit(main())
