#!/usr/bin/env python3
import os
import re
import subprocess
import time
from pathlib import Path

import adc_measure as measure

STAGES = ("s1", "s2")
CELLS = ("selpa_ota", "selpa_sccmfb", "selpa_bias", "selpa_bootsw", "selpa_subdac", "selpa_sacmp", "selpa_ladder")
DRAWN = ("selpa_ota", "selpa_sccmfb", "selpa_mdac1")
SPICE = Path(__file__).resolve().parent.parent / "spice"
WIRED_NETS = ("sump", "sumn", "outp", "outn")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|t|g|k|m|u|n|p|f)?f?", re.I)
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|Unable to open input file|^Undefined parameter|"
                   r"^Too (few|many) parameters for subcircuit|is not a valid .* line, ignored|out of memory", re.M)


# EXTRACTED WIRING

def spice_value(word):
    """A SPICE number with an optional scale suffix (1.5f, 2e-15, 3meg); anything else is an error."""
    found = NUMBER.fullmatch(word)
    if not found:
        raise measure.MeasureError(f"not a SPICE number: {word}")
    return float(found[1]) * SUFFIX.get((found[2] or "").lower(), 1.0)


def subcircuit(text, name):
    """(ports, element lines) of the first definition of a subcircuit, continuations joined.

    ngspice keeps the first definition of a subcircuit and ignores later ones, and so does this."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    ports, body, inside = None, None, False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower() and body is None:
            ports = [word.lower() for word in words[2:] if "=" not in word]
            body, inside = [], True
        elif inside and keyword == ".ends":
            inside = False
        elif inside and keyword == ".subckt":
            raise measure.MeasureError(f"subcircuit {name} has no .ends before the next .subckt")
        elif inside:
            body.append(line)
    if body is None:
        raise measure.MeasureError(f"no subcircuit {name} in the netlist")
    if inside:
        raise measure.MeasureError(f"subcircuit {name} has no .ends")
    return ports, body


def element_nodes(line):
    """The nets that one element line connects."""
    words = line.split()
    kind = words[0][0].lower()
    if kind == "x":
        head = []
        for word in words[1:]:
            if "=" in word:
                break
            head.append(word)
        if len(head) < 2:
            raise measure.MeasureError(f"instance without nets and a subcircuit: {line}")
        return head[:-1]
    count = {"m": 4, "q": 3}.get(kind, 2 if kind in "rclvibde" else 0)
    if not count or len(words) < count + 2:
        raise measure.MeasureError(f"element not read: {line}")
    return words[1:count + 1]


def wire_capacitance(text, cell, nets):
    """{net: farads} of the plain capacitors of one subcircuit that touch each net.

    A capacitor given by a model and its size (a MIM device) is the design's own and is left out,
    and so is the gate fringe that the finger merger gives back to a merged device (Cfr_), which
    belongs to that device. A capacitor between two of the nets counts for both."""
    wanted = {net.lower(): 0.0 for net in nets}
    seen = set()
    for line in subcircuit(text, cell)[1]:
        seen.update(net.lower() for net in element_nodes(line))
        words = line.split()
        if words[0][0].lower() != "c" or words[0].lower().startswith("cfr_"):
            continue
        if NUMBER.fullmatch(words[3]):
            farads = spice_value(words[3])
            if farads < 0:
                raise measure.MeasureError(f"{cell}: negative capacitor: {line}")
            for net in {words[1].lower(), words[2].lower()}:
                if net in wanted:
                    wanted[net] += farads
        elif not (re.fullmatch(r"[a-z_]\w*", words[3], re.I) and len(words) > 4):
            raise measure.MeasureError(f"{cell}: capacitor value not read: {line}")
    missing = [net for net in wanted if net not in seen]
    if missing:
        raise measure.MeasureError(f"{cell}: no net {', '.join(missing)}")
    return wanted


def internal_nets(text, cell):
    """The nets of a subcircuit that are not its ports."""
    ports, body = subcircuit(text, cell)
    nets = {net.lower() for line in body for net in element_nodes(line)}
    return sorted(nets - set(ports) - {"0", "gnd"})


# The nets of the op-amp and the CMFB that are sump, sumn, outp and outn in selpa_mdac1.
PLACED = {"selpa_ota": {"inn": "sump", "inp": "sumn", "outp": "outp", "outn": "outn"},
          "selpa_sccmfb": {"outp": "outp", "outn": "outn"}}


def stage1_wiring(text):
    """({net: farads} to add to the stage-1 network, {net: farads} of selpa_mdac1 itself).

    The op-amp and the CMFB are placed in selpa_mdac1, so its nets also carry their own wiring,
    which their netlists in the network already hold. That share is taken off, so that no wire
    is counted twice, and what is left goes to vss."""
    whole = wire_capacitance(text, "selpa_mdac1", WIRED_NETS)
    added = dict(whole)
    for cell, nets in PLACED.items():
        own = wire_capacitance(text, cell, nets)
        for port, net in nets.items():
            added[net] -= own[port]
    for net, farads in added.items():
        if farads < -1e-18:
            raise measure.MeasureError(f"selpa_mdac1 has {whole[net] * 1e15:.2f} fF on {net}, less than its placed "
                                       f"op-amp and CMFB hold there, so they are not placed as drawn")
        added[net] = max(farads, 0.0)
    return added, whole


def bench_nets(bench, cells_text, cells):
    """Every net of the bench's own lines, and the inner nets of each instance of a listed cell."""
    inner = {cell: internal_nets(cells_text, cell) for cell in cells}
    nets = set()
    for line in bench.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        nodes = element_nodes(line)
        nets.update(node.lower() for node in nodes)
        if words[0][0].lower() == "x":
            cell = words[len(nodes) + 1].lower()
            nets.update(f"{words[0].lower()}.{net}" for net in inner.get(cell, []))
    return sorted(nets - {"0", "gnd"})


