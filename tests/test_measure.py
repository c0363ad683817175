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
import ramp  # noqa: E402
from waveforms import write_table  # noqa: E402

VDD = 1.2
PERIOD = 50e-9


# SYNTHETIC WAVEFORMS

def converter_waveform(codes, valid_from=0, pd_until=None):
    """A clock, d[5:0] that change 2 ns after each rising edge, and valid, at 0.5 ns steps."""
    time = np.arange(0, (len(codes) + 2) * PERIOD, 0.5e-9)
    phase = np.mod(time, PERIOD)
    clock = np.where((phase > 0.2e-9) & (phase < 25e-9), VDD, 0.0)
    index = np.clip(((time - 2e-9) // PERIOD).astype(int), 0, len(codes) - 1)
    held = np.asarray(codes)[index]
    columns = {"time": time, "v(clk)": clock}
    for bit, name in zip(range(5, -1, -1), measure.BITS):
        columns[name] = np.where((held >> bit) & 1, VDD, 0.0)
    columns["v(valid)"] = np.where(time > valid_from, VDD, 0.0)
    if pd_until is not None:
        columns["v(pd)"] = np.where(time < pd_until, VDD, 0.0)
    return columns


def run_script(name, folder, *arguments, vdd=VDD):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = str(vdd)
    return subprocess.run([sys.executable, str(ROOT / "benches" / name), *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def figures(output):
    found = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name.strip()] = float(value)
    return found


# READING

def test_read_table_by_name(tmp_path):
    write_table(tmp_path / "t.dat", {"time": np.array([0, 1e-9, 2e-9]), "v(a)": np.array([0, 0.6, 1.2])})
    table = measure.read_table(tmp_path / "t.dat")
    assert list(table) == ["time", "v(a)"]
    assert table["v(a)"][2] == pytest.approx(1.2)


@pytest.mark.parametrize("case", ["garbled.dat", "ragged.dat", "backward_time.dat", "absent.dat"])
def test_read_table_refuses_bad_files(case):
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / case)


def test_missing_vector_fails():
    with pytest.raises(measure.MeasureError):
        measure.column({"time": np.zeros(3)}, "v(valid)")


# EDGES AND CODES

def test_crossings_rising_and_falling_apart():
    time = np.array([0, 1, 2, 3, 4]) * 1e-9
    value = np.array([0, 1.2, 1.2, 0, 0])
    assert measure.crossings(time, value, 0.6, True) == pytest.approx([0.5e-9])
    assert measure.crossings(time, value, 0.6, False) == pytest.approx([2.5e-9])


def test_codes_read_most_significant_first():
    columns = converter_waveform([37, 26])
    table = {name: values for name, values in columns.items()}
    times = measure.sample_times(table, "v(clk)", VDD, False, 0, 2)
    assert list(measure.codes_at(table, times, VDD)) == [37, 26]


def test_code_between_levels_fails():
    time = np.array([0, 1e-9, 2e-9])
    table = {"time": time, **{name: np.array([0, 0.6, 1.2]) for name in measure.BITS}}
    with pytest.raises(measure.MeasureError):
        measure.codes_at(table, [1e-9], VDD)


def test_too_few_edges_fails():
    table = converter_waveform([1, 2, 3])
    with pytest.raises(measure.MeasureError):
        measure.sample_times(table, "v(clk)", VDD, False, 1, 5)


# RAMP

def test_perfect_ramp():
    assert measure.ramp_figures([code // 2 for code in range(128)]) == (0, 0)


def test_ramp_with_a_missing_code_and_a_backward_step():
    codes = [code // 2 for code in range(128)]
    codes[40:42] = [21, 21]      # code 20 gone
    codes[90], codes[91] = 46, 45  # 46 then 45: one step back
    assert measure.ramp_figures(codes) == (1, 1)


def test_ramp_refuses_codes_out_of_range():
    with pytest.raises(measure.MeasureError):
        measure.ramp_figures([0, 64])
    with pytest.raises(measure.MeasureError):
        measure.ramp_figures([])


def test_ramp_codes_at_falling_edges(tmp_path):
    codes = [code // 2 for code in range(128)]
    codes[10:12] = [4, 4]  # code 5 gone
    write_table(tmp_path / "ramp.dat", converter_waveform(codes))
    found = ramp.read_codes(tmp_path / "ramp.dat", VDD, first=0)
    assert found == codes
    assert measure.ramp_figures(found) == (1, 0)


def test_ramp_codes_shifted_by_one_edge(tmp_path):
    codes = [63] + [code // 2 for code in range(128)]
    write_table(tmp_path / "ramp.dat", converter_waveform(codes))
    found = ramp.read_codes(tmp_path / "ramp.dat", VDD, first=1)
    assert found[0] == 0
    assert measure.ramp_figures(found) == (0, 0)


def test_ramp_codes_fail_without_data_or_edges(tmp_path):
    with pytest.raises(measure.MeasureError):
        ramp.read_codes(tmp_path / "ramp.dat", VDD, first=0)
    write_table(tmp_path / "ramp.dat", converter_waveform(list(range(64))))
    with pytest.raises(measure.MeasureError):
        ramp.read_codes(tmp_path / "ramp.dat", VDD, first=0)


# WAKE-UP

def test_settle_takes_the_last_excursion():
    times = np.arange(10) * 1.0
    late = [40, 62, 62, 58, 62, 62, 62, 63, 62, 62]
    early = [58, 62, 62, 40, 62, 62, 62, 63, 62, 62]
    assert measure.settle_time(times, late) == (4.0, 62)
    assert measure.settle_time(times, early) == (4.0, 62)
    assert measure.settle_time(times[:5], [62] * 5) == (0.0, 62)


def test_settle_band_is_one_code():
    times = np.arange(4) * 1.0
    assert measure.settle_time(times, [60, 61, 62, 62]) == (1.0, 62)


def test_valid_glitch_counts_first_rise():
    time = np.arange(0, 10, 0.5)
    valid = np.where((time > 2) & (time < 3) | (time > 6), VDD, 0.0)
    first, lasting = measure.valid_rise(time, valid, VDD)
    assert first == pytest.approx(2.25)
    assert lasting == pytest.approx(6.25)


def test_valid_that_never_rises_fails():
    with pytest.raises(measure.MeasureError):
        measure.valid_rise(np.arange(5.0), np.zeros(5), VDD)


def test_wake_script(tmp_path):
    codes = [47] * 6 + [60, 61, 62] + [62] * 40
    release = 3 * PERIOD + 10e-9
    columns = converter_waveform(codes, valid_from=25 * PERIOD, pd_until=release)
    write_table(tmp_path / "wake.dat", columns)
    done = run_script("wake_times.py", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    # Falling edges sit at 25 ns into each period; the first after the release is in period 3.
    # Code 61 comes from period 7, read at 7.5 periods.
    settled = 7 * PERIOD + 25.1e-9
    assert found["settle_us"] == pytest.approx((settled - release) * 1e6, abs=2e-4)
    assert found["valid_us"] == pytest.approx((25 * PERIOD - release) * 1e6, abs=1e-3)
    assert found["valid_margin_us"] == pytest.approx((25 * PERIOD - settled) * 1e6, abs=1e-3)
    assert found["final_code"] == 62


def test_wake_script_refuses_valid_before_release(tmp_path):
    columns = converter_waveform([62] * 20, valid_from=1 * PERIOD, pd_until=4 * PERIOD)
    write_table(tmp_path / "wake.dat", columns)
    assert run_script("wake_times.py", tmp_path).returncode != 0


@pytest.mark.parametrize("standing, passes", [(3, False), (4, True)])
def test_wake_script_needs_the_settled_code_past_the_latency(tmp_path, standing, passes):
    # Edges are read at 25 ns into each period, and the last two periods repeat the last code.
    codes = [47] * 12 + [62] * (standing - 2)
    columns = converter_waveform(codes, valid_from=6 * PERIOD, pd_until=2 * PERIOD + 10e-9)
    write_table(tmp_path / "wake.dat", columns)
    done = run_script("wake_times.py", tmp_path)
    if passes:
        assert done.returncode == 0, done.stderr
        assert figures(done.stdout)["final_code"] == 62
    else:
        assert done.returncode != 0
        assert "latency" in done.stderr


def test_wake_script_refuses_a_garbled_file(tmp_path):
    (tmp_path / "wake.dat").write_text((CASES / "garbled.dat").read_text())
    assert run_script("wake_times.py", tmp_path).returncode != 0


# SNDR

def tone(cycles=61, count=128, amplitude=1.0, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + phase)


def test_sndr_of_a_known_spur():
    assert measure.coherent_sndr(tone() + tone(cycles=13, amplitude=0.1), 61) == pytest.approx(20.0, abs=1e-6)
    assert measure.coherent_sndr(tone() + tone(cycles=13, amplitude=0.05), 61) == pytest.approx(26.0206, abs=1e-3)


def test_sndr_of_an_ideal_six_bit_quantiser():
    volts = tone(amplitude=0.6 * 10 ** (-0.5 / 20))
    codes = np.clip(np.floor((volts + 0.6) / 0.01875), 0, 63)
    assert 36.5 < measure.coherent_sndr(codes, 61) < 38.0


def test_sndr_refuses_a_tone_that_is_not_coherent():
    with pytest.raises(measure.MeasureError):
        measure.coherent_sndr(tone(cycles=64), 64)
    with pytest.raises(measure.MeasureError):
        measure.coherent_sndr(tone(cycles=60), 60)
