#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

IDEAL_MV = {"stage": 150.0, "flash": 300.0}
SPAN_MV = 150.0
STEPS = 10

DECK = """\
* cmp_offset threshold search
.include {header}
.include {netlist}

.param vstage={stage_start} vflash={flash_start}
.option method=gear reltol=1e-4

* SUPPLY AND REFERENCES
Vvdd vdd 0 {{vdd}}
Vvss vss 0 0
Vrefp refp_source 0 0.8
Rrefp refp_source vrefp 50
Vrefn refn_source 0 0.2
Rrefn refn_source vrefn 50
Vpd pd_source 0 0
Rpd pd_source pd 50
Xladder vrefp vrefn r650 r575 r500 r425 r350 pd vdd vss selpa_ladder

* STROBES
* The other strobe rises just after this one falls, as stb2 follows stb1, so the taps
* carry the other stages' kickback when the comparators under test reset and decide.
Vstrobe strobe_source 0 PULSE(0 {{vdd}} 5n 200p 200p 24n 50n)
Rstrobe strobe_source strobe 50
Vother other_source 0 PULSE(0 {{vdd}} 29.9n 200p 200p 24n 50n)
Rother other_source other 50

* OP-AMP OUTPUT MODEL
* Above its crossover a Miller op-amp looks like 1/gm2 with the next stage's
* sampling and CMFB capacitors on it, so each side is 1 kohm into 400 fF.
Vstagep stagep_source 0 {{0.5 + vstage/2}}
Vstagen stagen_source 0 {{0.5 - vstage/2}}
Rstagep stagep_source stagep 1k
Rstagen stagen_source stagen 1k
Cstagep stagep 0 400f
Cstagen stagen 0 400f
Vflashp flashp_source 0 {{0.5 + vflash/2}}
Vflashn flashn_source 0 {{0.5 - vflash/2}}
Rflashp flashp_source flashp 1k
Rflashn flashn_source flashn 1k
Cflashp flashp 0 400f
Cflashn flashn 0 400f
Votherp otherp_source 0 0.55
Vothern othern_source 0 0.45
Rotherp otherp_source otherp 1k
Rothern othern_source othern 1k
Cotherp otherp 0 400f
Cothern othern 0 400f

* STAGE SUB-ADC, HIGH COMPARATOR UNDER TEST
Xstageh stagep stagen r575 r425 strobe qstage qstageb vdd vss selpa_sacmp
Xstagel stagep stagen r425 r575 strobe lstage lstageb vdd vss selpa_sacmp

* FLASH, TOP COMPARATOR UNDER TEST
Xflash2 flashp flashn r650 r350 strobe qflash qflashb vdd vss selpa_sacmp
Xflash1 flashp flashn r500 r500 strobe t1 t1b vdd vss selpa_sacmp
Xflash0 flashp flashn r350 r650 strobe t0 t0b vdd vss selpa_sacmp

* OTHER-PHASE SUB-ADC ON THE SAME TAPS
Xotherh otherp othern r575 r425 other oh ohb vdd vss selpa_sacmp
Xotherl otherp othern r425 r575 other ol olb vdd vss selpa_sacmp

* DECISION LOADS
Cqstage qstage 0 10f
Cqstageb qstageb 0 10f
Clstage lstage 0 10f
Clstageb lstageb 0 10f
Cqflash qflash 0 10f
Cqflashb qflashb 0 10f
Ct1 t1 0 10f
Ct1b t1b 0 10f
Ct0 t0 0 10f
Ct0b t0b 0 10f
Coh oh 0 10f
Cohb ohb 0 10f
Col ol 0 10f
Colb olb 0 10f

.control
set numdgt=10
save qstage qstageb qflash qflashb

* Search state lives in the const plot, because every tran makes a new current plot.
let low_stage = {stage_low}
let high_stage = {stage_high}
let low_flash = {flash_low}
let high_flash = {flash_high}
let step = 0

* BRACKET CHECK
let vs = {stage_low}
let vf = {flash_low}
{run}
echo cmp_end low $&vs $&ds $&vf $&df
destroy
let vs = {stage_high}
let vf = {flash_high}
{run}
echo cmp_end high $&vs $&ds $&vf $&df
destroy

* BISECTION
repeat {steps}
  let vs = (const.low_stage + const.high_stage) / 2
  let vf = (const.low_flash + const.high_flash) / 2
{run}
  echo cmp_step $&const.step $&vs $&ds $&vf $&df
  if ds > 0
    let const.high_stage = vs
  else
    let const.low_stage = vs
  end
  if df > 0
    let const.high_flash = vf
  else
    let const.low_flash = vf
  end
  let const.step = const.step + 1
  destroy
end
echo cmp_bracket $&const.low_stage $&const.high_stage $&const.low_flash $&const.high_flash
.endc

.end
"""

