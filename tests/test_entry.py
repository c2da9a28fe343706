import importlib.util
import pathlib

import numpy as np
import pytest

from allquiet import measure, spice, terminals

ROOT = pathlib.Path(__file__).resolve().parent.parent
LO_HZ = 2.43e9
VDD = 1.2


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_pairs(path, time, *columns):
    rows = []
    for column in columns:
        rows += [time, column]
    np.savetxt(path, np.column_stack(rows))


def edge(time, start, vdd=VDD, width=1e-9):
    return np.clip((time - start) / width, 0, 1) * vdd


# FALLING CROSSING
def test_falling_crossing_of_known_edge():
    time = np.union1d(np.linspace(0, 20e-9, 2001), np.linspace(5e-9, 6e-9, 11))
    assert measure.falling_crossing(time, VDD - edge(time, 5e-9), 0.6) == pytest.approx(5.5e-9, abs=1e-13)


def test_falling_crossing_skips_rising_edge():
    time = np.linspace(0, 40e-9, 40001)
    en = edge(time, 5e-9, width=10e-9) - edge(time, 25e-9, width=10e-9)
    assert measure.falling_crossing(time, en, 0.6) == pytest.approx(30e-9, abs=1e-12)


def test_falling_crossing_refuses_rising_only():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(measure.MeasurementError, match="never falls"):
        measure.falling_crossing(time, edge(time, 5e-9), 0.6)


# NODE PROBES
DECK = """* bench
vsup vdd 0 1.2
.control
save i(vsup) v(out)
tran 2p 10n 0 4p
wrdata run.txt v(out)
.endc
.end
"""


def test_probe_saves_and_writes_every_node_last():
    lines = terminals.probe(DECK, ["xdut.a", "vdd"], "nodes.txt").split("\n")
    assert lines[3] == "save i(vsup) v(out) v(xdut.a) v(vdd)"
    assert lines[5:9] == ["wrdata run.txt v(out)", "set wr_singlescale", "wrdata nodes.txt v(xdut.a) v(vdd)", ".endc"]


@pytest.mark.parametrize("deck", [DECK.replace("save i(vsup) v(out)\n", ""),
                                  DECK.replace(".endc\n", ".endc\n.control\n.endc\n")])
def test_probe_refuses_deck_without_single_save(deck):
    with pytest.raises(spice.SimulationError, match="single save"):
        terminals.probe(deck, ["a"], "nodes.txt")


def test_node_names_leave_out_ground():
    devices = [("x1", ["b", "a", "0", "0"]), ("x2", ["a", "c"])]
    assert terminals.node_names(devices) == ["a", "b", "c"]


def test_kit_devices_reach_the_bleeder_pair():
    devices = dict(terminals.kit_devices(spice.leaf_netlist()))
    assert devices["xdut.xcore.xbleeder.xtop"] == ["xdut.xcore.xbleeder.mid", "xdut.bleed_gate_p", "vdd", "vdd"]


def write_nodes(path, time, nodes):
    np.savetxt(path, np.column_stack([time] + list(nodes.values())))


def test_read_nodes_refuses_missing_file(tmp_path):
    with pytest.raises(measure.MeasurementError, match="missing"):
        terminals.read_nodes(tmp_path / "nodes.txt", ["a"])


def test_read_nodes_refuses_garbled_file(tmp_path):
    (tmp_path / "nodes.txt").write_text("0 1\n1e-9 nan?\n")
    with pytest.raises(measure.MeasurementError, match="not a table"):
        terminals.read_nodes(tmp_path / "nodes.txt", ["a"])


