#!/usr/bin/env python3
"""IF DC shift from a 1 mV step in series with one switch gate, in this mixer and the reference mixer.

Prints switch_cut_db (20 log10 of the reference's shift over this mixer's) with the shifts
beside it, and bleeder_ratio, the shift from the same step at one bleeder coupler's bias pin
over this mixer's switch shift. The reference mixer is circuit/mixer.sp with its bleeder
couplers' bias pins on vdd. The cut is printed by the model's rule (figures.printed_cut). This
bench runs outside signoff (make findings, make crossings); the model prints the rows' figures.
"""
import argparse
import concurrent.futures
import math
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from allquiet import measure, spice, steps  # noqa: E402
from allquiet.model import figures as rule  # noqa: E402

DECK = ROOT / "benches" / "bias_step.sp"
MIXER = ROOT / "circuit" / "mixer.sp"
STEP = 1e-3
LO_HZ = 2.43e9
STOP = 120e-9
PERIODS = 97  # whole LO periods a window, two windows before the stop

# drain, gate and source of the stepped switch
SWITCH = ("out_p", "quad_gate_p", "common_p")
BLEEDER_GATE = "bleed_gate_p"

CASES = {
    "none": ("mixer", {}),
    "bleeder": ("mixer", {"step_bleed": STEP}),
    "switch": ("mixer", {"step_switch": STEP}),
    "reference_none": ("reference", {}),
    "reference_switch": ("reference", {"step_switch": STEP}),
}


def decks(mixer_text, netlist_text):
    """Netlists of this mixer and the reference mixer, each with both steps in place."""
    stepped = steps.step_switch(netlist_text, *SWITCH, "step_switch")
    mixer_text = steps.step_coupler_bias(mixer_text, BLEEDER_GATE, "step_bleed")
    return {"mixer": stepped + "\n" + mixer_text,
            "reference": stepped + "\n" + steps.reference_mixer(mixer_text)}


def probe_margin(deck_text, device):
    """The deck with the transconductor's Vds - Vdsat saved and written as a fourth column."""
    vector = f"@n.xdut.{device}.nsg13_lv_nmos"
    save = "save v(if_p) v(if_n) i(vsup) v(xdut.quad_gate_p) v(xdut.quad_gate_n)"
    write = "wrdata bias_step.txt if_diff supply_current quad_gate"
    if deck_text.count(save + "\n") != 1 or deck_text.count(write + "\n") != 1:
        raise steps.WiringError("the bias_step deck has no single save and wrdata line to extend")
    deck_text = deck_text.replace(save + "\n", f"{save} {vector}[vds] {vector}[vdss]\n")
    return deck_text.replace(write + "\n", f"let gm_margin = {vector}[vds] - {vector}[vdss]\n{write} gm_margin\n")


def levels(path):
    """IF DC level, quad-gate LO amplitude and least transconductor margin over the last window."""
    waves = measure.read_wrdata(path, ["if_diff", "supply_current", "quad_gate", "gm_margin"])
    window = PERIODS / LO_HZ
    time = waves["time"]
    measure.check_run(time, waves["supply_current"], STOP, window)
    level = measure.window_mean(time, waves["if_diff"], STOP - window, STOP)
    amplitude = abs(measure.fourier_term(time, waves["quad_gate"], LO_HZ, STOP - window, STOP))
    inside = (time >= STOP - window) & (time <= STOP)
    return level, amplitude, float(np.min(waves["gm_margin"][inside]))


def cut_db(reference_shift, shift):
    """How far this mixer's shift lies under the reference's, in dB."""
    if reference_shift == 0 or shift == 0:
        raise measure.MeasurementError("a step moved the IF level by exactly zero")
    return 20 * math.log10(abs(reference_shift) / abs(shift))


def figures(results):
    """Figures from the (level, amplitude, margin) of each case."""
    shift = {case: results[case][0] - results["none"][0] for case in ("bleeder", "switch")}
    shift["reference_switch"] = results["reference_switch"][0] - results["reference_none"][0]
    values = {f"{case}_shift_uv": 1e6 * value for case, value in shift.items()}
    values["bleeder_ratio"] = abs(shift["bleeder"] / shift["switch"])
    amplitude_db = 20 * math.log10(results["none"][1] / results["reference_none"][1])
    values["quad_gate_ratio_db"] = amplitude_db
    values["gm_margin_mv"] = 1e3 * results["none"][2]
    values["reference_gm_margin_mv"] = 1e3 * results["reference_none"][2]
    cut = cut_db(shift["reference_switch"], shift["switch"])
    printed, reason = rule.printed_cut(cut, results["none"][2], results["reference_none"][2], amplitude_db)
    if printed is None:
        print(f"bias_step: no switch_cut_db: {reason}", file=sys.stderr)
    else:
        values["switch_cut_db"] = printed
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    spice.add_corner_arguments(parser)
    parser.add_argument("--jobs", type=int, default=len(CASES),
                        help="outside signoff: ngspice sessions at a time (signoff runs all five together)")
    args = parser.parse_args()
    header, netlist, folder, _ = spice.bench_inputs(args, "bias_step")
    jobs = len(CASES) if "SIGNOFF_HEADER" in os.environ else max(1, args.jobs)

    def simulate(case):
        mixer, values = CASES[case]
        params = {"step_bleed": 0, "step_switch": 0, **values}
        case_header = header + ".param " + " ".join(f"{name}={value}" for name, value in params.items()) + "\n"
        deck_text, complete = spice.complete(probe_margin(DECK.read_text(), device), netlists[mixer])
        spice.run(spice.assemble(deck_text, case_header, complete), folder / case, "bias_step")
        return levels(folder / case / "bias_step.txt")

    def run_all():
        # one single-threaded ngspice session a case, side by side
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
            results = dict(zip(CASES, pool.map(simulate, CASES)))
        return figures(results)

    try:
        netlists = decks(MIXER.read_text(), netlist)
        device = steps.transconductor_path(netlists["mixer"])
    except steps.WiringError as error:
        print(f"bias_step: {error}", file=sys.stderr)
        return 1
    return measure.report("bias_step", run_all, errors=(spice.SimulationError,))


if __name__ == "__main__":
    sys.exit(main())
