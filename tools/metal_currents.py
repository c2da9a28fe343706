#!/usr/bin/env python3
"""Largest DC current of every drawn path of the mixer against the kit's maximum current densities at 105 C."""
import argparse
import json
import math
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from allquiet import spice  # noqa: E402

# KIT LIMITS
# SG13G2 Process Specification, maximum current densities at 105 C (mA, um)
NARROW = {  # layer: (narrowest width, widest narrow width, limit of a narrow strap, mA/um wider)
    "Metal1": (0.16, 0.36, 0.36, 1.0),
    "Metal2": (0.20, 0.30, 0.6, 2.0),
    "Metal3": (0.20, 0.30, 0.6, 2.0),
    "Metal4": (0.20, 0.30, 0.6, 2.0),
    "Metal5": (0.20, 0.30, 0.6, 2.0),
}
WIDE = {"TopMetal1": 15.0, "TopMetal2": 16.0}   # mA/um
CUT = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}   # mA a cut

CORNERS = ["typical", "slow_cold", "fast_hot"]

# PATHS
# Nets that must have a row; every other net of a record that carries DC gets one too.
PATHS = {
    "core": ["vdd", "vss", "out_p", "out_n", "common_p", "common_n", "bias_gm", "bias_lo", "bias_bleed"],
    "load_buffer": ["vdd", "vss", "out_p", "out_n", "if_p", "if_n", "follower_supply", "load_supply", "bias_in"],
    "reference": ["vdd", "vss", "bias_gm", "bias_lo", "bias_follower", "bias_bleed", "quad_bias", "bleeder_bias"],
    "allquiet_mixer": ["vdd", "vss", "out_p", "out_n", "bias_gm", "bias_lo", "bias_follower", "bias_bleed",
                       "quad_bias", "bleeder_bias", "gm_gate_bias", "lo_gate_bias", "bleed_gate_bias"],
}
CELLS = ["core", "load_buffer", "reference", "allquiet_mixer"]
TOP = "allquiet_mixer"
FLOOR = 1e-6    # a net under 1 uA that no list names gets no row (A)

BEGIN = ".. metal-currents begin"
END = ".. metal-currents end"


class MetalError(RuntimeError):
    pass


def strap_limit(layer, width):
    """Largest DC current (mA) of a strap of one layer and width (um)."""
    if layer in WIDE:
        return WIDE[layer] * width
    if layer not in NARROW:
        raise MetalError(f"no current limit for a strap on {layer}")
    narrowest, widest, narrow, per_um = NARROW[layer]
    if width < narrowest - 1e-6:
        raise MetalError(f"a {layer} strap of {width:g} um is under the layer's minimum width")
    return narrow if width <= widest + 1e-6 else per_um * width


def cut_limit(layer, count):
    """Largest DC current (mA) of an array of count cuts on one layer."""
    if layer not in CUT:
        raise MetalError(f"no current limit for a cut on {layer}")
    if not isinstance(count, int) or count < 1:
        raise MetalError(f"a {layer} array of {count!r} cuts")
    return CUT[layer] * count


# OPERATING POINT
# Every kit device below xdut gets a 0 V source on each terminal that can carry DC (MOS drain
# and source, both rsil ends), so the deck reads each terminal's own current.
PROBED = {"sg13_lv_nmos": (0, 2), "sg13_lv_pmos": (0, 2), "rsil": (0, 1)}
TERMINAL_NAMES = {"sg13_lv_nmos": "dgsb", "sg13_lv_pmos": "dgsb", "rsil": ["1", "2", "b"]}
LO_HZ = 2.43e9
STOP = 200e-9
AVERAGE_PERIODS = 100   # the running state: the mean over the last 100 LO periods of mixer_tran


