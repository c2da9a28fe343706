import importlib.util
import math
import pathlib
import shutil

import pytest

from allquiet import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("iip2", ROOT / "tools" / "iip2.py")
iip2 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(iip2)


def points(iip2_dbm, wanted_slope=1.0, im2_slope=2.0):
    """Wanted and IM2 amplitudes (V) at the tool's two levels for a given intercept and slopes."""
    low, high = iip2.LEVELS
    wanted = 0.01
    product = wanted * 10 ** ((low - iip2_dbm) / 20)
    step = high - low
    return {low: (wanted, product),
            high: (wanted * 10 ** (wanted_slope * step / 20), product * 10 ** (im2_slope * step / 20))}


# ARITHMETIC
def test_intercept_known_answer():
    assert iip2.intercept_dbm(-40.0, 10e-3, 10e-6) == pytest.approx(20.0)
    assert iip2.intercept_dbm(-30.0, 10e-3, 20e-6) == pytest.approx(30.0 - 20 * math.log10(2))
    with pytest.raises(measure.MeasurementError):
        iip2.intercept_dbm(-40.0, 10e-3, 0.0)


def test_sample_of_ideal_slopes():
    result = iip2.sample_result(points(35.0))
    assert result["iip2_dbm"] == pytest.approx(35.0)
    assert result["wanted_slope"] == pytest.approx(1.0)
    assert result["im2_slope"] == pytest.approx(2.0)
    assert result["failure"] == ""


def test_sample_with_im2_slope_of_one_and_a_half_fails_and_keeps_figures():
    result = iip2.sample_result(points(35.0, im2_slope=1.5))
    assert "IM2 slope 1.50" in result["failure"]
    assert result["im2_slope"] == pytest.approx(1.5)
    assert "iip2_dbm" in result


def test_sample_with_wanted_slope_of_one_and_a_half_fails():
    result = iip2.sample_result(points(35.0, wanted_slope=1.5, im2_slope=3.0))
    assert "wanted slope 1.50" in result["failure"]


def test_sample_missing_a_level_fails():
    levels = points(35.0)
    del levels[iip2.LEVELS[1]]
    with pytest.raises(measure.MeasurementError, match="no run at -40"):
        iip2.sample_result(levels)


@pytest.mark.parametrize("figures", [(30.0, 25.0), (25.0, 30.0)])
def test_worst_is_the_lowest_in_either_order(figures):
    results = {seed: {"iip2_dbm": value, "failure": ""} for seed, value in zip((1, 2), figures)}
    assert iip2.worst(results) == (2 if figures[1] < figures[0] else 1)


def test_median_of_samples():
    results = {seed: {"iip2_dbm": value} for seed, value in enumerate([40.0, 20.0, 30.0, 50.0], 1)}
    assert iip2.median(results) == pytest.approx(35.0)


def test_pair_lines_separate_im2_from_odd_terms():
    wanted = {"wanted_low": 0.02 + 0.01j, "wanted_high": -0.015j}
    odd_at_10mhz = 1.4e-6 - 0.3e-6j
    im2 = 2e-6 + 1e-6j
    at_rest = 0.2e-6 - 0.1e-6j
    plus = {**wanted, "im2": im2 + odd_at_10mhz + at_rest}
    minus = {**{name: -value for name, value in wanted.items()}, "im2": im2 - odd_at_10mhz + at_rest}
    rest = {"wanted_low": 0, "wanted_high": 0, "im2": at_rest}
    amplitude, product = iip2.pair_lines(plus, minus, rest)
    assert amplitude == pytest.approx(math.sqrt(abs(0.02 + 0.01j) * 0.015))
    assert product == pytest.approx(abs(im2))


def test_pair_lines_refuse_a_missing_term():
    with pytest.raises(measure.MeasurementError, match="im2"):
        iip2.pair_lines({"wanted_low": 1, "wanted_high": 1}, {"wanted_low": -1, "wanted_high": -1, "im2": 0},
                        {"wanted_low": 0, "wanted_high": 0, "im2": 0})


# RUN FOLDERS
def test_read_run():
    seed, level, sign, terms = iip2.read_run(CASES / "iip2_run")
    assert (seed, level, sign) == (2, -40.0, 1.0)
    assert terms["wanted_low"] == pytest.approx(13.5e-3 + 18e-3j)
    assert terms["wanted_high"] == pytest.approx(-20e-3j)
    assert terms["im2"] == pytest.approx(3e-6 - 4e-6j)


def test_read_run_refuses_missing_folder(tmp_path):
    with pytest.raises(measure.MeasurementError, match="missing"):
        iip2.read_run(tmp_path)


def test_read_run_refuses_missing_line():
    with pytest.raises(measure.MeasurementError, match="im2_im_uv"):
        iip2.read_run(CASES / "iip2_no_im2")


def test_read_run_refuses_garbled_log():
    with pytest.raises(measure.MeasurementError, match="cannot read"):
        iip2.read_run(CASES / "iip2_garbled")


