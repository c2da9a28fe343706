#!/usr/bin/env python3
"""Output currents of the reference from benches/reference_op.sp on its schematic and on its
extraction (signoff extract signoff/reference.toml reference), at one corner, and how far apart they are."""
import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from allquiet import measure, spice  # noqa: E402

CURRENTS = ["i_gm_ua", "i_lo_ua", "i_follower_ua", "i_bleed_ua"]
LIMIT = 0.005           # largest relative difference between the two


def deck_for_extraction(text):
    """reference_op.sp without its device probes, which an extraction renumbers."""
    return "\n".join(line for line in text.split("\n") if "@" not in line)


def currents(log):
    """The output currents (uA) that a reference_op log prints; fails where one is missing or garbled."""
    found = {}
    for name in CURRENTS:
        match = re.search(rf"^{name} = (\S+)\s*$", log, re.M)
        if not match:
            raise measure.MeasurementError(f"the log prints no {name}")
        try:
            found[name] = float(match.group(1))
        except ValueError:
            raise measure.MeasurementError(f"{name} = {match.group(1)} is no number") from None
        if not found[name] > 0:
            raise measure.MeasurementError(f"{name} = {match.group(1)} is no output current")
    return found


def differences(schematic, extracted):
    """Relative difference of each current, extracted against schematic."""
    return {name: extracted[name] / schematic[name] - 1 for name in CURRENTS}


def worst(found):
    """The name of the largest difference in size."""
    return max(found, key=lambda name: abs(found[name]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical", choices=sorted(spice.CORNERS))
    parser.add_argument("--extracted", default=str(spice.ROOT / "build" / "extracted" / "reference.spice"))
    parser.add_argument("--folder", default=str(spice.ROOT / "build" / "sim" / "reference_match"))
    args = parser.parse_args()

    deck = deck_for_extraction((spice.ROOT / "benches" / "reference_op.sp").read_text())
    header = spice.header(args.corner)
    readings = {}
    try:
        for name, cells in (("schematic", spice.ROOT / "circuit" / "reference.sp"), ("extracted", args.extracted)):
            log = spice.run(spice.assemble(deck, header, spice.cells([cells])), pathlib.Path(args.folder) / name, name)
            readings[name] = currents(log)
    except (OSError, spice.SimulationError, measure.MeasurementError) as error:
        print(f"reference_match: {error}", file=sys.stderr)
        return 1

    found = differences(readings["schematic"], readings["extracted"])
    print(f"| current ({args.corner}) | schematic (uA) | extracted (uA) | difference |")
    print("|---|---|---|---|")
    for name in CURRENTS:
        print(f"| {name[2:-3]} | {readings['schematic'][name]:.3f} | {readings['extracted'][name]:.3f} | {100 * found[name]:+.3f}% |")
    name = worst(found)
    if abs(found[name]) > LIMIT:
        print(f"reference_match: {name} differs by {100 * found[name]:+.3f}%, over {100 * LIMIT:g}%", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
