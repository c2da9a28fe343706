#!/usr/bin/env python3
"""Print lo_leakage_rf_dbm, offset_drawn_mv, if_lo_line and if_2lo_line (uV peak) from the run of
benches/mixer_lo_only.sp in $SIGNOFF_DIR (or a given folder), or with --run make that run first
on the cells signoff lists (the command bench of signoff/top.toml)."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from allquiet import measure, spice  # noqa: E402

DECK = pathlib.Path(__file__).resolve().parent / "mixer_lo_only.sp"
LO_HZ = 2.43e9
STOP = 150e-9
WINDOW = 97 / LO_HZ  # whole LO periods, two windows before the stop


def figures(folder):
    return measure.lo_only_figures(pathlib.Path(folder) / "mixer_lo_only.txt", LO_HZ, STOP, WINDOW)


def main():
    if "--run" in sys.argv[1:]:
        return spice.deck_bench("mixer_lo_only", DECK, lambda folder, vdd: figures(folder), __doc__)
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]
    return measure.report("mixer_lo_only", lambda: figures(folder))


if __name__ == "__main__":
    sys.exit(main())
