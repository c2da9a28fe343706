"""Drawing helpers that the layout scripts share: kit PCells made one at a time, MOS units with
their bars, taps and wells, folded rsil, cap_cmim with their plate tabs, via stacks, rows of
common-centroid groups and port labels."""
import argparse
import json
import math
import os
import pathlib
import subprocess
import sys

import gdstk

from netlist import LayoutError

ROOT = pathlib.Path(__file__).resolve().parent.parent

# LAYERS
ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1, NWELL, PSD = (125, 0), (126, 0), (31, 0), (14, 0)
METAL3_PIN, METAL3_TEXT = (30, 2), (30, 25)


# RULES AND PITCHES (um)
VIA = 0.19
CONT_SIZE = 0.16       # Cnt.a
CONT_SPACE = 0.18      # Cnt.b
STRAP = 0.30            # width of stubs, tracks and risers
UNIT_GAP = 0.60
GROUP_GAP = {"nmos": 4.0, "pmos": 4.0, "rsil": 2.0, "cmim": 3.0}
M2_SPACE = 0.26
GRID = 0.005
SEGMENT_MAX = 45.0      # longest rsil segment that a row holds
WING = 0.60             # Metal1 reach beside an rsil end pad


# UNITS
def split_units(item, units):
    """Finger count and finger width of one unit; fails where the fingers do not split."""
    if item["ng"] % units:
        raise LayoutError(f"{item['key']}: ng={item['ng']} does not split into {units} units")
    finger = item["w"] / item["ng"]

    # The PCell draws no contacts on a finger under 0.3 um that is off the 10 nm grid.
    if finger < 0.3 and abs(finger / 0.01 - round(finger / 0.01)) > 1e-6:
        raise LayoutError(f"{item['key']}: finger width {finger:.4f} um is under 0.3 um and off the 10 nm grid")
    return item["ng"] // units, finger