def probed(netlist_text):
    """The netlist with probe sources, and the probes: (subcircuit, source name, device, terminal)."""
    lines, probes, subcircuit = [], [], None
    for line in spice.logical_lines(netlist_text):
        words = line.split(";", 1)[0].split()
        if words and words[0].lower() == ".subckt":
            subcircuit = words[1]
        elif words and words[0].lower() == ".ends":
            subcircuit = None
        positional = [word for word in words if "=" not in word]
        if subcircuit and positional and positional[0].lower().startswith("x") and positional[-1] in PROBED:
            name, *nodes, model = positional
            for index in PROBED[model]:
                terminal = TERMINAL_NAMES[model][index]
                inner, source = f"mc_{name}_{terminal}", f"vmc_{name}_{terminal}"
                lines.append(f"{source} {nodes[index]} {inner} 0")
                probes.append((subcircuit, source, name, terminal))
                nodes[index] = inner
            line = " ".join([name, *nodes, model] + [word for word in words if "=" in word])
        lines.append(line)
    return "\n".join(lines) + "\n", probes


def instances(netlist_text, top="allquiet_mixer"):
    """Paths below xdut of each subcircuit instance: subcircuit -> [path]."""
    children, subcircuit = {}, None
    for line in spice.logical_lines(netlist_text):
        words = line.split(";", 1)[0].split()
        if words and words[0].lower() == ".subckt":
            subcircuit = words[1]
            children.setdefault(subcircuit, [])
        elif words and words[0].lower() == ".ends":
            subcircuit = None
        elif subcircuit and words and words[0].lower().startswith("x"):
            positional = [word for word in words if "=" not in word]
            children[subcircuit].append((positional[0], positional[-1]))
    found = {}

    def walk(cell, path):
        found.setdefault(cell, []).append(path)
        for name, child in children.get(cell, []):
            if child in children:
                walk(child, f"{path}.{name}" if path else name)

    walk(top, "")
    return found


def probe_names():
    """The probed netlist and (vector, device path below xdut, terminal) of every probe."""
    leaves = spice.leaf_netlist()
    netlist, probes = probed(leaves)
    levels = "".join((ROOT / "circuit" / f"{level}.sp").read_text() + "\n" for level in ("core", "mixer"))
    paths = instances(leaves + levels)
    names = []
    for subcircuit, source, device, terminal in probes:
        for path in paths.get(subcircuit, []):
            names.append((f"v.xdut.{path}.{source}".lower(), f"{path}.{device}", terminal))
    if not names:
        raise MetalError("the netlist has no kit device below allquiet_mixer")
    return netlist, names


def simulate(corner, folder, states=("rest", "running")):
    """Signed DC current into every probed terminal at one corner, in two states: at rest
    (benches/mixer_op.sp) and running (the mean over the last LO periods of benches/mixer_tran.sp
    at -40 dBm). Returns {state: {device path: {terminal: A}}}."""
    netlist, names = probe_names()
    header = spice.header(corner)
    folder = pathlib.Path(folder)
    results = {}

    # at rest
    deck = (ROOT / "benches" / "mixer_op.sp").read_text()
    body = "op\n" + "".join(f"print i({vector})\n" for vector, _, _ in names)
    deck = replace_control(deck, body)
    log = spice.run(spice.assemble(deck, header, netlist), folder / f"rest-{corner}", "metal_op")
    results["rest"] = read_values(log, names, lambda vector: f"i({vector})")
    if "running" not in states:
        return results

    # running
    start = STOP - AVERAGE_PERIODS / LO_HZ
    deck = (ROOT / "benches" / "mixer_tran.sp").read_text()
    body = "save " + " ".join(f"i({vector})" for vector, _, _ in names) + "\n"
    body += f"tran 2p {STOP:.6g} 0 8p\n"
    body += "".join(f"meas tran mc{index} avg i({vector}) from={start:.6g} to={STOP:.6g}\n"
                    for index, (vector, _, _) in enumerate(names))
    body += "".join(f"print mc{index}\n" for index in range(len(names)))
    deck = replace_control(deck, body)
    log = spice.run(spice.assemble(deck, header + ".param rf_dbm=-40\n", netlist), folder / f"running-{corner}", "metal_tran")
    results["running"] = read_values(log, [(f"mc{index}", path, terminal) for index, (_, path, terminal) in enumerate(names)],
                                     lambda vector: vector)
    return results


