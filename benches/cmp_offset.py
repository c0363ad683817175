#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
IDEAL_MV = {"stage": 150.0, "flash": 300.0}
SPAN_MV = 300.0  # the released op-amps move the outer flash threshold out by up to 230 mV at ss_cold
STEPS = 8
HOLD_TOLERANCE = (0.05, 10.0)  # fraction of the level, plus mV
DISAGREEMENT_MV = 1.0
VCM = 0.5
COMMON_TOLERANCE_MV = 25.0

# TIMING IN NS
PERIOD = 50.0
FIRST_EDGE = 10.0  # first rising clock edge at the pin
WARM_UP = 1  # periods before the first stage sample phase
DECIDE = 6.0  # decisions read after the clock edge that ends the amplify phase
READ_LATE = 1.0  # latest read after its time, the largest time step
RESOLVE = 1.5  # least time from the strobe to the decision read
HOLD = FIRST_EDGE + 1.4 * PERIOD  # CMFB hold released

# Cells of the library that the deck includes from spice/ when the netlist does not hold them.
SCHEMATICS = ("selpa_bootsw", "selpa_subdac", "selpa_clkgen", "selpa_mdac1")

DECK = """\
* cmp_offset threshold search
.include {header}
.include {netlist}
{schematics}
* At tt reltol 1e-3 took 77 s against 108 s for 5e-4 and moved the stage threshold by less than a
* search step.
.option method=trap reltol=1e-3 rshunt=1e12

* SUPPLY, REFERENCES AND BIAS
Vvdd vdd 0 {{vdd}}
Vvss vss 0 0
Vpd pd_source 0 PWL(0 {{vdd}} {release}n {{vdd}} {first_edge}n 0)
Rpd pd_source pd 50
Vrefp refp_source 0 0.8
Rrefp refp_source vrefp 50
Vrefn refn_source 0 0.2
Rrefn refn_source vrefn 50
Vcm cm_source 0 0.5
Rcm cm_source vcm 50
XCrefp1 vrefp vss cap_cmim w=40u l=40u
XCrefp2 vrefp vss cap_cmim w=40u l=40u
XCrefn1 vrefn vss cap_cmim w=40u l=40u
XCrefn2 vrefn vss cap_cmim w=40u l=40u
XCvcm1 vcm vss cap_cmim w=40u l=40u
XCvcm2 vcm vss cap_cmim w=40u l=40u
Vbias_supply bias_supply 0 {{vdd}}
Ibias bias_supply ibias 20u
Xbias ibias pd vcm vbn vbp vbcm vcmx vdd vss selpa_bias
Xladder vrefp vrefn r650 r575 r500 r425 r350 pd vdd vss selpa_ladder

* CLOCK
* pd falls just before the first edge, as on the converter benches.
Vclk clk_source 0 PULSE(0 {{vdd}} {first_edge}n {edge}n {edge}n {high}n {period}n)
Rclk clk_source clk 50
Xclk clk pd phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb stb1 stb2 vdd vss selpa_clkgen

* VCMX COPY
* The summing nodes hang on a copy of vcmx. In the converter vcmx has settled under the kicks of
* the summing-node switches long before, while here it would still be recovering from the first
* phases through the whole search.
Evcmx vcmx_held 0 vcmx 0 1

* LEVELS UNDER TEST
* Each source gives half the searched level, which its stage amplifies with D = 0. A new level
* passes through 0.3 ns so that the input switches see an edge, not a jump.
Vstage_level stage_step 0 {stage_start}
Rstage_level stage_step stage_level 1k
Cstage_level stage_level 0 0.3p
Bstagep stage_inp 0 V = 0.5 + v(stage_level) / 4
Bstagen stage_inn 0 V = 0.5 - v(stage_level) / 4
Rstagep stage_inp vinp 50
Rstagen stage_inn vinn 50
Vflash_level flash_step 0 {flash_start}
Rflash_level flash_step flash_level 1k
Cflash_level flash_level 0 0.3p
Bflashp flash_inp 0 V = 0.5 + v(flash_level) / 4
Bflashn flash_inn 0 V = 0.5 - v(flash_level) / 4
Rflashp flash_inp o3p 50
Rflashn flash_inn o3n 50
Cwo3p o3p vss 15f
Cwo3n o3n vss 15f

* STAGE 1, SAMPLING IN PHI1 AND AMPLIFYING INTO STAGE 2 IN PHI2
Xs1 vinp vinn o1p o1n vss vdd phi1 phi1b phi1e phi1eb phi2 phi2b vrefp vcm vrefn vcmx_held vbn vbp vbcm
+ pd vdd vss selpa_mdac1
Cwo1p o1p vss 15f
Cwo1n o1n vss 15f

* STAGE 2 IN ITS SAMPLE PHASE
* Only its input switches, capacitors and summing-node switches act on stage 1's output, so its
* op-amp stands as the gate capacitance of the input pair. The op-amp itself added a quarter to
* the run time.
{stage2}
* STAGE 4, SAMPLING IN PHI2 AND AMPLIFYING INTO THE FLASH IN PHI1
Xs4 o3p o3n o4p o4n vss vdd phi2 phi2b phi2e phi2eb phi1 phi1b vrefp vcm vrefn vcmx_held vbn vbp vbcm
+ pd vdd vss selpa_mdac
Cwo4p o4p vss 10f
Cwo4n o4n vss 10f

* CMFB AT ITS STEADY STATE
* The wake-up from power-down leaves the output CM some 80 mV low, and it then needs about eight
* periods to come within 1 mV, while a CM error moves the thresholds by up to 0.7 mV a mV. So each
* CMFB node is held by an ideal switch where its refresh capacitors would put it (output CM minus
* vcm plus vbcm) until the bias has settled, 30 ns before the first level is read. The switches
* reach the nodes by their hierarchical names, which the extracted stage 1 keeps, and a hold that
* missed its node would show as an output CM away from vcm.
B1cm hold1 0 V = (v(o1p) + v(o1n)) / 2 - v(vcm) + v(vbcm)
S1cm hold1 xs1.vcmfb hold 0 hold_switch
B4cm hold4 0 V = (v(o4p) + v(o4n)) / 2 - v(vcm) + v(vbcm)
S4cm hold4 xs4.vcmfb hold 0 hold_switch
Vhold hold 0 PWL(0 1 {hold}n 1 {hold_end}n 0)
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e12

* SUB-ADC UNDER TEST, HIGH COMPARATOR MEASURED
Xstageh o1p o1n r575 r425 stb2 qstage qstageb vdd vss selpa_sacmp
Xstagel o1p o1n r425 r575 stb2 lstage lstageb vdd vss selpa_sacmp

* FLASH UNDER TEST, TOP COMPARATOR MEASURED
Xflash2 o4p o4n r650 r350 stb1 qflash qflashb vdd vss selpa_sacmp
Xflash1 o4p o4n r500 r500 stb1 t1 t1b vdd vss selpa_sacmp
Xflash0 o4p o4n r350 r650 stb1 t0 t0b vdd vss selpa_sacmp

* OTHER SUB-ADCS ON THE SAME TAPS AND STROBES
* Stage 1's sits on the stage-1 input and stage 4's on the stage-4 input. Stage 3's input is a
* plain source behind 1 kohm.
Xa1h vinp vinn r575 r425 stb1 h1 h1b vdd vss selpa_sacmp
Xa1l vinp vinn r425 r575 stb1 l1 l1b vdd vss selpa_sacmp
Vo2p o2p_source 0 0.55
Vo2n o2n_source 0 0.45
Ro2p o2p_source o2p 1k
Ro2n o2n_source o2n 1k
Co2p o2p 0 400f
Co2n o2n 0 400f
Xa3h o2p o2n r575 r425 stb1 h3 h3b vdd vss selpa_sacmp
Xa3l o2p o2n r425 r575 stb1 l3 l3b vdd vss selpa_sacmp
Xa4h o3p o3n r575 r425 stb2 h4 h4b vdd vss selpa_sacmp
Xa4l o3p o3n r425 r575 stb2 l4 l4b vdd vss selpa_sacmp

* DECISION LOADS
{loads}
.control
set numdgt=10
save vdd qstage qstageb qflash qflashb o1p o1n o4p o4n phi1e phi2e stb1 stb2

* BISECTION
* One transient, stopped in every period at the end of each amplify phase to read the held level,
* and again after the strobe to read the decision and set the next level. The next level is
* taken up in that stage's following sample phase. The sampling instant and the strobe are the
* last times the early phase was high and the strobe low before the decision is read.
let low_stage = {stage_low}
let high_stage = {stage_high}
let low_flash = {flash_low}
let high_flash = {flash_high}
let vs = {stage_start}
let vf = {flash_start}
let step = 0
let read = {first_read}
stop when time > $&read
tran 1n {stop}n
let half = v(vdd)[0] / 2
repeat {steps}
{network_steps}echo cmp_bracket $&low_stage $&high_stage $&low_flash $&high_flash
.endc

.end
"""

