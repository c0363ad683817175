#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ["model/selpa_model.sv", "rtl/selpa_dig.sv"]
PARAMETERS = "tests/cases/model_ideal.params"
TIME_LIMIT = 600  # s for each tool run
SHOWN = 20  # failure lines repeated on stderr

# figure: (top, testbench)
BENCHES = {
    "failures": ("selpa_logic_tb", "tests/logic/selpa_logic_tb.sv"),
    "reset_unknowns": ("selpa_reset_tb", "tests/logic/selpa_reset_tb.sv"),
}


def fail(message):
    print(f"run_logic: {message}", file=sys.stderr)
    sys.exit(1)


def count(text, name):
    """The count that a testbench printed once as 'name = N' on a line of its own."""
    found = re.findall(rf"(?m)^{re.escape(name)} =(.*)$", text)
    if len(found) != 1:
        raise ValueError(f"{len(found)} lines '{name} = ...' in place of one")
    value = found[0].strip()
    if not re.fullmatch(r"[0-9]+", value):
        raise ValueError(f"'{name} = {value}' is not a count")
    return int(value)


def run(command, folder, log):
    try:
        done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=TIME_LIMIT)
    except (OSError, subprocess.TimeoutExpired) as error:
        fail(f"{command[0]} did not finish: {error}")
    (folder / log).write_text(done.stdout)
    if done.returncode != 0:
        fail(f"{command[0]} exited with {done.returncode}, see {folder / log}")
    return done.stdout


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        fail("needs SIGNOFF_DIR")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    for name, (top, testbench) in BENCHES.items():
        image = f"{top}.vvp"
        sources = [str(ROOT / path) for path in (*DESIGN, testbench)]
        run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", image, *sources], folder, f"{top}.compile.log")
        output = run(["vvp", "-n", image, f"+params={ROOT / PARAMETERS}"], folder, f"{top}.log")
        try:
            figures[name] = count(output, name)
        except ValueError as error:
            fail(f"{top}: {error}, see {folder / top}.log")
        flagged = [line for line in output.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
        for line in flagged[:SHOWN]:
            print(f"{top}: {line}", file=sys.stderr)
        if len(flagged) > SHOWN:
            print(f"{top}: {len(flagged) - SHOWN} more in {folder / top}.log", file=sys.stderr)

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
