"""Parameters of the real-number model, from block simulations at the run's corner."""

import os
import re
import subprocess
from pathlib import Path

import adc_measure as measure
import cmp_offset

ROOT = Path(__file__).resolve().parent.parent
VREF = 0.3
REGIONS = {-1: "minus", 0: "zero", 1: "plus"}
# Stages 2 and 3 share the "mdac" set: both drive an MDAC, a sub-ADC and the same wire, and the
# clock generator builds their phases alike. Stage 4 drives the flash alone.
STAGE_SETS = ("stage1", "mdac", "stage4")
NAMES = tuple(name for stage in STAGE_SETS
              for name in (*(f"{stage}_{kind}_{region}" for kind in ("gain", "offset") for region in REGIONS.values()),
                           f"{stage}_settle")) \
    + ("stage_offset_high", "stage_offset_low", "flash_offset_high", "flash_offset_mid", "flash_offset_low")

# STAGE SEQUENCE
# (input, stage-1 decision, stage-2 decision) for samples 2 on. Samples 2 to 7 put the stage-1
# residue at -0.6 and +0.6 V in each of its regions, and stage 2 takes them at the ends of its
# outer regions. Samples 8 to 11 give stage 2 the rest of its region ends. Sample 12 repeats
# sample 7 and is followed by a long low and a long high clock phase, so that the residues of
# every stage can be read at the end of a normal window and again when fully settled. Stage 4
# runs on the phases of stage 2 and takes its decisions. Its input is stage 1's ideal residue from
# a source of its own that stands for stage 3.
SEQUENCE = ((-0.6, -1, -1), (0.0, -1, 1), (-0.3, 0, -1), (0.3, 0, 1), (0.0, 1, -1), (0.6, 1, 1),
            (-0.3, -1, -1), (0.3, 1, 1), (-0.15, 0, 0), (0.15, 0, 0), (0.6, 1, 1))
FIRST = 2
PERIOD = 50.0
HOLD = 125.0                   # extra time of the long phases, ns
STAGE1_POINTS = {-1: (2, 3), 0: (4, 5), 1: (6, 7)}
STAGE2_POINTS = {-1: (2, 8), 0: (10, 11), 1: (9, 3)}
# (input, output, end points, window) of the measures of each parameter set
STAGE_MEASURES = {"stage1": ("vi", "vo", STAGE1_POINTS, "window1"), "mdac": ("vo", "vq", STAGE2_POINTS, "window2"),
                  "stage4": ("vx", "vy", STAGE2_POINTS, "window4")}
SETTLED_SAMPLE = FIRST + len(SEQUENCE) - 1
NORMAL_SAMPLE = SETTLED_SAMPLE - 1

