#!/usr/bin/env python3
"""Draw the cell reference of circuit/reference.sp from the kit's PCells and write build/gds/reference.gds."""
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from draw import METAL, ROOT, Devices, draw_channels, draw_pieces, metal_path, run_script, split_units  # noqa: E402
from netlist import LayoutError, leaf_devices, series_chains  # noqa: E402

SUBSTRATE = "vss"
TERMINALS = {"nmos": ["d", "g", "s", "b"], "pmos": ["d", "g", "s", "b"], "rsil": ["1", "2", "b"], "cmim": ["plus", "minus"]}

# PLACEMENT
# Rows from the bottom up, pieces left to right. A piece is one device, all its fingers in one
# unit, or an array of units (device:fingers) with dummies, which shares one tap and one well.
# The beta multiplier's pair (xcore_nd 1 + 1, xcore_nk 4 + 4) and its mirror (xcore_pd, xcore_pm)
# are common-centroid, and each output mirror sits in the array of the device that it copies.
# xout_gm and xout_follower have odd finger counts, so their halves differ by one finger.
PLACEMENT = {
    "long_nmos": ["xline_offset", "xen_pull"],
    "nmos": ["xstart_kick", "xstart_sense", "xpark_startup", "xpark_nmos_gate",
             "dummy xout_bleed:4 xcore_nd:1 xcore_nk:4 xcore_nk:4 xcore_nd:1 xout_bleed:4 dummy",
             "xpark_gm", "xpark_lo", "xpark_follower", "xoff_n", "xon_n", "xquad_pass_n", "xbleed_pass_n"],
    "pmos": ["xoff_p", "xon_p", "xpark_pmos_gate",
             "dummy xout_follower:5 xout_lo:4 xout_gm:8 xcore_pd:1 xcore_pm:1 xcore_pm:1 xcore_pd:1"
             " xout_gm:9 xout_lo:4 xout_follower:6 dummy",
             "xpark_bleed", "xquad_pass_p", "xbleed_pass_p"],
    "long_pmos": ["xstart_pull", "xpark_bleed_sink", "xhalf_top", "xhalf_bottom", "xbleed_half_top",
                  "xbleed_half_bottom"],
    "passives": ["xdecap_on", "xdecap_n", "xcore_r", "xdecap_p", "xdecap_bleed", "xdecap_off", "xdecap_startup",
                 "xdecap_lo_gate", "xdecap_bleed_gate"],
}

QUIET = ("startup_gate", "en")

# STRAPS
# The net that each terminal's strap carries. It must agree with circuit/reference.sp, so a
# change of wiring is made in both. A MOS body is its piece's tap; an NMOS and an rsil sit on
# the substrate.
STRAPS = {
    # beta multiplier
    "xcore_pd": "d=pmos_gate g=pmos_gate s=vdd b=vdd",
    "xcore_pm": "d=nmos_gate g=pmos_gate s=vdd b=vdd",
    "xcore_nd": "d=nmos_gate g=nmos_gate s=vss b=vss",
    "xcore_nk": "d=pmos_gate g=nmos_gate s=degeneration b=vss",
    "xcore_r": "1=degeneration 2=vss b=vss",   # the ends of the chain xcore_r1 .. xcore_r16

    # start-up
    "xstart_pull": "d=startup_gate g=off s=vdd b=vdd",
    "xstart_sense": "d=startup_gate g=nmos_gate s=vss b=vss",
    "xstart_kick": "d=pmos_gate g=startup_gate s=vss b=vss",

    # outputs
    "xout_gm": "d=bias_gm g=pmos_gate s=vdd b=vdd",
    "xout_lo": "d=bias_lo g=pmos_gate s=vdd b=vdd",
    "xout_follower": "d=bias_follower g=pmos_gate s=vdd b=vdd",
    "xout_bleed": "d=bias_bleed g=nmos_gate s=vss b=vss",

    # enable
    "xen_pull": "d=en g=vdd s=vss b=vss",
    "xoff_p": "d=off g=en s=vdd b=vdd",
    "xoff_n": "d=off g=en s=vss b=vss",
    "xon_p": "d=on g=off s=vdd b=vdd",
    "xon_n": "d=on g=off s=vss b=vss",
    "xline_offset": "d=on g=vdd s=off b=vss",

    # off parks
    "xpark_pmos_gate": "d=pmos_gate g=on s=vdd b=vdd",
    "xpark_nmos_gate": "d=nmos_gate g=off s=vss b=vss",
    "xpark_startup": "d=startup_gate g=off s=vss b=vss",
    "xpark_gm": "d=bias_gm g=off s=vss b=vss",
    "xpark_lo": "d=bias_lo g=off s=vss b=vss",
    "xpark_follower": "d=bias_follower g=off s=vss b=vss",
    "xpark_bleed": "d=bias_bleed g=on s=vdd b=vdd",
    "xpark_bleed_sink": "d=vss g=vss s=bias_bleed b=vdd",

    # coupler bias pass gates and half-supply diodes
    "xquad_pass_n": "d=lo_gate_bias g=on s=quad_bias b=vss",
    "xquad_pass_p": "d=lo_gate_bias g=off s=quad_bias b=vdd",
    "xhalf_top": "d=lo_gate_bias g=lo_gate_bias s=bias_bleed b=vdd",
    "xhalf_bottom": "d=vss g=vss s=lo_gate_bias b=lo_gate_bias",
    "xbleed_pass_n": "d=bleed_gate_bias g=on s=bleeder_bias b=vss",
    "xbleed_pass_p": "d=bleed_gate_bias g=off s=bleeder_bias b=vdd",
    "xbleed_half_top": "d=bleed_gate_bias g=bleed_gate_bias s=bias_bleed b=vdd",
    "xbleed_half_bottom": "d=vss g=vss s=bleed_gate_bias b=bleed_gate_bias",

    # decoupling
    "xdecap_p": "plus=pmos_gate minus=vdd",
    "xdecap_n": "plus=nmos_gate minus=vss",
    "xdecap_bleed": "plus=bias_bleed minus=vdd",
    "xdecap_on": "plus=on minus=vss",
    "xdecap_off": "plus=off minus=vdd",
    "xdecap_startup": "plus=startup_gate minus=vss",
    "xdecap_lo_gate": "plus=lo_gate_bias minus=vss",
    "xdecap_bleed_gate": "plus=bleed_gate_bias minus=vss",
}


