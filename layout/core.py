#!/usr/bin/env python3
"""Draw the cell core of circuit/core.sp from the kit's PCells and write build/gds/core.gds."""
import argparse
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from draw import (METAL2, METAL3, METAL3_PIN, METAL3_TEXT, METAL4, VIA, VIA1, VIA2, VIA3,  # noqa: E402
                  M2_SPACE, GRID, STRAP, ROOT, Devices, draw_row, label, rect, rows_of, snap, square, stack)
from netlist import LayoutError, leaf_devices, subcircuits  # noqa: E402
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

# TRACKS (um)
TRACK_PITCH = 0.80
CHANNEL_MARGIN = 0.60
RISER_PITCH = 1.0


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
        if len(nodes) != len(leaf_ports):
            raise LayoutError(f"{instance}: {len(nodes)} nodes for the {len(leaf_ports)} ports of {block}")
        mapping = dict(zip(leaf_ports, nodes))
        for item in leaf:
            item["key"] = f"{block}.{item['name']}"
            item["nets"] = [mapping.get(node, f"{instance}.{node}") for node in item["nodes"]]
            devices.append(item)
    return ports, devices


# STRAPS
def choose_x(stubs):
    """Pick each stub's x inside its span; stubs keep their spacing unless two of one net share an x."""
    placed = []
    for stub in sorted(stubs, key=lambda item: item["terminal"].high - item["terminal"].low):
        terminal = stub["terminal"]
        low, high = snap(terminal.low), snap(terminal.high)
        if high < low:
            high = low = snap((terminal.low + terminal.high) / 2)
        centre = snap((low + high) / 2)
        steps = int(round((high - low) / GRID)) + 1
        candidates = sorted((snap(low + index * GRID) for index in range(steps)), key=lambda c: abs(c - centre))
        for x in candidates:
            clear = all(abs(other["x"] - x) >= STRAP + M2_SPACE
                        or (other["net"] == stub["net"] and other["x"] == x)
                        or other["y1"] + M2_SPACE <= stub["y0"] or stub["y1"] + M2_SPACE <= other["y0"]
                        for other in placed)
            if clear:
                stub["x"] = x
                placed.append(stub)
                break
        else:
            raise LayoutError(f"no room for the strap of {stub['net']} between {low} and {high}")
    return placed


def draw_core(folder, output):
    ports, items = core_netlist(folder)
    devices_by_key = {item["key"]: item for item in items}
    library = gdstk.Library("allquiet_core", unit=1e-6, precision=1e-9)
    devices = Devices(library, output.parent.parent / "layout" / "devices")
    top = library.new_cell("core")

    rows = []
    for name, groups in rows_of(PLACEMENT, devices_by_key).items():
        cell, terminals, (y0, y1) = draw_row(library, devices, f"core_{name}", groups)
        rows.append({"name": name, "cell": cell, "terminals": terminals, "y0": y0, "y1": y1})

    # channels: one below every row and one above the last; tracks ordered so that stubs
    # from below and from above meet only on shared nets
    channels = [{"below": None, "above": rows[0]}]
    for index, row in enumerate(rows):
        channels.append({"below": row, "above": rows[index + 1] if index + 1 < len(rows) else None})
    for channel in channels:
        lower = [t.net for t in (channel["below"]["terminals"] if channel["below"] else []) if t.direction > 0]
        upper = [t.net for t in (channel["above"]["terminals"] if channel["above"] else []) if t.direction < 0]
        shared = [net for net in dict.fromkeys(lower) if net in upper]
        order = [net for net in dict.fromkeys(lower) if net not in shared] + shared
        order += [net for net in dict.fromkeys(upper) if net not in shared]
        channel["nets"] = order
        offsets, offset = {}, 0.0
        for position, net in enumerate(order):
            if position:
                offset += TRACK_PITCH * (2 if net in QUIET or order[position - 1] in QUIET else 1)
            offsets[net] = offset
        channel["offsets"] = offsets
        channel["height"] = 2 * CHANNEL_MARGIN + offset + TRACK_PITCH

    y = 0.0
    for index, channel in enumerate(channels):
        channel["y0"] = y
        channel["tracks"] = {net: snap(y + CHANNEL_MARGIN + TRACK_PITCH / 2 + offset)
                             for net, offset in channel["offsets"].items()}
        y += channel["height"]
        if index < len(rows):
            row = rows[index]
            row["offset"] = snap(y - row["y0"])
            top.add(gdstk.Reference(row["cell"], (0, row["offset"])))
            y += row["y1"] - row["y0"]

    # stubs
    tracks = {}
    for index, channel in enumerate(channels):
        stubs = []
        for side, direction in (("below", +1), ("above", -1)):
            row = channel[side]
            if row is None:
                continue
            for terminal in row["terminals"]:
                if terminal.direction != direction:
                    continue
                start = terminal.y + row["offset"]
                track = channel["tracks"][terminal.net]
                if direction > 0:
                    y0, y1 = start - 0.15, track + STRAP / 2
                else:
                    y0, y1 = track - STRAP / 2, start + 0.15
                stubs.append({"terminal": terminal, "net": terminal.net, "y0": y0, "y1": y1, "start": start})
        for stub in choose_x(stubs):
            x, terminal = stub["x"], stub["terminal"]
            rect(top, METAL2, x - STRAP / 2, stub["y0"], x + STRAP / 2, stub["y1"])
            if terminal.start_layer == 1:
                square(top, VIA1, x, stub["start"], VIA)
            elif terminal.start_layer == 5:
                stack(top, x, stub["start"])
            track = channel["tracks"][stub["net"]]
            square(top, VIA2, x, track, VIA)
            tracks.setdefault(stub["net"], {}).setdefault(index, []).append(x)

    # risers for nets on several channels, left of everything
    (left, _), _ = top.bounding_box()
    risers = [net for net in tracks if len(tracks[net]) > 1]
    riser_x = {net: snap(left - 1.5 - position * RISER_PITCH) for position, net in enumerate(risers)}
    for net, by_channel in tracks.items():
        for index, xs in by_channel.items():
            track = channels[index]["tracks"][net]
            x0, x1 = min(xs), max(xs)
            if net in riser_x:
                x0 = riser_x[net]
                square(top, VIA3, x0, track, VIA)
            if x1 - x0 < 0.6:
                x1 = x0 + 0.6
            rect(top, METAL3, x0 - 0.25, track - STRAP / 2, x1 + 0.25, track + STRAP / 2)
        if net in riser_x:
            ys = [channels[index]["tracks"][net] for index in by_channel]
            rect(top, METAL4, riser_x[net] - STRAP / 2, min(ys) - 0.25, riser_x[net] + STRAP / 2, max(ys) + 0.25)

    # port labels on their first track
    for port in ports:
        if port not in tracks:
            raise LayoutError(f"port {port} has no strap in the layout")
        index = min(tracks[port])
        track = channels[index]["tracks"][port]
        x = snap(min(tracks[port][index]))
        label(top, METAL3_PIN, METAL3_TEXT, port, x - 0.15, track - STRAP / 2, x + 0.15, track + STRAP / 2)

    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    return top


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--circuit", default=str(ROOT / "circuit"))
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds" / "core.gds"))
    args = parser.parse_args()
    folder = pathlib.Path(args.circuit)
    try:
        top = draw_core(folder, pathlib.Path(args.gds))
    except LayoutError as error:
        print(f"layout/core.py: {error}", file=sys.stderr)
        return 1
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"core: {x1 - x0:.1f} x {y1 - y0:.1f} um, {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