STAGE_DECK = """\
* model block run: stages 1, 2 and 4 with forced decisions
.include {header}
.include {netlist}
.include {spice}/selpa_mdac.spice
.include {spice}/selpa_subadc.spice
.include {spice}/selpa_flash2.spice

* SUPPLIES
vdda vdda 0 {{vdd}}
vssa vssa 0 0

* The run starts in power-down, where the CMFB capacitors and the held outputs have defined levels.
vpd pd 0 pwl(0 {{vdd}} 2n {{vdd}} 2.2n 0)

* REFERENCES AND BIAS
vrefp_src refp_src 0 0.8
rrefp refp_src vrefp 50
vrefn_src refn_src 0 0.2
rrefn refn_src vrefn 50
vcm_src cm_src 0 0.5
rcm cm_src vcm 50
xcrefp1 vrefp vssa cap_cmim w=40u l=40u
xcrefp2 vrefp vssa cap_cmim w=40u l=40u
xcrefn1 vrefn vssa cap_cmim w=40u l=40u
xcrefn2 vrefn vssa cap_cmim w=40u l=40u
xcvcm1 vcm vssa cap_cmim w=40u l=40u
xcvcm2 vcm vssa cap_cmim w=40u l=40u
vbias_supply bias_supply 0 {{vdd}}
ibias bias_supply ibias 20u
xbias ibias pd vcm vbn vbp vbcm vcmx vdda vssa selpa_bias
xladder vrefp vrefn r650 r575 r500 r425 r350 pd vdda vssa selpa_ladder

* CLOCK
vclk_src clk_src 0 pwl({clock})
rclk clk_src clk 50
xclk clk pd phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb stb1 stb2 vdda vssa selpa_clkgen

* INPUT
vinp_src inp_src 0 pwl({inp})
vinn_src inn_src 0 pwl({inn})
rinp inp_src vinp 50
rinn inn_src vinn 50

* FORCED DECISIONS
* Each stage takes its decision 3 ns into its amplify phase.
vh1 h1 0 pwl({h1})
vl1 l1 0 pwl({l1})
vh2 h2 0 pwl({h2})
vl2 l2 0 pwl({l2})

* STAGES 1 AND 2
xs1 vinp vinn o1p o1n h1 l1 phi1 phi1b phi1e phi1eb phi2 phi2b vrefp vcm vrefn vcmx vbn vbp vbcm
+ pd vdda vssa selpa_mdac1
xa2 o1p o1n r575 r425 stb2 q2h q2l vdda vssa selpa_subadc
xs2 o1p o1n o2p o2n h2 l2 phi2 phi2b phi2e phi2eb phi1 phi1b vrefp vcm vrefn vcmx vbn vbp vbcm
+ pd vdda vssa selpa_mdac
Cwo1p o1p vssa 15f
Cwo1n o1n vssa 15f

* STAGE-2 LOAD
* Stage 3 and its comparators: 200 fF of sampling capacitors, two comparator inputs and the wire.
cl2p o2p vssa 330f
cl2n o2n vssa 330f

* STAGE 4 AND THE FLASH
* Its input stands for stage 3's output behind 50 ohm and moves in the middle of phi1, while
* stage 4 amplifies.
vin4p_src in4p_src 0 pwl({in4p})
vin4n_src in4n_src 0 pwl({in4n})
rin4p in4p_src in4p 50
rin4n in4n_src in4n 50
Cwo3p in4p vssa 15f
Cwo3n in4n vssa 15f
xs4 in4p in4n o4p o4n h2 l2 phi2 phi2b phi2e phi2eb phi1 phi1b vrefp vcm vrefn vcmx vbn vbp vbcm
+ pd vdda vssa selpa_mdac
xflash o4p o4n r650 r500 r350 stb1 t2 t1 t0 vdda vssa selpa_flash2
Cwo4p o4p vssa 10f
Cwo4n o4n vssa 10f

.control
* The trapezoidal rule and the tolerance of the stage-1 bench.
option rshunt=1e12
option reltol=1e-3 method=trap
save vinp vinn o1p o1n o2p o2n in4p in4n o4p o4n phi1e phi2e clk
tran 1n {stop}n
let vin = v(vinp) - v(vinn)
let vout1 = v(o1p) - v(o1n)
let vout2 = v(o2p) - v(o2n)
let vin4 = v(in4p) - v(in4n)
let vout4 = v(o4p) - v(o4n)
set numdgt=10

* Sample k is taken as phi1e falls for the k+1st time, stage 1 is read as phi2e falls for the
* k+2nd time, and stages 2 and 4 as phi1e falls for the k+2nd time.
{measures}
.endc
.end
"""


class BlockError(measure.MeasureError):
    """A block simulation that gives no parameter."""


def pwl(points):
    return " ".join(f"{time:.4g}n {value:.6g}" for time, value in points)


def clock_edges():
    """Rising and falling times of the bench clock (ns), with the long low and high phases at the end."""
    rises, falls = [], []
    time = 10.0
    for period in range(SETTLED_SAMPLE + 2):
        rises.append(time)
        falls.append(time + PERIOD / 2)
        time += PERIOD
        if period == SETTLED_SAMPLE:
            time += HOLD
        if period == SETTLED_SAMPLE + 1:
            falls[-1] += HOLD
            time += HOLD
    return rises, falls


def clock_source():
    rises, falls = clock_edges()
    points = [(0.0, "0")]
    for rise, fall in zip(rises, falls):
        points += [(rise, "0"), (rise + 0.2, "{vdd}"), (fall, "{vdd}"), (fall + 0.2, "0")]
    return " ".join(f"{time:.4g}n {value}" for time, value in points)


def samples():
    """(input, stage-1 decision, stage-2 decision) of every sample; samples 0 and 1 recover from power-down."""
    return ((0.0, 0, 0), (0.0, 0, 0)) + SEQUENCE


def step_source(levels, change_times, width=1.0):
    points = [(0.0, levels[0])]
    for level, before, time in zip(levels[1:], levels, change_times[1:]):
        points += [(time, before), (time + width, level)]
    return points


def decision_sources():
    """PWL points of h1, l1, h2, l2 (in units of vdd) for the forced decisions."""
    rises, falls = clock_edges()
    table = samples()
    high = {decision: 1.0 if decision > 0 else 0.0 for decision in REGIONS}
    low = {decision: 0.0 if decision < 0 else 1.0 for decision in REGIONS}
    # Stage 1 amplifies sample k after fall k, stage 2 after rise k + 1 (both counted from 0).
    stage1_times = [falls[k] + 3 for k in range(len(table))]
    stage2_times = [rises[k + 1] + 3 for k in range(len(table))]
    sources = {}
    for name, column, levels, times in (("h1", 1, high, stage1_times), ("l1", 1, low, stage1_times),
                                        ("h2", 2, high, stage2_times), ("l2", 2, low, stage2_times)):
        sources[name] = step_source([levels[row[column]] for row in table], times, 0.1)
    return sources