# NETWORK

STAGE_1 = {
    "unit": "w=5.72u l=5.72u", "unit_f": "w=5.72u l=5.7u",
    "sum_n": "w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u",
    "sum_p": "w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u",
    "reset_n": "w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u",
    "reset_p": "w=32u l=0.13u as=10.88p ad=10.88p ps=64.68u pd=64.68u",
}
STAGES_2_TO_4 = {
    "unit": "w=4.03u l=4.03u", "unit_f": "w=4.03u l=4.005u",
    "sum_n": "w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
    "sum_p": "w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u",
    "reset_n": "w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u",
    "reset_p": "w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u",
}
# The wire estimates of selpa_mdac, which is not a listed cell.
STAGES_2_TO_4_WIRES = {"sump": 3e-15, "sumn": 3e-15, "outp": 10e-15, "outn": 10e-15, "bfp": 5e-15, "bfn": 5e-15}
GATE_N = "w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u"
GATE_P = "w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u"

# Charge equations of the capacitor-only nodes: a summing node moves with its output by about
# Cf/(Cs + Cf + Cin), with Cin the input pair's gate, and vcmfb with the output CM through Cc
# against the second-stage gates.
FEEDBACK = {"s1": 0.38, "s2": 0.30}
CMFB_SHARE = 0.5


def gate_pair(name, a, b, on, onb):
    return (f"XM{name}n {a} {on} {b} 0 sg13_lv_nmos {GATE_N}\n"
            f"XM{name}p {a} {onb} {b} vdd sg13_lv_pmos {GATE_P}\n")


def banks(p, size, early, earlyb):
    """The Cs and Cf units of both sides with their summing-node switches, named after p."""
    text = ""
    for side in "pn":
        for unit in range(1, 5):
            text += f"x{p}cs{unit}{side} {p}sum{side} {p}bs{side} cap_cmim {size['unit']}\n"
            text += f"x{p}cf{unit}{side} {p}sum{side} {p}bf{side} cap_cmim {size['unit_f']}\n"
        text += f"XM{p}t{side}n {p}sum{side} {early} vcmx 0 sg13_lv_nmos {size['sum_n']}\n"
        text += f"XM{p}t{side}p {p}sum{side} {earlyb} vcmx vcmx sg13_lv_pmos {size['sum_p']}\n"
    return text


