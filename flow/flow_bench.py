"""Runs the flow into its own folder and prints its violations and worst slacks per corner."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = "platforms/ihp-sg13g2/lib/sg13g2_stdcell_{}.lib"
CORNERS = {"slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}
ROUTE_LOG = "logs/ihp-sg13g2/selpa_dig/base/5_2_route.log"
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def route_violations(text):
    """Violations left by the detailed router: its last count."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", text, re.M)
    if not counts:
        raise ReportError("the route log has no violation count")
    return int(counts[-1])


def sta_figures(text, corner):
    """Worst setup and hold slack (ns) and antenna nets from one corner's report of sta.tcl."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != ["corner", corner]:
        raise ReportError(f"the report is not of the {corner} corner")
    slacks = {"setup": [], "hold": []}
    antenna = None
    for words in lines[1:]:
        if len(words) == 3 and words[0] in slacks and re.fullmatch(NUMBER, words[2]):
            slacks[words[0]].append(float(words[2]))
        elif len(words) == 2 and words[0] == "antenna_nets" and words[1].isdigit():
            antenna = int(words[1])
        else:
            raise ReportError(f"unparsed line in the {corner} report: {' '.join(words)}")
    for check, values in slacks.items():
        if not values:
            raise ReportError(f"no {check} path in the {corner} report")
    if antenna is None:
        raise ReportError(f"no antenna count in the {corner} report")
    return {"setup": min(slacks["setup"]), "hold": min(slacks["hold"]), "antenna": antenna}


def run(command, log, env):
    with open(log, "w") as stream:
        if subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env).returncode:
            raise ReportError(f"{command[0]} failed, see {log}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    folder = parser.parse_args().folder
    if not folder:
        parser.error("no folder given and SIGNOFF_DIR is not set")
    flow_dir = Path(folder).resolve() / "flow"
    env = dict(os.environ, SELPA_ROOT=str(ROOT), FLOW_DIR=str(flow_dir))

    try:
        flow_home = Path(os.environ["FLOW_HOME"])
        flow_dir.mkdir(parents=True, exist_ok=True)
        run([str(ROOT / "flow/run_flow.sh"), str(flow_dir)], flow_dir.parent / "run_flow.log", env)
        figures = {}
        for corner, library in CORNERS.items():
            report = flow_dir / f"sta_{corner}.txt"
            run(["openroad", "-no_init", "-exit", "-threads", "2", str(ROOT / "flow/sta.tcl")],
                flow_dir / f"sta_{corner}.log",
                dict(env, STA_CORNER=corner, STA_REPORT=str(report),
                     STA_LIB=str(flow_home / LIBRARY.format(library))))
            if not report.is_file():
                raise ReportError(f"openroad wrote no {report.name}")
            figures[corner] = sta_figures(report.read_text(), corner)
        route_log = flow_dir / ROUTE_LOG
        if not route_log.is_file():
            raise ReportError(f"no route log {route_log}")
        violations = route_violations(route_log.read_text()) + figures["slow"]["antenna"]
    except KeyError as error:
        print(f"flow_bench: {error} is not set", file=sys.stderr)
        return 1
    except (OSError, ReportError) as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    for corner in CORNERS:
        print(f"setup_{corner}_ns = {figures[corner]['setup']:.4f}")
        print(f"hold_{corner}_ns = {figures[corner]['hold']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
