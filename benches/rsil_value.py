#!/usr/bin/env python3
"""Segment lengths of the folded rsil: for each, the length on the 10 nm grid at which the drawn
count of segments in series reads the resistance of the single device of the design's length,
at 27 C typical in the kit's model."""
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from allquiet import spice  # noqa: E402

GRID = 0.01             # um
DRIVE = 0.01            # V across each resistor, small, so that the voltage coefficient does not count
SPREAD = 3              # grid steps tried each side of the predicted length

# name: (w um, design length um, drawn segments)
FOLDED = {
    "reference.xcore_r": (0.5, 580.0, 16),
    "load_buffer.xrl_p, xrl_n": (3.0, 343.0, 10),
    "coupler.xres": (0.5, 360.0, 8),
    "switch_quad.xcopy": (0.5, 178.0, 4),
    "bleeder.xlevel": (0.5, 86.0, 2),
    "filters (72 um)": (0.5, 72.0, 2),
}


def on_grid(length):
    return round(round(length / GRID) * GRID, 3)


def predicted(single, first, second, count):
    """Segment length from two single-segment readings (length, ohm), taken as linear in l."""
    (l1, r1), (l2, r2) = first, second
    if l1 == l2 or r1 == r2:
        raise ValueError("two different readings are needed")
    slope = (r2 - r1) / (l2 - l1)
    if slope <= 0:
        raise ValueError("the resistance does not grow with the length")
    return l1 + (single / count - r1) / slope


def nearest(target, readings):
    """The length whose chain reading (length: ohm) is nearest the target; the shorter on a tie."""
    if not readings:
        raise ValueError("no chain readings")
    return min(sorted(readings), key=lambda length: abs(readings[length] - target))


def deck(resistors):
    """One .op deck: each resistor (name, w, [segment lengths]) as a chain across its own source."""
    lines = ["* rsil_value: DC resistance of single rsil and of series chains", spice.header("typical")]
    for name, width, lengths in resistors:
        nodes = [f"{name}_top"] + [f"{name}_{index}" for index in range(1, len(lengths))] + ["0"]
        lines.append(f"v{name} {name}_top 0 {DRIVE}")
        for index, length in enumerate(lengths):
            lines.append(f"x{name}_{index} {nodes[index]} {nodes[index + 1]} 0 rsil w={width}u l={length:.3f}u b=0")
    lines += [".control", "op"]
    lines += [f"echo \"ohm {name} $&v{name}#branch\"" for name, _, _ in resistors]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def readings(log):
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "ohm":
            current = float(fields[2])
            if current == 0:
                raise spice.SimulationError(f"{fields[1]} draws no current")
            found[fields[1]] = -DRIVE / current
    return found


def measure(folder):
    """Per resistor: single reading, chosen length, its chain reading and that of an even split."""
    first = []
    for index, (width, length, count) in enumerate(FOLDED.values()):
        share = length / count
        first += [(f"r{index}_single", width, [length]), (f"r{index}_a", width, [share]),
                  (f"r{index}_b", width, [share - 2.0]), (f"r{index}_split", width, [share] * count)]
    values = readings(spice.run(deck(first), folder, "rsil_value_single"))

    second, candidates = [], {}
    for index, (width, length, count) in enumerate(FOLDED.values()):
        share = length / count
        guess = predicted(values[f"r{index}_single"], (share, values[f"r{index}_a"]),
                          (share - 2.0, values[f"r{index}_b"]), count)
        candidates[index] = [on_grid(guess + step * GRID) for step in range(-SPREAD, SPREAD + 1)]
        second += [(f"r{index}_c{step}", width, [piece] * count) for step, piece in enumerate(candidates[index])]
    values |= readings(spice.run(deck(second), folder, "rsil_value_chain"))

    table = []
    for index, (name, (width, length, count)) in enumerate(FOLDED.items()):
        chains = {piece: values[f"r{index}_c{step}"] for step, piece in enumerate(candidates[index])}
        piece = nearest(values[f"r{index}_single"], chains)
        table.append((name, width, length, count, values[f"r{index}_single"], values[f"r{index}_split"],
                      piece, chains[piece]))
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(spice.ROOT / "build" / "sim" / "rsil_value"))
    args = parser.parse_args()
    try:
        table = measure(args.folder)
    except (spice.SimulationError, KeyError, ValueError) as error:
        print(f"rsil_value: {error}", file=sys.stderr)
        return 1
    print("| rsil | w (um) | design l (um) | segments | single (ohm) | even split (ohm) | segment l (um) "
          "| chain (ohm) | chain error |")
    print("|---|---|---|---|---|---|---|---|---|")
    for name, width, length, count, single, split, piece, chain in table:
        print(f"| {name} | {width:g} | {length:g} | {count} | {single:.1f} | {split:.1f} ({100 * (split / single - 1):+.2f}%) "
              f"| {piece:.2f} | {chain:.1f} | {100 * (chain / single - 1):+.3f}% |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