def replace_control(deck, body):
    text, count = re.subn(r"^\.control\n.*?^\.endc\n", f".control\n{body}.endc\n", deck, flags=re.M | re.S)
    if count != 1:
        raise MetalError("a bench deck has no single .control block")
    return text


def read_values(log, names, printed):
    """{device path: {terminal: A}} from 'NAME = VALUE' lines of a log; every name must be there."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    currents = {}
    for vector, path, terminal in names:
        key = printed(vector).lower()
        if key not in values:
            raise MetalError(f"the run printed no {key}")
        currents.setdefault(path, {})[terminal] = values[key]
    return currents


def simulate_all(folder):
    """Currents at every corner of the lock, one ngspice session at a time."""
    return {corner: simulate(corner, folder) for corner in CORNERS}


# RECORDS
def read_json(path, what):
    try:
        return json.loads(pathlib.Path(path).read_text())
    except FileNotFoundError:
        raise MetalError(f"no {what} at {path}") from None
    except (OSError, ValueError) as error:
        raise MetalError(f"cannot read the {what} {path}: {error}") from None


def check_record(record, path):
    """A record's shape; anything else in it fails."""
    def fail(what):
        raise MetalError(f"{path}: {what}")

    if not isinstance(record, dict) or not isinstance(record.get("cell"), str):
        fail("no cell name")
    for key in ("devices", "blocks"):
        if not isinstance(record.get(key), dict):
            fail(f"no {key} table")
    for device, nets in record["devices"].items():
        if not isinstance(nets, dict) or not all(isinstance(net, str) for net in nets.values()):
            fail(f"the nets of {device} are not a table of names")
    for instance, block in record["blocks"].items():
        if not isinstance(block, dict) or not isinstance(block.get("cell"), str) or not isinstance(block.get("nets"), dict):
            fail(f"block {instance} has no cell or nets")
    if not isinstance(record.get("paths"), list):
        fail("no paths list")
    for entry in record["paths"]:
        if not isinstance(entry, dict) or not isinstance(entry.get("net"), str):
            fail(f"a path without a net: {entry!r}")
        carries = entry.get("carries")
        if carries is not None and (not isinstance(carries, list) or not all(
                isinstance(item, list) and len(item) == 3 and isinstance(item[0], str) and isinstance(item[1], str)
                and isinstance(item[2], (int, float)) and 0 < item[2] <= 1 for item in carries)):
            fail(f"path of {entry['net']}: cannot read what it carries: {carries!r}")
        straps, cuts = entry.get("straps"), entry.get("cuts")
        if not isinstance(straps, dict) or not isinstance(cuts, dict):
            fail(f"path of {entry['net']}: no straps or cuts table")
        for layer, width in straps.items():
            if not isinstance(width, (int, float)) or width <= 0:
                fail(f"path of {entry['net']}: {layer} width {width!r}")
            strap_limit(layer, width)
        for layer, count in cuts.items():
            cut_limit(layer, count)
    return record


def read_records(folder, cells=CELLS):
    records = {}
    for cell in cells:
        path = pathlib.Path(folder) / f"{cell}.metal.json"
        record = check_record(read_json(path, "metal record"), path)
        if record["cell"] != cell:
            raise MetalError(f"{path} records the cell {record['cell']}, not {cell}")
        records[cell] = record
    return records


# CURRENTS
def prefixes(records):
    """Instance path below xdut of every cell: the top's own devices sit at its root."""
    found = {TOP: ""}
    for instance, block in records.get(TOP, {"blocks": {}})["blocks"].items():
        found[block["cell"]] = instance
    return found


def terminal_current(currents, path, terminal):
    """{state: A} of one terminal; a device or terminal the run did not print fails."""
    found = {}
    for state, devices in currents.items():
        if path not in devices or terminal not in devices[path]:
            return None
        found[state] = devices[path][terminal]
    return found


