#!/usr/bin/env python3
"""Draw the whole mixer allquiet_mixer of circuit/mixer.sp and write build/gds/allquiet_mixer.gds."""
import argparse
import math
import pathlib
import re
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from blocks import Block  # noqa: E402
from draw import (METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPVIA1, VIA, VIA1, VIA2, VIA3, VIA4,  # noqa: E402
                  METAL, ROOT, Devices, draw_capacitor, draw_resistor, label, metal_path, rect, record_resistor,
                  snap, square)
from netlist import LayoutError, device, logical_lines, series_chains, subcircuits  # noqa: E402

TOPVIA2, TOPMETAL2 = (133, 0), (134, 0)
TOPMETAL2_PIN, TOPMETAL2_TEXT = (134, 2), (134, 25)
BLOCKS = ["core", "load_buffer", "reference"]

# PLACEMENT
# The core sits on the axis (x = 0 of its own frame) at the bottom, the load and buffer above
# it and the reference above that, each with its own axis on the core's. The couplers stand in two
# columns beside the core, p on the left and n mirrored on the right: the RF coupler level
# with the core's gate ports, a vss shield, then the quad and bleeder couplers.
BLOCK_GAP = 6.0
COUPLERS = {
    # instance: (column, bottom of the coupler's wires, um above the core's frame origin)
    "xrf_p": ("left", None), "xrf_n": ("right", None),
    "xquad_p": ("left", 90.0), "xquad_n": ("right", 90.0),
    "xbleed_p": ("left", 148.0), "xbleed_n": ("right", 148.0),
}
SHIELD = (84.0, 88.0)   # vss band across each column between the RF and the LO couplers

# LANES
# Vertical Metal4 lanes beside the core, from the core outwards; the right column mirrors the
# left one. A net of the core leaves its Metal3 track straight to its lane.
LANES = {
    "left": ["gate_p", "bleed_gate_p", "quad_gate_p", "gm_gate_bias", "lo_gate_bias", "bleed_gate_bias",
             "out_p", "bias_gm", "bias_lo", "bias_follower", "off"],
    "right": ["gate_n", "bleed_gate_n", "quad_gate_n", "gm_gate_bias", "lo_gate_bias", "bleed_gate_bias",
              "out_n", "bias_bleed", "quad_bias", "bleeder_bias"],
}
# side by which each block port leaves its block, by the mixer's net; "both" for a net that
# both columns need
EXITS = {
    "core": {"gate_p": "left", "bleed_gate_p": "left", "quad_gate_p": "left", "out_p": "left",
             "bias_gm": "left", "bias_lo": "left", "gm_gate_bias": "both",
             "gate_n": "right", "bleed_gate_n": "right", "quad_gate_n": "right", "out_n": "right",
             "bias_bleed": "right", "quad_bias": "right", "bleeder_bias": "right",
             "vdd": "right", "vss": "both"},
    "load_buffer": {"out_p": "left", "out_n": "right", "if_p": "left", "if_n": "left",
                    "bias_follower": "left", "off": "left", "vdd": "right", "vss": "left"},
    "reference": {"bias_gm": "left", "bias_lo": "left", "bias_bleed": "right", "quad_bias": "right",
                  "bleeder_bias": "right", "lo_gate_bias": "both", "bleed_gate_bias": "both",
                  "bias_follower": "left", "off": "left", "en": "right", "vdd": "right", "vss": "right"},
}
# nets that reach the blocks above the core from below, and nets between those blocks alone
UPPER = {"lo_gate_bias", "bleed_gate_bias", "out_p", "out_n", "bias_gm", "bias_lo", "bias_bleed",
         "quad_bias", "bleeder_bias"}
UPPER_ONLY = {"bias_follower", "off"}
LANE_CLEAR = 2.5        # from the widest block beside the lanes to the first lane
LANE_PITCH = 1.2
WIRE = 0.40             # Metal3 and Metal4 signal straps
COLUMN_GAP = 1.5        # from the last lane to the couplers' wire ends
CAP_TO_RESISTOR = 3.0
GATE_WIRE, BIAS_WIRE = -5.0, -6.5   # coupler's wires below its cap, in its own frame

