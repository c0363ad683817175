# SELPA datasheet

SELPA is a 6-bit, 20 MS/s fully differential pipelined ADC hard macro for IHP SG13G2 at 1.2 V.
It digitises the monitor path of an optical-link transceiver, sleeps between bursts, and returns
valid codes within 1.5 µs of waking. Four 1.5-bit stages with gain-compensated capacitor MDACs
are followed by a 2-bit flash, and a small block of SystemVerilog logic aligns the stage
decisions, adds them into the output code and raises data-valid after wake-up.

Every figure here comes from the CI run of commit cc7dbe6 on 2026-12-23 (`bash .ci/run` on a
clean clone with an empty HOME), unless its row names another run. In that run both the
converter configuration (`signoff/selpa.toml`) and the drawn stage-1 configuration
(`signoff/stage1.toml`) ended in SIGNOFF PASS, and all four planted faults were caught. The
items that bind no row of the specification and are not met yet are under Known limitations.

## Pins

| pin | direction | level | notes |
|---|---|---|---|
| vdda, vssa | supply | 1.08 to 1.32 V | op-amps, comparators, switches, bias |
| vddd, vssd | supply | as vdda | clock generator and logic |
| vinp, vinn | analog input | 0.2 to 0.8 V each, common mode 0.5 V | ±600 mV differential full scale, 1 LSB = 18.75 mV |
| vrefp, vrefn, vcm | reference input | 0.8, 0.2 and 0.5 V | decoupled on chip |
| ibias | bias input | 20 µA sunk into an NMOS diode | stays on in power-down |
| clk | digital input | 20 MHz, 50 % duty | held low in power-down |
| pd | digital input | high for power-down | asynchronous |
| d[5:0] | digital output | offset binary, 0 at -600 mV | 20 fF load in the testbenches |
| valid | digital output | high when d carries valid codes | rises 20 clock cycles after pd falls |

## Output code and timing

Stage k decides Dk in {-1, 0, +1} at ±150 mV differential, and the flash gives F in 0..3 at
-300, 0 and +300 mV. The output code is

    d = 30 + 16·D1 + 8·D2 + 4·D3 + 2·D4 + F, clamped to 0..63

so the ideal transitions lie at -600 + k·18.75 mV.

| item | value | notes |
|---|---|---|
| clock period | 50 ns | 50 % duty |
| sampling | stage 1 tracks while clk is high | the sample is taken as the early phase ends, after the falling edge of clk |
| phase non-overlap | 1 ns at tt | at least 0.5 ns at ff_hot |
| latency | 3 clock cycles from the sample | |
| d and valid | change after the rising edge of clk | the testbenches read them at the falling edge |
| pd | clears d, valid and the valid counter at once | its release is taken on two rising edges of clk |
| valid after pd falls | 20 clock cycles (1.0 µs) | |

## Conditions

The figures are taken at three corners of process, supply and temperature. The residue gain of
the stage-1 configuration adds ss_hot (ss, 1.08 V, 85 C), where the stage-1 op-amp settles worst.

| corner | process | vdd | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| ss_cold | ss | 1.08 V | -40 C | worst case |
| ff_hot | ff | 1.32 V | 85 C | best case |

## Electrical characteristics

Every figure below comes from one of these kinds of simulation, named in the last column:

- *converter*: the whole macro in ngspice, with stage 1 and the op-amp and CMFB of stages 2 to 4
  from their extracted layouts, every other block (clock generator, bias, ladder, comparators,
  bootstrapped switches and sub-DACs of stages 2 to 4, flash) from its schematic, and the logic
  as RTL in Icarus. Signoff words these rows "met on the schematic".
- *converter, gate-level logic*: as the converter, with the logic as the routed netlist of the
  OpenROAD flow in sg13g2_stdcell transistors, so that its leakage and switching are counted.
- *extracted*: the extracted layout of the drawn cells (stage 1, the op-amp and the CMFB), with
  the other cells of the bench from their schematics where the row says so.
