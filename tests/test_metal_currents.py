import copy
import json
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import metal_currents  # noqa: E402

CASE = ROOT / "tests" / "cases" / "metal_currents"
CELLS = ["core", "allquiet_mixer"]


def case(tmp_path, edit_record=None, edit_currents=None):
    """A copy of the case in tmp_path, with the core's record or the currents edited."""
    for cell in CELLS:
        shutil.copy(CASE / f"{cell}.metal.json", tmp_path)
    currents = json.loads((CASE / "currents.json").read_text())
    if edit_currents:
        edit_currents(currents)
    (tmp_path / "currents.json").write_text(json.dumps(currents))
    if edit_record:
        record = json.loads((CASE / "core.metal.json").read_text())
        edit_record(record)
        (tmp_path / "core.metal.json").write_text(json.dumps(record))
    return tmp_path


def run(folder, capsys, paths=None):
    code = metal_currents.main(["--records", str(folder), "--currents", str(folder / "currents.json"),
                                "--cells", *CELLS], paths=paths or {})
    return code, capsys.readouterr()


def rows(folder, paths=None):
    records = metal_currents.read_records(folder, CELLS)
    found, problems = metal_currents.rows_of(records, metal_currents.read_currents(folder / "currents.json"), paths or {})
    return {(row["cell"], row["net"]): row for row in found}, problems


# LIMITS
@pytest.mark.parametrize("layer, width, limit", [
    ("Metal1", 0.3, 0.36), ("Metal1", 2.0, 2.0), ("Metal3", 0.3, 0.6), ("Metal3", 2.0, 4.0),
    ("TopMetal1", 2.0, 30.0), ("Metal2", 0.2, 0.6), ("TopMetal2", 6.0, 96.0),
])
def test_strap_limit(layer, width, limit):
    assert metal_currents.strap_limit(layer, width) == pytest.approx(limit)


def test_cut_limits():
    assert metal_currents.cut_limit("Cont", 3) == pytest.approx(0.9)
    assert metal_currents.cut_limit("Via1", 2) == pytest.approx(0.8)
    assert metal_currents.cut_limit("TopVia1", 1) == pytest.approx(1.4)
    assert metal_currents.cut_limit("TopVia2", 2) == pytest.approx(20.0)


@pytest.mark.parametrize("call", [
    lambda: metal_currents.strap_limit("Metal1", 0.1),
    lambda: metal_currents.strap_limit("Poly", 1.0),
    lambda: metal_currents.cut_limit("Via1", 0),
    lambda: metal_currents.cut_limit("Via9", 1),
])
def test_limits_of_what_the_kit_does_not_allow_fail(call):
    with pytest.raises(metal_currents.MetalError):
        call()


# CURRENTS
def test_bound_is_the_larger_of_in_and_out():
    assert metal_currents.bound([1.0, -0.6, -0.4]) == pytest.approx(1.0)
    assert metal_currents.bound([-1.0, 0.3]) == pytest.approx(1.0)
    assert metal_currents.bound([0.3, -1.0]) == pytest.approx(1.0)
    assert metal_currents.bound([]) == 0.0


def test_case_within(tmp_path, capsys):
    folder = case(tmp_path)
    found, problems = rows(folder)
    assert problems == []

    # the largest state and corner of each net
    assert found[("core", "out_p")]["current"] == pytest.approx(0.45)
    assert found[("core", "out_p")]["corner"] == "fast_hot"
    assert found[("core", "out_n")]["current"] == pytest.approx(0.35)
    assert found[("core", "out_n")]["corner"] == "slow_cold"
    assert found[("core", "vss")]["current"] == pytest.approx(0.70)

    # a block's port at the top carries the sum over its devices
    assert found[("allquiet_mixer", "vss")]["strap"]["current"] == pytest.approx(0.70)
    assert found[("allquiet_mixer", "out_p")]["current"] == pytest.approx(0.45)

    # the strap nearest its limit: half a source's current on a narrow Metal1 bar
    strap = found[("core", "vss")]["strap"]
    assert (strap["layer"], strap["size"]) == ("Metal1", 0.26)
    assert strap["current"] == pytest.approx(0.225)
    assert found[("core", "out_p")]["contact"]["limit"] == pytest.approx(0.9)
    assert found[("core", "out_p")]["via"]["limit"] == pytest.approx(0.8)
    assert not any(row["over"] for row in found.values())

    code, output = run(folder, capsys)
    assert code == 0
    assert "over" not in output.out.split("verdict", 1)[1]


