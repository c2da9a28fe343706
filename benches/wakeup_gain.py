#!/usr/bin/env python3
"""Run benches/wakeup_gain.sp once, outside signoff, and print the conversion gain of each IF period after en rises."""
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from allquiet import measure, spice  # noqa: E402

DECK = ROOT / "benches" / "wakeup_gain.sp"
RF_DBM = -40.0
IF_HZ = 10e6
WINDOW = 1 / IF_HZ  # 243 LO, 244 RF and one IF period
WITHIN_DB = 1.0


def gains(path, vdd, stop):
    """en crossing, then (window end after the crossing, gain) for each whole window after it."""
    waves = measure.read_wrdata(path, ["if_diff", "supply_current", "en"])
    time = waves["time"]
    if not measure.reached_stop(time, stop):
        raise measure.NoFigure(f"run ended at {time[-1]:.4g} s before its stop time {stop:.4g} s")
    crossing = measure.rising_crossing(time, waves["en"], vdd / 2)
    source = measure.open_circuit_peak(RF_DBM)
    windows = []
    start = crossing
    while start + WINDOW <= stop * (1 + measure.STOP_TOLERANCE):
        term = measure.fourier_term(time, waves["if_diff"], IF_HZ, start, min(start + WINDOW, time[-1]))
        windows.append((start + WINDOW - crossing, measure.gain_db(abs(term), source)))
        start += WINDOW
    if len(windows) < 2:
        raise measure.NoFigure("fewer than two IF periods after en rises")
    return crossing, windows


def within(windows):
    """Time after the crossing from which every window's gain is within 1 dB of the last window's."""
    final = windows[-1][1]
    outside = [end for end, gain in windows if abs(gain - final) > WITHIN_DB]
    return max(outside) if outside else 0.0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    spice.add_corner_arguments(parser)
    parser.add_argument("--stop-us", type=float, default=6.0, help="stop time of the transient")
    args = parser.parse_args()
    header, netlist, folder, vdd = spice.bench_inputs(args, "wakeup_gain")
    deck_text, netlist = spice.complete(DECK.read_text(), netlist)
    header += f".param stop_us={args.stop_us}\n"

    def figures():
        spice.run(spice.assemble(deck_text, header, netlist), folder, "wakeup_gain")
        _, windows = gains(pathlib.Path(folder) / "wakeup_gain.txt", vdd, args.stop_us * 1e-6)
        values = {f"gain_db_{round(end * 1e9)}ns": gain for end, gain in windows}
        values["within_1db_us"] = within(windows) * 1e6
        return values

    return measure.report("wakeup_gain", figures, errors=(spice.SimulationError,))


if __name__ == "__main__":
    sys.exit(main())
