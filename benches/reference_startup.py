#!/usr/bin/env python3
"""Print settle_us from the run of benches/reference_startup.sp in $SIGNOFF_DIR (or a given folder),
with the operating-point and final currents for the record."""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from allquiet import measure  # noqa: E402

WINDOW = 1e-6
OPERATING_POINT = 0.05  # final currents against the .op currents
CURRENTS = ["supply", "gm", "lo", "follower", "bleed"]


def read_operating_point(folder):
    """The .op currents (A) and the transient's stop time."""
    path = pathlib.Path(folder) / "reference_startup_op.txt"
    try:
        point = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasurementError(f"{path} is missing or garbled: {error}") from error
    if point.shape != (1, 2 * (len(CURRENTS) + 1)) or not np.all(np.isfinite(point)):
        raise measure.MeasurementError(f"{path} is garbled")
    values = point[0, 1::2]
    return dict(zip(CURRENTS, values[:-1])), values[-1]


def evaluate(folder, vdd):
    """Record figures (uA), then settle_us or the reason that the run earns none."""
    folder = pathlib.Path(folder)
    operating, stop = read_operating_point(folder)
    record = {f"{name}_op_ua": 1e6 * value for name, value in operating.items()}
    waves = measure.read_wrdata(folder / "reference_startup.txt", ["supply_voltage", *CURRENTS])
    time = waves["time"]
    if not measure.reached_stop(time, stop):
        return record, None, f"run ended at {time[-1]:.4g} s before its stop time {stop:.4g} s"
    final = {name: measure.window_mean(time, waves[name], stop - WINDOW, stop) for name in CURRENTS}
    record.update({f"{name}_final_ua": 1e6 * value for name, value in final.items()})

    if not measure.settled(time, waves["supply"], WINDOW):
        return record, None, "supply current of the last window differs from the window before by more than 1%"
    for name in CURRENTS:
        if operating[name] <= 0 or abs(final[name] / operating[name] - 1) > OPERATING_POINT:
            return record, None, (f"final {name} current {final[name] * 1e6:.4g} uA is not within 5% of the "
                                  f"operating point's {operating[name] * 1e6:.4g} uA")
    try:
        settle = measure.settle_time(time, waves["supply_voltage"], waves["supply"], vdd, WINDOW)
    except measure.NoFigure as error:
        return record, None, str(error)
    return record, 1e6 * settle, None


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    vdd = float(sys.argv[2] if len(sys.argv) > 2 else os.environ["SIGNOFF_VDD"])
    try:
        record, settle, reason = evaluate(folder, vdd)
    except measure.MeasurementError as error:
        print(f"reference_startup: cannot measure: {error}", file=sys.stderr)
        return 1
    for name, value in record.items():
        print(f"{name} = {value:.4f}")
    if settle is None:
        print(f"reference_startup: no figure: {reason}", file=sys.stderr)
    else:
        print(f"settle_us = {settle:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
