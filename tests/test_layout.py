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



# RESISTOR CHAINS
def chain_lines(name="xr", count=3, length="35u", start="top", end="bottom"):
    nodes = [start] + [f"r_{index}" for index in range(1, count)] + [end]
    return [f"{name}{index + 1} {nodes[index]} {nodes[index + 1]} vss rsil w=0.5u l={length} b=0" for index in range(count)]


def read(lines):
    return [netlist.device(line) for line in lines]


def test_series_segments_merge_into_one_chain():
    devices = read(["xm top g vss vss sg13_lv_nmos w=1u l=0.13u ng=1", *chain_lines()])
    merged = netlist.series_chains(devices, ["top", "bottom", "vss"])
    assert [item["name"] for item in merged] == ["xm", "xr"]
    chain = merged[1]
    assert chain["nodes"] == ["top", "bottom", "vss"]
    assert (chain["segments"], chain["l"]) == (3, pytest.approx(35.0))
    assert [member["name"] for member in chain["members"]] == ["xr1", "xr2", "xr3"]


def test_a_lone_numbered_rsil_is_no_chain():
    merged = netlist.series_chains(read(["xr1 top bottom vss rsil w=0.5u l=21u b=0"]), ["top", "bottom"])
    assert merged[0]["name"] == "xr1" and "segments" not in merged[0]


@pytest.mark.parametrize("lines, ports", [
    (chain_lines()[:1] + chain_lines()[2:], ["top", "bottom"]),                              # a segment missing
    (chain_lines()[:2] + ["xr3 r_2 bottom vss rsil w=0.5u l=36u b=0"], ["top", "bottom"]),   # unequal segment
    (chain_lines() + ["xcap r_1 vss cap_cmim w=10u l=10u"], ["top", "bottom"]),               # tapped between segments
    (chain_lines(), ["top", "bottom", "r_2"]),                                               # a port between segments
    (["xr1 top r_1 vss rsil w=0.5u l=35u b=0", "xr2 top bottom vss rsil w=0.5u l=35u b=0"], ["top", "bottom"]),  # not in series
])
def test_broken_chain_fails(lines, ports):
    with pytest.raises(netlist.LayoutError):
        netlist.series_chains(read(lines), ports)


def test_segment_is_drawn_at_its_schematic_length_or_fails():
    item = netlist.device("xr top bottom vss rsil w=0.5u l=43.83u b=0")
    item["key"] = "xr"
    assert draw.segment_length(item) == pytest.approx(43.83)
    with pytest.raises(netlist.LayoutError, match="chain"):
        draw.segment_length(dict(item, l=72.0))
    with pytest.raises(netlist.LayoutError, match="grid"):
        draw.segment_length(dict(item, l=35.333))


def test_core_draws_the_schematic_chains():
    _, devices = core.core_netlist(core.ROOT / "circuit")
    found = {item["key"]: item for item in devices if item["kind"] == "rsil"}
    assert (found["transconductor.xfilter"]["segments"], found["transconductor.xfilter"]["l"]) == (2, pytest.approx(35.33))
    assert (found["switch_quad.xcopy"]["segments"], found["switch_quad.xcopy"]["l"]) == (4, pytest.approx(43.5))
    assert found["switch_quad.xcopy"]["nets"] == ["xquad.copy", "vss", "vss"]
    assert "segments" not in found["transconductor.xlevel"]



def test_coupler_rsil_is_its_chain_sized_by_the_mixer(tmp_path):
    mixer = load("mixer")
    nets = {"in": "lo_p", "gate": "bleed_gate_p", "bias": "bleed_gate_bias"}
    capacitor, resistor = mixer.coupler_devices(core.ROOT / "circuit", nets, {"res_l": "40u"})
    assert resistor["segments"] == 8 and resistor["l"] == pytest.approx(40.0)
    assert resistor["nets"] == ["bleed_gate_p", "bleed_gate_bias", "bleed_gate_bias"]
    assert capacitor["nets"] == ["lo_p", "bleed_gate_p"]
    (tmp_path / "coupler.sp").write_text((core.ROOT / "circuit" / "coupler.sp").read_text().replace(
        "xres4 res_3 res_4 bias", "xres4 res_3 res_4x bias"))
    with pytest.raises(netlist.LayoutError):
        mixer.coupler_devices(tmp_path, nets, {})


# WHOLE MIXER: LEF AND BLOCK PORTS
lef = load("lef")
blocks = load("mixer") and __import__("blocks")
import gdstk  # noqa: E402


