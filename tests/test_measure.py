import math
import pathlib

import numpy as np
import pytest

from allquiet import measure


def uneven_grid(stop, points, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, points)
    return np.concatenate([[0.0], np.cumsum(steps) / steps.sum() * stop])


# FOURIER TERM
def test_fourier_term_finds_if_amplitude_beside_lo_residue():
    time = uneven_grid(300e-9, 60000)
    values = 0.3 * np.sin(2 * np.pi * 10e6 * time + 0.5) + 0.2 * np.sin(2 * np.pi * 2.43e9 * time) + 0.05
    term = measure.fourier_term(time, values, 10e6, 200e-9, 300e-9)
    assert abs(term) == pytest.approx(0.3, rel=0.01)


def test_fourier_term_keeps_sign():
    time = uneven_grid(100e-9, 20000)
    values = 0.1 * np.sin(2 * np.pi * 10e6 * time)
    plus = measure.fourier_term(time, values, 10e6, 0, 100e-9)
    minus = measure.fourier_term(time, -values, 10e6, 0, 100e-9)
    assert minus == pytest.approx(-plus, rel=1e-6)
    assert plus.imag == pytest.approx(-0.1, rel=0.01)


def test_fourier_term_refuses_incoherent_window():
    time = uneven_grid(100e-9, 2000)
    with pytest.raises(measure.MeasurementError):
        measure.fourier_term(time, np.sin(time), 10e6, 0, 95e-9)


def test_fourier_term_refuses_window_past_run():
    time = uneven_grid(180e-9, 2000)
    with pytest.raises(measure.MeasurementError):
        measure.fourier_term(time, np.sin(time), 10e6, 200e-9, 300e-9)


# MEANS AND SETTLING
def test_window_mean_of_ramp():
    time = uneven_grid(10.0, 500)
    assert measure.window_mean(time, 2 * time, 2.0, 6.0) == pytest.approx(8.0, rel=1e-6)


@pytest.mark.parametrize("drift", [+0.02, -0.02])
def test_settled_sees_drift_either_way(drift):
    time = uneven_grid(300e-9, 3000)
    current = 4e-3 * (1 + drift * time / 100e-9)
    assert not measure.settled(time, current, 100e-9)


def test_settled_accepts_drift_under_limit():
    time = uneven_grid(300e-9, 3000)
    current = 4e-3 * (1 + 0.005 * time / 100e-9)
    assert measure.settled(time, current, 100e-9)


def test_settled_accepts_flat_current_with_ripple():
    time = uneven_grid(300e-9, 30000)
    current = 4e-3 + 1e-3 * np.sin(2 * np.pi * 2.43e9 * time)
    assert measure.settled(time, current, 100e-9)


def test_check_run_refuses_truncated_run():
    time = uneven_grid(180e-9, 3000)
    with pytest.raises(measure.MeasurementError, match="before its stop time"):
        measure.check_run(time, np.full_like(time, 4e-3), 300e-9, 100e-9)


# SOURCES AND GAIN
def test_open_circuit_peak():
    assert measure.open_circuit_peak(-40) == pytest.approx(8.944e-3, rel=1e-3)
    assert measure.open_circuit_peak(0) == pytest.approx(0.8944, rel=1e-3)
    assert measure.open_circuit_peak(-18) / measure.open_circuit_peak(-40) == pytest.approx(10 ** (22 / 20))


def test_gain_db():
    assert measure.gain_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-3)
    assert measure.gain_db(1.0, 2.0) == pytest.approx(-6.0206, abs=1e-3)
    with pytest.raises(measure.MeasurementError):
        measure.gain_db(0.0, 1.0)


# START-UP SETTLING
def startup_waveforms(tau, overshoot=False):
    time = np.linspace(0, 60e-6, 60001)
    ramp = 1e-6
    supply = np.clip(time / ramp, 0, 1) * 1.2
    start = 0.95 * ramp
    shape = np.exp(-np.clip(time - start, 0, None) / tau)
    current = 4e-3 * (1 + 0.5 * shape) if overshoot else 4e-3 * (1 - shape)
    current[time < start] = 0.0 if not overshoot else 6e-3
    return time, supply, current


@pytest.mark.parametrize("overshoot", [False, True])
def test_settle_time_of_exponential(overshoot):
    tau = 1e-6
    time, supply, current = startup_waveforms(tau, overshoot)
    expected = tau * math.log(25 if overshoot else 50)
    settle = measure.settle_time(time, supply, current, 1.2, 10e-6)
    assert settle == pytest.approx(expected, rel=0.02)


def test_settle_time_refuses_dead_circuit():
    time, supply, _ = startup_waveforms(1e-6)
    with pytest.raises(measure.MeasurementError):
        measure.settle_time(time, supply, np.zeros_like(time), 1.2, 10e-6)


