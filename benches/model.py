#!/usr/bin/env python3
"""Behavioural model of the mixer: gain, compression, offset and noise from frozen LO phases.

Prints nf_dsb_db, flicker_corner_mhz, switch_noise_cut_db, switch_cut_db, bleeder_ratio,
residual_quad_current and gain_error_db with the figures behind them. Every noise figure is an estimate from .noise at frozen phases (doc/model.rst).
"""
import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from allquiet import measure, spice, steps  # noqa: E402
from allquiet.model import decks, figures, noise, phases, transfers  # noqa: E402

MIXER = ROOT / "circuit" / "mixer.sp"
TRAN_DECK = ROOT / "benches" / "mixer_tran.sp"
TRAN_STOP = 130e-9
TRAN_WINDOW = 100e-9  # 243 LO, 244 RF and one IF period
SETTLE_WINDOW = 100 / phases.LO_HZ  # supply current of the last 100 LO periods against the 100 before
MISMATCH_LIB = "sg13g2_moslv_mismatch.lib"


# The reference's power-down devices are off, or sit at a rail with no current, while en is
# high. Their noise reaches no output, and leaving them out saves a fifth of the injections.
POWER_DOWN = ("xen_pull", "xoff_", "xon_", "xpark_")


def input_groups(cells_text, mixer_text):
    """Noise groups of the input side: every kit device but the load's, less shorted dummies
    and the power-down devices."""
    found = decks.devices(spice.with_core(cells_text) + "\n" + mixer_text, top_nodes=transfers.top_nodes())
    return [group for group in decks.groups(found)
            if group.block != "xload" and group.nodes[0] != group.nodes[1] and not power_down(group)]


def power_down(group):
    return group.block == "xreference" and all(path.split(".")[-1].startswith(POWER_DOWN) for path in group.paths)


def gain_transient(header, cells_text, mixer_text, folder, lo_dbm=0.0):
    """Conversion gain (dB) of the transistors from one short transient at -40 dBm."""
    text = TRAN_DECK.read_text()
    for pattern, new in ((r"^tran 2p \S+ 0 (\S+)$", rf"tran 2p {TRAN_STOP:.6g} 0 \g<1>"), (r"^\.param lo_dbm=0$", f".param lo_dbm={lo_dbm:g}")):
        text, count = re.subn(pattern, new, text, flags=re.M)
        if count != 1:
            raise steps.WiringError(f"benches/mixer_tran.sp has no single '{pattern}' line to change")
    deck_text, cells = spice.complete(text, cells_text + "\n" + mixer_text)
    spice.run(spice.assemble(deck_text, header + f".param rf_dbm={figures.SMALL_DBM}\n", cells), folder, "mixer_tran")
    waves = measure.read_wrdata(folder / "mixer_tran.txt", ["if_diff", "supply_current", "rf_gate"])
    measure.check_run(waves["time"], waves["supply_current"], TRAN_STOP, SETTLE_WINDOW)
    term = measure.fourier_term(waves["time"], waves["if_diff"], figures.IF_HZ, TRAN_STOP - TRAN_WINDOW, TRAN_STOP)
    return measure.gain_db(abs(term), measure.open_circuit_peak(figures.SMALL_DBM))


def threshold_sigma(model, area):
    """Threshold sigma (V) of one device of this gate area (m^2), from the kit's mismatch library."""
    text = (spice.kit() / "models" / MISMATCH_LIB).read_text()
    match = re.search(rf"\.param\s+sg13g2_lv_{model[-4:]}_delvto_mm\s*=\s*(\S+)", text)
    if not match:
        raise steps.WiringError(f"no threshold mismatch for {model} in the kit's {MISMATCH_LIB}")
    return float(match.group(1)) / math.sqrt(area * 1e12)


def temperature(header):
    match = re.search(r"^\.temp\s+(\S+)", header, re.M)
    if not match:
        raise steps.WiringError("the header sets no temperature")
    return float(match.group(1)) + 273.15


