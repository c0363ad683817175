import argparse
import io
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import adc_measure as measure  # noqa: E402
import wake_times  # noqa: E402

SAMPLES = 128
CORNERS = ("tt", "ss_cold", "ff_hot")
LSB_MV = 18.75
STEP_MV = 9.375
RATE_HZ = 20e6
TONE_CYCLES = 61
STAGE = "s1"
WIDTH, HEIGHT, DPI = 7.0, 4.0, 100

TRANSISTORS = "transistors, stage 1, op-amps and CMFBs extracted, other blocks schematic"
MODEL = "real-number model"
LOOP = "extracted op-amp and CMFB in a schematic MDAC with the extracted stage-1 wiring"
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


# READING

def read_codes(path, count=SAMPLES):
    """Output codes written one a line by the converter benches."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != count:
        raise measure.MeasureError(f"{path}: {len(lines)} codes, where the bench writes {count}")
    codes = []
    for number, line in enumerate(lines, 1):
        if not re.fullmatch(r"\d+", line):
            raise measure.MeasureError(f"{path}:{number}: not a code: {line}")
        code = int(line)
        if code >= measure.CODES:
            raise measure.MeasureError(f"{path}:{number}: code {code} lies outside 0..{measure.CODES - 1}")
        codes.append(code)
    return np.array(codes)


def read_supply(deck):
    """The vdd parameter of a run deck, which must be given one value."""
    deck = Path(deck)
    if not deck.is_file():
        raise measure.MeasureError(f"{deck}: no such file")
    values = set()
    for line in deck.read_text().splitlines():
        match = re.match(r"\s*\.param\s+vdd\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if match:
            try:
                values.add(float(match.group(1)))
            except ValueError:
                raise measure.MeasureError(f"{deck}: vdd is not a number: {match.group(1)}") from None
    if len(values) != 1:
        raise measure.MeasureError(f"{deck}: {len(values)} values of vdd, where one is needed")
    return values.pop()


def ramp_input_mv(count=SAMPLES):
    return -600 + STEP_MV * (np.arange(count) + 0.5)


def ideal_codes(input_mv):
    return np.clip(np.floor((input_mv + 600) / LSB_MV), 0, measure.CODES - 1).astype(int)


def step_error(codes):
    """Samples on each code against the two of an ideal converter, in LSB (a histogram DNL in 0.5 LSB steps)."""
    return np.bincount(codes, minlength=measure.CODES) / 2 - 1


def spectrum_dbfs(codes, cycles=TONE_CYCLES):
    """(bin frequencies in Hz, bins 1 to N/2 in dBFS, SNDR in dB) of a coherent tone.

    0 dBFS is a sine of 32 codes amplitude, the largest that the 64 codes hold."""
    sndr = measure.coherent_sndr(codes, cycles)
    count = len(codes)
    amplitude = np.abs(np.fft.rfft(codes - np.mean(codes)))[1:] * 2 / count
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(amplitude / (measure.CODES / 2))
    frequency = np.arange(1, len(amplitude) + 1) * RATE_HZ / count
    return frequency, level, sndr


def wake_trace(table, vdd):
    """Codes at each sampling edge and data-valid after the release of pd, times from the release."""
    time = measure.column(table, "time")
    release, edges, codes = wake_times.wake_codes(table, vdd)
    settled, _ = measure.settle_time(edges, codes)
    _, lasting = measure.valid_rise(time, measure.column(table, "v(valid)"), vdd)
    after = time >= release
    return {
        "edges": edges - release,
        "codes": codes,
        "time": time[after] - release,
        "valid": measure.column(table, "v(valid)")[after],
        "settled": settled - release,
        "valid_rise": lasting - release,
    }


def loop_margins(folder, stage=STAGE):
    """Loop gain and margins of the DM and CM loops of one stage's op-amp, by corner."""
    loops = {}
    for corner in CORNERS:
        for mode in ("dm", "cm"):
            path = folder / corner / f"loop_{mode}_{stage}.dat"
            frequency, gain = measure.read_loop(path)
            try:
                margin, unity = measure.phase_margin(frequency, gain)
            except measure.MeasureError as error:
                raise measure.MeasureError(f"{path}: {error}") from None
            loops[corner, mode] = (frequency, gain, margin, unity)
    return loops