- *model*: the real-number model `model/selpa_model.sv` driving the product's logic, with its
  parameters measured at the corner by block runs of the extracted stage 1, the stage-2 MDAC and
  the comparators' threshold search. It carries no noise term.

The limits are the specification's, and a stretch row gates nothing.

| parameter | conditions | value | limit | from |
|---|---|---|---|---|
| missing codes, 128-sample ramp | tt, ss_cold, ff_hot | 0 | at most 0 | converter |
| backward steps, same ramp | tt, ss_cold, ff_hot | 0 | at most 0 | converter |
| stage-1 residue gain | tt, ss_cold, ff_hot, 10 mismatch seeds each, loaded by stage 2 | 1.9990 to 2.0008 | 1.98 to 2.02 | extracted stage 1, stage 2 as in the converter |
| stage-1 residue gain, each decision region | tt, ss_cold, ss_hot, ff_hot | 1.9992 to 2.0001 | 1.98 to 2.02 | extracted stage 1 |
| comparator offset sigma, stage threshold (±150 mV) | tt, 20 seeds, untrimmed, kickback included, on the converter's timing | 7.75 mV | at most 12 mV | schematic comparator, ladder and clock generator, extracted stage 1, `signoff sim` of 4a0379d on 2026-12-24 (20 seeds; one seed of the CI run of b9093bc stopped on the bench's own read check) |
| comparator offset sigma, outer flash threshold (±300 mV) | tt, 20 seeds, untrimmed, kickback included, on the converter's timing | 13.47 mV (not met, see Known limitations) | at most 12 mV | schematic comparator, ladder and clock generator, extracted stage 1, `signoff sim` of 4a0379d on 2026-12-24 (20 seeds) |
| op-amp DM phase margin, stage 1 | tt, ss_cold, ff_hot | 68.4, 73.8, 66.9 deg | at least 55 deg | extracted op-amp and CMFB |
| op-amp DM phase margin, stages 2 to 4 | tt, ss_cold, ff_hot | 77.8, 86.6, 75.0 deg | at least 55 deg | extracted op-amp and CMFB |
| CM loop phase margin, stage 1 | tt, ss_cold, ff_hot | 96.3, 89.9, 94.9 deg | at least 55 deg | extracted op-amp and CMFB |
| CM loop phase margin, stages 2 to 4 | tt, ss_cold, ff_hot | 97.7, 91.8, 96.2 deg | at least 55 deg | extracted op-amp and CMFB |
| wake-up, codes within 1 LSB of settled | after pd falls, tt, ss_cold, ff_hot | 0.175 µs | at most 1.5 µs | converter |
| wake-up, valid risen | after pd falls, tt, ss_cold, ff_hot | 0.951 µs | at most 1.5 µs | converter |
| wake-up, valid after the codes settle | tt, ss_cold, ff_hot | 0.776 µs | at least 0 | converter |
| power-down supply current | clock stopped, ibias and reference currents excluded, tt, ss_cold, ff_hot | 0.90, 0.52, 4.89 µA | at most 5 µA | converter, gate-level logic, CI run of b9093bc |
| active power | 20 MS/s, full-scale square wave, tt | 3.24 mW, of which 0.21 mW from vddd (clock generator and logic) | at most 10 mW | converter, gate-level logic |
| SNDR, 128-sample tone of 61 cycles (9.53 MHz) at -0.5 dBFS | tt | 36.64 dB | at least 34 dB (stretch) | converter, CI run of b9093bc |
| SNDR, the same tone with every threshold saved | tt, ss_cold, ff_hot | 36.66, 34.39, 37.22 dB (ideal quantizer 37.32, 37.29, 37.34 dB) | none (the stretch row is judged on the model) | converter, stage 1 extracted by Magic, bench thresholds run outside CI on 2026-12-24 |
| SNDR, coherent tone of 509 cycles in 1024 samples (9.94 MHz) | tt, ss_cold, ff_hot | 36.58, 34.93, 37.24 dB | at least 35 dB at the worst corner (stretch, not met at ss_cold) | model, CI run of b9093bc |
| model against the transistors, largest code difference on the 128-sample ramp | tt, ss_cold, ff_hot | 1, 1, 1 LSB, on 7, 14, 2 of 128 samples | at most 1 LSB | model and converter, CI run of b9093bc |

