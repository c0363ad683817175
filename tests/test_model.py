import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import adc_measure as measure  # noqa: E402
import model_blocks  # noqa: E402
import model_run  # noqa: E402
import ramp  # noqa: E402

IDEAL = CASES / "model_ideal.params"
LSB = 0.01875


def ideal_code(volts):
    return min(63, max(0, math.floor((volts + 0.6) / LSB)))


def parameters_with(path, **changes):
    lines = []
    for line in IDEAL.read_text().splitlines():
        words = line.split()
        if words and words[0] in changes:
            line = f"{words[0]} {changes.pop(words[0])}"
        lines.append(line)
    assert not changes
    path.write_text("\n".join(lines) + "\n")
    return path


# MODEL IN ICARUS

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_ideal_parameters_give_ideal_codes_at_every_transition(tmp_path):
    samples = []
    for code in range(1, 64):
        edge = -0.6 + code * LSB
        samples += [edge - 20e-6, edge + 20e-6]
    samples += [-0.7, 0.7]
    codes = model_run.model_codes(IDEAL, samples, tmp_path)
    assert codes == [ideal_code(value) for value in samples[:-2]] + [0, 63]


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_stage1_gain_error_shows_in_its_own_region_only(tmp_path):
    # 2 % more gain in the middle region moves codes there by 0.02 v / LSB: at +-130 mV by
    # 0.14 LSB, across the transitions of codes 39 and 25. Outside it nothing moves.
    gained = parameters_with(tmp_path / "gained.params", stage1_gain_zero=2.04)
    samples = [0.130, -0.130, 0.310, -0.310, 0.100]
    assert [ideal_code(value) for value in samples] == [38, 25, 48, 15, 37]
    assert model_run.model_codes(gained, samples, tmp_path) == [39, 24, 48, 15, 37]


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_stage4_takes_its_own_set_and_stage3_the_mdac_set(tmp_path):
    # 2 % more gain in stage 4's middle region puts its residue at +-0.3036 V for +-18.6 mV at the
    # input (stage-4 input +-0.1488 V), across the outer flash thresholds. The same error in the
    # MDAC set moves +-36.5 mV: stage 3 then gives +0.3038 V, above its upper threshold.
    samples = [0.0186, -0.0186, 0.0365, -0.0365]
    assert [ideal_code(value) for value in samples] == [32, 31, 33, 30]
    stage4 = parameters_with(tmp_path / "stage4.params", stage4_gain_zero=2.04)
    assert model_run.model_codes(stage4, samples, tmp_path) == [33, 30, 33, 30]
    mdac = parameters_with(tmp_path / "mdac.params", mdac_gain_zero=2.04)
    assert model_run.model_codes(mdac, samples, tmp_path) == [33, 30, 34, 29]


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_comparator_offset_moves_the_decision_not_the_code(tmp_path):
    # Within the redundancy a threshold 50 mV off changes D1 but the code stays ideal.
    shifted = parameters_with(tmp_path / "shifted.params", stage_offset_high=0.05)
    samples = [0.16, 0.19, 0.21]
    assert model_run.model_codes(shifted, samples, tmp_path) == [ideal_code(value) for value in samples]


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
@pytest.mark.parametrize("damage", ["missing", "missing stage 4", "garbled", "unknown", "twice", "absent"])
def test_bad_parameter_file_stops_the_model(tmp_path, damage):
    text = IDEAL.read_text()
    path = tmp_path / "bad.params"
    if damage == "missing":
        path.write_text(text.replace("mdac_settle 0\n", ""))
    elif damage == "missing stage 4":
        path.write_text(text.replace("stage4_offset_plus 0\n", ""))
    elif damage == "garbled":
        path.write_text(text.replace("mdac_settle 0\n", "mdac_settle 0.1x\n"))
    elif damage == "unknown":
        path.write_text(text + "stage5_gain 2\n")
    elif damage == "twice":
        path.write_text(text + "stage1_gain_plus 2\n")
    with pytest.raises(measure.MeasureError):
        model_run.model_codes(path, [0.0, 0.1], tmp_path)


