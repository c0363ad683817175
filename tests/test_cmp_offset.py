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
NAMES = ("stage", "flash")
RESOLUTION = 2 * cmp_offset.SPAN_MV / 2 ** cmp_offset.STEPS


# SYNTHETIC SEARCHES

def step_times(name, step):
    """Level read, sampling instant, strobe and decision read (ns) as the clock generator gives them at tt."""
    edge = cmp_offset.level_edge(name, step)
    return edge - 0.96, edge + 0.8, edge + 1.15, edge - 1 + cmp_offset.DECIDE + 0.05


def search_log(stage=0.150, flash=0.300, gain=1.0, shift=0.0, swing=VDD, steps=cmp_offset.STEPS,
               common=None, times=None):
    """The echo lines of a bisection against comparators that trip at the given held levels (V).

    common maps a network to its output CM at each step, and times to its four times at each step."""
    bounds = {name: [(ideal - cmp_offset.SPAN_MV) / 1000, (ideal + cmp_offset.SPAN_MV) / 1000]
              for name, ideal in cmp_offset.IDEAL_MV.items()}
    thresholds = {"stage": stage, "flash": flash}
    lines = []
    for step in range(steps):
        for name in NAMES:
            searched = sum(bounds[name]) / 2
            held = gain * searched + shift
            decision = swing if held > thresholds[name] else -swing
            bounds[name][1 if decision > 0 else 0] = searched
            instants = times[name][step] if times else step_times(name, step)
            level = common[name][step] if common else 0.498
            lines.append(f"cmp_{name} {step} {searched:.6g} {decision:.6g} {held:.6g} "
                         + " ".join(f"{1e-9 * instant:.6g}" for instant in instants) + f" {level:.6g}")
    lines.append("cmp_bracket " + " ".join(f"{value:.6g}" for value in (*bounds["stage"], *bounds["flash"])))
    return "\n".join(lines) + "\n"


def normal_times():
    return {name: [step_times(name, step) for step in range(cmp_offset.STEPS)] for name in NAMES}


# READING THE SEARCH

def test_offsets_known_answer_and_sign():
    found = cmp_offset.offsets(search_log(stage=0.1625, flash=0.2790), VDD)
    assert found["stage"] == pytest.approx(12.5, abs=RESOLUTION)
    assert found["flash"] == pytest.approx(-21.0, abs=RESOLUTION)


def test_offsets_use_the_held_level_not_the_searched_one():
    found = cmp_offset.offsets(search_log(stage=0.1600, flash=0.3100, gain=0.98, shift=0.012), VDD)
    assert found["stage"] == pytest.approx(10.0, abs=RESOLUTION)
    assert found["flash"] == pytest.approx(10.0, abs=RESOLUTION)


@pytest.mark.parametrize("order", [((0.51, 0.488), (0.494, 0.507)), ((0.494, 0.507), (0.51, 0.488))])
def test_offsets_report_the_common_mode_of_the_last_strobe(order):
    steps = cmp_offset.STEPS
    common = {name: [order[0][index]] * (steps - 1) + [order[1][index]] for index, name in enumerate(NAMES)}
    found = cmp_offset.offsets(search_log(common=common), VDD)
    assert (found["stage_cm"], found["flash_cm"]) == pytest.approx((1000 * order[1][0], 1000 * order[1][1]))


def test_offsets_of_a_recorded_search():
    # Regenerated from a real run: signoff sim at tt, nominal seed, on the clock generator whose
    # strobes rise as the phases fall, so the released op-amps move both thresholds out.
    found = cmp_offset.offsets((CASES / "cmp_search_tt.log").read_text(), VDD)
    assert found["stage"] == pytest.approx(31.7365, abs=1e-3)
    assert found["flash"] == pytest.approx(147.697, abs=1e-3)
    assert found["stage_cm"] == pytest.approx(501.74, abs=1e-2)
    assert found["flash_cm"] == pytest.approx(500.31, abs=1e-2)


def test_recorded_search_beyond_its_span_fails():
    # A real run at tt on the clock generator of commit 07d90ee, from the search's first form of
    # seven steps over +-150 mV, in which the flash decided low up to 449 mV. The search now takes
    # eight steps over +-300 mV, so this log must fail too, as an incomplete search.
    with pytest.raises(SystemExit):
        cmp_offset.offsets((CASES / "cmp_search_beyond.log").read_text(), VDD)


# FAILURES

def test_cut_search_fails():
    # The tt log cut after step 3.
    with pytest.raises(SystemExit):
        cmp_offset.offsets((CASES / "cmp_search_cut.log").read_text(), VDD)


@pytest.mark.parametrize("name", NAMES)
def test_incomplete_search_fails(name):
    lines = search_log().splitlines()
    last = max(index for index, line in enumerate(lines) if line.startswith(f"cmp_{name} "))
    with pytest.raises(SystemExit):
        cmp_offset.offsets("\n".join(lines[:last] + lines[last + 1:]) + "\n", VDD)


def test_empty_log_fails():
    with pytest.raises(SystemExit):
        cmp_offset.offsets("", VDD)


def test_unresolved_latch_fails():
    with pytest.raises(SystemExit):
        cmp_offset.offsets(search_log(swing=0.2), VDD)


def test_simulator_error_fails():
    with pytest.raises(SystemExit):
        cmp_offset.offsets("Error: no such vector v(qstage)\n" + search_log(), VDD)


@pytest.mark.parametrize("stage, flash", [(0.46, 0.30), (0.15, 0.61), (-0.16, 0.30), (0.15, -0.01)])
def test_threshold_outside_the_span_fails(stage, flash):
    with pytest.raises(SystemExit):
        cmp_offset.offsets(search_log(stage=stage, flash=flash), VDD)