def differential_pair(points):
    return [(time, 0.5 + volts / 2) for time, volts in points], [(time, 0.5 - volts / 2) for time, volts in points]


def input_sources():
    rises, _ = clock_edges()
    table = samples()
    # Sample k is held through phi1 of period k and moves during the low phase before it.
    times = [rises[k] - 9 for k in range(len(table))]
    return differential_pair(step_source([row[0] for row in table], times))


def stage4_sources():
    """Stage 1's ideal residue of each sample, held through phi2 of its period and moved in phi1."""
    rises, _ = clock_edges()
    table = samples()
    times = [rises[k] + 12 for k in range(len(table))]
    return differential_pair(step_source([2 * (volts - first * VREF) for volts, first, _ in table], times))


def measures():
    lines = []
    for k in range(FIRST, SETTLED_SAMPLE + 1):
        lines.append(f"meas tran vi{k} find vin when v(phi1e)=0.6 fall={k + 1}")
        lines.append(f"meas tran vo{k} find vout1 when v(phi2e)=0.6 fall={k + 2}")
        lines.append(f"meas tran vq{k} find vout2 when v(phi1e)=0.6 fall={k + 2}")
        lines.append(f"meas tran vx{k} find vin4 when v(phi2e)=0.6 fall={k + 2}")
        lines.append(f"meas tran vy{k} find vout4 when v(phi1e)=0.6 fall={k + 2}")
    # The window of each stage ends a fixed time after the clock edge that starts its amplify
    # phase. The last sample is read that long after its edge, and again at the end of its long
    # phase.
    normal, last = NORMAL_SAMPLE, SETTLED_SAMPLE
    lines += [f"meas tran start1_normal when v(clk)=0.6 fall={normal + 1}",
              f"meas tran end1_normal when v(phi2e)=0.6 fall={normal + 2}",
              f"meas tran start2_normal when v(clk)=0.6 rise={normal + 2}",
              f"meas tran end2_normal when v(phi1e)=0.6 fall={normal + 2}",
              f"meas tran start1_last when v(clk)=0.6 fall={last + 1}",
              f"meas tran start2_last when v(clk)=0.6 rise={last + 2}",
              "let read1 = start1_last + end1_normal - start1_normal",
              "let read2 = start2_last + end2_normal - start2_normal",
              "meas tran window1 find vout1 at=$&read1",
              "meas tran window2 find vout2 at=$&read2",
              "meas tran window4 find vout4 at=$&read2"]
    names = measure_names()
    for index in range(0, len(names), 6):
        group = names[index:index + 6]
        lines.append("echo block " + " ".join(f"{name} $&{name}" for name in group))
    return "\n".join(lines)


def measure_names():
    return [f"{kind}{k}" for k in range(FIRST, SETTLED_SAMPLE + 1) for kind in ("vi", "vo", "vq", "vx", "vy")] \
        + ["window1", "window2", "window4"]


def stage_deck(header, netlist):
    inp, inn = input_sources()
    in4p, in4n = stage4_sources()
    decisions = decision_sources()
    rises, falls = clock_edges()
    return STAGE_DECK.format(header=header, netlist=netlist, spice=ROOT / "spice", clock=clock_source(),
                             inp=pwl(inp), inn=pwl(inn), in4p=pwl(in4p), in4n=pwl(in4n),
                             **{name: " ".join(f"{time:.4g}n {'{vdd}' if level else 0}" for time, level in points)
                                for name, points in decisions.items()},
                             measures=measures(), stop=f"{falls[-1] + 3:.4g}")


# READING

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def block_values(log):
    """The measured values of the stage run, by name; every one that the parameters need must be there."""
    if found := cmp_offset.ERROR.search(log):
        raise BlockError(f"ngspice reported: {found.group(0).strip()}")
    values = {}
    for line in log.splitlines():
        if not line.startswith("block "):
            continue
        words = line.split()[1:]
        if len(words) % 2:
            raise BlockError(f"unpaired block line: {line}")
        for name, word in zip(words[::2], words[1::2]):
            if not re.fullmatch(NUMBER, word):
                raise BlockError(f"{name} is not a number: {word}")
            if name in values:
                raise BlockError(f"{name} is printed twice")
            values[name] = float(word)
    if missing := [name for name in measure_names() if name not in values]:
        raise BlockError(f"the stage run printed no {', '.join(missing)}")
    return values