def gather(folder, model):
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise measure.MeasureError(f"{spec}: no such folder, so {folder} is no finished signoff run")

    ramp = {}
    for corner in CORNERS:
        ramp[corner, "transistors"] = read_codes(spec / "ramp" / corner / "ramp_codes.txt")
        if model:
            ramp[corner, "model"] = read_codes(spec / "ramp" / corner / "model_codes.txt")

    sine = spectrum_dbfs(read_codes(spec / "sine" / "tt" / "sine_codes.txt"))

    wake_folder = spec / "wakeup" / "tt"
    vdd = read_supply(wake_folder / "run.sp")
    wake = wake_trace(measure.read_table(wake_folder / "wake.dat"), vdd)

    loops = loop_margins(spec / "opamp_ac")
    return ramp, sine, wake, loops


# DRAWING

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7})
    return plt


def title(figure, name, run, source):
    figure.suptitle(f"{name}\n{run}\n{source}", x=0.01, ha="left", fontsize=8)


def save(plt, figure, path):
    from PIL import Image

    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # A 64-colour palette keeps a dense plot such as the loop gain well under 60 kB.
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
    print(f"{path}: {path.stat().st_size // 1024} kB")


def draw_ramp(plt, ramp, model, run, out):
    source = TRANSISTORS + (f", and the {MODEL}" if model else "")
    input_mv = ramp_input_mv()

    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    axes.step(input_mv, ideal_codes(input_mv), where="mid", color="0.6", linestyle=":", label="ideal")
    for corner in CORNERS:
        axes.step(input_mv, ramp[corner, "transistors"], where="mid", color=COLOURS[corner],
                  label=f"{corner}, transistors")
        if model:
            axes.step(input_mv, ramp[corner, "model"], where="mid", color=COLOURS[corner],
                      linestyle="--", label=f"{corner}, model")
    axes.set_xlabel("differential input (mV)")
    axes.set_ylabel("output code")
    axes.set_xlim(-600, 600)
    axes.set_ylim(-1, 64)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left", ncol=2 if model else 1)
    title(figure, "Transfer on the 128-sample ramp, two samples a code", run, source)
    save(plt, figure, out / "ramp_transfer.png")

    curves = [(corner, "transistors") for corner in CORNERS]
    if model:
        curves += [(corner, "model") for corner in CORNERS]
    width = 0.8 / len(curves)
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    code = np.arange(measure.CODES)
    for index, (corner, kind) in enumerate(curves):
        where = code - 0.4 + width * (index + 0.5)
        error = step_error(ramp[corner, kind])
        marker = "o" if kind == "transistors" else "x"
        axes.vlines(where, 0, error, color=COLOURS[corner], linewidth=1.2)
        axes.plot(where, error, marker, color=COLOURS[corner], markersize=2.5, label=f"{corner}, {kind}")
    axes.axhline(0, color="0.3", linewidth=0.6)
    axes.set_xlabel("output code")
    axes.set_ylabel("samples on the code / 2 - 1 (LSB)")
    axes.set_xlim(-1, measure.CODES)
    axes.set_ylim(-1.1, 1.1)
    axes.grid(alpha=0.3, axis="y")
    axes.legend(loc="upper right", ncol=2 if model else 3)
    title(figure, "Code widths on the ramp, 0.5 LSB resolution (-1 is a missing code)", run, source)
    save(plt, figure, out / "ramp_steps.png")


