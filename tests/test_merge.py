import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("merge", ROOT / "layout/merge.py")
merge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge)

def devices(elements):
    return {element["name"]: element for element in elements if element["kind"] == "mos"}


def run(extracted, layout, out):
    return merge.main([str(extracted), "--layout", str(layout), "--out", str(out)])


@pytest.fixture
def pair():
    return merge.read(CASES / "merge_fingers.spice")


@pytest.fixture
def fresh(tmp_path):
    """The small case with a layout older than its extraction."""
    layout = tmp_path / "pair.gds"
    layout.write_bytes(b"")
    extracted = tmp_path / "pair.spice"
    shutil.copy(CASES / "merge_fingers.spice", extracted)
    os.utime(layout, (1_000_000, 1_000_000))
    os.utime(extracted, (1_000_060, 1_000_060))
    return extracted, layout


# MERGING
def test_fingers_of_one_device_become_one(pair):
    cell, ports, elements = pair
    merged = devices(merge.merge(elements))
    assert cell == "pair" and ports[0] == "inp"
    assert sorted(merged) == ["X0", "X2", "X5", "X6", "X7", "X8", "X9"]
    assert merged["X0"]["fingers"] == 3
    assert merged["X0"]["values"]["w"] == pytest.approx(15e-6)
    assert merged["X8"]["fingers"] == 1


def test_finger_drawn_the_other_way_round_keeps_its_junctions(pair):
    merged = devices(merge.merge(pair[2]))
    # X4 runs from tail to outp, the other way round from X2, with its larger junction on outp.
    assert merged["X2"]["values"]["ad"] == pytest.approx(2.65e-12)
    assert merged["X2"]["values"]["as"] == pytest.approx(1.9e-12)
    assert merged["X2"]["values"]["pd"] == pytest.approx(16.06e-6)
    assert merged["X2"]["values"]["ps"] == pytest.approx(10.76e-6)
    assert merged["X9"]["values"]["ad"] == pytest.approx(1.52e-12)
    assert merged["X9"]["values"]["as"] == pytest.approx(2.12e-12)


def test_other_length_or_other_drain_stays_apart(pair):
    merged = devices(merge.merge(pair[2]))
    assert merged["X5"]["length"] == pytest.approx(0.5e-6)
    assert merged["X6"]["length"] == pytest.approx(1e-6)
    assert merged["X5"]["terminals"][0] == "outn" and merged["X7"]["terminals"][0] == "outp"
    assert merged["X0"]["terminals"][1] == "inp" and merged["X2"]["terminals"][1] == "inn"


def test_width_and_wiring_kept(pair):
    elements = pair[2]
    before, after = merge.summary(elements), merge.summary(merge.merge(elements))
    assert before == (11, pytest.approx(43e-6), pytest.approx(6.375e-15))
    assert after == (7, pytest.approx(43e-6), pytest.approx(6.375e-15))


def test_written_netlist(fresh, tmp_path):
    extracted, layout = fresh
    out = tmp_path / "merged" / "pair.spice"
    assert run(extracted, layout, out) == 0
    text = out.read_text()
    assert "X0 outn inp tail vss sg13_lv_nmos w=15u l=0.5u ng=3 as=3.6p ad=2.85p ps=21.44u pd=16.14u pre_layout=0" in text
    assert "Cfr_" not in text
    assert "X11 outp outn cap_cmim l=5.72u w=5.72u" in text
    assert "X12 vb vdd vss rppd l=12u w=1u b=0" in text
    assert "Rfloat0 net_9_005_47_255 0 1e15" in text
    assert len(re.findall(r"^Cw\d", text, re.MULTILINE)) == 4
    cell, ports, elements = merge.read(out, merge.MERGED_TITLE)
    assert merge.summary(elements) == (7, pytest.approx(43e-6), pytest.approx(6.375e-15))


# The kit's own models: eight fingers apart against the merged device. The DC current is the
# same; the merged device's gate capacitance is the kit's for a drawn device of eight fingers,
# which counts the outer fringe at its two outer edges, so it is a little lower.
SIMULATED = """* FINGERS, extracted by Magic
.subckt FINGERS d g s b
{lines}
.ends FINGERS
"""
FINGER = "X{index} {drain} g {source} b {model} ad={area}p pd={perimeter}u as={area}p ps={perimeter}u w={width}u l=0.5u pre_layout=0"


