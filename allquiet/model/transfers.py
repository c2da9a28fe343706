"""Frozen-phase runs of the mixer's input side: operating points, signed transfers, DC sweeps.

One ngspice session a mixer walks the phases. At each phase the LO couplers' bias pins carry
the gates' offsets from the LO-running transient, the quad's drains are held at their mean
levels, and the quad's differential output current is read as v(sense) in A.

Every ac and noise run solves its operating point again from the devices' initial limits,
which takes 60 to 170 Newton iterations on the extracted core. A .nodeset at every node,
taken from one operating point of the same deck, brings that to about 5 to 12, and the
solution is the same within the solver's tolerance, because the nodes are released before
the last iterations.
"""
import math
import pathlib

import numpy as np

from allquiet import measure, spice
from allquiet.model import decks, noise, phases as lo

RF_HZ = 2.44e9
IF_HZ = 10e6
HARMONICS = 5
IF_GRID = ("dec", 5, 1e4, 1e8)  # 21 points, 100 kHz and 10 MHz among them
SWEEP = (-0.08, 0.08, 0.005)    # RF gate offset a side, V

DECK = """* model: input side frozen at LO phases
.include circuit/core.sp
.option method=gear reltol=1e-4
.param off_quad_p=0 off_quad_n=0 off_bleed_p=0 off_bleed_n=0 off_rf=0
{nodesets}

* SUPPLY
vsup vdd 0 {{vdd}}

* ENABLE
ven en_source 0 {{vdd}}
ren en_source en 1k

* SOURCES AT REST
vrf_p rf_source_p 0 dc 0 ac 0
vrf_n rf_source_n 0 dc 0 ac 0
rrf_p rf_source_p rf_p 50
rrf_n rf_source_n rf_n 50
vlo_p lo_source_p 0 dc 0 ac 0
vlo_n lo_source_n 0 dc 0 ac 0
rlo_p lo_source_p lo_p 50
rlo_n lo_source_n lo_n 50

* MIXER
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n en quad_out_p quad_out_n out_p out_n allquiet_mixer
rif if_p if_n 1k
cif if_p if_n 1p

* QUAD DRAINS HELD, LOAD FED ITS MEAN CURRENTS
vhold_p quad_out_p 0 dc {hold_p}
vhold_n quad_out_n 0 dc {hold_n}
hsense sense 0 poly(2) vhold_p vhold_n 0 -1 1
iload_p out_p 0 dc {sink_p} ac 0
iload_n out_n 0 dc {sink_n} ac 0

* INJECTION AT EACH NOISE GROUP
{injections}

.control
set wr_singlescale
set appendwrite
set filetype=ascii
{steps}
.endc
.end
"""
SOURCES = ("vrf_p", "vrf_n", "vlo_p", "vlo_n")
# Each ac plot keeps every node unless told otherwise, about 14 MB a run on the extracted
# core; the noise runs need every device's parts, so their plots keep everything.
SAVED = "save v(sense) v(xdut.gate_p) v(xdut.gate_n) v(if_p) v(if_n)"


def top_nodes():
    """The deck's nodes at the mixer's ports, so that a device on vss sits on ground."""
    line = next(line for line in DECK.split("\n") if line.startswith("xdut "))
    return dict(zip(decks.PORTS.split(), line.split()[1:-1]))


def grid_sweep(sweep=IF_GRID):
    kind, points, start, stop = sweep
    return f"{kind} {points} {start:g} {stop:g}"


def if_frequencies(sweep=IF_GRID):
    _, points, start, stop = sweep
    decades = math.log10(stop / start)
    return start * 10 ** (np.arange(round(decades * points) + 1) / points)


def bands():
    return f"lin {HARMONICS} {lo.LO_HZ:g} {HARMONICS * lo.LO_HZ:g}"


def ac_pair(analysis_name):
    """ac at the IF grid and at the LO harmonics, each appended to its file."""
    return [f"ac {grid_sweep()}", f"wrdata {analysis_name}_if.txt v(sense)",
            f"ac {bands()}", f"wrdata {analysis_name}_lo.txt v(sense)"]


def injections(groups):
    return "\n".join(f"i{group.name} {group.nodes[0]} {group.nodes[1]} dc 0 ac 0" for group in groups)


