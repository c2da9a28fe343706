#!/usr/bin/env python3
"""Draw gain against LO power and against RF input power from the sweep tables."""
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
import sweeps  # noqa: E402
from allquiet import measure  # noqa: E402

PLOTS = ROOT / "doc" / "plots"
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:purple", "fast_hot": "tab:red"}
LIMIT_BYTES = 60_000


def corners_of(results):
    return list(dict.fromkeys(result.point.corner for result in results))


def draw(results, level, xlabel, title, path, compression=False):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    failed_drawn = False
    for corner in corners_of(results):
        rows = [result for result in results if result.point.corner == corner]
        good = [result for result in rows if not result.failed]
        colour = COLOURS.get(corner)
        axes.plot([level(result) for result in good], [result.gain_db for result in good], "o-", ms=4,
                  color=colour, label=corner)
        failed = [level(result) for result in rows if result.failed]
        if failed:
            axes.plot(failed, [0.02] * len(failed), "x", ms=7, color=colour, transform=axes.get_xaxis_transform(),
                      label=None if failed_drawn else "failed point", clip_on=False)
            failed_drawn = True
        if compression:
            try:
                point = sweeps.compression_point([level(result) for result in rows],
                                                 [result.gain_db for result in rows])
            except measure.NoFigure:
                continue
            reference = rows[0].gain_db
            axes.axhline(reference - sweeps.COMPRESSION_DB, color=colour, lw=0.8, ls=":")
            if point is not None:
                axes.axvline(point, color=colour, lw=0.8, ls="--")
                axes.annotate(f"{point:.1f} dBm", (point, reference - sweeps.COMPRESSION_DB), color=colour,
                              xytext=(-4, -12), textcoords="offset points", ha="right", fontsize=8)
    axes.set_xlabel(xlabel)
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, lw=0.4, alpha=0.6)
    axes.legend(fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    size = path.stat().st_size
    if size > LIMIT_BYTES:
        raise SystemExit(f"{path} is {size} bytes, more than {LIMIT_BYTES}")


def source(results_path):
    text = results_path.read_text()
    return "extracted core" if "- Netlist: extracted core" in text else "schematic"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default=str(sweeps.DOC))
    parser.add_argument("--out", default=str(PLOTS))
    args = parser.parse_args()
    tables, out = pathlib.Path(args.tables), pathlib.Path(args.out)

    try:
        lo_path = tables / f"{sweeps.SWEEPS['lo']['file']}.rst"
        rf_path = tables / f"{sweeps.SWEEPS['rf']['file']}.rst"
        lo, rf = sweeps.read_table(lo_path), sweeps.read_table(rf_path)
    except measure.MeasurementError as error:
        sys.exit(f"plot_sweeps: {error}")

    draw(lo, lambda result: result.point.lo_dbm, "LO power (dBm)",
         f"Gain against LO power, RF {sweeps.SMALL_DBM} dBm ({source(lo_path)})",
         out / "gain_lo_power.png")
    draw(rf, lambda result: result.point.rf_dbm, "RF input power (dBm)",
         f"Gain against RF input power, LO {sweeps.NOMINAL_LO_DBM} dBm ({source(rf_path)})",
         out / "gain_rf_power.png", compression=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
