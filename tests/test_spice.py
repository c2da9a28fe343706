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
