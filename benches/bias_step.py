#!/usr/bin/env python3
"""IF DC shift from a 1 mV gate step: bleeder coupler, quad coupler and one switch.

The switch step sits in series with the gate of xm_pp alone, inserted into a copy of
switch_quad. The reference mixer is the same netlist with its bleeder couplers' bias
pins on vdd, so the bleeder is off while its gates still load the LO.
"""
import argparse
import concurrent.futures
import importlib.util
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from allquiet import spice  # noqa: E402

STEP = 1e-3
LIMIT = 0.1  # bleeder shift over one switch's shift in the reference mixer

CASES = {
    "none": {"step_bleed": 0, "step_quad": 0, "step_switch": 0},
    "bleeder": {"step_bleed": STEP, "step_quad": 0, "step_switch": 0},
    "quad": {"step_bleed": 0, "step_quad": STEP, "step_switch": 0},
    "switch": {"step_bleed": 0, "step_quad": 0, "step_switch": STEP},
    "reference_none": {"step_bleed": 0, "step_quad": 0, "step_switch": 0},
    "reference_switch": {"step_bleed": 0, "step_quad": 0, "step_switch": STEP},
}


def offset_reader():
    path = ROOT / "benches" / "mixer_offset.py"
    spec = importlib.util.spec_from_file_location("mixer_offset", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.offset_mv


def switch_step(quad_text):
    """Put a source in series with the gate of xm_pp."""
    pattern = re.compile(r"^(xm_pp \S+) quad_gate_p ", re.M)
    if len(pattern.findall(quad_text)) != 1:
        raise SystemExit("bias_step: switch_quad has no single xm_pp driven from quad_gate_p")
    text = pattern.sub(r"\1 gate_step ", quad_text)
    return text.replace(".ends", "vstep_switch gate_step quad_gate_p {step_switch}\n.ends", 1)


def reference_mixer(deck_text):
    """Bleeder couplers' bias pins on vdd."""
    text, count = re.subn(r"^(xbleed_[pn] \S+ \S+) \S+ coupler", r"\1 vdd coupler", deck_text, flags=re.M)
    if count != 2:
        raise SystemExit("bias_step: the deck has no pair of bleeder couplers")
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical", choices=sorted(spice.CORNERS))
    args = parser.parse_args()
    offset_mv = offset_reader()
    deck = (ROOT / "benches" / "bias_step.sp").read_text()
    cells = spice.leaf_texts()
    cells["switch_quad"] = switch_step(cells["switch_quad"])
    netlist = "\n".join(cells.values())
    folder = ROOT / "build" / "sim" / f"bias_step-{args.corner}"

    def simulate(case):
        params = " ".join(f"{name}={value}" for name, value in CASES[case].items())
        header = spice.header(args.corner) + f".param {params}\n"
        text = reference_mixer(deck) if case.startswith("reference") else deck
        spice.run(spice.assemble(text, header, netlist), folder / case, "bias_step")
        return offset_mv(folder / case / "mixer_offset.txt")

    # single-threaded ngspice sessions side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(CASES)) as pool:
        offsets = dict(zip(CASES, pool.map(simulate, CASES)))

    shifts = {case: offsets[case] - offsets["none"] for case in ("bleeder", "quad", "switch")}
    shifts["reference_switch"] = offsets["reference_switch"] - offsets["reference_none"]
    for case, shift in shifts.items():
        print(f"{case}_shift_uv = {shift * 1e3:.4g}")
    ratio = abs(shifts["bleeder"] / shifts["reference_switch"])
    print(f"bleeder_over_reference_switch = {ratio:.4g}")
    print("bias_step: " + ("met" if ratio < LIMIT else "MISSED") + f" (limit {LIMIT})")
    return 0 if ratio < LIMIT else 1


if __name__ == "__main__":
    sys.exit(main())
