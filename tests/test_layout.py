import pytest

from layout_scripts import load

core = load("core")
import draw  # noqa: E402  (layout/ is on the path once a script is loaded)
import netlist  # noqa: E402


def test_device_line_gives_sizes_in_microns():
    item = netlist.device("xm_p common_p gate_p vss vss sg13_lv_nmos w=140u l=0.13u ng=20 as=28.7p ad=26.6p")
    assert item["kind"] == "nmos"
    assert item["nodes"] == ["common_p", "gate_p", "vss", "vss"]
    assert item["w"] == pytest.approx(140.0)
    assert item["l"] == pytest.approx(0.13)
    assert item["ng"] == 20


def test_passives_need_no_finger_count():
    resistor = netlist.device("xlevel bias_in drain_rep vss rsil w=0.5u l=21u b=0")
    capacitor = netlist.device("xcap bias_gate vss cap_cmim w=30u l=30u")
    assert (resistor["kind"], resistor["l"]) == ("rsil", pytest.approx(21.0))
    assert (capacitor["kind"], capacitor["w"]) == ("cmim", pytest.approx(30.0))


@pytest.mark.parametrize("line", [
    "xm_p common_p gate_p vss vss sg13_lv_nmos w=140u l=0.13u",          # no ng
    "xm_p common_p gate_p vss vss sg13_lv_nmos w=140u l=0.13u ng=2.5",   # ng not a count
    "xm_p common_p gate_p vss vss sg13_lv_nmos w=14O0u l=0.13u ng=20",   # garbled width
    "xm_p common_p gate_p vss sg13_lv_nmos w=140u l=0.13u ng=20",        # a node short
    "xm_p common_p gate_p vss vss nfet w=140u l=0.13u ng=20",            # not a kit device
    "rload out vdd 800",                                                 # ideal element
])
def test_unreadable_device_line_fails(line):
    with pytest.raises(core.LayoutError):
        netlist.device(line)


def test_units_split_fingers_or_fail():
    item = netlist.device("xm_pp out_p quad_gate_p common_p vss sg13_lv_nmos w=120u l=0.13u ng=24")
    item["key"] = "switch_quad.xm_pp"
    assert draw.split_units(item, 2) == (12, pytest.approx(5.0))
    assert draw.split_units(item, 4) == (6, pytest.approx(5.0))
    with pytest.raises(core.LayoutError):
        draw.split_units(item, 5)


def test_narrow_finger_must_sit_on_the_grid():
    wide = netlist.device("xm out g s vss sg13_lv_nmos w=100u l=0.13u ng=14")
    narrow = netlist.device("xm out g s vss sg13_lv_nmos w=0.5u l=0.13u ng=3")
    wide["key"], narrow["key"] = "a.xm", "b.xm"
    assert draw.split_units(wide, 2) == (7, pytest.approx(100 / 14))
    with pytest.raises(core.LayoutError):
        draw.split_units(narrow, 1)


def test_common_centroid_order():
    assert draw.centroid_order(["a", "b"], 2) == ["a", "b", "b", "a"]
    assert draw.centroid_order(["a", "b"], 4) == ["a", "b", "b", "a", "a", "b", "b", "a"]
    assert draw.centroid_order(["a"], 1) == ["a"]
    with pytest.raises(core.LayoutError):
        draw.centroid_order(["a", "b"], 3)
    with pytest.raises(core.LayoutError):
        draw.centroid_order(["a", "b"], 1)


def test_core_nets_through_the_hierarchy(tmp_path):
    (tmp_path / "transconductor.sp").write_text(
        ".subckt transconductor gate common vss\n"
        "xm common gate vss vss sg13_lv_nmos w=4u l=0.13u ng=2\n"
        "xlevel common inner vss rsil w=0.5u l=5u b=0\n"
        "cwire_inner inner vss 3f\n"
        ".ends transconductor\n")
    for name in ("switch_quad", "bleeder"):
        (tmp_path / f"{name}.sp").write_text(f".subckt {name} a\n.ends {name}\n")
    (tmp_path / "core.sp").write_text(
        ".subckt core vss rf\n+ out\n"
        "xtransconductor rf common vss transconductor\n"
        "cwire_common common vss 10f\n"
        ".ends core\n")
    ports, devices = core.core_netlist(tmp_path)
    assert ports == ["vss", "rf", "out"]
    assert [item["key"] for item in devices] == ["transconductor.xm", "transconductor.xlevel"]
    assert devices[0]["nets"] == ["common", "rf", "vss", "vss"]
    assert devices[1]["nets"] == ["common", "xtransconductor.inner", "vss"]
