#!/usr/bin/env python3
"""Run benches/off.sp and print off_current_ua, overstress_mv and the IF pins' off level."""
import argparse
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from allquiet import measure, spice  # noqa: E402
from allquiet.model import decks  # noqa: E402

DECK = ROOT / "benches" / "off.sp"
LO_HZ = 2.43e9
PERIODS = 24
WINDOW = PERIODS / LO_HZ
STOP = 120e-9
# The LO's capacitive ripple on the supply is hundreds of uA against a mean of tens of nA, so
# the mean of 24 periods moves by a few nA from one window to the next without any drift.
FLOOR = 5e-9
TOP_NODES = {"vdd": "vdd", "vss": "0", "rf_p": "rf_p", "rf_n": "rf_n", "lo_p": "lo_p", "lo_n": "lo_n",
             "if_p": "if_p", "if_n": "if_n", "en": "en"}


def mixer_text(netlist_text):
    """Every level that the deck runs, so that the device list reaches the extracted core."""
    text = netlist_text
    for level in ("core", "mixer"):
        if level not in spice.defined(text):
            text += "\n" + (ROOT / "circuit" / f"{level}.sp").read_text()
    return text


def kit_devices(netlist_text):
    found = decks.devices(mixer_text(netlist_text), top_nodes=TOP_NODES)
    return [(device.path, device.nodes) for device in found]


def probe_nodes(deck_text, nodes):
    """The deck with every device node saved and written, from two windows before the stop."""
    names = sorted(set(nodes) - {"0"})
    vectors = " ".join(f"v({name})" for name in names)
    write = "wrdata off.txt supply_current v(if_p) v(if_n)"
    if deck_text.count(write + "\n") != 1:
        raise spice.SimulationError("benches/off.sp has changed its wrdata line")
    deck_text = deck_text.replace("save i(vsup) v(if_p) v(if_n)\n", f"save i(vsup) v(if_p) v(if_n) {vectors}\n")
    deck_text = deck_text.replace(write + "\n", write + f"\nset wr_singlescale\nwrdata off_nodes.txt {vectors}\n")
    return deck_text, names


def read_nodes(path, names):
    path = pathlib.Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise measure.MeasurementError(f"{path} is not a table of numbers: {error}") from error
    if data.shape[1] != 1 + len(names) or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise measure.MeasurementError(f"{path} does not hold time and {len(names)} finite node voltages")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}


def evaluate(folder, devices, names, vdd):
    folder = pathlib.Path(folder)
    waves = measure.read_wrdata(folder / "off.txt", ["supply_current", "if_p", "if_n"])
    time = waves["time"]
    current = measure.settled_mean(time, waves["supply_current"], STOP, WINDOW, FLOOR)
    node_time, voltages = read_nodes(folder / "off_nodes.txt", names)
    largest, path, first, second = measure.overstress(node_time, voltages, devices, STOP - WINDOW, STOP)
    print(f"off: largest terminal voltage {largest:.4f} V on {path} between {first} and {second}", file=sys.stderr)
    return {"off_current_ua": current * 1e6, "overstress_mv": (largest - vdd) * 1e3,
            "if_p_off_mv": measure.window_mean(time, waves["if_p"], STOP - WINDOW, STOP) * 1e3,
            "if_n_off_mv": measure.window_mean(time, waves["if_n"], STOP - WINDOW, STOP) * 1e3}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    spice.add_corner_arguments(parser)
    parser.add_argument("--lo-on", type=float, choices=(0.0, 1.0),
                        help="outside signoff: 1 for the LO at 0 dBm, 0 for the LO at rest")
    args = parser.parse_args()
    header, netlist, folder, vdd = spice.bench_inputs(args, "off")
    if not re.search(r"^\.param\s+lo_on\s*=", header, flags=re.M | re.I):
        lo_on = os.environ.get("SIGNOFF_LO_ON", args.lo_on)
        if lo_on is None:
            parser.error("lo_on is neither in the header nor given")
        header += f".param lo_on={float(lo_on)}\n"
    deck_text, netlist = spice.complete(DECK.read_text(), netlist)

    def figures():
        devices = kit_devices(netlist)
        probed, names = probe_nodes(deck_text, [node for _, nodes in devices for node in nodes])
        spice.run(spice.assemble(probed, header, netlist), folder, "off")
        return evaluate(folder, devices, names, vdd)

    return measure.report("off", figures, errors=(spice.SimulationError,))


if __name__ == "__main__":
    sys.exit(main())