def net_terminals(records, cell, prefix, currents, net):
    """Signed currents into the net's terminals in one cell, {state: [A]}, and the terminals the
    run did not print. A block placed whole counts as its port's current, the sum over its
    own devices on that port."""
    states = {state: [] for state in currents}
    missing = []
    for device, nets in records[cell]["devices"].items():
        for terminal, on in nets.items():
            if on != net:
                continue
            path = f"{prefix}.{device}" if prefix else device
            found = terminal_current(currents, path, terminal)
            if found is None:
                missing.append(f"{path}.{terminal}")
                continue
            for state, value in found.items():
                states[state].append(value)
    for instance, block in records[cell]["blocks"].items():
        for port, on in block["nets"].items():
            if on != net or block["cell"] not in records:
                continue
            inner_prefix = f"{prefix}.{instance}" if prefix else instance
            inner, lost = net_terminals(records, block["cell"], inner_prefix, currents, port)
            missing += lost
            for state, values in inner.items():
                states[state].append(sum(values))
    return states, missing


def bound(values):
    """Largest current that any strap of a net can carry: every cut of the net leaves the
    terminals on one side, so it carries at most the larger of the currents into and out of them."""
    return max(sum(value for value in values if value > 0), -sum(value for value in values if value < 0))


def carried(records, cell, prefix, carries, currents):
    """Largest current (A) over the states through a strap that carries the given terminals.
    A terminal of a block placed whole is its port, whose current is the sum over the block's
    own devices on it."""
    largest = 0.0
    blocks = records[cell]["blocks"]
    for state in currents:
        total = 0.0
        for device, terminal, share in carries:
            path = f"{prefix}.{device}" if prefix else device
            if device in blocks and blocks[device]["cell"] in records:
                inner, missing = net_terminals(records, blocks[device]["cell"], path, {state: currents[state]}, terminal)
                if missing:
                    raise MetalError(f"the operating point has no current of {', '.join(missing)}")
                total += share * abs(sum(inner[state]))
                continue
            found = terminal_current({state: currents[state]}, path, terminal)
            if found is None:
                raise MetalError(f"the operating point has no current of {path}.{terminal}")
            total += share * abs(found[state])
        largest = max(largest, total)
    return largest


def dc_nets(records, cell, paths):
    nets = set(paths.get(cell, []))
    for terminals in records[cell]["devices"].values():
        nets |= set(terminals.values())
    nets |= {entry["net"] for entry in records[cell]["paths"] if entry["carries"]}
    for block in records[cell]["blocks"].values():
        if block["cell"] in records:
            inner = dc_nets(records, block["cell"], paths)
            nets |= {on for port, on in block["nets"].items() if port in inner}
    return nets


def rows_of(records, corners, paths=PATHS):
    """One row a net of each cell that carries DC: its current and the path nearest its limit."""
    where = prefixes(records)
    rows, problems = [], []
    for cell in records:
        if cell not in where:
            problems.append(f"{cell}: the top record places no instance of it")
            continue
        prefix = where[cell]
        for net in sorted(dc_nets(records, cell, paths)):
            by_corner, missing = {}, set()
            for corner, currents in corners.items():
                states, lost = net_terminals(records, cell, prefix, currents, net)
                missing |= set(lost)
                by_corner[corner] = max(bound(values) for values in states.values()) if states else 0.0
            if missing:
                problems.append(f"{cell} {net}: no current from the operating point for {', '.join(sorted(missing))}")
                continue
            # a net inside a folded rsil has no device terminal, only its straps' own currents
            entries = [entry for entry in records[cell]["paths"] if entry["net"] == net]
            for entry in entries:
                if entry["carries"]:
                    for corner, currents in corners.items():
                        by_corner[corner] = max(by_corner[corner], carried(records, cell, prefix, entry["carries"], currents))
            corner = max(by_corner, key=lambda name: by_corner[name])
            current = by_corner[corner]
            if current < FLOOR and net not in paths.get(cell, []):
                continue
            if not any(entry["straps"] for entry in entries):
                problems.append(f"{cell} {net}: no recorded strap")
                continue
            row = {"cell": cell, "net": net, "current": current * 1e3, "corner": corner}
            for kind in ("strap", "contact", "via"):
                row[kind] = worst(records, cell, entries, kind, prefix, corners, current)
            row["over"] = any(row[kind] and row[kind]["current"] > row[kind]["limit"] + 1e-9
                              for kind in ("strap", "contact", "via"))
            rows.append(row)
    return rows, problems