RUN = """\
alterparam vstage = $&vs
alterparam vflash = $&vf
reset
tran 1n {stop}
let last = length(time) - 1
let ds = v(qstage)[last] - v(qstageb)[last]
let df = v(qflash)[last] - v(qflashb)[last]"""

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|Unable to open input file|^Undefined parameter|"
                   r"^Too (few|many) parameters for subcircuit", re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def fail(message):
    print(f"cmp_offset: {message}", file=sys.stderr)
    sys.exit(1)


def deck(header, netlist):
    volts = {name: {"low": (ideal - SPAN_MV) / 1000, "high": (ideal + SPAN_MV) / 1000, "start": ideal / 1000}
             for name, ideal in IDEAL_MV.items()}
    return DECK.format(header=header, netlist=netlist, steps=STEPS, run=RUN.format(stop="128n"),
                       **{f"{name}_{end}": f"{value:.6f}" for name, ends in volts.items() for end, value in ends.items()})


def decided(swing, vdd, what):
    """+1 or -1 for a clean decision (q and qb apart by more than half the supply)."""
    if abs(swing) < vdd / 2:
        fail(f"{what}: the latch did not resolve (q - qb = {swing:.4g} V)")
    return 1 if swing > 0 else -1


def offsets(log, vdd):
    """Input-referred offsets in mV, {stage, flash}, from the echoed search of one ngspice log."""
    if found := ERROR.search(log):
        fail(f"ngspice reported: {found.group(0).strip()}")
    row = rf"\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*$"
    ends = dict((name, [float(x) for x in rest]) for name, *rest in re.findall(rf"(?m)^cmp_end\s+(low|high){row}", log))
    steps = re.findall(rf"(?m)^cmp_step\s+({NUMBER}){row}", log)
    bracket = re.findall(rf"(?m)^cmp_bracket{row}", log)
    if set(ends) != {"low", "high"} or len(steps) != STEPS or len(bracket) != 1:
        fail(f"the search is incomplete ({len(ends)} ends, {len(steps)} of {STEPS} steps, {len(bracket)} brackets)")
    for name, column in (("stage", 1), ("flash", 3)):
        if decided(ends["low"][column], vdd, f"{name} low end") != -1 or decided(ends["high"][column], vdd, f"{name} high end") != 1:
            fail(f"the {name} threshold lies outside {IDEAL_MV[name]:g} +- {SPAN_MV:g} mV")
    for step in steps:
        decided(float(step[2]), vdd, f"stage step {step[0]}")
        decided(float(step[4]), vdd, f"flash step {step[0]}")
    low_stage, high_stage, low_flash, high_flash = map(float, bracket[0])
    return {"stage": 500 * (low_stage + high_stage) - IDEAL_MV["stage"],
            "flash": 500 * (low_flash + high_flash) - IDEAL_MV["flash"]}


def main():
    try:
        header, netlist, folder = (os.environ[f"SIGNOFF_{name}"] for name in ("HEADER", "NETLIST", "DIR"))
        vdd = float(os.environ.get("SIGNOFF_VDD") or re.search(rf"(?im)^\.param\s+vdd\s*=\s*({NUMBER})", Path(header).read_text())[1])
    except (KeyError, TypeError, OSError, ValueError) as error:
        fail(f"needs SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and a supply: {error}")
    for path in (header, netlist):
        if not Path(path).is_file():
            fail(f"{path} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cmp_offset.sp").write_text(deck(Path(header).resolve(), Path(netlist).resolve()))
    environment = dict(os.environ)
    environment["PDK"] = "ihp-sg13g2"
    done = subprocess.run(["ngspice", "-b", "cmp_offset.sp"], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "cmp_offset.log").write_text(done.stdout)
    if done.returncode != 0:
        fail(f"ngspice exited with {done.returncode}, see {folder / 'cmp_offset.log'}")
    found = offsets(done.stdout, vdd)
    print(f"stage_mv = {found['stage']:.4f}")
    print(f"flash_mv = {found['flash']:.4f}")


if __name__ == "__main__":
    main()
