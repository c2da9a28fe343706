#!/usr/bin/env python3
"""Print offset_mv from the run of benches/mixer_offset.sp in $SIGNOFF_DIR (or a given folder)."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from allquiet import measure  # noqa: E402

LO_HZ = 2.43e9
STOP = 200e-9
PERIODS = 97  # whole LO periods a window, two windows before the stop


def offset_mv(path):
    waves = measure.read_wrdata(path, ["if_diff", "supply_current"])
    window = PERIODS / LO_HZ
    measure.check_run(waves["time"], waves["supply_current"], STOP, window)
    return 1e3 * measure.window_mean(waves["time"], waves["if_diff"], STOP - window, STOP)


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    return measure.report("mixer_offset", lambda: {"offset_mv": offset_mv(folder / "mixer_offset.txt")})


if __name__ == "__main__":
    sys.exit(main())
