import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import adc_measure as measure  # noqa: E402
import opamp_ac  # noqa: E402


# LOOP SHAPES

def two_pole(frequency, gain=1000.0, first=1e5, second=1e8):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def exact_unity(loop, low=1e3, high=1e12):
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    unity = math.sqrt(low * high)
    return 180 + math.degrees(np.angle(loop(unity))), unity


def leaky(frequency, corner=2e3, **shape):
    """A two-pole loop behind a high-pass, as the CM loop with its switches leaking at 85 C."""
    s = 1j * frequency
    return two_pole(frequency, **shape) * (s / corner) / (1 + s / corner)


def write_loop(path, frequency, gain):
    path.write_text("".join(f" {f:.8e} {g.real:.8e} {g.imag:.8e}\n" for f, g in zip(frequency, gain)))


FREQUENCY = np.logspace(3, 10, 141)


# PHASE MARGIN

@pytest.mark.parametrize("second", [3e7, 1e8, 3e8])
def test_phase_margin_of_two_poles(second):
    margin, unity = measure.phase_margin(FREQUENCY, two_pole(FREQUENCY, second=second))
    exact_margin, exact_frequency = exact_unity(lambda f: two_pole(f, second=second))
    assert margin == pytest.approx(exact_margin, abs=0.5)
    assert unity == pytest.approx(exact_frequency, rel=0.02)


def test_phase_margin_of_a_loop_that_starts_with_a_lead():
    gain = leaky(FREQUENCY, gain=5.0, first=1e6, second=1e8)
    assert 40 < np.degrees(np.angle(gain[0])) < 70
    margin, unity = measure.phase_margin(FREQUENCY, gain)
    exact_margin, exact_frequency = exact_unity(lambda f: leaky(f, gain=5.0, first=1e6, second=1e8))
    assert margin == pytest.approx(exact_margin, abs=0.5)
    assert unity == pytest.approx(exact_frequency, rel=0.02)


@pytest.mark.parametrize("phases", [(-150, -120), (-120, -150)])
def test_phase_margin_takes_the_worst_crossing(phases):
    # The gain falls through 1 at 10^(3 + 3*40/46) Hz, rises again and falls for good at
    # 10^(6.5 + 1.5*6/26) Hz, with a constant phase around each crossing.
    decibels = np.interp(np.log10(FREQUENCY), [3, 6, 6.5, 8, 10], [40, -6, 6, -20, -60])
    phase = np.where(FREQUENCY < 3e6, phases[0], phases[1])
    phase = np.where(FREQUENCY < 1e4, 0, phase)
    gain = 10 ** (decibels / 20) * np.exp(1j * np.radians(phase))
    margin, unity = measure.phase_margin(FREQUENCY, gain)
    assert margin == pytest.approx(180 + min(phases), abs=1e-6)
    first, second = 10 ** (3 + 3 * 40 / 46), 10 ** (6.5 + 1.5 * 6 / 26)
    assert unity == pytest.approx(first if phases[0] < phases[1] else second, rel=0.02)


def test_phase_margin_refuses_an_inverted_loop():
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(FREQUENCY, -two_pole(FREQUENCY))


def test_phase_margin_refuses_a_loop_that_never_falls_to_one():
    frequency = np.logspace(3, 6, 61)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, two_pole(frequency))


def test_phase_margin_refuses_a_loop_below_one_from_the_start():
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(FREQUENCY, two_pole(FREQUENCY, gain=0.5))


@pytest.mark.parametrize("case", ["garbled_loop.dat", "short_loop.dat", "absent.dat"])
def test_read_loop_refuses_bad_files(case):
    with pytest.raises(measure.MeasureError):
        measure.read_loop(CASES / case)


@pytest.mark.parametrize("order", [(3e7, 3e8), (3e8, 3e7)])
def test_margins_read_each_loop_file(tmp_path, order):
    for mode in ("dm", "cm"):
        for stage, second in zip(opamp_ac.STAGES, order):
            write_loop(tmp_path / f"loop_{mode}_{stage}.dat", FREQUENCY, two_pole(FREQUENCY, second=second))
    found = opamp_ac.margins(tmp_path)
    for stage, second in zip(opamp_ac.STAGES, order):
        assert found["dm", stage][0] == pytest.approx(exact_unity(lambda f: two_pole(f, second=second))[0], abs=0.5)


def test_margins_fail_on_a_missing_loop(tmp_path):
    for stage in opamp_ac.STAGES:
        write_loop(tmp_path / f"loop_dm_{stage}.dat", FREQUENCY, two_pole(FREQUENCY))
    with pytest.raises(measure.MeasureError):
        opamp_ac.margins(tmp_path)


# EXTRACTED WIRING

