import importlib.util
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from allquiet import measure, spice, steps

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_table(path, time, *columns):
    rows = []
    for column in columns:
        rows += [time, column]
    np.savetxt(path, np.column_stack(rows))


def uneven_time(stop, points):
    steps = np.random.default_rng(2).uniform(0.5, 1.5, points)
    return np.concatenate([[0.0], np.cumsum(steps) / steps.sum() * stop])


# MIXER_TRAN
def mixer_tran_waves(stop, amplitude, current_drift=0.0):
    time = uneven_time(stop, 80000)
    if_diff = amplitude * np.sin(2 * np.pi * 10e6 * time) + 0.05 * np.sin(2 * np.pi * 4.86e9 * time)
    current = 4e-3 * (1 + current_drift * time / 100e-9) + 1e-3 * np.sin(2 * np.pi * 2.43e9 * time)
    rf_gate = 0.5 * measure.open_circuit_peak(-40) * np.sin(2 * np.pi * 2.44e9 * time + 1.0)
    return time, if_diff, current, rf_gate


def test_mixer_tran_gain_of_known_signal(tmp_path):
    bench = load("mixer_tran")
    source = measure.open_circuit_peak(-40)
    write_table(tmp_path / "run.txt", *mixer_tran_waves(200e-9, 3 * source))
    gain, current, gate_db = bench.evaluate(tmp_path / "run.txt", -40)
    assert gain == pytest.approx(20 * np.log10(3), abs=0.05)
    assert current == pytest.approx(4e-3, rel=0.01)
    assert gate_db == pytest.approx(-6.02, abs=0.05)


def test_mixer_tran_refuses_truncated_run(tmp_path):
    bench = load("mixer_tran")
    write_table(tmp_path / "run.txt", *mixer_tran_waves(150e-9, 0.03))
    with pytest.raises(measure.MeasurementError, match="stop time"):
        bench.evaluate(tmp_path / "run.txt", -40)


def test_mixer_tran_refuses_unsettled_supply(tmp_path):
    bench = load("mixer_tran")
    write_table(tmp_path / "run.txt", *mixer_tran_waves(200e-9, 0.03, current_drift=0.05))
    with pytest.raises(measure.MeasurementError, match="1%"):
        bench.evaluate(tmp_path / "run.txt", -40)



def run_mixer_tran(monkeypatch, capsys, tmp_path, *options):
    bench = load("mixer_tran")
    levels = {}

    def fake_level(deck_text, header, netlist, folder, dbm, devices=None):
        levels[dbm] = devices
        largest = 1.25 if devices else None
        return {bench.SMALL_DBM: (9.0, 4e-3, -1.2, largest), bench.LARGE_DBM: (8.7, 4.1e-3, -1.3, largest)}[dbm]

    monkeypatch.setattr(bench, "measure_level", fake_level)
    monkeypatch.setattr(sys, "argv", ["mixer_tran.py", "--folder", str(tmp_path), *options])
    assert bench.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return levels, {name: float(value) for name, value in printed.items()}


def test_mixer_tran_compression_is_small_gain_less_large(monkeypatch, capsys, tmp_path):
    levels, values = run_mixer_tran(monkeypatch, capsys, tmp_path)
    assert sorted(levels) == [-40.0, -18.0]
    assert values["gain_db"] == pytest.approx(9.0)
    assert values["compression_db"] == pytest.approx(0.3)
    assert values["power_mw"] == pytest.approx(1.2 * 4e-3 * 1e3)


def test_mixer_tran_saves_nodes_at_the_large_level_alone(monkeypatch, capsys, tmp_path):
    levels, values = run_mixer_tran(monkeypatch, capsys, tmp_path)
    assert levels[-40.0] is None
    assert any(path.startswith("xdut.xcore.") for path, _ in levels[-18.0])
    assert values["terminal_voltage_v"] == pytest.approx(1.25)


