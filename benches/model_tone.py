#!/usr/bin/env python3
"""SNDR of the real-number model on a long coherent tone near Nyquist."""

import math

import adc_measure as measure
import model_blocks
import model_run

COUNT = 1024
CYCLES = 509              # prime, so every sample falls on its own phase; 9.94 MHz at 20 MS/s
AMPLITUDE = 0.6 * 10 ** (-0.5 / 20)


def tone_samples():
    return [AMPLITUDE * math.sin(2 * math.pi * CYCLES * k / COUNT + 0.3) for k in range(COUNT)]


def work():
    _, _, folder, _, parameters = model_blocks.parameters_at_corner()
    codes = model_run.model_codes(parameters, tone_samples(), folder, "tone")
    print(f"sndr_db = {measure.coherent_sndr(codes, CYCLES):.3f}")


if __name__ == "__main__":
    measure.main(work)