# One bisection step of one network: read the held level at the end of its amplify phase, the
# decision after its strobe, then set its next level.
NETWORK_STEP = """\
  * {title}
  let last = length(time) - 1
  let level_time = time[last]
  let held = v({out}p)[last] - v({out}n)[last]
  let common = (v({out}p)[last] + v({out}n)[last]) / 2
  delete all
  let read = read + {decide}
  stop when time > $&read
  resume
  let last = length(time) - 1
  let decision_time = time[last]
  let swing = v(q{name})[last] - v(q{name}b)[last]
  let sampled = vecmax(time * (v({early}) gt half))
  let strobed = vecmax(time * (v({strobe}) lt half))
  echo cmp_{name} $&step $&{var} $&swing $&held $&level_time $&sampled $&strobed $&decision_time $&common
  if swing > 0
    let high_{name} = {var}
  else
    let low_{name} = {var}
  end
  let {var} = (low_{name} + high_{name}) / 2
  alter v{name}_level dc = $&{var}
  delete all
  let read = read + {half_period} - {decide}
  stop when time > $&read
"""

# Stage 2 as selpa_mdac has it, one side at a time, with its summing nodes on the vcmx copy.
STAGE2_SIDE = """\
XMisn{side} o1{side} phi2 bs{side} vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMisp{side} o1{side} phi2b bs{side} vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMifn{side} o1{side} phi2 bf{side} vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMifp{side} o1{side} phi2b bf{side} vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMtn{side} sum2{side} phi2e vcmx_held vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtp{side} sum2{side} phi2eb vcmx_held vcmx_held sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Cg2{side} sum2{side} vss 120f
Cwb{side} bf{side} vss 5f
"""
STAGE2 = "".join(STAGE2_SIDE.format(side=side)
                 + "".join(f"XC2{bank}{unit}{side} sum2{side} b{bank}{side} cap_cmim w=4.03u l={length}u\n"
                           for bank, length in (("s", "4.03"), ("f", "4.005")) for unit in range(1, 5))
                 for side in "pn")


ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|no such vector|Unable to open input file|^Undefined parameter|"
                   r"^Too (few|many) parameters for subcircuit|failed!", re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def fail(message):
    print(f"cmp_offset: {message}", file=sys.stderr)
    sys.exit(1)