def strap_nets(name, text):
    nets = {}
    for token in text.split():
        terminal, equals, net = token.partition("=")
        if not equals or not terminal or not net or terminal in nets:
            raise LayoutError(f"{name}: cannot read the strap '{token}'")
        nets[terminal] = net
    return nets


def check_straps(devices, straps):
    """Give every device the nets of its straps, after checking them against the netlist."""
    names = {item["name"] for item in devices}
    stray = sorted(set(straps) - names)
    if stray:
        raise LayoutError(f"straps for {', '.join(stray)}, which the netlist does not have")
    for item in devices:
        name = item["name"]
        if name not in straps:
            raise LayoutError(f"{name} has no straps")
        nets = strap_nets(name, straps[name])
        terminals = TERMINALS[item["kind"]]
        for terminal in terminals:
            if terminal not in nets:
                raise LayoutError(f"{name}.{terminal} has no strap")
        for terminal in nets:
            if terminal not in terminals:
                raise LayoutError(f"{name} has no terminal {terminal}")
        for terminal, node in zip(terminals, item["nodes"]):
            if nets[terminal] != node:
                raise LayoutError(f"the strap of {name}.{terminal} carries {nets[terminal]}, the netlist has {node}")
        if item["kind"] in ("nmos", "rsil") and nets["b"] != SUBSTRATE:
            raise LayoutError(f"{name} sits on the substrate, which is {SUBSTRATE}, not {nets['b']}")
        item["nets"] = [nets[terminal] for terminal in terminals]
    return devices


def pieces_of(placement, devices):
    """Rows of pieces for draw_pieces; every device is placed with exactly its fingers."""
    by_name = {item["name"]: item for item in devices}
    placed = {}
    rows = {}
    for row, pieces in placement.items():
        rows[row] = []
        for text in pieces:
            entries, members = [], []
            for token in text.split():
                if token == "dummy":
                    entries.append("dummy")
                    continue
                name, _, count = token.partition(":")
                if name not in by_name:
                    raise LayoutError(f"row {row} places {name}, which the netlist does not have")
                item = by_name[name]
                item["key"], item["path"], item["inner"] = name, name, "d"
                members.append(item)
                if item["kind"] not in ("nmos", "pmos"):
                    if count or len(text.split()) > 1:
                        raise LayoutError(f"{name}: a passive is placed alone and whole")
                    placed[name] = placed.get(name, 0) + 1
                    entries.append(item)
                    continue
                fingers = int(count) if count.isdigit() else item["ng"] if not count else None
                if not fingers:
                    raise LayoutError(f"row {row}: cannot read the unit '{token}'")
                _, finger = split_units(item, 1)
                placed[name] = placed.get(name, 0) + fingers
                entries.append((item, fingers, finger))
            kinds = {item["kind"] for item in members}
            if len(kinds) != 1:
                raise LayoutError(f"row {row}: the piece '{text}' mixes {', '.join(sorted(kinds)) or 'nothing'}")
            kind = kinds.pop()
            if kind in ("rsil", "cmim"):
                rows[row].append({"kind": kind, "item": entries[0]})
                continue
            widest = max(entry[2] for entry in entries if entry != "dummy")
            rows[row].append({"kind": kind, "entries": entries, "tap": members[0]["nets"][3],
                              "dummy": (members[0], widest)})

    for item in devices:
        expected = item.get("ng", 1)
        if item["name"] not in placed:
            raise LayoutError(f"{item['name']} is not placed")
        if placed[item["name"]] != expected:
            raise LayoutError(f"{item['name']}: {placed[item['name']]} fingers placed, the netlist has {expected}")
    return rows


def reference_netlist(text):
    """Ports of reference and its kit devices, each rsil chain as one item under its own name."""
    ports, devices = leaf_devices(text, "reference")
    return ports, series_chains(devices, ports)


def draw_reference(schematic, output):
    ports, devices = reference_netlist(schematic.read_text())
    check_straps(devices, STRAPS)
    rows_by_name = pieces_of(PLACEMENT, devices)

    library = gdstk.Library("allquiet_reference", unit=1e-6, precision=1e-9)
    cache = Devices(library, output.parent.parent / "layout" / "devices")
    top = library.new_cell("reference")
    METAL.reset()
    rows = []
    for name, pieces in rows_by_name.items():
        cell, terminals, (y0, y1) = draw_pieces(library, cache, f"reference_{name}", pieces)
        rows.append({"name": name, "cell": cell, "terminals": terminals, "y0": y0, "y1": y1})
    # the start-up gate rests at vss through a weak park in off and en through its driver, so
    # their tracks keep twice the pitch from the lines that move (LO ripple, on and off edges)
    draw_channels(top, rows, ports, quiet=QUIET)

    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    METAL.write(metal_path(output), "reference")
    return top


if __name__ == "__main__":
    sys.exit(run_script("reference", draw_reference, ROOT / "circuit" / "reference.sp", __doc__))
