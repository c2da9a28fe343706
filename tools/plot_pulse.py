#!/usr/bin/env python3
"""Plot the bleed pulse against the quad's current over two LO periods (doc/bleed_pulse.png)."""
import argparse
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from allquiet import measure, spice  # noqa: E402

LO_HZ = 2.43e9


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical", choices=sorted(spice.CORNERS))
    parser.add_argument("--out", default=str(ROOT / "doc" / "bleed_pulse.png"))
    args = parser.parse_args()
    folder = ROOT / "build" / "sim" / f"plot_pulse-{args.corner}"
    deck = (ROOT / "benches" / "mixer_levels.sp").read_text()
    header = spice.header(args.corner) + ".param rf_dbm=-40\n"
    netlist = spice.leaf_netlist()
    spice.run(spice.assemble(deck, header, netlist), folder, "mixer_levels")
    names = ["gate_p", "gate_n", "switch_pp", "switch_pn", "splitter_p", "transconductor_p"]
    waves = measure.read_wrdata(folder / "mixer_levels.txt", names)

    stop = waves["time"][-1]
    time = np.linspace(stop - 2 / LO_HZ, stop, 400)
    trace = {name: np.interp(time, waves["time"], waves[name]) for name in names}
    picoseconds = (time - time[0]) * 1e12

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2))
    top.plot(picoseconds, trace["gate_p"] - trace["gate_n"], color="black")
    top.set_ylabel("quad gate, diff. (V)")
    top.grid(alpha=0.3)
    bottom.plot(picoseconds, 1e3 * trace["transconductor_p"], label="transconductor")
    bottom.plot(picoseconds, 1e3 * trace["splitter_p"], label="bleed into common_p")
    bottom.plot(picoseconds, 1e3 * (trace["switch_pp"] + trace["switch_pn"]), label="quad pair on common_p")
    bottom.set_xlabel("time (ps)")
    bottom.set_ylabel("current (mA)")
    bottom.legend(fontsize=7, loc="upper right")
    bottom.grid(alpha=0.3)
    figure.suptitle(f"Schematic, {args.corner}, LO 0 dBm, benches/mixer_levels.sp", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
