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

RESULTS_TABLE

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

Run the whole converter on the 128-sample ramp at the typical corner, and print its codes:

    make ramp

Run the tests of the measurement code:

    make test

`bash .ci/run` builds the logic, runs the tests and then `signoff run signoff/selpa.toml`.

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

RUN_TIMES
