"""LO-running transients: the LO phases to freeze, and the IF current shifts of gate steps."""
import math

import numpy as np

from allquiet import measure, spice, steps

LO_HZ = 2.43e9
PERIOD = 1 / LO_HZ
STEP = 1e-3
SETTLE_PERIODS = 73   # 30 ns from the LO's start
WINDOW_PERIODS = 37   # 15 ns a window
GAP_PERIODS = 20      # 8 ns after each step edge, five times the IF node's time constant
EDGE = 0.2e-9
CROSSING_SPAN = 0.3   # rad each side of a crossing
CROSSING_PHASES = 9   # at least 8 within the span
UNIFORM_PHASES = 16
AGREEMENT = 2e-3      # first and last rest windows, relative to the IF current's swing

# STEPPED DEVICES
# drain, gate, source (None for any) and models of each device stepped in its own window. One
# switch and one splitter stand for their four and two, which the layout draws alike.
STEPPED = {
    "switch": (("out_p", "quad_gate_p", "common_p"), ("sg13_lv_nmos",)),
    "bleeder_top": ((None, "bleed_gate_p", "vdd"), ("sg13_lv_pmos",)),
    "bleeder_bottom": ((None, "bleed_gate_n", None), ("sg13_lv_pmos",)),
    "splitter": (("common_p", "cascode_gate", None), ("sg13_lv_pmos",)),
}
REFERENCE_STEPPED = ("switch",)

DECK = """* model: LO-running transient, RF at rest, gate steps in their own windows
.include circuit/core.sp
.option method=gear reltol=1e-4
.param off_quad_p=0 off_quad_n=0 off_bleed_p=0 off_bleed_n=0 off_rf=0
.param lo_peak={{sqrt(800m*pwr(10, {lo_dbm}/10))}}

* SUPPLY
vsup vdd 0 {{vdd}}

* ENABLE
ven en_source 0 {{vdd}}
ren en_source en 1k

* RF AT REST, LO RUNNING
rrf_p rf_p 0 50
rrf_n rf_n 0 50
vlo_p lo_source_p 0 sin(0 {{lo_peak/2}} {lo_hz})
vlo_n lo_source_n 0 sin(0 {{-lo_peak/2}} {lo_hz})
rlo_p lo_source_p lo_p 50
rlo_n lo_source_n lo_n 50

* MIXER, QUAD SENSE AND IF LOAD
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n en quad_out_p quad_out_n out_p out_n allquiet_mixer
vsense_p out_p quad_out_p 0
vsense_n out_n quad_out_n 0
rif if_p if_n 1k
cif if_p if_n 1p

.control
save i(vsense_p) i(vsense_n) i(vsup) v(quad_out_p) v(quad_out_n) v(xdut.quad_gate_p) v(xdut.quad_gate_n) v(xdut.bleed_gate_p) v(xdut.bleed_gate_n) {margin}[vds] {margin}[vdss]
tran 2p {stop} 0 4p
let quad_p = i(vsense_p)
let quad_n = i(vsense_n)
let supply_current = -i(vsup)
let drain_p = v(quad_out_p)
let drain_n = v(quad_out_n)
let quad_gate_p = v(xdut.quad_gate_p)
let quad_gate_n = v(xdut.quad_gate_n)
let bleed_gate_p = v(xdut.bleed_gate_p)
let bleed_gate_n = v(xdut.bleed_gate_n)
let gm_margin = {margin}[vds] - {margin}[vdss]
wrdata lo_run.txt quad_p quad_n supply_current drain_p drain_n quad_gate_p quad_gate_n bleed_gate_p bleed_gate_n gm_margin
.endc
.end
"""
COLUMNS = ["quad_p", "quad_n", "supply_current", "drain_p", "drain_n",
           "quad_gate_p", "quad_gate_n", "bleed_gate_p", "bleed_gate_n", "gm_margin"]


def windows(count):
    """Start and stop of the rest window, each step's window and the last rest window, in s."""
    spans, start = [], SETTLE_PERIODS
    spans.append((start, start + WINDOW_PERIODS))
    start += WINDOW_PERIODS
    for _ in range(count + 1):
        spans.append((start + GAP_PERIODS, start + GAP_PERIODS + WINDOW_PERIODS))
        start += GAP_PERIODS + WINDOW_PERIODS
    return [(first * PERIOD, last * PERIOD) for first, last in spans]


def step_pwl(on, off):
    """A STEP-high PWL between on and off, with EDGE-long edges."""
    return (f"pwl(0 0 {on:.6e} 0 {on + EDGE:.6e} {STEP} {off:.6e} {STEP} {off + EDGE:.6e} 0)")


def stepped_netlist(netlist_text, names):
    """Cells with a PWL source in series with the gate of each stepped device, one window each."""
    spans = windows(len(names))
    for index, name in enumerate(names):
        nets, models = STEPPED[name]
        on = spans[index + 1][0] - GAP_PERIODS * PERIOD
        netlist_text = steps.step_switch(netlist_text, *nets, f"step_{name}", value=step_pwl(on, spans[index + 1][1]),
                                         models=models)
    return netlist_text


