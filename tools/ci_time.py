#!/usr/bin/env python3
"""CPU minutes, sessions and peak memory of each bench at each corner of signoff runs.

Reads the NAME.cpu records that allquiet.spice.run leaves beside each session's log in
signoff's run folders (build/signoff/CONFIG), for the spec group and for every fault's rerun.
"""
import argparse
import collections
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from allquiet import measure, spice  # noqa: E402

Usage = collections.namedtuple("Usage", "sessions cpu_s longest_s peak_kb")


def read_record(path):
    """CPU seconds, wall seconds and peak resident kB of one session."""
    path = pathlib.Path(path)
    try:
        fields = path.read_text().split()
        cpu, wall, peak = float(fields[0]), float(fields[1]), int(fields[2])
    except (OSError, ValueError, IndexError) as error:
        raise measure.MeasurementError(f"{path} is not a session record: {error}") from error
    if len(fields) != 3 or min(cpu, wall, peak) < 0:
        raise measure.MeasurementError(f"{path} is not a session record")
    return cpu, wall, peak


def corner_of(run):
    """The lock's corner that a run folder's name starts with."""
    for corner in sorted(spice.CORNERS, key=len, reverse=True):
        if run == corner or run.startswith(corner + "_"):
            return corner
    raise measure.MeasurementError(f"run folder {run} names no corner")


def usage(root):
    """Usage by (stage, bench, corner), and the bench runs that hold no session record.

    The stage is 'spec' or the fault's name. A bench that signoff runs as a deck leaves no
    record, so its runs are listed apart rather than counted as zero.
    """
    root = pathlib.Path(root)
    totals, unrecorded = {}, []
    runs = [("spec", path) for path in root.glob("spec/*/*") if path.is_dir()]
    runs += [(path.parts[-5], path) for path in root.glob("faults/*/run/spec/*/*") if path.is_dir()]
    if not runs:
        raise measure.MeasurementError(f"{root} holds no bench runs")
    for stage, run in runs:
        key = (stage, run.parent.name, corner_of(run.name))
        records = [read_record(path) for path in sorted(run.rglob("*.cpu"))]
        if not records:
            unrecorded.append(key)
            continue
        old = totals.get(key, Usage(0, 0.0, 0.0, 0))
        totals[key] = Usage(old.sessions + len(records), old.cpu_s + sum(record[0] for record in records),
                            max([old.longest_s] + [record[1] for record in records]),
                            max([old.peak_kb] + [record[2] for record in records]))
    return totals, sorted(set(unrecorded))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("roots", nargs="+", help="signoff run folders, such as build/signoff/allquiet")
    args = parser.parse_args()
    try:
        for root in args.roots:
            totals, unrecorded = usage(root)
            print(f"{root}: stage bench corner sessions cpu_min longest_session_min peak_mb")
            for (stage, bench, corner), item in sorted(totals.items()):
                print(f"{stage} {bench} {corner} {item.sessions} {item.cpu_s / 60:.2f} {item.longest_s / 60:.2f} "
                      f"{item.peak_kb / 1024:.0f}")
            for stage, bench, corner in unrecorded:
                print(f"{stage} {bench} {corner} no session record")
    except measure.MeasurementError as error:
        print(f"ci_time: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
