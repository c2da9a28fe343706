import pytest

from allquiet import spice


def test_header_names_the_corner_models():
    header = spice.header("slow_cold")
    assert "cornerMOSlv.lib mos_ss" in header
    assert "res_wcs" in header and "cap_wcs" in header
    assert ".temp -40" in header and ".param vdd=1.08" in header


def test_header_overrides_supply_and_temperature():
    header = spice.header("fast_hot", temp=105, vdd=1.08)
    assert "mos_ff" in header and "res_bcs" in header
    assert ".temp 105" in header and ".param vdd=1.08" in header


def test_header_passive_overrides_replace_only_the_passives():
    header = spice.header("fast_hot", res="wcs", cap="wcs", hbt="wcs")
    assert "mos_ff" in header and ".temp 105" in header and ".param vdd=1.32" in header
    assert "cornerRES.lib res_wcs" in header and "cornerCAP.lib cap_wcs" in header
    assert "cornerHBT.lib hbt_wcs" in header
    assert "bcs" not in header


def test_header_passive_overrides_are_independent():
    header = spice.header("slow_cold", res="bcs")
    assert "mos_ss" in header and "res_bcs" in header and "cap_wcs" in header
    header = spice.header("slow_cold", cap="bcs")
    assert "res_wcs" in header and "cap_bcs" in header


def test_header_without_overrides_is_unchanged():
    header = spice.header("typical")
    lines = header.splitlines()
    assert lines[0] == "* typical"
    assert len(lines) == 6 and "HBT" not in header
    assert spice.header("fast_hot", res=None, cap=None, hbt=None) == spice.header("fast_hot")


@pytest.mark.parametrize("kind", ["res", "cap", "hbt"])
def test_header_refuses_unknown_passive_corner(kind):
    with pytest.raises(ValueError, match=kind):
        spice.header("typical", **{kind: "nokit"})


def test_header_refuses_unknown_corner():
    with pytest.raises(KeyError):
        spice.header("nokit_corner")


def test_kit_refuses_missing_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SimulationError, match="ihp-sg13g2"):
        spice.kit()


def test_assemble_puts_models_after_title():
    text = spice.assemble("* title\nr1 a 0 1k\n.end\n", ".temp 27\n", ".subckt cell a\n.ends\n")
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert lines.index(".temp 27") < lines.index(".subckt cell a") < lines.index("r1 a 0 1k")


