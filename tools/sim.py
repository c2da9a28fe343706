#!/usr/bin/env python3
"""Run one bench deck at one corner outside signoff, while designing."""
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from allquiet import spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typical", choices=sorted(spice.CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    for kind in ("res", "cap", "hbt"):
        parser.add_argument(f"--{kind}", choices=spice.PASSIVE_CORNERS, help=f"{kind} corner other than the corner's")
    parser.add_argument("--cells", nargs="*", default=[], help="subcircuit files, leaves first")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, added as .param before the deck body; a .param of the deck itself wins")
    parser.add_argument("--folder", help="run folder (default build/sim/DECK-CORNER)")
    args = parser.parse_args()

    deck = pathlib.Path(args.deck)
    folder = pathlib.Path(args.folder or spice.ROOT / "build" / "sim" / f"{deck.stem}-{args.corner}")
    header = spice.header(args.corner, args.temp, args.vdd, res=args.res, cap=args.cap, hbt=args.hbt)
    header += "".join(f".param {item}\n" for item in args.param)
    text = spice.assemble(deck.read_text(), header, spice.cells(args.cells))
    try:
        log = spice.run(text, folder, deck.stem)
    except spice.SimulationError as error:
        sys.exit(str(error))
    print(log)


if __name__ == "__main__":
    main()
