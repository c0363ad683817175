"""Effective comparator thresholds and SNDR of a converter tone run.

Each comparator's input is the differential level that its stage holds at the sampling instant
(the fall of the early phase that ends the driving stage's window), and its decision is read half
a period later, while its latch holds it. The threshold is the cut between those levels that
leaves the fewest decisions on the wrong side."""

import argparse

import numpy as np

import adc_measure as measure

FULL_SCALE = 0.6
LSB = 2 * FULL_SCALE / measure.CODES
LATENCY = 3                  # clock cycles from sample to code
SETTLED = 0.5e-6             # instants before this are left out, while the converter wakes

# (name, input nodes, early phase at the sampling instant, decision node, nominal threshold in V)
COMPARATORS = (
    ("s1_high", ("v(vinp)", "v(vinn)"), "v(xdut.xcore.phi1e)", "v(xdut.h1)", 0.15),
    ("s1_low", ("v(vinp)", "v(vinn)"), "v(xdut.xcore.phi1e)", "v(xdut.l1)", -0.15),
    ("s2_high", ("v(xdut.xcore.o1p)", "v(xdut.xcore.o1n)"), "v(xdut.xcore.phi2e)", "v(xdut.h2)", 0.15),
    ("s2_low", ("v(xdut.xcore.o1p)", "v(xdut.xcore.o1n)"), "v(xdut.xcore.phi2e)", "v(xdut.l2)", -0.15),
    ("s3_high", ("v(xdut.xcore.o2p)", "v(xdut.xcore.o2n)"), "v(xdut.xcore.phi1e)", "v(xdut.h3)", 0.15),
    ("s3_low", ("v(xdut.xcore.o2p)", "v(xdut.xcore.o2n)"), "v(xdut.xcore.phi1e)", "v(xdut.l3)", -0.15),
    ("s4_high", ("v(xdut.xcore.o3p)", "v(xdut.xcore.o3n)"), "v(xdut.xcore.phi2e)", "v(xdut.h4)", 0.15),
    ("s4_low", ("v(xdut.xcore.o3p)", "v(xdut.xcore.o3n)"), "v(xdut.xcore.phi2e)", "v(xdut.l4)", -0.15),
    ("flash_top", ("v(xdut.xcore.o4p)", "v(xdut.xcore.o4n)"), "v(xdut.xcore.phi1e)", "v(xdut.t2)", 0.3),
    ("flash_mid", ("v(xdut.xcore.o4p)", "v(xdut.xcore.o4n)"), "v(xdut.xcore.phi1e)", "v(xdut.t1)", 0.0),
    ("flash_bottom", ("v(xdut.xcore.o4p)", "v(xdut.xcore.o4n)"), "v(xdut.xcore.phi1e)", "v(xdut.t0)", -0.3),
)


def best_cut(levels, decisions):
    """(threshold, wrong decisions, level below, level above) of the cut that fits best.

    A decision of 1 belongs above the threshold. Among equal fits the widest gap is taken."""
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if len(levels) != len(decisions) or len(levels) < 2:
        raise measure.MeasureError("a threshold needs two or more levels, one decision each")
    if set(np.unique(decisions)) - {0, 1}:
        raise measure.MeasureError("a decision is neither 0 nor 1")
    if decisions.min() == decisions.max():
        raise measure.MeasureError(f"every decision is {decisions[0]}, so the levels never cross the threshold")
    order = np.argsort(levels, kind="stable")
    levels, decisions = levels[order], decisions[order]
    # Wrong decisions for a cut below sorted level i: ones below it and zeros from it up.
    ones_below = np.concatenate(([0], np.cumsum(decisions)))
    zeros_above = np.concatenate((np.cumsum((1 - decisions)[::-1])[::-1], [0]))
    wrong = ones_below + zeros_above
    candidates = np.nonzero(wrong == wrong.min())[0]
    candidates = candidates[(candidates > 0) & (candidates < len(levels))]
    if not len(candidates):
        raise measure.MeasureError("the best cut lies outside the levels")
    gaps = levels[candidates] - levels[candidates - 1]
    cut = candidates[np.argmax(gaps)]
    below, above = levels[cut - 1], levels[cut]
    return (below + above) / 2, int(wrong[cut]), below, above


