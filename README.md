# SELPA

SELPA is a 6-bit, 20 MS/s fully differential pipelined ADC hard macro for IHP SG13G2 at 1.2 V.
It serves the monitor path of an optical-link transceiver, sleeps between bursts, and must
return valid codes within 1.5 µs of waking. Four 1.5-bit
stages with gain-compensated capacitor MDACs are followed by a 2-bit flash. Every circuit is
hand-written SPICE on the kit's sg13_lv MOS, cap_cmim and rppd, and the alignment logic is
synthesisable SystemVerilog.

```
vinp,vinn ─► mdac1 ─► mdac ─► mdac ─► mdac ─► flash2
              │        │       │       │        │
           subadc   subadc  subadc  subadc      │
              └────────┴───────┴───────┴────────┴─► selpa_dig ─► d[5:0], valid
clk ─► clkgen ─► phases      ibias,pd ─► bias ─► op-amp biases, vcmx      vrefp,vrefn ─► ladder ─► thresholds
```

## Results

The datasheet, `doc/datasheet.md`, gives the pins, timing, electrical table, power-down and
wake-up sequence, curves and layout, each figure with the run it comes from.

The tables below are `spec/table.md` of the two configurations in the CI run of commit
b9093bc on 2026-12-24 (`taskset -c 0,1 bash .ci/run` on a clean clone with an empty HOME, on two
cores: 93 minutes and 167.5 CPU-minutes). `signoff/selpa.toml` ended in SIGNOFF FAIL, because one of the 20 seeds of
cmp_offset (sample 12) stopped on the bench's own check that each held level is read before the
sampling instant: the read overshot its clock edge by one time step. Commit 4a0379d reads each
level one largest time step before its edge, and it was not run through CI on two cores in this
round. The other rows of the converter were met or stand on the pending list, and both of its
planted faults were caught. `signoff/stage1.toml` ended in SIGNOFF PASS, with DRC, LVS and both of its planted faults caught. Items that are not met or not built
yet are on the list in `signoff/pending` with their reasons.

