#!/usr/bin/env python3
"""Print offset_mv, the IF DC level of benches/mixer_offset.sp with the LO on.

With --run it runs the deck itself on the schematic of every block, with the corner and the
mismatch sample of $SIGNOFF_HEADER (or --corner outside signoff); with a folder it reads a
run already made there.
"""
import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from allquiet import measure, spice  # noqa: E402

DECK = ROOT / "benches" / "mixer_offset.sp"
LO_HZ = 2.43e9
STOP = 100e-9
PERIODS = 97  # whole LO periods a window, two windows before the stop


def offset_mv(path):
    waves = measure.read_wrdata(path, ["if_diff", "supply_current"])
    window = PERIODS / LO_HZ
    measure.check_run(waves["time"], waves["supply_current"], STOP, window)
    return 1e3 * measure.window_mean(waves["time"], waves["if_diff"], STOP - window, STOP)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="read the run in this folder")
    parser.add_argument("--run", action="store_true", help="run the deck on the schematic first")
    spice.add_corner_arguments(parser)
    args = parser.parse_args()
    if not args.run:
        folder = pathlib.Path(args.folder or os.environ["SIGNOFF_DIR"])
        return measure.report("mixer_offset", lambda: {"offset_mv": offset_mv(folder / "mixer_offset.txt")})

    # The offset row is the specification's schematic row, so the extracted core that signoff
    # lists is set aside for the schematic of its blocks; the header keeps the mismatch sample.
    header, _, folder, _ = spice.bench_inputs(args, "mixer_offset")

    def figures():
        deck_text, netlist = spice.complete(DECK.read_text(), spice.leaf_netlist())
        spice.run(spice.assemble(deck_text, header, netlist), folder, "mixer_offset")
        return {"offset_mv": offset_mv(folder / "mixer_offset.txt")}

    return measure.report("mixer_offset", figures, errors=(spice.SimulationError,))


if __name__ == "__main__":
    sys.exit(main())
