"""Voltages between the terminals of the mixer's kit devices, from node waveforms of a transient."""
import pathlib
import sys

import numpy as np

from allquiet import measure, spice
from allquiet.model import decks

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP_NODES = {"vdd": "vdd", "vss": "0", "rf_p": "rf_p", "rf_n": "rf_n", "lo_p": "lo_p", "lo_n": "lo_n",
             "if_p": "if_p", "if_n": "if_n", "en": "en"}
DECIMALS = {"terminal_voltage_v": 6}  # 1 uV, as the off state's rows sit within uV of the supply


def mixer_text(netlist_text):
    """Every level that a deck runs, so that the device list reaches the extracted core."""
    text = netlist_text
    for level in ("core", "mixer"):
        if level not in spice.defined(text):
            text += "\n" + (ROOT / "circuit" / f"{level}.sp").read_text()
    return text


def kit_devices(netlist_text):
    """(path, nodes) of every kit device below xdut, with ngspice's node names."""
    found = decks.devices(mixer_text(netlist_text), top_nodes=TOP_NODES)
    return [(device.path, device.nodes) for device in found]


def node_names(devices):
    return sorted({node for _, nodes in devices for node in nodes} - {"0"})


def probe(deck_text, names, file_name):
    """The deck with every node of names saved, and written to file_name on one time column.

    The node file is written last, because wr_singlescale would change the layout of every
    wrdata after it.
    """
    vectors = " ".join(f"v({name})" for name in names)
    lines = deck_text.split("\n")
    saves = [index for index, line in enumerate(lines) if line.split()[:1] == ["save"]]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(saves) != 1 or len(ends) != 1 or saves[0] > ends[0]:
        raise spice.SimulationError("the deck has no single save line inside a single control section")
    lines[saves[0]] += " " + vectors
    lines[ends[0]:ends[0]] = ["set wr_singlescale", f"wrdata {file_name} {vectors}"]
    return "\n".join(lines)


def read_nodes(path, names):
    """Time and a waveform for each node, from a wrdata file written with wr_singlescale."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise measure.MeasurementError(f"{path} is not a table of numbers: {error}") from error
    if data.shape[1] != 1 + len(names) or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise measure.MeasurementError(f"{path} does not hold time and {len(names)} finite node voltages")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise measure.MeasurementError(f"{path} has a time column that does not rise")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}


def largest(path, names, devices, start, stop, bench):
    """Largest terminal voltage over [start, stop] in volts, with the device and nodes logged."""
    time, voltages = read_nodes(path, names)
    volts, device, first, second = measure.overstress(time, voltages, devices, start, stop)
    print(f"{bench}: largest terminal voltage {volts:.6f} V on {device} between {first} and {second}",
          file=sys.stderr)
    return volts