The comparators strobe as the phase that drives their stage's feedback falls, so the released
op-amps move the thresholds that the converter sees (review row R44). The comparator bench now
runs on the converter's own timing and shows it, the model takes those thresholds, and a repair
in the clock generator is not kept yet (design notes, "Comparators decided as their stage let
go"). The SNDR of the model's near-Nyquist tone against the transistors on the sine bench's tone
(61 cycles at -0.5 dBFS, with every threshold saved, bench thresholds, runs of 2026-12-24 outside
CI, stage 1 extracted by Magic):

| corner | model (CI run above) | transistors | ideal 6-bit quantizer, same samples |
|---|---|---|---|
| tt | 36.58 dB | 36.66 dB | 37.32 dB |
| ss_cold | 34.93 dB | 34.39 dB | 37.29 dB |
| ff_hot | 37.24 dB | 37.22 dB | 37.34 dB |

The power-down current of each supply in the same CI run: 0.90 µA at tt (vdda 0.86, vddd 0.040), 0.52 µA at ss_cold (vdda 0.52, vddd 0.003), 4.89 µA at ff_hot (vdda 2.77, vddd 2.119). On the ramp the model
differs from the transistors by at most 1 LSB at every corner, on 7, 14 and 2 of
the 128 samples at tt, ss_cold and ff_hot (model_differing_samples).

Where the figures come from: the op-amp, the CMFB and stage 1 are drawn, and in every bench of
both configurations they are simulated from their extracted layouts (stage 1 whole, and the
op-amp and CMFB of stages 2 to 4), through the merged netlists of `make merged`: Magic's
extraction with the fingers of each device joined into one device and every capacitor kept. Every other block (clock generator, bias, ladder,
comparators, bootstrapped switches and sub-DACs of stages 2 to 4, the flash) comes from its
schematic, and so signoff words the status of the converter rows as "on the schematic". In the
pd and power benches the logic is the routed netlist of the OpenROAD flow as kit transistors;
in the other converter benches it is RTL in Icarus. The model rows come from the real-number
model with its parameters measured at the corner by block runs; the logic and flow rows from
Icarus and from the flow, which have no analog corner and are listed at tt. The stage-1 rows run
on the three drawn cells alone.

### Converter (`signoff/selpa.toml`)

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole converter, 128-sample ramp at typical: codes missing | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic |
| 128-sample ramp, stage 1 extracted: codes missing of 64 | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic |
| 128-sample ramp, stage 1 extracted: steps backward | at most 0 | 0 | steps | tt | 0 | 0 | met on the schematic |
| Stage-1 residue gain, stage 1 extracted, fixed-seed mismatch run | at least 1.98, at most 2.02 | 1.9981 |  | tt sample 7 | 1.9981 | 2.001 | met on the schematic |
| Comparator offset sigma, stage threshold (+-150 mV), untrimmed, kickback included | at most 12 |  | mV |  |  |  | not measured |
| Comparator offset sigma, outer flash threshold (+-300 mV), untrimmed, kickback included | at most 12 |  | mV |  |  |  | not measured |
| Op-amp differential phase margin, loaded by the amplify-phase MDAC, stage 1 extracted | at least 55 | 67.235 | deg | ff_hot | 67.235 | 86.253 | met on the schematic |
| Op-amp common-mode loop phase margin, loaded by the amplify-phase MDAC | at least 55 | 90.819 | deg | ss_cold | 90.819 | 97.024 | met on the schematic |
| Wake-up: codes within 1 LSB of settled, after power-down is released | at most 1.5 | 0.1752 | us | tt | 0.1752 | 0.1752 | met on the schematic |
| Wake-up: data-valid risen, after power-down is released | at most 1.5 | 0.9513 | us | tt | 0.9513 | 0.9513 | met on the schematic |
| Wake-up: data-valid rises no earlier than the codes settle | at least 0 | 0.7761 | us | tt | 0.7761 | 0.7761 | met on the schematic |
| Power-down supply current, clock stopped at the pin, bench bias and reference currents excluded | at most 5 | 4.8876 | uA | ff_hot | 0.52121 | 4.8876 | met on the schematic |
| Active power while converting at 20 MS/s | at most 10 | 3.2416 | mW | tt | 3.2416 | 3.2416 | met on the schematic |
| Real-number model against the transistors: largest code difference over the ramp | at most 1 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| SNDR, near-Nyquist coherent tone, worst corner (model) | at least 35 | 34.932 | dB | ss_cold | 34.932 | 37.238 | missed on the schematic (stretch) |
| SNDR, 128-sample coherent tone at typical (transistors) | at least 34 | 36.637 | dB | tt | 36.637 | 36.637 | met on the schematic (stretch) |
| Self-checking bench of the logic around the model: failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Stock OpenROAD flow on sg13g2_stdcell: routing and antenna violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Setup slack at the slow library corner, 5% derate | at least 0 | 19.255 | ns | tt | 19.255 | 19.255 | met |
| Hold slack at the slow library corner, 5% derate | at least 0 | 0.1849 | ns | tt | 0.1849 | 0.1849 | met |
| Setup slack at the fast library corner, 5% derate | at least 0 | 19.637 | ns | tt | 19.637 | 19.637 | met |
| Hold slack at the fast library corner, 5% derate | at least 0 | 0.0203 | ns | tt | 0.0203 | 0.0203 | met |

### Drawn stage 1 (`signoff/stage1.toml`)

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Stage-1 residue gain of the extracted MDAC, in each decision region | at least 1.98, at most 2.02 | 2.0003 |  | ss_cold | 1.9997 | 2.0003 | met |
| Extracted op-amp: differential phase margin, loaded by the amplify-phase MDAC | at least 55 | 67.235 | deg | ff_hot | 67.235 | 86.253 | met |
| Extracted op-amp and CMFB: common-mode loop phase margin, loaded by the amplify-phase MDAC | at least 55 | 90.819 | deg | ss_cold | 90.819 | 97.024 | met |

DRC shows no error and LVS matches on selpa_ota, selpa_sccmfb and selpa_mdac1. The cell areas,
reported and not bound, are 9951 µm² for the op-amp, 3258 µm² for the CMFB and 46327 µm² for
stage 1 (151.6 × 306.5 µm); `doc/stage1_layout.png` shows stage 1, drawn by `layout/plot.py`.

Beyond the rows, the mdac1 runs of the same CI run print the output CM at the end of each
amplify phase and the settling error: settle_err_pct lies within -0.12 to +0.02 % at every
corner and seed, and the output CM reaches +25 mV at full swing, which is over the ±15 mV of the
plan and stays on the pending list.

## Pins

| pin | level | notes |
|---|---|---|
| vdda, vssa | 1.08 to 1.32 V | op-amps, comparators, switches, bias |
| vddd, vssd | as vdda | clock generator and logic |
| vinp, vinn | 0.2 to 0.8 V, common mode 0.5 V | ±600 mV differential full scale, 1 LSB = 18.75 mV |
| vrefp, vrefn, vcm | 0.8, 0.2, 0.5 V | decoupled on chip |
| ibias | 20 µA sunk | stays on in power-down |
| clk | 20 MHz, 50 % duty | held low in power-down |
| pd | high for power-down | |
| d[5:0], valid | offset binary, 0 at -600 mV | valid rises 20 clock cycles after pd falls |

The code is d = 30 + 16·D1 + 8·D2 + 4·D3 + 2·D4 + F, clamped to 0..63, with stage decisions
Dk in {-1, 0, +1} and the flash code F in 0..3. It appears 3 clock cycles after the sample.

## Getting started

The macro needs ngspice 45, Icarus Verilog, Yosys, KLayout with its Python module, Magic and
Netgen (which signoff uses for extraction, DRC and LVS), OpenROAD with OpenROAD-flow-scripts
under `$FLOW_HOME` (platform ihp-sg13g2), Python 3 with NumPy, pytest and Matplotlib, the IHP
SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges every figure against
the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed is on the list in `signoff/pending`.

Take the logic through the stock OpenROAD flow (about 50 s), and turn its routed netlist into
kit transistors for the power-down and power benches:

    make flow
    make gates

Draw the op-amp, the CMFB and stage 1 into `build/layout/` (no GDS is committed), extract them
with Magic and merge the fingers of each device into `build/merged/`, the netlists that both
configurations simulate, and plot the stage-1 picture:

    make layout
    make merged
    $PYTHON_EXE layout/plot.py

Run the whole converter on the 128-sample ramp at the typical corner, with the model's block
runs and the model on the same samples first, and print its codes (about 20 minutes on one
core):

    make ramp

Run one bench at one corner while working, and the tests of the measurement code, the model and
the layout script:

    signoff sim signoff/selpa.toml mdac1 --corner tt
    make test

Run both configurations (the converter, and the drawn stage 1 with DRC, LVS and extraction):

    make signoff

Draw the datasheet's plots from the folder of a finished run, naming that run in the captions:

    make datasheet PLOTS_FROM=build/signoff/selpa PLOTS_RUN="CI run of <commit> on <date>" PLOTS_OPTIONS=--model

Run the shortest bench of each block at the four crossings of the plan, outside CI, from a
configuration that the target writes under `build/`:

    make -j3 crossings

`bash .ci/run` installs what it uses, builds the logic, the flow, the gate-level netlist, the
layout and the merged netlists, runs the tests, then runs `signoff run` on each configuration in
`signoff/` and prints `signoff/pending`, the list of everything not met or not built yet.

## Benches

Every bench is a plain ngspice deck or a Python command bench under `benches/` (the logic's
under `tests/logic/`, the flow's under `flow/`), run by `signoff` at the corners its rows name.
The converter benches (ramp, sine, wakeup, pd and power) instantiate the whole macro through
`benches/selpa_board.inc` and start from the power-down operating point. In ramp, sine and
wakeup the logic runs as RTL in Icarus through d_cosim (`benches/selpa_fixture.inc`); in pd and
power it is the routed netlist of the flow as sg13g2_stdcell transistors
(`spice/selpa_top_gates.spice`), so that its leakage and switching are counted.

The model's block runs (`benches/model_blocks.py`) measure its parameters at the bench's corner
through the same cells: a stage run of the extracted stage 1, the stage-2 MDAC and a stage-4
MDAC loaded by the flash, with forced decisions (stage 3 takes the stage-2 parameters), and the
threshold search of the comparator bench, whose thresholds are those that the converter sees. The ramp and model benches each
run them afresh and keep no cache.

| bench | what it runs | figures |
|---|---|---|
| ramp | command: the model's block runs, the model on the 128-sample ramp, then the whole converter on the same ramp, two samples a code | missing_codes, backward_steps, model_error_lsb, model_differing_samples |
| model | command: the model's block runs, then the model on a coherent tone of 509 cycles in 1024 samples, near Nyquist | sndr_db |
| sine | 128-sample coherent tone of 61 cycles at -0.5 dBFS, whole converter | sndr_db |
| wakeup | pd released as the clock starts, DC input at the centre of code 62, 1.75 µs from the release | settle_us, valid_us, valid_margin_us, final_code |
| pd | pd high, clock held low, gate-level logic, currents averaged over 100 to 200 ns | idd_ua, idda_ua, iddd_ua |
| power | converting a full-scale square wave, ten whole periods, gate-level logic | p_mw |
| mdac1 | stage 1 with forced decisions, residues to ±0.6 V in each decision region, loaded by stage 2 and its comparators | gain (three regions), gain_mdac, settle_err_pct, out_cm_high_mv, out_cm_low_mv |
| opamp_ac | command: a transient with the real phases sets the bias, then the loop gain of the amplify-phase MDAC, DM and CM, stage 1 and stages 2 to 4, built from the product's cells, with the extracted wiring of mdac1 read from `$SIGNOFF_NETLIST` | pm_dm_deg, pm_cm_deg, ugf_dm_mhz, ugf_cm_mhz, op_diff_mv, wire_sum_ff, wire_out_ff |
| cmp_offset | command: threshold search of a stage and a flash comparator on the real ladder, on the converter's timing: the product's clock generator, stage 1 amplifying into stage 2 and its sub-ADC, a stage-4 MDAC into the flash, each step one MDAC cycle released at the real strobe, eight steps over ±300 mV, one run a sample | stage_mv, flash_mv, stage_cm_mv, flash_cm_mv |
| logic | command, no corner: the self-checking bench of the logic around the model in Icarus (random and edge inputs, ±700 mV overrange, pd raised and released at every clock phase) and the reset test | failures, reset_unknowns |
| flow | command, no corner: the stock OpenROAD flow on the logic, with OpenSTA at the slow and fast libraries and a 5 % derate | violations, setup_slow_ns, hold_slow_ns, setup_fast_ns, hold_fast_ns |
| bootsw | the stage-1 input switch onto its sampling capacitors, with the sub-DAC on the bottom plate in the other phase, phases from the clock generator (no row; run while designing and at the crossings) | stress_v, stress_over_vdd_v, ron_ohm, cb_min_v |
| clkgen | the clock generator with the converter's gate loads on its phase and strobe lines (no row; run while designing and at the crossings) | nonoverlap_ns, decision_window_ns, lead_ns, strobe_after_sample_ns, hold_after_strobe_ns |
| thresholds, thresholds_low | the whole converter on the sine bench's tone and on a 13-cycle tone at -1 dBFS, with every stage output and decision saved (no row; run outside CI) | sndr_db, ideal_sndr_db, codes_off, each comparator's effective threshold |

Planted faults, each a patch applied to a copy whose first lines say that it is a deliberate
test bug:

| patch | what it does | caught by |
|---|---|---|
| tests/faults/nulling_resistor_digit.patch | the op-amp's nulling resistors 1.2 µm long in place of 12 µm | pm_dm (selpa.toml), after `make stage1-merged` redraws, extracts and merges the op-amp |
| tests/faults/valid_early.patch | valid rises one clock cycle early after the release of pd | logic_bench (selpa.toml) |
| tests/faults/array_gap_digit.patch | the spacing of the capacitor array in the layout script a digit short (0.26 µm in place of 2.6 µm) | DRC (stage1.toml) |
| tests/faults/feedback_trim_decimal.patch | the stage-1 feedback units 3.5 % short in place of 0.35 %, which the model's block runs read as a stage-1 gain of 2.03 | stage1_gain (stage1.toml), on the mdac1 bench, through `make stage1-merged` |

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a file, `selpa_NAME`, and the two tops: with the logic as RTL and as gates |
| rtl/ | the logic and its d_cosim wrapper |
| model/ | the real-number model of the converter, which drives `rtl/selpa_dig.sv`, and its run module |
| flow/ | the OpenROAD flow's configuration, constraints and scripts, its bench, and the netlist-to-SPICE script |
| layout/ | the KLayout script that draws the op-amp, the CMFB and stage 1, the merger of Magic's extracted fingers (`merge.py`), and the script of the layout picture |
| benches/ | ngspice decks, command benches and the measurement code |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| tests/ | tests of the measurement code, the model and the layout script, with inputs in tests/cases/, the logic's self-checking bench and reset test in tests/logic/, and the planted faults in tests/faults/ |
| doc/ | the datasheet with its plots and their script, the design review table, the design notes and the stage-1 layout picture |

## Run times

Each figure is the time of one run in the CI run of commit b9093bc on 2026-12-24 on two cores,
read from the times of the files in its run folder, with two runs sharing the two cores, so it is
close to the time on one core. The ramp and model runs include their model block runs.

| configuration | bench | runs | minutes a run | CPU-minutes in all |
|---|---|---|---|---|
| selpa | ramp | 3 | 19.73 to 21.06 | 60.9 |
| selpa | mdac1 | 30 | 0.68 to 1.01 | 23.5 |
| selpa | cmp_offset | 20 | 0.87 to 1.25 | 21.0 |
| selpa | sine | 1 | 17.08 | 17.1 |
| selpa | wakeup | 3 | 4.12 to 4.77 | 13.0 |
| selpa | power | 1 | 9.35 | 9.3 |
| selpa | model | 3 | 2.29 to 3.12 | 7.8 |
| stage1 | mdac1 | 4 | 0.79 to 0.94 | 3.6 |
| selpa | flow | 1 | 1.31 | 1.3 |
| stage1 | opamp_ac | 4 | 0.25 to 0.35 | 1.3 |
| selpa | pd | 3 | 0.36 to 0.44 | 1.2 |
| selpa | opamp_ac | 3 | 0.26 to 0.28 | 0.8 |
| selpa | logic | 1 | 0.01 | 0.0 |

`signoff/selpa.toml` took 86 minutes and 157.1 CPU-minutes. `signoff/stage1.toml` took 6 minutes and 9.0 CPU-minutes. The whole run took 93 minutes and 167.5 CPU-minutes. The plan allows 180 CPU-minutes and 110 minutes on two cores (CI's limit is 120).
Against the CI run of cc7dbe6 the ramp, sine, wakeup and mdac1 runs are shorter because the
drawn cells are simulated from their merged netlists (design notes, "Merged extracted
netlists"), and pd and wakeup run shorter transients, while cmp_offset now runs the converter's
timing and takes about a minute a seed against a fifth of one.