def test_settle_time_refuses_missing_supply():
    time, supply, current = startup_waveforms(1e-6)
    with pytest.raises(measure.MeasurementError):
        measure.settle_time(time, supply * 0.5, current, 1.2, 10e-6)


# WRDATA FILES
def test_read_wrdata(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    columns = measure.read_wrdata(path, ["a", "b"])
    assert list(columns["b"]) == [2, 4]
    assert list(columns["time"]) == [0, 1e-9]


def test_read_wrdata_refuses_missing_file(tmp_path):
    with pytest.raises(measure.MeasurementError, match="missing"):
        measure.read_wrdata(tmp_path / "none.txt", ["a"])


def test_read_wrdata_refuses_garbled_file(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 1\n1e-9 x\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(path, ["a"])


def test_read_wrdata_refuses_wrong_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    with pytest.raises(measure.MeasurementError, match="columns"):
        measure.read_wrdata(path, ["a"])


# REPORTING
def test_report_prints_figures(capsys):
    assert measure.report("bench", lambda: {"gain_db": 9.5, "power_mw": 5.0}) == 0
    assert capsys.readouterr().out == "gain_db = 9.5000\npower_mw = 5.0000\n"


def test_report_keeps_microvolts_over_a_limit(capsys):
    values = {"terminal_voltage_v": 1.3200023, "gain_db": 9.5}
    assert measure.report("bench", lambda: values, decimals={"terminal_voltage_v": 6}) == 0
    assert capsys.readouterr().out == "terminal_voltage_v = 1.320002\ngain_db = 9.5000\n"


def test_report_prints_nothing_for_a_miss(capsys):
    def missed():
        raise measure.NoFigure("not settled")
    assert measure.report("bench", missed) == 0
    captured = capsys.readouterr()
    assert captured.out == "" and "not settled" in captured.err


def test_report_fails_on_unreadable_input(capsys):
    def garbled():
        raise measure.MeasurementError("garbled")
    assert measure.report("bench", garbled) == 1
    assert capsys.readouterr().out == ""


# LO-ONLY FIGURES
CASES = pathlib.Path(__file__).resolve().parent / "cases"
CASE_LO_HZ = 2.43e9
CASE_STOP = 10 / CASE_LO_HZ
CASE_WINDOW = 4 / CASE_LO_HZ


def test_line_dbm_of_one_volt_into_100_ohm():
    assert measure.line_dbm(1.0) == pytest.approx(6.9897, abs=1e-3)
    assert 10 ** (measure.line_dbm(1.0) / 10) == pytest.approx(5.0, rel=1e-6)
    assert measure.line_dbm(2.0) - measure.line_dbm(1.0) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(measure.MeasurementError):
        measure.line_dbm(0.0)


def test_lo_only_figures_read_known_lines():
    values = measure.lo_only_figures(CASES / "lo_only_run.txt", CASE_LO_HZ, CASE_STOP, CASE_WINDOW)
    assert values["lo_leakage_rf_dbm"] == pytest.approx(measure.line_dbm(0.02), abs=0.1)
    assert values["lo_leakage_rf_dbm"] == pytest.approx(-26.99, abs=0.1)
    assert 20 * math.log10(values["if_lo_line"] / 6000.0) == pytest.approx(0, abs=0.1)
    assert 20 * math.log10(values["if_2lo_line"] / 2500.0) == pytest.approx(0, abs=0.1)


def test_lo_only_offset_keeps_sign():
    values = measure.lo_only_figures(CASES / "lo_only_run.txt", CASE_LO_HZ, CASE_STOP, CASE_WINDOW)
    assert values["offset_drawn_mv"] == pytest.approx(-1.8, abs=0.01)


def test_lo_only_refuses_window_of_part_periods():
    with pytest.raises(measure.MeasurementError, match="not a whole number"):
        measure.lo_only_figures(CASES / "lo_only_run.txt", CASE_LO_HZ, CASE_STOP, 4.5 / CASE_LO_HZ)


def test_lo_only_refuses_missing_run(tmp_path):
    with pytest.raises(measure.MeasurementError, match="missing"):
        measure.lo_only_figures(tmp_path / "mixer_lo_only.txt", CASE_LO_HZ, CASE_STOP, CASE_WINDOW)


def test_lo_only_refuses_garbled_run():
    with pytest.raises(measure.MeasurementError):
        measure.lo_only_figures(CASES / "lo_only_garbled.txt", CASE_LO_HZ, CASE_STOP, CASE_WINDOW)


def test_lo_only_gives_no_figure_for_truncated_run():
    with pytest.raises(measure.NoFigure):
        measure.lo_only_figures(CASES / "lo_only_run.txt", CASE_LO_HZ, 12 / CASE_LO_HZ, CASE_WINDOW)
