#!/usr/bin/env python3
"""Run benches/entry.sp and print terminal_voltage_v (LO at 0 dBm) or entry_current_ua (LO at rest)."""
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from allquiet import measure, spice, terminals  # noqa: E402

DECK = ROOT / "benches" / "entry.sp"
LO_HZ = 2.43e9
FALL = 5e-9  # 12 LO periods on before en falls
VOLTAGE_WINDOW = 729 / LO_HZ  # 300 ns
ENTRY_TIME = 5e-6
# The entry current is the mean of the 100 ns that end 5 us after the crossing. The current is
# still falling there, so the mean reads a little high rather than low, and no single time step
# of the coarse LO-at-rest run sets the figure.
CURRENT_WINDOW = 100e-9
STOPS = {1.0: FALL + 2e-9 + VOLTAGE_WINDOW, 0.0: FALL + 2e-9 + ENTRY_TIME}
# A mixer whose operating point rests off would enter nothing and read as a pass, so the supply
# current before the edge must be that of a running mixer (about 4.4 mA at typical).
ON_CURRENT = 1e-3
NODES_FILE = "entry_nodes.txt"


def crossing(folder, vdd, stop):
    """The supply current and the time that en falls through half the supply, from a running mixer."""
    waves = measure.read_wrdata(pathlib.Path(folder) / "entry.txt", ["en", "supply_current"])
    time, current = waves["time"], waves["supply_current"]
    if not measure.reached_stop(time, stop):
        raise measure.NoFigure(f"run ended at {time[-1]:.4g} s before its stop time {stop:.4g} s")
    start = measure.falling_crossing(time, waves["en"], vdd / 2)
    before = measure.window_mean(time, current, time[0], start)
    if before < ON_CURRENT:
        raise measure.NoFigure(f"supply current {before * 1e3:.4g} mA before en fell is not that of a running mixer")
    return time, current, start


def terminal_voltage(folder, devices, names, vdd, stop):
    """Largest terminal voltage over the 300 ns after en crosses half the supply."""
    _, _, start = crossing(folder, vdd, stop)
    return terminals.largest(pathlib.Path(folder) / NODES_FILE, names, devices, start, start + VOLTAGE_WINDOW, "entry")


def entry_current(folder, vdd, stop):
    """Supply current 5 us after en crosses half the supply."""
    time, current, start = crossing(folder, vdd, stop)
    end = start + ENTRY_TIME
    return measure.window_mean(time, current, end - CURRENT_WINDOW, end)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    spice.add_corner_arguments(parser)
    spice.add_lo_on_argument(parser)
    args = parser.parse_args()
    header, netlist, folder, vdd = spice.bench_inputs(args, "entry")
    lo_on, header = spice.lo_on(parser, args, header)
    if lo_on not in STOPS:
        parser.error(f"lo_on is {lo_on:g}, not 0 or 1")
    stop = STOPS[lo_on]
    header += f".param fall={FALL:g}\n.param stop={stop:.6g}\n"
    deck_text, netlist = spice.complete(DECK.read_text(), netlist)

    def figures():
        if lo_on:
            devices = terminals.kit_devices(netlist)
            names = terminals.node_names(devices)
            spice.run(spice.assemble(terminals.probe(deck_text, names, NODES_FILE), header, netlist), folder, "entry")
            return {"terminal_voltage_v": terminal_voltage(folder, devices, names, vdd, stop)}
        spice.run(spice.assemble(deck_text, header, netlist), folder, "entry")
        return {"entry_current_ua": entry_current(folder, vdd, stop) * 1e6}

    return measure.report("entry", figures, errors=(spice.SimulationError,), decimals=terminals.DECIMALS)


if __name__ == "__main__":
    sys.exit(main())