def test_worst_strap_in_either_order(tmp_path):
    def reverse(record):
        record["paths"].reverse()
    for name in ("forward", "backward"):
        (tmp_path / name).mkdir()
    forward, _ = rows(case(tmp_path / "forward"))
    backward, _ = rows(case(tmp_path / "backward", edit_record=reverse))
    for key in forward:
        assert forward[key]["strap"]["layer"] == backward[key]["strap"]["layer"]
        assert forward[key]["strap"]["current"] == pytest.approx(backward[key]["strap"]["current"])


def test_strap_over_its_limit(tmp_path, capsys):
    def more(currents):
        currents["fast_hot"]["rest"]["xcore.xpair.xm_p"] = {"d": 0.7e-3, "s": -0.7e-3}
    folder = case(tmp_path, edit_currents=more)
    found, _ = rows(folder)
    assert found[("core", "out_p")]["over"]
    assert found[("core", "out_p")]["strap"]["current"] == pytest.approx(0.7)
    assert not found[("core", "out_n")]["over"]
    code, output = run(folder, capsys)
    assert code == 1
    assert "core out_p" in output.err


def test_cut_array_over_its_limit(tmp_path, capsys):
    def fewer(record):
        record["paths"][1]["cuts"]["Via1"] = 1
    folder = case(tmp_path, edit_record=fewer)
    found, _ = rows(folder)
    assert found[("core", "out_p")]["via"]["limit"] == pytest.approx(0.4)
    assert found[("core", "out_p")]["over"]
    assert run(folder, capsys)[0] == 1


def test_net_without_current_fails(tmp_path, capsys):
    def lose(currents):
        del currents["slow_cold"]["running"]["xcore.xpair.xm_n"]
    code, output = run(case(tmp_path, edit_currents=lose), capsys)
    assert code == 2
    assert "no current" in output.err and "xcore.xpair.xm_n" in output.err


def test_net_without_strap_fails(tmp_path, capsys):
    def strip(record):
        record["paths"] = [entry for entry in record["paths"] if entry["net"] != "out_n"]
    code, output = run(case(tmp_path, edit_record=strip), capsys)
    assert code == 2
    assert "core out_n: no recorded strap" in output.err


def test_listed_net_without_strap_fails(tmp_path, capsys):
    code, output = run(case(tmp_path), capsys, paths={"core": ["vdd"]})
    assert code == 2
    assert "core vdd: no recorded strap" in output.err


def test_missing_record_fails(tmp_path, capsys):
    folder = case(tmp_path)
    (folder / "core.metal.json").unlink()
    code, output = run(folder, capsys)
    assert code == 2
    assert "no metal record" in output.err


@pytest.mark.parametrize("edit", [
    lambda record: record.pop("paths"),
    lambda record: record["paths"][0].update(straps={"Metal2": "wide"}),
    lambda record: record["paths"][0].update(cuts={"Via1": 1.5}),
    lambda record: record["paths"][0].update(carries=[["xpair.xm_n", "d", 2.0]]),
    lambda record: record["devices"].update({"xpair.xm_p": ["out_p", "vss"]}),
    lambda record: record.update(cell="reference"),
])
def test_garbled_record_fails(tmp_path, capsys, edit):
    code, output = run(case(tmp_path, edit_record=edit), capsys)
    assert code == 2


def test_unreadable_record_fails(tmp_path, capsys):
    folder = case(tmp_path)
    (folder / "core.metal.json").write_text('{"cell": "core", "devices": ')
    assert run(folder, capsys)[0] == 2


def test_garbled_currents_fail(tmp_path, capsys):
    def garble(currents):
        currents["typical"]["rest"]["xcore.xpair.xm_p"]["d"] = "n/a"
    assert run(case(tmp_path, edit_currents=garble), capsys)[0] == 2

    def drop(currents):
        del currents["fast_hot"]
    assert run(case(tmp_path, edit_currents=drop), capsys)[0] == 2


