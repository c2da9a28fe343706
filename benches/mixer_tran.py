#!/usr/bin/env python3
"""Run benches/mixer_tran.sp once a drive level and print gain_db, compression_db, power_mw and terminal_voltage_v."""
import argparse
import concurrent.futures
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from allquiet import measure, spice, terminals  # noqa: E402

DECK = ROOT / "benches" / "mixer_tran.sp"
SMALL_DBM = -40.0
LARGE_DBM = -18.0
IF_HZ = 10e6
RF_HZ = 2.44e9
LO_HZ = 2.43e9
STOP = 200e-9
WINDOW = 100e-9  # 243 LO, 244 RF and one IF period
SETTLE_WINDOW = 100 / LO_HZ  # supply current of the last 100 LO periods against the 100 before
NODES_FILE = "mixer_tran_nodes.txt"
# Node vectors over the whole run would more than double the session's memory, so a session
# that saves them keeps its output from just before the gain window on. Its time steps, and
# so its figures, are those of a run that keeps it all.
OUTPUT_START = STOP - WINDOW - 1e-9


def measure_level(deck_text, header, netlist, folder, dbm, devices=None):
    """Conversion gain, supply current and gate over EMF of one ngspice session at one RF level.

    With devices given, the session also saves every device node and returns the largest
    terminal voltage over the gain window, which holds a whole IF period, so the IF peak is
    in it. Otherwise that figure is None.
    """
    folder = pathlib.Path(folder)
    names = terminals.node_names(devices) if devices else []
    if devices:
        deck_text = terminals.probe(late_output(deck_text), names, NODES_FILE)
    text = spice.assemble(deck_text, header + f".param rf_dbm={dbm}\n", netlist)
    spice.run(text, folder, "mixer_tran")
    gain, current, gate = evaluate(folder / "mixer_tran.txt", dbm)
    largest = None
    if devices:
        largest = terminals.largest(folder / NODES_FILE, names, devices, STOP - WINDOW, STOP, "mixer_tran")
    return gain, current, gate, largest


def late_output(deck_text):
    text, count = re.subn(r"^(\s*tran \S+ \S+) 0 (\S+)$", rf"\g<1> {OUTPUT_START:.6g} \g<2>", deck_text, flags=re.M)
    if count == 0 or re.search(r"^\s*tran\s+\S+\s+\S+\s*$", text, flags=re.M):
        raise spice.SimulationError("a tran line of the mixer_tran deck is not 'tran STEP STOP 0 MAXSTEP'")
    return text


def evaluate(path, dbm):
    """Conversion gain, supply current and transconductor gate voltage over source EMF at RF."""
    waves = measure.read_wrdata(path, ["if_diff", "supply_current", "rf_gate"])
    time, current = waves["time"], waves["supply_current"]
    measure.check_run(time, current, STOP, SETTLE_WINDOW)
    source = measure.open_circuit_peak(dbm)
    term = measure.fourier_term(time, waves["if_diff"], IF_HZ, STOP - WINDOW, STOP)
    gate = measure.fourier_term(time, waves["rf_gate"], RF_HZ, STOP - WINDOW, STOP)
    return (measure.gain_db(abs(term), source), measure.window_mean(time, current, STOP - WINDOW, STOP),
            measure.gain_db(abs(gate), source))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    spice.add_corner_arguments(parser)
    parser.add_argument("--deck", default=str(DECK))
    parser.add_argument("--gain-only", action="store_true",
                        help="the -40 dBm session alone: gain_db and power_mw, no compression_db")
    args = parser.parse_args()
    header, netlist, folder, vdd = spice.bench_inputs(args, "mixer_tran")
    deck_text, netlist = spice.complete(pathlib.Path(args.deck).read_text(), netlist)
    levels = {"small": SMALL_DBM} if args.gain_only else {"small": SMALL_DBM, "large": LARGE_DBM}

    def figures():
        # one single-threaded ngspice session a level, side by side; the large level has the
        # largest swings, so it alone saves the device nodes
        devices = terminals.kit_devices(netlist) if "large" in levels else None
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(levels)) as pool:
            runs = {name: pool.submit(measure_level, deck_text, header, netlist, folder / name, dbm,
                                      devices if name == "large" else None)
                    for name, dbm in levels.items()}
            results = {name: run.result() for name, run in runs.items()}
        small_gain, current, gate_db, _ = results["small"]
        values = {"gain_db": small_gain}
        if "large" in results:
            values["compression_db"] = small_gain - results["large"][0]
        values.update({"power_mw": vdd * current * 1e3, "gate_over_emf_db": gate_db})
        if "large" in results:
            values["terminal_voltage_v"] = results["large"][3]
        return values

    return measure.report("mixer_tran", figures, errors=(spice.SimulationError,), decimals=terminals.DECIMALS)


if __name__ == "__main__":
    sys.exit(main())