def centroid_order(names, units):
    """A B .. B A, repeated; a single unit stands alone."""
    if units == 1:
        if len(names) != 1:
            raise LayoutError(f"{', '.join(names)}: a group of several devices needs an even unit count")
        return list(names)
    if units % 2:
        raise LayoutError(f"{', '.join(names)}: {units} units do not make a common-centroid array")
    return (list(names) + list(reversed(names))) * (units // 2)


def microns(number):
    text = f"{number:.4f}".rstrip("0").rstrip(".")
    return f"{text}u"


class Devices:
    """Device cells made by the kit's PCells, one $PYTHON_EXE run each, cached under build/layout/devices."""

    def __init__(self, library, folder):
        self.library, self.folder, self.cells = library, folder, {}
        folder.mkdir(parents=True, exist_ok=True)

    def get(self, pcell, **params):
        label = "_".join(f"{key}{params[key]}" for key in sorted(params)).replace(".", "p")
        name = f"{pcell}_{label}"
        if name in self.cells:
            return self.cells[name]
        path = self.folder / f"{name}.gds"
        if not path.exists():
            python = os.environ.get("PYTHON_EXE")
            if not python:
                raise LayoutError("PYTHON_EXE (a Python with the klayout module) is not set")
            # The kit's PCell library writes preprocessed modules under fixed names in the
            # temporary folder, so layout runs of two checkouts on one machine race there.
            scratch = self.folder / "tmp"
            scratch.mkdir(exist_ok=True)
            env = dict(os.environ, KLAYOUT_PATH=str(pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"),
                       TMPDIR=str(scratch))
            command = [python, str(ROOT / "layout" / "device.py"), pcell, str(path)]
            command += [f"{key}={params[key]}" for key in sorted(params)]
            result = subprocess.run(command, capture_output=True, text=True, env=env)
            if result.returncode or not path.exists():
                raise LayoutError(f"PCell {pcell} {params} failed:\n{result.stdout}{result.stderr}")
        cells = gdstk.read_gds(str(path)).cells
        if len(cells) != 1:
            raise LayoutError(f"{path} holds {len(cells)} cells")
        cell = cells[0]
        self.library.add(cell)
        self.cells[name] = cell
        return cell


def boxes(cell, layer):
    """Bounding boxes of a cell's shapes on one layer, duplicates removed."""
    found = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(found)


def extent(cell, layer):
    found = boxes(cell, layer)
    if not found:
        raise LayoutError(f"{cell.name} has nothing on layer {layer}")
    return (min(b[0] for b in found), min(b[1] for b in found), max(b[2] for b in found), max(b[3] for b in found))


def snap(number):
    return round(round(number / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class Terminal:
    """Where a stub leaves a row: its net, direction, start and the span its x may take."""

    def __init__(self, net, direction, y, low, high, start_layer, carries=(), bar=None):
        self.net, self.direction, self.y = net, direction, y
        self.low, self.high, self.start_layer = low, high, start_layer
        self.carries = tuple(carries)   # (device, terminal, share) whose DC passes here
        self.bar = bar                  # (layer, width) of the strap that the stubs land on


# METAL RECORD
# Each drawing helper records, for the net of every strap and cut array it draws, the narrowest
# strap on each metal and the smallest array on each cut layer. A path is a net and what bounds
# its current: the whole net in the cell (carries None), or terminals of devices (device path,
# terminal, share of that terminal's current). tools/metal_currents.py reads the record.
LAYER_NAMES = {METAL1: "Metal1", METAL2: "Metal2", METAL3: "Metal3", METAL4: "Metal4", METAL5: "Metal5",
               TOPMETAL1: "TopMetal1", (134, 0): "TopMetal2", CONT: "Cont", VIA1: "Via1", VIA2: "Via2",
               VIA3: "Via3", VIA4: "Via4", TOPVIA1: "TopVia1", (133, 0): "TopVia2"}


class MetalRecord:
    def __init__(self):
        self.reset()

    def reset(self):
        self.paths, self.devices, self.blocks = {}, {}, {}

    def _path(self, net, carries):
        if not net:
            raise LayoutError("a strap or cut array is drawn without its net")
        scope = None if carries is None else [[device, terminal, round(share, 6)] for device, terminal, share in carries]
        key = (net, json.dumps(scope))
        return self.paths.setdefault(key, {"net": net, "carries": scope, "straps": {}, "cuts": {}})

    def device(self, path, nets):
        """A device's DC terminals and their nets in this cell."""
        self.devices.setdefault(path, {}).update(nets)

    def block(self, instance, cell, nets):
        """A drawn block placed whole: its ports and the nets of this cell on them."""
        self.blocks[instance] = {"cell": cell, "nets": dict(nets)}

    def strap(self, net, layer, width, carries=None):
        if carries is not None and not carries:
            return
        straps = self._path(net, carries)["straps"]
        name = LAYER_NAMES[layer]
        straps[name] = round(min(straps.get(name, width), width), 4)

    def cuts(self, net, layer, count, carries=None):
        if carries is not None and not carries:
            return
        cuts = self._path(net, carries)["cuts"]
        name = LAYER_NAMES[layer]
        cuts[name] = min(cuts.get(name, count), count)

    def write(self, path, cell):
        record = {"cell": cell, "devices": self.devices, "blocks": self.blocks,
                  "paths": sorted(self.paths.values(), key=lambda item: (item["net"], json.dumps(item["carries"])))}
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(record, indent=1) + "\n")


METAL = MetalRecord()


def metal_path(gds):
    return gds.with_name(f"{gds.stem}.metal.json")


def contact_count(box):
    """Minimum contacts that a drawn contact stands for: one for a square, and for a bar (the
    rsil PCell's heads) the row of minimum contacts at the minimum pitch that it replaces."""
    length = max(box[2] - box[0], box[3] - box[1])
    return max(1, math.floor((length + CONT_SPACE) / (CONT_SIZE + CONT_SPACE) + 1e-6))


def contacts_in(cell, x0, x1, y0=None, y1=None):
    """Contacts of a device cell inside an x span (and a y span, where given), in minimum contacts."""
    return sum(contact_count(b) for b in boxes(cell, CONT) if b[0] >= x0 - 1e-3 and b[2] <= x1 + 1e-3
               and (y0 is None or (b[1] >= y0 - 1e-3 and b[3] <= y1 + 1e-3)))


def record_resistor(row, item, terminals):
    """Record an rsil's end pads as drawn: the wing beside each pad and the pad's contacts."""
    cell = row.references[-1].cell
    dx = row.references[-1].origin[0]
    path = item.get("path", item["key"])
    members = item.get("members")
    if members:
        # a chain drawn as one PCell ends on its first segment's terminal 1 and its last one's 2
        scope = path.rsplit(".", 1)[0] + "." if "." in path else ""
        ends = [(scope + members[0]["name"], "1"), (scope + members[-1]["name"], "2")]
    else:
        ends = [(path, name) for name in item.get("ends", ("1", "2"))]
    for (device, name), net in zip(ends, item["nets"]):
        METAL.device(device, {name: net})
    for terminal, (device, name) in zip(terminals, ends):
        carries = [(device, name, 1.0)]
        terminal.carries = tuple(carries)
        centre = (terminal.low + terminal.high) / 2 - dx
        pads = [b for b in boxes(cell, METAL1) if b[0] <= centre <= b[2] and b[1] <= terminal.y <= b[3]]
        if not pads:
            raise LayoutError(f"{item['key']}: no end pad under terminal {name}")
        pad = min(pads, key=lambda b: b[2] - b[0])
        terminal.bar = (METAL1, round(pad[3] - pad[1], 4))
        count = contacts_in(cell, pad[0], pad[2], pad[1], pad[3])
        if not count:
            raise LayoutError(f"{item['key']}: no contact in the end pad of terminal {name}")
        METAL.cuts(terminal.net, CONT, count, carries)


# MOS UNITS
def draw_mos(row, cell, x, nets, inner, dummy_net=None, wing=0.0, path=None, share=1.0, source_strip=None):
    """Place one MOS unit with its left active edge at x and draw its bars; return its terminals,
    the span of its gate bar and its strips.

    Gates are joined by a poly bar above the active area, the source strips by a Metal1 bar below
    it and the drain strips by a Metal2 bar across the middle. inner names the terminal on the
    strips between gates. A dummy has every strip and its gate on dummy_net. A unit alone in its
    piece gets wings on its gate and drain bars, so that its two upward straps fit side by side.
    source_strip widens the source strips to that width (um) with Metal1 over them.
    """
    ax0, ay0, ax1, ay1 = extent(cell, ACTIV)
    dx = x - ax0
    row.add(gdstk.Reference(cell, (snap(dx), 0)))
    height = ay1 - ay0
    strips = [b for b in boxes(cell, METAL1) if abs((b[3] - b[1]) - height) < 1e-3]
    strip_bottom = 0
    if not strips:
        # A finger under 0.3 um gets dogbone contact pads, whose Metal1 stops short of the pad's edges.
        strips = [b for b in boxes(cell, METAL1) if height - 0.05 < b[3] - b[1] <= height]
        strip_bottom = min((b[1] for b in strips), default=0)
    gates = [b for b in boxes(cell, GATPOLY) if b[1] < ay0 and b[3] > ay1]
    if len(strips) != len(gates) + 1:
        raise LayoutError(f"{cell.name}: {len(strips)} strips for {len(gates)} gates")
    strips = [(b[0] + dx, b[2] + dx) for b in strips]
    gates = [(b[0] + dx, b[2] + dx) for b in gates]
    top = ay1

    # gate bar
    # Over an active area under 0.36 um the gate bar is lifted, to keep its strap clear of the drain's Metal2.
    if height < 0.36:
        top += 0.05
    poly0, poly1 = gates[0][0] - 0.10, gates[-1][1] + 0.10
    rect(row, GATPOLY, poly0, ay1 + 0.10, poly1, top + 0.50)
    for g0, g1 in gates:
        square(row, CONT, (g0 + g1) / 2, top + 0.30, 0.16)
    terminals = []

    if dummy_net is not None:
        rect(row, METAL1, min(poly0, strips[0][0]), top + 0.20, max(poly1, strips[-1][1]), top + 0.46)
        for s0, s1 in strips:
            rect(row, METAL1, s0, top, s1, top + 0.20)
        return terminals, (poly0, poly1), strips
    rect(row, METAL1, poly0 - wing, top + 0.20, poly1 + wing, top + 0.46)

    inner_strips = strips[1::2]
    outer_strips = strips[0::2]
    source = inner_strips if inner == "s" else outer_strips
    drain = outer_strips if inner == "s" else inner_strips

    # DC record: a strip carries the fingers on either side of it
    METAL.device(path, {"d": nets["d"], "s": nets["s"]})
    carried = {"s": [(path, "s", share)], "d": [(path, "d", share)]}

    def strip_share(strip, terminal):
        index = strips.index(strip)
        sides = (index > 0) + (index < len(gates))
        return [(path, terminal, share * sides / len(gates))]

    # source bar below the active area
    for s0, s1 in source:
        # A source strip carries all of its fingers' current at its foot, so a strip of a unit
        # that carries much is widened over its whole length.
        w0, w1 = s0, s1
        if source_strip:
            w0, w1 = (s0 + s1 - source_strip) / 2, (s0 + s1 + source_strip) / 2
            rect(row, METAL1, w0, strip_bottom, w1, ay1)
        rect(row, METAL1, w0, -0.30, w1, strip_bottom)
        METAL.strap(nets["s"], METAL1, w1 - w0, strip_share((s0, s1), "s"))
        METAL.cuts(nets["s"], CONT, contacts_in(cell, s0 - dx, s1 - dx, ay0, ay1), strip_share((s0, s1), "s"))
    bar0, bar1 = source[0][0], source[-1][1]
    if bar1 - bar0 < 0.6:
        bar0, bar1 = (bar0 + bar1) / 2 - 0.3, (bar0 + bar1) / 2 + 0.3
    rect(row, METAL1, bar0, -0.56, bar1, -0.30)
    terminals.append(Terminal(nets["s"], -1, -0.43, bar0 + 0.15, bar1 - 0.15, 1, carried["s"], (METAL1, 0.26)))

    # drain bar across the middle
    middle = height / 2
    for s0, s1 in drain:
        centre = (s0 + s1) / 2
        rect(row, METAL1, centre - 0.105, middle - 0.145, centre + 0.105, middle + 0.145)
        square(row, VIA1, centre, middle, VIA)
        # the via sits at the strip's middle, so each half of the strip carries half its current
        METAL.strap(nets["d"], METAL1, s1 - s0, [(device, name, part / 2) for device, name, part in strip_share((s0, s1), "d")])
        METAL.cuts(nets["d"], CONT, contacts_in(cell, s0 - dx, s1 - dx, ay0, ay1), strip_share((s0, s1), "d"))
        METAL.cuts(nets["d"], VIA1, 1, strip_share((s0, s1), "d"))

        # The pad of a short strip is widened away from the gate to the Metal1 minimum area.
        if height < 0.45:
            if (s0, s1) == strips[-1]:
                rect(row, METAL1, centre - 0.105, middle - 0.145, centre + 0.215, middle + 0.145)
            elif (s0, s1) == strips[0]:
                rect(row, METAL1, centre - 0.215, middle - 0.145, centre + 0.105, middle + 0.145)
            else:
                raise LayoutError(f"{cell.name}: an inner drain strip under 0.45 um is under the Metal1 minimum area")
    bar0 = min((drain[0][0] + drain[0][1]) / 2 - 0.15, poly0 - wing)
    bar1 = max((drain[-1][0] + drain[-1][1]) / 2 + 0.15, poly1 + wing)
    rect(row, METAL2, bar0, middle - 0.15, bar1, middle + 0.15)
    terminals.append(Terminal(nets["d"], +1, middle, bar0 + 0.15, bar1 - 0.15, 2, carried["d"], (METAL2, 0.30)))
    terminals.append(Terminal(nets["g"], +1, top + 0.33, poly0 - wing + 0.20, poly1 + wing - 0.20, 1))
    return terminals, (poly0, poly1), strips


def draw_piece(row, devices, pattern, x, kind, tap_net, dummy):
    """One contiguous run of MOS units with its dummies, its tap strip and, for PMOS, its well."""
    terminals, units = [], []
    for entry in pattern:
        if entry == "dummy":
            cell = devices.get(kind, w=microns(snap(dummy[1])), l=microns(dummy[0]["l"]), ng="1")
            found, span, strips = draw_mos(row, cell, x, None, None, dummy_net=tap_net)
            units.append(("dummy", span, strips, dummy[1]))
        else:
            item, fingers, finger = entry
            cell = devices.get(kind, w=microns(fingers * finger), l=microns(item["l"]), ng=str(fingers))
            nets = dict(zip("dgsb", item["nets"]))
            if nets["b"] != tap_net:
                raise LayoutError(f"{item['key']}: body {nets['b']} differs from its group's tap {tap_net}")
            wing = 1.0 if len(pattern) == 1 else 0.0
            found, span, strips = draw_mos(row, cell, x, nets, item["inner"], wing=wing,
                                           path=item.get("path", item["key"]), share=fingers / item["ng"],
                                           source_strip=item.get("source_strip"))
            terminals += found
            units.append(("device", span, strips, drawn_height(cell, finger), nets, found))
        x = span[1] + UNIT_GAP + 0.10
    x0 = min(unit[1][0] for unit in units)
    x1 = max(unit[1][1] for unit in units)
    tallest = max(unit[3] for unit in units)

    # tap strip below the sources where they share the tap's net, else above the gates
    below = all(unit[0] == "dummy" or unit[4]["s"] == tap_net for unit in units)
    width = snap(max(x1 - x0, 1.2))  # the nBuLay of an ntap1 is 1 um wide at least
    tap_cell = devices.get("ptap1" if kind == "nmos" else "ntap1", w=microns(width),
                           l="0.78u" if kind == "nmos" else "1u")
    tx0, ty0, tx1, ty1 = extent(tap_cell, ACTIV)
    x0, x1 = (x0 + x1 - width) / 2, (x0 + x1 + width) / 2
    metal = extent(tap_cell, METAL1)
    if below:
        tap_y = -1.10 - (ty1 - ty0) - ty0
    else:
        tap_y = tallest + 0.90 - ty0
    row.add(gdstk.Reference(tap_cell, (snap(x0 - tx0), snap(tap_y))))
    metal_y0, metal_y1 = metal[1] + tap_y, metal[3] + tap_y
    if below:
        for unit in units:
            if unit[0] == "device":
                rect(row, METAL1, unit[1][0], metal_y1 - 0.10, unit[1][1], -0.30)

                # the source bar lies in this sheet, so its stubs land on the sheet's height
                for terminal in unit[5]:
                    if terminal.direction < 0:
                        terminal.bar = (METAL1, round(-0.30 - (metal_y1 - 0.10), 4))
            else:
                rect(row, METAL1, unit[2][0][0], metal_y1 - 0.10, unit[2][-1][1], 0.10)
    else:
        for unit in units:
            if unit[0] == "dummy":
                rect(row, METAL1, unit[1][0], unit[3] + 0.30, unit[1][1], metal_y0 + 0.10)
        terminals.append(Terminal(tap_net, +1, (metal_y0 + metal_y1) / 2, x0 + 0.3, x1 - 0.3, 1))
    if kind == "pmos":
        # one pSD over the whole piece, because the gaps between units' own pSD are notches
        rect(row, PSD, units[0][2][0][0] - 0.25, -0.30, units[-1][2][-1][1] + 0.25, tallest + 0.30)
        low = min(tap_y + ty0, -0.30) - 0.60
        high = max(tallest + 0.60, tap_y + ty1 + 0.60 if not below else 0)
        rect(row, NWELL, x0 - 0.60, low, x1 + 0.60, high)
    return terminals, x1


# PASSIVES
def segment_length(item):
    """The drawn length of each segment of an rsil item; fails where the PCell cannot draw it as given."""
    piece = item["l"]
    if piece > SEGMENT_MAX + 1e-9:
        raise LayoutError(f"{item['key']}: an rsil segment of l={piece:g} um is longer than {SEGMENT_MAX:g} um; "
                          "write it in the schematic as a chain of segments")
    if abs(piece / 0.01 - round(piece / 0.01)) > 1e-6:
        raise LayoutError(f"{item['key']}: rsil l={piece:g} um is off the 10 nm grid")
    return round(piece, 3)


def draw_resistor(row, devices, item, x):
    """An rsil, or a chain of them (item["segments"]) folded by its PCell into series segments of
    the schematic's length; terminal 1 is the first segment's foot."""
    count, piece = item.get("segments", 1), segment_length(item)
    params = {"w": microns(item["w"]), "l": microns(piece)}
    if count > 1:
        params.update(NumberOfSegments=str(count), SegmentConnection="Serial")
    cell = devices.get("rsil", **params)
    bodies = sorted(boxes(cell, (24, 0)))
    if len(bodies) != count:
        raise LayoutError(f"{item['key']}: the PCell drew {len(bodies)} segments for {count}")
    dx = x - bodies[0][0]
    row.add(gdstk.Reference(cell, (snap(dx), 0)))
    pads = [b for b in boxes(cell, METAL1) if b[2] - b[0] < 2 * item["w"]]
    first = [b for b in pads if b[0] >= bodies[0][0] - 0.1 and b[2] <= bodies[0][2] + 0.1 and b[3] < 0]
    last_top = count % 2 == 1
    last = [b for b in pads if b[0] >= bodies[-1][0] - 0.1 and b[2] <= bodies[-1][2] + 0.1
            and (b[1] > bodies[-1][3] if last_top else b[3] < 0)]
    if len(first) != 1 or len(last) != 1:
        raise LayoutError(f"{item['key']}: cannot find the end pads of the rsil")

    # Metal1 wings on the end pads let the straps step aside from their neighbours
    terminals = []
    for net, pad in ((item["nets"][0], first[0]), (item["nets"][1], last[0])):
        centre = (pad[0] + pad[2]) / 2 + dx
        rect(row, METAL1, centre - WING, pad[1], centre + WING, pad[3])
        direction = +1 if pad[1] > 0 else -1
        terminals.append(Terminal(net, direction, (pad[1] + pad[3]) / 2, centre - WING + 0.15, centre + WING - 0.15, 1))
    (cx0, _), (cx1, _) = cell.bounding_box()
    return terminals, cx1 + dx


def stack(row, x, y):
    """Vias and pads from Metal2 up to Metal5 at one point."""
    square(row, VIA2, x, y, VIA)
    square(row, METAL3, x, y, 0.40)
    square(row, VIA3, x, y, VIA)
    square(row, METAL4, x, y, 0.40)
    square(row, VIA4, x, y, VIA)


def draw_capacitor(row, devices, item, x):
    cell = devices.get("cmim", w=microns(item["w"]), l=microns(item["l"]))
    mx0, my0, mx1, my1 = extent(cell, (36, 0))
    (cx0, _), (cx1, _) = cell.bounding_box()
    dx = x - cx0
    row.add(gdstk.Reference(cell, (snap(dx), 0)))
    left, right, bottom = mx0 + dx, mx1 + dx, my0

    # top plate: a TopMetal1 tab down to a Metal5 island under the Metal5 plate's edge
    # The tab reaches 5 um into the plate, because Magic joins a shallower tab to the plate's
    # TopMetal1 but not to the top plate under it.
    centre = snap((left + right) / 2)
    rect(row, TOPMETAL1, centre - 0.90, bottom - 3.10, centre + 0.90, bottom + min(5.0, (my1 - my0) / 2))
    square(row, TOPVIA1, centre, bottom - 2.47, 0.42)
    square(row, METAL5, centre, bottom - 2.47, 0.70)

    # bottom plate, from the Metal5 margin below the MIM
    minus_y = bottom - 0.30
    terminals = [Terminal(item["nets"][0], -1, bottom - 2.47, centre, centre, 5),
                 Terminal(item["nets"][1], -1, minus_y, left + 0.5, centre - 2.0, 5)]
    return terminals, cx1 + dx


# ROWS
def rows_of(placement, devices_by_key):
    """Rows of a placement table in drawing order: each a list of groups, each group a list of
    devices. The table maps a device key to (row, group, units, strips between the gates)."""
    rows = {}
    for key, (row, group, units, inner) in placement.items():
        if key not in devices_by_key:
            raise LayoutError(f"the placement lists {key}, which the netlist no longer has")
        item = devices_by_key[key]
        item["units"], item["inner"] = units, inner
        rows.setdefault(row, {}).setdefault(group, []).append(item)
    unplaced = sorted(set(devices_by_key) - set(placement))
    if unplaced:
        raise LayoutError(f"no placement for {', '.join(unplaced)}")
    return rows


def draw_row(library, devices, name, groups):
    """One row cell named name: its groups laid out from the axis outwards; returns the cell
    centred on the axis, its terminals and its height."""
    pieces = []
    for group, members in groups.items():
        kinds = {item["kind"] for item in members}
        if len(kinds) != 1:
            raise LayoutError(f"group {group} mixes {', '.join(sorted(kinds))}")
        kind = kinds.pop()
        if kind in ("nmos", "pmos"):
            units = {item["units"] for item in members}
            if len(units) != 1:
                raise LayoutError(f"group {group}: its devices have different unit counts")
            units = units.pop()
            split = {item["key"]: split_units(item, units) for item in members}
            fingers = {finger for _, finger in split.values()}
            by_name = {item["key"]: item for item in members}
            order = [(by_name[key], *split[key]) for key in centroid_order(list(by_name), units)]
            bodies = {item["nets"][3] for item in members}
            if len(bodies) != 1:
                raise LayoutError(f"group {group}: devices on different bodies share a well")
            entries = order
            if len(order) > 1:
                entries = ["dummy"] + order + ["dummy"]
            piece = {"kind": kind, "entries": entries, "tap": bodies.pop(),
                     "dummy": (members[0], max(fingers))}
        else:
            entries = members
            piece = {"kind": kind, "entries": entries}
        if not pieces or len(entries) % 2:
            pieces.append(piece)
        else:
            half = len(entries) // 2
            pieces.insert(0, dict(piece, entries=entries[:half]))
            pieces.append(dict(piece, entries=entries[half:]))

    # a passive group is laid as one piece an item, GROUP_GAP[kind] apart, as draw_pieces does
    laid = []
    for piece in pieces:
        if piece["kind"] in ("nmos", "pmos"):
            laid.append(piece)
        else:
            laid += [{"kind": piece["kind"], "item": item} for item in piece["entries"]]
    return draw_pieces(library, devices, name, laid)


def label(cell, pin_layer, text_layer, net, x0, y0, x1, y1):
    """A port: its pin shape over the strap and its text at the centre."""
    rect(cell, pin_layer, x0, y0, x1, y1)
    cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=text_layer[0], texttype=text_layer[1]))


# STRAPS
TRACK_PITCH = 0.80
CHANNEL_MARGIN = 0.60
RISER_PITCH = 1.0
STUB_PITCH = 4.0        # a wide net gets one stub for every this much of a terminal's span
VIA_PITCH = 0.50        # Via1 to Via4: 0.19 um square, 0.29 um apart in arrays over 3 x 3 (V3.b1)


def candidates(stub):
    """x positions inside a stub's span on the grid, nearest its centre first."""
    terminal = stub["terminal"]
    low, high = snap(terminal.low), snap(terminal.high)
    if high < low:
        high = low = snap((terminal.low + terminal.high) / 2)
    centre = snap((low + high) / 2)
    steps = int(round((high - low) / GRID)) + 1
    return sorted((snap(low + index * GRID) for index in range(steps)), key=lambda c: abs(c - centre))


def clear(stub, x, placed):
    """Whether a stub at x keeps its spacing to every placed stub (two of one net may share an x)."""
    return all(abs(other["x"] - x) >= STRAP + M2_SPACE
               or (other["net"] == stub["net"] and other["x"] == x)
               or other["y1"] + M2_SPACE <= stub["y0"] or stub["y1"] + M2_SPACE <= other["y0"]
               for other in placed if other is not stub)


def choose_x(stubs):
    """Pick each stub's x inside its span; stubs keep their spacing unless two of one net share an x.

    Narrow spans go first, each at the free x nearest its centre. Where a stub finds no room,
    one stub in its way moves to another free x of its own span.
    """
    placed = []
    for stub in sorted(stubs, key=lambda item: item["terminal"].high - item["terminal"].low):
        options = candidates(stub)
        found = next((x for x in options if clear(stub, x, placed)), None)
        if found is None:
            for x in options:
                blocking = [other for other in placed if not clear(stub, x, [other])]
                if len(blocking) != 1:
                    continue
                other, old = blocking[0], blocking[0]["x"]
                stub["x"] = x
                move = next((new for new in candidates(other)
                             if clear(other, new, placed + [stub])), None)
                if move is not None:
                    other["x"], found = move, x
                    break
                other["x"] = old
        if found is None:
            low, high = snap(stub["terminal"].low), snap(stub["terminal"].high)
            raise LayoutError(f"no room for the strap of {stub['net']} between {low} and {high}")
        stub["x"] = found
        placed.append(stub)
    return placed


def split_terminal(terminal, pitch):
    """A terminal cut into pieces of about pitch along its span, one stub each.

    Each piece carries the share of the terminal's current that its own stretch of strips
    collects, because that current reaches the nearest stub.
    """
    count = max(1, int((terminal.high - terminal.low) // pitch) + 1)
    step = (terminal.high - terminal.low) / count
    carries = [(device, name, share / count) for device, name, share in terminal.carries]
    return [Terminal(terminal.net, terminal.direction, terminal.y, terminal.low + index * step,
                     terminal.low + (index + 1) * step, terminal.start_layer, carries, terminal.bar)
            for index in range(count)]


def via_array(cell, layer, x0, y0, x1, y1):
    """As many vias as fit in a box, 0.1 um inside its edges; returns their count."""
    columns = max(1, int((x1 - x0 - 0.2 - VIA) // VIA_PITCH) + 1)
    rows = max(1, int((y1 - y0 - 0.2 - VIA) // VIA_PITCH) + 1)
    xs = (x0 + x1) / 2 - (columns - 1) * VIA_PITCH / 2
    ys = (y0 + y1) / 2 - (rows - 1) * VIA_PITCH / 2
    for column in range(columns):
        for row in range(rows):
            square(cell, layer, xs + column * VIA_PITCH, ys + row * VIA_PITCH, VIA)
    return columns * rows


def draw_channels(top, rows, ports, quiet=(), widths=None, pitches=None):
    """Place the rows from the bottom up with a channel of Metal3 tracks below every row and above
    the last, draw a Metal2 stub from each terminal to its net's track, join the tracks of a net on
    several channels by a Metal4 riser left of everything, and label the ports on their first track.

    Each row is a dict with its cell, terminals, y0 and y1; its offset is set here. Tracks of the
    nets in quiet keep twice the pitch to their neighbours. widths gives a track and riser width
    for nets that carry current; their terminals get a stub every STUB_PITCH, or every
    pitches[net] where given.
    """
    widths, pitches = widths or {}, pitches or {}

    def width(net):
        return widths.get(net, STRAP)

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
                offset += TRACK_PITCH * (2 if net in quiet or order[position - 1] in quiet else 1)
                offset += (width(order[position - 1]) - STRAP) / 2 + (width(net) - STRAP) / 2
            offsets[net] = offset
        channel["offsets"] = offsets
        first = (width(order[0]) - STRAP) / 2 if order else 0.0
        last = (width(order[-1]) - STRAP) / 2 if order else 0.0
        channel["first"] = first
        channel["height"] = 2 * CHANNEL_MARGIN + offset + TRACK_PITCH + first + last

    y = 0.0
    for index, channel in enumerate(channels):
        channel["y0"] = y
        channel["tracks"] = {net: snap(y + CHANNEL_MARGIN + TRACK_PITCH / 2 + channel["first"] + offset)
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
            for whole in row["terminals"]:
                if whole.direction != direction:
                    continue
                # a tap carries no DC, so it keeps the usual stub pitch
                pitch = pitches.get(whole.net, STUB_PITCH) if whole.carries else STUB_PITCH
                pieces = split_terminal(whole, pitch) if whole.net in widths else [whole]
                for terminal in pieces:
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
            METAL.strap(terminal.net, METAL2, STRAP, terminal.carries)
            if terminal.bar:
                METAL.strap(terminal.net, *terminal.bar, terminal.carries)
            if terminal.start_layer == 1:
                square(top, VIA1, x, stub["start"], VIA)
                METAL.cuts(terminal.net, VIA1, 1, terminal.carries)
            elif terminal.start_layer == 5:
                stack(top, x, stub["start"])
                for layer in (VIA2, VIA3, VIA4):
                    METAL.cuts(terminal.net, layer, 1, terminal.carries)
            track = channel["tracks"][stub["net"]]
            square(top, VIA2, x, track, VIA)
            METAL.cuts(terminal.net, VIA2, 1, terminal.carries)
            tracks.setdefault(stub["net"], {}).setdefault(index, []).append(x)

    # risers for nets on several channels, left of everything
    (left, _), _ = top.bounding_box()
    risers = [net for net in tracks if len(tracks[net]) > 1]
    riser_x, x = {}, left - 1.5
    for position, net in enumerate(risers):
        if position:
            x -= RISER_PITCH + (width(risers[position - 1]) - STRAP) / 2 + (width(net) - STRAP) / 2
        else:
            x -= (width(net) - STRAP) / 2
        riser_x[net] = snap(x)
    for net, by_channel in tracks.items():
        half = width(net) / 2
        reach = max(0.25, half)
        for index, xs in by_channel.items():
            track = channels[index]["tracks"][net]
            x0, x1 = min(xs), max(xs)
            if net in riser_x:
                x0 = riser_x[net]
                if net in widths:
                    METAL.cuts(net, VIA3, via_array(top, VIA3, x0 - half, track - half, x0 + half, track + half))
                else:
                    square(top, VIA3, x0, track, VIA)
                    METAL.cuts(net, VIA3, 1)
            if x1 - x0 < 0.6:
                x1 = x0 + 0.6
            rect(top, METAL3, x0 - reach, track - half, x1 + 0.25, track + half)
            METAL.strap(net, METAL3, 2 * half)
        if net in riser_x:
            ys = [channels[index]["tracks"][net] for index in by_channel]
            rect(top, METAL4, riser_x[net] - half, min(ys) - reach, riser_x[net] + half, max(ys) + reach)
            METAL.strap(net, METAL4, 2 * half)

    # port labels on their first track
    for port in ports:
        if port not in tracks:
            raise LayoutError(f"port {port} has no strap in the layout")
        index = min(tracks[port])
        track = channels[index]["tracks"][port]
        x = snap(min(tracks[port][index]))
        label(top, METAL3_PIN, METAL3_TEXT, port, x - 0.15, track - STRAP / 2, x + 0.15, track + STRAP / 2)
    return channels, tracks


# SCRIPTS
def run_script(cell, draw_cell, circuit, description):
    """Command line of a layout script: draw_cell(circuit, gds) writes build/gds/CELL.gds."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--circuit", default=str(circuit))
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds" / f"{cell}.gds"))
    args = parser.parse_args()
    try:
        top = draw_cell(pathlib.Path(args.circuit), pathlib.Path(args.gds))
    except LayoutError as error:
        print(f"layout/{cell}.py: {error}", file=sys.stderr)
        return 1
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{cell}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {args.gds}")
    return 0


# NARROW FINGERS AND ROWS OF GIVEN PIECES
def drawn_height(cell, finger):
    """Height of a unit's active area: the finger width, or the dogbone pads of a narrow finger."""
    ax0, ay0, ax1, ay1 = extent(cell, ACTIV)
    return ay1 - ay0 if ay1 - ay0 > finger + 0.01 else finger


def draw_pieces(library, devices, name, pieces):
    """One row cell of pieces laid left to right as given; returns the cell centred on the axis,
    its terminals and its height. A MOS piece is a dict with kind, entries (for draw_piece), tap
    and dummy; a passive piece has kind and item."""
    row = library.new_cell(name)
    terminals, x, previous = [], 0.0, None
    for piece in pieces:
        kind = piece["kind"]
        if previous is not None:
            x += max(GROUP_GAP[kind], GROUP_GAP[previous])
        if kind in ("nmos", "pmos"):
            found, x = draw_piece(row, devices, piece["entries"], x, kind, piece["tap"], piece["dummy"])
        else:
            draw = draw_resistor if kind == "rsil" else draw_capacitor
            found, x = draw(row, devices, piece["item"], x)
            if kind == "rsil":
                record_resistor(row, piece["item"], found)
        terminals += found
        previous = kind

    (x0, y0), (x1, y1) = row.bounding_box()
    shift = snap(-(x0 + x1) / 2)
    centred = library.new_cell(f"{name}_row")
    centred.add(gdstk.Reference(row, (shift, 0)))
    for terminal in terminals:
        terminal.low += shift
        terminal.high += shift
    return centred, terminals, (y0, y1)
