import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "tests" / "logic" / "run_logic.py"
sys.path.insert(0, str(RUNNER.parent))

import run_logic  # noqa: E402


# READING THE COUNTS

def test_count_known_answer():
    output = "FAIL at 975.000 ns: valid rose 19 rising edges after the release\nfailures = 3\n"
    assert run_logic.count(output, "failures") == 3
    assert run_logic.count("reset_unknowns = 0\n", "reset_unknowns") == 0


@pytest.mark.parametrize("output", [
    "",
    "17424 checks\n",
    "failures = \n",
    "failures = 3x\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures = 0\nfailures = 0\n",
])
def test_count_missing_or_garbled(output):
    with pytest.raises(ValueError):
        run_logic.count(output, "failures")


# THE RUNNER WITH STAND-IN TOOLS

def stand_in(folder, name, script):
    path = folder / name
    path.write_text("#!/bin/sh\n" + script + "\n")
    path.chmod(0o755)


def run_with(tmp_path, iverilog, vvp):
    tools = tmp_path / "tools"
    tools.mkdir()
    stand_in(tools, "iverilog", iverilog)
    stand_in(tools, "vvp", vvp)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"),
                       PATH=f"{tools}{os.pathsep}{os.environ['PATH']}")
    return subprocess.run([sys.executable, str(RUNNER)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_runner_prints_both_counts(tmp_path):
    done = run_with(tmp_path, "exit 0", 'echo "failures = 4"; echo "reset_unknowns = 4"')
    assert done.returncode == 0
    assert done.stdout.splitlines() == ["failures = 4", "reset_unknowns = 4"]


@pytest.mark.parametrize("iverilog, vvp", [
    ("echo syntax error; exit 1", 'echo "failures = 0"; echo "reset_unknowns = 0"'),
    ("exit 0", 'echo "failures = 0"; echo "reset_unknowns = 0"; exit 1'),
    ("exit 0", "echo nothing"),
    ("exit 0", 'echo "failures = none"; echo "reset_unknowns = 0"'),
])
def test_runner_fails_without_a_figure(tmp_path, iverilog, vvp):
    done = run_with(tmp_path, iverilog, vvp)
    assert done.returncode != 0
    assert " = " not in done.stdout