def copy_run(parent, name, level, sign, scale_wanted, im2, seed=2):
    """The case run at another level, sign and seed, wanted terms scaled and the IM2 term given (uV)."""
    folder = parent / name
    shutil.copytree(CASES / "iip2_run", folder)
    header = (folder / "header.spice").read_text()
    (folder / "header.spice").write_text(header.replace("seed=2", f"seed={seed}"))
    lines = []
    for line in (folder / "command.log").read_text().splitlines():
        name_, value = line.split(" = ")
        value = float(value)
        if name_ == "rf_dbm":
            value = level
        elif name_ == "rf_sign":
            value = sign
        elif name_.startswith("wanted_") and ("_re_" in name_ or "_im_" in name_):
            value *= sign * scale_wanted
        elif name_ == "im2_re_uv":
            value = im2.real
        elif name_ == "im2_im_uv":
            value = im2.imag
        lines.append(f"{name_} = {value:.6f}")
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def test_collect_pairs_signs_and_keeps_failures(tmp_path):
    odd, at_rest = 1.0 + 0.5j, 0.2 - 0.1j
    low, high = iip2.LEVELS
    copy_run(tmp_path / "signs", "low_plus", low, 1.0, 1.0, 3 - 4j + odd + at_rest)
    copy_run(tmp_path / "signs", "low_minus", low, -1.0, 1.0, 3 - 4j - odd + at_rest)
    copy_run(tmp_path / "signs", "high_plus", high, 1.0, 10 ** 0.5, 30 - 40j + 10 ** 0.5 * odd + at_rest)
    copy_run(tmp_path / "signs", "high_minus", high, -1.0, 10 ** 0.5, 30 - 40j - 10 ** 0.5 * odd + at_rest)
    copy_run(tmp_path / "rest", "rest_2", low, 0.0, 0.0, at_rest)
    copy_run(tmp_path / "rest", "rest_1", low, 0.0, 0.0, at_rest, seed=1)
    shutil.copytree(CASES / "iip2_garbled", tmp_path / "signs" / "garbled")
    results, errors = iip2.collect([tmp_path / "signs", tmp_path / "rest"], samples=3)
    assert sorted(results) == [1, 2, 3]
    assert results[2]["failure"] == ""
    assert results[2]["im2_slope"] == pytest.approx(2.0, abs=1e-4)
    assert results[2]["wanted_slope"] == pytest.approx(1.0, abs=1e-4)
    wanted = math.sqrt(abs(13.5e-3 + 18e-3j) * 20e-3)
    assert results[2]["iip2_dbm"] == pytest.approx(low + 20 * math.log10(wanted / 5e-6), abs=1e-3)
    assert "no run at -50, -40" in results[1]["failure"]
    assert results[3]["failure"] == "no run with the RF at rest"
    assert list(errors) == ["garbled"]


def test_collect_fails_a_sample_without_its_inverted_run(tmp_path):
    low, high = iip2.LEVELS
    copy_run(tmp_path, "low_plus", low, 1.0, 1.0, 3 - 4j)
    copy_run(tmp_path, "low_minus", low, -1.0, 1.0, 3 - 4j)
    copy_run(tmp_path, "high_plus", high, 1.0, 10 ** 0.5, 30 - 40j)
    copy_run(tmp_path, "rest", low, 0.0, 0.0, 0j)
    results, _ = iip2.collect([tmp_path], samples=2)
    assert "no run at -40 dBm with both signs" in results[2]["failure"]


# RECORD
def test_record_lists_failures_and_exits_non_zero(tmp_path, monkeypatch):
    monkeypatch.setattr(iip2, "DOC", tmp_path / "iip2.rst")
    results = {1: {**iip2.sample_result(points(40.0)), "points": points(40.0)},
               2: {**iip2.sample_result(points(30.0, im2_slope=1.5)), "points": points(30.0, im2_slope=1.5)},
               3: {"failure": "no run at -40 dBm", "points": {}}}
    assert iip2.record(results, {}, {"signs": 0, "rest": 0}) == 1
    text = (tmp_path / "iip2.rst").read_text()
    assert "Worst sample: seed 2" in text
    assert "- seed 2: IM2 slope 1.50" in text and "- seed 3: no run at -40 dBm" in text


def test_record_of_clean_samples_exits_zero(tmp_path, monkeypatch):
    monkeypatch.setattr(iip2, "DOC", tmp_path / "iip2.rst")
    results = {seed: {**iip2.sample_result(points(value)), "points": points(value)}
               for seed, value in ((1, 40.0), (2, 30.0), (3, 50.0))}
    assert iip2.record(results, {}, {"signs": 0, "rest": 0}) == 0
    text = (tmp_path / "iip2.rst").read_text()
    assert "Median: 40.0 dBm" in text and "Worst sample: seed 2, 30.0 dBm" in text


# BENCH
bench_spec = importlib.util.spec_from_file_location("mixer_iip2", ROOT / "benches" / "mixer_iip2.py")
mixer_iip2 = importlib.util.module_from_spec(bench_spec)
bench_spec.loader.exec_module(mixer_iip2)


def test_window_is_coherent_for_every_line():
    for frequency in (mixer_iip2.LO_HZ, *mixer_iip2.TONES, *(line for line, _ in mixer_iip2.LINES.values())):
        measure.whole_periods(mixer_iip2.WINDOW, frequency)
    assert mixer_iip2.LINES["im2_uv"][0] == pytest.approx(10e6)
    assert {round(line / 1e6) for line, _ in mixer_iip2.LINES.values()} == {10, 20, 30, 40, 50}


def test_two_tone_deck_has_both_tones_and_the_long_stop():
    text = mixer_iip2.two_tone_deck(mixer_iip2.DECK.read_text())
    assert text.startswith("* mixer_iip2:")
    assert ".param rf_freq=2.46e+09" in text and text.count("2.47e+09") == 2
    assert "tran 2p 400n 0 8p" in text and "wrdata mixer_iip2.txt if_diff supply_current" in text


def test_two_tone_deck_refuses_a_changed_deck():
    with pytest.raises(measure.MeasurementError):
        mixer_iip2.two_tone_deck(mixer_iip2.DECK.read_text().replace("tran 2p 200n 0 8p", "tran 2p 250n 0 8p"))