def level_edge(name, step):
    """Clock edge at the pin (ns) that ends the amplify phase whose level is read in this step."""
    edge = FIRST_EDGE + (WARM_UP + 1 + step) * PERIOD
    return edge if name == "stage" else edge + PERIOD / 2


def schematics(netlist_text):
    """Includes of the library cells that the netlist lacks, and of the MDAC of stages 2 to 4."""
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist_text)}
    names = [name for name in SCHEMATICS if name not in defined] + ["selpa_mdac"]
    return "".join(f".include {ROOT / 'spice' / name}.spice\n" for name in names)


def deck(header, netlist):
    volts = {name: {"low": (ideal - SPAN_MV) / 1000, "high": (ideal + SPAN_MV) / 1000, "start": ideal / 1000}
             for name, ideal in IDEAL_MV.items()}
    outputs = ("qstage", "lstage", "qflash", "t1", "t0", "h1", "l1", "h3", "l3", "h4", "l4")
    loads = "".join(f"C{node}{side} {node}{side} 0 10f\n" for node in outputs for side in ("", "b"))
    timing = {"decide": f"{DECIDE * 1e-9:.6e}", "half_period": f"{PERIOD / 2 * 1e-9:.6e}"}
    steps = (NETWORK_STEP.format(title="stage 1 into the sub-ADC", out="o1", name="stage", early="phi2e", strobe="stb2",
                                 var="vs", **timing)
             + "  resume\n\n"
             + NETWORK_STEP.format(title="stage 4 into the flash", out="o4", name="flash", early="phi1e", strobe="stb1",
                                   var="vf", **timing)
             + "  let step = step + 1\n  resume\nend\n")
    return DECK.format(header=header, netlist=netlist, schematics=schematics(Path(netlist).read_text()),
                       network_steps=steps,
                       stage2=STAGE2, loads=loads, steps=STEPS, hold=HOLD, hold_end=HOLD + 0.1,
                       release=FIRST_EDGE - 0.2, first_edge=FIRST_EDGE, edge=0.2, high=PERIOD / 2 - 0.2, period=PERIOD,
                       first_read=f"{(level_edge('stage', 0) - READ_LATE) * 1e-9:.6e}",
                       stop=f"{level_edge('flash', STEPS - 1) + DECIDE + READ_LATE:g}",
                       **{f"{name}_{end}": f"{value:.6f}" for name, ends in volts.items() for end, value in ends.items()})


