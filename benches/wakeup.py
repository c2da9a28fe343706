#!/usr/bin/env python3
"""Print settle_us from the run of benches/wakeup.sp in $SIGNOFF_DIR (or a given folder), or with
--run make that run first (the command bench of signoff/allquiet.toml)."""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from allquiet import measure, spice  # noqa: E402

DECK = pathlib.Path(__file__).resolve().parent / "wakeup.sp"

WINDOW = 10e-6
OPERATING_POINT = 0.05  # final supply current against the .op current with en high


def settle_us(folder, vdd):
    folder = pathlib.Path(folder)
    path = folder / "wakeup_op.txt"
    point = np.loadtxt(path, ndmin=2) if path.is_file() else None
    if point is None or point.shape != (1, 4) or not np.all(np.isfinite(point)):
        raise measure.MeasurementError(f"{path} is missing or garbled")
    op_current, stop = point[0, 1], point[0, 3]
    waves = measure.read_wrdata(folder / "wakeup.txt", ["en", "supply_current"])
    time, current = waves["time"], waves["supply_current"]
    measure.check_run(time, current, stop, WINDOW)
    final = measure.window_mean(time, current, stop - WINDOW, stop)
    if op_current <= 0 or abs(final / op_current - 1) > OPERATING_POINT:
        raise measure.NoFigure(
            f"final supply current {final * 1e3:.4g} mA is not within 5% of the operating point's {op_current * 1e3:.4g} mA")
    start = measure.rising_crossing(time, waves["en"], vdd / 2)
    return 1e6 * measure.settle_after(time, current, start, WINDOW)


def main():
    if "--run" in sys.argv[1:]:
        return spice.deck_bench("wakeup", DECK, lambda folder, vdd: {"settle_us": settle_us(folder, vdd)}, __doc__)
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    vdd = float(sys.argv[2] if len(sys.argv) > 2 else os.environ["SIGNOFF_VDD"])
    return measure.report("wakeup", lambda: {"settle_us": settle_us(folder, vdd)})


if __name__ == "__main__":
    sys.exit(main())
