#!/usr/bin/env python3
"""Run benches/off.sp and print off_current_ua, terminal_voltage_v, overstress_mv and the IF pins' off level."""
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from allquiet import measure, spice, terminals  # noqa: E402

DECK = ROOT / "benches" / "off.sp"
LO_HZ = 2.43e9
PERIODS = 24
WINDOW = PERIODS / LO_HZ
STOP = 120e-9
# The LO's capacitive ripple on the supply is hundreds of uA against a mean of tens of nA, so
# the mean of 24 periods moves by a few nA from one window to the next without any drift.
FLOOR = 5e-9
NODES_FILE = "off_nodes.txt"


def evaluate(folder, devices, names, vdd):
    folder = pathlib.Path(folder)
    waves = measure.read_wrdata(folder / "off.txt", ["supply_current", "if_p", "if_n"])
    time = waves["time"]
    current = measure.settled_mean(time, waves["supply_current"], STOP, WINDOW, FLOOR)
    largest = terminals.largest(folder / NODES_FILE, names, devices, STOP - WINDOW, STOP, "off")
    return {"off_current_ua": current * 1e6, "terminal_voltage_v": largest, "overstress_mv": (largest - vdd) * 1e3,
            "if_p_off_mv": measure.window_mean(time, waves["if_p"], STOP - WINDOW, STOP) * 1e3,
            "if_n_off_mv": measure.window_mean(time, waves["if_n"], STOP - WINDOW, STOP) * 1e3}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    spice.add_corner_arguments(parser)
    spice.add_lo_on_argument(parser)
    args = parser.parse_args()
    header, netlist, folder, vdd = spice.bench_inputs(args, "off")
    _, header = spice.lo_on(parser, args, header)
    deck_text, netlist = spice.complete(DECK.read_text(), netlist)

    def figures():
        devices = terminals.kit_devices(netlist)
        names = terminals.node_names(devices)
        probed = terminals.probe(deck_text, names, NODES_FILE)
        spice.run(spice.assemble(probed, header, netlist), folder, "off")
        return evaluate(folder, devices, names, vdd)

    return measure.report("off", figures, errors=(spice.SimulationError,), decimals=terminals.DECIMALS)


if __name__ == "__main__":
    sys.exit(main())
