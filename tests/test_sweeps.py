import importlib.util
import math
import pathlib

import pytest

from allquiet import measure, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("sweeps", ROOT / "tools" / "sweeps.py")
sweeps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweeps)

LEVELS = list(range(-40, -8, 2))


def soft_limit(level, knee):
    """Gain of an amplifier that falls 10*log10(1 + P/Pk) dB, 1 dB down at knee - 5.87 dBm."""
    return 9.0 - 10 * math.log10(1 + 10 ** ((level - knee) / 10))


# COMPRESSION POINT
def test_compression_point_between_grid_points():
    gains = [10.0, 10.0, 9.5, 8.5, 7.0]
    assert sweeps.compression_point([-40, -38, -36, -34, -32], gains) == pytest.approx(-35.0)


@pytest.mark.parametrize("knee", [-12.0, -18.0])
def test_compression_point_of_soft_limit(knee):
    gains = [soft_limit(level, knee) for level in LEVELS]
    expected = knee + 10 * math.log10(10 ** 0.1 - 1)
    assert sweeps.compression_point(LEVELS, gains) == pytest.approx(expected, abs=0.15)


def test_compression_point_measured_from_lowest_level_through_expansion():
    gains = [8.0, 8.6, 9.0, 8.4, 7.4, 6.6]
    assert sweeps.compression_point([-40, -38, -36, -34, -32, -30], gains) == pytest.approx(-31.0)


def test_compression_point_ignores_rising_gain():
    assert sweeps.compression_point(LEVELS, [9.0 + 0.1 * index for index in range(len(LEVELS))]) is None


def test_compression_point_none_when_gain_falls_less_than_1_db():
    gains = [9.0 - 0.06 * index for index in range(len(LEVELS))]
    assert sweeps.compression_point(LEVELS, gains) is None


def test_compression_point_refuses_failed_point_before_crossing():
    gains = [10.0, None, 8.5, 7.0]
    with pytest.raises(measure.NoFigure, match="-38"):
        sweeps.compression_point([-40, -38, -36, -34], gains)


def test_compression_point_keeps_failed_point_after_crossing():
    assert sweeps.compression_point([-40, -38, -36, -34], [10.0, 8.0, None, 7.0]) == pytest.approx(-39.0)


def test_compression_point_refuses_failed_reference():
    with pytest.raises(measure.NoFigure):
        sweeps.compression_point([-40, -38], [None, 8.0])


@pytest.mark.parametrize("levels, gains", [
    ([-40, -38, -36], [9.0, 8.0]),
    ([-40], [9.0]),
    ([-40, -36, -38], [9.0, 8.5, 7.0]),
    ([-40, -38, -36], [9.0, float("nan"), 7.0]),
    ([-40, -38, -36], [9.0, "8.0", 7.0]),
])
def test_compression_point_refuses_garbled_input(levels, gains):
    with pytest.raises(measure.MeasurementError):
        sweeps.compression_point(levels, gains)


# DECK
def test_with_lo_replaces_the_deck_line():
    deck = "* title\n.param lo_dbm=0\n.param rf_freq=2.44g\n"
    assert sweeps.with_lo(deck, -4) == "* title\n.param lo_dbm=-4\n.param rf_freq=2.44g\n"


@pytest.mark.parametrize("deck", ["* title\n.param rf_freq=2.44g\n", "* title\n.param lo_dbm=0\n.param lo_dbm=2\n"])
def test_with_lo_refuses_deck_without_one_line(deck):
    with pytest.raises(measure.MeasurementError):
        sweeps.with_lo(deck, 2)


def test_bench_deck_has_its_lo_line():
    assert ".param lo_dbm=6\n" in sweeps.with_lo(sweeps.DECK.read_text(), 6)


# FAILED POINTS
def test_short_reason_keeps_the_cause():
    error = spice.SimulationError(f"ngspice exited 1 on {sweeps.RUNS}/lo/a/mixer_tran.sp:\nCircuit: x\n"
                                  "ERROR: mal formed B source instance: " + "x" * 300 + "\nERROR: fatal error")
    reason = sweeps.short_reason(error)
    assert reason.startswith("SimulationError: ngspice exited 1 on lo/a/mixer_tran.sp: ERROR: mal formed")
    assert len(reason) == sweeps.REASON_CHARS and reason.endswith("...")