def test_mixer_tran_gain_only_runs_the_small_level_alone(monkeypatch, capsys, tmp_path):
    levels, values = run_mixer_tran(monkeypatch, capsys, tmp_path, "--gain-only")
    assert levels == {-40.0: None}
    assert "compression_db" not in values and "terminal_voltage_v" not in values
    assert values["gain_db"] == pytest.approx(9.0)

def test_mixer_tran_terminal_voltage_over_the_gain_window(monkeypatch, tmp_path):
    bench = load("mixer_tran")
    decks = []

    def fake_run(text, folder, name):
        decks.append(text)
        time, if_diff, current, rf_gate = mixer_tran_waves(200e-9, 0.03)
        write_table(folder / "mixer_tran.txt", time, if_diff, current, rf_gate)
        lo = np.sin(2 * np.pi * 2.43e9 * time)
        # gate 0.12 V under vss at the LO trough in the window, 0.3 V under it at 60 ns, before it
        gate = 0.29 + 0.41 * lo - 0.18 * (np.abs(time - 60e-9) < 0.2e-9)
        np.savetxt(folder / bench.NODES_FILE, np.column_stack([time, gate, np.full_like(time, 1.2)]))

    monkeypatch.setattr(bench.spice, "run", fake_run)
    devices = [("xdut.xcore.xbleeder.xtop", ["0", "gate", "vdd", "vdd"])]
    monkeypatch.setattr(bench.terminals, "node_names", lambda found: ["gate", "vdd"])
    deck = bench.DECK.read_text()
    gain, current, gate_db, largest = bench.measure_level(deck, "", "", tmp_path, -18.0, devices)
    assert largest == pytest.approx(1.2 + 0.12, abs=2e-3)
    assert "wrdata mixer_tran_nodes.txt v(gate) v(vdd)" in decks[0]
    assert "\ntran 2p 200n 9.9e-08 8p\n" in decks[0]
    *_, none = bench.measure_level(deck, "", "", tmp_path, -40.0)
    assert none is None and "mixer_tran_nodes" not in decks[1]
    assert "\ntran 2p 200n 0 8p\n" in decks[1]


def test_mixer_tran_refuses_deck_without_its_tran_line():
    bench = load("mixer_tran")
    with pytest.raises(spice.SimulationError, match="tran line"):
        bench.late_output(bench.DECK.read_text().replace("tran 2p 200n 0 8p", "tran 2p 200n"))


# MIXER_OFFSET
def test_mixer_offset_of_known_dc(tmp_path):
    bench = load("mixer_offset")
    time = uneven_time(bench.STOP, 48000)
    if_diff = -7e-3 + 0.1 * np.sin(2 * np.pi * 4.86e9 * time)
    write_table(tmp_path / "mixer_offset.txt", time, if_diff, np.full_like(time, 4e-3))
    assert bench.offset_mv(tmp_path / "mixer_offset.txt") == pytest.approx(-7.0, abs=0.05)


