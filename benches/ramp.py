#!/usr/bin/env python3
"""Ramp of 128 samples on the model and on the transistors, and the codes' differences."""

import shutil
from pathlib import Path

import adc_measure as measure
import model_blocks
import model_run

ROOT = Path(__file__).resolve().parent.parent
COUNT = 128
STEP = 0.009375
FIRST_EDGE = 16           # falling clock edge that carries sample 0 on the transistor ramp
COSIM = "$ROOT/build/rtl/selpa_dig_cosim.vvp"


def ramp_samples():
    return [-0.6 + STEP * (k + 0.5) for k in range(COUNT)]


def transistor_deck(header, netlist, folder):
    """The ramp deck with the run's models and cells ahead of it.

    The logic's d_cosim image is copied into the run folder, and a copy of the logic wrapper
    that names it is included first, because ngspice keeps the first definition of a subcircuit."""
    logic = (ROOT / "spice" / "selpa_logic.spice").read_text()
    if COSIM not in logic:
        raise measure.MeasureError(f"spice/selpa_logic.spice no longer loads {COSIM}")
    image = ROOT / "build" / "rtl" / "selpa_dig_cosim.vvp"
    if not image.is_file():
        raise measure.MeasureError(f"{image}: no such file (make rtl)")
    shutil.copy(image, folder / "selpa_dig_cosim.vvp")
    (folder / "selpa_logic.spice").write_text(logic.replace(COSIM, "./selpa_dig_cosim.vvp"))
    body = []
    for line in (ROOT / "benches" / "ramp.sp").read_text().splitlines()[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            line = f".include {ROOT / 'benches' / words[1]}"
        body.append(line)
    return "\n".join(["* SELPA ramp on transistors", f".include {header.resolve()}", f".include {netlist.resolve()}",
                      ".include selpa_logic.spice", *body]) + "\n"


def transistor_codes(header, netlist, folder, vdd):
    deck = transistor_deck(header, netlist, folder)
    model_blocks.simulate(deck, "ramp", folder)
    return read_codes(folder / "ramp.dat", vdd)


def read_codes(path, vdd, first=FIRST_EDGE):
    """Codes at COUNT falling clock edges of a wrdata table, from the edge numbered first."""
    table = measure.read_table(path)
    times = measure.sample_times(table, "v(clk)", vdd, False, first, COUNT)
    return [int(code) for code in measure.codes_at(table, times, vdd)]


def compared(model, transistors):
    if len(model) != len(transistors) or not model:
        raise measure.MeasureError(f"{len(model)} model codes against {len(transistors)} transistor codes")
    return [abs(a - b) for a, b in zip(model, transistors)]


def model_error(model, transistors):
    """Largest code difference between model and transistors, sample by sample."""
    return max(compared(model, transistors))


def differing_samples(model, transistors):
    """Samples on which model and transistors give different codes."""
    return sum(1 for difference in compared(model, transistors) if difference)


def work():
    header, netlist, folder, vdd, parameters = model_blocks.parameters_at_corner()
    model = model_run.model_codes(parameters, ramp_samples(), folder)

    codes = transistor_codes(header, netlist, folder, vdd)
    (folder / "ramp_codes.txt").write_text("".join(f"{code}\n" for code in codes))
    missing, backward = measure.ramp_figures(codes)
    print("codes:", " ".join(map(str, codes)))
    print("model:", " ".join(map(str, model)))
    absent = sorted(set(range(measure.CODES)) - set(codes))
    print("absent:", " ".join(map(str, absent)) or "none")
    print(f"missing_codes = {missing}")
    print(f"backward_steps = {backward}")
    print(f"model_error_lsb = {model_error(model, codes)}")
    print(f"model_differing_samples = {differing_samples(model, codes)}")


if __name__ == "__main__":
    measure.main(work)