class Run:
    """The runs of one mixer: its LO-running transient, then its frozen-phase session."""

    def __init__(self, args, header, cells_text, folder, reference):
        self.header, self.cells, self.folder = header, cells_text, folder
        self.reference = reference
        self.mixer_text = decks.model_mixer(pathlib.Path(args.mixer).read_text(), reference=reference)
        self.names = list(phases.REFERENCE_STEPPED if reference else phases.STEPPED)
        self.args = args
        groups = input_groups(cells_text, self.mixer_text)
        self.groups = [group for group in groups if decks.role(group) == "switch"] if reference else groups
        self.gm_groups = [group for group in self.groups if group.model in decks.MOS]

    def transient(self):
        self.waves = phases.run(self.header, self.cells, self.mixer_text, self.folder / "lo_run", self.names,
                                lo_dbm=self.args.lo_dbm)
        self.step_transfers = phases.shifts(self.waves, self.names)
        self.levels = phases.levels(self.waves)
        self.amplitude = phases.amplitude(self.waves)
        self.margin = phases.least_margin(self.waves)
        start = phases.windows(0)[0][0]
        phase, gate_p = phases.fold(self.waves, "quad_gate_p", start)
        _, gate_n = phases.fold(self.waves, "quad_gate_n", start)
        self.crossings = phases.crossings(phase, gate_p - gate_n)
        self.phases, self.weights = phases.grid(self.crossings, uniform=self.args.uniform_phases,
                                                dense=self.args.crossing_phases, shift=self.args.phase_shift)
        self.offsets = phases.gate_offsets(self.waves, self.phases)

    def quad_sum(self, grid):
        """The quad's whole current (both outputs) folded onto one LO period, at the phases of grid."""
        start = phases.windows(0)[0][0]
        waves = dict(self.waves)
        waves["quad_sum"] = self.waves["quad_p"] + self.waves["quad_n"]
        phase, folded = phases.fold(waves, "quad_sum", start)
        return np.interp(grid, phase, folded, period=2 * math.pi)

    def frozen(self, parts=1):
        """The frozen-phase session, split over parts ngspice runs of consecutive phases."""
        count = len(self.phases)
        bounds = np.linspace(0, count, parts + 1).round().astype(int)
        chunks = [(first, last, self.folder / f"frozen_{index}") for index, (first, last) in enumerate(zip(bounds, bounds[1:]))]

        def simulate(chunk):
            first, last, folder = chunk
            offsets = {gate: values[first:last] for gate, values in self.offsets.items()}
            transfers.session(self.header, self.cells, self.mixer_text, folder, offsets, self.levels, self.groups,
                              self.gm_groups, full=not self.reference, output=first == 0)
            return transfers.Frozen(folder, last - first, self.groups, self.gm_groups, full=not self.reference,
                                    output=first == 0)

        with concurrent.futures.ThreadPoolExecutor(max_workers=parts) as pool:
            results = list(pool.map(simulate, chunks))
        self.result = results[0]
        for part in results[1:]:
            self.result.extend(part)
        total_if, white_if = [], []
        total_lo, white_lo = [], []
        for first, last, folder in chunks:
            for index in range(last - first):
                _, total, white = noise.densities(folder / f"noise_if_{index}.raw", self.groups)
                total_if.append(total)
                white_if.append(white)
                _, total, white = noise.densities(folder / f"noise_lo_{index}.raw", self.groups)
                total_lo.append(total)
                white_lo.append(white)
        self.model = figures.Mixer(self.phases, self.weights, self.result, self.groups, self.step_transfers,
                                   (np.array(total_if), np.array(white_if)), (np.array(total_lo), np.array(white_lo)),
                                   temperature(self.header))
        if not self.reference:
            _, total, white = noise.output_density(chunks[0][2] / "output_noise.raw")
            self.output_side = (total, white)