def test_run_fails_on_ngspice_error(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("* broken\nr1 a 0\n.control\nop\n.endc\n.end\n", tmp_path)


def test_leaf_netlist_holds_every_listed_cell():
    netlist = spice.leaf_netlist()
    for name in spice.LEAVES:
        assert f".subckt {name} " in netlist
    assert ".subckt core " not in netlist and ".subckt allquiet_mixer " not in netlist


def test_complete_adds_missing_leaves_and_drops_defined_level():
    extracted = ".subckt core vdd vss\nx0 a b c vss sg13_lv_nmos w=1u l=0.13u\n.ends\n"
    deck = "* title\n.include circuit/core.sp\n.include circuit/mixer.sp\n.end\n"
    deck_text, netlist = spice.complete(deck, extracted)
    assert ".include circuit/core.sp" not in deck_text
    assert ".include circuit/mixer.sp" in deck_text
    assert ".subckt load_buffer " in netlist and ".subckt reference " in netlist
    assert netlist.count(".subckt core ") == 1


def test_complete_drops_the_top_of_an_extracted_mixer():
    extracted = ".subckt allquiet_mixer vdd vss rf_p rf_n lo_p lo_n if_p if_n en\nX0 a b c vss sg13_lv_nmos w=1u l=0.13u\n.ends\n"
    deck_text, netlist = spice.complete("* title\n.include circuit/core.sp\n.include circuit/mixer.sp\n.end\n", extracted)
    assert ".include circuit/mixer.sp" not in deck_text
    assert netlist.count(".subckt allquiet_mixer ") == 1
    for name in ("coupler", "load_buffer", "reference"):
        assert f".subckt {name} " not in netlist


def test_complete_leaves_full_netlist_alone():
    deck = "* title\n.include circuit/core.sp\n.end\n"
    deck_text, netlist = spice.complete(deck, spice.leaf_netlist())
    assert deck_text == deck
    assert netlist.strip() == spice.leaf_netlist().strip()


def test_complete_keeps_the_schematic_blocks_of_an_extracted_core_out():
    extracted = ".subckt core vdd vss\nX0 a b c vss sg13_lv_nmos w=1u l=0.13u\n.ends\n"
    _, netlist = spice.complete("* title\n.include circuit/core.sp\n.include circuit/mixer.sp\n.end\n", extracted)
    for name in ("transconductor", "switch_quad", "bleeder"):
        assert f".subckt {name} " not in netlist
    _, schematic = spice.complete("* title\n.include circuit/core.sp\n.end\n", "")
    for name in ("transconductor", "switch_quad", "bleeder"):
        assert f".subckt {name} " in schematic


# FOLDED FINGERS
FINGERS = """* extracted
.subckt cell d g s vss
X0 d g s vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u
X1 s g d vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u
X2 d g s vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u
X3 d s s vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u
X4 d g s vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=5u l=1u
X5 d g s vss sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=1u
X6 s g d vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=1u
X7 d g s vss sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=1u
X8 d g s vss sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u
X9 d s vss rsil l=34.3u w=3u
X10 d s vss rsil l=34.3u w=3u
C0 d vss 1f
.ends cell
"""


def instances(text):
    return {line.split()[0]: line for line in text.split("\n") if line.startswith("X")}


def test_fold_counts_parallel_fingers_of_one_orientation():
    folded = instances(spice.fold_fingers(FINGERS))
    # X0 and X2 are one device of two fingers; X1, the same finger with drain and source
    # swapped, stays an instance of its own, as do X5, X6 and X7
    assert folded["X0"].endswith(" m=2") and "X2" not in folded and "m=" not in folded["X1"]
    for name in ("X5", "X6", "X7"):
        assert "m=" not in folded[name]


def test_fold_keeps_devices_that_differ():
    folded = instances(spice.fold_fingers(FINGERS))
    for name in ("X3", "X4", "X7", "X8", "X9", "X10"):
        assert name in folded and "m=" not in folded[name]
    assert "C0 d vss 1f" in spice.fold_fingers(FINGERS)


def test_fold_keeps_cells_apart():
    text = FINGERS + FINGERS.replace("cell", "other")
    folded = spice.fold_fingers(text)
    assert folded.count(" m=2") == 2 and folded.count("\nX2 ") == 0


def test_fold_joins_continuation_lines():
    text = ".subckt cell d g s vss\nX0 d g s vss sg13_lv_nmos w=10u\n+ l=1u\nX1 d g s vss sg13_lv_nmos w=10u l=1u\n.ends cell\n"
    folded = spice.fold_fingers(text)
    assert "X0 d g s vss sg13_lv_nmos w=10u l=1u m=2" in folded and "X1" not in folded


def test_fold_leaves_a_mismatch_run_alone():
    header = ".lib /kit/models/cornerMOSlv.lib mos_tt_mismatch\n.option seed=2\n"
    assert spice.fold_fingers(FINGERS, header) == FINGERS
    assert spice.fold_fingers(FINGERS, ".lib /kit/models/cornerMOSlv.lib mos_tt\n") != FINGERS


def test_fold_leaves_a_device_with_its_own_m_alone():
    text = ".subckt cell d g s vss\nX0 d g s vss sg13_lv_nmos w=10u l=1u m=2\nX1 d g s vss sg13_lv_nmos w=10u l=1u m=2\n.ends cell\n"
    folded = instances(spice.fold_fingers(text))
    assert folded["X0"].endswith("m=2") and folded["X1"].endswith("m=2")


def test_fold_refuses_a_garbled_parameter():
    text = ".subckt cell d g s vss\nX0 d g s vss sg13_lv_nmos w=10u l=1u\nX1 d g s vss sg13_lv_nmos w=10u l 1u\n.ends cell\n"
    with pytest.raises(spice.NetlistError):
        spice.fold_fingers(text)


def test_folded_fingers_carry_the_same_current(tmp_path):
    """Known answer from the kit: three fingers (one swapped) against one folded instance."""
    cell = """.subckt cell d g s vss
X0 d g s vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u
X1 s g d vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u
X2 d g s vss sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u
.ends cell
"""
    folded = spice.fold_fingers(cell)
    assert folded.count("sg13_lv_nmos") == 2 and " m=2" in folded
    deck = f"""folded fingers
{spice.header("typical")}
{cell.replace("cell", "apart")}
{folded.replace("cell", "folded")}
vd1 d1 0 0.6
vd2 d2 0 0.6
vg g 0 0.55
xa d1 g 0 0 apart
xb d2 g 0 0 folded
.control
op
print i(vd1) i(vd2)
.endc
.end
"""
    log = spice.run(deck, tmp_path, "fold")
    apart = float(log.split("i(vd1) = ")[1].split()[0])
    together = float(log.split("i(vd2) = ")[1].split()[0])
    assert apart < -1e-4 and abs(together / apart - 1) < 1e-9