def finger_gm(path, model):
    return f"@{decks.noise_name(path, model)}[gm]"


def phase_lines(phase_offsets, index):
    return [f"alter v.xdut.v{parameter} dc={phase_offsets[gate][index]:.9g}"
            for parameter, gate in decks.LO_GATES.items()]


def control(phase_offsets, groups, gm_groups, full, output=True):
    """The control lines of a session: every phase, then the output side once."""
    lines = [SAVED]
    for index in range(len(next(iter(phase_offsets.values())))):
        lines += phase_lines(phase_offsets, index)
        lines.append("op")
        for group in gm_groups:
            lines.append(f"let gm_{group.name} = " + " + ".join(finger_gm(path, group.model) for path in group.paths))
        lines.append(f'echo "{index} ' + " ".join(f"$&gm_{group.name}" for group in gm_groups) + '" >> gm.txt')
        if full:
            lines += ["alter vrf_p acmag=0.5", "alter vrf_n acmag=0.5", "alter vrf_n acphase=180",
                      f"ac lin 1 {RF_HZ:g} {RF_HZ:g}", "let gate = v(xdut.gate_p) - v(xdut.gate_n)",
                      "wrdata rf.txt v(sense) gate",
                      "alter vrf_p acmag=0", "alter vrf_n acmag=0", "alter vrf_n acphase=0"]
            for source in SOURCES:
                lines += [f"alter {source} acmag=1"] + ac_pair("sources") + [f"alter {source} acmag=0"]
        for group in groups:
            lines += [f"alter i{group.name} acmag=1"] + ac_pair("groups") + [f"alter i{group.name} acmag=0"]
        lines += ["alter vrf_p acmag=1", "delete all",
                  f"noise v(sense) vrf_p {grid_sweep()} 1", "setplot previous", f"write noise_if_{index}.raw all",
                  f"noise v(sense) vrf_p {bands()} 1", "setplot previous", f"write noise_lo_{index}.raw all",
                  "alter vrf_p acmag=0", SAVED]
        if full:
            start, stop, step = SWEEP
            lines += [f"dc v.xdut.voff_rf {start:g} {stop:g} {step:g}", "wrdata sweep.txt v(sense)"]
        # ngspice slows with every plot that it keeps, so each phase's plots go once written
        lines.append("destroy all")
    if full and output:
        lines += ["alter iload_p acmag=0.5", "alter iload_n acmag=0.5", "alter iload_n acphase=180",
                  f"ac {grid_sweep()}", "let if_diff = v(if_p) - v(if_n)", "wrdata output.txt if_diff", "delete all",
                  f"noise v(if_p,if_n) iload_p {grid_sweep()} 1", "setplot previous", "write output_noise.raw all"]
    return "\n".join(lines)


def nodeset_lines(names, values):
    """.nodeset lines for the circuit's own nodes, less the devices' internal ones (name#part)."""
    lines = [f".nodeset {name}={value:.12g}" for name, value in zip(names, values)
             if name.startswith("v(") and name.endswith(")") and "#" not in name]
    if not lines:
        raise measure.MeasurementError("the operating point holds no node voltage")
    return "\n".join(lines)


def deck(levels, groups, nodesets, steps):
    return DECK.format(hold_p=f"{levels['drain_p']:.9g}", hold_n=f"{levels['drain_n']:.9g}",
                       sink_p=f"{levels['quad_p']:.9g}", sink_n=f"{levels['quad_n']:.9g}",
                       injections=injections(groups), nodesets=nodesets, steps=steps)