The loop-gain bench builds the amplify-phase MDAC from the product's cells around the extracted
op-amp and CMFB, and adds the extracted capacitance of stage 1's summing and output nets. Of
the power-down current at ff_hot, 2.12 µA flows from vddd, which feeds the clock generator and
the logic, and 2.77 µA from vdda (CI run of b9093bc). The logic's 110 cells leak about 0.94 µA of it at ff_hot
(design notes, section "Leakage of the gate-level logic at ff_hot").

## Logic

The logic (`rtl/selpa_dig.sv`) is checked in Icarus around the model, and taken through the
kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2, sg13g2_stdcell) at a 50 ns clock with
0.1 ns of clock uncertainty, timed by OpenSTA at the flow's slow and fast libraries with a 5 %
derate. The routed block holds 110 cells.

| check | value | limit | from |
|---|---|---|---|
| self-checking bench around the model (random and edge inputs, ±700 mV overrange, pd at every clock phase), failures | 0 of 17,424 checks | 0 | model and RTL in Icarus |
| reset test, outputs unknown after pd | 0 | 0 | model and RTL in Icarus |
| routing and antenna violations | 0 | 0 | OpenROAD flow |
| setup slack, slow library | 19.25 ns | at least 0 ns | OpenSTA on the routed netlist |
| hold slack, slow library | 0.185 ns | at least 0 ns | OpenSTA on the routed netlist |
| setup slack, fast library | 19.64 ns | at least 0 ns | OpenSTA on the routed netlist |
| hold slack, fast library | 0.020 ns | at least 0 ns | OpenSTA on the routed netlist |

## Power-down and wake-up

In power-down every current path of the op-amps, the CMFB, the comparators' bias and the ladder
is switched off. The ibias diode stays on, and the CMFB capacitors are held at their nominal
charge by static switches, so a sleep of any length leaves no floating charge behind. The
sequence is:

- To enter power-down, pd is raised and clk is then held low. pd clears d, valid and the valid
  counter at once, because the clock is stopped.
- To wake, pd is released as the clock starts. The release is taken on two rising edges of clk,
  and valid rises 20 clock cycles (1.0 µs) after it.
- The codes are within 1 LSB of their settled value 0.175 µs after the release at every corner,
  so valid rises 0.776 µs after the codes settle.

The wake-up testbench starts from the power-down operating point with a DC input at the centre
of code 62 (+571.875 mV) and runs 2.5 µs. A pipeline that had not woken would give code 47 or
48 there.

## Curves

The figures below come from the CI run of commit cc7dbe6 on 2026-12-23 and were drawn by
`doc/plots.py` from that run's signoff folder. They are regenerated with

    make datasheet PLOTS_FROM=build/signoff/selpa PLOTS_RUN="CI run of <commit> on <date>" PLOTS_OPTIONS=--model

![Ramp transfer](ramp_transfer.png)

*Transfer on the 128-sample ramp at tt, ss_cold and ff_hot, on the converter (stage 1, op-amps
and CMFBs extracted, other blocks schematic), with the model's codes on the same samples dashed.
CI run of cc7dbe6 on 2026-12-23, drawn by `doc/plots.py`.*

![Ramp code widths](ramp_steps.png)

*Samples on each code against the two of an ideal converter, on the same ramp, for the
converter and the model. CI run of cc7dbe6 on 2026-12-23, drawn by `doc/plots.py`.*

The samples are 0.5 LSB apart, so this view resolves code widths to ±0.5 LSB only. ff_hot puts
two samples on every code, and tt and ss_cold put one or three on 12 and 54 codes, which is
within that resolution. A finer DNL needs a longer record; the model's near-Nyquist tone of 1024
samples is the longest record run at every corner, and it gives its SNDR only.