def decided(swing, vdd, what):
    """+1 or -1 for a clean decision (q and qb apart by more than half the supply)."""
    if abs(swing) < vdd / 2:
        fail(f"{what}: the latch did not resolve (q - qb = {swing:.4g} V)")
    return 1 if swing > 0 else -1


def applied(searched, level, what):
    """The level held on the comparator inputs before the strobe, which must lie near the searched one."""
    if abs(level - searched) * 1000 > HOLD_TOLERANCE[0] * abs(searched) * 1000 + HOLD_TOLERANCE[1]:
        fail(f"{what}: the op-amp held {1000 * level:.3f} mV for {1000 * searched:.3f} mV")
    return level


def in_order(name, step, level_time, sampled, strobed, decision_time):
    """The level is read at the end of the amplify phase, before the next stage samples, and the
    decision after the strobe of that phase."""
    edge = level_edge(name, step)
    times = f"level {level_time:.3f}, sampling {sampled:.3f}, strobe {strobed:.3f}, decision {decision_time:.3f} ns"
    # Each read stops at the first time point after its target, so the level's target lies one
    # largest step before the clock edge to keep the read ahead of the sampling instant.
    level_target, decision_target = edge - READ_LATE, edge - READ_LATE + DECIDE
    if not (level_target <= level_time <= edge and decision_target <= decision_time <= decision_target + READ_LATE):
        fail(f"{name} step {step} was read away from the clock edge at {edge:g} ns ({times})")
    if not level_time < sampled <= strobed <= decision_time - RESOLVE:
        fail(f"{name} step {step}: the level, sampling instant, strobe and decision are out of order ({times})")


def offsets(log, vdd):
    """Input-referred offsets in mV, {stage, flash}, and the output CM at the last strobe, {stage_cm, flash_cm}."""
    if found := ERROR.search(log):
        fail(f"ngspice reported: {found.group(0).strip()}")
    field = rf"[ \t]+({NUMBER})"
    rows = {name: re.findall(rf"(?m)^cmp_{name}{field * 9}[ \t]*$", log) for name in IDEAL_MV}
    bracket = re.findall(rf"(?m)^cmp_bracket{field * 4}[ \t]*$", log)
    if any(len(steps) != STEPS for steps in rows.values()) or len(bracket) != 1:
        counts = ", ".join(f"{len(steps)} {name}" for name, steps in rows.items())
        fail(f"the search is incomplete ({counts} of {STEPS} steps, {len(bracket)} brackets)")
    found = {}
    for name, steps in rows.items():
        tried = {-1: [], 1: []}
        for number, step in enumerate(steps):
            index, searched, swing, held, *times, common = (float(x) for x in step)
            if index != number:
                fail(f"{name} step {number} is out of order")
            in_order(name, number, *(1e9 * time for time in times))
            if abs(common - VCM) * 1000 > COMMON_TOLERANCE_MV:
                fail(f"{name} step {number}: the output CM stood at {1000 * common:.1f} mV, "
                     f"more than {COMMON_TOLERANCE_MV:g} mV from vcm")
            sign = decided(swing, vdd, f"{name} step {number}")
            tried[sign].append(applied(searched, held, f"{name} step {number}"))
        if not tried[-1] or not tried[1]:
            fail(f"the {name} threshold lies outside {IDEAL_MV[name]:g} +- {SPAN_MV:g} mV "
                 f"(every decision was {'high' if tried[1] else 'low'})")
        below, above = max(tried[-1]), min(tried[1])
        if below - above > DISAGREEMENT_MV / 1000:
            fail(f"the {name} comparator decided low at {1000 * below:.3f} mV and high at {1000 * above:.3f} mV")
        found[name] = 500 * (below + above) - IDEAL_MV[name]
        found[f"{name}_cm"] = 1000 * common
    return found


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
    print(f"stage_cm_mv = {found['stage_cm']:.2f}")
    print(f"flash_cm_mv = {found['flash_cm']:.2f}")


if __name__ == "__main__":
    main()
