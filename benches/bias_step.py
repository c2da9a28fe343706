#!/usr/bin/env python3
"""IF DC shift from a 1 mV step in series with one switch gate, in this mixer and the reference mixer.

Prints switch_cut_db (20 log10 of the reference's shift over this mixer's) with the shifts
beside it, and bleeder_ratio, the shift from the same step at one bleeder coupler's bias pin
over this mixer's switch shift. The reference mixer is circuit/mixer.sp with its bleeder
couplers' bias pins on vdd. The cut is printed only when the quad-gate LO amplitudes of the
two mixers agree within 0.1 dB.
"""
import argparse
import concurrent.futures
import math
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from allquiet import measure, spice, steps  # noqa: E402

DECK = ROOT / "benches" / "bias_step.sp"
MIXER = ROOT / "circuit" / "mixer.sp"
STEP = 1e-3
LO_HZ = 2.43e9
STOP = 200e-9
PERIODS = 97  # whole LO periods a window, two windows before the stop
AMPLITUDE_DB = 0.1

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


def levels(path):
    """IF DC level and quad-gate LO amplitude over the last window of one run."""
    waves = measure.read_wrdata(path, ["if_diff", "supply_current", "quad_gate"])
    window = PERIODS / LO_HZ
    time = waves["time"]
    measure.check_run(time, waves["supply_current"], STOP, window)
    level = measure.window_mean(time, waves["if_diff"], STOP - window, STOP)
    amplitude = abs(measure.fourier_term(time, waves["quad_gate"], LO_HZ, STOP - window, STOP))
    return level, amplitude


def cut_db(reference_shift, shift):
    """How far this mixer's shift lies under the reference's, in dB."""
    if reference_shift == 0 or shift == 0:
        raise measure.MeasurementError("a step moved the IF level by exactly zero")
    return 20 * math.log10(abs(reference_shift) / abs(shift))


def figures(results):
    """Figures from the (level, amplitude) of each case."""
    shift = {case: results[case][0] - results["none"][0] for case in ("bleeder", "switch")}
    shift["reference_switch"] = results["reference_switch"][0] - results["reference_none"][0]
    values = {f"{case}_shift_uv": 1e6 * value for case, value in shift.items()}
    values["bleeder_ratio"] = abs(shift["bleeder"] / shift["switch"])
    amplitude_db = 20 * math.log10(results["none"][1] / results["reference_none"][1])
    values["quad_gate_ratio_db"] = amplitude_db
    if abs(amplitude_db) <= AMPLITUDE_DB:
        values["switch_cut_db"] = cut_db(shift["reference_switch"], shift["switch"])
    else:
        print(f"bias_step: no switch_cut_db: quad-gate LO amplitudes differ by {amplitude_db:.3f} dB", file=sys.stderr)
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical", choices=sorted(spice.CORNERS),
                        help="outside signoff: the corner whose kit models to load")
    parser.add_argument("--folder", help="outside signoff: run folder")
    args = parser.parse_args()

    if "SIGNOFF_HEADER" in os.environ:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        header = spice.header(args.corner)
        netlist = spice.leaf_netlist()
        folder = pathlib.Path(args.folder or ROOT / "build" / "sim" / f"bias_step-{args.corner}")

    def simulate(case):
        mixer, values = CASES[case]
        params = {"step_bleed": 0, "step_switch": 0, **values}
        case_header = header + ".param " + " ".join(f"{name}={value}" for name, value in params.items()) + "\n"
        deck_text, complete = spice.complete(DECK.read_text(), netlists[mixer])
        spice.run(spice.assemble(deck_text, case_header, complete), folder / case, "bias_step")
        return levels(folder / case / "bias_step.txt")

    def run_all():
        # one single-threaded ngspice session a case, side by side
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(CASES)) as pool:
            results = dict(zip(CASES, pool.map(simulate, CASES)))
        return figures(results)

    try:
        netlists = decks(MIXER.read_text(), netlist)
    except steps.WiringError as error:
        print(f"bias_step: {error}", file=sys.stderr)
        return 1
    return measure.report("bias_step", run_all, errors=(spice.SimulationError,))


if __name__ == "__main__":
    sys.exit(main())