@pytest.mark.parametrize("model, width, bias", [("sg13_lv_nmos", 5, 0.7), ("sg13_lv_pmos", 3, -0.7)])
def test_merged_device_simulates_as_its_fingers(tmp_path, model, width, bias):
    lines = [FINGER.format(index=index, drain="s" if index % 2 else "d", source="d" if index % 2 else "s", model=model,
                           area=round(0.34 * width, 4), perimeter=2 * width + 0.68, width=width) for index in range(8)]
    extracted = tmp_path / "fingers.spice"
    extracted.write_text(SIMULATED.format(lines="\n".join(lines)))
    layout = tmp_path / "fingers.gds"
    layout.write_bytes(b"")
    os.utime(layout, (1_000_000, 1_000_000))
    merged = tmp_path / "merged.spice"
    assert merge.main([str(extracted), "--layout", str(layout), "--out", str(merged)]) == 0
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
    (tmp_path / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in sorted((models / "osdi").glob("*.osdi"))))
    deck = [f".lib {models}/models/cornerMOSlv.lib mos_tt",
            SIMULATED.format(lines="\n".join(lines)).replace("* FINGERS, extracted by Magic", ""),
            merged.read_text().replace("FINGERS", "MERGED"),
            f"vg1 g1 0 dc {bias} ac 1", f"vd1 d1 0 dc {bias}", "xa d1 g1 0 0 FINGERS",
            f"vg2 g2 0 dc {bias} ac 1", f"vd2 d2 0 dc {bias}", "xb d2 g2 0 0 MERGED",
            ".control", "op", "print i(vd1) i(vd2)", "ac lin 1 1meg 1meg",
            "print imag(i(vg1)) imag(i(vg2))", ".endc", ".end"]
    (tmp_path / "deck.sp").write_text("* fingers against merged\n" + "\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    values = dict(re.findall(r"^(\S+) = (\S+)$", done.stdout, re.MULTILINE))
    assert {"i(vd1)", "i(vd2)", "imag(i(vg1))", "imag(i(vg2))"} <= values.keys(), done.stdout + done.stderr
    assert abs(float(values["i(vd1)"])) > 1e-4
    assert float(values["i(vd2)"]) == pytest.approx(float(values["i(vd1)"]), rel=1e-6)
    apart, merged_gate = float(values["imag(i(vg1))"]), float(values["imag(i(vg2))"])
    assert 0.8 * abs(apart) < abs(merged_gate) < abs(apart)


# REFUSALS
def refusal(capsys, extracted, layout, tmp_path):
    out = tmp_path / "out.spice"
    assert run(extracted, layout, out) != 0
    assert not out.exists()
    return capsys.readouterr().err


def test_extraction_older_than_its_layout_fails(fresh, tmp_path, capsys):
    extracted, layout = fresh
    os.utime(layout, (1_000_120, 1_000_120))
    assert "older than" in refusal(capsys, extracted, layout, tmp_path)


def test_garbled_line_fails(tmp_path, capsys):
    layout = tmp_path / "pair.gds"
    layout.write_bytes(b"")
    os.utime(layout, (1_000_000, 1_000_000))
    message = refusal(capsys, CASES / "merge_garbled.spice", layout, tmp_path)
    assert "merge_garbled.spice:12" in message and "0..76p" in message


def test_netlist_not_from_magic_fails(tmp_path, capsys):
    layout = tmp_path / "pair.gds"
    layout.write_bytes(b"")
    os.utime(layout, (1_000_000, 1_000_000))
    assert "not written by Magic" in refusal(capsys, CASES / "merge_project.spice", layout, tmp_path)


def test_own_output_fails(fresh, tmp_path, capsys):
    extracted, layout = fresh
    merged = tmp_path / "merged.spice"
    assert run(extracted, layout, merged) == 0
    capsys.readouterr()
    assert "not written by Magic" in refusal(capsys, merged, layout, tmp_path)


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace(".ends pair\n", ""), "cut short"),
    (lambda text: text.replace("Cw2 tail vss 1.5f", "Cw2 tail vss"), "cannot read 'Cw2 tail vss'"),
    (lambda text: text.replace("Cw3 inp outn 1.25e-16", "Q3 inp outn vss npn13G2"), "cannot read 'Q3"),
    (lambda text: text.replace(" w=1u l=0.13u", " l=0.13u"), "X8 has no w"),
    (lambda text: text.replace("w=3u l=1u", "w=3u l=1u ng=1.5"), "ng=1.5 is not a whole number"),
    (lambda text: text.replace("X8 outn vb outp vss", "X8 outn vb vss"), "with 3 terminals"),
], ids=["cut short", "capacitor without value", "unknown element", "no width", "half finger", "three terminals"])
def test_unreadable_netlist_fails(fresh, tmp_path, capsys, change, says):
    extracted, layout = fresh
    text = extracted.read_text()
    assert change(text) != text
    extracted.write_text(change(text))
    os.utime(extracted, (1_000_060, 1_000_060))
    assert says in refusal(capsys, extracted, layout, tmp_path)


def test_missing_extraction_fails(tmp_path, capsys):
    layout = tmp_path / "pair.gds"
    layout.write_bytes(b"")
    assert "does not exist" in refusal(capsys, tmp_path / "absent.spice", layout, tmp_path)


# BUILD
# From `make merged`: Magic's extraction of the op-amp against its merged netlist.
def test_merged_op_amp_from_the_build():
    extracted = merge.read(ROOT / "build/merged/magic/selpa_ota.spice")[2]
    merged = merge.read(ROOT / "build/merged/selpa_ota.spice", merge.MERGED_TITLE)[2]
    schematic = re.findall(r"^X\S+(?:\s+\S+){4}\s+sg13_lv_[np]mos\b", (ROOT / "spice/selpa_ota.spice").read_text(),
                           re.MULTILINE)
    count, width, wiring = merge.summary(extracted)
    assert count > 2 * len(schematic)
    assert merge.summary(merged) == (len(schematic), pytest.approx(width, rel=1e-9), pytest.approx(wiring, rel=1e-9))
    assert wiring > 100e-15