def test_spice_values():
    assert opamp_ac.spice_value("1.5f") == pytest.approx(1.5e-15)
    assert opamp_ac.spice_value("0.01p") == pytest.approx(1e-14)
    assert opamp_ac.spice_value("2e-15") == pytest.approx(2e-15)
    assert opamp_ac.spice_value("3meg") == pytest.approx(3e6)
    for word in ("3..5f", "1.2q", "oops", ""):
        with pytest.raises(measure.MeasureError):
            opamp_ac.spice_value(word)


def test_stage1_wiring_known_answer():
    added, whole = opamp_ac.stage1_wiring((CASES / "loop_stage1.spice").read_text())
    # selpa_mdac1: sump 5 + 1 (to outp) + 1 (to the op-amp inside), outp 1 (to sump) + 10 on a
    # continued line, sumn 4, outn 8; the MIM devices and the later definition are left out.
    assert whole["sump"] == pytest.approx(7e-15)
    assert whole["sumn"] == pytest.approx(4e-15)
    assert whole["outp"] == pytest.approx(11e-15)
    assert whole["outn"] == pytest.approx(8e-15)
    # less the op-amp's own 1 fF on inn (sump), 0.5 fF on inp (sumn), 3 fF on outp, and the
    # CMFB's 2 fF on outp
    assert added == pytest.approx({"sump": 6e-15, "sumn": 3.5e-15, "outp": 6e-15, "outn": 8e-15})


def test_stage1_wiring_leaves_out_merged_gate_fringe():
    text = (CASES / "loop_stage1.spice").read_text().replace("Cw1 outp vss 3f", "Cw1 outp vss 3f\nCfr_X1_d outp sump 2f")
    assert opamp_ac.stage1_wiring(text) == opamp_ac.stage1_wiring((CASES / "loop_stage1.spice").read_text())


@pytest.mark.parametrize("case", ["loop_garbled.spice", "loop_no_stage1.spice", "loop_no_summing_net.spice",
                                  "loop_unended.spice"])
def test_stage1_wiring_refuses_bad_netlists(case):
    with pytest.raises(measure.MeasureError):
        opamp_ac.wire_capacitance((CASES / case).read_text(), "selpa_mdac1", opamp_ac.WIRED_NETS)


def test_stage1_wiring_refuses_cells_that_hold_more_than_the_stage():
    text = (CASES / "loop_stage1.spice").read_text().replace("Cw1 outp vss 3f", "Cw1 outp vss 30f")
    with pytest.raises(measure.MeasureError):
        opamp_ac.stage1_wiring(text)


def test_internal_nets_leave_out_the_ports():
    nets = opamp_ac.internal_nets((CASES / "loop_stage1.spice").read_text(), "selpa_ota")
    assert nets == ["c1n", "c1p", "tail"]


# BIAS FROM THE TRANSIENT

def test_end_state_takes_the_last_row(tmp_path):
    path = tmp_path / "end.dat"
    path.write_text("time v(s1sump) time xs1ota.out1p\n"
                    " 1e-9 0.40 1e-9 0.70\n"
                    " 2e-9 0.52 2e-9 0.71\n")
    assert opamp_ac.end_state(path) == pytest.approx({"s1sump": 0.52, "xs1ota.out1p": 0.71})


@pytest.mark.parametrize("text", ["time v(a)\n 1e-9 0.4\n 2e-9 oops\n", "time v(a) v(a)\n 1e-9 0.4 0.4\n",
                                  "time v(a)\n 1e-9 0.4\n 2e-9\n", "time v(a)\n"])
def test_end_state_refuses_bad_files(tmp_path, text):
    path = tmp_path / "end.dat"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        opamp_ac.end_state(path)


def test_end_state_refuses_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        opamp_ac.end_state(tmp_path / "absent.dat")


def bias_log(values):
    return "".join(f"bias {stage} {name} {value}\n" for (stage, name), value in values.items())


@pytest.mark.parametrize("worst", [("s1", "vcmfb"), ("s2", "bonct")])
def test_op_difference_takes_the_worst_node(worst):
    transient = {stage: {name: 0.5 for name in opamp_ac.TARGETS[stage]} for stage in opamp_ac.STAGES}
    values = {(stage, name): 0.5 + 0.001 for stage in opamp_ac.STAGES for name in opamp_ac.COMPARED}
    values[worst] = 0.5 - 0.004
    bias = opamp_ac.levels(bias_log(values), "bias")
    difference, where = opamp_ac.op_difference(transient, bias)
    assert difference == pytest.approx(4.0)
    assert where == " ".join(worst)


def test_bias_beyond_ten_millivolts_fails():
    opamp_ac.check_bias(9.9, "s1 sump")
    for difference in (10.1, float("nan")):
        with pytest.raises(measure.MeasureError):
            opamp_ac.check_bias(difference, "s1 sump")


