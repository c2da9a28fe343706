#!/usr/bin/env python3
"""Draw the model's output noise and DSB NF against IF from doc/sweeps/model_noise_if.rst."""
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLE = ROOT / "doc" / "sweeps" / "model_noise_if.rst"
LIMIT_BYTES = 60_000


def read_rows(path):
    rows = []
    for line in pathlib.Path(path).read_text().splitlines():
        fields = [field.strip() for field in line.split(",")]
        if line.startswith("   ") and len(fields) == 4:
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                continue
    if len(rows) < 2:
        raise ValueError(f"{path} holds no IF table")
    return np.array(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", default=str(ROOT / "doc" / "plots" / "noise_if.png"))
    args = parser.parse_args()
    rows = read_rows(TABLE)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.loglog(rows[:, 0], rows[:, 1], label="output", color="tab:blue")
    axes.loglog(rows[:, 0], rows[:, 2], label="white floor", color="tab:blue", linestyle="--")
    axes.set_xlabel("IF (Hz)")
    axes.set_ylabel("differential output noise (nV/rtHz)")
    twin = axes.twinx()
    twin.semilogx(rows[:, 0], rows[:, 3], label="DSB NF", color="tab:red")
    twin.set_ylabel("DSB NF (dB)", color="tab:red")
    axes.set_title("Model, typical, extracted core")
    axes.grid(True, which="both", alpha=0.3)
    lines = axes.get_legend_handles_labels()[0] + twin.get_legend_handles_labels()[0]
    labels = axes.get_legend_handles_labels()[1] + twin.get_legend_handles_labels()[1]
    axes.legend(lines, labels, loc="upper right")
    figure.tight_layout()
    figure.savefig(args.output)
    if pathlib.Path(args.output).stat().st_size > LIMIT_BYTES:
        print(f"plot_model: {args.output} is over {LIMIT_BYTES} bytes", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
