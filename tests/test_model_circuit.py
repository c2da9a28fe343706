import concurrent.futures
import re
import subprocess
import sys

import pytest

from allquiet import spice

MIXER = spice.ROOT / "circuit" / "mixer.sp"
COUPLER_LINE = re.compile(r"^(xrf_[pn] rf_[pn] gate_[pn] gm_gate_bias coupler)$", re.M)
# segment lengths of the eight-segment coupler chain for ten times and a tenth of its 4.86 kohm
SCALES = {"base": None, "times_10": "450.3u", "times_0p1": "3.18u"}


def model_nf(folder, mixer):
    result = subprocess.run([sys.executable, str(spice.ROOT / "benches" / "model.py"), "--corner", "typical",
                             "--mixer", str(mixer), "--folder", str(folder)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-2000:]
    match = re.search(r"^nf_dsb_db = (\S+)$", result.stdout, re.M)
    assert match, result.stdout
    return float(match.group(1))


@pytest.fixture(scope="module")
def coupler_nf(tmp_path_factory):
    """NF of the schematic at typical with the RF couplers' resistance as drawn, times 10 and times 0.1."""
    folder = tmp_path_factory.mktemp("coupler")
    mixers = {}
    for name, length in SCALES.items():
        text = MIXER.read_text()
        if length:
            text, count = COUPLER_LINE.subn(rf"\1 res_l={length}", text)
            assert count == 2
        mixers[name] = folder / f"mixer_{name}.sp"
        mixers[name].write_text(text)
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        futures = {name: pool.submit(model_nf, folder / name, mixers[name]) for name in SCALES}
    return {name: future.result() for name, future in futures.items()}


# Band-limited coupler noise: a model that took a coupler resistor's noise as white in every
# LO band would move NF by several dB here.
def test_nf_moves_under_half_a_db_with_ten_times_the_coupler_resistance(coupler_nf):
    assert abs(coupler_nf["times_10"] - coupler_nf["base"]) < 0.5


@pytest.mark.xfail(reason="listed miss: at a tenth of the resistance (500 ohm) the coupler shunts the "
                          "transconductor gate at RF: on the schematic at typical gain falls 0.59 dB "
                          "and NF rises 0.55 dB, about the gain's loss", strict=False)
def test_nf_moves_under_half_a_db_with_a_tenth_of_the_coupler_resistance(coupler_nf):
    assert abs(coupler_nf["times_0p1"] - coupler_nf["base"]) < 0.5