# SUPPLIES
# Straps carry the whole supply current, 4.5 mA at typical and up to 6.8 mA at fast_hot. The
# kit's LEF allows 2 mA/um on Metal3 to Metal5 (DCCURRENTDENSITY), so a 5 um trunk carries
# 10 mA, and each 2 um branch 4 mA where a block draws at most 2.9 mA (load and buffer at
# fast_hot). Via3 and Via4 carry 0.4 mA a cut, so each junction has an array of at least 12.
TRUNK = 5.0
BRANCH = 2.0
EXIT_MAX = 8.0          # widest exit through a block's own supply strap
SUPPLIES = {"vdd", "vss"}
CUT_PITCH = 0.48        # 0.19 um cuts at the 0.29 um spacing of a via array
SIDE_MARGIN = 3.0

# PINS
PIN = 6.0               # TopMetal2 pad, square
PIN_SPACE = 4.0
LINE = 2.0              # TopMetal1 RF and LO lines


# NETLIST
def parameters(text):
    return {key.lower(): value for key, value in re.findall(r"(\w+)=(\S+)", text)}


def mixer_netlist(folder):
    """Instances of allquiet_mixer: name -> (cell, {port: net}, parameters), and its ports."""
    text = (folder / "mixer.sp").read_text()
    cells = subcircuits(text)
    if "allquiet_mixer" not in cells:
        raise LayoutError("circuit/mixer.sp has no .subckt allquiet_mixer")
    ports, body = cells["allquiet_mixer"]
    definitions = {}
    for name in ["coupler", "core", "load_buffer", "reference"]:
        found = subcircuits((folder / f"{name}.sp").read_text())
        if name not in found:
            raise LayoutError(f"circuit/{name}.sp has no .subckt {name}")
        definitions[name] = found[name]
    instances = {}
    for line in body:
        first = line.split()[0].lower()
        if first.startswith("cwire_"):
            raise LayoutError(f"mixer.sp still has the wire load {line.split()[0]}, which the drawn top replaces")
        if not first.startswith("x"):
            raise LayoutError(f"mixer.sp: {line.split()[0]} is no instance of a block")
        instance, *nodes, cell = [token for token in line.split() if "=" not in token]
        if cell not in definitions:
            raise LayoutError(f"{instance}: the top draws no {cell}")
        cell_ports = definitions[cell][0]
        if len(nodes) != len(cell_ports):
            raise LayoutError(f"{instance}: {len(nodes)} nodes for the {len(cell_ports)} ports of {cell}")
        instances[instance] = (cell, dict(zip(cell_ports, nodes)), parameters(line))
    return ports, instances


def coupler_devices(folder, nets, given):
    """The cap_cmim and rsil of one coupler instance, with its sizes and the mixer's nets."""
    text = (folder / "coupler.sp").read_text()
    header = next(line for line in logical_lines(text) if line.lower().startswith(".subckt coupler"))
    values = parameters(header) | given
    ports, body = subcircuits(text)["coupler"]
    found = [device(re.sub(r"\{(\w+)\}", lambda match: values[match.group(1).lower()], line)) for line in body]
    devices = {}
    for item in series_chains(found, ports):
        item["nets"] = [nets.get(node, node) for node in item["nodes"]]
        devices.setdefault(item["kind"], []).append(item)
    if sorted(devices) != ["cmim", "rsil"] or len(devices["cmim"]) != 1 or len(devices["rsil"]) != 1:
        raise LayoutError("coupler.sp must hold one cap_cmim and one rsil or rsil chain")
    return devices["cmim"][0], devices["rsil"][0]


# STRAPS
def hwire(cell, x0, x1, y, width=WIRE, layer=METAL3, net=None):
    rect(cell, layer, x0, y - width / 2, x1, y + width / 2)
    METAL.strap(net, layer, width)


