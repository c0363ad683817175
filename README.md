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

The table below is `spec/table.md` of the CI run of commit 34a7184 on 2026-12-22
(`signoff run signoff/selpa.toml` from a clean clone, SIGNOFF OPEN). Every figure comes from the
schematic: no block is drawn yet, so the rows about the extracted stage 1 also ran on its
schematic. Rows that are not met or not measured are on the list in `signoff/pending` with their
reasons.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole converter, 128-sample ramp at typical: codes missing | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic |
| 128-sample ramp, stage 1 extracted: codes missing of 64 | at most 0 | 1 | codes | ff_hot | 0 | 1 | missed on the schematic |
| 128-sample ramp, stage 1 extracted: steps backward | at most 0 | 0 | steps | tt | 0 | 0 | met on the schematic |
| Stage-1 residue gain, stage 1 extracted, fixed-seed mismatch run | at least 1.98, at most 2.02 |  |  |  |  |  | not measured |
| Comparator offset sigma, stage threshold (+-150 mV), untrimmed, kickback included | at most 12 | 5.9051 | mV | tt, sigma of 20 samples | 5.9051 | 5.9051 | met on the schematic |
| Comparator offset sigma, outer flash threshold (+-300 mV), untrimmed, kickback included | at most 12 | 6.5522 | mV | tt, sigma of 20 samples | 6.5522 | 6.5522 | met on the schematic |
| Op-amp differential phase margin, loaded by the amplify-phase MDAC, stage 1 extracted | at least 55 | 56.671 | deg | ff_hot | 56.671 | 83.184 | met on the schematic |
| Op-amp common-mode loop phase margin, loaded by the amplify-phase MDAC | at least 55 | 69.066 | deg | ff_hot | 69.066 | 76.764 | met on the schematic |
| Wake-up: codes within 1 LSB of settled, after power-down is released | at most 1.5 | 0.4752 | us | ff_hot | 0.2752 | 0.4752 | met on the schematic |
| Wake-up: data-valid risen, after power-down is released | at most 1.5 | 0.9513 | us | tt | 0.9513 | 0.9513 | met on the schematic |
| Wake-up: data-valid rises no earlier than the codes settle | at least 0 | 0.4761 | us | ff_hot | 0.4761 | 0.6761 | met on the schematic |
| Power-down supply current, clock stopped at the pin, bench bias and reference currents excluded | at most 5 | 3.0873 | uA | ff_hot | 0.52877 | 3.0873 | met on the schematic |
| Active power while converting at 20 MS/s | at most 10 | 2.8317 | mW | tt | 2.8317 | 2.8317 | met on the schematic |
| Real-number model against the transistors: largest code difference over the ramp | at most 1 |  | LSB |  |  |  | not measured |
| SNDR, near-Nyquist coherent tone, worst corner (model) | at least 35 |  | dB |  |  |  | not measured (stretch) |
| SNDR, 128-sample coherent tone at typical (transistors) | at least 34 | 36.364 | dB | tt | 36.364 | 36.364 | met on the schematic (stretch) |
| Self-checking bench of the logic around the model: failures | at most 0 |  |  |  |  |  | not measured |
| Reset test in Icarus: outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Stock OpenROAD flow on sg13g2_stdcell: routing and antenna violations | at most 0 |  |  |  |  |  | not measured |
| Setup slack at the slow library corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Hold slack at the slow library corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Setup slack at the fast library corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Hold slack at the fast library corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |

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

The macro needs ngspice 45, Icarus Verilog, Yosys, Python 3 with NumPy and pytest, the IHP SG13G2 kit
under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges every figure against the
specification's limits. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is on the list in `signoff/pending`.

Run the whole converter on the 128-sample ramp at the typical corner, and print its codes
(about 25 minutes on one core):

    make ramp

Run the tests of the measurement code:

    make test

`bash .ci/run` builds the logic, runs the tests, then runs `signoff run` on each configuration
in `signoff/` and prints `signoff/pending`, the list of everything not met or not built yet.

## Benches

Every bench is a plain ngspice deck or a Python command bench under `benches/`, run by
`signoff` at the corners its rows name. The converter benches (ramp, sine, wakeup, pd and power)
instantiate the whole macro of `spice/selpa_top.spice` through `benches/selpa_fixture.inc`, with
the logic running as RTL in Icarus through d_cosim. They start from the power-down operating
point.

| bench | what it runs | figures |
|---|---|---|
| ramp | 128-sample ramp, two samples a code, whole converter | missing_codes, backward_steps |
| sine | 128-sample coherent tone of 61 cycles at -0.5 dBFS | sndr_db |
| wakeup | pd released as the clock starts, DC input at the centre of code 62 | settle_us, valid_us, valid_margin_us |
| pd | pd high, clock held low | idd_ua |
| power | converting a full-scale square wave, ten whole periods | p_mw |
| mdac1 | stage 1 with forced decisions, loaded by stage 2 and its comparators | gain (three regions), gain_mdac, settle_err_pct |
| opamp_ac | loop gain of the amplify-phase MDAC, DM and CM, stage 1 and stages 2 to 4 | pm_dm_deg, pm_cm_deg, op_diff_mv |
| cmp_offset | threshold search on the real ladder, one run a sample | stage_mv, flash_mv |


## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a file, `selpa_NAME` |
| rtl/ | the logic and its d_cosim wrapper |
| benches/ | ngspice decks, command benches and the measurement code |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code, with their inputs in tests/cases/ |
| doc/ | the design review table and the design notes |

## Run times

Each figure is the time of one ngspice run in the same CI run, read from its run folder, with
eight runs sharing the eight cores of the machine, so it is close to the time on one core.

| bench | runs | minutes a run at tt | minutes a run, other corners | CPU-minutes in all |
|---|---|---|---|---|
| ramp | 3 | 23.0 | 26.6 (ss_cold), 23.4 (ff_hot) | 73 |
| sine | 1 | 23.5 | | 24 |
| wakeup | 3 | 8.2 | 8.8 (ss_cold), 8.1 (ff_hot) | 25 |
| mdac1 | 30 | 1.5 to 1.7 | 0.9 to 2.3 | 54 |
| cmp_offset | 20 | 0.8 to 1.1 | | 19 |
| power | 1 | 3.6 | | 4 |
| pd | 3 | 0.5 | 0.5 | 2 |
| opamp_ac | 3 | 0.3 | 0.3 | 1 |

The whole CI run took 39.5 minutes on eight cores and 200 CPU-minutes, against the plan's
150 CPU-minutes, and the ramp takes 23 minutes at tt against 20. The time goes into the device
models: the converter has about 1100 MOS transistors (half of them in the fifteen comparators),
and each time point costs about 30 ms. Two changes of the simulator settings halved the converter
runs before this figure (xtrtol and KLU, see the design notes). What remains over the budget is the
ramp at three corners, the sine and the thirty mdac1 runs, which take 1.5 minutes each against
the plan's 1 minute. On a two-core machine the run would take about 100 minutes, inside the
120-minute limit with little margin.

