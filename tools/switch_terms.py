#!/usr/bin/env python3
"""Split the switch-step shift into its terms by runs on modified copies of the netlist.

Each variant edits a copy of the leaf cells (ideal elements allowed, since these copies are
never part of the mixer) and runs the four LO-running transients of benches/bias_step.py:
this mixer and the reference mixer, each without and with a 1 mV step on one switch gate.
"""
import argparse
import concurrent.futures
import importlib.util
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from allquiet import spice, steps  # noqa: E402

SPEC = importlib.util.spec_from_file_location("bias_step", ROOT / "benches" / "bias_step.py")
bias_step = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bias_step)

CASES = ["none", "switch", "reference_none", "reference_switch"]


def add_to(cells, cell, lines):
    text = cells[cell]
    cells[cell] = text.replace(".ends", lines.rstrip("\n") + "\n.ends", 1)


# VARIANTS
def baseline(cells, mixer):
    return cells, mixer


def common_capacitance(delta):
    """An ideal capacitor of delta farads on each common node (negative removes capacitance)."""
    def variant(cells, mixer):
        add_to(cells, "switch_quad", f"cterm_p common_p vss {delta}\ncterm_n common_n vss {delta}\n")
        return cells, mixer
    return variant


def conductance_cancel(cell, conductance, level):
    """A linear current into each common node that cancels a device's output conductance there.

    The transconductor sinks more current as the node rises, the splitter sources less, so
    both are cancelled by a current g (v - level) pushed into the node.
    """
    def variant(cells, mixer):
        # the bleeder has no vss pin, so its cancelling current comes from vdd
        rail = "vdd" if cell == "bleeder" else "vss"
        add_to(cells, cell, "".join(f"bterm_{side} {rail} common_{side} i={conductance}*(v(common_{side})-{level})\n"
                                    for side in "pn"))
        return cells, mixer
    return variant


def ideal_cascode(cells, mixer):
    """Transconductor drains behind an ideal regulated cascode of the same size."""
    text = cells["transconductor"]
    size = re.search(r"^xm_p common_p gate_p vss vss sg13_lv_nmos (w=\S+ l=\S+ ng=\S+ as=\S+ ad=\S+ ps=\S+ pd=\S+)", text, re.M).group(1)
    for side in "pn":
        text = re.sub(rf"^xm_{side} common_{side} ", f"xm_{side} inner_{side} ", text, count=1, flags=re.M)
        text = text.replace(".ends", f"xcascode_{side} common_{side} cascode_gate_{side} inner_{side} vss sg13_lv_nmos {size}\n"
                                     f"ecascode_{side} cascode_gate_{side} vss vol='0.62+30*(0.25-v(inner_{side}))'\n.ends", 1)
    cells["transconductor"] = text
    return cells, mixer


def quad_gate_load(capacitance):
    """An ideal capacitor from each quad gate to vss, which lowers the quad's LO amplitude."""
    def variant(cells, mixer):
        add_to(cells, "switch_quad", f"cterm_gate_p quad_gate_p vss {capacitance}\ncterm_gate_n quad_gate_n vss {capacitance}\n")
        return cells, mixer
    return variant


def window_reset(conductance, level, width=0.12):
    """Each common node pulled to level while the quad gates are within width of each other.

    It sits in the quad, so it acts in the reference mixer too; compare this mixer's shift
    with the reference of the baseline.
    """
    window = f"exp(-pwr((v(quad_gate_p)-v(quad_gate_n))/{width},2))"
    def variant(cells, mixer):
        add_to(cells, "switch_quad", "".join(f"breset_{side} common_{side} vss i={conductance}*(v(common_{side})-{level})*{window}\n"
                                             for side in "pn"))
        return cells, mixer
    return variant


