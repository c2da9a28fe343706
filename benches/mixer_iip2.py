#!/usr/bin/env python3
"""Print the wanted and second-order IF lines of a two-tone run of the whole mixer at the rf_dbm
and rf_sign of $SIGNOFF_HEADER (or --rf-dbm and --rf-sign outside signoff): wanted_low_mv and
wanted_high_mv (30 and 40 MHz), im2_uv (10 MHz), im3_low_uv and im3_high_uv (20 and 50 MHz), all
peak, and the real and imaginary parts of the first three.

rf_sign = -1 inverts both tones, and rf_sign = 0 leaves the RF source at rest. The mean of a pair
of runs of opposite sign holds only the terms of even order in the RF, so it separates IM2 from
what else lands at 10 MHz: the fifth-order product 3 x 30 - 2 x 40 MHz and the tail of the start,
which both follow the RF's sign. The run at rest gives the term of order zero, the tail of the
offset's settling, which the pair keeps.
"""
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from allquiet import measure, spice  # noqa: E402

DECK = ROOT / "benches" / "mixer_tran.sp"
LO_HZ = 2.43e9
TONES = (2.46e9, 2.47e9)
# The IF's settling from the operating point puts uV at 10 MHz into a window before about 300 ns,
# and the part of it that comes from the offset does not cancel in a pair of signs, so the window
# starts there.
STOP = 400e-9
WINDOW = 100e-9  # whole periods of the LO, both tones and every IF line below
SETTLE_WINDOW = 100 / LO_HZ
LINES = {
    "wanted_low_mv": (TONES[0] - LO_HZ, 1e3),
    "wanted_high_mv": (TONES[1] - LO_HZ, 1e3),
    "im2_uv": (TONES[1] - TONES[0], 1e6),
    "im3_low_uv": (2 * TONES[0] - TONES[1] - LO_HZ, 1e6),
    "im3_high_uv": (2 * TONES[1] - TONES[0] - LO_HZ, 1e6),
}
PARTS = ("wanted_low_mv", "wanted_high_mv", "im2_uv")  # printed with real and imaginary parts too


def two_tone_deck(text):
    """benches/mixer_tran.sp with the first tone at TONES[0] and a second in series with each RF source."""
    replacements = {
        "* mixer_tran: whole mixer, RF and LO from 50 ohm a side, IF into 1 kohm || 1 pF\n":
            "* mixer_iip2: whole mixer, two RF tones and LO from 50 ohm a side, IF into 1 kohm || 1 pF\n",
        ".param rf_freq=2.44g\n": f".param rf_freq={TONES[0]:g}\n",
        ".param rf_peak={sqrt(800m*pwr(10, rf_dbm/10))}\n": ".param rf_peak={rf_sign*sqrt(800m*pwr(10, rf_dbm/10))}\n",
        "vrf_p rf_source_p 0 sin(0 {rf_peak/2} {rf_freq})\n":
            "vrf_p rf_source_p rf_tone_p sin(0 {rf_peak/2} {rf_freq})\n"
            f"vrf2_p rf_tone_p 0 sin(0 {{rf_peak/2}} {TONES[1]:g})\n",
        "vrf_n rf_source_n 0 sin(0 {-rf_peak/2} {rf_freq})\n":
            "vrf_n rf_source_n rf_tone_n sin(0 {-rf_peak/2} {rf_freq})\n"
            f"vrf2_n rf_tone_n 0 sin(0 {{-rf_peak/2}} {TONES[1]:g})\n",
        "save v(if_p) v(if_n) i(vsup) v(xdut.gate_p) v(xdut.gate_n)\n": "save v(if_p) v(if_n) i(vsup)\n",
        "wrdata mixer_tran.txt if_diff supply_current rf_gate\n": "wrdata mixer_iip2.txt if_diff supply_current\n",
        "let rf_gate = v(xdut.gate_p) - v(xdut.gate_n)\n": "",
        "tran 2p 200n 0 8p\n": f"tran 2p {STOP * 1e9:g}n 0 8p\n",
    }
    for old, new in replacements.items():
        if text.count(old) != 1:
            raise measure.MeasurementError(f"benches/mixer_tran.sp has no single line '{old.strip()}'")
        text = text.replace(old, new)
    return text


def lines(path):
    waves = measure.read_wrdata(path, ["if_diff", "supply_current"])
    time = waves["time"]
    measure.check_run(time, waves["supply_current"], STOP, SETTLE_WINDOW)
    values = {}
    for name, (frequency, scale) in LINES.items():
        term = scale * measure.fourier_term(time, waves["if_diff"], frequency, STOP - WINDOW, STOP)
        values[name] = abs(term)
        if name in PARTS:
            line, unit = name.rsplit("_", 1)
            values[f"{line}_re_{unit}"], values[f"{line}_im_{unit}"] = term.real, term.imag
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    spice.add_corner_arguments(parser)
    parser.add_argument("--rf-dbm", type=float, help="outside signoff: the level of each tone")
    parser.add_argument("--rf-sign", type=float, choices=(1.0, -1.0, 0.0),
                        help="outside signoff: -1 inverts both tones, 0 leaves the RF at rest")
    args = parser.parse_args()
    header, netlist, folder, _ = spice.bench_inputs(args, "mixer_iip2")
    try:
        level, header = spice.at_value(header, "rf_dbm", args.rf_dbm)
        sign, header = spice.at_value(header, "rf_sign", args.rf_sign)
    except ValueError as error:
        parser.error(str(error))
    if sign not in (1.0, -1.0, 0.0):
        parser.error(f"rf_sign is {sign:g}, not 1, -1 or 0")

    def figures():
        deck_text, cells = spice.complete(two_tone_deck(DECK.read_text()), netlist)
        spice.run(spice.assemble(deck_text, header, cells), folder, "mixer_iip2")
        return {"rf_dbm": level, "rf_sign": sign, **lines(folder / "mixer_iip2.txt")}

    return measure.report("mixer_iip2", figures, errors=(spice.SimulationError,))


if __name__ == "__main__":
    sys.exit(main())