def network(stage, wires):
    """The amplify-phase MDAC around one op-amp, its loop broken at the op-amp outputs."""
    size = STAGE_1 if stage == "s1" else STAGES_2_TO_4
    p = stage
    text = f"* {'STAGE 1' if stage == 's1' else 'STAGES 2 TO 4'}\n"

    if stage == "s1":
        text += "".join(f"x{p}in{bank}{side} vin{side} {p}b{bank}{side} phis phisb vdd 0 selpa_bootsw\n"
                        for bank in "sf" for side in "pn")
    else:
        text += "".join(gate_pair(f"{p}in{bank}{side}", f"vin{side}", f"{p}b{bank}{side}", "phis", "phisb")
                        for bank in "sf" for side in "pn")
    text += banks(p, size, "phise", "phiseb")
    text += "".join(f"x{p}bo{side} {p}out{side} {p}bf{side} phia phiab vdd 0 selpa_bootsw\n" for side in "pn")
    text += f"XM{p}rsn {p}outp phis {p}outn 0 sg13_lv_nmos {size['reset_n']}\n"
    text += f"XM{p}rsp {p}outp phisb {p}outn vdd sg13_lv_pmos {size['reset_p']}\n"
    text += f"x{p}dac h l phia {p}bsp {p}bsn vrefp vcm vrefn vdd 0 selpa_subdac\n"
    text += f"x{p}ota {p}sumn {p}sump {p}oap {p}oan {p}vcmfb vbn vbp phise phiseb pd vdd 0 selpa_ota\n"
    text += f"x{p}cmfb {p}outp {p}outn vcm vbcm {p}vcmfb phis phia pd vdd 0 selpa_sccmfb\n"
    text += "".join(f"c{p}w{net} {p}{net} 0 {farads:.6g}\n" for net, farads in wires.items() if farads > 0)

    text += "* next stage sampling, its sub-ADC, and the wire between the stages\n"
    text += "".join(gate_pair(f"{p}nx{bank}{side}", f"{p}out{side}", f"{p}nb{bank}{side}", "phia", "phiab")
                    for bank in "sf" for side in "pn")
    text += banks(f"{p}n", STAGES_2_TO_4, "phiae", "phiaeb")
    text += "".join(f"c{p}wire{side} {p}out{side} 0 15f\n" for side in "pn")
    text += f"x{p}adch {p}outp {p}outn r575 r425 strobe {p}qh {p}qhb vdd 0 selpa_sacmp\n"
    text += f"x{p}adcl {p}outp {p}outn r425 r575 strobe {p}ql {p}qlb vdd 0 selpa_sacmp\n"

    text += "* probes\n"
    for side in "pn":
        text += f"v{p}pr{side} {p}out{side} {p}oa{side} dc 0 ac 0\n"
        text += f"i{p}pr{side} 0 {p}out{side} dc 0 ac 0\n"
    return text


def copies(stage, targets):
    """DC copies of the capacitor-only nodes.

    Each node is held through 1 GH at the level that its own charge equation gives for the
    present outputs, so the operating point is the one the transient ended at, while the copies
    are open from about 10 Hz up and the sweep starts at 1 kHz."""
    p, t = stage, targets[stage]
    k = FEEDBACK[stage]
    levels = {
        "sump": f"{t['sump']:.9g} + {k}*(v({p}outp) - {t['outp']:.9g})",
        "sumn": f"{t['sumn']:.9g} + {k}*(v({p}outn) - {t['outn']:.9g})",
        "vcmfb": f"{t['vcmfb']:.9g} + {CMFB_SHARE / 2}*(v({p}outp) + v({p}outn) - {t['outp'] + t['outn']:.9g})",
        "bopct": f"{t['bopct'] - t['bopcb']:.9g} + v(x{p}bop.cb)",
        "bonct": f"{t['bonct'] - t['boncb']:.9g} + v(x{p}bon.cb)",
    }
    text = f"* {stage} copies\n"
    for name, level in levels.items():
        text += f"b{p}{name} x{p}{name} 0 v = {level}\n"
        text += f"r{p}{name} x{p}{name} y{p}{name} 1\n"
        text += f"l{p}{name} y{p}{name} {TARGETS[stage][name]} 1e9\n"
    return text


