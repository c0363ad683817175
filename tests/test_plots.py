import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402
from plots import measure  # noqa: E402
from waveforms import write_table  # noqa: E402

VDD = 1.2
PERIOD = 50e-9
BITS = ("v(d5)", "v(d4)", "v(d3)", "v(d2)", "v(d1)", "v(d0)")


# SYNTHETIC RUN

def write_codes(path, codes):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{code}\n" for code in codes))


def wake_columns(release=100e-9, first_good_period=5, valid_from=600e-9, end=1.2e-6):
    """Code 33 until a given period, then 62; data changes 2 ns after each rising clock edge."""
    time = np.arange(0, end, 0.5e-9)
    phase = np.mod(time, PERIOD)
    period = ((time - 2e-9) // PERIOD).astype(int)
    code = np.where(period < first_good_period, 33, 62)
    columns = {"time": time, "v(clk)": np.where((phase > 0.2e-9) & (phase < 25e-9), VDD, 0.0),
               "v(pd)": np.where(time < release, VDD, 0.0)}
    for bit, name in zip(range(5, -1, -1), BITS):
        columns[name] = np.where((code >> bit) & 1, VDD, 0.0)
    columns["v(valid)"] = np.where(time > valid_from, VDD, 0.0)
    return columns


def write_loop(path, dc_gain, first_pole, second_pole):
    frequency = np.logspace(3, 10, 141)
    s = 1j * frequency
    gain = dc_gain / ((1 + s / first_pole) * (1 + s / second_pole))
    path.write_text("".join(f" {f:.10e} {g.real:.10e} {g.imag:.10e}\n" for f, g in zip(frequency, gain)))


@pytest.fixture
def run(tmp_path):
    spec = tmp_path / "spec"
    ideal = plots.ideal_codes(plots.ramp_input_mv())
    for corner in plots.CORNERS:
        write_codes(spec / "ramp" / corner / "ramp_codes.txt", ideal)
    tone = np.round(31.5 + 30 * np.sin(2 * np.pi * plots.TONE_CYCLES * np.arange(128) / 128)).astype(int)
    write_codes(spec / "sine" / "tt" / "sine_codes.txt", tone)

    wake = spec / "wakeup" / "tt"
    wake.mkdir(parents=True)
    (wake / "run.sp").write_text("* deck\n.param vdd=1.2\n.end\n")
    write_table(wake / "wake.dat", wake_columns())

    for corner in plots.CORNERS:
        folder = spec / "opamp_ac" / corner
        folder.mkdir(parents=True)
        for stage in ("s1", "s2"):
            write_loop(folder / f"loop_dm_{stage}.dat", 1000, 1e5, 2e8)
            write_loop(folder / f"loop_cm_{stage}.dat", 100, 1e5, 2e8)
    return tmp_path


# CODES

def test_codes_read_in_order(tmp_path):
    write_codes(tmp_path / "codes.txt", [5, 0, 63])
    assert list(plots.read_codes(tmp_path / "codes.txt", count=3)) == [5, 0, 63]


@pytest.mark.parametrize("lines", [["5", "x", "7"], ["5", "6.5", "7"], ["5", "-1", "7"], ["5", "64", "7"],
                                   ["5", "6"], ["5", "6", "7", "8"]])
def test_bad_codes_fail(tmp_path, lines):
    (tmp_path / "codes.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        plots.read_codes(tmp_path / "codes.txt", count=3)


def test_missing_codes_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        plots.read_codes(tmp_path / "codes.txt")


def test_ramp_puts_two_samples_on_each_code():
    codes = plots.ideal_codes(plots.ramp_input_mv())
    assert plots.ramp_input_mv()[0] == pytest.approx(-595.3125)
    assert np.all(np.bincount(codes, minlength=64) == 2)
    assert np.all(plots.step_error(codes) == 0)


def test_step_error_of_a_missing_and_a_wide_code():
    codes = list(plots.ideal_codes(plots.ramp_input_mv()))
    codes = [6 if code == 5 else code for code in codes]
    error = plots.step_error(np.array(codes))
    assert error[5] == -1 and error[6] == 1 and error[4] == 0


# SUPPLY

def test_supply_of_a_deck(tmp_path):
    (tmp_path / "run.sp").write_text("* t\n.param vdd=1.08\n.param vdd=1.08\n")
    assert plots.read_supply(tmp_path / "run.sp") == pytest.approx(1.08)


@pytest.mark.parametrize("text", ["* no vdd\n", ".param vdd=1.08\n.param vdd=1.32\n", ".param vdd=high\n"])
def test_bad_supply_fails(tmp_path, text):
    (tmp_path / "run.sp").write_text(text)
    with pytest.raises(measure.MeasureError):
        plots.read_supply(tmp_path / "run.sp")


# SPECTRUM

def test_spectrum_of_a_known_tone():
    samples = np.arange(128)
    codes = 31.5 + 16 * np.sin(2 * np.pi * 61 * samples / 128) + 1.6 * np.sin(2 * np.pi * 20 * samples / 128)
    frequency, level, sndr = plots.spectrum_dbfs(codes)
    assert len(frequency) == 64
    assert frequency[60] == pytest.approx(61 / 128 * 20e6)
    assert level[60] == pytest.approx(-6.021, abs=0.01)
    assert level[19] == pytest.approx(-26.021, abs=0.01)
    assert sndr == pytest.approx(20, abs=0.01)


# WAKE-UP

def test_wake_times_from_the_release():
    wake = plots.wake_trace(wake_columns(), VDD)
    assert wake["settled"] == pytest.approx(275e-9 - 100e-9, abs=1e-9)
    assert wake["valid_rise"] == pytest.approx(600e-9 - 100e-9, abs=1e-9)
    assert wake["codes"][0] == 33 and wake["codes"][-1] == 62
    assert wake["edges"][0] == pytest.approx(25e-9, abs=1e-9)
    assert wake["time"][0] >= 0


def test_wake_without_a_release_fails():
    columns = wake_columns()
    columns["v(pd)"] = np.full(len(columns["time"]), VDD)
    with pytest.raises(measure.MeasureError):
        plots.wake_trace(columns, VDD)


# LOOPS

def test_loops_keep_dm_and_cm_apart(run):
    loops = plots.loop_margins(run / "spec" / "opamp_ac")
    assert set(loops) == {(corner, mode) for corner in plots.CORNERS for mode in ("dm", "cm")}
    assert loops["tt", "dm"][3] == pytest.approx(1e8, rel=0.15)
    assert loops["tt", "cm"][3] == pytest.approx(1e7, rel=0.15)
    assert loops["tt", "dm"][2] < loops["tt", "cm"][2]


# WHOLE RUN

def test_gather_reads_a_whole_run(run):
    ramp, sine, wake, loops = plots.gather(run, model=False)
    assert len(ramp) == 3 and len(loops) == 6
    assert sine[2] > 30


@pytest.mark.parametrize("name", ["ramp/ss_cold/ramp_codes.txt", "sine/tt/sine_codes.txt", "wakeup/tt/wake.dat",
                                  "wakeup/tt/run.sp", "opamp_ac/ff_hot/loop_cm_s1.dat"])
def test_gather_fails_on_a_missing_file(run, name):
    (run / "spec" / name).unlink()
    with pytest.raises(measure.MeasureError):
        plots.gather(run, model=False)


@pytest.mark.parametrize("name", ["ramp/tt/ramp_codes.txt", "sine/tt/sine_codes.txt", "wakeup/tt/wake.dat",
                                  "opamp_ac/tt/loop_dm_s1.dat"])
def test_gather_fails_on_a_garbled_file(run, name):
    path = run / "spec" / name
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = "12 abc 7"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        plots.gather(run, model=False)


def test_model_curve_needs_its_codes(run):
    with pytest.raises(measure.MeasureError):
        plots.gather(run, model=True)
    for corner in plots.CORNERS:
        write_codes(run / "spec" / "ramp" / corner / "model_codes.txt", plots.ideal_codes(plots.ramp_input_mv()))
    ramp, _, _, _ = plots.gather(run, model=True)
    assert len(ramp) == 6


def test_script_draws_nothing_from_a_bad_run(run, tmp_path):
    (run / "spec" / "opamp_ac" / "tt" / "loop_dm_s1.dat").unlink()
    out = tmp_path / "out"
    out.mkdir()
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), str(run), "--run", "test run",
                             "--out", str(out)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "loop_dm_s1.dat" in result.stderr
    assert not list(out.iterdir())