def test_read_nodes_refuses_other_width(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_nodes(tmp_path / "nodes.txt", time, {"a": time, "b": time})
    with pytest.raises(measure.MeasurementError, match="1 finite node"):
        terminals.read_nodes(tmp_path / "nodes.txt", ["a"])


def test_read_nodes_refuses_time_that_does_not_rise(tmp_path):
    time = np.linspace(0, 1e-9, 11)[::-1]
    write_nodes(tmp_path / "nodes.txt", time, {"a": time})
    with pytest.raises(measure.MeasurementError, match="does not rise"):
        terminals.read_nodes(tmp_path / "nodes.txt", ["a"])


def test_largest_of_gate_under_ground_either_order(tmp_path):
    time = np.linspace(0, 20e-9, 20001)
    lo = np.sin(2 * np.pi * LO_HZ * time)
    nodes = {"gate": 0.3 + 0.41 * lo, "mid": np.full_like(time, 1.1), "vdd": np.full_like(time, VDD)}
    write_nodes(tmp_path / "nodes.txt", time, nodes)
    devices = [("xtop", ["mid", "gate", "vdd", "vdd"]), ("xbottom", ["0", "gate", "mid", "mid"])]
    for order in (devices, devices[::-1]):
        volts = terminals.largest(tmp_path / "nodes.txt", list(nodes), order, 10e-9, 20e-9, "test")
        assert volts == pytest.approx(VDD + 0.11, abs=1e-3)


# ENTRY BENCH
FALL = 5e-9


def entry_time(stop):
    fine = np.linspace(0, 40e-9, 40001)
    return np.union1d(fine, np.linspace(40e-9, stop, 2001))


def write_entry(folder, stop, en, current, nodes=None):
    time = entry_time(stop)
    write_pairs(folder / "entry.txt", time, en(time), current(time))
    if nodes is not None:
        write_nodes(folder / "entry_nodes.txt", time, nodes(time))


def falling_en(time):
    return VDD - edge(time, FALL)


def rising_en(time):
    return edge(time, FALL)


def on_then_leaking(time, tau=2e-6, left=4e-6):
    """4 mA while on, then a leakage that decays from 40 uA to left."""
    after = np.clip(time - FALL - 0.5e-9, 0, None)
    return np.where(time < FALL + 0.5e-9, 4e-3, left + 36e-6 * np.exp(-after / tau))


def entry_nodes(time):
    """The bleeder's gate 0.1 V under vss before the crossing, 0.05 V over vdd at 100 ns after it
    and 0.2 V over vdd at 320 ns, after the window."""
    crossing = FALL + 0.5e-9
    gate = np.where(time < crossing - 1e-9, -0.1, 0.6)
    gate = np.where(np.abs(time - crossing - 100e-9) < 0.2e-9, VDD + 0.05, gate)
    gate = np.where(np.abs(time - crossing - 320e-9) < 0.2e-9, VDD + 0.2, gate)
    return {"gate": gate, "vdd": np.full_like(time, VDD)}


DEVICES = [("xtop", ["0", "gate", "vdd", "vdd"])]


def test_entry_terminal_voltage_over_the_window_after_the_crossing(tmp_path):
    bench = load("entry")
    stop = bench.STOPS[1.0]
    write_entry(tmp_path, 330e-9, falling_en, on_then_leaking, entry_nodes)
    volts = bench.terminal_voltage(tmp_path, DEVICES, ["gate", "vdd"], VDD, stop)
    assert volts == pytest.approx(VDD + 0.05, abs=1e-6)


def test_entry_terminal_voltage_refuses_rising_en(tmp_path):
    bench = load("entry")
    write_entry(tmp_path, 330e-9, rising_en, on_then_leaking, entry_nodes)
    with pytest.raises(measure.MeasurementError, match="never falls"):
        bench.terminal_voltage(tmp_path, DEVICES, ["gate", "vdd"], VDD, bench.STOPS[1.0])


def test_entry_terminal_voltage_refuses_truncated_run(tmp_path):
    bench = load("entry")
    write_entry(tmp_path, 250e-9, falling_en, on_then_leaking, entry_nodes)
    with pytest.raises(measure.NoFigure, match="stop time"):
        bench.terminal_voltage(tmp_path, DEVICES, ["gate", "vdd"], VDD, bench.STOPS[1.0])


def test_entry_terminal_voltage_refuses_missing_node_file(tmp_path):
    bench = load("entry")
    write_entry(tmp_path, 330e-9, falling_en, on_then_leaking)
    with pytest.raises(measure.MeasurementError, match="missing"):
        bench.terminal_voltage(tmp_path, DEVICES, ["gate", "vdd"], VDD, bench.STOPS[1.0])


def test_entry_refuses_mixer_that_was_never_on(tmp_path):
    bench = load("entry")
    write_entry(tmp_path, 330e-9, falling_en, lambda time: np.full_like(time, 40e-6), entry_nodes)
    with pytest.raises(measure.NoFigure, match="running mixer"):
        bench.terminal_voltage(tmp_path, DEVICES, ["gate", "vdd"], VDD, bench.STOPS[1.0])


def test_entry_current_of_known_decay(tmp_path):
    bench = load("entry")
    stop = bench.STOPS[0.0]
    write_entry(tmp_path, stop, falling_en, on_then_leaking)
    # mean of the 100 ns before 5 us of 4 uA + 36 uA exp(-t / 2 us)
    expected = 4e-6 + 36e-6 * 2e-6 / 100e-9 * (np.exp(-4.9e-6 / 2e-6) - np.exp(-5e-6 / 2e-6))
    assert bench.entry_current(tmp_path, VDD, stop) == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(7.0e-6, abs=0.1e-6)


def test_entry_current_refuses_rising_en(tmp_path):
    bench = load("entry")
    write_entry(tmp_path, bench.STOPS[0.0], rising_en, on_then_leaking)
    with pytest.raises(measure.MeasurementError, match="never falls"):
        bench.entry_current(tmp_path, VDD, bench.STOPS[0.0])


def test_entry_current_refuses_truncated_run(tmp_path):
    bench = load("entry")
    write_entry(tmp_path, 4e-6, falling_en, on_then_leaking)
    with pytest.raises(measure.NoFigure, match="stop time"):
        bench.entry_current(tmp_path, VDD, bench.STOPS[0.0])


def test_entry_current_refuses_garbled_file(tmp_path):
    bench = load("entry")
    (tmp_path / "entry.txt").write_text("0 1.2 0 4e-3\nen fell\n")
    with pytest.raises(measure.MeasurementError, match="not a table"):
        bench.entry_current(tmp_path, VDD, bench.STOPS[0.0])


def test_entry_stops_leave_room_for_each_window():
    bench = load("entry")
    crossing = bench.FALL + 0.5e-9
    assert bench.STOPS[1.0] >= crossing + 300e-9
    assert bench.STOPS[0.0] >= crossing + 5e-6
    assert bench.VOLTAGE_WINDOW * LO_HZ == pytest.approx(729)


# AT-CASE PARAMETERS
def test_at_value_from_header_env_or_option(monkeypatch):
    monkeypatch.delenv("SIGNOFF_LO_ON", raising=False)
    assert spice.at_value("* typical\n.param lo_on=1.0\n", "lo_on") == (1.0, "* typical\n.param lo_on=1.0\n")
    assert spice.at_value("* typical\n", "lo_on", 0.0) == (0.0, "* typical\n.param lo_on=0.0\n")
    monkeypatch.setenv("SIGNOFF_LO_ON", "1")
    assert spice.at_value("* typical\n", "lo_on", 0.0)[0] == 1.0


def test_at_value_refuses_missing(monkeypatch):
    monkeypatch.delenv("SIGNOFF_LO_ON", raising=False)
    with pytest.raises(ValueError, match="neither"):
        spice.at_value("* typical\n", "lo_on")