def region_fit(points, decision, settle):
    """Settled gain and offset of one decision region from its two end points (input, residue)."""
    (x1, y1), (x2, y2) = points
    if abs(x2 - x1) < 0.1:
        raise BlockError(f"the end points of region {decision:+d} lie {1000 * abs(x2 - x1):.1f} mV apart")
    gain = (y2 - y1) / (x2 - x1)
    offset = (y1 + y2) / 2 - gain * ((x1 + x2) / 2 - decision * VREF)
    return gain / (1 - settle), offset / (1 - settle)


def settling(window, settled, what):
    """Fraction by which the residue at the end of the window falls short of the settled one."""
    if abs(settled) < 0.3:
        raise BlockError(f"{what}: the settled residue is {1000 * settled:.1f} mV, not near full scale")
    return (settled - window) / settled


def stage_parameters(values):
    """Gains, offsets and settling errors of stage 1, of the stage-2 MDAC (also stage 3's) and of stage 4."""
    parameters = {}
    for stage, (inputs, outputs, points, window) in STAGE_MEASURES.items():
        settle = settling(values[window], values[f"{outputs}{SETTLED_SAMPLE}"], stage)
        parameters[f"{stage}_settle"] = settle
        for decision, region in REGIONS.items():
            ends = [(values[f"{inputs}{k}"], values[f"{outputs}{k}"]) for k in points[decision]]
            parameters[f"{stage}_gain_{region}"], parameters[f"{stage}_offset_{region}"] = region_fit(ends, decision, settle)
    return parameters


def threshold_parameters(found):
    """Comparator offsets (V) from the threshold search at the upper stage and flash thresholds.

    The search is run on the nominal circuit, which is symmetric, so the lower thresholds lie as
    far below their nominal values as the upper ones lie above, and the middle flash threshold
    stays at zero."""
    return {"stage_offset_high": found["stage"] / 1000, "stage_offset_low": -found["stage"] / 1000,
            "flash_offset_high": found["flash"] / 1000, "flash_offset_low": -found["flash"] / 1000,
            "flash_offset_mid": 0.0}


def write_parameters(parameters, path):
    if sorted(parameters) != sorted(NAMES):
        raise BlockError(f"parameters {sorted(set(NAMES) ^ set(parameters))} missing or unknown")
    lines = [f"{name} {parameters[name]:.9g}\n" for name in NAMES]
    Path(path).write_text("# model parameters from the block runs in this folder\n" + "".join(lines))


# RUNS

def simulate(deck, name, folder):
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ)
    environment["PDK"] = "ihp-sg13g2"
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.log").write_text(done.stdout)
    if done.returncode != 0:
        raise BlockError(f"ngspice exited with {done.returncode} on {name}.sp, see {folder / (name + '.log')}")
    if found := cmp_offset.ERROR.search(done.stdout):
        raise BlockError(f"ngspice reported on {name}.sp: {found.group(0).strip()}")
    return done.stdout


def environment():
    """(header, netlist, run folder, vdd) that signoff gives a command bench."""
    try:
        header, netlist = (Path(os.environ[f"SIGNOFF_{name}"]) for name in ("HEADER", "NETLIST"))
    except KeyError as error:
        raise measure.MeasureError(f"{error} is not set") from None
    for path in (header, netlist):
        if not path.is_file():
            raise measure.MeasureError(f"{path}: no such file")
    return header, netlist, measure.run_folder(), measure.supply()


def parameters_at_corner():
    """Runs the block simulations of a command bench's corner and prints the parameters.

    Returns (header, netlist, run folder, vdd, path of the parameter file)."""
    header, netlist, folder, vdd = environment()
    folder.mkdir(parents=True, exist_ok=True)
    parameters = measure_parameters(header, netlist, folder, vdd)
    for name in NAMES:
        print(f"parameter {name} {parameters[name]:.6g}")
    return header, netlist, folder, vdd, folder / "model.params"


def measure_parameters(header, netlist, folder, vdd):
    """Runs the stage and threshold block simulations in folder and writes model.params there."""
    folder = Path(folder)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    values = block_values(simulate(stage_deck(header, netlist), "model_stages", folder))
    parameters = stage_parameters(values)
    search = simulate(cmp_offset.deck(header, netlist), "model_thresholds", folder)
    try:
        found = cmp_offset.offsets(search, vdd)
    except SystemExit:
        raise BlockError(f"the threshold search failed, see {folder / 'model_thresholds.log'}") from None
    parameters.update(threshold_parameters(found))
    write_parameters(parameters, folder / "model.params")
    return parameters