TARGETS = {stage: {"sump": f"{stage}sump", "sumn": f"{stage}sumn", "outp": f"{stage}outp", "outn": f"{stage}outn",
                   "vcmfb": f"{stage}vcmfb", "bopct": f"x{stage}bop.ct", "bopcb": f"x{stage}bop.cb",
                   "bonct": f"x{stage}bon.ct", "boncb": f"x{stage}bon.cb"} for stage in STAGES}
COMPARED = ("sump", "sumn", "vcmfb", "bopct", "bonct")
BIAS_TOLERANCE_MV = 10

COMMON = """\
.include {header}
.include {netlist}

{options}

* SUPPLY, REFERENCES AND BIAS
vvdd vdd 0 {{vdd}}
vrefp_src refp_src 0 0.8
rrefp refp_src vrefp 50
vrefn_src refn_src 0 0.2
rrefn refn_src vrefn 50
vcm_src cm_src 0 0.5
rcm cm_src vcm 50
xcrefp1 vrefp 0 cap_cmim w=40u l=40u
xcrefp2 vrefp 0 cap_cmim w=40u l=40u
xcrefn1 vrefn 0 cap_cmim w=40u l=40u
xcrefn2 vrefn 0 cap_cmim w=40u l=40u
xcvcm1 vcm 0 cap_cmim w=40u l=40u
xcvcm2 vcm 0 cap_cmim w=40u l=40u
vbias_supply bias_supply 0 {{vdd}}
ibias bias_supply ibias 20u
xbias ibias pd vcm vbn vbp vbcm vcmx vdd 0 selpa_bias
xladder vrefp vrefn r650 r575 r500 r425 r350 pd vdd 0 selpa_ladder

* INPUT AND DECISION
* Zero input and D = 0, so both outputs rest at the CM and both plates of Cs at vcm.
vinp_src inp_src 0 0.5
rinp inp_src vinp 50
vinn_src inn_src 0 0.5
rinn inn_src vinn 50
vh h 0 0
vl l 0 {{vdd}}
vstrobe strobe 0 0

{phases}
{networks}"""

# Sample in phis, amplify in phia, 200 ps edges. The early phases fall 0.4 ns ahead. The run
# starts in power-down, where the CMFB capacitors hold their nominal charge, and ends late in
# the fourth amplify phase, so that a run stays near one minute. The summing nodes are then
# about 13 mV below where they stand after seven periods, as vcmx recovers from power-down, and
# the margins at tt were 0.2 degree apart. The transient only sets the bias, so it keeps the
# default tolerance. Only its last nanosecond is kept, and ngspice would then cap the step at a
# fiftieth of that, 20 ps, through all 199 ns (10 000 time points, 95 s at tt); the largest step
# is therefore given as 0.5 ns.
PHASES_SWITCHING = """\
* PHASES
vpd pd 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
vphis phis 0 pulse(0 {vdd} 0.5n 0.2n 0.2n 23.6n 50n)
vphisb phisb 0 pulse({vdd} 0 0.5n 0.2n 0.2n 23.6n 50n)
vphise phise 0 pulse(0 {vdd} 0.5n 0.2n 0.2n 23.2n 50n)
vphiseb phiseb 0 pulse({vdd} 0 0.5n 0.2n 0.2n 23.2n 50n)
vphia phia 0 pulse(0 {vdd} 25.5n 0.2n 0.2n 23.6n 50n)
vphiab phiab 0 pulse({vdd} 0 25.5n 0.2n 0.2n 23.6n 50n)
vphiae phiae 0 pulse(0 {vdd} 25.5n 0.2n 0.2n 23.2n 50n)
vphiaeb phiaeb 0 pulse({vdd} 0 25.5n 0.2n 0.2n 23.2n 50n)"""
STOP = 199e-9
# KLU stopped at the first time point at ss_cold, with trouble at vrefp, after a 0.7 % change of
# a capacitor; the default solver goes through.
TRANSIENT_OPTIONS = ".option reltol=1e-3 sparse"