def test_read_codes_rejects_a_short_or_garbled_file(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("1\n2\n")
    assert model_run.read_codes(path, 2) == [1, 2]
    with pytest.raises(measure.MeasureError):
        model_run.read_codes(path, 3)
    path.write_text("1\n64\n")
    with pytest.raises(measure.MeasureError):
        model_run.read_codes(path, 2)
    path.write_text("1\nx\n")
    with pytest.raises(measure.MeasureError):
        model_run.read_codes(path, 2)
    with pytest.raises(measure.MeasureError):
        model_run.read_codes(tmp_path / "absent.txt", 2)


# PARAMETERS FROM THE BLOCK RUNS

def block_log(gain1, offset1, settle1, gain2, offset2, settle2, gain4=None, offset4=None, settle4=0.0):
    """Echo lines of a stage run whose stages follow the model's equations exactly.

    Stage 4 is fed 2 mV below stage 1's ideal residue, as a source that is not stage 1."""
    def stage(volts, decision, gain, offset, settle):
        return (1 - settle) * (gain[decision] * (volts - decision * 0.3) + offset[decision])

    gain4, offset4 = gain4 or gain2, offset4 or offset2
    values = {}
    for k, (volts, first, second) in enumerate(model_blocks.SEQUENCE, model_blocks.FIRST):
        values[f"vi{k}"] = volts
        values[f"vo{k}"] = stage(volts, first, gain1, offset1, settle1)
        values[f"vq{k}"] = stage(values[f"vo{k}"], second, gain2, offset2, settle2)
        values[f"vx{k}"] = 2 * (volts - first * 0.3) - 0.002
        values[f"vy{k}"] = stage(values[f"vx{k}"], second, gain4, offset4, settle4)
    last = model_blocks.SETTLED_SAMPLE
    values["window1"] = values[f"vo{last}"]
    values[f"vo{last}"] /= 1 - settle1
    values[f"vq{last}"] = stage(values[f"vo{last}"], 1, gain2, offset2, 0)
    values["window2"] = (1 - settle2) * values[f"vq{last}"]
    values[f"vy{last}"] = stage(values[f"vx{last}"], 1, gain4, offset4, 0)
    values["window4"] = (1 - settle4) * values[f"vy{last}"]
    return "\n".join(f"block {name} {value:.9g}" for name, value in values.items()) + "\n"


GAIN1 = {-1: 1.990, 0: 2.010, 1: 2.004}
OFFSET1 = {-1: -0.003, 0: 0.0005, 1: 0.004}
GAIN2 = {-1: 2.006, 0: 1.996, 1: 2.012}
OFFSET2 = {-1: 0.002, 0: -0.001, 1: -0.0035}
GAIN4 = {-1: 1.994, 0: 2.008, 1: 1.998}
OFFSET4 = {-1: -0.0015, 0: 0.0025, 1: 0.001}


def test_stage_parameters_recover_known_gains_offsets_and_settling():
    values = model_blocks.block_values(block_log(GAIN1, OFFSET1, 0.002, GAIN2, OFFSET2, -0.001, GAIN4, OFFSET4, 0.0007))
    found = model_blocks.stage_parameters(values)
    for decision, region in model_blocks.REGIONS.items():
        assert found[f"stage1_gain_{region}"] == pytest.approx(GAIN1[decision], abs=1e-6)
        assert found[f"stage1_offset_{region}"] == pytest.approx(OFFSET1[decision], abs=1e-6)
        assert found[f"mdac_gain_{region}"] == pytest.approx(GAIN2[decision], abs=1e-6)
        assert found[f"mdac_offset_{region}"] == pytest.approx(OFFSET2[decision], abs=1e-6)
        assert found[f"stage4_gain_{region}"] == pytest.approx(GAIN4[decision], abs=1e-6)
        assert found[f"stage4_offset_{region}"] == pytest.approx(OFFSET4[decision], abs=1e-6)
    assert found["stage1_settle"] == pytest.approx(0.002, abs=1e-7)
    assert found["mdac_settle"] == pytest.approx(-0.001, abs=1e-7)
    assert found["stage4_settle"] == pytest.approx(0.0007, abs=1e-7)


def test_block_values_reject_a_missing_or_garbled_value():
    log = block_log(GAIN1, OFFSET1, 0, GAIN2, OFFSET2, 0)
    with pytest.raises(model_blocks.BlockError):
        model_blocks.block_values(log.replace("block vq5", "block other"))
    with pytest.raises(model_blocks.BlockError):
        model_blocks.block_values(log.replace("block window4", "block window3"))
    with pytest.raises(model_blocks.BlockError):
        model_blocks.block_values(log.replace("block window1 ", "block window1 $&"))
    with pytest.raises(model_blocks.BlockError):
        model_blocks.block_values(log + "Error: no such vector vin\n")
    with pytest.raises(model_blocks.BlockError):
        model_blocks.block_values("")


def test_threshold_offsets_mirror_with_the_right_sign():
    found = model_blocks.threshold_parameters({"stage": 3.0, "flash": -5.0})
    assert found["stage_offset_high"] == pytest.approx(0.003)
    assert found["stage_offset_low"] == pytest.approx(-0.003)
    assert found["flash_offset_high"] == pytest.approx(-0.005)
    assert found["flash_offset_low"] == pytest.approx(0.005)
    assert found["flash_offset_mid"] == 0


def test_written_parameters_are_complete(tmp_path):
    with pytest.raises(model_blocks.BlockError):
        model_blocks.write_parameters({"stage1_settle": 0.0}, tmp_path / "p")


# RAMP FIGURE

def test_model_error_is_the_largest_difference_in_either_direction():
    assert ramp.model_error([1, 2, 3, 4], [1, 3, 3, 2]) == 2
    assert ramp.model_error([1, 3, 3, 2], [1, 2, 3, 4]) == 2
    assert ramp.model_error([5, 6], [5, 6]) == 0
    with pytest.raises(measure.MeasureError):
        ramp.model_error([1, 2], [1])
    with pytest.raises(measure.MeasureError):
        ramp.model_error([], [])


def test_differing_samples_count_every_difference_in_either_direction():
    assert ramp.differing_samples([1, 2, 3, 4, 7], [1, 3, 3, 2, 7]) == 2
    assert ramp.differing_samples([1, 3, 3, 2, 7], [1, 2, 3, 4, 7]) == 2
    assert ramp.differing_samples([5, 6], [5, 6]) == 0
    with pytest.raises(measure.MeasureError):
        ramp.differing_samples([1, 2], [1])
    with pytest.raises(measure.MeasureError):
        ramp.differing_samples([], [])


def test_ramp_samples_lie_between_the_transitions():
    samples = ramp.ramp_samples()
    assert len(samples) == 128
    assert [ideal_code(value) for value in samples] == [k // 2 for k in range(128)]
