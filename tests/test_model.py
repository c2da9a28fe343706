import math
import pathlib
import types

import numpy as np
import pytest

from allquiet import measure, spice, steps
from allquiet.model import decks, figures, noise, phases, transfers

MIXER = (spice.ROOT / "circuit" / "mixer.sp").read_text()


def square(theta):
    return np.where(np.cos(theta) >= 0, 1.0, -1.0)


def switching_grid(**options):
    return phases.grid([math.pi / 2, 3 * math.pi / 2], **options)


# FOURIER WEIGHTING
def test_square_wave_mixer_has_the_two_over_pi_gain():
    theta, weights = switching_grid()
    gm, load = 10e-3, 800.0
    frozen = types.SimpleNamespace(rf=gm * square(theta), transimpedance=np.array([load]), if_hz=np.array([10e6]))
    mixer = types.SimpleNamespace(frozen=frozen, phases=theta, weights=weights)
    expected = 20 * math.log10(2 / math.pi * gm * load)
    assert figures.gain_db(mixer) == pytest.approx(expected, abs=0.25)
    # the same transfer without its sign converts nothing
    frozen.rf = np.abs(frozen.rf)
    assert figures.conversion(frozen, theta, weights) < 0.05 * gm


def test_square_wave_noise_lands_in_the_odd_bands():
    theta, weights = switching_grid()
    density = np.ones((len(theta), 1))
    transfer = square(theta)[:, None] * np.ones((1, 1))
    amplitude = noise.signed(density, transfer)
    lo_amplitude = np.repeat(amplitude[:, :, None], noise.HARMONICS, axis=2)[:, 0, :]
    baseband, upper = noise.band_power(amplitude, lo_amplitude, theta, weights)
    odd = 2 * sum((2 / (math.pi * k)) ** 2 for k in (1, 3, 5))
    assert baseband[0] == pytest.approx(0, abs=0.01)
    assert upper == pytest.approx(odd, rel=0.03)


def smooth_switching(theta, slope=6.0):
    return np.tanh(slope * np.cos(theta))


def test_doubled_and_shifted_grid_moves_gain_and_noise_under_0p2_db():
    results = []
    for options in ({}, {"uniform": 2 * phases.UNIFORM_PHASES, "dense": 2 * phases.CROSSING_PHASES - 1, "shift": 0.5}):
        theta, weights = switching_grid(**options)
        transfer = smooth_switching(theta)
        density = (1 + 3 * (1 - np.abs(transfer)))[:, None]
        gain = abs(noise.coefficient(transfer, theta, weights, 1))
        amplitude = noise.signed(density, transfer[:, None].astype(complex))
        lo_amplitude = np.repeat(amplitude, noise.HARMONICS, axis=1)
        baseband, upper = noise.band_power(amplitude, lo_amplitude, theta, weights)
        results.append((gain, baseband[0] + upper))
    assert 20 * math.log10(results[1][0] / results[0][0]) == pytest.approx(0, abs=0.2)
    assert 10 * math.log10(results[1][1] / results[0][1]) == pytest.approx(0, abs=0.2)


def test_grid_holds_eight_phases_near_each_crossing_and_weights_sum_to_a_period():
    crossings = [0.2, 3.3]
    theta, weights = phases.grid(crossings)
    assert weights.sum() == pytest.approx(2 * math.pi)
    for crossing in crossings:
        near = np.abs(np.angle(np.exp(1j * (theta - crossing)))) <= phases.CROSSING_SPAN + 1e-9
        assert near.sum() >= 8


def test_gate_referred_density_of_a_stationary_gate_source():
    weights = np.full(8, 2 * math.pi / 8)
    gm = np.array([0, 1, 2, 4, 4, 2, 1, 0]) * 1e-3
    transfer = np.array([0.1, 0.5, 0.9, 1.0, -1.0, -0.9, -0.5, -0.1])[:, None] * np.ones((1, 3))
    gate = np.array([1e-16, 2e-16, 4e-16])
    density = (transfer * gm[:, None]) ** 2 * gate
    assert noise.gate_referred(density, transfer, gm, weights) == pytest.approx(gate, rel=1e-9)
    assert noise.gate_referred(4 * density, transfer, gm, weights) == pytest.approx(4 * gate, rel=1e-9)