def bleed_window_tie(conductance, width=0.25):
    """The two common nodes tied while both bleeder gates are low, which is never in the reference."""
    window = (f"exp(-pwr((v(bleed_gate_p)-v(bleed_gate_n))/{width},2))"
              f"/(1+exp((v(bleed_gate_p)+v(bleed_gate_n)-1.6)/0.04))")
    def variant(cells, mixer):
        add_to(cells, "bleeder", f"btie common_p common_n i={conductance}*(v(common_p)-v(common_n))*{window}\n")
        return cells, mixer
    return variant


def combine(*variants):
    def variant(cells, mixer):
        for each in variants:
            cells, mixer = each(cells, mixer)
        return cells, mixer
    return variant


VARIANTS = {
    "baseline": baseline,
    "common_minus_100f": common_capacitance("-100f"),
    "common_plus_150f": common_capacitance("150f"),
    "transconductor_gds_cancelled": conductance_cancel("transconductor", "0.83m", "0.55"),
    "splitter_gds_cancelled": conductance_cancel("bleeder", "0.56m", "0.6"),
    "ideal_cascode": ideal_cascode,
    "quad_gate_amplitude_0p7": quad_gate_load("1.4p"),
    "window_reset_10m": window_reset("10m", "0.38"),
    "bleed_window_tie_10m": bleed_window_tie("10m"),
    "both_gds_cancelled": combine(conductance_cancel("transconductor", "0.83m", "0.55"),
                                  conductance_cancel("bleeder", "0.56m", "0.6")),
}


def sources(revision):
    """Leaf cells and mixer.sp as they stand in the work tree, or at a git revision."""
    def read(name):
        if revision is None:
            return (ROOT / "circuit" / f"{name}.sp").read_text()
        return subprocess.run(["git", "show", f"{revision}:circuit/{name}.sp"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout
    return {name: read(name) for name in spice.LEAVES}, read("mixer"), read("core")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("variants", nargs="*", default=list(VARIANTS))
    parser.add_argument("--corner", default="typical", choices=sorted(spice.CORNERS))
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--revision", help="git revision whose circuit/ to modify (default: the work tree)")
    args = parser.parse_args()
    header = spice.header(args.corner)
    deck = bias_step.DECK.read_text()
    leaves, mixer_text, core_text = sources(args.revision)

    def simulate(job):
        variant, case = job
        cells, mixer = VARIANTS[variant](dict(leaves), mixer_text)
        netlists = bias_step.decks(mixer, "".join(text + "\n" for text in cells.values()) + core_text)
        which, values = bias_step.CASES[case]
        params = {"step_bleed": 0, "step_switch": 0, **values}
        case_header = header + ".param " + " ".join(f"{k}={v}" for k, v in params.items()) + "\n"
        folder = ROOT / "build" / "sim" / f"switch_terms-{args.corner}-{args.revision or 'tree'}" / variant / case
        # the revision's core.sp stands in for the work tree's
        device = steps.transconductor_path(netlists[which])
        deck_text, netlist = spice.complete(bias_step.probe_margin(deck, device), netlists[which])
        spice.run(spice.assemble(deck_text, case_header, netlist), folder, "bias_step")
        return bias_step.levels(folder / "bias_step.txt")

    jobs = [(variant, case) for variant in args.variants for case in CASES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.workers) as pool:
        results = dict(zip(jobs, pool.map(simulate, jobs)))
    print(f"{'variant':32s} {'mixer uV':>10s} {'reference uV':>13s} {'cut dB':>7s} {'quad gate dB':>13s}")
    for variant in args.variants:
        level = {case: results[(variant, case)] for case in CASES}
        mixer = 1e6 * (level["switch"][0] - level["none"][0])
        reference = 1e6 * (level["reference_switch"][0] - level["reference_none"][0])
        amplitude = 20 * __import__("math").log10(level["none"][1] / level["reference_none"][1])
        print(f"{variant:32s} {mixer:10.1f} {reference:13.1f} {bias_step.cut_db(reference, mixer):7.2f} {amplitude:13.3f}")


if __name__ == "__main__":
    main()
