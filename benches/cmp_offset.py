#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

IDEAL_MV = {"stage": 150.0, "flash": 300.0}
SPAN_MV = 150.0
STEPS = 7
HOLD_TOLERANCE = (0.05, 10.0)  # fraction of the level, plus mV
DISAGREEMENT_MV = 1.0

# TIMING IN NS
WAKE = 60.0
AMPLIFY = WAKE + 1.8
FIRST_STROBE = WAKE + 14.0
PERIOD = 10.0
STROBE_HIGH = 2.8
READ_LEVEL = 0.2  # before each strobe
READ_DECISION = 2.5  # after each strobe
EDGE = 0.2

DECK = """\
* cmp_offset threshold search
.include {header}
.include {netlist}

* The trapezoidal rule took 14 s against 20 s for gear at tt (runs of 2026-12-23).
.option method=trap reltol=5e-4

* SUPPLY, REFERENCES AND BIAS
Vvdd vdd 0 {{vdd}}
Vvss vss 0 0
Vpd pd 0 PWL(0 {{vdd}} 0.5n {{vdd}} 0.7n 0)
Vrefp refp_source 0 0.8
Rrefp refp_source vrefp 50
Vrefn refn_source 0 0.2
Rrefn refn_source vrefn 50
Vcm cm_source 0 0.5
Rcm cm_source vcm 50
XCvcm vcm vss cap_cmim w=40u l=40u
Vbias_supply bias_supply 0 {{vdd}}
Ibias bias_supply ibias 20u
Xbias ibias pd vcm vbn vbp vbcm vcmx vdd vss selpa_bias

* VCMX COPY
* The summing-node switches and stage 2's capacitors hang on a copy of vcmx. Their kick at the
* phase edges left vcmx 100 mV low and recovering through the whole search, while in the
* converter it takes such a kick every half period.
Evcmx vcmx_held 0 vcmx 0 1

* LADDER
Xladder vrefp vrefn r650 r575 r500 r425 r350 vss vdd vss selpa_ladder

* PHASES
* The run starts in power-down, whose operating point is well defined, and wakes up in the
* sample phase. Then the edges follow the clock generator at tt: the early phase opens the
* summing nodes, the sample phase ends 0.4 ns later and the amplify phase starts after 0.6 ns
* of non-overlap. The amplify phase then lasts through the whole search.
Vphise phise 0 PWL(0 {{vdd}} {early}n {{vdd}} {early_end}n 0)
Vphiseb phiseb 0 PWL(0 0 {early}n 0 {early_end}n {{vdd}})
Vphis phis 0 PWL(0 {{vdd}} {sample}n {{vdd}} {sample_end}n 0)
Vphisb phisb 0 PWL(0 0 {sample}n 0 {sample_end}n {{vdd}})
Vphia phia 0 PWL(0 0 {amplify}n 0 {amplified}n {{vdd}})
Vphiab phiab 0 PWL(0 {{vdd}} {amplify}n {{vdd}} {amplified}n 0)
Vamplify amplify 0 PWL(0 0 {amplify}n 0 {amplified}n 1)
Vhold hold 0 PWL(0 1 {hold}n 1 {hold_end}n 0)
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e12

* STROBES
* One decision each period. The other phase's strobe falls 0.5 ns before this one rises, as in
* the clock generator, so the taps carry its reset kick when the comparators under test decide.
Vstrobe strobe_source 0 PULSE(0 {{vdd}} {strobe}n {edge}n {edge}n {strobe_high}n {period}n)
Rstrobe strobe_source strobe 50
Vother other_source 0 PULSE(0 {{vdd}} {other}n {edge}n {edge}n {other_high}n {period}n)
Rother other_source other 50

{stage_network}
{flash_network}
* OTHER-PHASE SUB-ADC ON THE SAME TAPS
* Not under test: it only kicks the taps, so its driver is a plain source behind 1 kohm.
Votherp otherp_source 0 0.55
Vothern othern_source 0 0.45
Rotherp otherp_source otherp 1k
Rothern othern_source othern 1k
Cotherp otherp 0 400f
Cothern othern 0 400f
Xotherh otherp othern r575 r425 other oh ohb vdd vss selpa_sacmp
Xotherl otherp othern r425 r575 other ol olb vdd vss selpa_sacmp

* SUB-ADC UNDER TEST, HIGH COMPARATOR MEASURED
Xstageh stagep stagen r575 r425 strobe qstage qstageb vdd vss selpa_sacmp
Xstagel stagep stagen r425 r575 strobe lstage lstageb vdd vss selpa_sacmp

* FLASH UNDER TEST, TOP COMPARATOR MEASURED
Xflash2 flashp flashn r650 r350 strobe qflash qflashb vdd vss selpa_sacmp
Xflash1 flashp flashn r500 r500 strobe t1 t1b vdd vss selpa_sacmp
Xflash0 flashp flashn r350 r650 strobe t0 t0b vdd vss selpa_sacmp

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
save qstage qstageb qflash qflashb stagep stagen flashp flashn

* BISECTION
* One transient: it stops before each strobe to read the held levels, and after it to read the
* decisions and set the next levels.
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
repeat {steps}
  let last = length(time) - 1
  let level_time = time[last]
  let ls = v(stagep)[last] - v(stagen)[last]
  let lf = v(flashp)[last] - v(flashn)[last]
  let cs = (v(stagep)[last] + v(stagen)[last]) / 2
  let cf = (v(flashp)[last] + v(flashn)[last]) / 2
  delete all
  let read = read + {to_decision}
  stop when time > $&read
  resume
  let last = length(time) - 1
  let decision_time = time[last]
  let ds = v(qstage)[last] - v(qstageb)[last]
  let df = v(qflash)[last] - v(qflashb)[last]
  echo cmp_step $&step $&vs $&ds $&ls $&vf $&df $&lf $&level_time $&decision_time
  echo cmp_cm $&step $&cs $&cf
  if ds > 0
    let high_stage = vs
  else
    let low_stage = vs
  end
  if df > 0
    let high_flash = vf
  else
    let low_flash = vf
  end
  let vs = (low_stage + high_stage) / 2
  let vf = (low_flash + high_flash) / 2
  alter vstage_level dc = $&vs
  alter vflash_level dc = $&vf
  delete all
  let read = read + {to_level}
  stop when time > $&read
  let step = step + 1
  resume
end
echo cmp_bracket $&low_stage $&high_stage $&low_flash $&high_flash
.endc

.end
"""