def vwire(cell, x, y0, y1, width=WIRE, layer=METAL4, net=None):
    rect(cell, layer, x - width / 2, y0, x + width / 2, y1)
    METAL.strap(net, layer, width)


def via(cell, layer, x, y, net):
    square(cell, layer, x, y, VIA)
    METAL.cuts(net, layer, 1)


def cuts(cell, layer, x0, y0, x1, y1, size=VIA, pitch=CUT_PITCH, margin=0.1, net=None, carries=None):
    """An array of cuts filling a box, at least one; returns their count."""
    columns = max(1, int((x1 - x0 - 2 * margin - size) / pitch) + 1)
    rows = max(1, int((y1 - y0 - 2 * margin - size) / pitch) + 1)
    left = snap((x0 + x1) / 2 - (columns - 1) * pitch / 2)
    bottom = snap((y0 + y1) / 2 - (rows - 1) * pitch / 2)
    for column in range(columns):
        for row in range(rows):
            square(cell, layer, left + column * pitch, bottom + row * pitch, size)
    METAL.cuts(net, layer, columns * rows, carries)
    return columns * rows


def up_to_top(cell, x, y, start, net):
    """Pads and vias from metal start (3, 4 or 5) up to TopMetal1 at one point."""
    if start <= 3:
        via(cell, VIA3, x, y, net)
        square(cell, METAL4, x, y, 0.6)
    if start <= 4:
        via(cell, VIA4, x, y, net)
    square(cell, METAL5, x, y, 1.0)
    square(cell, TOPVIA1, x, y, 0.42)
    METAL.cuts(net, TOPVIA1, 1)
    square(cell, TOPMETAL1, x, y, 2.0)


def pin(cell, net, side, position, edge, metal_y=None):
    """A TopMetal2 pad on an edge of the cell, joined by TopVia2 to TopMetal1 below, labelled."""
    x0, y0, x1, y1 = edge
    if side == "bottom":
        box = (position - PIN / 2, y0, position + PIN / 2, y0 + PIN)
    elif side == "top":
        box = (position - PIN / 2, y1 - PIN, position + PIN / 2, y1)
    elif side == "left":
        box = (x0, position - PIN / 2, x0 + PIN, position + PIN / 2)
    else:
        box = (x1 - PIN, position - PIN / 2, x1, position + PIN / 2)
    rect(cell, TOPMETAL2, *box)
    rect(cell, TOPMETAL1, *box)
    METAL.strap(net, TOPMETAL2, PIN)
    METAL.strap(net, TOPMETAL1, PIN)
    centre = ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    for dx in (-1.0, 1.0):
        square(cell, TOPVIA2, centre[0] + dx, centre[1], 0.9)
    METAL.cuts(net, TOPVIA2, 2)
    label(cell, TOPMETAL2_PIN, TOPMETAL2_TEXT, net, *box)
    return centre


def supply_climb(cell, net, x, centre):
    """From a supply's Metal4 trunk at x up to its pin at centre: Via4, a Metal5 branch, and
    TopVia1 under the whole pin, in a Metal5 pad the pin's size (the kit's TV1.c asks 0.1 um of
    Metal5 round each TopVia1)."""
    y = centre[1]
    cuts(cell, VIA4, x - TRUNK / 2, y - BRANCH, x + TRUNK / 2, y + BRANCH, net=net)
    hwire(cell, x - TRUNK / 2, centre[0] + PIN / 2, y, width=BRANCH * 2, layer=METAL5, net=net)
    square(cell, METAL5, centre[0], y, PIN)
    cuts(cell, TOPVIA1, centre[0] - PIN / 2, y - PIN / 2, centre[0] + PIN / 2, y + PIN / 2, size=0.42, pitch=1.0, margin=0.5, net=net)


def spaced(wanted):
    """Pin levels on one edge: each net at its wanted level, moved up where the pin below
    leaves no room."""
    placed, last = {}, None
    for net, level in sorted(wanted.items(), key=lambda item: item[1]):
        level = snap(level if last is None else max(level, last + PIN + PIN_SPACE))
        placed[net] = last = level
    return placed