def worst(records, cell, entries, kind, prefix, corners, net_current):
    """The strap, contact array or via array of a net nearest its limit (largest current over
    limit), with that current and limit in mA."""
    found = None
    for entry in entries:
        if entry["carries"] is None:
            amps = net_current
        else:
            amps = max(carried(records, cell, prefix, entry["carries"], currents) for currents in corners.values())
        if kind == "strap":
            shapes = [(layer, width, strap_limit(layer, width)) for layer, width in entry["straps"].items()]
        else:
            shapes = [(layer, count, cut_limit(layer, count)) for layer, count in entry["cuts"].items()
                      if (layer == "Cont") == (kind == "contact")]
        for layer, size, limit in shapes:
            ratio = amps * 1e3 / limit
            if found is None or ratio > found["ratio"] or (ratio == found["ratio"] and size < found["size"]):
                found = {"layer": layer, "size": size, "current": amps * 1e3, "limit": limit, "ratio": ratio,
                         "carries": entry["carries"]}
    return found


# TABLE
def describe(found, kind):
    if not found:
        return "none", ""
    size = f"{found['size']:.2f} um" if kind == "strap" else f"{found['size']} cut" + ("s" if found["size"] > 1 else "")
    name = found["layer"] if kind != "contact" else ""
    what = f"{name} {size}".strip()
    if found["carries"]:
        devices = sorted({device.rsplit(".", 1)[-1] for device, _, _ in found["carries"]})
        what += f" ({', '.join(devices)})"
    return what, f"{found['current']:.3f} / {found['limit']:.2f}"


def table(rows):
    header = ["cell", "net", "mA", "corner", "narrowest strap", "mA / limit", "contacts", "mA / limit",
              "vias", "mA / limit", "verdict"]
    lines = []
    for row in rows:
        strap, strap_load = describe(row["strap"], "strap")
        contact, contact_load = describe(row["contact"], "contact")
        via, via_load = describe(row["via"], "via")
        lines.append([row["cell"], row["net"], f"{row['current']:.3f}", row["corner"], strap, strap_load,
                      contact, contact_load, via, via_load, "over" if row["over"] else "within"])
    widths = [max(len(item) for item in column) for column in zip(header, *lines)]
    rule = " ".join("=" * width for width in widths)
    text = [rule, " ".join(item.ljust(width) for item, width in zip(header, widths)).rstrip(), rule]
    text += [" ".join(item.ljust(width) for item, width in zip(line, widths)).rstrip() for line in lines]
    text.append(rule)
    return "\n".join(text) + "\n"


def section(rows, source):
    over = [f"{row['cell']} {row['net']}" for row in rows if row["over"]]
    lines = [BEGIN, "", "Metal currents", "--------------", "",
             "Every strap and cut array that the layout scripts draw on a net that carries DC is recorded "
             "beside the GDS (build/gds/CELL.metal.json), as the narrowest strap on each metal and the smallest "
             "array on each cut layer of every path. The table sets them against the kit's maximum DC current "
             "densities at 105 C (SG13G2 Process Specification, Maximum Current Densities) at the largest "
             "current of the path over the three corners.", "",
             f"- Currents are the schematic's, with a 0 V probe on every MOS drain and source and every rsil "
             f"end: the operating point at rest (benches/mixer_op.sp) and the mean over the last "
             f"{AVERAGE_PERIODS} LO periods of benches/mixer_tran.sp at -40 dBm. The larger of the two is taken.",
             "- A track, a riser or a strap of the top carries at most the net's bound, the larger of the "
             "currents into and out of the net's terminals in the cell. A block placed whole counts as its port.",
             "- A stub, its vias and the bar it lands on carry the share of the unit's current that their stretch "
             "of strips collects, a strip and its contacts the fingers beside it, and each half of a drain strip, "
             "tapped at its middle, half of that.",
             "- The kit gives its limit for a contact, so a contact bar (the head of an rsil) is rated as the row of "
             "minimum contacts (0.16 um, 0.18 um apart) that it replaces: the 2.86 um bar of a load rsil as eight.", "",
             "Each row gives the net's largest current and its corner, and for the strap, contact array and via "
             "array nearest their limits the current that each carries against its limit, in mA.", "",
             f"Generated by tools/metal_currents.py (``make metal-currents``) from {source}.", ""]
    lines += [table(rows)]
    lines.append("Over: " + ", ".join(over) + "." if over else "Every path is within its limit.")
    lines += ["", END]
    return "\n".join(lines) + "\n"


