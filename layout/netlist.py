"""Reading the kit devices of a hand-written SPICE subcircuit, for the layout scripts."""
import re


MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rsil": "rsil", "cap_cmim": "cmim"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class LayoutError(RuntimeError):
    pass



# NETLIST
def value(text):
    """A SPICE number in SI units ('140u' is 1.4e-4)."""
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise LayoutError(f"cannot read the number '{text}'")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise LayoutError(f"continuation with nothing before it: {raw}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def device(line):
    """One kit device line as a dict: name, nodes, model, and w, l (um) and ng where they apply."""
    tokens = line.split()
    positional = [token for token in tokens if "=" not in token]
    params = dict(token.split("=", 1) for token in tokens if "=" in token)
    if len(positional) < 3 or not positional[0].lower().startswith("x"):
        raise LayoutError(f"not a device line: {line}")
    name, model, nodes = positional[0], positional[-1], positional[1:-1]
    if model not in MODELS:
        raise LayoutError(f"{name}: model {model} is not a kit device that the layout draws")
    count = {"nmos": 4, "pmos": 4, "rsil": 3, "cmim": 2}[MODELS[model]]
    if len(nodes) != count:
        raise LayoutError(f"{name}: {model} takes {count} nodes, the line has {len(nodes)}")
    needed = ["w", "l", "ng"] if MODELS[model] in ("nmos", "pmos") else ["w", "l"]
    missing = [key for key in needed if key not in params]
    if missing:
        raise LayoutError(f"{name}: no {', '.join(missing)} on the line")
    result = {"name": name, "model": model, "kind": MODELS[model], "nodes": nodes,
              "w": value(params["w"]) * 1e6, "l": value(params["l"]) * 1e6}
    if "ng" in needed:
        if not re.fullmatch(r"\d+", params["ng"]) or int(params["ng"]) < 1:
            raise LayoutError(f"{name}: ng={params['ng']} is not a finger count")
        result["ng"] = int(params["ng"])
    return result


def subcircuits(text):
    """Each .subckt of a netlist text: name -> (ports, body lines)."""
    result, current = {}, None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            name, *ports = line.split()[1:]
            ports = [port for port in ports if "=" not in port]
            current = result.setdefault(name, (ports, []))
        elif word == ".ends":
            current = None
        elif current is not None:
            current[1].append(line)
    return result


def leaf_devices(text, block):
    """The kit devices of a leaf; wire loads (cwire_*) are skipped, any other element fails."""
    cells = subcircuits(text)
    if block not in cells:
        raise LayoutError(f"no .subckt {block}")
    ports, body = cells[block]
    devices = []
    for line in body:
        first = line.split()[0].lower()
        if first.startswith("cwire_"):
            continue
        if first.startswith("."):
            continue
        devices.append(device(line))
    return ports, devices


# RESISTOR CHAINS
def series_chains(devices, ports):
    """The devices with each chain of rsil segments merged into one item.

    A chain is the rsil named NAME1 .. NAMEk (k of 2 or more), each from the node where the one
    before it ends, all of one size and body, with nodes between them that no other device and no
    port touches. Its item is named NAME, runs from the first segment's start to the last one's
    end, has the segment's l and k segments, and lists the segments as members.
    """
    found = {}
    for item in devices:
        match = re.fullmatch(r"(\w*?[a-z_])(\d+)", item["name"], flags=re.I)
        if item["kind"] == "rsil" and match:
            found.setdefault(match.group(1), {})[int(match.group(2))] = item
    chains = {}
    for name, members in found.items():
        if len(members) < 2:
            continue
        if sorted(members) != list(range(1, len(members) + 1)):
            raise LayoutError(f"rsil chain {name}: segments {sorted(members)} are not numbered 1 to {len(members)}")
        chain = [members[index] for index in range(1, len(members) + 1)]
        sizes = {(item["w"], item["l"], item["nodes"][2]) for item in chain}
        if len(sizes) != 1:
            raise LayoutError(f"rsil chain {name}: its segments differ in size or body")
        for previous, item in zip(chain, chain[1:]):
            node = previous["nodes"][1]
            if item["nodes"][0] != node:
                raise LayoutError(f"{item['name']} does not start where {previous['name']} ends")
            touching = [other["name"] for other in devices if node in other["nodes"]]
            if node in ports or len(touching) != 2:
                raise LayoutError(f"rsil chain {name}: the node {node} between segments is not private to them")
        chains[name] = chain

    result, done = [], set()
    for item in devices:
        chain = next((name for name, members in chains.items() if any(item is member for member in members)), None)
        if chain is None:
            result.append(item)
        elif chain not in done:
            done.add(chain)
            first, last = chains[chain][0], chains[chain][-1]
            result.append(dict(first, name=chain, nodes=[first["nodes"][0], last["nodes"][1], first["nodes"][2]],
                               segments=len(chains[chain]), members=chains[chain]))
    return result
