"""Run ngspice decks with the kit's models at one of the lock's corners."""
import argparse
import os
import pathlib
import re
import subprocess
import time

from allquiet import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent

# CORNERS
# The same process, supply, temperature and passive corners as signoff/allquiet.limits.toml.
CORNERS = {
    "typical": {"process": "tt", "vdd": 1.20, "temp": 27, "res": "typ", "cap": "typ", "hbt": "typ"},
    "slow_cold": {"process": "ss", "vdd": 1.08, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "fast_hot": {"process": "ff", "vdd": 1.32, "temp": 105, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
}
PASSIVE_CORNERS = ("typ", "bcs", "wcs")
# the leaf cells, in the order of signoff/allquiet.toml; core.sp and mixer.sp include none
LEAVES = ["coupler", "transconductor", "switch_quad", "bleeder", "load_buffer", "reference"]
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]


class SimulationError(RuntimeError):
    pass


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = pathlib.Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not path.is_dir():
        raise SimulationError(f"no ihp-sg13g2 ngspice models under {root}")
    return path


def spiceinit():
    osdi = kit() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def header(corner, temp=None, vdd=None, res=None, cap=None, hbt=None):
    """The model lines of a corner, in the form that signoff writes.

    res, cap and hbt (typ, bcs or wcs) replace the corner's passive corners, for runs at the
    crossings of the ranges outside signoff. The HBT line is written only when hbt is given,
    because the mixer has no HBT.
    """
    values = CORNERS[corner]
    passives = {"res": res, "cap": cap, "hbt": hbt}
    for kind, choice in passives.items():
        if choice is not None and choice not in PASSIVE_CORNERS:
            raise ValueError(f"{kind} corner {choice!r} is not one of {', '.join(PASSIVE_CORNERS)}")
    changed = "".join(f" {kind}={choice}" for kind, choice in passives.items() if choice is not None)
    models = kit() / "models"
    lines = [
        f"* {corner}{changed}",
        f".lib {models / 'cornerMOSlv.lib'} mos_{values['process']}",
        f".lib {models / 'cornerRES.lib'} res_{res or values['res']}",
        f".lib {models / 'cornerCAP.lib'} cap_{cap or values['cap']}",
    ]
    if hbt is not None:
        lines.append(f".lib {models / 'cornerHBT.lib'} hbt_{hbt}")
    lines += [
        f".temp {values['temp'] if temp is None else temp}",
        f".param vdd={values['vdd'] if vdd is None else vdd}",
    ]
    return "\n".join(lines) + "\n"


def add_corner_arguments(parser):
    """Options that pick the corner of a bench run outside signoff."""
    parser.add_argument("--corner", default="typical", choices=sorted(CORNERS),
                        help="outside signoff: the corner whose kit models to load")
    parser.add_argument("--vdd", type=float, help="outside signoff: supply other than the corner's")
    parser.add_argument("--temp", type=float, help="outside signoff: temperature other than the corner's")
    for kind in ("res", "cap", "hbt"):
        parser.add_argument(f"--{kind}", choices=PASSIVE_CORNERS,
                            help=f"outside signoff: {kind} corner other than the corner's")
    parser.add_argument("--folder", help="outside signoff: run folder")


def bench_inputs(args, bench):
    """Header, netlist, run folder and supply of a command bench.

    Under signoff they come from its environment, so the bench runs what signoff lists (the
    extracted leaves among them), with the fingers that an extraction splits folded back by
    fold_fingers; outside it, from the corner options and the schematic leaves.
    """
    if "SIGNOFF_HEADER" in os.environ:
        header_text = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist_text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        return (header_text, fold_fingers(netlist_text, header_text),
                pathlib.Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    label = args.corner + (f"-{args.vdd}V" if args.vdd else "") + (f"-{args.temp}C" if args.temp is not None else "")
    label += "".join(f"-{kind}_{getattr(args, kind)}" for kind in ("res", "cap", "hbt") if getattr(args, kind))
    folder = pathlib.Path(args.folder or ROOT / "build" / "sim" / f"{bench}-{label}")
    return (header(args.corner, args.temp, args.vdd, res=args.res, cap=args.cap, hbt=args.hbt), leaf_netlist(),
            folder, args.vdd or CORNERS[args.corner]["vdd"])


# FOLDED FINGERS
# An extraction gives each finger of a device as an instance of its own (the 1400 um followers
# as 140 of 10 um), and ngspice evaluates every one at every time point. Fingers of one
# subcircuit with the same kit MOS model, gate, bulk, channel nets and parameters are the same
# device in parallel, and the kit's subcircuit passes m to the model's mult, which scales its
# currents, charges and noise by m. They are folded into the first of them with m = their count.
# Under a mismatch header each finger draws its own sample, and nothing is folded.
FOLD_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Lines with their + continuations joined."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def fold_fingers(netlist_text, header_text=""):
    """The netlist with parallel fingers of one device folded into one instance with m."""
    if re.search(r"^\.lib\s+\S+\s+\S*mismatch", header_text, flags=re.M | re.I):
        return netlist_text
    out, groups, cell = [], {}, None
    for line in logical_lines(netlist_text):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            cell = fields[1] if len(fields) > 1 else None
        positional = [field for field in fields if "=" not in field]
        if not (fields and fields[0].lower().startswith("x")
                and any(field.lower() in FOLD_MODELS for field in positional)):
            out.append(line)
            continue
        if len(positional) != 6 or positional[5].lower() not in FOLD_MODELS or "=" in "".join(fields[:6]):
            raise NetlistError(f"cannot read the MOS instance: {line}")
        params = dict(field.lower().split("=", 1) for field in fields[6:])
        if "m" in params:
            out.append(line)
            continue
        drain, gate, source, bulk = positional[1:5]
        # a finger with drain and source swapped stays apart: the bench's own checks read which
        # pin of a device sits on which net
        sides = ((drain, params.get("ad"), params.get("pd")), (source, params.get("as"), params.get("ps")))
        rest = tuple(sorted((key, value) for key, value in params.items() if key not in ("ad", "pd", "as", "ps")))
        key = (cell, positional[5].lower(), gate, bulk, sides, rest)
        if key in groups:
            groups[key][1] += 1
            continue
        groups[key] = [len(out), 1]
        out.append(line)
    for index, count in groups.values():
        if count > 1:
            out[index] += f" m={count}"
    return "\n".join(out)


def deck_bench(bench, deck, evaluate, description):
    """A command bench that runs one deck on the cells signoff lists (fingers folded) and
    reports evaluate(folder, vdd), the figures that the deck's own post script reads."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--run", action="store_true", required=True)
    add_corner_arguments(parser)
    args = parser.parse_args()
    header_text, netlist_text, folder, vdd = bench_inputs(args, bench)
    deck_text, netlist_text = complete(pathlib.Path(deck).read_text(), netlist_text)

    def figures():
        run(assemble(deck_text, header_text, netlist_text), folder, bench)
        return evaluate(folder, vdd)

    return measure.report(bench, figures, errors=(SimulationError,))


def at_value(header_text, name, given=None):
    """An at-case parameter of a command bench, and the header with its .param line.

    Under signoff the header sets it. Outside signoff it comes from $SIGNOFF_<NAME> or the
    option given, and is added to the header.
    """
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", header_text, flags=re.M | re.I)
    if match:
        return float(match.group(1)), header_text
    value = os.environ.get(f"SIGNOFF_{name.upper()}", given)
    if value is None:
        raise ValueError(f"{name} is neither in the header nor given")
    return float(value), header_text + f".param {name}={float(value)}\n"


def add_lo_on_argument(parser):
    parser.add_argument("--lo-on", type=float, choices=(0.0, 1.0),
                        help="outside signoff: 1 for the LO at 0 dBm, 0 for the LO at rest")


def lo_on(parser, args, header_text):
    """lo_on of a power-down bench and its header, or a parser error when it is not given."""
    try:
        return at_value(header_text, "lo_on", args.lo_on)
    except ValueError as error:
        parser.error(str(error))


def cells(paths):
    """Leaf cells and levels, concatenated as one netlist."""
    return "".join(pathlib.Path(path).read_text() + "\n" for path in paths)


def leaf_texts():
    """The leaf cells' netlists by name, as signoff lists them."""
    return {name: (ROOT / "circuit" / f"{name}.sp").read_text() for name in LEAVES}


def leaf_netlist():
    return "".join(text + "\n" for text in leaf_texts().values())


def run(deck_text, folder, name="run"):
    """Run one ngspice session in folder; return its log. Raise when ngspice fails.

    The session's CPU seconds, wall seconds and peak resident size (kB) go to NAME.cpu beside
    its log, for the CI-time table.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log_path = folder / f"{name}.log"
    start = time.monotonic()
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log_file,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        # wait4 rather than wait, because it returns this session's own resource use even
        # while other sessions of the same bench run in other threads
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - start
    (folder / f"{name}.cpu").write_text(f"{usage.ru_utime + usage.ru_stime:.3f} {wall:.3f} {usage.ru_maxrss}\n")
    log = log_path.read_text(errors="replace")
    if process.returncode != 0:
        raise SimulationError(f"ngspice exited {process.returncode} on {deck}:\n{log[-3000:]}")
    # ngspice drops a malformed line with a warning and runs on, so that is a failure too
    for marker in ("Error:", "error:", "Timestep too small", "timestep too small", "simulation(s) aborted",
                   "ignored!", "Could not find", "could not find", "unknown subckt"):
        if marker in log:
            raise SimulationError(f"ngspice reported '{marker.strip(':')}' on {deck}:\n{log[-3000:]}")
    return log


LEVEL_INCLUDE = re.compile(r"^\.include\s+circuit/(\w+)\.sp\s*$", re.M)


def defined(netlist_text):
    """Names of the subcircuits that a netlist defines."""
    return set(re.findall(r"^\.subckt\s+(\S+)", netlist_text, flags=re.M | re.I))


def referenced(text):
    """Names of the subcircuits that the instance lines of a netlist call."""
    names = set()
    for line in text.replace("\n+", " ").split("\n"):
        fields = line.split()
        if fields and fields[0].lower().startswith("x"):
            positional = [field for field in fields[1:] if "=" not in field]
            if positional:
                names.add(positional[-1])
    return names


def complete(deck_text, netlist_text):
    """Deck and netlist for a run where signoff supplies only some cells, such as the extracted core.

    A deck's .include of a level (core.sp, mixer.sp) is dropped where the netlist already
    defines a subcircuit of that level (core, or allquiet_mixer when the whole mixer is
    extracted), and the leaves that the run still calls are added from circuit/, so
    an extracted core does not bring back the schematic of its own blocks.
    """
    have = defined(netlist_text)

    def keep(line):
        # a level is known by the subcircuits in its file (mixer.sp holds allquiet_mixer)
        match = LEVEL_INCLUDE.match(line)
        return not (match and defined((ROOT / "circuit" / f"{match.group(1)}.sp").read_text()) & have)

    deck = "\n".join(line for line in deck_text.split("\n") if keep(line))
    levels = "".join((ROOT / "circuit" / f"{match}.sp").read_text()
                     for match in LEVEL_INCLUDE.findall(deck))
    leaves = leaf_texts()
    extra, wanted = "", referenced(deck + netlist_text + levels)
    while True:
        missing = [name for name in leaves if name in wanted and name not in have]
        if not missing:
            break
        for name in missing:
            extra += leaves[name] + "\n"
            have.add(name)
            wanted |= referenced(leaves[name])
    return deck, netlist_text + "\n" + extra


def with_core(netlist_text):
    """The cells with core.sp added where they hold the core's leaves rather than an extracted core."""
    _, cells = complete(".include circuit/core.sp\n", netlist_text)
    if "core" not in defined(cells):
        cells += (ROOT / "circuit" / "core.sp").read_text()
    return cells


def assemble(deck_text, header_text, netlist_text):
    """Put the header and cells after the deck's title line."""
    title, _, body = deck_text.partition("\n")
    return f"{title}\n{header_text}\n{netlist_text}\n{body}"