def test_mixer_offset_refuses_missing_run(tmp_path):
    result = subprocess.run([sys.executable, ROOT / "benches" / "mixer_offset.py", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout


# STARTUP
def write_startup(folder, op_current, final_current, tau=1e-6, ramp=1e-6, stop=None):
    stop = stop if stop is not None else ramp + 40e-6
    np.savetxt(folder / "startup_op.txt", [[0, op_current, 0, ramp + 40e-6]])
    time = np.linspace(0, stop, 20001)
    supply = np.clip(time / ramp, 0, 1) * 1.2
    current = final_current * (1 - np.exp(-np.clip(time - 0.95 * ramp, 0, None) / tau))
    write_table(folder / "startup.txt", time, supply, current)


def test_startup_settle_of_known_exponential(tmp_path):
    bench = load("startup")
    write_startup(tmp_path, 4e-3, 4e-3)
    assert bench.settle_us(tmp_path, 1.2) == pytest.approx(np.log(50), rel=0.03)


def test_startup_refuses_reference_resting_at_zero(tmp_path):
    bench = load("startup")
    write_startup(tmp_path, 4e-3, 1e-6)
    with pytest.raises(measure.MeasurementError, match="operating point"):
        bench.settle_us(tmp_path, 1.2)


def test_startup_refuses_truncated_run(tmp_path):
    bench = load("startup")
    write_startup(tmp_path, 4e-3, 4e-3, stop=20e-6)
    with pytest.raises(measure.MeasurementError, match="stop time"):
        bench.settle_us(tmp_path, 1.2)


def test_startup_refuses_garbled_operating_point(tmp_path):
    bench = load("startup")
    write_startup(tmp_path, 4e-3, 4e-3)
    (tmp_path / "startup_op.txt").write_text("nan\n")
    with pytest.raises(measure.MeasurementError):
        bench.settle_us(tmp_path, 1.2)


def test_startup_post_exit_codes(tmp_path):
    script = ROOT / "benches" / "startup.py"
    write_startup(tmp_path, 4e-3, 1e-6)
    missed = subprocess.run([sys.executable, script, str(tmp_path), "1.2"], capture_output=True, text=True)
    assert missed.returncode == 0 and missed.stdout == ""
    (tmp_path / "startup.txt").write_text("garbled\n")
    broken = subprocess.run([sys.executable, script, str(tmp_path), "1.2"], capture_output=True, text=True)
    assert broken.returncode == 1 and broken.stdout == ""


# REFERENCE_STARTUP
REFERENCE_OUTPUTS = {"supply": 240e-6, "gm": 84e-6, "lo": 39e-6, "follower": 55e-6, "bleed": 40e-6}


def write_reference_startup(folder, final=None, tau=0.5e-6, ramp=1e-6, stop=11e-6, run_stop=None, drift=0.0):
    """Operating point and run of the reference bench; each current rises from zero after the supply's 95%."""
    final = dict(REFERENCE_OUTPUTS, **(final or {}))
    np.savetxt(folder / "reference_startup_op.txt", [sum(([0, value] for value in [*REFERENCE_OUTPUTS.values(), stop]), [])])
    time = np.linspace(0, run_stop or stop, 20001)
    supply = np.clip(time / ramp, 0, 1) * 1.2
    rise = 1 - np.exp(-np.clip(time - 0.95 * ramp, 0, None) / tau)
    columns = [final[name] * rise * (1 + drift * time / stop) for name in REFERENCE_OUTPUTS]
    write_table(folder / "reference_startup.txt", time, supply, *columns)


def test_reference_startup_settle_of_known_exponential(tmp_path):
    bench = load("reference_startup")
    write_reference_startup(tmp_path)
    record, settle, reason = bench.evaluate(tmp_path, 1.2)
    assert reason is None
    assert settle == pytest.approx(0.5 * np.log(50), rel=0.01)
    assert record["supply_op_ua"] == pytest.approx(240.0)
    assert record["bleed_final_ua"] == pytest.approx(40.0, rel=1e-3)


def test_reference_startup_settle_follows_the_time_constant(tmp_path):
    bench = load("reference_startup")
    write_reference_startup(tmp_path, tau=1e-6)
    assert bench.evaluate(tmp_path, 1.2)[1] == pytest.approx(np.log(50), rel=0.01)


def test_reference_startup_refuses_reference_resting_at_zero(tmp_path):
    bench = load("reference_startup")
    write_reference_startup(tmp_path, final={name: 1e-6 for name in REFERENCE_OUTPUTS})
    record, settle, reason = bench.evaluate(tmp_path, 1.2)
    assert settle is None and "supply" in reason
    assert record["supply_final_ua"] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("output", ["gm", "lo", "follower", "bleed"])
def test_reference_startup_refuses_an_output_off_its_operating_point(tmp_path, output):
    bench = load("reference_startup")
    write_reference_startup(tmp_path, final={output: 0.9 * REFERENCE_OUTPUTS[output]})
    settle, reason = bench.evaluate(tmp_path, 1.2)[1:]
    assert settle is None and f"final {output} current" in reason


def test_reference_startup_refuses_an_output_of_the_wrong_sign(tmp_path):
    bench = load("reference_startup")
    write_reference_startup(tmp_path, final={"bleed": -40e-6})
    assert bench.evaluate(tmp_path, 1.2)[1] is None


def test_reference_startup_refuses_truncated_run(tmp_path):
    bench = load("reference_startup")
    write_reference_startup(tmp_path, run_stop=8e-6)
    settle, reason = bench.evaluate(tmp_path, 1.2)[1:]
    assert settle is None and "stop time" in reason


def test_reference_startup_refuses_unsettled_supply(tmp_path):
    bench = load("reference_startup")
    write_reference_startup(tmp_path, drift=0.2)
    settle, reason = bench.evaluate(tmp_path, 1.2)[1:]
    assert settle is None and "1%" in reason


def test_reference_startup_post_prints_record_and_figure_or_fails(tmp_path):
    script = ROOT / "benches" / "reference_startup.py"
    write_reference_startup(tmp_path)
    met = subprocess.run([sys.executable, script, str(tmp_path), "1.2"], capture_output=True, text=True)
    printed = dict(line.split(" = ") for line in met.stdout.splitlines())
    assert met.returncode == 0 and float(printed["settle_us"]) == pytest.approx(1.956, abs=0.01)
    write_reference_startup(tmp_path, final={"gm": 0.0})
    missed = subprocess.run([sys.executable, script, str(tmp_path), "1.2"], capture_output=True, text=True)
    assert missed.returncode == 0 and "settle_us" not in missed.stdout and "gm_final_ua = 0.0000" in missed.stdout
    (tmp_path / "reference_startup_op.txt").write_text("0 nan\n")
    broken = subprocess.run([sys.executable, script, str(tmp_path), "1.2"], capture_output=True, text=True)
    assert broken.returncode == 1 and broken.stdout == ""
    write_reference_startup(tmp_path)
    (tmp_path / "reference_startup.txt").unlink()
    missing = subprocess.run([sys.executable, script, str(tmp_path), "1.2"], capture_output=True, text=True)
    assert missing.returncode == 1 and missing.stdout == ""


# BIAS_STEP
def write_bias_step(path, level, amplitude, stop=120e-9):
    time = uneven_time(stop, 80000)
    if_diff = level + 0.05 * np.sin(2 * np.pi * 4.86e9 * time)
    quad_gate = 2 * amplitude * np.sin(2 * np.pi * 2.43e9 * time)
    # the margin dips to 0.02 V once a period, and to -0.3 V only before the last window
    margin = 0.1 + 0.08 * np.sin(2 * np.pi * 2.43e9 * time) - np.where(time < 70e-9, 0.4, 0.0)
    write_table(path, time, if_diff, np.full_like(time, 4e-3), quad_gate, margin)


def test_bias_step_levels_of_known_signal(tmp_path):
    bench = load("bias_step")
    write_bias_step(tmp_path / "run.txt", -3e-3, 0.37)
    level, amplitude, margin = bench.levels(tmp_path / "run.txt")
    assert level == pytest.approx(-3e-3, abs=2e-5)
    assert amplitude == pytest.approx(0.74, rel=0.01)
    assert margin == pytest.approx(0.02, abs=2e-3)


def test_bias_step_refuses_truncated_or_garbled_run(tmp_path):
    bench = load("bias_step")
    write_bias_step(tmp_path / "run.txt", -3e-3, 0.37, stop=90e-9)
    with pytest.raises(measure.MeasurementError, match="stop time"):
        bench.levels(tmp_path / "run.txt")
    (tmp_path / "run.txt").write_text("0 1\n")
    with pytest.raises(measure.MeasurementError):
        bench.levels(tmp_path / "run.txt")


def test_bias_step_cut_in_both_orders():
    bench = load("bias_step")
    assert bench.cut_db(-600e-6, -300e-6) == pytest.approx(6.02, abs=0.01)
    assert bench.cut_db(-300e-6, -600e-6) == pytest.approx(-6.02, abs=0.01)
    assert bench.cut_db(600e-6, -300e-6) == pytest.approx(6.02, abs=0.01)
    with pytest.raises(measure.MeasurementError):
        bench.cut_db(-600e-6, 0.0)


def bias_step_results(reference_amplitude=0.74, margin=0.1, reference_margin=0.1):
    return {"none": (1e-3, 0.74, margin), "bleeder": (1e-3 + 2e-6, 0.74, margin),
            "switch": (1e-3 - 200e-6, 0.74, margin), "reference_none": (2e-3, reference_amplitude, reference_margin),
            "reference_switch": (2e-3 - 800e-6, reference_amplitude, reference_margin)}


def test_bias_step_figures_of_known_shifts():
    values = load("bias_step").figures(bias_step_results())
    assert values["switch_shift_uv"] == pytest.approx(-200, abs=1e-6)
    assert values["reference_switch_shift_uv"] == pytest.approx(-800, abs=1e-6)
    assert values["switch_cut_db"] == pytest.approx(12.04, abs=0.01)
    assert values["bleeder_ratio"] == pytest.approx(0.01, rel=1e-6)


def test_bias_step_prints_no_cut_for_unequal_lo_amplitudes():
    values = load("bias_step").figures(bias_step_results(reference_amplitude=0.74 * 10 ** (0.2 / 20)))
    assert "switch_cut_db" not in values
    assert values["quad_gate_ratio_db"] == pytest.approx(-0.2, abs=1e-6)


def test_bias_step_prints_no_cut_with_a_transconductor_in_triode():
    bench = load("bias_step")
    for margins in ({"reference_margin": 0.03}, {"margin": 0.03}):
        values = bench.figures(bias_step_results(**margins))
        assert "switch_cut_db" not in values
    values = bench.figures(bias_step_results(margin=0.06, reference_margin=-0.02))
    assert values["gm_margin_mv"] == pytest.approx(60, abs=1e-6)
    assert values["reference_gm_margin_mv"] == pytest.approx(-20, abs=1e-6)



def test_bias_step_prints_a_cut_under_six_db_with_a_transconductor_in_triode():
    results = bias_step_results(reference_margin=-0.02)
    results["reference_switch"] = (2e-3 - 250e-6, 0.74, -0.02)
    values = load("bias_step").figures(results)
    assert values["switch_cut_db"] == pytest.approx(1.94, abs=0.01)

def test_bias_step_probe_names_the_device_and_refuses_other_decks():
    bench = load("bias_step")
    deck = bench.probe_margin(bench.DECK.read_text(), "xcore.x7")
    assert "@n.xdut.xcore.x7.nsg13_lv_nmos[vdss]" in deck
    assert "wrdata bias_step.txt if_diff supply_current quad_gate gm_margin" in deck
    with pytest.raises(Exception):
        bench.probe_margin("* deck\n.control\ntran 1n 1u\n.endc\n", "xcore.x7")


def test_bias_step_finds_the_schematic_transconductor():
    assert steps.transconductor_path(spice.leaf_netlist() + (ROOT / "circuit" / "mixer.sp").read_text()) == \
        "xcore.xtransconductor.xm_p"


def test_mixer_tran_prints_nothing_when_one_level_misses(monkeypatch, capsys, tmp_path):
    bench = load("mixer_tran")

    def fake_level(deck_text, header, netlist, folder, dbm, devices=None):
        if dbm == bench.LARGE_DBM:
            raise measure.NoFigure("run ended at 1.8e-07 s before its stop time 2e-07 s")
        return 9.0, 4e-3, -1.2, None

    monkeypatch.setattr(bench, "measure_level", fake_level)
    monkeypatch.setattr(sys, "argv", ["mixer_tran.py", "--folder", str(tmp_path)])
    assert bench.main() == 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "stop time" in captured.err


# RSIL SEGMENT LENGTHS
rsil_value = load("rsil_value")


def segment_ohm(length, heads=17.0, per_um=13.5):
    return heads + per_um * length


def test_segment_length_is_predicted_from_two_readings():
    single = segment_ohm(580.0, heads=0.0) + 17.0      # one device of 580 um has one pair of heads
    guess = rsil_value.predicted(single, (36.25, segment_ohm(36.25)), (34.25, segment_ohm(34.25)), 16)
    assert 16 * segment_ohm(guess) == pytest.approx(single)
    assert guess == pytest.approx(36.25 - 15 * 17.0 / 16 / 13.5)


def test_predicted_length_needs_a_rising_reading():
    with pytest.raises(ValueError):
        rsil_value.predicted(1000.0, (36.0, 500.0), (36.0, 500.0), 2)
    with pytest.raises(ValueError):
        rsil_value.predicted(1000.0, (36.0, 500.0), (34.0, 520.0), 2)


def test_nearest_chain_in_either_order():
    assert rsil_value.nearest(1000.0, {35.32: 998.0, 35.33: 1000.5, 35.34: 1003.0}) == pytest.approx(35.33)
    assert rsil_value.nearest(1000.0, {35.34: 1003.0, 35.33: 1000.5, 35.32: 998.0}) == pytest.approx(35.33)
    assert rsil_value.nearest(1000.0, {35.33: 1001.0, 35.32: 999.0}) == pytest.approx(35.32)
    with pytest.raises(ValueError):
        rsil_value.nearest(1000.0, {})


def test_chain_readings_come_from_the_echoed_currents():
    log = "ohm r0_single -1e-06\nohm r1_split -2e-06\nsomething else\n"
    found = rsil_value.readings(log)
    assert found["r0_single"] == pytest.approx(10000.0) and found["r1_split"] == pytest.approx(5000.0)
    with pytest.raises(spice.SimulationError):
        rsil_value.readings("ohm r0_single 0\n")


# REFERENCE ON ITS SCHEMATIC AND ITS EXTRACTION
reference_match = load("reference_match")
REFERENCE_LOG = "i_gm_ua = 8.5e+01\ni_lo_ua = 4.0e+01\ni_follower_ua = 5.5e+01\ni_bleed_ua = 4.0e+01\n"


def test_reference_currents_are_read_from_the_log():
    assert reference_match.currents(REFERENCE_LOG) == {"i_gm_ua": 85.0, "i_lo_ua": 40.0, "i_follower_ua": 55.0,
                                                       "i_bleed_ua": 40.0}


@pytest.mark.parametrize("log", [
    REFERENCE_LOG.replace("i_lo_ua = 4.0e+01\n", ""),          # missing
    REFERENCE_LOG.replace("4.0e+01", "4.0e+0l", 1),            # garbled
    REFERENCE_LOG.replace("8.5e+01", "0.0e+00"),               # no current
    "",
])
def test_missing_or_garbled_reference_current_fails(log):
    with pytest.raises(measure.MeasurementError):
        reference_match.currents(log)


def test_reference_differences_and_worst_in_either_order():
    schematic = {"i_gm_ua": 85.0, "i_lo_ua": 40.0, "i_follower_ua": 55.0, "i_bleed_ua": 40.0}
    extracted = {"i_gm_ua": 81.6, "i_lo_ua": 40.2, "i_follower_ua": 55.0, "i_bleed_ua": 39.0}
    found = reference_match.differences(schematic, extracted)
    assert found["i_gm_ua"] == pytest.approx(-0.04) and found["i_lo_ua"] == pytest.approx(0.005)
    assert reference_match.worst(found) == "i_gm_ua"
    swapped = reference_match.differences(extracted, schematic)
    assert swapped["i_gm_ua"] == pytest.approx(85.0 / 81.6 - 1)
    assert reference_match.worst(swapped) == "i_gm_ua"
    assert reference_match.worst({"i_gm_ua": 0.001, "i_lo_ua": -0.002}) == "i_lo_ua"
    assert reference_match.worst({"i_lo_ua": -0.002, "i_gm_ua": 0.001}) == "i_lo_ua"


def test_extraction_deck_drops_device_probes():
    text = "let i = i(vsense)\nlet margin = @n.xref.xout_gm.nsg13_lv_pmos[vds]\nprint i\n"
    assert reference_match.deck_for_extraction(text) == "let i = i(vsense)\nprint i\n"