# COUPLERS
def draw_coupler(library, devices, name, capacitor, resistor):
    """One coupler in its own cell, the cap outwards and the rsil towards the core; returns the
    cell and its points: in (the top plate's tab), gate and bias (Metal3 wire ends)."""
    cell = library.new_cell(f"coupler_{name}")
    terminals, x = draw_capacitor(cell, devices, capacitor, 0.0)
    plus, minus = terminals
    (mx0, my0), (mx1, my1) = next(reference for reference in cell.references).cell.bounding_box()
    shift = cell.references[0].origin[0]
    right = mx1 + shift - 0.6      # the MIM's right edge; the Metal5 plate reaches 0.6 beyond it
    ends, end = draw_resistor(cell, devices, resistor, x + CAP_TO_RESISTOR)
    if ends[0].net != resistor["nets"][0] or ends[1].net != resistor["nets"][1]:
        raise LayoutError(f"{name}: the rsil ends are not where the coupler expects them")
    record_resistor(cell, resistor, ends)
    gate, bias = resistor["nets"][:2]
    end = snap(end + 0.6)

    # gate: the bottom plate's margin, down to the gate wire
    gate_x = snap(right - 1.0)
    via(cell, VIA4, gate_x, minus.y, gate)
    square(cell, METAL4, gate_x, minus.y, 0.5)
    vwire(cell, gate_x, GATE_WIRE - 0.25, minus.y + 0.25, width=0.5, net=gate)
    via(cell, VIA3, gate_x, GATE_WIRE, gate)
    hwire(cell, gate_x - 0.25, end, GATE_WIRE, net=gate)

    # rsil ends: Metal2 down to their wires
    for terminal, wire in zip(ends, (GATE_WIRE, BIAS_WIRE)):
        x_end = snap((terminal.low + terminal.high) / 2)
        square(cell, VIA1, x_end, terminal.y, VIA)
        rect(cell, METAL2, x_end - 0.15, wire - 0.2, x_end + 0.15, terminal.y + 0.15)
        square(cell, VIA2, x_end, wire, VIA)
        METAL.cuts(terminal.net, VIA1, 1, terminal.carries)
        METAL.strap(terminal.net, *terminal.bar, terminal.carries)
        METAL.strap(terminal.net, METAL2, 0.30, terminal.carries)
        METAL.cuts(terminal.net, VIA2, 1, terminal.carries)
    x_bias = snap((ends[1].low + ends[1].high) / 2)
    hwire(cell, x_bias - 0.25, end, BIAS_WIRE, net=bias)
    return cell, {"in": (plus.low, -3.10), "gate": (end, GATE_WIRE), "bias": (end, BIAS_WIRE)}