# Each op-amp runs one MDAC cycle with D = 0 and then stays in its amplify phase. It wakes up in
# the sample phase (summing-node switches, output reset and first-stage reset on, CMFB
# refreshing). The amplify phase opens them in the clock generator's order, and the Cs bottom
# plates step from the sampled level to vcm, so with Cf across the op-amp the output moves to
# Cs/Cf times the sampled difference under the MDAC's own capacitive loop. Each later level
# moves the bottom plates by the change, through 0.3 ns so that the op-amp slews as it would.
# The held level falls short by the loop's gain error and carries the op-amp's offset, so the
# bench reads it before each strobe.
# vcmfb sees only capacitors and gates. Through the wake-up an ideal switch holds it at the
# SC-CMFB's steady state (output CM minus vcm plus vbcm, the charge its refresh capacitors
# carry), and it opens before the sample phase ends, so the output CM is the one the cells give.
# A 1 MH inductor there instead let the operating point settle on a false solution.
# The bootstrapped feedback switch and the sub-DAC switches (tens of ohms in series with Cf and
# Cs) are left out, because Cf stays across the op-amp here.
NETWORK = """\
* {title}
Xota_{tag} sum{tag}n sum{tag}p {tag}p {tag}n cmfb{tag} vbn vbp phis phisb pd vdd vss selpa_ota
Xcmfb_{tag} {tag}p {tag}n vcm vbcm cmfb{tag} phis phia pd vdd vss selpa_sccmfb
B{tag}cm hold{tag}cm 0 V = (v({tag}p) + v({tag}n)) / 2 - v(vcm) + v(vbcm)
S{tag}cm hold{tag}cm cmfb{tag} hold 0 hold_switch
V{tag}_level {tag}_step 0 {start}
R{tag}_level {tag}_step {tag}_level 1k
C{tag}_level {tag}_level 0 0.3p
B{tag}bp bottom{tag}p 0 V = 0.5 + {start} / 2 * (1 - v(amplify)) - (v({tag}_level) - {start}) / 2 * v(amplify)
B{tag}bn bottom{tag}n 0 V = 0.5 - {start} / 2 * (1 - v(amplify)) + (v({tag}_level) - {start}) / 2 * v(amplify)
{capacitors}\
XM{tag}tpn sum{tag}p phise vcmx_held vss sg13_lv_nmos w={wtn}u l=0.13u as={tn[0]}p ad={tn[1]}p ps={tn[2]}u pd={tn[3]}u
XM{tag}tpp sum{tag}p phiseb vcmx_held vcmx_held sg13_lv_pmos w={wtp}u l=0.13u as={tp[0]}p ad={tp[1]}p ps={tp[2]}u pd={tp[3]}u
XM{tag}tnn sum{tag}n phise vcmx_held vss sg13_lv_nmos w={wtn}u l=0.13u as={tn[0]}p ad={tn[1]}p ps={tn[2]}u pd={tn[3]}u
XM{tag}tnp sum{tag}n phiseb vcmx_held vcmx_held sg13_lv_pmos w={wtp}u l=0.13u as={tp[0]}p ad={tp[1]}p ps={tp[2]}u pd={tp[3]}u
XM{tag}rsn {tag}p phis {tag}n vss sg13_lv_nmos w={wrn}u l=0.13u as={rn[0]}p ad={rn[1]}p ps={rn[2]}u pd={rn[3]}u
XM{tag}rsp {tag}p phisb {tag}n vdd sg13_lv_pmos w={wrp}u l=0.13u as={rp[0]}p ad={rp[1]}p ps={rp[2]}u pd={rp[3]}u
C{tag}wsp sum{tag}p vss {wire_sum}f
C{tag}wsn sum{tag}n vss {wire_sum}f
C{tag}wop {tag}p vss {wire_out}f
C{tag}won {tag}n vss {wire_out}f
{load}"""

