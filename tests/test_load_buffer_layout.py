import pytest

from layout_scripts import ROOT, load

buffer = load("load_buffer")
import draw  # noqa: E402
import netlist  # noqa: E402


def resistor(name, first, second, length="33.14u", count=10):
    """A load as the layout reads it: a chain of count rsil segments from first to second."""
    nodes = [first] + [f"{name}_{index}" for index in range(1, count)] + [second]
    lines = [f"{name}{index + 1} {nodes[index]} {nodes[index + 1]} vss rsil w=3u l={length} b=0" for index in range(count)]
    [item] = netlist.series_chains([netlist.device(line) for line in lines], [first, second])
    item["key"], item["nets"] = name, item["nodes"]
    return item


def test_placement_covers_the_netlist_exactly():
    ports, items = buffer.buffer_netlist(ROOT / "circuit" / "load_buffer.sp")
    assert ports == ["vdd", "out_p", "out_n", "if_p", "if_n", "bias_in", "off", "vss"]
    devices = {item["key"]: item for item in items}
    rows = draw.rows_of(buffer.PLACEMENT, devices)
    assert list(rows) == ["sinks", "followers", "loads"]


def test_device_missing_from_the_table_fails():
    items = {key: {"key": key} for key in buffer.PLACEMENT}
    items["xextra"] = {"key": "xextra"}
    with pytest.raises(netlist.LayoutError, match="xextra"):
        draw.rows_of(buffer.PLACEMENT, items)


def test_table_entry_missing_from_the_netlist_fails():
    items = {key: {"key": key} for key in buffer.PLACEMENT if key != "xmd"}
    with pytest.raises(netlist.LayoutError, match="xmd"):
        draw.rows_of(buffer.PLACEMENT, items)


def test_interdigitation_is_a_b_b_a():
    assert buffer.interdigitate(4) == [(0, 0), (1, 0), (1, 1), (0, 1), (0, 2), (1, 2), (1, 3), (0, 3)]


def test_folded_loads_alternate_and_share_a_centroid():
    order = buffer.fold(resistor("xrl_p", "supply", "out_p"), resistor("xrl_n", "supply", "out_n"))
    names = [item["key"].rstrip("0123456789") for item in order]
    assert len(order) == 20
    assert names[:4] == ["xrl_p", "xrl_n", "xrl_n", "xrl_p"]
    positions = {name: [index for index, other in enumerate(names) if other == name] for name in ("xrl_p", "xrl_n")}
    assert sum(positions["xrl_p"]) == sum(positions["xrl_n"])


def test_folded_loads_chain_in_series_end_to_end():
    order = buffer.fold(resistor("xrl_p", "supply", "out_p"), resistor("xrl_n", "supply", "out_n"))
    for name, end in (("xrl_p", "out_p"), ("xrl_n", "out_n")):
        chain = sorted((item for item in order if item["key"].rstrip("0123456789") == name),
                       key=lambda item: int(item["key"][len(name):]))
        assert [item["l"] for item in chain] == [pytest.approx(33.14)] * 10
        assert chain[0]["nets"][0] == "supply" and chain[-1]["nets"][0] == end
        for previous, item in zip(chain, chain[1:]):
            assert set(previous["nets"][:2]) & set(item["nets"][:2])
        bottoms = [item["nets"][0] for item in chain]
        assert bottoms[0] == "supply" and bottoms[-1] == end


def test_p_and_n_outputs_leave_at_opposite_ends():
    order = buffer.fold(resistor("xrl_p", "supply", "out_p"), resistor("xrl_n", "supply", "out_n"))
    assert "out_n" in order[1]["nets"] and "out_p" in order[-1]["nets"]


def test_unequal_loads_fail():
    with pytest.raises(netlist.LayoutError):
        buffer.fold(resistor("xrl_p", "supply", "out_p"), resistor("xrl_n", "supply", "out_n", "30u"))
    with pytest.raises(netlist.LayoutError):
        buffer.fold(resistor("xrl_p", "supply", "out_p"), resistor("xrl_n", "supply", "out_n", count=8))


def test_single_load_fails():
    item = netlist.device("xrl_n supply out_n vss rsil w=3u l=343u b=0")
    item["key"], item["nets"] = "xrl_n", item["nodes"]
    with pytest.raises(netlist.LayoutError, match="xrl_n"):
        buffer.fold(resistor("xrl_p", "supply", "out_p"), item)


def test_loads_of_the_schematic_are_chains_of_its_segments():
    _, items = buffer.buffer_netlist(ROOT / "circuit" / "load_buffer.sp")
    loads = {item["key"]: item for item in items if item["key"] in ("xrl_p", "xrl_n")}
    for name, end in (("xrl_p", "out_p"), ("xrl_n", "out_n")):
        assert loads[name]["nets"][:2] == ["load_supply", end]
        assert [member["name"] for member in loads[name]["members"]] == [f"{name}{index}" for index in range(1, 11)]


def test_terminal_split_covers_its_span():
    whole = draw.Terminal("vdd", -1, 0.0, 0.0, 10.0, 1)
    pieces = draw.split_terminal(whole, 4.0)
    assert len(pieces) == 3
    assert pieces[0].low == pytest.approx(0.0) and pieces[-1].high == pytest.approx(10.0)
    assert all(piece.net == "vdd" and piece.direction == -1 for piece in pieces)
    assert len(draw.split_terminal(draw.Terminal("vdd", -1, 0.0, 2.0, 2.0, 5), 4.0)) == 1
