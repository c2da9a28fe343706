import copy

import pytest

from layout_scripts import ROOT, load

reference = load("reference")
import draw  # noqa: E402  (layout/ is on the path once the script is loaded)

NETLIST = """.subckt cell vdd vss bias
xpair bias bias vss vss sg13_lv_nmos w=4u l=1u ng=2
xout bias_out bias vss vss sg13_lv_nmos w=8u l=1u ng=4
xres bias vdd vss rsil w=0.5u l=20u b=0
xcap bias vss cap_cmim w=10u l=10u
.ends cell
"""
STRAPS = {
    "xpair": "d=bias g=bias s=vss b=vss",
    "xout": "d=bias_out g=bias s=vss b=vss",
    "xres": "1=bias 2=vdd b=vss",
    "xcap": "plus=bias minus=vss",
}
PLACEMENT = {"mirror": ["dummy xout:2 xpair:1 xpair:1 xout:2 dummy"], "passives": ["xres", "xcap"]}


def devices():
    return reference.leaf_devices(NETLIST, "cell")[1]


def test_straps_give_the_netlist_nets():
    items = reference.check_straps(devices(), STRAPS)
    assert [item["nets"] for item in items][:2] == [["bias", "bias", "vss", "vss"], ["bias_out", "bias", "vss", "vss"]]


def test_drawn_reference_straps_agree_with_its_schematic():
    ports, items = reference.reference_netlist((ROOT / "circuit" / "reference.sp").read_text())
    reference.check_straps(items, reference.STRAPS)
    rows = reference.pieces_of(reference.PLACEMENT, items)
    assert list(rows) == list(reference.PLACEMENT)


def test_missing_strap_fails():
    straps = dict(STRAPS, xout="d=bias_out g=bias b=vss")
    with pytest.raises(reference.LayoutError, match=r"xout\.s has no strap"):
        reference.check_straps(devices(), straps)


def test_device_without_straps_fails():
    straps = {name: text for name, text in STRAPS.items() if name != "xcap"}
    with pytest.raises(reference.LayoutError, match="xcap has no straps"):
        reference.check_straps(devices(), straps)


@pytest.mark.parametrize("name, text, terminal", [
    ("xout", "d=bias g=bias s=vss b=vss", "xout.d"),            # drain on the diode's net
    ("xpair", "d=bias g=bias_out s=vss b=vss", "xpair.g"),
    ("xres", "1=vdd 2=bias b=vss", "xres.1"),                   # ends swapped
    ("xcap", "plus=vss minus=bias", "xcap.plus"),               # plates swapped
])
def test_strap_on_a_wrong_net_fails(name, text, terminal):
    with pytest.raises(reference.LayoutError, match=f"strap of {terminal} carries"):
        reference.check_straps(devices(), dict(STRAPS, **{name: text}))


def test_strap_for_a_device_the_netlist_lacks_fails():
    with pytest.raises(reference.LayoutError, match="xextra"):
        reference.check_straps(devices(), dict(STRAPS, xextra="d=bias g=bias s=vss b=vss"))


@pytest.mark.parametrize("text", ["d=bias g=bias s=vss b=vss x=bias", "d=bias g=bias s=vss b", "d=bias d=bias g=bias s=vss b=vss"])
def test_garbled_strap_fails(text):
    with pytest.raises(reference.LayoutError):
        reference.check_straps(devices(), dict(STRAPS, xpair=text))


def test_nmos_off_the_substrate_fails():
    netlist = NETLIST.replace("xpair bias bias vss vss", "xpair bias bias vss bias")
    items = reference.leaf_devices(netlist, "cell")[1]
    with pytest.raises(reference.LayoutError, match="substrate"):
        reference.check_straps(items, dict(STRAPS, xpair="d=bias g=bias s=vss b=bias"))


def test_placement_gives_units_and_dummies():
    rows = reference.pieces_of(PLACEMENT, reference.check_straps(devices(), STRAPS))
    mirror = rows["mirror"][0]
    assert mirror["kind"] == "nmos" and mirror["tap"] == "vss"
    names = [entry if entry == "dummy" else (entry[0]["name"], entry[1]) for entry in mirror["entries"]]
    assert names == ["dummy", ("xout", 2), ("xpair", 1), ("xpair", 1), ("xout", 2), "dummy"]
    assert mirror["entries"][1][2] == pytest.approx(2.0)
    assert [piece["item"]["name"] for piece in rows["passives"]] == ["xres", "xcap"]


def test_device_not_placed_fails():
    placement = dict(PLACEMENT, passives=["xres"])
    with pytest.raises(reference.LayoutError, match="xcap is not placed"):
        reference.pieces_of(placement, reference.check_straps(devices(), STRAPS))


@pytest.mark.parametrize("mirror, message", [
    ("dummy xout:1 xpair:1 xpair:1 xout:2 dummy", "xout: 3 fingers placed, the netlist has 4"),
    ("dummy xout:2 xpair:2 xpair:1 xout:2 dummy", "xpair: 3 fingers placed, the netlist has 2"),
    ("dummy xout:2 xpair:1 xpair:1 xout:2 xghost:1 dummy", "xghost"),
    ("dummy xout:2 xpair:1 xpair:one xout:2 dummy", "cannot read"),
])
def test_wrong_finger_count_or_unknown_device_fails(mirror, message):
    with pytest.raises(reference.LayoutError, match=message):
        reference.pieces_of(dict(PLACEMENT, mirror=[mirror]), reference.check_straps(devices(), STRAPS))


def test_mixed_piece_fails():
    placement = {"mirror": ["dummy xout:2 xpair:1 xpair:1 xout:2 dummy xres"], "passives": ["xcap"]}
    with pytest.raises(reference.LayoutError):
        reference.pieces_of(placement, reference.check_straps(devices(), STRAPS))


def test_start_up_fault_patch_moves_schematic_and_strap_together():
    text = (ROOT / "tests" / "faults" / "startup_zero_current.patch").read_text()
    assert text.lower().startswith("deliberate test bug")
    changed = [line for line in text.splitlines() if line.startswith(("+x", '+    "xstart_kick'))]
    assert len(changed) == 2 and all("nmos_gate" in line for line in changed)
    assert "+++ b/circuit/reference.sp" in text and "+++ b/layout/reference.py" in text
    straps = copy.deepcopy(reference.STRAPS)
    straps["xstart_kick"] = straps["xstart_kick"].replace("d=pmos_gate", "d=nmos_gate")
    items = reference.reference_netlist((ROOT / "circuit" / "reference.sp").read_text())[1]
    with pytest.raises(reference.LayoutError, match="xstart_kick.d carries nmos_gate"):
        reference.check_straps(items, straps)


def stub(net, low, high, y0=0.0, y1=5.0):
    return {"terminal": draw.Terminal(net, +1, y0, low, high, 1), "net": net, "y0": y0, "y1": y1}


def test_straps_step_aside_for_a_narrow_neighbour():
    gate, drain = stub("pmos_gate", -2.655, -2.355), stub("nmos_gate", -2.705, -2.065)
    placed = {item["net"]: item["x"] for item in draw.choose_x([drain, gate])}
    assert placed["nmos_gate"] - placed["pmos_gate"] >= 0.56 - 1e-9
    assert -2.655 <= placed["pmos_gate"] <= -2.355 and -2.705 <= placed["nmos_gate"] <= -2.065


def test_straps_without_room_fail():
    with pytest.raises(reference.LayoutError, match="no room"):
        draw.choose_x([stub("a", 0.0, 0.2), stub("b", 0.0, 0.3)])