# Stage 2 samples the stage-1 output through its transmission gates, 100 fF for Cs and for Cf a
# side, with its summing nodes held at vcmx.
STAGE2_LOAD = """\
XMisnp stagep phia s2sp vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMispp stagep phiab s2sp vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMifnp stagep phia s2fp vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMifpp stagep phiab s2fp vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMisnn stagen phia s2sn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMispn stagen phiab s2sn vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMifnn stagen phia s2fn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMifpn stagen phiab s2fn vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
""" + "".join(f"XC2{bank}{unit}{side} vcmx_held s2{bank}{side} cap_cmim w=4.03u l={length}u\n"
              for bank, length in (("s", "4.03"), ("f", "4.005")) for side in "pn" for unit in range(1, 5)) + """\
C2wfp s2fp vss 5f
C2wfn s2fn vss 5f
"""

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|no such vector|Unable to open input file|^Undefined parameter|"
                   r"^Too (few|many) parameters for subcircuit|failed!", re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def fail(message):
    print(f"cmp_offset: {message}", file=sys.stderr)
    sys.exit(1)


def junctions(width):
    """as, ad, ps, pd of a single-finger device (0.34 um diffusion at each end)."""
    return tuple(f"{value:.4g}" for value in (0.34 * width, 0.34 * width, 2 * width + 0.68, 2 * width + 0.68))


def network(tag, title, start, units, unit_size, feedback_size, switches, reset, wire_sum, wire_out, load=""):
    capacitors = "".join(f"XC{tag}s{unit}{side} sum{tag}{side} bottom{tag}{side} cap_cmim w={unit_size}u l={unit_size}u\n"
                         for side in "pn" for unit in range(1, units + 1))
    capacitors += "".join(f"XC{tag}f{unit}{side} sum{tag}{side} {tag}{side} cap_cmim w={unit_size}u l={feedback_size}u\n"
                          for side in "pn" for unit in range(1, units + 1))
    return NETWORK.format(tag=tag, title=title, start=f"{start:.6f}", capacitors=capacitors,
                          wtn=switches[0], wtp=switches[1], tn=junctions(switches[0]), tp=junctions(switches[1]),
                          wrn=reset[0], wrp=reset[1], rn=junctions(reset[0]), rp=junctions(reset[1]),
                          wire_sum=wire_sum, wire_out=wire_out, load=load)


def strobe(step):
    return FIRST_STROBE + step * PERIOD