def write_section(doc, text):
    """Put the generated section into doc, in place of its earlier copy or at the end."""
    path = pathlib.Path(doc)
    old = path.read_text()
    if BEGIN in old:
        if old.count(BEGIN) != 1 or old.count(END) != 1 or old.index(END) < old.index(BEGIN):
            raise MetalError(f"{doc}: the generated section's markers are broken")
        start, end = old.index(BEGIN), old.index(END) + len(END)
        new = old[:start] + text.rstrip("\n") + old[end:]
    else:
        new = old.rstrip("\n") + "\n\n" + text
    path.write_text(new)


def source_state():
    """The commit of the tree, marked where the tree has changes."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()

    commit = git("rev-parse", "--short", "HEAD") or "an unknown commit"
    dirty = git("status", "--porcelain", "--", "layout", "circuit")
    return commit + (" with uncommitted changes to layout/ or circuit/" if dirty else "")


def main(argv=None, paths=PATHS):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--records", default=str(ROOT / "build" / "gds"), help="folder of CELL.metal.json")
    parser.add_argument("--currents", default=str(ROOT / "build" / "metal" / "currents.json"))
    parser.add_argument("--simulate", action="store_true", help="run the operating points first and write --currents")
    parser.add_argument("--doc", help="rst file that takes the generated section")
    parser.add_argument("--cells", nargs="+", default=CELLS, help="cells whose records are read")
    args = parser.parse_args(argv)
    try:
        records = read_records(args.records, args.cells)
        if args.simulate:
            currents = simulate_all(ROOT / "build" / "metal")
            pathlib.Path(args.currents).parent.mkdir(parents=True, exist_ok=True)
            pathlib.Path(args.currents).write_text(json.dumps(currents, indent=1) + "\n")
        currents = read_currents(args.currents)
        rows, problems = rows_of(records, currents, paths)
        if problems:
            raise MetalError("\n".join(problems))
    except MetalError as error:
        print(f"metal_currents: {error}", file=sys.stderr)
        return 2
    print(table(rows), end="")
    if args.doc:
        source = f"the schematic's currents and the layout scripts of commit {source_state()}"
        write_section(args.doc, section(rows, source))
    over = [f"{row['cell']} {row['net']}" for row in rows if row["over"]]
    if over:
        print(f"metal_currents: over the kit's limit: {', '.join(over)}", file=sys.stderr)
        return 1
    return 0


def read_currents(path):
    """{corner: {state: {device path: {terminal: A}}}} for every corner of the lock."""
    currents = read_json(path, "currents")
    if not isinstance(currents, dict):
        raise MetalError(f"{path}: not a table of corners")
    missing = [corner for corner in CORNERS if corner not in currents]
    if missing:
        raise MetalError(f"{path}: no currents at {', '.join(missing)}")
    for corner, states in currents.items():
        if not isinstance(states, dict) or not states:
            raise MetalError(f"{path}: {corner} has no states")
        for state, devices in states.items():
            if not isinstance(devices, dict):
                raise MetalError(f"{path}: {corner} {state} is not a table of devices")
            for device, terminals in devices.items():
                if not isinstance(terminals, dict) or not all(
                        isinstance(value, (int, float)) and math.isfinite(value) for value in terminals.values()):
                    raise MetalError(f"{path}: {corner} {state} {device}: a current that is not a number")
    return currents


if __name__ == "__main__":
    sys.exit(main())
