"""The model's copy of the mixer, its kit devices by hierarchical name, and their noise groups."""
import collections
import re

from allquiet import steps

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
KIT = MOS + ("rsil", "cap_cmim")
NOISY = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos", "rsil": "nr1"}
TOP = "xdut"

# LO couplers whose gates are frozen at a phase: offset name and gate net
LO_GATES = {"off_quad_p": "quad_gate_p", "off_quad_n": "quad_gate_n",
            "off_bleed_p": "bleed_gate_p", "off_bleed_n": "bleed_gate_n"}
PORTS = "vdd vss rf_p rf_n lo_p lo_n if_p if_n en quad_out_p quad_out_n out_p out_n"

Device = collections.namedtuple("Device", "path model nodes params")
Group = collections.namedtuple("Group", "name model nodes gate block paths areas")


def model_mixer(mixer_text, reference=False):
    """allquiet_mixer with the quad's outputs brought out and offsets at the couplers' bias pins.

    The core's out_p and out_n become ports quad_out_p and quad_out_n, beside out_p and out_n
    of the load, so that a deck can join them through a sense source or hold the quad's
    drains. The reference mixer has its bleeder couplers' bias pins on vdd.
    """
    if reference:
        mixer_text = steps.reference_mixer(mixer_text)
    lines = steps.logical_lines(mixer_text)
    found = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt" and fields[1] == "allquiet_mixer":
            lines[index] = f".subckt allquiet_mixer {PORTS}"
        elif fields and fields[0] == "xcore":
            lines[index] = " ".join({"out_p": "quad_out_p", "out_n": "quad_out_n"}.get(field, field) for field in fields)
            found += 1
    if found != 1:
        raise steps.WiringError(f"{found} instances xcore in the mixer, one expected")
    text = "\n".join(lines)
    for parameter, gate in LO_GATES.items():
        text = steps.step_coupler_bias(text, gate, parameter)
    # RF gates move in opposite senses from one source, so that a .dc sweep moves both
    text = steps.step_coupler_bias(text, "gate_p", "off_rf")
    _, _, _, bias = steps.coupler_pins(mixer_text, "gate_n")
    text = steps.rewire_coupler_bias(text, "gate_n", "gate_n_bias_step")
    return steps._before_ends(text, "allquiet_mixer",
                              f"eoff_rf gate_n_bias_step {bias} gate_p_bias_step {bias} -1\n")


def subcircuits(netlist_text):
    """Ports and instance lines of every subcircuit, by name."""
    cells, current = {}, None
    for line in steps.logical_lines(netlist_text):
        fields = line.split(";")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            current = fields[1]
            cells[current] = ([field for field in fields[2:] if "=" not in field], [])
        elif fields[0].lower().startswith(".ends"):
            current = None
        elif current and fields[0].lower().startswith("x"):
            cells[current][1].append(fields)
    return cells


def devices(netlist_text, top_cell="allquiet_mixer", top_nodes=None):
    """Every kit device below one instance xdut of top_cell, with ngspice's node names."""
    cells = subcircuits(netlist_text)
    if top_cell not in cells:
        raise steps.WiringError(f"no subcircuit {top_cell}")
    ports = cells[top_cell][0]
    top_nodes = top_nodes or {port: port for port in ports}
    found = []

    def walk(cell, path, nodes):
        for line in cells[cell][1]:
            fields = [field for field in line if "=" not in field]
            params = dict(field.lower().split("=", 1) for field in line if "=" in field)
            name, child, pins = fields[0].lower(), fields[-1], fields[1:-1]
            resolved = [_node(pin, path, nodes) for pin in pins]
            if child in KIT:
                found.append(Device(f"{path}.{name}", child, resolved, params))
            elif child in cells:
                child_ports = cells[child][0]
                if len(child_ports) != len(pins):
                    raise steps.WiringError(f"{path}.{name} has {len(pins)} pins, {child} {len(child_ports)}")
                walk(child, f"{path}.{name}", dict(zip(child_ports, resolved)))
            else:
                raise steps.WiringError(f"{path}.{name} calls {child}, which is not defined")

    walk(top_cell, TOP, top_nodes)
    return found


def _node(net, path, nodes):
    if net in nodes:
        return nodes[net]
    if net in ("0", "gnd"):
        return "0"
    return f"{path}.{net}".lower()


def groups(found):
    """Noise groups: the fingers of one device (same model, gate and channel nets) together."""
    merged = {}
    for device in found:
        if device.model not in NOISY:
            continue
        if device.model in MOS:
            drain, gate, source = device.nodes[:3]
            key = (device.model, gate, frozenset((drain, source)))
            nodes = (drain, source)
        else:
            key = (device.model, None, frozenset(device.nodes[:2]))
            gate, nodes = None, tuple(device.nodes[:2])
        block = device.path.split(".")[1]
        if key not in merged:
            merged[key] = Group(f"g{len(merged)}", device.model, nodes, gate, block, [], [])
        merged[key].paths.append(device.path)
        if device.model in MOS:
            # a device folded with m stands for m fingers of its own area
            area = number(device.params.get("w", "0")) * number(device.params.get("l", "0"))
            merged[key].areas.extend([area] * int(number(device.params.get("m", "1"))))
    return list(merged.values())


def noise_name(path, model):
    """The name that ngspice gives a kit device's noise, less onoise_ and a source suffix."""
    return f"n.{path}.{NOISY[model]}".lower()


def role(group):
    """switch, bleeder or other: the quad's four switches and the core's PMOS devices."""
    quad_gates = {f"{TOP}.quad_gate_p", f"{TOP}.quad_gate_n"}
    if group.block == "xcore" and group.model == "sg13_lv_nmos" and group.gate in quad_gates:
        return "switch"
    if group.block == "xcore" and group.model == "sg13_lv_pmos":
        return "bleeder"
    return "other"


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise steps.WiringError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
