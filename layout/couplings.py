import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/extracted/selpa_mdac1.spice"
PAIRS = ["sump/sumn", "outp/outn", "bsp/bsn", "bfp/bfn"]
BOOTSTRAP = ["g", "gp", "cb", "ct"]
SWITCHES = [("xbsp", "xbsn"), ("xbfp", "xbfn"), ("xbop", "xbon")]
SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "m": 1e12}


def farads(text):
    """A SPICE capacitance in fF."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match or match.group(1) in ("", "."):
        raise ValueError(text)
    suffix = match.group(2).lower()
    if suffix.startswith("meg"):
        raise ValueError(text)
    unit = SCALE.get(suffix[:1], None) if suffix else 1e15
    if unit is None:
        raise ValueError(text)
    return float(match.group(1)) * unit


def read(path):
    """{(net, net): fF} of every capacitor element in an extracted netlist, the nets in name order."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: no such netlist")
    caps = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0][:1] not in "cC":
            continue
        if len(words) < 4:
            raise SystemExit(f"{path}:{number}: a capacitor needs two nets and a value: {line.strip()}")
        try:
            value = farads(words[3])
        except ValueError:
            raise SystemExit(f"{path}:{number}: not a capacitance: {words[3]}") from None
        key = tuple(sorted(words[1:3]))
        caps[key] = caps.get(key, 0.0) + value
    if not caps:
        raise SystemExit(f"{path}: no capacitors, so no extracted wiring")
    return caps


def couplings(caps, net):
    """[(other net, fF)] from the largest, and the total."""
    found = {}
    for (one, two), value in caps.items():
        if net in (one, two):
            other = two if one == net else one
            found[other] = found.get(other, 0.0) + value
    ranked = sorted(found.items(), key=lambda item: (-item[1], item[0]))
    return ranked, sum(found.values())


def pairs(caps, extra=()):
    """The pairs to compare, those of the bootstrapped switches only where the netlist has them."""
    nets = {net for key in caps for net in key}
    chosen = [pair.split("/") for pair in list(PAIRS) + list(extra)]
    for one, two in SWITCHES:
        for node in BOOTSTRAP:
            if f"{one}_{node}" in nets and f"{two}_{node}" in nets:
                chosen.append([f"{one}_{node}", f"{two}_{node}"])
    return chosen


def report(caps, chosen, top=6):
    nets = {net for key in caps for net in key}
    missing = [net for pair in chosen for net in pair if net not in nets]
    if missing:
        raise SystemExit(f"not in the netlist: {' '.join(missing)}")
    lines = [f"{'net':<10} {'total fF':>9}  largest couplings (fF)"]
    totals = {}
    for pair in chosen:
        for net in pair:
            ranked, totals[net] = couplings(caps, net)
            largest = ", ".join(f"{other} {value:.2f}" for other, value in ranked[:top])
            lines.append(f"{net:<10} {totals[net]:9.2f}  {largest}")
    lines += ["", f"{'pair':<20} {'p fF':>8} {'n fF':>8} {'p - n':>7}"]
    for one, two in chosen:
        lines.append(f"{one + '/' + two:<20} {totals[one]:8.2f} {totals[two]:8.2f} {totals[one] - totals[two]:7.2f}")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Wiring capacitance of the mdac1 nets in an extracted netlist.")
    parser.add_argument("netlist", nargs="?", default=str(NETLIST))
    parser.add_argument("--pair", action="append", default=[], help="one more pair to compare, as p/n")
    parser.add_argument("--top", type=int, default=6, help="couplings shown for each net")
    options = parser.parse_args(arguments)
    caps = read(options.netlist)
    print(report(caps, pairs(caps, options.pair), options.top))


if __name__ == "__main__":
    sys.exit(main())
