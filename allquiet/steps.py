"""DC steps in series with a gate of the mixer, for LO-running transients."""
import re

from allquiet import spice

SWITCH_MODELS = ("sg13_lv_nmos",)
# drain, gate and source of the transconductor device whose Vds - Vdsat the benches watch
TRANSCONDUCTOR = ("common_p", "gate_p", "vss")


class WiringError(ValueError):
    """The netlist does not hold the devices or instances that a step needs."""


# one joiner of '+' continuations for the package
logical_lines = spice.logical_lines


def coupler_pins(mixer_text, gate):
    """Name and pins (in, gate, bias) of the coupler that drives net gate."""
    found = []
    for line in logical_lines(mixer_text):
        fields = line.split()
        if len(fields) >= 5 and fields[0].lower().startswith("x") and fields[4] == "coupler" and fields[2] == gate:
            found.append(fields[:4])
    if len(found) != 1:
        raise WiringError(f"{len(found)} couplers drive {gate}, one expected")
    return found[0]


def rewire_coupler_bias(mixer_text, gate, bias):
    """Move the bias pin of the coupler on gate to net bias."""
    name, pin_in, pin_gate, _ = coupler_pins(mixer_text, gate)
    pattern = re.compile(rf"^({re.escape(name)}\s+{re.escape(pin_in)}\s+{re.escape(pin_gate)}\s+)\S+", re.M)
    text, count = pattern.subn(rf"\g<1>{bias}", mixer_text)
    if count != 1:
        raise WiringError(f"coupler {name} is not on one line")
    return text


def step_coupler_bias(mixer_text, gate, parameter):
    """A DC source of value {parameter} in series with the bias pin of the coupler on gate."""
    _, _, _, bias = coupler_pins(mixer_text, gate)
    text = rewire_coupler_bias(mixer_text, gate, f"{gate}_bias_step")
    source = f"v{parameter} {gate}_bias_step {bias} {{{parameter}}}\n"
    return _before_ends(text, "allquiet_mixer", source)


def reference_mixer(mixer_text, bleeder_gates=("bleed_gate_p", "bleed_gate_n")):
    """The same mixer with its bleeder off: the bleeder couplers' bias pins on vdd."""
    for gate in bleeder_gates:
        mixer_text = rewire_coupler_bias(mixer_text, gate, "vdd")
    return mixer_text


def find_device(netlist_text, drain, gate, source, models=SWITCH_MODELS):
    """Subcircuit and line numbers of every MOS whose drain, gate and source are the nets named.

    Drain and source count either way round, and None matches any net. The device must stand
    in exactly one subcircuit, so an extracted core whose device is drawn as several fingers is
    found whole, and every finger must sit on the same pair of channel nets.
    """
    lines = logical_lines(netlist_text)
    owner, hits = None, {}
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            owner = fields[1]
        elif fields and fields[0].lower().startswith(".ends"):
            owner = None
        elif len(fields) >= 6 and fields[0].lower().startswith("x") and fields[5] in models:
            channel = {fields[1], fields[3]}
            if fields[2] == gate and all(net is None or net in channel for net in (drain, source)):
                if drain is None or source is None or channel == {drain, source}:
                    hits.setdefault(owner, []).append(index)
    if len(hits) != 1 or None in hits:
        raise WiringError(f"the device {drain}/{gate}/{source} stands in {len(hits)} subcircuits, one expected")
    (owner, indices), = hits.items()
    channels = {frozenset((lines[index].split()[1], lines[index].split()[3])) for index in indices}
    if len(channels) != 1:
        raise WiringError(f"the device {drain}/{gate}/{source} matches fingers on {len(channels)} channel nets, one expected")
    return owner, indices, lines


def step_switch(netlist_text, drain, gate, source, parameter, value=None, models=SWITCH_MODELS):
    """A DC source in series with the gate of one device, every finger of it.

    The source is named v{parameter} and its value is {parameter} unless value gives another
    (a PWL, for steps at set times).
    """
    owner, indices, lines = find_device(netlist_text, drain, gate, source, models)
    stepped = f"{gate}_{parameter}"
    for index in indices:
        fields = lines[index].split()
        fields[2] = stepped
        lines[index] = " ".join(fields)
    text = "\n".join(lines)
    value = value or f"{{{parameter}}}"
    return _before_ends(text, owner, f"v{parameter} {stepped} {gate} {value}\n")


def device_path(netlist_text, top, drain, gate, source):
    """Hierarchical name, below an instance of top, of one finger of the device found by its nets.

    The finger is one whose drain pin is on the drain net, so that its Vds reads the right way.
    """
    owner, indices, lines = find_device(netlist_text, drain, gate, source)
    upright = [index for index in indices if lines[index].split()[1] == drain]
    if not upright:
        raise WiringError(f"no finger of {drain}/{gate}/{source} has its drain pin on {drain}")
    device = lines[upright[0]].split()[0]
    children = {}
    current = None
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            current = fields[1]
            children.setdefault(current, [])
        elif fields and fields[0].lower().startswith(".ends"):
            current = None
        elif current and fields and fields[0].lower().startswith("x"):
            cell = [field for field in fields[1:] if "=" not in field][-1]
            children[current].append((fields[0], cell))

    def paths(cell):
        if cell == owner:
            return [[]]
        return [[instance] + rest for instance, child in children.get(cell, []) if child in children
                for rest in paths(child)]

    found = paths(top)
    if len(found) != 1:
        raise WiringError(f"{owner} stands {len(found)} times under {top}, once expected")
    return ".".join(found[0] + [device]).lower()


def transconductor_path(netlist_text):
    """Where the stepped side's transconductor sits below the mixer, schematic or extracted."""
    return device_path(spice.with_core(netlist_text), "allquiet_mixer", *TRANSCONDUCTOR)


def _before_ends(text, subcircuit, addition):
    """Insert lines just before the .ends of one subcircuit."""
    lines = text.split("\n")
    inside = False
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            inside = fields[1] == subcircuit
        elif inside and fields and fields[0].lower().startswith(".ends"):
            lines.insert(index, addition.rstrip("\n"))
            return "\n".join(lines)
    raise WiringError(f"no subcircuit {subcircuit}")