def small_block(path, labels=("a", "b"), origin=(0.0, 0.0)):
    """A block with two TopMetal2 pins on its edges, Metal1 inside and a Metal3 track."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("block")
    ox, oy = origin
    cell.add(gdstk.rectangle((ox, oy), (ox + 20, oy + 10), layer=8))
    cell.add(gdstk.rectangle((ox + 2, oy + 4), (ox + 15, oy + 4.3), layer=30))
    cell.add(gdstk.rectangle((ox + 16.5, oy + 4), (ox + 17.5, oy + 4.3), layer=30))
    for index, name in enumerate(labels):
        x = ox + 4 * index
        for datatype in (0, 2):
            cell.add(gdstk.rectangle((x, oy + 7), (x + 3, oy + 10), layer=134, datatype=datatype))
        cell.add(gdstk.Label(name, (x + 1.5, oy + 8.5), layer=134, texttype=25))
    cell.add(gdstk.Label("track", (ox + 3, oy + 4.15), layer=30, texttype=25))
    library.write_gds(str(path))
    return path


def shapes_by_layer(text):
    """{layer: [bounding boxes]} of the POLYGON lines in a piece of LEF."""
    found, layer = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["POLYGON"]:
            numbers = [float(word) for word in words[1:-1]]
            xs, ys = numbers[::2], numbers[1::2]
            found.setdefault(layer, []).append((min(xs), min(ys), max(xs), max(ys)))
    return found


def test_lef_gives_size_pins_and_obstructions(tmp_path):
    gds = small_block(tmp_path / "block.gds")
    width, height, count = lef.write_lef(gds, "block", ["a", "b"], tmp_path / "block.lef")
    text = (tmp_path / "block.lef").read_text()
    assert (width, height, count) == (20, 10, 2)
    assert "CLASS BLOCK ;" in text and "SIZE 20 BY 10 ;" in text
    assert shapes_by_layer(text[text.index("PIN b"):text.index("END b")]) == {"TopMetal2": [(4, 7, 7, 10)]}
    obstruction = shapes_by_layer(text[text.index("  OBS"):])
    assert obstruction["Metal1"] == [(0, 0, 20, 10)]
    assert sorted(obstruction["Metal3"]) == [(2, 4, 15, 4.3), (16.5, 4, 17.5, 4.3)]
    assert "TopMetal2" not in obstruction   # the pins are the only TopMetal2


def test_lef_fails_on_a_port_without_pin_label(tmp_path):
    gds = small_block(tmp_path / "block.gds", labels=("a",))
    with pytest.raises(core.LayoutError, match="no pin label for b"):
        lef.write_lef(gds, "block", ["a", "b"], tmp_path / "block.lef")


def test_lef_fails_on_a_block_off_the_origin(tmp_path):
    gds = small_block(tmp_path / "block.gds", origin=(5.0, 0.0))
    with pytest.raises(core.LayoutError, match="not at the origin"):
        lef.write_lef(gds, "block", ["a", "b"], tmp_path / "block.lef")


def test_block_port_reader_fails_on_a_missing_port(tmp_path):
    block = blocks.Block(gdstk.Library(), small_block(tmp_path / "block.gds"), "block")
    assert block.port("track") == (3, 4.15, 30)
    with pytest.raises(core.LayoutError, match="port out_p of block is not labelled"):
        block.port("out_p")


def cuts_outside(cell, cut, metal, enclosure):
    """Centres of the cuts on layer cut that are not inside layer metal by enclosure um."""
    inner = gdstk.offset(cell.get_polygons(layer=metal[0], datatype=metal[1]), -enclosure)
    found = []
    for polygon in cell.get_polygons(layer=cut[0], datatype=cut[1]):
        if gdstk.boolean(polygon, inner, "not"):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((round((x0 + x1) / 2, 3), round((y0 + y1) / 2, 3)))
    return found


def test_supply_climb_keeps_each_topvia1_in_metal5():
    mixer = load("mixer")
    cell = gdstk.Cell("climb")
    mixer.supply_climb(cell, "vdd", 80.0, (100.0, 50.0))
    assert len(cell.get_polygons(layer=mixer.TOPVIA1[0], datatype=mixer.TOPVIA1[1])) == 25
    assert cuts_outside(cell, mixer.TOPVIA1, mixer.METAL5, 0.1) == []
    # the check sees a cut that leaves the Metal5, and one 0.05 um from its edge
    mixer.square(cell, mixer.TOPVIA1, 103.0, 50.0, 0.42)
    mixer.square(cell, mixer.TOPVIA1, 102.74, 50.5, 0.42)
    assert cuts_outside(cell, mixer.TOPVIA1, mixer.METAL5, 0.1) == [(103.0, 50.0), (102.74, 50.5)]


def test_block_exit_keeps_clear_of_other_metal(tmp_path):
    block = blocks.Block(gdstk.Library(), small_block(tmp_path / "block.gds"), "block")
    layer, x0, y0, x1, y1 = block.exit("track", "left")
    assert layer == 30 and x0 == pytest.approx(-1.0) and x1 == pytest.approx(3.0)
    assert (y0, y1) == (pytest.approx(4.0), pytest.approx(4.3))
    with pytest.raises(core.LayoutError, match="no clear exit for track to the right"):
        block.exit("track", "right")   # another net's Metal3 stands at x = 16.5


# CONTACT BARS
@pytest.mark.parametrize("box, count", [
    ((0.0, 0.0, 0.16, 0.16), 1),          # minimum contact
    ((0.07, -0.28, 2.93, -0.12), 8),      # head of a w=3u rsil
    ((0.0, 0.0, 0.16, 0.50), 2),          # bar along y
    ((0.0, 0.0, 0.16, 0.49), 1),
])
def test_contact_bar_rated_as_minimum_contacts(box, count):
    assert draw.contact_count(box) == count
