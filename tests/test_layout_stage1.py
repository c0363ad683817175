import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / f"layout/{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


stage1 = load("stage1")
couplings = load("couplings")

DECK = """* a small cell
.subckt other a b
XMo a b b b sg13_lv_nmos w=1u l=0.13u
.ends other
.subckt cell in out vdd vss
* a comment
XMn out in vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; trailing comment
XMp out in vdd vdd sg13_lv_pmos
+ w=8u l=0.13u ng=4
XCc out vss cap_cmim w=5.72u l=5.662u
Cwire out vss 5f
.ends cell
"""

# A differential pair with its loads, a tail and a switch across the outputs.
PAIR = """.subckt pair inp inn outp outn vb vdd vss
XM1 outn inp tail vss sg13_lv_nmos w=8u l=0.5u ng=4
XM2 outp inn tail vss sg13_lv_nmos w=8u l=0.5u ng=4
XM3 outn vb vdd vdd sg13_lv_pmos w=4u l=0.5u
XM4 outp vb vdd vdd sg13_lv_pmos w=4u l=0.5u
XMt tail vb vss vss sg13_lv_nmos w=4u l=1u ng=2
XMs outp vb outn vss sg13_lv_nmos w=2u l=0.13u
.ends pair
"""


@pytest.fixture
def deck(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(DECK)
    return path


@pytest.fixture
def pair(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text(PAIR)
    return stage1.read_subckt(path, "pair")[1]


# NETLIST
def test_number_scales_units():
    assert stage1.number("5.72u") == pytest.approx(5.72e-6)
    assert stage1.number("50f") == pytest.approx(5e-14)
    assert stage1.number("3") == 3.0
    with pytest.raises(ValueError):
        stage1.number("wide")


def test_subckt_is_read_with_continuations_and_comments(deck):
    ports, devices, ideal = stage1.read_subckt(deck, "cell")
    assert ports == ["in", "out", "vdd", "vss"]
    assert [device.name for device in devices] == ["XMn", "XMp", "XCc"]
    pmos = devices[1]
    assert pmos.kind == "sg13_lv_pmos" and pmos.nets == ["out", "in", "vdd", "vdd"]
    assert pmos.params == {"w": "8u", "l": "0.13u", "ng": "4"}
    assert devices[0].params["ng"] == "2"
    assert ideal == ["Cwire"]


def test_missing_subckt_stops(deck):
    with pytest.raises(SystemExit, match="no subcircuit"):
        stage1.read_subckt(deck, "absent")


# PLACEMENT
def test_split_gives_equal_parts(deck):
    _, devices, _ = stage1.read_subckt(deck, "cell")
    table = stage1.parts(devices, {"XMp": 4, "XMn": 2})
    assert sorted(table) == ["XCc", "XMn.1", "XMn.2", "XMp.1", "XMp.2", "XMp.3", "XMp.4"]
    assert table["XMp.3"].params["w"] == "2u" and table["XMp.3"].params["ng"] == "1"
    assert table["XMn.2"].nets == ["out", "in", "vss", "vss"]


def test_fold_keeps_the_width_and_sets_the_fingers(deck):
    _, devices, _ = stage1.read_subckt(deck, "cell")
    table = stage1.parts(devices, {"XMn": 2}, {"XMn": 4})
    assert table["XMn.1"].params["w"] == "2u" and table["XMn.1"].params["ng"] == "2"
    with pytest.raises(SystemExit, match="only a MOS can be folded"):
        stage1.parts(devices, {}, {"XCc": 2})


def test_split_that_does_not_divide_stops(deck):
    _, devices, _ = stage1.read_subckt(deck, "cell")
    with pytest.raises(SystemExit, match="does not split"):
        stage1.parts(devices, {"XMp": 3})
    with pytest.raises(SystemExit, match="only a MOS"):
        stage1.parts(devices, {"XCc": 2})


def test_placement_must_name_every_device_once():
    devices = {"XMa": None, "XMb": None}
    stage1.check_placement("cell", devices, [{"kind": "nmos", "items": ["XMb", "XMa"]}])
    stage1.check_placement("cell", devices, [{"kind": "nmos", "left": ["XMa"]}], mirrored=["XMb"])
    with pytest.raises(SystemExit, match="not placed: XMb"):
        stage1.check_placement("cell", devices, [{"kind": "nmos", "items": ["XMa"]}])
    with pytest.raises(SystemExit, match="not in the schematic: XMc"):
        stage1.check_placement("cell", devices, [{"kind": "nmos", "items": ["XMa", "XMb", "XMc"]}])
    with pytest.raises(SystemExit, match="twice: XMa"):
        stage1.check_placement("cell", devices, [{"kind": "nmos", "items": ["XMa", "XMb"]},
                                                 {"kind": "pmos", "items": ["XMa"]}])


def test_array_and_block_names():
    row = {"kind": "array", "items": [{"array": ["D D D", "D XC1 D", "D D D"]}, {"array": ["D D D", "D XC2 D", "D D D"]}]}
    assert stage1.row_names(row) == ["XC1", "XC2"]
    row = {"kind": "cell", "left": ["block"], "centre": ["xcell"]}
    assert stage1.row_names(row, {"block": ["XMa", "XMb"]}) == ["XMa", "XMb", "xcell"]


def test_sizes_move_to_the_grid(capsys):
    assert stage1.on_grid("XCf1p", 5.662) == pytest.approx(5.66)
    assert "XCf1p drawn at 5.66 um" in capsys.readouterr().out
    assert stage1.on_grid("XCs1p", 5.72) == pytest.approx(5.72)
    assert capsys.readouterr().out == ""


# MIRROR
def test_mirror_pairs_nets_and_devices(pair):
    mirror = stage1.Mirror("inp/inn outp/outn")
    assert mirror.net("inp") == "inn" and mirror.net("outn") == "outp" and mirror.net("tail") == "tail"
    assert mirror.left == {"inp", "outp"}
    table = stage1.parts(pair, {"XM1": 2, "XM2": 2})
    assert stage1.mirror_device("XM3", table, mirror, {"XM3"}) == "XM4"
    assert stage1.mirror_device("XM1.1", table, mirror, {"XM1.1"}) == "XM2.2"
    # a switch across the pair mirrors itself with drain and source swapped
    table = stage1.parts(pair, {"XMs": 1})
    with pytest.raises(SystemExit, match="no device left"):
        stage1.mirror_device("XMt", table, mirror, {"XMt"})


def test_symmetric_placement_resolves_the_right_half(pair):
    table = stage1.parts(pair, {"XM1": 2, "XM2": 2, "XMt": 2})
    placement = {"pairs": "inp/inn outp/outn", "rows": [
        {"kind": "nmos", "left": ["XMt.1", "XM1.1", "XM2.1"], "centre": ["XMs"]},
        {"kind": "pmos", "left": ["XM3"]}]}
    _, mirror_of = stage1.resolve("pair", placement, table)
    assert mirror_of == {"XMt.1": "XMt.2", "XM1.1": "XM2.2", "XM2.1": "XM1.2", "XM3": "XM4"}
    placement["rows"][1]["left"] = ["XM3", "XM4"]
    with pytest.raises(SystemExit, match="no device left"):
        stage1.resolve("pair", placement, table)


def test_placement_matches_the_schematics():
    for name in stage1.ORDER:
        _, devices, _ = stage1.read_subckt(stage1.SPICE / f"{name}.spice", name)
        placement = stage1.PLACEMENT[name]
        table = stage1.parts(devices, placement.get("split", {}), placement.get("fold", {}))
        stage1.resolve(name, placement, table)


# CHANNELS
def lanes_of(terminals, pairs="outp/outn", shield=None, lower=True):
    channel = stage1.Channel()
    channel.terminals = [(stage1.Terminal(net, x, 0, 2, up=lower), lower) for net, x in terminals]
    channel.plan(stage1.Mirror(pairs), shield or {}, "vss", set())
    return channel


def test_a_pair_on_its_own_sides_shares_one_lane():
    channel = lanes_of([("outp", -3000), ("outp", -1000), ("outn", 1000), ("outn", 3000)])
    assert [group.kind for group in channel.groups] == ["shared"]
    assert [lane.parts for lane in channel.lanes] == [[("outp", "all"), ("outn", "all")]]


def test_an_interleaved_pair_crosses_over_at_the_axis():
    channel = lanes_of([("outp", -5000), ("outn", -3000), ("outn", 3000), ("outp", 5000)])
    group, = channel.groups
    assert group.kind == "crossed" and group.cross == 0
    assert [lane.parts for lane in channel.lanes] == [[("outp", "left"), ("outn", "right")], [("outn", "left"), ("outp", "right")]]
    low, high = channel.lanes
    assert channel.lane_of(channel.terminals[0][0]) is low and channel.lane_of(channel.terminals[3][0]) is high


def test_shields_surround_or_separate_a_pair():
    around = lanes_of([("outp", -3000), ("outn", 3000)], shield={"outp": "around"})
    assert [lane.parts[0] for lane in around.lanes] == [("vss", "shield"), ("outp", "all"), ("vss", "shield")]
    between = lanes_of([("outp", -5000), ("outn", -3000), ("outn", 3000), ("outp", 5000)], shield={"outp": "between"})
    assert [lane.parts[0][1] for lane in between.lanes] == ["left", "shield", "left"]


def test_drops_that_would_meet_order_the_lanes():
    channel = stage1.Channel()
    below = stage1.Terminal("a", 0, -500, 2, up=True)
    above = stage1.Terminal("b", 100, 5000, 2, up=False)
    channel.terminals = [(above, False), (below, True)]
    channel.plan(stage1.Mirror(), {}, "vss", set())
    channel.place(0)
    assert channel.lane_of(below).y < channel.lane_of(above).y


# COUPLINGS
EXTRACTED = """* tiny, extracted
.subckt tiny sump sumn outp outn vss
X0 sump bsp cap_cmim l=5.72u w=5.72u
C0 sump vss 2f
C1 sump sumn 0.5f
C2 sumn vss 1.5f
C3 outp sump 3e-15
C4 sumn outn 0.003p
C5 vss sump 0.5f
C6 outp outn 10f
C7 outp vss 2f
C8 outn vss 2f
.ends
"""


def write(tmp_path, text, name="tiny.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_capacitances_are_summed_by_net_pair(tmp_path):
    caps = couplings.read(write(tmp_path, EXTRACTED))
    assert caps[("sump", "vss")] == pytest.approx(2.5)
    assert caps[("outp", "sump")] == pytest.approx(3.0)
    ranked, total = couplings.couplings(caps, "sump")
    assert total == pytest.approx(6.0)
    assert ranked == [("outp", pytest.approx(3.0)), ("vss", pytest.approx(2.5)), ("sumn", pytest.approx(0.5))]


def test_the_worst_coupling_does_not_depend_on_the_order(tmp_path):
    lines = EXTRACTED.splitlines()
    body = [line for line in lines if line.startswith("C")]
    flipped = [f"{words[0]} {words[2]} {words[1]} {words[3]}" for words in (line.split() for line in body)]
    reordered = "\n".join(lines[:3] + list(reversed(flipped)) + lines[-1:]) + "\n"
    for text in (EXTRACTED, reordered):
        ranked, total = couplings.couplings(couplings.read(write(tmp_path, text)), "sump")
        assert ranked[0] == ("outp", pytest.approx(3.0)) and total == pytest.approx(6.0)


def test_report_gives_the_pair_difference(tmp_path):
    caps = couplings.read(write(tmp_path, EXTRACTED))
    text = couplings.report(caps, [["sump", "sumn"], ["outp", "outn"]], top=2)
    assert "sump            6.00  outp 3.00, vss 2.50" in text
    assert "sump/sumn                6.00     5.00    1.00" in text
    assert "outp/outn               15.00    15.00    0.00" in text


def test_units_of_the_netlist(tmp_path):
    assert couplings.farads("1.5f") == pytest.approx(1.5)
    assert couplings.farads("2e-15") == pytest.approx(2.0)
    assert couplings.farads("0.001p") == pytest.approx(1.0)
    assert couplings.farads("300a") == pytest.approx(0.3)
    for garbled in ("abc", "1.5q", "1meg", "."):
        with pytest.raises(ValueError):
            couplings.farads(garbled)


def test_a_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(SystemExit, match="no such netlist"):
        couplings.read(tmp_path / "absent.spice")
    with pytest.raises(SystemExit, match="not a capacitance"):
        couplings.read(write(tmp_path, EXTRACTED.replace("0.5f", "half")))
    with pytest.raises(SystemExit, match="two nets and a value"):
        couplings.read(write(tmp_path, EXTRACTED.replace("C7 outp vss 2f", "C7 outp")))
    with pytest.raises(SystemExit, match="no capacitors"):
        couplings.read(write(tmp_path, ".subckt empty a\nX0 a b cap_cmim l=1u w=1u\n.ends\n"))
    caps = couplings.read(write(tmp_path, EXTRACTED))
    with pytest.raises(SystemExit, match="not in the netlist: bsp"):
        couplings.report(caps, [["bsp", "bsn"]])


def test_main_prints_the_default_pairs_only_where_present(tmp_path, capsys):
    path = write(tmp_path, EXTRACTED)
    with pytest.raises(SystemExit, match="not in the netlist"):
        couplings.main([str(path)])
    caps = couplings.read(path)
    assert couplings.pairs(caps, ["sump/sumn"])[-1] == ["sump", "sumn"]