# FLICKER CORNER
def test_flicker_corner_at_a_known_frequency():
    frequency = transfers.if_frequencies()
    white = np.full(frequency.size, 1e-16)
    corner, note = figures.flicker_corner(frequency, white * (1 + 1e6 / frequency), white)
    assert note is None
    assert corner == pytest.approx(1e6, rel=0.05)
    corner, _ = figures.flicker_corner(frequency, white * (1 + 3e6 / frequency), white)
    assert corner == pytest.approx(3e6, rel=0.05)


def test_flicker_corner_below_the_grid_is_its_lower_end_with_a_note():
    frequency = transfers.if_frequencies()
    white = np.full(frequency.size, 1e-16)
    corner, note = figures.flicker_corner(frequency, white * (1 + 1e3 / frequency), white)
    assert corner == frequency[0]
    assert "under" in note


def test_flicker_corner_refuses_a_zero_floor():
    frequency = transfers.if_frequencies()
    with pytest.raises(measure.MeasurementError):
        figures.flicker_corner(frequency, np.ones(frequency.size), np.zeros(frequency.size))


# SWITCH-NOISE CUT
def share(value):
    return types.SimpleNamespace(quad_share=lambda roles, frequency, frozen_only=False: value)


def test_switch_noise_cut_in_both_orders():
    assert figures.switch_noise_cut_db(share(1e-22), share(4e-22)) == pytest.approx(6.02, abs=0.01)
    assert figures.switch_noise_cut_db(share(4e-22), share(1e-22)) == pytest.approx(-6.02, abs=0.01)



# PRINTING RULE
def test_cut_under_six_db_is_printed_with_a_transconductor_in_triode():
    printed, reason = figures.printed_cut(2.0, -0.015, 0.08, 0.0)
    assert printed == pytest.approx(2.0)
    assert reason is None


def test_cut_over_six_db_is_withheld_with_a_transconductor_in_triode():
    for margins in ((-0.015, 0.08), (0.08, -0.015), (0.08, 0.03)):
        printed, reason = figures.printed_cut(7.0, *margins, 0.0)
        assert printed is None
        assert "Vdsat" in reason


def test_cut_over_six_db_is_withheld_for_unequal_lo_amplitudes():
    for amplitude_db in (0.2, -0.2):
        printed, reason = figures.printed_cut(7.0, 0.08, 0.08, amplitude_db)
        assert printed is None
        assert "amplitudes" in reason


def test_cut_over_six_db_is_printed_with_both_guards_met():
    printed, reason = figures.printed_cut(7.0, 0.08, 0.06, 0.05)
    assert printed == pytest.approx(7.0)
    assert reason is None


def test_cut_at_six_db_needs_the_guards():
    assert figures.printed_cut(6.0, 0.02, 0.08, 0.0)[0] is None
    assert figures.printed_cut(5.99, 0.02, 0.08, 0.0)[0] == pytest.approx(5.99)


def test_cut_refuses_a_value_that_is_not_a_number():
    with pytest.raises(measure.MeasurementError):
        figures.printed_cut(float("nan"), 0.08, 0.08, 0.0)


def test_step_cut_and_ratio_in_both_orders():
    assert figures.step_cut_db(-0.8e-3, -0.4e-3) == pytest.approx(6.02, abs=0.01)
    assert figures.step_cut_db(-0.4e-3, -0.8e-3) == pytest.approx(-6.02, abs=0.01)
    assert figures.step_ratio(2e-5, -4e-4) == pytest.approx(0.05)
    with pytest.raises(measure.MeasurementError):
        figures.step_cut_db(-0.8e-3, 0.0)
    with pytest.raises(measure.MeasurementError):
        figures.step_ratio(2e-5, 0.0)


# RAW FILES
RAW = """Title: * model
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_n.xdut.xcore.x1.nsg13_lv_nmos_flicker\tvoltage-density
\t2\tonoise_n.xdut.xcore.x1.nsg13_lv_nmos_idid\tvoltage-density
\t3\tonoise_n.xdut.xcore.x2.nsg13_lv_nmos_idid\tvoltage-density
\t4\tonoise_spectrum\tvoltage-density
Values:
 0\t1e4
\t3e-12
\t4e-12
\t1e-12
\t5.1e-12
 1\t1e5
\t1e-12
\t4e-12
\t1e-12
\t4.3e-12
"""