def early_falls(table, name, vdd):
    falls = measure.crossings(measure.column(table, "time"), measure.column(table, name), vdd / 2, False)
    return falls[falls > SETTLED]


def differential(table, nodes, times):
    time = measure.column(table, "time")
    return np.interp(times, time, measure.column(table, nodes[0])) - np.interp(times, time, measure.column(table, nodes[1]))


def thresholds(table, vdd):
    """{name: (threshold, wrong decisions, level below, level above, decisions, constant)} in volts.

    A comparator whose decision never changes has no threshold (None) but a bound: its constant
    decision, and the lowest and highest level it saw."""
    found = {}
    for name, nodes, early, decision, _ in COMPARATORS:
        instants = early_falls(table, early, vdd)
        other = "v(xdut.xcore.phi2e)" if early.endswith("phi1e)") else "v(xdut.xcore.phi1e)"
        reads = early_falls(table, other, vdd)
        pairs = [(instant, reads[reads > instant][0]) for instant in instants if np.any(reads > instant)]
        if len(pairs) < 16:
            raise measure.MeasureError(f"{name}: {len(pairs)} sampling instants, too few for a threshold")
        instants, reads = np.array(pairs).T
        levels = differential(table, nodes, instants)
        decisions = measure.logic_levels(table, (decision,), reads, vdd)[0]
        if decisions.min() == decisions.max():
            found[name] = (None, 0, levels.min(), levels.max(), len(levels), int(decisions[0]))
        else:
            found[name] = (*best_cut(levels, decisions), len(levels), None)
    return found


def ideal_codes(levels):
    return np.clip(np.floor((np.asarray(levels) + FULL_SCALE) / LSB), 0, measure.CODES - 1).astype(int)


def input_samples(table, vdd, first, count):
    """The converter's input at the sampling instants whose codes appear at the falling clock edges from first."""
    edges = measure.sample_times(table, "v(clk)", vdd, False, first - LATENCY, count)
    falls = early_falls(table, "v(xdut.xcore.phi1e)", vdd)
    instants = []
    for edge in edges:
        later = falls[falls > edge]
        if not len(later):
            raise measure.MeasureError("the run ends before the last sampling instant")
        instants.append(later[0])
    return differential(table, ("v(vinp)", "v(vinn)"), np.array(instants))


def work():
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default="tone.dat")
    parser.add_argument("--first", type=int, required=True)
    parser.add_argument("--count", type=int, default=128)
    parser.add_argument("--cycles", type=int, required=True)
    options = parser.parse_args()

    folder, vdd = measure.run_folder(), measure.supply()
    table = measure.read_table(folder / options.file)
    times = measure.sample_times(table, "v(clk)", vdd, False, options.first, options.count)
    codes = measure.codes_at(table, times, vdd)
    ideal = ideal_codes(input_samples(table, vdd, options.first, options.count))
    print("codes:", " ".join(map(str, codes)))
    print("ideal:", " ".join(map(str, ideal)))
    print(f"sndr_db = {measure.coherent_sndr(codes, options.cycles):.3f}")
    print(f"ideal_sndr_db = {measure.coherent_sndr(ideal, options.cycles):.3f}")
    print(f"codes_off = {int(np.count_nonzero(codes != ideal))}")
    nominal = {name: level for name, *_, level in COMPARATORS}
    for name, (threshold, wrong, below, above, count, constant) in thresholds(table, vdd).items():
        if threshold is None:
            side, bound = ("above", above) if constant == 0 else ("below", below)
            print(f"{name}_{side}_mv = {1000 * bound:.1f}")
            print(f"threshold {name}: never crossed, every one of {count} decisions {constant} "
                  f"for levels from {1000 * below:.1f} to {1000 * above:.1f} mV")
            continue
        print(f"{name}_mv = {1000 * threshold:.1f}")
        print(f"{name}_shift_mv = {1000 * (threshold - nominal[name]):.1f}")
        print(f"{name}_wrong = {wrong}")
        print(f"threshold {name}: {1000 * below:.1f} to {1000 * above:.1f} mV, {wrong} of {count} decisions "
              f"on the wrong side of the cut")


if __name__ == "__main__":
    measure.main(work)
