"""Runs the real-number model in Icarus on a list of samples."""

import subprocess
from pathlib import Path

import adc_measure as measure

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("model/selpa_model_run.sv", "model/selpa_model.sv", "rtl/selpa_dig.sv")


def model_codes(parameters, samples, folder, name="model"):
    """The model's code for each sample (differential volts), with the parameter file given."""
    folder = Path(folder)
    image = folder / "selpa_model.vvp"
    if not image.is_file():
        done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *(str(ROOT / source) for source in SOURCES)],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if done.returncode != 0:
            raise measure.MeasureError(f"iverilog failed on the model:\n{done.stdout}")
    (folder / f"{name}_samples.txt").write_text("".join(f"{value:.9f}\n" for value in samples))
    codes_path = folder / f"{name}_codes.txt"
    codes_path.unlink(missing_ok=True)
    done = subprocess.run(["vvp", "-n", str(image), f"+params={Path(parameters).resolve()}",
                           f"+samples={name}_samples.txt", f"+codes={name}_codes.txt"],
                          cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.log").write_text(done.stdout)
    if done.returncode != 0 or "FATAL" in done.stdout or "ERROR" in done.stdout:
        raise measure.MeasureError(f"the model stopped (exit code {done.returncode}):\n{done.stdout.strip()}")
    return read_codes(codes_path, len(samples))


def read_codes(path, count):
    """One code in 0..63 a line, exactly count lines."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    codes = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        word = line.strip()
        if not word.isdigit() or int(word) >= measure.CODES:
            raise measure.MeasureError(f"{path}:{number}: not a code: {line!r}")
        codes.append(int(word))
    if len(codes) != count:
        raise measure.MeasureError(f"{path}: {len(codes)} codes for {count} samples")
    return codes
