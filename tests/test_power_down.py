import importlib.util
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from allquiet import measure, spice, terminals

ROOT = pathlib.Path(__file__).resolve().parent.parent
LO_HZ = 2.43e9


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def uneven_time(stop, points, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    return np.concatenate([[0.0], np.cumsum(steps) / steps.sum() * stop])


def write_pairs(path, time, *columns):
    rows = []
    for column in columns:
        rows += [time, column]
    np.savetxt(path, np.column_stack(rows))


# OVERSTRESS
def lo_nodes(time):
    lo = np.sin(2 * np.pi * LO_HZ * time)
    return {"drain": np.full_like(time, 1.2), "gate": 0.6 + 0.37 * lo, "source": 0.3 + 0.0 * lo,
            "top": np.full_like(time, 1.2), "bottom": 0.1 - 0.05 * lo}


def test_overstress_finds_largest_pair():
    time = uneven_time(20e-9, 40000)
    devices = [("xswitch", ["drain", "gate", "source", "source"]), ("xres", ["top", "bottom", "bottom"])]
    largest, path, first, second = measure.overstress(time, lo_nodes(time), devices, 10e-9, 20e-9)
    assert largest == pytest.approx(1.15, abs=2e-3)
    assert path == "xres" and {first, second} == {"top", "bottom"}


def test_overstress_picks_worst_in_either_order():
    time = uneven_time(20e-9, 40000)
    devices = [("xswitch", ["drain", "gate", "source", "source"]), ("xres", ["top", "bottom", "bottom"])]
    forward = measure.overstress(time, lo_nodes(time), devices, 10e-9, 20e-9)
    backward = measure.overstress(time, lo_nodes(time), devices[::-1], 10e-9, 20e-9)
    assert forward[:2] == backward[:2]


def test_overstress_counts_either_sign():
    time = uneven_time(20e-9, 40000)
    nodes = {"low": np.full_like(time, -0.2), "high": 1.1 + 0.1 * np.sin(2 * np.pi * LO_HZ * time)}
    for devices in ([("x", ["low", "high"])], [("x", ["high", "low"])]):
        largest, *_ = measure.overstress(time, nodes, devices, 0, 20e-9)
        assert largest == pytest.approx(1.4, abs=2e-3)


def test_overstress_of_lo_trough_against_drain():
    time = uneven_time(20e-9, 40000)
    nodes = {"drain": np.full_like(time, 1.2), "gate": 0.37 * np.sin(2 * np.pi * LO_HZ * time)}
    largest, *_ = measure.overstress(time, nodes, [("x", ["drain", "gate", "0", "0"])], 0, 20e-9)
    assert largest == pytest.approx(1.57, abs=2e-3)


def test_overstress_ignores_spike_before_window():
    time = uneven_time(20e-9, 40000)
    nodes = {"a": np.where(time < 5e-9, 3.0, 1.0)}
    largest, *_ = measure.overstress(time, nodes, [("x", ["a", "0"])], 10e-9, 20e-9)
    assert largest == pytest.approx(1.0)


def test_overstress_refuses_missing_node():
    time = uneven_time(20e-9, 1000)
    with pytest.raises(measure.MeasurementError, match="no waveform"):
        measure.overstress(time, {"a": time}, [("x", ["a", "b"])], 10e-9, 20e-9)


def test_overstress_refuses_window_past_run():
    time = uneven_time(15e-9, 1000)
    with pytest.raises(measure.MeasurementError, match="outside the run"):
        measure.overstress(time, {"a": time}, [("x", ["a", "0"])], 10e-9, 20e-9)


# SETTLED MEAN
def off_current(time, mean, drift=0.0):
    ripple = 200e-6 * np.sin(2 * np.pi * LO_HZ * time) + 50e-6 * np.sin(4 * np.pi * LO_HZ * time + 0.3)
    return mean * (1 + drift * time / 10e-9) + ripple


WINDOW = 24 / LO_HZ


def test_settled_mean_under_lo_ripple():
    time = uneven_time(120e-9, 120000)
    mean = measure.settled_mean(time, off_current(time, 2e-6), 120e-9, WINDOW, 5e-9)
    assert mean == pytest.approx(2e-6, abs=3e-9)


@pytest.mark.parametrize("drift", [+0.03, -0.03])
def test_settled_mean_refuses_drift_either_way(drift):
    time = uneven_time(120e-9, 120000)
    with pytest.raises(measure.NoFigure):
        measure.settled_mean(time, off_current(time, 2e-6, drift), 120e-9, WINDOW, 5e-9)


def test_settled_mean_takes_small_drift_under_floor():
    time = uneven_time(120e-9, 120000)
    mean = measure.settled_mean(time, off_current(time, 50e-9, 0.03), 120e-9, WINDOW, 5e-9)
    assert mean == pytest.approx(50e-9 * (1 + 0.03 * (120e-9 - WINDOW / 2) / 10e-9), rel=0.05)


def test_settled_mean_refuses_truncated_run():
    time = uneven_time(100e-9, 100000)
    with pytest.raises(measure.NoFigure, match="stop time"):
        measure.settled_mean(time, off_current(time, 2e-6), 120e-9, WINDOW, 5e-9)


# EN CROSSING AND WAKE-UP SETTLING
def en_edge(time, rise=2e-6, edge=1e-9, vdd=1.2):
    return np.clip((time - rise) / edge, 0, 1) * vdd


def test_rising_crossing_of_known_edge():
    time = np.linspace(0, 4e-6, 40001)
    time = np.union1d(time, np.linspace(2e-6, 2.001e-6, 11))
    assert measure.rising_crossing(time, en_edge(time), 0.6) == pytest.approx(2.0005e-6, abs=1e-12)


def test_rising_crossing_skips_falling_edge():
    time = np.linspace(0, 4e-6, 40001)
    en = 1.2 - en_edge(time, rise=1e-6, edge=10e-9) + en_edge(time, rise=3e-6, edge=10e-9)
    assert measure.rising_crossing(time, en, 0.6) == pytest.approx(3.005e-6, abs=1e-9)


def test_rising_crossing_refuses_falling_only():
    time = np.linspace(0, 4e-6, 4001)
    with pytest.raises(measure.MeasurementError, match="never rises"):
        measure.rising_crossing(time, 1.2 - en_edge(time), 0.6)


def test_settle_after_of_known_step():
    time = np.linspace(0, 32e-6, 64001)
    current = 4e-3 * (1 - np.exp(-np.clip(time - 2.3e-6, 0, None) / 0.2e-6))
    settle = measure.settle_after(time, current, 2e-6, 10e-6)
    assert settle == pytest.approx(0.3e-6 + 0.2e-6 * np.log(50), rel=0.01)


def test_settle_after_sees_overshoot_from_above():
    time = np.linspace(0, 32e-6, 64001)
    current = 4e-3 * (1 + 3 * np.exp(-np.clip(time - 2.3e-6, 0, None) / 0.2e-6) * (time > 2.3e-6))
    settle = measure.settle_after(time, current, 2e-6, 10e-6)
    assert settle == pytest.approx(0.3e-6 + 0.2e-6 * np.log(150), rel=0.01)


# WAKEUP BENCH
def write_wakeup(folder, op_current, final_current, stop=32e-6, tau=0.2e-6, rise=2e-6):
    np.savetxt(folder / "wakeup_op.txt", [[0, op_current, 0, rise + 30e-6]])
    time = np.union1d(np.linspace(0, stop, 32001), np.linspace(rise, rise + 1e-9, 11))
    current = final_current * (1 - np.exp(-np.clip(time - rise - 0.3e-6, 0, None) / tau))
    write_pairs(folder / "wakeup.txt", time, en_edge(time, rise), current)


def test_wakeup_settle_of_known_step(tmp_path):
    write_wakeup(tmp_path, 4e-3, 4e-3)
    settle = load("wakeup").settle_us(tmp_path, 1.2)
    assert settle == pytest.approx(0.3 - 0.0005 + 0.2 * np.log(50), rel=0.01)


def test_wakeup_refuses_final_off_operating_point(tmp_path):
    write_wakeup(tmp_path, 4e-3, 3.6e-3)
    with pytest.raises(measure.NoFigure, match="operating point"):
        load("wakeup").settle_us(tmp_path, 1.2)


def test_wakeup_refuses_truncated_run(tmp_path):
    write_wakeup(tmp_path, 4e-3, 4e-3, stop=20e-6)
    with pytest.raises(measure.NoFigure, match="stop time"):
        load("wakeup").settle_us(tmp_path, 1.2)


def test_wakeup_refuses_falling_en(tmp_path):
    write_wakeup(tmp_path, 4e-3, 4e-3)
    data = np.loadtxt(tmp_path / "wakeup.txt")
    data[:, 1] = 1.2 - data[:, 1]
    np.savetxt(tmp_path / "wakeup.txt", data)
    with pytest.raises(measure.MeasurementError, match="never rises"):
        load("wakeup").settle_us(tmp_path, 1.2)


def test_wakeup_post_exit_codes(tmp_path):
    script = ROOT / "benches" / "wakeup.py"
    write_wakeup(tmp_path, 4e-3, 2e-3)
    missed = subprocess.run([sys.executable, script, str(tmp_path), "1.2"], capture_output=True, text=True)
    assert missed.returncode == 0 and missed.stdout == ""
    (tmp_path / "wakeup_op.txt").write_text("garbled\n")
    broken = subprocess.run([sys.executable, script, str(tmp_path), "1.2"], capture_output=True, text=True)
    assert broken.returncode == 1 and broken.stdout == ""


# OFF BENCH
def write_off(folder, mean, names, stop=120e-9):
    time = uneven_time(stop, 120000)
    if_level = np.full_like(time, 2e-3)
    write_pairs(folder / "off.txt", time, off_current(time, mean), if_level, if_level)
    lo = np.sin(2 * np.pi * LO_HZ * time)
    levels = {"vdd": np.full_like(time, 1.2), "gate": 0.6 + 0.37 * lo, "out": np.full_like(time, 1.15),
              "low": 0.37 * lo}
    np.savetxt(folder / "off_nodes.txt", np.column_stack([time] + [levels[name] for name in names]))


def test_off_figures_of_known_waves(tmp_path):
    bench = load("off")
    names = ["gate", "low", "out", "vdd"]
    write_off(tmp_path, 3e-6, names)
    devices = [("xswitch", ["out", "gate"]), ("xcoupler", ["gate", "vdd"])]
    figures = bench.evaluate(tmp_path, devices, names, 1.2)
    assert figures["off_current_ua"] == pytest.approx(3.0, abs=0.005)
    assert figures["overstress_mv"] == pytest.approx((0.97 - 1.2) * 1e3, abs=1.0)
    assert figures["terminal_voltage_v"] == pytest.approx(0.97, abs=1e-3)
    assert figures["if_p_off_mv"] == pytest.approx(2.0)
    devices.append(("xswitch_low", ["out", "low"]))
    figures = bench.evaluate(tmp_path, devices, names, 1.2)
    assert figures["overstress_mv"] == pytest.approx((1.15 + 0.37 - 1.2) * 1e3, abs=1.0)
    assert figures["terminal_voltage_v"] == pytest.approx(1.15 + 0.37, abs=1e-3)


def test_off_refuses_missing_node_file(tmp_path):
    bench = load("off")
    names = ["gate", "low", "out", "vdd"]
    write_off(tmp_path, 3e-6, names)
    (tmp_path / "off_nodes.txt").unlink()
    with pytest.raises(measure.MeasurementError, match="missing"):
        bench.evaluate(tmp_path, [("x", ["gate", "0"])], names, 1.2)


def test_off_refuses_node_file_of_other_width(tmp_path):
    bench = load("off")
    write_off(tmp_path, 3e-6, ["gate", "low", "out", "vdd"])
    with pytest.raises(measure.MeasurementError, match="node voltages"):
        bench.evaluate(tmp_path, [("x", ["gate", "0"])], ["gate", "out"], 1.2)


def test_off_refuses_garbled_current(tmp_path):
    bench = load("off")
    names = ["gate", "low", "out", "vdd"]
    write_off(tmp_path, 3e-6, names)
    (tmp_path / "off.txt").write_text("1 2 3\nnot numbers\n")
    with pytest.raises(measure.MeasurementError):
        bench.evaluate(tmp_path, [("x", ["gate", "0"])], names, 1.2)


def test_off_lists_every_power_down_device():
    netlist = spice.leaf_netlist()
    devices = dict(terminals.kit_devices(netlist))
    assert devices["xdut.xload.xfollower_header"] == ["xdut.xload.follower_supply", "xdut.off", "vdd", "vdd"]
    assert devices["xdut.xreference.xquad_pass_n"] == ["xdut.lo_gate_bias", "xdut.xreference.on",
                                                       "xdut.quad_bias", "0"]
    assert devices["xdut.xcore.xquad.xm_pp"][:3] == ["xdut.out_p", "xdut.quad_gate_p", "xdut.xcore.common_p"]
    assert devices["xdut.xbleed_p.xcap"] == ["lo_p", "xdut.bleed_gate_p"]
    assert devices["xdut.xreference.xbleed_pass_p"] == ["xdut.bleed_gate_bias", "xdut.off",
                                                        "xdut.bleeder_bias", "vdd"]


# WAKEUP_GAIN RECORD
def write_wakeup_gain(path, stop, rise=20e-9, late=0.25e-6):
    time = uneven_time(stop, int(stop / 2e-12), seed=4)
    source = measure.open_circuit_peak(-40)
    # 0.5 of the final amplitude until late after the crossing, then 3 times the source
    amplitude = np.where(time < rise + late, 1.5, 3.0) * source
    if_diff = amplitude * np.sin(2 * np.pi * 10e6 * time) + 0.02 * np.sin(2 * np.pi * 4.86e9 * time)
    write_pairs(path, time, if_diff, np.full_like(time, 4e-3), en_edge(time, rise, 1e-9))


def test_wakeup_gain_windows_of_known_step(tmp_path):
    bench = load("wakeup_gain")
    write_wakeup_gain(tmp_path / "run.txt", 0.63e-6)
    crossing, windows = bench.gains(tmp_path / "run.txt", 1.2, 0.63e-6)
    assert crossing == pytest.approx(20.5e-9, abs=1e-11)
    assert [round(end * 1e9) for end, _ in windows] == [100, 200, 300, 400, 500, 600]
    assert windows[0][1] == pytest.approx(20 * np.log10(1.5), abs=0.05)
    assert windows[-1][1] == pytest.approx(20 * np.log10(3), abs=0.05)
    assert bench.within(windows) == pytest.approx(300e-9, abs=1e-12)


def test_wakeup_gain_within_sees_overshoot():
    windows = [(100e-9, 6.0), (200e-9, 11.5), (300e-9, 9.4), (400e-9, 9.0)]
    assert load("wakeup_gain").within(windows) == pytest.approx(200e-9)
    assert load("wakeup_gain").within(windows[2:]) == 0.0


def test_wakeup_gain_refuses_truncated_run(tmp_path):
    bench = load("wakeup_gain")
    write_wakeup_gain(tmp_path / "run.txt", 0.3e-6)
    with pytest.raises(measure.NoFigure, match="stop time"):
        bench.gains(tmp_path / "run.txt", 1.2, 0.62e-6)


def test_wakeup_gain_refuses_missing_file(tmp_path):
    with pytest.raises(measure.MeasurementError, match="missing"):
        load("wakeup_gain").gains(tmp_path / "run.txt", 1.2, 0.3e-6)