# DRAWING
def draw_mixer(folder, leaves, output):
    ports, instances = mixer_netlist(folder)
    library = gdstk.Library("allquiet_mixer", unit=1e-6, precision=1e-9)
    devices = Devices(library, ROOT / "build" / "layout" / "devices")
    top = library.new_cell("allquiet_mixer")
    METAL.reset()

    # blocks, each net of the mixer on its ports
    blocks, origins, nets_of = {}, {}, {}
    for instance, (cell, nets, _) in instances.items():
        if cell in BLOCKS:
            blocks[cell] = Block(library, leaves / f"{cell}.gds", cell)
            nets_of[cell] = nets
            METAL.block(instance, cell, nets)
    missing = [name for name in BLOCKS if name not in blocks]
    if missing:
        raise LayoutError(f"mixer.sp places no {', '.join(missing)}")
    core = blocks["core"]
    origins["core"] = (0.0, 0.0)

    def placed(name):
        box, (dx, dy) = blocks[name].box, origins[name]
        return box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy

    # lower lanes beside the core
    half = max(-core.box[0], core.box[2])
    lower_x = {(side, net): snap(sign * (half + LANE_CLEAR + index * LANE_PITCH))
               for side, sign in (("left", -1), ("right", +1)) for index, net in enumerate(LANES[side])}
    column_edge = half + LANE_CLEAR + max(map(len, LANES.values())) * LANE_PITCH + COLUMN_GAP
    lane_points = {}

    # couplers
    gate_y = core.port(next(port for port, net in nets_of["core"].items() if net == "gate_p"))[1]
    lo_tabs = {"left": [], "right": []}
    rf_tabs, coupler_wires = {}, []
    coupler_top = 0.0
    for instance, (column, bottom) in COUPLERS.items():
        cell_name, nets, given = instances[instance]
        if cell_name != "coupler":
            raise LayoutError(f"{instance} is no coupler")
        capacitor, resistor = coupler_devices(folder, nets, given)
        capacitor["key"], resistor["key"] = f"{instance}.xcap", f"{instance}.xres"
        resistor["path"] = f"{instance}.{resistor['name']}"
        cell, points = draw_coupler(library, devices, instance, capacitor, resistor)
        origin_y = snap(gate_y - GATE_WIRE) if bottom is None else snap(bottom - BIAS_WIRE + 0.5)
        width = points["gate"][0]
        if column == "left":
            origin_x = snap(-column_edge - width)
            top.add(gdstk.Reference(cell, (origin_x, origin_y)))
            place = lambda point: (origin_x + point[0], origin_y + point[1])  # noqa: E731
        else:
            origin_x = snap(column_edge + width)
            top.add(gdstk.Reference(cell, (origin_x, origin_y), x_reflection=True, rotation=math.pi))
            place = lambda point: (origin_x - point[0], origin_y + point[1])  # noqa: E731
        (_, _), (_, cell_top) = cell.bounding_box()
        coupler_top = max(coupler_top, origin_y + cell_top)
        for role in ("gate", "bias"):
            coupler_wires.append((column, nets[role], *place(points[role])))
        tab = place(points["in"])
        if nets["in"].startswith("rf"):
            rf_tabs[column] = (nets["in"], tab)
        else:
            lo_tabs[column].append((nets["in"], tab, place((0.0, 0.0))[0]))

    # The load and buffer and the reference are placed above the core and the columns, each
    # with its own axis (x = 0 of its frame) on the core's. A lane that reaches them steps out past the wider of the two in a
    # band of Metal3 jogs between.
    band = max(core.box[3], coupler_top) + BLOCK_GAP
    jogs = {side: [net for net in LANES[side] if net in UPPER] for side in LANES}
    uppers = {side: [net for net in LANES[side] if net in UPPER | UPPER_ONLY] for side in LANES}
    y = band + max(map(len, jogs.values())) * LANE_PITCH + BLOCK_GAP
    for name in ("load_buffer", "reference"):
        box = blocks[name].box
        origins[name] = (0.0, snap(y - box[1]))
        y += box[3] - box[1] + BLOCK_GAP
    for name, block in blocks.items():
        top.add(gdstk.Reference(block.cell, origins[name]))
    wide = max(max(-placed(name)[0], placed(name)[2]) for name in ("load_buffer", "reference"))
    upper_x = {(side, net): snap(sign * (max(wide, column_edge) + LANE_CLEAR + index * LANE_PITCH))
               for side, sign in (("left", -1), ("right", +1)) for index, net in enumerate(uppers[side])}
    for side in jogs:
        for index, net in enumerate(jogs[side]):
            y = snap(band + (index + 0.5) * LANE_PITCH)
            low, high = lower_x[(side, net)], upper_x[(side, net)]
            hwire(top, min(low, high) - WIRE / 2, max(low, high) + WIRE / 2, y, net=net)
            via(top, VIA3, low, y, net)
            via(top, VIA3, high, y, net)
            lane_points.setdefault(("lower", side, net), []).append(y)
            lane_points.setdefault(("upper", side, net), []).append(y)

    def to_lane(side, net, x, y):
        """A Metal3 wire from (x, y) to the net's lane, with its via."""
        level = "upper" if y > band else "lower"
        lane = (upper_x if level == "upper" else lower_x)[(side, net)]
        hwire(top, min(x, lane) - WIRE / 2, max(x, lane) + WIRE / 2, y, net=net)
        via(top, VIA3, lane, y, net)
        lane_points.setdefault((level, side, net), []).append(y)

    for column, net, x, y in coupler_wires:
        to_lane(column, net, x, y)

    # block exits; a supply leaves through its block's strap, as wide as that is
    supply_points, pin_points, wires = {}, {}, []
    instance_of = {cell: instance for instance, (cell, _, _) in instances.items()}
    for name, block in blocks.items():
        dx, dy = origins[name]
        port_of = {net: port for port, net in nets_of[name].items()}
        for net, sides in EXITS[name].items():
            if net not in port_of:
                raise LayoutError(f"{name} has no port on the net {net}")
            for side in (("left", "right") if sides == "both" else (sides,)):
                layer, x0, y0, x1, y1 = block.exit(port_of[net], side, widest=EXIT_MAX if net in SUPPLIES else WIRE)
                if layer != METAL3[0]:
                    raise LayoutError(f"{name}: port {port_of[net]} is labelled on layer {layer}, not Metal3")
                rect(top, METAL3, x0 + dx, y0 + dy, x1 + dx, y1 + dy)
                carries = [(instance_of[name], port_of[net], 1.0)]
                METAL.strap(net, METAL3, y1 - y0, carries)
                end = (x0 if side == "left" else x1) + dx
                y = (y0 + y1) / 2 + dy
                wires.append((side, net, y0 + dy, y1 + dy))
                if net in SUPPLIES:
                    supply_points.setdefault((net, side), []).append((end, y, y1 - y0, carries))
                elif (side, net) in lower_x:
                    to_lane(side, net, end, y)
                elif net in ("if_p", "if_n", "en"):
                    pin_points[net] = (end, y)
                else:
                    raise LayoutError(f"no lane for {net} on the {side}")

    # OUTLINE
    # From each side edge inwards: the pins, the trunks (vss on the left; vdd and vss on the
    # right), the jogs of the IF and en wires, and the LO line outside all blocks and lanes.
    (x0, y0), (x1, y1) = top.bounding_box()
    line_x = {"left": snap(x0 - SIDE_MARGIN - LINE / 2), "right": snap(x1 + SIDE_MARGIN + LINE / 2)}
    jogs_width = 3 * LANE_PITCH + 2 * SIDE_MARGIN
    edge = (snap(line_x["left"] - LINE / 2 - jogs_width - TRUNK - 2 - PIN), snap(y0 - PIN - SIDE_MARGIN),
            snap(line_x["right"] + LINE / 2 + jogs_width + 2 * TRUNK + 3 + PIN), snap(y1 + PIN + SIDE_MARGIN))

    # RF pins straight under their couplers' tabs
    for column, (net, (x, y)) in rf_tabs.items():
        centre = pin(top, net, "bottom", x, edge)
        vwire(top, x, centre[1], y + 0.5, width=LINE, layer=TOPMETAL1, net=net)

    # LO pins on the top edge; each line runs down outside every block and reaches the tabs of
    # its couplers from below
    for column, taps in lo_tabs.items():
        net, x_line = taps[0][0], line_x[column]
        centre = pin(top, net, "top", x_line, edge)
        lowest = min(tab[1][1] for tab in taps)
        vwire(top, x_line, lowest - 1.5 - LINE / 2, centre[1], width=LINE, layer=TOPMETAL1, net=net)
        for _, (x, y), _ in taps:
            hwire(top, min(x, x_line) - LINE / 2, max(x, x_line) + LINE / 2, y - 1.5, width=LINE, layer=TOPMETAL1, net=net)
            vwire(top, x, y - 1.5, y + 0.5, width=1.8, layer=TOPMETAL1, net=net)

    # vss shield band across each column, on Metal5 and TopMetal1
    shield_ends = []
    for sign in (-1, +1):
        inner, outer = sign * (column_edge - COLUMN_GAP), sign * (abs(edge[0 if sign < 0 else 2]) - PIN - 1.0)
        rect(top, METAL5, inner, SHIELD[0], outer, SHIELD[1])
        rect(top, TOPMETAL1, inner, SHIELD[0], outer, SHIELD[1])
        METAL.strap("vss", METAL5, SHIELD[1] - SHIELD[0])
        METAL.strap("vss", TOPMETAL1, SHIELD[1] - SHIELD[0])
        cuts(top, TOPVIA1, min(inner, outer), SHIELD[0], max(inner, outer), SHIELD[1], size=0.42, pitch=1.0, margin=0.5, net="vss")
        shield_ends.append(outer)

    # lanes drawn over all their points
    for (level, side, net), ys in lane_points.items():
        if len(ys) > 1:
            x = (upper_x if level == "upper" else lower_x)[(side, net)]
            vwire(top, x, min(ys) - WIRE / 2, max(ys) + WIRE / 2, net=net)
    lonely = [f"{net} ({level}, {side})" for (level, side, net), ys in lane_points.items() if len(ys) < 2]
    if lonely:
        raise LayoutError(f"lanes with one end only: {', '.join(lonely)}")

    # SUPPLY TRUNKS
    # vdd on the right, vss on both sides and joined below the blocks; the bands reach the
    # vss trunks
    trunk_x = {("vss", "right"): snap(edge[2] - PIN - 2 - TRUNK / 2), ("vdd", "right"): snap(edge[2] - PIN - 3 - 1.5 * TRUNK),
               ("vss", "left"): snap(edge[0] + PIN + 2 + TRUNK / 2)}
    levels = {key: [point[1] for point in points] for key, points in supply_points.items()}
    reach = {key: max(point[1] + max(point[2], BRANCH) / 2 for point in points) + 0.5 for key, points in supply_points.items()}
    levels[("vss", "right")].append(sum(SHIELD) / 2)
    levels[("vss", "left")].append(sum(SHIELD) / 2)
    bottom = snap(edge[1] + PIN + 2 + TRUNK / 2)
    for key, x in trunk_x.items():
        for end, y, width, carries in supply_points.get(key, []):
            # a branch is kept to its strap's width where another wire passes close by
            if width < BRANCH and not any(side == key[1] and net != key[0] and abs(middle - y) < BRANCH / 2 + 0.6
                                          for side, net, low, high in wires for middle in ((low + high) / 2,)):
                width = BRANCH
            rect(top, METAL3, min(end, x - TRUNK / 2), y - width / 2, max(end, x + TRUNK / 2), y + width / 2)
            METAL.strap(key[0], METAL3, width, carries)
            cuts(top, VIA3, x - TRUNK / 2, y - width / 2, x + TRUNK / 2, y + width / 2, net=key[0], carries=carries)
        if key[0] == "vss":
            cuts(top, VIA4, x - TRUNK / 2, SHIELD[0], x + TRUNK / 2, SHIELD[1], net="vss")
    rect(top, METAL5, shield_ends[1], SHIELD[0], trunk_x[("vss", "right")] + TRUNK / 2, SHIELD[1])
    rect(top, METAL5, shield_ends[0], SHIELD[0], trunk_x[("vss", "left")] - TRUNK / 2, SHIELD[1])
    vwire(top, trunk_x[("vss", "left")], bottom - TRUNK / 2, max(reach[("vss", "left")], SHIELD[1] + 0.5), width=TRUNK, net="vss")
    hwire(top, trunk_x[("vss", "left")] - TRUNK / 2, trunk_x[("vss", "right")] + TRUNK / 2, bottom, width=TRUNK, layer=METAL5, net="vss")
    for side in ("left", "right"):
        x = trunk_x[("vss", side)]
        cuts(top, VIA4, x - TRUNK / 2, bottom - TRUNK / 2, x + TRUNK / 2, bottom + TRUNK / 2, net="vss")

    # pins on the right and left edges, each at its net's own level where the pins leave room
    right = spaced({"vss": max(levels[("vss", "right")]), "vdd": max(levels[("vdd", "right")]), "en": pin_points["en"][1]})
    left = spaced({net: pin_points[net][1] for net in ("if_p", "if_n")})
    for net in ("vdd", "vss"):
        y, x = right[net], trunk_x[(net, "right")]
        centre = pin(top, net, "right", y, edge)
        low = bottom - TRUNK / 2 if net == "vss" else min(levels[(net, "right")]) - BRANCH
        vwire(top, x, low, y + BRANCH, width=TRUNK, layer=METAL4, net=net)
        supply_climb(top, net, x, centre)

    # en and IF: from the exit to a jog beside the pins, then along the pin's level
    for index, (net, side, level) in enumerate([("en", "right", right["en"]), ("if_p", "left", left["if_p"]),
                                                ("if_n", "left", left["if_n"])]):
        x, y = pin_points[net]
        centre = pin(top, net, side, level, edge)
        if side == "right":
            jog = snap(trunk_x[("vdd", "right")] - TRUNK / 2 - 2 - index * LANE_PITCH)
        else:
            jog = snap(trunk_x[("vss", "left")] + TRUNK / 2 + 2 + index * LANE_PITCH)
        hwire(top, min(x, jog) - 0.5, max(x, jog) + 0.5, y, net=net)
        via(top, VIA3, jog, y, net)
        vwire(top, jog, min(y, level) - WIRE / 2, max(y, level) + WIRE / 2, net=net)
        via(top, VIA3, jog, level, net)
        hwire(top, min(jog, centre[0]) - 0.5, max(jog, centre[0]) + 0.5, level, net=net)
        up_to_top(top, centre[0], level, 3, net)

    # The IF wires pass under the lo_p line on their way to the left edge. A vss plate on
    # Metal5 between them, tied to the left trunk, keeps the LO off the IF.
    ys = [pin_points[net][1] for net in ("if_p", "if_n")]
    trunk = trunk_x[("vss", "left")]
    low, high = min(ys) - 2.0, max(ys) + 2.0
    rect(top, METAL5, trunk - TRUNK / 2, low, line_x["left"] + LINE / 2 + 1.0, high)
    cuts(top, VIA4, trunk - TRUNK / 2, low, trunk + TRUNK / 2, high, net="vss")
    if max(ys) + 2.0 > reach[("vss", "left")]:
        vwire(top, trunk, reach[("vss", "left")] - 1.0, high, width=TRUNK, net="vss")

    # lower left corner to the origin, as the LEF has it
    (x0, y0), _ = top.bounding_box()
    shift = (-snap(x0), -snap(y0))
    for polygon in top.polygons:
        polygon.translate(*shift)
    for reference in top.references:
        reference.origin = (reference.origin[0] + shift[0], reference.origin[1] + shift[1])
    for text in top.labels:
        text.origin = (text.origin[0] + shift[0], text.origin[1] + shift[1])
    boxes = {}
    for name in BLOCKS:
        bx0, by0, bx1, by1 = placed(name)
        boxes[name] = (bx0 + shift[0], by0 + shift[1], bx1 + shift[0], by1 + shift[1])

    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    METAL.write(metal_path(output), "allquiet_mixer")
    return top, boxes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--circuit", default=str(ROOT / "circuit"))
    parser.add_argument("--leaves", default=str(ROOT / "build" / "gds"), help="folder of core.gds, load_buffer.gds, reference.gds")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds" / "allquiet_mixer.gds"))
    args = parser.parse_args()
    try:
        top, boxes = draw_mixer(pathlib.Path(args.circuit), pathlib.Path(args.leaves), pathlib.Path(args.gds))
    except LayoutError as error:
        print(f"layout/mixer.py: {error}", file=sys.stderr)
        return 1
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"allquiet_mixer: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2, {args.gds}")
    for name, (bx0, by0, bx1, by1) in boxes.items():
        print(f"  {name}: {bx1 - bx0:.1f} x {by1 - by0:.1f} um, {(bx1 - bx0) * (by1 - by0):.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