def deck(header, netlist):
    volts = {name: {"low": (ideal - SPAN_MV) / 1000, "high": (ideal + SPAN_MV) / 1000, "start": ideal / 1000}
             for name, ideal in IDEAL_MV.items()}
    stage = network("stage", "STAGE 1 IN ITS AMPLIFY PHASE, DRIVING STAGE 2 AND ITS SUB-ADC", volts["stage"]["start"],
                    4, "5.72", "5.662", (4, 16), (16, 32), 5, 25, STAGE2_LOAD)
    flash = network("flash", "STAGE 4 IN ITS AMPLIFY PHASE, DRIVING THE FLASH", volts["flash"]["start"],
                    4, "4.03", "4.005", (2, 8), (4, 8), 3, 20)
    read = FIRST_STROBE - READ_LEVEL
    return DECK.format(header=header, netlist=netlist, steps=STEPS, stage_network=stage, flash_network=flash,
                       amplify=AMPLIFY, amplified=AMPLIFY + 0.2, early=WAKE + 0.6, early_end=WAKE + 0.8,
                       sample=WAKE + 1.0, sample_end=WAKE + 1.2, hold=WAKE + 0.3, hold_end=WAKE + 0.4,
                       strobe=FIRST_STROBE, strobe_high=STROBE_HIGH,
                       period=PERIOD, edge=EDGE, other=f"{FIRST_STROBE + 2 * EDGE + STROBE_HIGH + 0.1 - PERIOD:.4g}",
                       other_high=f"{PERIOD - STROBE_HIGH - 4 * EDGE - 0.6:.4g}",
                       first_read=f"{read * 1e-9:.6e}", to_decision=f"{(READ_LEVEL + READ_DECISION) * 1e-9:.6e}",
                       to_level=f"{(PERIOD - READ_LEVEL - READ_DECISION) * 1e-9:.6e}",
                       stop=f"{strobe(STEPS - 1) + READ_DECISION + 0.5:g}",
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


def offsets(log, vdd):
    """Input-referred offsets in mV, {stage, flash}, and the output CM at the last strobe, {stage_cm, flash_cm}."""
    if found := ERROR.search(log):
        fail(f"ngspice reported: {found.group(0).strip()}")
    field = rf"[ \t]+({NUMBER})"
    steps = re.findall(rf"(?m)^cmp_step{field * 9}[ \t]*$", log)
    common = re.findall(rf"(?m)^cmp_cm{field * 3}[ \t]*$", log)
    bracket = re.findall(rf"(?m)^cmp_bracket{field * 4}[ \t]*$", log)
    if len(steps) != STEPS or len(common) != STEPS or len(bracket) != 1:
        fail(f"the search is incomplete ({len(steps)} of {STEPS} steps, {len(bracket)} brackets)")
    searches = {"stage": (1, 2, 3), "flash": (4, 5, 6)}
    tried = {name: {-1: [], 1: []} for name in searches}
    for number, step in enumerate(steps):
        values = [float(x) for x in step]
        if values[0] != number:
            fail(f"step {number} is out of order")
        level_time, decision_time = values[7] * 1e9, values[8] * 1e9
        if not (strobe(number) - READ_LEVEL <= level_time <= strobe(number)
                and strobe(number) + READ_DECISION <= decision_time <= strobe(number) + EDGE + STROBE_HIGH):
            fail(f"step {number} was read at {level_time:.3f} and {decision_time:.3f} ns, "
                 f"not around the strobe at {strobe(number):g} ns")
        for name, (searched, swing, held) in searches.items():
            sign = decided(values[swing], vdd, f"{name} step {number}")
            tried[name][sign].append(applied(values[searched], values[held], f"{name} step {number}"))
    found = {}
    for name, decisions in tried.items():
        if not decisions[-1] or not decisions[1]:
            fail(f"the {name} threshold lies outside {IDEAL_MV[name]:g} +- {SPAN_MV:g} mV "
                 f"(every decision was {'high' if decisions[1] else 'low'})")
        below, above = max(decisions[-1]), min(decisions[1])
        if below - above > DISAGREEMENT_MV / 1000:
            fail(f"the {name} comparator decided low at {1000 * below:.3f} mV and high at {1000 * above:.3f} mV")
        found[name] = 500 * (below + above) - IDEAL_MV[name]
    found["stage_cm"], found["flash_cm"] = (1000 * float(x) for x in common[-1][1:])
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