def deck(names, margin_device, lo_dbm=0.0):
    stop = windows(len(names))[-1][1]
    return DECK.format(lo_dbm=lo_dbm, lo_hz=LO_HZ, stop=f"{stop:.6e}", margin=f"@n.xdut.{margin_device}.nsg13_lv_nmos")


def run(header, netlist_text, mixer_text, folder, names, lo_dbm=0.0):
    """Run the transient; return its waveforms."""
    device = steps.transconductor_path(netlist_text + "\n" + mixer_text)
    deck_text, cells = spice.complete(deck(names, device, lo_dbm), stepped_netlist(netlist_text, names) + "\n" + mixer_text)
    spice.run(spice.assemble(deck_text, header, cells), folder, "lo_run")
    return measure.read_wrdata(folder / "lo_run.txt", COLUMNS)


def shifts(waves, names):
    """Quad differential current shift (A) of each step, and the rest window's levels.

    The rest level is interpolated in time between the first and last rest windows, so a
    slow drift does not enter the shifts, and the two must agree within AGREEMENT of the
    quad current's swing, because a run that is still settling has no shifts to give.
    """
    time = waves["time"]
    spans = windows(len(names))
    stop = spans[-1][1]
    measure.check_run(time, waves["supply_current"], stop, WINDOW_PERIODS * PERIOD)
    current = waves["quad_p"] - waves["quad_n"]
    means = [measure.window_mean(time, current, first, last) for first, last in spans]
    swing = float(np.max(current) - np.min(current))
    if abs(means[-1] - means[0]) > AGREEMENT * swing:
        raise measure.NoFigure(f"the quad current at rest moved {1e6 * (means[-1] - means[0]):.3g} uA between the first and last windows")
    centres = [(first + last) / 2 for first, last in spans]
    rest = np.interp(centres, [centres[0], centres[-1]], [means[0], means[-1]])
    return {name: (means[index + 1] - rest[index + 1]) / STEP for index, name in enumerate(names)}


def levels(waves):
    """Mean drain levels and quad currents (A) over the first rest window."""
    first, last = windows(0)[0]
    time = waves["time"]
    return {name: measure.window_mean(time, waves[name], first, last)
            for name in ("drain_p", "drain_n", "quad_p", "quad_n")}


def fold(waves, name, start, periods=WINDOW_PERIODS, points=720):
    """One LO period of a waveform, averaged over the window's periods, on a uniform phase grid."""
    time = waves["time"]
    phase = np.linspace(0, 2 * math.pi, points, endpoint=False)
    samples = [np.interp(start + (count + phase / (2 * math.pi)) * PERIOD, time, waves[name]) for count in range(periods)]
    return phase, np.mean(samples, axis=0)


def crossings(phase, differential):
    """Phases (rad) where a folded differential waveform crosses zero, rising and falling."""
    found = []
    following = np.roll(differential, -1)
    for index in np.nonzero(np.sign(differential) != np.sign(following))[0]:
        step = phase[1] - phase[0]
        fraction = differential[index] / (differential[index] - following[index])
        found.append((phase[index] + fraction * step) % (2 * math.pi))
    if len(found) != 2:
        raise measure.MeasurementError(f"the quad gates cross {len(found)} times a period, two expected")
    return sorted(found)


def grid(crossing_phases, uniform=UNIFORM_PHASES, dense=CROSSING_PHASES, span=CROSSING_SPAN, shift=0.0):
    """Phases and their weights (rad, summing to 2 pi): a uniform grid and dense points at each crossing.

    Each weight is half the distance between a phase's neighbours on the circle.
    """
    step = 2 * math.pi / uniform
    points = [(index + shift) * step for index in range(uniform)]
    dense_step = 2 * span / (dense - 1)
    for centre in crossing_phases:
        points += [centre - span + (index + shift) * dense_step for index in range(dense)]
    points = np.unique(np.round(np.mod(points, 2 * math.pi), 9))
    before = np.roll(points, 1)
    after = np.roll(points, -1)
    weights = np.mod(after - before, 2 * math.pi) / 2
    return points, weights


def gate_offsets(waves, phases, reference_start=None):
    """Each LO coupler's gate voltage less its mean, at each phase (V), from the first rest window."""
    start = windows(0)[0][0] if reference_start is None else reference_start
    offsets = {}
    for name in ("quad_gate_p", "quad_gate_n", "bleed_gate_p", "bleed_gate_n"):
        phase, folded = fold(waves, name, start)
        offsets[name] = np.interp(phases, phase, folded - folded.mean(), period=2 * math.pi)
    return offsets


def least_margin(waves):
    """Least Vds - Vdsat of the watched transconductor device over the first rest window (V)."""
    first, last = windows(0)[0]
    inside = (waves["time"] >= first) & (waves["time"] <= last)
    return float(np.min(waves["gm_margin"][inside]))


def amplitude(waves):
    """Quad-gate differential LO amplitude (V peak) over the first rest window."""
    first, last = windows(0)[0]
    differential = waves["quad_gate_p"] - waves["quad_gate_n"]
    return abs(measure.fourier_term(waves["time"], differential, LO_HZ, first, last))