def test_noise_groups_sum_fingers_and_split_flicker(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    group = decks.Group("g0", "sg13_lv_nmos", ("a", "b"), "c", "xcore", ["xdut.xcore.x1", "xdut.xcore.x2"], [1e-12, 1e-12])
    frequency, total, white = noise.densities(path, [group])
    assert frequency == pytest.approx([1e4, 1e5])
    assert total[0] == pytest.approx([26e-24, 18e-24])
    assert white[0] == pytest.approx([17e-24, 17e-24])


def test_missing_or_garbled_noise_output_fails(tmp_path):
    group = decks.Group("g0", "sg13_lv_nmos", ("a", "b"), "c", "xcore", ["xdut.xcore.x1"], [1e-12])
    with pytest.raises(measure.MeasurementError):
        noise.densities(tmp_path / "absent.raw", [group])
    for garbled in (RAW[:-20], RAW.replace("4e-12", "four"), RAW.replace("Values:", "Valuez:")):
        path = tmp_path / "garbled.raw"
        path.write_text(garbled)
        with pytest.raises(measure.MeasurementError):
            noise.densities(path, [group])
    other = decks.Group("g1", "sg13_lv_nmos", ("a", "b"), "c", "xcore", ["xdut.xcore.x9"], [1e-12])
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    with pytest.raises(measure.MeasurementError):
        noise.densities(path, [other])


def test_short_wrdata_table_fails(tmp_path):
    path = tmp_path / "groups_if.txt"
    path.write_text("1e4 1 0\n1e5 1 0\n")
    with pytest.raises(measure.MeasurementError):
        transfers.read_complex(path, 3)


OPERATING_POINT = """Title: * model: input side frozen at lo phases
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\ti(vsup)\tcurrent
\t2\tv(n.xdut.xcore.x0.nsg13_lv_nmos#gp)\tvoltage
\t3\tv(xdut.common_p)\tvoltage
Values:
 0\t1.2
\t-0.00465
\t0.4
\t0.3123456789012345
"""


def test_nodesets_hold_the_circuit_nodes_at_their_operating_point(tmp_path):
    path = tmp_path / "nodeset.raw"
    path.write_text(OPERATING_POINT)
    names, table = noise.read_raw(path)
    assert transfers.nodeset_lines(names, table[0]).split("\n") == [
        ".nodeset v(vdd)=1.2", ".nodeset v(xdut.common_p)=0.312345678901"]
    # each value stays with its own node
    swapped = transfers.nodeset_lines(["v(b)", "v(a)"], [0.2, 0.7])
    assert swapped.split("\n") == [".nodeset v(b)=0.2", ".nodeset v(a)=0.7"]


def test_nodesets_refuse_an_operating_point_without_node_voltages(tmp_path):
    with pytest.raises(measure.MeasurementError):
        transfers.nodeset_lines(["i(vsup)", "v(n.xdut.x0.nr1#i1)"], [1e-3, 0.5])
    with pytest.raises(measure.MeasurementError):
        noise.read_raw(tmp_path / "absent.raw")
    path = tmp_path / "nodeset.raw"
    path.write_text(OPERATING_POINT.replace("0.4", "zero point four"))
    with pytest.raises(measure.MeasurementError):
        noise.read_raw(path)


# A device on the mixer's vss pin must be on the deck's ground: an injection from a net named
# vss at the top of the deck would hang from a floating node, and every operating point would
# then need gmin stepping.
def test_frozen_deck_puts_devices_on_vss_at_ground():
    nodes = transfers.top_nodes()
    assert list(nodes) == decks.PORTS.split()
    assert nodes["vss"] == "0" and nodes["vdd"] == "vdd" and nodes["quad_out_p"] == "quad_out_p"
    found = decks.devices(spice.with_core(spice.leaf_netlist()) + decks.model_mixer(MIXER), top_nodes=nodes)
    assert not any("vss" in device.nodes for device in found)
    transconductor = [device for device in found if device.nodes[:3] == ["xdut.xcore.common_p", "xdut.gate_p", "0"]]
    assert transconductor
    assert " vss " not in transfers.injections(decks.groups(found))


def test_frozen_session_keeps_every_noise_part_and_saves_little_else():
    offsets = {gate: np.zeros(2) for gate in decks.LO_GATES.values()}
    group = decks.Group("g0", "sg13_lv_nmos", ("a", "b"), "c", "xcore", ["xdut.xcore.x1"], [1e-12])
    lines = transfers.control(offsets, [group], [group], full=True).split("\n")
    assert lines[0] == transfers.SAVED
    for index, line in enumerate(lines):
        if line.startswith(("noise ", "ac ", "dc ")):
            last = [earlier for earlier in lines[:index] if earlier in (transfers.SAVED, "delete all")][-1]
            assert last == ("delete all" if line.startswith("noise ") else transfers.SAVED), line
    assert sum(line.startswith("noise ") for line in lines) == 5


# NETLIST
def test_model_mixer_brings_out_the_quad_and_offsets_each_coupler():
    text = decks.model_mixer(MIXER)
    assert f".subckt allquiet_mixer {decks.PORTS}" in text
    assert "quad_out_p quad_out_n" in text.split("xcore", 1)[1].split("\n")[0]
    assert "xload vdd out_p out_n" in text
    for parameter in decks.LO_GATES:
        assert f"v{parameter} " in text
    assert "eoff_rf gate_n_bias_step gm_gate_bias gate_p_bias_step gm_gate_bias -1" in text
    reference = decks.model_mixer(MIXER, reference=True)
    assert "voff_bleed_p bleed_gate_p_bias_step vdd" in reference



def instances(text):
    return {fields[0]: fields for fields in (line.split(";")[0].split() for line in steps.logical_lines(text))
            if fields and fields[0].lower().startswith(("x", "v", "e"))}


def test_reference_mixer_moves_only_the_bleeder_couplers_bias_pins():
    ours, theirs = instances(decks.model_mixer(MIXER)), instances(decks.model_mixer(MIXER, reference=True))
    assert ours.keys() == theirs.keys()
    changed = {name for name in ours if ours[name] != theirs[name]}
    assert changed == {"voff_bleed_p", "voff_bleed_n"}
    for side in ("p", "n"):
        # the bleeder coupler keeps its capacitor on the LO line; its bias leg goes to vdd
        assert ours[f"xbleed_{side}"][1:3] == [f"lo_{side}", f"bleed_gate_{side}"]
        assert theirs[f"xbleed_{side}"] == ours[f"xbleed_{side}"]
        assert ours[f"voff_bleed_{side}"][2] == "bleed_gate_bias"
        assert theirs[f"voff_bleed_{side}"][2] == "vdd"


def test_reference_mixer_keeps_the_bleeder_coupler_capacitors_on_the_lo_line():
    cells = spice.leaf_netlist()
    for reference in (False, True):
        found = decks.devices(spice.with_core(cells) + decks.model_mixer(MIXER, reference=reference))
        capacitors = {device.path: device.nodes for device in found if device.model == "cap_cmim"}
        for side in ("p", "n"):
            assert capacitors[f"xdut.xbleed_{side}.xcap"][:2] == [f"lo_{side}", f"xdut.bleed_gate_{side}"]
            assert capacitors[f"xdut.xquad_{side}.xcap"][:2] == [f"lo_{side}", f"xdut.quad_gate_{side}"]
        resistors = {device.path: device.nodes for device in found if device.model == "rsil"}
        # the offset source between the bias leg and its net is what moves to vdd
        assert resistors["xdut.xbleed_p.xres1"][0] == "xdut.bleed_gate_p"
        assert resistors["xdut.xbleed_p.xres8"][1] == "xdut.bleed_gate_p_bias_step"


EXTRACTED = """.subckt core vdd vss quad_gate_p out_p common_p
X0 out_p quad_gate_p common_p vss sg13_lv_nmos w=5u l=0.13u
X1 common_p quad_gate_p out_p vss sg13_lv_nmos w=5u l=0.13u
X2 mid mid mid mid sg13_lv_pmos w=2.5u l=0.13u
.ends
.subckt allquiet_mixer vdd vss gate out
xcore vdd vss gate out inner core
.ends
"""


def test_groups_take_every_finger_of_a_device():
    found = decks.devices(EXTRACTED)
    groups = decks.groups(found)
    switch = next(group for group in groups if group.model == "sg13_lv_nmos")
    assert switch.paths == ["xdut.xcore.x0", "xdut.xcore.x1"]
    assert set(switch.nodes) == {"out", "xdut.inner"}
    assert switch.areas == pytest.approx([5e-6 * 0.13e-6] * 2)


def test_stepped_netlist_puts_each_step_in_its_own_window():
    text = phases.stepped_netlist(spice.leaf_netlist(), list(phases.STEPPED))
    for name in phases.STEPPED:
        assert f"vstep_{name} " in text
    spans = phases.windows(len(phases.STEPPED))
    assert len(spans) == len(phases.STEPPED) + 2
    assert all(later[0] > earlier[1] for earlier, later in zip(spans, spans[1:]))


def test_stepped_netlist_refuses_a_missing_device():
    with pytest.raises(steps.WiringError):
        phases.stepped_netlist(spice.leaf_netlist().replace("cascode_gate", "other_gate"), ["splitter"])


# STEP SHIFTS
def synthetic_run(shift_of):
    names = list(shift_of)
    spans = phases.windows(len(names))
    time = np.linspace(0, spans[-1][1], 40001)
    current = np.full(time.size, 1e-3)
    for index, name in enumerate(names):
        first, last = spans[index + 1]
        current[(time >= first - 2e-9) & (time <= last)] += shift_of[name] * phases.STEP
    ripple = 1e-4 * np.sin(2 * math.pi * phases.LO_HZ * time)
    waves = {"time": time, "quad_p": current / 2 + ripple, "quad_n": -current / 2 + ripple,
             "supply_current": np.full(time.size, 5e-3)}
    return waves, names


def test_step_shifts_known_answer_with_sign():
    waves, names = synthetic_run({"switch": 5e-4, "splitter": -2e-5})
    shifts = phases.shifts(waves, names)
    assert shifts["switch"] == pytest.approx(5e-4, rel=0.02)
    assert shifts["splitter"] == pytest.approx(-2e-5, rel=0.02)


def test_step_shifts_refuse_a_drifting_rest_level():
    waves, names = synthetic_run({"switch": 5e-4})
    waves["quad_p"] = waves["quad_p"] + 2e-3 * waves["time"] / waves["time"][-1]
    with pytest.raises(measure.NoFigure):
        phases.shifts(waves, names)


def test_crossings_of_a_sine():
    phase = np.linspace(0, 2 * math.pi, 720, endpoint=False)
    found = phases.crossings(phase, np.sin(phase - 0.4))
    assert found == pytest.approx([0.4, 0.4 + math.pi], abs=1e-3)
    with pytest.raises(measure.MeasurementError):
        phases.crossings(phase, np.sin(2 * phase))


def test_kit_threshold_sigma_follows_the_area(monkeypatch):
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", spice.ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    small = bench.threshold_sigma("sg13_lv_nmos", 1e-12)
    assert small == pytest.approx(3.9e-3, rel=0.3)
    assert bench.threshold_sigma("sg13_lv_nmos", 4e-12) == pytest.approx(small / 2)



def test_least_margin_reads_the_rest_window_only():
    first, last = phases.windows(0)[0]
    time = np.linspace(0, 2 * last, 2001)
    margin = np.full(time.size, 0.2)
    margin[(time > first) & (time < last)] = np.linspace(0.1, 0.03, ((time > first) & (time < last)).sum())
    margin[time > last + 1e-9] = -0.5
    assert phases.least_margin({"time": time, "gm_margin": margin}) == pytest.approx(0.03, abs=1e-3)


def test_groups_count_the_fingers_of_a_folded_device():
    """A device folded with m = 2 has the mismatch areas of its two fingers, as unfolded."""
    folded = decks.devices(spice.fold_fingers(EXTRACTED.replace(
        "X1 common_p quad_gate_p out_p vss sg13_lv_nmos w=5u l=0.13u",
        "X1 out_p quad_gate_p common_p vss sg13_lv_nmos w=5u l=0.13u")))
    switch = next(group for group in decks.groups(folded) if group.model == "sg13_lv_nmos")
    assert switch.paths == ["xdut.xcore.x0"]
    assert switch.areas == pytest.approx([5e-6 * 0.13e-6] * 2)