![Spectrum of the tone](sine_spectrum.png)

*Spectrum of the 128-sample tone at 9.53 MHz and tt, on the converter (stage 1, op-amps and
CMFBs extracted, other blocks schematic), where 0 dBFS is a sine of 32 codes amplitude. CI run
of cc7dbe6 on 2026-12-23, drawn by `doc/plots.py`.*

The tone reads -0.46 dBFS and the largest spur -48.6 dBFS (at 4.53 MHz), and the SNDR is
36.66 dB.

![Wake-up](wakeup.png)

*Codes at each sampling edge and valid after the release of pd at tt, on the converter (stage 1,
op-amps and CMFBs extracted, other blocks schematic). CI run of cc7dbe6 on 2026-12-23, drawn by
`doc/plots.py`.*

![Loop gain of the stage-1 op-amp](phase_margin.png)

*Loop gain and phase of the stage-1 op-amp in the amplify-phase MDAC, DM and CM, at tt, ss_cold
and ff_hot, with the margins and unity-gain frequencies in the legend. Extracted op-amp and CMFB
in a schematic MDAC with the extracted stage-1 wiring. CI run of cc7dbe6 on 2026-12-23, drawn by
`doc/plots.py`.*

## Layout

Stage 1 (selpa_mdac1) is drawn whole with the kit's PCells, with the drawn op-amp (selpa_ota)
and CMFB (selpa_sccmfb) placed in it and Cs and Cf of each side in one common-centroid array
ringed by dummies. DRC shows no error and LVS matches on all three cells. The other blocks are
not drawn yet, so the area of the whole macro is not known.

| cell | area | size |
|---|---|---|
| selpa_mdac1 (stage 1) | 46327 µm² | 151.6 × 306.5 µm |
| selpa_ota | 9951 µm² | |
| selpa_sccmfb | 3258 µm² | |

![Stage-1 layout](stage1_layout.png)

*Drawn layout of stage 1, written by `make layout` from the layout script of commit 216fa18 and
plotted by `layout/plot.py`. From 01995ff on the script draws the same GDS (KLayout's layout
comparison of all five cells); only the way it loads the kit's PCell library has changed.*

## Known limitations

These stand on the pending list of the sign-off. The first binds a row of the specification.

- The comparators strobe as the phase that drives their stage's feedback falls, so the released
  op-amps move the thresholds that the converter sees: +29.4 / +140.5 mV (stage / outer flash)
  at tt, +78.8 / +201.9 mV at ss_cold and +15.3 / +81.6 mV at ff_hot (cmp_offset on the
  converter's timing, nominal seed, runs of 2026-12-24). The outer flash comparators of a
  near-full-scale tone never fire, the SNDR at ss_cold falls to 34.4 dB against the 35 dB of the
  stretch row, and the outer flash threshold's offset sigma over 20 seeds is 13.47 mV against
  at most 12 mV. A clock generator whose phase falls 1.5 to 1.9 ns after the strobe put the
  nominal thresholds back within 2 to 18 mV, but every converter run on it stopped on a time step
  too small (design notes, "Comparators decided as their stage let go").
- The power-down current at ff_hot is 4.89 µA, within the specification's 5 µA, against the
  4.0 µA that the plan asks for before the whole macro is drawn.
- The output common mode of the extracted stage 1 at the end of the amplify phase reaches +25 mV
  against vcm at full swing (ss_cold, CI run of cc7dbe6 on 2026-12-23), where the plan allows
  ±15 mV. About 5 mV of it is the output stage's drain conductance, and the rest is not traced
  yet.
- The largest voltage across two terminals of a bootstrapped-switch device is 1.348 V at ff_hot,
  28 to 46 mV above vdd at the three corners. It arises at the phase edges, from the phase
  lines' overshoot and from the switch's own nodes at turn-on (bootsw testbench on the
  schematic, 2026-12-23; design notes, section "Bootstrapped switch beyond the supply").