# DOCUMENT
def test_section_replaces_its_earlier_copy(tmp_path):
    doc = tmp_path / "layout.rst"
    doc.write_text("Layout\n======\n\nText.\n")
    metal_currents.write_section(doc, f"{metal_currents.BEGIN}\nfirst\n{metal_currents.END}\n")
    metal_currents.write_section(doc, f"{metal_currents.BEGIN}\nsecond\n{metal_currents.END}\n")
    text = doc.read_text()
    assert text.startswith("Layout\n======\n\nText.\n")
    assert "second" in text and "first" not in text
    assert text.count(metal_currents.BEGIN) == 1


def test_broken_markers_fail(tmp_path):
    doc = tmp_path / "layout.rst"
    doc.write_text(f"{metal_currents.END}\n{metal_currents.BEGIN}\n")
    with pytest.raises(metal_currents.MetalError):
        metal_currents.write_section(doc, f"{metal_currents.BEGIN}\nnew\n{metal_currents.END}\n")


# PROBES
def test_probes_on_drain_source_and_rsil_ends():
    text = (".subckt pair out vss gate\n"
            "xm out gate vss vss sg13_lv_nmos w=2u l=0.13u ng=2   ; a comment\n"
            "xr out vss vss rsil w=0.5u l=10u b=0\n"
            "xc out vss cap_cmim w=5u l=5u\n"
            ".ends pair\n")
    netlist, probes = metal_currents.probed(text)
    assert [(probe[2], probe[3]) for probe in probes] == [("xm", "d"), ("xm", "s"), ("xr", "1"), ("xr", "2")]
    lines = netlist.splitlines()
    assert "vmc_xm_d out mc_xm_d 0" in lines
    assert "vmc_xm_s vss mc_xm_s 0" in lines
    assert "xm mc_xm_d gate mc_xm_s vss sg13_lv_nmos w=2u l=0.13u ng=2" in lines
    assert "xr mc_xr_1 mc_xr_2 vss rsil w=0.5u l=10u b=0" in lines
    assert "xc out vss cap_cmim w=5u l=5u" in lines


def test_missing_printed_current_fails():
    log = "i(v.xdut.vmc_xm_d) = 1.0e-3\n"
    names = [("v.xdut.vmc_xm_d", "xm", "d"), ("v.xdut.vmc_xm_s", "xm", "s")]
    with pytest.raises(metal_currents.MetalError):
        metal_currents.read_values(log, names, lambda vector: f"i({vector})")
    found = metal_currents.read_values(log + "i(v.xdut.vmc_xm_s) = -1.0e-3\n", names, lambda vector: f"i({vector})")
    assert found == {"xm": {"d": 1.0e-3, "s": -1.0e-3}}


# RECORD
def record_module():
    sys.path.insert(0, str(ROOT / "layout"))
    import draw
    return draw


def test_record_keeps_the_narrowest_strap_and_smallest_array(tmp_path):
    draw = record_module()
    record = draw.MetalRecord()
    carries = [("xm", "d", 0.5)]
    for width in (0.8, 0.3, 0.5):
        record.strap("out", draw.METAL2, width, carries)
    for count in (4, 2, 9):
        record.cuts("out", draw.VIA1, count, carries)
    record.strap("out", draw.METAL3, 1.2)
    record.strap("gate", draw.METAL2, 0.3, [])   # no DC, nothing recorded
    record.write(tmp_path / "cell.metal.json", "cell")
    written = json.loads((tmp_path / "cell.metal.json").read_text())
    paths = {json.dumps(entry["carries"]): entry for entry in written["paths"]}
    assert paths[json.dumps([["xm", "d", 0.5]])]["straps"] == {"Metal2": 0.3}
    assert paths[json.dumps([["xm", "d", 0.5]])]["cuts"] == {"Via1": 2}
    assert paths["null"]["straps"] == {"Metal3": 1.2}
    assert {entry["net"] for entry in written["paths"]} == {"out"}
    with pytest.raises(draw.LayoutError):
        record.strap(None, draw.METAL3, 0.3)


def test_split_stubs_share_the_terminal_current():
    draw = record_module()
    whole = draw.Terminal("vdd", -1, 0.0, 0.0, 4.5, 1, [("xm", "s", 0.5)], (draw.METAL1, 0.26))
    pieces = draw.split_terminal(whole, 1.0)
    assert len(pieces) == 5
    assert sum(piece.carries[0][2] for piece in pieces) == pytest.approx(0.5)
    assert all(piece.bar == (draw.METAL1, 0.26) for piece in pieces)