def session(header, cells_text, mixer_text, folder, offsets, levels, groups, gm_groups, full=True, output=True):
    """Write and run one mixer's frozen-phase session in folder, after the operating point that seeds it."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in list(folder.glob("*.txt")) + list(folder.glob("*.raw")):
        stale.unlink()

    # seed at the middle phase of the session
    middle = len(next(iter(offsets.values()))) // 2
    steps = "\n".join(phase_lines(offsets, middle) + ["op", "write nodeset.raw all"])
    deck_text, cells = spice.complete(deck(levels, groups, "", steps), cells_text + "\n" + mixer_text)
    spice.run(spice.assemble(deck_text, header, cells), folder, "nodeset")
    names, table = noise.read_raw(folder / "nodeset.raw")
    nodesets = nodeset_lines(names, table[0])

    text = deck(levels, groups, nodesets, control(offsets, groups, gm_groups, full, output))
    deck_text, cells = spice.complete(text, cells_text + "\n" + mixer_text)
    log = spice.run(spice.assemble(deck_text, header, cells), folder, "frozen")
    # .noise is wrong under KLU, so every session must have run on Sparse
    if "KLU" in log or "Using SPARSE" not in log:
        raise spice.SimulationError(f"the frozen-phase session in {folder} did not run on the Sparse solver")
    return folder


def read_table(path, rows, columns):
    """An appended wrdata file as a rows x columns array of finite numbers."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise measure.MeasurementError(f"{path} is not a table of numbers: {error}") from error
    if data.shape != (rows, columns):
        raise measure.MeasurementError(f"{path} holds {data.shape[0]} x {data.shape[1]} values, {rows} x {columns} expected")
    if not np.all(np.isfinite(data)):
        raise measure.MeasurementError(f"{path} holds a value that is not finite")
    return data


def read_complex(path, rows, columns=1):
    """Frequency, then one complex value a vector, from rows of an appended wrdata file."""
    data = read_table(path, rows, 1 + 2 * columns)
    return data[:, 0], [data[:, 1 + 2 * column] + 1j * data[:, 2 + 2 * column] for column in range(columns)]


def read_gm(path, count, groups):
    data = read_table(path, count, 1 + len(groups))
    if not np.array_equal(data[:, 0], np.arange(count)):
        raise measure.MeasurementError(f"{path} does not hold one row a phase in order")
    return {group.name: data[:, 1 + index] for index, group in enumerate(groups)}


class Frozen:
    """What a frozen-phase session gives, as arrays indexed [phase, frequency]."""

    def __init__(self, folder, count, groups, gm_groups, full=True, output=True):
        folder = pathlib.Path(folder)
        if_points = len(if_frequencies())
        per_phase = if_points
        self.if_hz = if_frequencies()
        self.lo_hz = lo.LO_HZ * np.arange(1, HARMONICS + 1)
        self.gm = read_gm(folder / "gm.txt", count, gm_groups)
        frequency, (values,) = read_complex(folder / "groups_if.txt", count * len(groups) * per_phase)
        if not np.allclose(frequency[:if_points], self.if_hz, rtol=1e-6):
            raise measure.MeasurementError(f"{folder / 'groups_if.txt'} is not on the IF grid")
        self.group_if = values.reshape(count, len(groups), if_points)
        _, (values,) = read_complex(folder / "groups_lo.txt", count * len(groups) * HARMONICS)
        self.group_lo = values.reshape(count, len(groups), HARMONICS)
        if full:
            _, (rf, gate) = read_complex(folder / "rf.txt", count, columns=2)
            self.rf, self.gate = rf, gate
            _, (values,) = read_complex(folder / "sources_if.txt", count * len(SOURCES) * if_points)
            self.source_if = values.reshape(count, len(SOURCES), if_points)
            _, (values,) = read_complex(folder / "sources_lo.txt", count * len(SOURCES) * HARMONICS)
            self.source_lo = values.reshape(count, len(SOURCES), HARMONICS)
            start, stop, step = SWEEP
            points = int(round((stop - start) / step)) + 1
            sweep = read_table(folder / "sweep.txt", count * points, 2)
            self.sweep_offset = np.linspace(start, stop, points)
            if not np.allclose(sweep[:points, 0], self.sweep_offset, atol=1e-9):
                raise measure.MeasurementError(f"{folder / 'sweep.txt'} is not on the sweep's offsets")
            self.sweep = sweep[:, 1].reshape(count, points)
        if full and output:
            frequency, (transimpedance,) = read_complex(folder / "output.txt", if_points)
            self.transimpedance = transimpedance

    def extend(self, other):
        """Append the phases of another part of the same session's grid."""
        self.gm = {name: np.concatenate([values, other.gm[name]]) for name, values in self.gm.items()}
        for name in ("group_if", "group_lo", "rf", "gate", "source_if", "source_lo", "sweep"):
            if hasattr(self, name):
                setattr(self, name, np.concatenate([getattr(self, name), getattr(other, name)]))