def offset_mv(run):
    """3 sigma IF offset (mV) from the input side's threshold mismatch."""
    model = run.model
    sensitivities, sigmas = [], []
    for index, group in enumerate(run.groups):
        if group.model not in decks.MOS:
            continue
        device = figures.stand_in(group)
        if device is not None:
            sensitivity = run.step_transfers[device]
        else:
            transfer = run.result.group_if[:, index, 0] * run.result.gm[group.name]
            sensitivity = noise.coefficient(transfer, model.phases, model.weights, 0)
        fingers = [threshold_sigma(group.model, area) ** 2 for area in group.areas]
        sensitivities.append(abs(sensitivity))
        sigmas.append(math.sqrt(sum(fingers)) / len(fingers))
    current = figures.offset_sigma(sensitivities, sigmas)
    return 3e3 * current * abs(run.result.transimpedance[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    spice.add_corner_arguments(parser)
    parser.add_argument("--uniform-phases", type=int, default=phases.UNIFORM_PHASES)
    parser.add_argument("--crossing-phases", type=int, default=phases.CROSSING_PHASES)
    parser.add_argument("--phase-shift", type=float, default=0.0, help="grid shift, in steps")
    parser.add_argument("--lo-dbm", type=float, default=0.0)
    parser.add_argument("--table", help="write the IF grid's output density and NF to this file")
    parser.add_argument("--mixer", default=str(MIXER), help="outside signoff: top level other than circuit/mixer.sp")
    parser.add_argument("--cells", help="outside signoff: cells' netlist in place of the schematic leaves")
    args = parser.parse_args()
    header, cells_text, folder, _ = spice.bench_inputs(args, "model")
    if args.cells and "SIGNOFF_HEADER" not in os.environ:
        cells_text = pathlib.Path(args.cells).read_text()
    folder = pathlib.Path(folder)

    def evaluate():
        ours = Run(args, header, cells_text, folder / "mixer", reference=False)
        theirs = Run(args, header, cells_text, folder / "reference", reference=True)
        # one single-threaded ngspice session a mixer, side by side
        with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
            gain = pool.submit(gain_transient, header, cells_text, pathlib.Path(args.mixer).read_text(), folder / "gain",
                               args.lo_dbm)
            list(pool.map(lambda run: run.transient(), (ours, theirs)))
            # this mixer's session is the long one, so it is split in two; a frozen session holds about 2 GB, so more parts would not fit three corners in memory
            list(pool.map(lambda job: job[0].frozen(job[1]), ((ours, 2), (theirs, 1))))
            gain_tran = gain.result()
        model = ours.model
        values = {}
        values["gain_db"] = figures.gain_db(model)
        values["gain_tran_db"] = gain_tran
        values["gain_error_db"] = values["gain_db"] - gain_tran
        values["nf_dsb_db"] = figures.nf_dsb_db(model, ours.output_side)
        total = figures.output_density(model, ours.output_side)
        white = figures.output_density(model, ours.output_side, white=True)
        corner, note = figures.flicker_corner(model.frozen.if_hz, total, white)
        if note:
            print(f"model: flicker corner: {note}", file=sys.stderr)
        values["flicker_corner_mhz"] = corner / 1e6
        values["compression_db"] = figures.compression_db(model)
        values["offset_3sigma_mv"] = offset_mv(ours)
        agreement = figures.amplitudes_agree_db(ours.amplitude, theirs.amplitude)
        values["quad_gate_ratio_db"] = agreement
        values["nf_dsb_sources_at_corner_db"] = figures.nf_dsb_db(model, ours.output_side, rf_kelvin=temperature(header))
        grid = np.linspace(0, 2 * math.pi, 720, endpoint=False)
        values["residual_quad_current"] = figures.residual(grid, ours.crossings, ours.quad_sum(grid), theirs.quad_sum(grid))
        values["switch_step_ua_per_mv"] = ours.step_transfers["switch"] * 1e3
        values["reference_switch_step_ua_per_mv"] = theirs.step_transfers["switch"] * 1e3
        values["gm_margin_mv"] = 1e3 * ours.margin
        values["reference_gm_margin_mv"] = 1e3 * theirs.margin
        values["bleeder_step_ua_per_mv"] = ours.step_transfers["bleeder_top"] * 1e3
        values["bleeder_ratio"] = figures.step_ratio(ours.step_transfers["bleeder_top"], ours.step_transfers["switch"])
        values["switch_noise_cut_unqualified_db"] = figures.switch_noise_cut_db(model, theirs.model)
        values["switch_noise_cut_frozen_only_db"] = figures.switch_noise_cut_db(model, theirs.model, frozen_only=True)

        # cuts, printed by one rule
        cuts = {"switch_noise_cut_db": values["switch_noise_cut_unqualified_db"],
                "switch_cut_db": figures.step_cut_db(theirs.step_transfers["switch"], ours.step_transfers["switch"])}
        for name, cut in cuts.items():
            printed, reason = figures.printed_cut(cut, ours.margin, theirs.margin, agreement)
            if printed is None:
                print(f"model: no {name}: {reason}", file=sys.stderr)
            else:
                values[name] = printed
        if args.table:
            nf = figures.nf_dsb_curve(model, ours.output_side)
            rows = np.column_stack([model.frozen.if_hz, np.sqrt(total), np.sqrt(white), nf])
            np.savetxt(args.table, rows, fmt="%.6g", header="if_hz output_v_rthz white_v_rthz nf_dsb_db")
        return values

    return measure.report("model", evaluate, errors=(spice.SimulationError, steps.WiringError))


if __name__ == "__main__":
    sys.exit(main())