# The loop is probed at the 0.1 % level, so the tolerance is tighter than in the converter runs.
# KLU stopped with 'out of memory' on any .nodeset, so the sweeps take the default solver.
AC_OPTIONS = ".option reltol=1e-4 sparse"

# The amplify phase held, for the operating point and the sweeps.
PHASES_HELD = """\
* PHASES
vpd pd 0 0
vphis phis 0 0
vphisb phisb 0 {vdd}
vphise phise 0 0
vphiseb phiseb 0 {vdd}
vphia phia 0 {vdd}
vphiab phiab 0 0
vphiae phiae 0 {vdd}
vphiaeb phiaeb 0 0"""


def transient_deck(header, netlist, wires, saved):
    lines = [" ".join(f"v({net})" for net in saved[start:start + 16]) for start in range(0, len(saved), 16)]
    return ("* opamp_ac transient: the amplify phase that sets the bias\n"
            + COMMON.format(header=header, netlist=netlist, options=TRANSIENT_OPTIONS, phases=PHASES_SWITCHING,
                            networks=networks(wires))
            + "\n.control\n" + "".join(f"save {line}\n" for line in lines)
            + f"tran 0.5n {STOP:.4g} {STOP - 1e-9:.4g} 0.5n\n"
            + "let last = length(time) - 1\n"
            + f"if time[last] < {STOP - 0.05e-9:.5g}\n  echo \"error: transient stopped at $&time[last] s\"\n  quit 1\nend\n"
            + "set wr_singlescale\nset wr_vecnames\nwrdata transient_end.dat all\n.endc\n.end\n")


def end_state(path):
    """Node voltages at the last point of the transient, by node name in lower case."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise measure.MeasureError(f"{path}: no data")
    names = [name.lower() for name in rows[0]]
    if len(rows[-1]) != len(names):
        raise measure.MeasureError(f"{path}: {len(rows[-1])} values under {len(names)} names")
    state = {}
    for name, word in zip(names, rows[-1]):
        if name == "time":
            continue
        name = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if name in state:
            raise measure.MeasureError(f"{path}: {name} stands twice")
        state[name] = spice_value(word)
    return state


def targets_of(state):
    found = {}
    for stage in STAGES:
        found[stage] = {}
        for name, node in TARGETS[stage].items():
            if node.lower() not in state:
                raise measure.MeasureError(f"the transient gives no level of {node}")
            found[stage][name] = state[node.lower()]
    return found


def networks(wires):
    return "\n".join(network(stage, wires if stage == "s1" else STAGES_2_TO_4_WIRES) for stage in STAGES)


AC_CONTROL = """\
.control
op
{printed}

