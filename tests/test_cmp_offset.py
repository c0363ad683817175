import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import cmp_offset  # noqa: E402

VDD = 1.2


# SYNTHETIC SEARCHES

def search_log(stage=0.150, flash=0.300, gain=1.0, shift=0.0, swing=VDD, steps=cmp_offset.STEPS,
               common=((0.5, 0.5),) * cmp_offset.STEPS, times=None):
    """The echo lines of a bisection against comparators that trip at the given held levels (V)."""
    bounds = {name: [(ideal - cmp_offset.SPAN_MV) / 1000, (ideal + cmp_offset.SPAN_MV) / 1000]
              for name, ideal in cmp_offset.IDEAL_MV.items()}
    thresholds = {"stage": stage, "flash": flash}
    lines = []
    for step in range(steps):
        row = []
        for name in ("stage", "flash"):
            searched = sum(bounds[name]) / 2
            held = gain * searched + shift
            decision = swing if held > thresholds[name] else -swing
            bounds[name][1 if decision > 0 else 0] = searched
            row += [searched, decision, held]
        strobe = cmp_offset.strobe(step)
        level_time, decision_time = times[step] if times else (strobe - 0.1, strobe + cmp_offset.READ_DECISION + 0.01)
        lines.append(f"cmp_step {step} " + " ".join(f"{value:.6g}" for value in row)
                     + f" {level_time * 1e-9:.6g} {decision_time * 1e-9:.6g}")
        lines.append(f"cmp_cm {step} {common[step][0]:.6g} {common[step][1]:.6g}")
    lines.append("cmp_bracket " + " ".join(f"{value:.6g}" for value in (*bounds["stage"], *bounds["flash"])))
    return "\n".join(lines) + "\n"


# READING THE SEARCH

def test_offsets_known_answer_and_sign():
    found = cmp_offset.offsets(search_log(stage=0.1625, flash=0.2790), VDD)
    resolution = 2 * cmp_offset.SPAN_MV / 2 ** cmp_offset.STEPS
    assert found["stage"] == pytest.approx(12.5, abs=resolution)
    assert found["flash"] == pytest.approx(-21.0, abs=resolution)


def test_offsets_use_the_held_level_not_the_searched_one():
    found = cmp_offset.offsets(search_log(stage=0.1600, flash=0.3100, gain=0.98, shift=0.012), VDD)
    resolution = 2 * cmp_offset.SPAN_MV / 2 ** cmp_offset.STEPS
    assert found["stage"] == pytest.approx(10.0, abs=resolution)
    assert found["flash"] == pytest.approx(10.0, abs=resolution)


@pytest.mark.parametrize("order", [((0.52, 0.47), (0.49, 0.51)), ((0.49, 0.51), (0.52, 0.47))])
def test_offsets_report_the_common_mode_of_the_last_strobe(order):
    common = (order[0],) * (cmp_offset.STEPS - 1) + (order[1],)
    found = cmp_offset.offsets(search_log(common=common), VDD)
    assert (found["stage_cm"], found["flash_cm"]) == pytest.approx((1000 * order[1][0], 1000 * order[1][1]))


def test_offsets_of_a_recorded_search():
    found = cmp_offset.offsets((CASES / "cmp_search_tt.log").read_text(), VDD)
    assert found["stage"] == pytest.approx(0.2925, abs=1e-3)
    assert found["flash"] == pytest.approx(2.2765, abs=1e-3)
    assert found["stage_cm"] == pytest.approx(506.821, abs=1e-2)


# FAILURES

def test_cut_search_fails():
    with pytest.raises(SystemExit):
        cmp_offset.offsets((CASES / "cmp_search_cut.log").read_text(), VDD)


def test_incomplete_search_fails():
    with pytest.raises(SystemExit):
        cmp_offset.offsets(search_log(steps=cmp_offset.STEPS - 1, common=((0.5, 0.5),) * (cmp_offset.STEPS - 1)), VDD)


def test_empty_log_fails():
    with pytest.raises(SystemExit):
        cmp_offset.offsets("", VDD)


def test_unresolved_latch_fails():
    with pytest.raises(SystemExit):
        cmp_offset.offsets(search_log(swing=0.2), VDD)


def test_simulator_error_fails():
    with pytest.raises(SystemExit):
        cmp_offset.offsets("Error: no such vector v(qstage)\n" + search_log(), VDD)


@pytest.mark.parametrize("stage, flash", [(0.31, 0.30), (0.15, 0.14)])
def test_threshold_outside_the_span_fails(stage, flash):
    with pytest.raises(SystemExit):
        cmp_offset.offsets(search_log(stage=stage, flash=flash), VDD)


def test_op_amp_that_does_not_hold_the_level_fails():
    with pytest.raises(SystemExit):
        cmp_offset.offsets(search_log(shift=0.03), VDD)


def test_decisions_that_disagree_fail():
    log = search_log(stage=0.1550)
    steps = log.splitlines()
    first = steps[0].split()
    first[3] = f"{-VDD:g}"  # low at 160 mV, 3 mV above the highs that follow
    first[4] = "0.160"
    steps[0] = " ".join(first)
    with pytest.raises(SystemExit):
        cmp_offset.offsets("\n".join(steps) + "\n", VDD)


@pytest.mark.parametrize("late", ["level", "decision"])
def test_reading_away_from_the_strobe_fails(late):
    times = [(cmp_offset.strobe(step) - 0.1, cmp_offset.strobe(step) + cmp_offset.READ_DECISION + 0.01)
             for step in range(cmp_offset.STEPS)]
    strobe = cmp_offset.strobe(3)
    times[3] = (strobe + 0.3, times[3][1]) if late == "level" else (times[3][0], strobe + 5.0)
    with pytest.raises(SystemExit):
        cmp_offset.offsets(search_log(times=times), VDD)


# DECK

def pulse(deck, name):
    found = re.search(rf"(?m)^{name} \S+ 0 PULSE\(0 \S+ ([\d.]+)n ([\d.]+)n ([\d.]+)n ([\d.]+)n ([\d.]+)n\)", deck)
    return [float(value) for value in found.groups()]


def test_other_strobe_falls_just_before_each_strobe():
    deck = cmp_offset.deck("header.spice", "cells.spice")
    delay, rise, fall, high, period = pulse(deck, "Vstrobe")
    other_delay, other_rise, other_fall, other_high, other_period = pulse(deck, "Vother")
    assert (delay, period, other_period) == (cmp_offset.FIRST_STROBE, cmp_offset.PERIOD, cmp_offset.PERIOD)
    other_low = other_delay + other_rise + other_high + other_fall
    assert delay - other_low == pytest.approx(0.5)
    assert other_delay + period - (delay + rise + high + fall) == pytest.approx(0.1)


def test_deck_reads_each_strobe_in_order():
    deck = cmp_offset.deck("header.spice", "cells.spice")
    assert f"repeat {cmp_offset.STEPS}" in deck
    first = float(re.search(r"(?m)^let read = ([\d.e+-]+)$", deck)[1]) * 1e9
    assert first == pytest.approx(cmp_offset.FIRST_STROBE - cmp_offset.READ_LEVEL)
    stop = float(re.search(r"(?m)^tran 1n ([\d.]+)n$", deck)[1])
    assert stop > cmp_offset.strobe(cmp_offset.STEPS - 1) + cmp_offset.READ_DECISION


# COMMAND

def test_command_without_its_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "cmp_offset.py")], cwd=tmp_path,
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0


def test_command_with_a_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(tmp_path / "absent.spice"),
                       SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_VDD="1.2")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "cmp_offset.py")], cwd=tmp_path,
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "missing" in done.stderr
