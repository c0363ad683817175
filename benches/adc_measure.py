"""Figures of the SELPA benches, read from what ngspice's wrdata writes."""

import math
import os
import sys
from pathlib import Path

import numpy as np

BITS = ("v(d5)", "v(d4)", "v(d3)", "v(d2)", "v(d1)", "v(d0)")
CODES = 64


class MeasureError(Exception):
    """A waveform or a result that gives no figure."""


# READING

def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a vector name stands twice in the header")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {' '.join(words)}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    table = dict(zip(names, data.T))
    scale = table[names[0]]
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: {names[0]} runs backward")
    return table


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"no vector {name} in the table (it has {', '.join(table)})") from None


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None


# EDGES AND CODES

def crossings(time, value, level, rising):
    """Times at which value crosses level upward (rising) or downward, interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def logic_levels(table, names, times, vdd):
    """Each named node read as 0 or 1 at each time; a level between 30 % and 70 % of vdd is no level."""
    time = column(table, "time")
    if len(times) and (min(times) < time[0] or max(times) > time[-1]):
        raise MeasureError("a sample time lies outside the run")
    levels = []
    for name in names:
        value = np.interp(times, time, column(table, name)) / vdd
        unsure = (value > 0.3) & (value < 0.7)
        if np.any(unsure):
            at = np.asarray(times)[unsure][0]
            raise MeasureError(f"{name} is {value[unsure][0] * vdd:.3f} V at {at * 1e9:.2f} ns, neither 0 nor 1")
        levels.append((value >= 0.5).astype(int))
    return np.array(levels)


def codes_at(table, times, vdd, bits=BITS):
    """The output code at each time, bits given most significant first."""
    levels = logic_levels(table, bits, times, vdd)
    weights = 2 ** np.arange(len(bits) - 1, -1, -1)
    return (weights[:, None] * levels).sum(axis=0)


def sample_times(table, clock, vdd, rising, first, count):
    """count clock edges of one sense, from the edge numbered first (0 is the run's first)."""
    edges = crossings(column(table, "time"), column(table, clock), vdd / 2, rising)
    if first < 0 or len(edges) < first + count:
        raise MeasureError(f"{clock} has {len(edges)} {'rising' if rising else 'falling'} edges, "
                           f"fewer than the {first + count} needed")
    return edges[first:first + count]


# FIGURES

def ramp_figures(codes):
    """(codes missing of 64, steps backward) of a rising ramp."""
    codes = [int(code) for code in codes]
    if not codes:
        raise MeasureError("no codes")
    if any(code < 0 or code >= CODES for code in codes):
        raise MeasureError("a code lies outside 0..63")
    missing = CODES - len(set(codes))
    backward = sum(later < earlier for earlier, later in zip(codes, codes[1:]))
    return missing, backward


def settle_time(times, codes, tolerance=1):
    """The first time from which every code stays within tolerance of the last code."""
    if len(times) != len(codes) or not len(codes):
        raise MeasureError("settling needs one time for each code")
    final = codes[-1]
    outside = [index for index, code in enumerate(codes) if abs(code - final) > tolerance]
    start = outside[-1] + 1 if outside else 0
    return times[start], final


def valid_rise(time, valid, vdd):
    """(first rise, rise after which it stays high) of a data-valid waveform."""
    rises = crossings(time, valid, vdd / 2, True)
    falls = crossings(time, valid, vdd / 2, False)
    if not len(rises) or valid[-1] < vdd / 2:
        raise MeasureError("data-valid does not end high")
    lasting = rises[-1] if not len(falls) or falls[-1] < rises[-1] else math.nan
    return rises[0], lasting


def coherent_sndr(samples, cycles):
    """SNDR in dB of a coherently sampled tone: the tone's bin against every other bin but DC."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 8 or not 0 < cycles < count / 2 or math.gcd(int(cycles), count) != 1:
        raise MeasureError(f"{cycles} cycles in {count} samples is no coherent tone")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise MeasureError("no tone in the samples")
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


def phase_margin(frequency, gain):
    """(phase margin in degrees, unity-gain frequency) of a return ratio that is positive at low frequency.

    Where the gain falls through 1 more than once, the crossing with the least margin is taken.
    The phase may start anywhere within 90 degrees of zero. A weak common-mode loop can still be
    rising at the lowest frequency and start with a lead (49 degrees at 1 kHz was seen at ff,
    1.08 V, 85 C), while an inverted loop starts near 180 degrees."""
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=complex)
    if len(frequency) < 4 or len(gain) != len(frequency) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the sweep needs rising frequencies, one gain each")
    if not np.all(np.isfinite(gain)):
        raise MeasureError("a loop gain is not finite")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= 90:
        raise MeasureError(f"the loop gain starts at {phase[0]:.0f} degrees, so it is not a return ratio")
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    if magnitude[-1] >= 1:
        raise MeasureError("the loop gain does not end below 1 in the sweep")
    crossings = []
    for before in np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]:
        after = before + 1
        share = math.log(magnitude[before]) / (math.log(magnitude[before]) - math.log(magnitude[after]))
        log_unity = math.log(frequency[before]) + share * (math.log(frequency[after]) - math.log(frequency[before]))
        unity_phase = phase[before] + share * (phase[after] - phase[before])
        crossings.append((180 + unity_phase, math.exp(log_unity)))
    return min(crossings)


def read_loop(path):
    """A complex sweep from wrdata without names: frequency, real and imaginary part."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
        if len(values) != 3:
            raise MeasureError(f"{path}:{number}: {len(values)} values, where frequency, real and imaginary part are three")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def main(work):
    """Run work(), and turn a MeasureError into a message and exit code 1."""
    try:
        work()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