def test_op_amp_that_does_not_hold_the_level_fails():
    with pytest.raises(SystemExit):
        cmp_offset.offsets(search_log(shift=0.03), VDD)


def test_decisions_that_disagree_fail():
    lines = search_log(stage=0.1550).splitlines()
    first = lines[0].split()
    assert first[0] == "cmp_stage"
    first[3] = f"{-VDD:g}"  # low at 160 mV, 3 mV above the highs that follow
    first[4] = "0.160"
    lines[0] = " ".join(first)
    with pytest.raises(SystemExit):
        cmp_offset.offsets("\n".join(lines) + "\n", VDD)


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("level", [0.475, 0.526])
def test_output_common_mode_away_from_vcm_fails(name, level):
    common = {other: [0.5] * cmp_offset.STEPS for other in NAMES}
    common[name][2] = level
    with pytest.raises(SystemExit):
        cmp_offset.offsets(search_log(common=common), VDD)


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("change", ["level early", "level late", "decision early", "decision late"])
def test_reading_away_from_the_clock_edge_fails(name, change):
    times = normal_times()
    level, sampled, strobed, decision = times[name][3]
    shift = {"level early": (-0.3, 0), "level late": (1.2, 0), "decision early": (0, -1.0), "decision late": (0, 5.0)}[change]
    times[name][3] = (level + shift[0], sampled, strobed, decision + shift[1])
    with pytest.raises(SystemExit):
        cmp_offset.offsets(search_log(times=times), VDD)


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("order", ["sampled before the read", "strobe before sampling", "decision read too soon"])
def test_strobe_out_of_order_fails(name, order):
    times = normal_times()
    level, sampled, strobed, decision = times[name][4]
    times[name][4] = {"sampled before the read": (level, level - 0.1, strobed, decision),
                      "strobe before sampling": (level, sampled, sampled - 0.2, decision),
                      "decision read too soon": (level, sampled, decision - 1.0, decision)}[order]
    with pytest.raises(SystemExit):
        cmp_offset.offsets(search_log(times=times), VDD)


# DECK

@pytest.fixture
def deck(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt selpa_sacmp inp inn refp refn clk q qb vdd vss\n.ends\n"
                       ".SUBCKT selpa_clkgen clk pd phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb stb1 stb2 vdd vss\n.ends\n")
    return cmp_offset.deck("header.spice", netlist)


def test_clock_is_the_converter_benches_clock(deck):
    found = re.search(r"(?m)^Vclk clk_source 0 PULSE\(0 \{vdd\} ([\d.]+)n ([\d.]+)n ([\d.]+)n ([\d.]+)n ([\d.]+)n\)$", deck)
    delay, rise, fall, high, period = (float(value) for value in found.groups())
    assert (delay, rise, fall, period) == (cmp_offset.FIRST_EDGE, 0.2, 0.2, 50.0)
    assert high + (rise + fall) / 2 == pytest.approx(25.0)
    assert re.search(r"(?m)^Rclk clk_source clk 50$", deck)
    assert re.search(r"(?m)^Xclk clk pd phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb stb1 stb2 vdd vss selpa_clkgen$", deck)


def test_each_network_runs_on_its_converter_phases(deck):
    # Stage 1 samples in phi1 and amplifies in phi2, stage 4 the other way round (port order of
    # selpa_mdac: ... h l phis phisb phise phiseb phia phiab ...).
    assert re.search(r"(?m)^Xs1 vinp vinn o1p o1n vss vdd phi1 phi1b phi1e phi1eb phi2 phi2b ", deck)
    assert re.search(r"(?m)^Xs4 o3p o3n o4p o4n vss vdd phi2 phi2b phi2e phi2eb phi1 phi1b ", deck)
    assert re.search(r"(?m)^Xstageh o1p o1n r575 r425 stb2 qstage qstageb ", deck)
    assert re.search(r"(?m)^Xflash2 o4p o4n r650 r350 stb1 qflash qflashb ", deck)
    assert "v(phi2e) gt half" in deck and "v(stb2) lt half" in deck
    assert "v(phi1e) gt half" in deck and "v(stb1) lt half" in deck


def test_deck_reads_each_level_at_its_clock_edge(deck):
    assert f"repeat {cmp_offset.STEPS}" in deck
    first = float(re.search(r"(?m)^let read = ([\d.e+-]+)$", deck)[1]) * 1e9
    assert first == pytest.approx(cmp_offset.level_edge("stage", 0) - cmp_offset.READ_LATE)
    assert cmp_offset.level_edge("flash", 2) - cmp_offset.level_edge("stage", 2) == pytest.approx(25.0)
    assert cmp_offset.level_edge("stage", 3) - cmp_offset.level_edge("stage", 2) == pytest.approx(50.0)
    stop = float(re.search(r"(?m)^tran 1n ([\d.]+)n$", deck)[1])
    assert stop > cmp_offset.level_edge("flash", cmp_offset.STEPS - 1) + cmp_offset.DECIDE


def test_schematics_fill_in_only_the_missing_cells():
    included = cmp_offset.schematics(".subckt selpa_clkgen clk pd\n.ends\n.SUBCKT SELPA_BOOTSW in out\n.ends\n")
    names = re.findall(r"(?m)^\.include \S+/spice/(\w+)\.spice$", included)
    assert names == ["selpa_subdac", "selpa_mdac1", "selpa_mdac"]
    assert len(re.findall(r"(?m)^\.include ", cmp_offset.schematics(""))) == len(cmp_offset.SCHEMATICS) + 1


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