def draw_sine(plt, sine, run, out):
    frequency, level, sndr = sine
    floor = math.floor(min(level[np.isfinite(level)]) / 10) * 10 - 10
    shown = np.where(np.isfinite(level), level, floor)

    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    axes.vlines(frequency / 1e6, floor, shown, color="tab:blue", linewidth=1.2)
    axes.plot(frequency / 1e6, shown, "o", color="tab:blue", markersize=2)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBFS")
    axes.set_xlim(0, RATE_HZ / 2e6)
    axes.set_ylim(floor, 5)
    axes.grid(alpha=0.3)
    tone = TONE_CYCLES * RATE_HZ / SAMPLES / 1e6
    title(figure, f"Spectrum of the 128-sample tone at {tone:.2f} MHz, tt, SNDR {sndr:.2f} dB", run, TRANSISTORS)
    save(plt, figure, out / "sine_spectrum.png")


def draw_wake(plt, wake, run, out):
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    axes.step(wake["edges"] * 1e6, wake["codes"], where="post", color="tab:blue", marker=".",
              markersize=3, label="code at each sampling edge")
    axes.axvline(wake["settled"] * 1e6, color="tab:blue", linestyle="--", linewidth=0.8,
                 label=f"codes within 1 LSB, {wake['settled'] * 1e6:.3f} us")
    axes.axvline(wake["valid_rise"] * 1e6, color="tab:red", linestyle="--", linewidth=0.8,
                 label=f"valid risen, {wake['valid_rise'] * 1e6:.3f} us")
    axes.set_xlabel("time after the release of pd (us)")
    axes.set_ylabel("output code")
    axes.set_xlim(0, wake["time"][-1] * 1e6)
    axes.set_ylim(-1, 64)
    axes.grid(alpha=0.3)

    valid = axes.twinx()
    valid.plot(wake["time"] * 1e6, wake["valid"], color="tab:red", linewidth=1.0, label="valid")
    valid.set_ylabel("valid (V)")
    valid.set_ylim(-0.05, 1.6)

    lines = axes.get_legend_handles_labels()
    more = valid.get_legend_handles_labels()
    axes.legend(lines[0] + more[0], lines[1] + more[1], loc="center right")
    title(figure, "Wake-up at tt, input at the centre of code 62", run, TRANSISTORS)
    save(plt, figure, out / "wakeup.png")


def draw_loops(plt, loops, run, out):
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH, HEIGHT))
    for (corner, mode), (frequency, gain, margin, unity) in loops.items():
        style = "-" if mode == "dm" else "--"
        label = f"{corner} {mode.upper()}, {margin:.1f} deg at {unity / 1e6:.0f} MHz"
        gain_axes.semilogx(frequency, 20 * np.log10(np.abs(gain)), style, color=COLOURS[corner], label=label)
        phase_axes.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), style, color=COLOURS[corner])
    gain_axes.axhline(0, color="0.3", linewidth=0.6)
    phase_axes.axhline(-180, color="0.3", linewidth=0.6)
    gain_axes.set_ylabel("loop gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    gain_axes.grid(alpha=0.3)
    phase_axes.grid(alpha=0.3)
    gain_axes.legend(loc="lower left", ncol=2)
    title(figure, "Stage-1 op-amp loop gain in the amplify phase, DM (solid) and CM (dashed)", run, LOOP)
    save(plt, figure, out / "phase_margin.png")


def work():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="build/signoff/selpa of a finished signoff run")
    parser.add_argument("--run", required=True, help='the run named in every caption, e.g. "CI run of 7aa31bd on 2026-12-23"')
    parser.add_argument("--model", action="store_true", help="add the model codes of the ramp, model_codes.txt")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    options = parser.parse_args()

    # Every input is read before the first figure is drawn, so a bad file leaves no figure behind.
    ramp, sine, wake, loops = gather(options.folder, options.model)

    plt = pyplot()
    draw_ramp(plt, ramp, options.model, options.run, options.out)
    draw_sine(plt, sine, options.run, options.out)
    draw_wake(plt, wake, options.run, options.out)
    draw_loops(plt, loops, options.run, options.out)


if __name__ == "__main__":
    measure.main(work)