# EXTRACTED CORE
EXTRACTED = "* core, extracted by Magic\n.subckt core vdd vss\nX0 vdd vss vss vss sg13_lv_nmos w=1u l=0.13u\n.ends core\n"


def cells_file(folder, text):
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* The cells of bench startup\n" + text)


def test_take_core_copies_the_block(tmp_path):
    cells_file(tmp_path / "run" / "a", EXTRACTED + ".subckt reference vdd vss\n.ends reference\n")
    cells_file(tmp_path / "run" / "b", EXTRACTED)
    sweeps.take_core(tmp_path / "run", tmp_path / "core.spice")
    text = (tmp_path / "core.spice").read_text()
    assert "X0 vdd vss" in text and "reference" not in text.split("\n", 1)[1]
    assert spice.defined(text) == {"core"}


@pytest.mark.parametrize("texts", [
    [],
    [EXTRACTED.replace("extracted by Magic", "schematic")],
    [EXTRACTED, EXTRACTED.replace("w=1u", "w=2u")],
    [EXTRACTED.replace(".ends core", "")],
])
def test_take_core_refuses_missing_or_garbled_runs(tmp_path, texts):
    (tmp_path / "run").mkdir()
    for index, text in enumerate(texts):
        cells_file(tmp_path / "run" / str(index), text)
    with pytest.raises(measure.MeasurementError):
        sweeps.take_core(tmp_path / "run", tmp_path / "core.spice")


# TABLES
def sample_results():
    point = sweeps.Point("typical", 1.2, 27, 0, -40)
    return [sweeps.Result(point, 9.191, 5.321),
            sweeps.Result(sweeps.Point("slow_cold", 1.08, -40, 2, -40), reason="NoFigure: supply current, \"1%\"")]


def sample_text():
    return sweeps.table_text("lo", sample_results(), "schematic", "schematic of every block", "tools/sweeps.py lo",
                             "commit 0000000, ngspice 45")


def test_table_reads_back(tmp_path):
    path = tmp_path / "table.rst"
    path.write_text(sample_text())
    typical, slow_cold = sweeps.read_table(path)
    assert (typical.gain_db, typical.power_mw, typical.failed) == (9.19, 5.32, False)
    assert typical.point == sweeps.Point("typical", 1.2, 27, 0, -40)
    assert slow_cold.failed and slow_cold.gain_db is None
    assert slow_cold.reason == "NoFigure: supply current, \"1%\""


@pytest.mark.parametrize("change", [
    lambda text: text.replace(",ok", ",fine"),
    lambda text: text.replace("9.19", "9,19"),
    lambda text: text.replace("typical,1.20", "nominal,1.20"),
    lambda text: text.replace(".. csv-table::", ".. table::"),
    lambda text: text.replace('"Gain (dB)"', '"Gain"'),
    lambda text: text.replace("failed: NoFigure", "NoFigure"),
])
def test_table_refuses_garbled_text(tmp_path, change):
    path = tmp_path / "table.rst"
    text = sample_text()
    assert change(text) != text
    path.write_text(change(text))
    with pytest.raises(measure.MeasurementError):
        sweeps.read_table(path)


def test_table_refuses_missing_file(tmp_path):
    with pytest.raises(measure.MeasurementError):
        sweeps.read_table(tmp_path / "none.rst")


def test_two_tone_intercept_known_answer():
    import importlib.util
    spec = importlib.util.spec_from_file_location("two_tone", ROOT / "tools" / "two_tone.py")
    two_tone = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(two_tone)
    # third-order product 40 dB under the fundamental at -30 dBm: intercept 20 dB higher
    assert two_tone.intercept_dbm(-30.0, 1e-2, 1e-4) == pytest.approx(-10.0)
    assert two_tone.intercept_dbm(-30.0, 1e-4, 1e-2) == pytest.approx(-50.0)
    with pytest.raises(two_tone.measure.MeasurementError):
        two_tone.intercept_dbm(-30.0, 1e-2, 0.0)
    deck = two_tone.two_tone_deck((ROOT / "benches" / "mixer_tran.sp").read_text())
    assert "vrf2_p rf_tone_p 0 sin(0 {rf_peak/2} 2.445e+09)" in deck
    with pytest.raises(two_tone.measure.MeasurementError):
        two_tone.two_tone_deck("* empty deck\n")
