"""Look up a gm/ID table: the operating point of a device at a given gm/ID."""
import pathlib
import sys

import numpy as np

TABLES = pathlib.Path(__file__).resolve().parent / "tables"


def load(device, length_um, corner="typical"):
    path = TABLES / f"{device}_l{length_um:g}_{corner}.csv"
    with open(path) as handle:
        handle.readline()
        names = handle.readline().lstrip("# ").strip().split(",")
    data = np.loadtxt(path, delimiter=",", comments="#")
    return {name: data[:, k] for k, name in enumerate(names)}


def at_gm_id(device, length_um, gm_id, corner="typical"):
    table = load(device, length_um, corner)
    # gm/ID falls monotonically with VGS above weak inversion
    strong = table["vgs"] > table["vth"] - 0.15
    order = np.argsort(table["gm_id"][strong])
    point = {}
    for name, column in table.items():
        point[name] = float(np.interp(gm_id, table["gm_id"][strong][order], column[strong][order]))
    return point


if __name__ == "__main__":
    device, length, target = sys.argv[1], float(sys.argv[2]), float(sys.argv[3])
    corner = sys.argv[4] if len(sys.argv) > 4 else "typical"
    point = at_gm_id(device, length, target, corner)
    print(" ".join(f"{name}={value:.4g}" for name, value in point.items()))
