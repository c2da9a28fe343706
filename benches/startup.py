#!/usr/bin/env python3
"""Print settle_us from the run of benches/startup.sp in $SIGNOFF_DIR (or a given folder), or with
--run make that run first (the command bench of signoff/allquiet.toml)."""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from allquiet import measure, spice  # noqa: E402

DECK = pathlib.Path(__file__).resolve().parent / "startup.sp"

WINDOW = 10e-6
OPERATING_POINT = 0.05  # final supply current against the .op current


def settle_us(folder, vdd):
    folder = pathlib.Path(folder)
    point = np.loadtxt(folder / "startup_op.txt", ndmin=2) if (folder / "startup_op.txt").is_file() else None
    if point is None or point.shape != (1, 4) or not np.all(np.isfinite(point)):
        raise measure.MeasurementError(f"{folder / 'startup_op.txt'} is missing or garbled")
    op_current, stop = point[0, 1], point[0, 3]
    waves = measure.read_wrdata(folder / "startup.txt", ["supply", "supply_current"])
    time, current = waves["time"], waves["supply_current"]
    measure.check_run(time, current, stop, WINDOW)
    final = measure.window_mean(time, current, stop - WINDOW, stop)
    if op_current <= 0 or abs(final / op_current - 1) > OPERATING_POINT:
        raise measure.NoFigure(
            f"final supply current {final * 1e3:.4g} mA is not within 5% of the operating point's {op_current * 1e3:.4g} mA")
    return 1e6 * measure.settle_time(time, waves["supply"], current, vdd, WINDOW)


def main():
    if "--run" in sys.argv[1:]:
        return spice.deck_bench("startup", DECK, lambda folder, vdd: {"settle_us": settle_us(folder, vdd)}, __doc__)
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    vdd = float(sys.argv[2] if len(sys.argv) > 2 else os.environ["SIGNOFF_VDD"])
    return measure.report("startup", lambda: {"settle_us": settle_us(folder, vdd)})


if __name__ == "__main__":
    sys.exit(main())
