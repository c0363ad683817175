import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import adc_measure as measure  # noqa: E402
import thresholds  # noqa: E402


# BEST CUT

def test_cut_lands_on_a_known_threshold():
    levels = np.linspace(-0.3, 0.3, 121)
    threshold, wrong, below, above = thresholds.best_cut(levels, (levels > 0.1).astype(int))
    assert wrong == 0
    assert below < 0.1 < above
    assert threshold == pytest.approx(0.1, abs=0.003)


def test_cut_of_a_negative_threshold_keeps_its_sign():
    levels = np.linspace(-0.3, 0.3, 121)
    threshold, *_ = thresholds.best_cut(levels, (levels > -0.15).astype(int))
    assert threshold == pytest.approx(-0.15, abs=0.003)


def test_cut_does_not_depend_on_the_order_of_the_levels():
    levels = np.array([0.21, -0.05, 0.12, 0.02, -0.2, 0.3, 0.08])
    decisions = (levels > 0.1).astype(int)
    forward = thresholds.best_cut(levels, decisions)
    backward = thresholds.best_cut(levels[::-1], decisions[::-1])
    assert forward == backward
    assert forward[0] == pytest.approx(0.10)


def test_one_wrong_decision_is_counted_and_does_not_move_the_cut():
    levels = np.linspace(-0.3, 0.3, 61)
    decisions = (levels > 0.0).astype(int)
    decisions[5] = 1
    threshold, wrong, *_ = thresholds.best_cut(levels, decisions)
    assert wrong == 1
    assert threshold == pytest.approx(0.0, abs=0.006)


def test_inverted_decisions_give_no_threshold():
    levels = np.linspace(-0.3, 0.3, 61)
    with pytest.raises(measure.MeasureError):
        thresholds.best_cut(levels, (levels < 0.0).astype(int))


@pytest.mark.parametrize("levels, decisions", [
    ([0.1, 0.2, 0.3], [1, 1, 1]),
    ([0.1, 0.2, 0.3], [0, 2, 1]),
    ([0.1, 0.2], [0, 1, 1]),
    ([0.1], [1]),
])
def test_unusable_decisions_fail(levels, decisions):
    with pytest.raises(measure.MeasureError):
        thresholds.best_cut(levels, decisions)


# IDEAL QUANTIZER

def test_ideal_codes_at_the_ends_and_the_middle():
    levels = [-0.7, -0.6, -0.6 + 0.01875 * 1.5, -0.001, 0.001, 0.59, 0.7]
    assert list(thresholds.ideal_codes(levels)) == [0, 0, 1, 31, 32, 63, 63]


# WHOLE SCRIPT

def test_missing_table_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "thresholds.py"), "--first", "16", "--cycles", "61"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 1
    assert "no such file" in done.stderr