* RETURN RATIOS
* Middlebrook's double injection at each output pair, DM with opposite and CM with equal
* injections: T = (Tv*Ti - 1)/(Tv + Ti + 2).
save {probed}
foreach phase 180 0
  if $phase = 180
    set mode = dm
  else
    set mode = cm
  end
{voltage_on}
  ac dec 20 1k 10g
{voltage_ratio}
  set voltage_plot = $curplot
{current_on}
  ac dec 20 1k 10g
{current_ratio}
end
.endc
.end
"""


def ac_deck(header, netlist, wires, targets, state):
    body = COMMON.format(header=header, netlist=netlist, options=AC_OPTIONS, phases=PHASES_HELD,
                         networks=networks(wires))
    driven = {line.split()[1].lower() for line in body.splitlines() if line[:1].lower() == "v"}
    printed = [f"let level = v({TARGETS[stage][name]})\necho \"bias {stage} {name} $&level\""
               for stage in STAGES for name in COMPARED]
    probed, voltage_on, voltage_ratio, current_on, current_ratio = [], [], [], [], []
    for s in STAGES:
        probed += [f"v({s}oap)", f"v({s}oan)", f"v({s}outp)", f"v({s}outn)", f"i(v{s}prp)", f"i(v{s}prn)"]
        voltage_on += [f"  alter v{s}prp acmag = 1", f"  alter v{s}prn acmag = 1", f"  alter v{s}prn acphase = $phase",
                       f"  alter i{s}prp acmag = 0", f"  alter i{s}prn acmag = 0"]
        voltage_ratio += [
            "  if $phase = 180",
            f"    let tv{s} = -(v({s}oap) - v({s}oan))/(v({s}outp) - v({s}outn))",
            "  else",
            f"    let tv{s} = -(v({s}oap) + v({s}oan))/(v({s}outp) + v({s}outn))",
            "  end"]
        current_on += [f"  alter v{s}prp acmag = 0", f"  alter v{s}prn acmag = 0", f"  alter i{s}prp acmag = 1",
                       f"  alter i{s}prn acmag = 1", f"  alter i{s}prn acphase = $phase"]
        current_ratio += [
            "  if $phase = 180",
            f"    let ia{s} = i(v{s}prp) - i(v{s}prn)",
            "  else",
            f"    let ia{s} = i(v{s}prp) + i(v{s}prn)",
            "  end",
            f"  let ti{s} = ia{s}/(2 - ia{s})",
            f"  let tv{s} = {{$voltage_plot}}.tv{s}",
            f"  let loop_{s} = (tv{s}*ti{s} - 1)/(tv{s} + ti{s} + 2)",
            f"  wrdata loop_{{$mode}}_{s}.dat loop_{s}"]
    return ("* opamp_ac: return ratio of each op-amp in its amplify-phase MDAC\n"
            + body + "\n" + "".join(copies(stage, targets) for stage in STAGES)
            + "* START FROM THE TRANSIENT'S LAST POINT\n"
            + "".join(f".nodeset v({node})={value:.9g}\n" for node, value in sorted(state.items())
                      if node not in driven)
            + AC_CONTROL.format(printed="\n".join(printed), probed=" ".join(probed),
                                voltage_on="\n".join(voltage_on), voltage_ratio="\n".join(voltage_ratio),
                                current_on="\n".join(current_on), current_ratio="\n".join(current_ratio)))



# FIGURES

def margins(folder):
    """{(mode, stage): (margin in degrees, unity-gain frequency)} of the four loop files."""
    found = {}
    for mode in ("dm", "cm"):
        for stage in STAGES:
            found[mode, stage] = measure.phase_margin(*measure.read_loop(Path(folder) / f"loop_{mode}_{stage}.dat"))
    return found


def levels(log, tag):
    """{stage: {node: volts}} from the lines 'TAG STAGE NODE VALUE' of an ngspice log."""
    found = {}
    for stage, name, value in re.findall(rf"(?m)^{tag} (\w+) (\w+) (\S+)\s*$", log):
        if name in found.setdefault(stage, {}):
            raise measure.MeasureError(f"{tag} {stage} {name} stands twice in the log")
        found[stage][name] = spice_value(value)
    return found


def check_levels(found, wanted, tag):
    for stage, names in wanted.items():
        missing = [name for name in names if name not in found.get(stage, {})]
        if missing:
            raise measure.MeasureError(f"the log gives no {tag} of {stage} {', '.join(missing)}")


def op_difference(transient, bias):
    """(largest |bias - transient| in mV, where) over the compared nodes."""
    spread = [(abs(bias[stage][name] - transient[stage][name]) * 1e3, f"{stage} {name}")
              for stage in STAGES for name in COMPARED]
    return max(spread)


def check_bias(difference, where):
    """Margins taken at a bias other than the transient's are not the circuit's, so they fail."""
    if not difference <= BIAS_TOLERANCE_MV:
        raise measure.MeasureError(f"the op/ac bias is {difference:.2f} mV from the transient at {where}, "
                                   f"beyond {BIAS_TOLERANCE_MV:g} mV")


def simulate(folder, name, text, environment):
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.log").write_text(done.stdout)
    if done.returncode != 0:
        raise measure.MeasureError(f"ngspice exited with {done.returncode}, see {folder / (name + '.log')}")
    if found := ERROR.search(done.stdout):
        raise measure.MeasureError(f"ngspice reported in {name}.log: {found.group(0).strip()}")
    return done.stdout


def with_support(text, spice=SPICE):
    """The netlist text, with the schematics of the undrawn cells it lacks appended from spice/.

    The stage-1 configuration lists only the drawn cells, so the bias, switches, sub-DAC,
    comparator and ladder around them come from their schematics there. A drawn cell must be in
    the netlist itself, because its extracted view is the one under test."""
    present = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
    absent = [cell for cell in DRAWN if cell not in present]
    if absent:
        raise measure.MeasureError(f"the netlist lacks the drawn cell {', '.join(absent)}")
    support = [cell for cell in CELLS if cell not in present]
    for cell in support:
        path = spice / f"{cell}.spice"
        if not path.is_file():
            raise measure.MeasureError(f"{path}: no such file")
        text += "\n" + path.read_text()
    return text, support


def run(folder, header, netlist):
    text, support = with_support(Path(netlist).read_text())
    wires, whole = stage1_wiring(text)
    folder.mkdir(parents=True, exist_ok=True)
    if support:
        print(f"schematics from spice/: {', '.join(support)}")
        netlist = folder / "cells_with_support.spice"
        netlist.write_text(text)
    for stale in folder.glob("loop_*.dat"):
        stale.unlink()
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    environment = dict(os.environ)
    environment.setdefault("PDK", "ihp-sg13g2")
    started = time.monotonic()

    body = COMMON.format(header=header, netlist=netlist, options=TRANSIENT_OPTIONS, phases=PHASES_SWITCHING,
                         networks=networks(wires))
    saved = bench_nets(body, text, CELLS)
    simulate(folder, "opamp_ac_tran", transient_deck(header, netlist, wires, saved), environment)
    state = end_state(folder / "transient_end.dat")
    missing = [net for net in saved if net not in state]
    if missing:
        raise measure.MeasureError(f"the transient gives no level of {', '.join(missing[:5])}")
    state = {net: state[net] for net in saved}
    transient = targets_of(state)
    bias = levels(simulate(folder, "opamp_ac", ac_deck(header, netlist, wires, transient, state), environment), "bias")
    check_levels(bias, {stage: COMPARED for stage in STAGES}, "bias")
    difference, where = op_difference(transient, bias)
    print(f"op_diff_mv = {difference:.4f}")
    check_bias(difference, where)
    loops = margins(folder)

    for net in WIRED_NETS:
        print(f"selpa_mdac1 {net}: {whole[net] * 1e15:.2f} fF, {wires[net] * 1e15:.2f} fF beyond the placed cells")
    for net in ("sump", "sumn"):
        print(f"wire_sum_ff = {wires[net] * 1e15:.3f}")
    for net in ("outp", "outn"):
        print(f"wire_out_ff = {wires[net] * 1e15:.3f}")
    for (mode, stage), (margin, unity) in loops.items():
        print(f"{stage} {mode}: {margin:.2f} deg at {unity / 1e6:.2f} MHz")
    for mode in ("dm", "cm"):
        for stage in STAGES:
            print(f"pm_{mode}_deg = {loops[mode, stage][0]:.3f}")
        for stage in STAGES:
            print(f"ugf_{mode}_mhz = {loops[mode, stage][1] / 1e6:.3f}")
    print(f"largest bias error at {where}")
    print(f"ngspice ran for {time.monotonic() - started:.0f} s")


def work():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise measure.MeasureError(f"{error.args[0]} is not set") from None
    for path in (header, netlist):
        if not Path(path).is_file():
            raise measure.MeasureError(f"{path}: no such file")
    run(measure.run_folder(), header, netlist)


if __name__ == "__main__":
    measure.main(work)