def test_levels_refuse_a_repeated_or_missing_node():
    with pytest.raises(measure.MeasureError):
        opamp_ac.levels("bias s1 sump 0.5\nbias s1 sump 0.6\n", "bias")
    with pytest.raises(measure.MeasureError):
        opamp_ac.check_levels(opamp_ac.levels("bias s1 sump 0.5\n", "bias"), {"s1": ["sump", "sumn"]}, "bias")


def test_copies_follow_the_charge_equations():
    targets = {stage: {"sump": 0.52, "sumn": 0.51, "outp": 0.50, "outn": 0.49, "vcmfb": 0.41, "bopct": 1.53,
                       "bopcb": 0.50, "bonct": 1.52, "boncb": 0.49} for stage in opamp_ac.STAGES}
    text = opamp_ac.copies("s1", targets)
    assert f"bs1sump xs1sump 0 v = 0.52 + {opamp_ac.FEEDBACK['s1']}*(v(s1outp) - 0.5)" in text
    assert "bs1bopct xs1bopct 0 v = 1.03 + v(xs1bop.cb)" in text
    assert "ls1vcmfb ys1vcmfb s1vcmfb 1e9" in text


def test_decks_hold_both_networks_and_start_from_the_transient():
    wires = {net: 0.0 for net in opamp_ac.WIRED_NETS}
    transient = opamp_ac.transient_deck("h.spice", "n.spice", wires, ["s1sump", "xs1ota.out1p"])
    assert "save v(s1sump) v(xs1ota.out1p)" in transient
    for stage in opamp_ac.STAGES:
        assert f"x{stage}ota {stage}sumn {stage}sump {stage}oap {stage}oan" in transient
    targets = {stage: {name: 0.5 for name in opamp_ac.TARGETS[stage]} for stage in opamp_ac.STAGES}
    ac = opamp_ac.ac_deck("h.spice", "n.spice", wires, targets, {"s1sump": 0.52, "vdd": 1.2, "phia": 1.2})
    assert ".nodeset v(s1sump)=0.52" in ac
    assert ".nodeset v(vdd)" not in ac and ".nodeset v(phia)" not in ac
    assert "vphia phia 0 {vdd}" in ac and "pulse" not in ac


# COMMAND

def test_command_fails_without_its_inputs(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "opamp_ac.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    environment.update(SIGNOFF_HEADER=str(tmp_path / "absent.spice"), SIGNOFF_NETLIST=str(CASES / "loop_stage1.spice"))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "opamp_ac.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0


# SUPPORT CELLS

def drawn_only():
    return "".join(f".subckt {cell} a b\nR1 a b 1k\n.ends {cell}\n" for cell in opamp_ac.DRAWN)


def test_support_cells_come_from_their_schematics(tmp_path):
    for cell in opamp_ac.CELLS:
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell} x\n.ends {cell}\n")
    text, support = opamp_ac.with_support(drawn_only() + ".subckt selpa_bias x\n.ends selpa_bias\n", tmp_path)
    assert "selpa_bias" not in support and "selpa_ota" not in support
    assert set(support) == set(opamp_ac.CELLS) - {"selpa_bias", "selpa_ota", "selpa_sccmfb"}
    assert text.count(".subckt selpa_ladder") == 1 and text.count(".subckt selpa_bias") == 1


def test_a_drawn_cell_is_never_taken_from_its_schematic(tmp_path):
    text = drawn_only().replace(".subckt selpa_ota", ".subckt selpa_other")
    with pytest.raises(measure.MeasureError, match="selpa_ota"):
        opamp_ac.with_support(text, tmp_path)


def test_a_missing_support_schematic_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        opamp_ac.with_support(drawn_only(), tmp_path)


# SIZES

@pytest.mark.parametrize("cell, sizes", [("selpa_mdac1", opamp_ac.STAGE_1), ("selpa_mdac", opamp_ac.STAGES_2_TO_4)])
def test_network_sizes_follow_the_mdac_schematics(cell, sizes):
    devices = {}
    for line in (ROOT / "spice" / f"{cell}.spice").read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0] in ("XCs1p", "XCf1p", "XMtpn", "XMtpp", "XMrsn", "XMrsp"):
            devices[words[0]] = " ".join(word for word in words if "=" in word)
    assert devices["XCs1p"] == sizes["unit"]
    assert devices["XCf1p"] == sizes["unit_f"]
    assert devices["XMtpn"] == sizes["sum_n"]
    assert devices["XMtpp"] == sizes["sum_p"]
    assert devices["XMrsn"] == sizes["reset_n"]
    assert devices["XMrsp"] == sizes["reset_p"]
