Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases through it at the
worst corner: headroom, range, stability, start-up, the logic's sequences and the CPU time of
the longest run. Each finding below came with its failing case, and the plan was changed
before design work started. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At a 50 MHz loop crossover the 0.1 % settling takes the whole amplify window. With 3 ns
       of slewing the error is 0.25 % at tt and 0.66 % at ff_hot, and the residue-gain budget
       sums to 0.96-1.36 % against 1 %.
     - Blocks residue_gain at a corner
     - Crossover of 70 MHz or more at the slowest corner with the real feedback factor, slew
       rate of 150 V/µs or more, window closed by the next stage's early phase
     - Row residue_gain (bench mdac1, 10 seeds at every corner); mdac1 prints the settling
       error at the end of the window as settle_err_pct
   * - R2
     - With no feedback in the sample phase and 1 mV of offset, the op-amp heads for a rail;
       the amplify phase starts 1.55 V from its target and ends 1.1 % short. The tt gain trim
       has no offset and never shows it.
     - Blocks residue_gain under mismatch
     - Each MDAC shorts outp to outn in its sample phase
     - Row residue_gain with 10 seeds at every corner
   * - R3
     - In the amplify phase the summing nodes and vcmfb see only capacitors, so an AC
       operating point leaves them to gmin and leakage, and the phase margin is undefined
     - Blocks pm_dm and pm_cm
     - The AC bench sets the DC of every capacitor-only node from the amplify-phase transient
     - Bench opamp_ac prints op_diff_mv, the largest difference from the transient, beside
       the margins
   * - R4
     - A ramp of -600 + 9.375·k mV puts every other sample on a transition and its top sample
       at 590.6 mV. Four stages each 1 % low move the 62-63 transition to 591.9 mV, so code 63
       goes missing. Stages 2 to 4 had no gain budget.
     - Blocks ramp_codes where gain errors correlate
     - Ramp at -600 + 9.375·(k + 0.5) mV, two samples a code and none on a transition;
       stages 2 to 4 each within 1 % of 2
     - Bench ramp at every corner; mdac1 prints the gain of the stage 2 to 4 MDAC as gain_mdac
   * - R5
     - With only the mirrors gated, the second-stage PMOS gates hang on the held vcmfb, the
       first-stage outputs drift up on leakage and the second-stage NMOS turn on, about 1.5 mA
       against 5 µA
     - Blocks pd_current
     - A pd switch in every current path, first-stage outputs pulled to vssa. The plan cut the
       second-stage PMOS gates from vcmfb and pulled them to vdda, but that dumped about 0.4 pF
       at vdda onto the held vcmfb at wake-up (see the design notes). The second stage is cut by
       PMOS source headers instead, and its gates stay on the held vcmfb.
     - Row pd_current (bench pd) at every corner, from the power-down operating point
   * - R6
     - A floating CMFB node drifts 0.4 V in about 100 µs of sleep at 85 C, and the SC-CMFB
       needs 13 to 31 cycles to recover, so valid rises early or settling fails
     - Blocks wake_order and wake_settle
     - The CMFB capacitors are held statically at their nominal charge in power-down (output
       side at vcm, control side at vbcm from the ibias diode, which stays on)
     - Rows wake_settle, wake_valid and wake_order (bench wakeup) at every corner, from the
       power-down operating point with no initial conditions
   * - R7
     - At the centre of code 32 a dead pipeline still reads 31 or 32, so the settle time would
       time the comparators and the order row would pass vacuously
     - Blocks the evidence of the wake rows
     - DC input at the centre of code 62 (+571.875 mV), where a dead pipeline reads 47 or 48;
       settled is the last time the code leaves ±1 LSB of its final value
     - Bench wakeup, which also prints final_code
   * - R8
     - The clock is stopped in power-down, so a synchronous clear never fires and valid can
       stay high from the last burst
     - Blocks wake_order
     - pd clears the valid counter asynchronously, and its release is synchronised to clk
     - Bench wakeup; the logic bench's pd sequence and the reset test are still to come (see
       the pending list)
   * - R9
     - At the outer flash thresholds one gate of each pair sits at 350 mV and hardly conducts
       in ss_cold, so the offset sigma is 2√2 times the device's; 2/0.13 µm inputs give
       21.6 mV against 12 mV
     - Blocks cmp_offset_flash
     - Comparator input devices with W·L of 5 µm² or more (10/0.5 µm), and their gate load
       counted in the op-amp load
     - Rows cmp_offset_stage and cmp_offset_flash (bench cmp_offset, 20 seeds); opamp_ac
       loads each output with the real comparators of the next stage (R17)
   * - R10
     - At 350-550 time points a period and 15-25 ms a point, one ramp takes 20-30 minutes a
       corner and the rows need about 270 CPU-minutes, past the 120-minute limit on two cores
     - Blocks landing on a two-core machine
     - 150 CPU-minutes in all, the ramp within 20 minutes a corner, the comparator search by
       alterparam in one run a seed, the wake-up run 2.5 µs long
     - The run time of every bench from CI's log, listed in the README

Review of the first circuits
----------------------------

The first whole converter was reviewed after it landed, and stage 1 with stage 2 was simulated at
tt, ss_cold and ff_hot. The plan was then revised once more and reviewed again (R22 to R27). Each
finding below came with its failing case. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 40 15 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - The SC-CMFB referred to a vbcm that was no copy of the vcmfb the op-amp needs, so the
       output CM was about 0.55 V at tt, 0.40 to 0.47 V at ss_cold and up to 0.58 V at ff_hot
     - Blocks residue_gain (ss_cold) and ramp_codes through R12 and R14
     - vbcm from a quarter-size replica of one output branch, held at vcm by a small amplifier;
       the first-stage CM detector on two tails with a long sense tail. Static error -4 to
       +5 mV over the corners; the residue-dependent part at full swing is still open
     - mdac1 prints out_cm_high_mv and out_cm_low_mv, the extremes of stages 1 and 2 at the
       end of each amplify phase, at every corner and seed
   * - R12
     - At ss_cold a residue of -0.4 V put one output at 0.2 V with the second-stage NMOS in
       triode, and stage 2 gave a gain of 1.88
     - Blocks residue_gain and ramp_codes at ss_cold
     - PMOS drivers of 96/0.5 µm (0.15 V saturation at 200 µA, ss_cold) and NMOS sinks of
       32/0.5 µm (0.13 V), so that the first-stage outputs sit at vdd less a driver's gate
       voltage, where the cascoded input stage has headroom. DC gain 70 to 76 dB over ±0.6 V at
       the three corners
     - mdac1 with residues to ±0.6 V, gain_mdac of stages 2 to 4 (2.005 to 2.009)
   * - R13
     - The forced inputs of mdac1 gave residues of at most ±0.41 V
     - Hides residue_gain failures
     - Inputs of -0.6, 0, -0.3, +0.3, 0 and +0.6 V with decisions -1, -1, 0, 0, +1, +1, whose
       residues reach ±0.6 V in each region; the stage-2 decisions keep its residues at ±0.6 V
       too
     - mdac1, gain of each region as the slope between its extreme points
   * - R14
     - Flash thresholds moved with the CM, and cmp_offset drove the comparators from an ideal
       0.5 V behind 1 kΩ. The CI ramp read 7, 1 and 20 samples one code high
     - Blocks ramp_codes at ff_hot; understates cmp_offset
     - cmp_offset drives the comparators from the product's op-amp in its amplify-phase
       loop; the StrongARM latch has source resistors that cut its CM sensitivity
     - cmp_offset (20 seeds at tt); ramp at every corner
   * - R15
     - The stage-1 residue was 0.46 to 0.61 % short at the end of the window, and the Cf trim
       hid it at tt
     - Blocks residue_gain at ss_cold and under mismatch
     - The first-stage reset (R22), no booster, Cf trimmed for the static error alone (0.35 %
       in stage 1, 0.6 % in stages 2 to 4)
     - mdac1 settle_err_pct at every corner and seed
   * - R16
     - The comparator was a double-tail latch, not a StrongARM latch
     - The specification's block list
     - StrongARM latch with a clocked tail, the input quad precharged to vdd, stacked
       cross-coupled NMOS, cross-coupled PMOS, buffers into the NAND SR latch, kick
       compensation on the four gates
     - cmp_offset (20 seeds); ramp
   * - R17
     - pm_dm was 56.7° at ff_hot with a stand-in network (its own gates, 120 fF for two
       comparators)
     - Blocks pm_dm once extracted
     - opamp_ac built from the product's cells; 67° or more at every corner on the extracted
       stage 1
     - opamp_ac in both configurations
   * - R18
     - Two of ten ss_cold seeds of mdac1 stopped on a time step too small at vrefp
     - Blocks residue_gain
     - A numerical stop of the KLU solver at a tolerance of 1e-4 (see the design notes); the
       bench runs at 1e-3, checked against 1e-4
     - residue_gain, 10 seeds at every corner
   * - R19
     - At ff_hot XMgpk of the bootstrapped switch saw 1.65 V
     - Reliability
     - The boost capacitor's bottom plate is tied to the input as phi rises, and the main device
       sits in an isolated p-well. The largest voltage across two terminals is 28 to 46 mV above
       vdd during the phase edges, where the phase lines overshoot the rails; it stays on the
       pending list
     - Bench bootsw prints stress_v at every corner and at the crossings
   * - R20
     - The first CI run took 200 CPU-minutes
     - Blocks landing on a two-core machine
     - Budget rebuilt from measured times (R25)
     - Run times from CI's run folders in the README: 140 CPU-minutes in the CI run of
       2026-12-23
   * - R21
     - The output CM sat near 0.13 V for about 100 ns after the release, because the summing
       nodes fell to 0 V in power-down and dragged vcmx down
     - Margin of wake_settle
     - The summing nodes wait at vcmx and vcmx waits at vcm in power-down
     - wakeup settle_us at every corner (0.18 µs)
   * - R22
     - The first-stage outputs were held by no loop in the sample phase and kept the kick of
       the output reset
     - Blocks residue_gain at ss_cold and under mismatch
     - The op-amp shorts its first-stage outputs in the sample phase and opens them with the
       early phase
     - mdac1 settle_err_pct, 10 seeds at every corner
   * - R23
     - mdac1's LVS reference needed selpa_bootsw, which carried ideal wire capacitors
     - Blocks the stage-1 layout and every extracted row
     - The drawn schematics hold no ideal element; mdac1's schematic key names its own file
       with those of selpa_bootsw and selpa_subdac
     - stage1.toml LVS on the three drawn cells
   * - R24
     - The extracted op-amp sat in a schematic network without mdac1's wiring and reset switch
     - pm_dm judged on a figure that is not the extracted stage
     - opamp_ac lists selpa_mdac1 and adds the extracted capacitance of its summing and output
       nets beyond the placed cells
     - opamp_ac in both configurations (ota_pm_dm and cmfb_pm_cm in stage1.toml)
   * - R25
     - Today's runs summed to 189 CPU-minutes before extraction, the model and the faults
     - Blocks landing on a two-core machine
     - 180 CPU-minutes in all; faults aimed at opamp_ac and at DRC; the trapezoidal rule in
       mdac1 and cmp_offset, and a 0.5 ns largest step in the loop-gain transient. mdac1 (0.8 to
       1.14 minutes a run) and wakeup (6.8 to 7.0 minutes) stay above their shares and on the
       pending list
     - Run times from CI's run folders in the README: 140 CPU-minutes in the CI run of
       7aa31bd on 2026-12-23, and 165 with the model, the logic, the flow, the gate-level
       logic and four faults in the CI run of 01995ff; 200 in the CI run of cc7dbe6 on a slower
       machine, on the pending list
   * - R26
     - Three flash comparators kick o4p and o4n together, and no row judges the mean shift
     - Margin of ramp_codes
     - Checked and partly closed: cmp_offset drives every comparator of the node under test, and
       the ramp judges the mean shift at every corner
     - ramp at every corner
   * - R27
     - At ss, 1.08 V, 85 C the stage-1 gain was 1.9795 and the settling error -1.17 %
     - Blocks residue_gain at a corner the specification allows
     - Kept as the corner ss_hot of the stage-1 rows; the settling repair holds there
     - stage1.toml, all rows at ss_hot on the extracted stage 1
   * - R28
     - The first pass of the stock flow gave 141 cells, with port buffers, drive-4 clock
       buffers and 12 hold delay cells; in the pd bench at ff_hot the converter drew 5.23 µA
       against 5 µA, and the logic 1.29 µA against its budget of 1 µA
     - Blocks pd_current at ff_hot once the logic is gates
     - No port buffers, drive-1 clock buffers and a 0.02 ns hold repair margin: 110 cells and
       4.87 µA at ff_hot, with the fast-corner hold slack at +0.020 ns (design notes)
     - pd at every corner with the routed netlist as transistors; the flow bench's hold rows
   * - R29
     - The model applies the stage-2 MDAC's parameters to stages 3 and 4 and is linear between
       the two ends of each region, so a bow of the residue or a difference between the later
       stages does not reach it
     - Margin of model_agreement
     - Stage 4, which drives the flash, now has its own parameters from a block run; stage 3
       keeps stage 2's, since it drives the same load. The model differs from the transistors by
       one code on a few samples, where a transition has moved by more than the quarter LSB
       between a sample and its nearest transition; two codes would need a transition error
       above 1.25 LSB
     - ramp at every corner prints model_error_lsb and model_differing_samples
   * - R30
     - Two planted-fault copies drawn side by side both load the kit's PCell library, which
       writes and deletes fixed file names in the temporary folder; one build stopped on a
       missing file and the fault was not counted as caught
     - Blocks the stage-1 configuration in CI on two cores
     - The layout script loads the library in a temporary folder of its own; the drawn GDS is
       unchanged
     - The stage-1 faults under the CI's environment on two cores, and the whole CI run
   * - R31
     - The comparators' kick on the op-amp output shifted their nominal thresholds by +10.6 and
       +29.3 mV (stage, outer flash) at ss_cold and +14.9 and +35.2 mV at ss, 1.08 V, -40 C
       with fast passives, where an earlier record said +1 mV at ss_cold
     - Margin of the flash transitions; 0.1 LSB at the input at most
     - Kick compensation on the signal gates 1.5 times that on the threshold gates; the
       remaining shift stays on the pending list with three attempts (design notes)
     - cmp_offset at every corner and at the crossing; the model's thresholds and the ramp

Review of the plan for the drawn macro
--------------------------------------

The plan was extended to draw every leaf cell and assemble the whole macro with merged extracted
netlists, and that extension was reviewed once by reading the plan, the locked rows, the sign-off
tool's documentation and the netlists (R32 to R36). A second reading of the work orders against
the tool's code and the benches gave R37 to R43. Held-out tones on the converter with stage 1
extracted gave R44. Rows on cells that are not drawn yet close with those cells.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 18 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R32
     - The routed standard cells and the analog cells both tap the substrate, and the kit's
       extraction joins every tap, so a drawn macro with vssa and vssd has one ground net
       where its reference has two ports
     - Blocks LVS of the macro
     - One ground pin, vss, on the drawn core and macro; analog and digital returns on separate
       rails that meet only at that pin
     - macro.toml LVS; pd_macro prints each supply's current
     - Open, with the macro
   * - R33
     - selpa_core carries ideal wire capacitors and the gate netlist one capacitor a net from
       the SPEF, which LVS refuses; drawing the clock generator would drop its line estimates
     - Blocks LVS of the macro; removes a load from the benches
     - An LVS view of kit devices only and a bench view with the estimates; the clock
       generator's line estimates move to the bench view of every level that places it
     - macro.toml LVS; the converter benches on the drawn clock generator
     - Open, with the drawn clock generator and macro
   * - R34
     - Faults built with `make layout` only draw, so a fault's copy would simulate an old
       merged netlist, and the nulling-resistor fault would go uncaught; `.ci/run` drew before
       the flow
     - Faults missed; the macro unbuildable in CI
     - Make targets with file dependencies (flow, gates, layout, merged); layout faults build
       through `merged`; stage-1 targets apart
     - The layout faults in CI on a clean clone
     - Closed: the three layout faults are caught through `merged`
   * - R35
     - The converter transient is not dominated by the drawn op-amps, so merging alone will not
       hold the budget as cells are drawn
     - Blocks landing on a two-core machine
     - Budget rebuilt from measured times: ramp, sine and wakeup at tt timed with Magic's and
       with merged netlists; pd and wakeup transients cut to what their figures need;
       `.ci/run` prints each configuration's CPU-minutes
     - CPU-minutes of each configuration in CI's log and the README
     - Closed for stage 1: ramp 37 %, sine 36 %, wakeup 33 % less CPU merged; pd and wakeup cut (design notes)
   * - R36
     - 4.87 µA of power-down current at ff_hot against 5 µA, with the clock generator's off
       drivers at about 1.18 µA
     - Margin of pd_current and the later pd rows
     - The clock generator's phase drivers gated in power-down with keepers; pd benches print
       vdda and vddd apart
     - pd at every corner
     - Open: 4.88 µA at ff_hot after three attempts (pending list)
   * - R37
     - With `extracted` set in the configurations, `signoff extract` hands back that file, so
       the merged target would read its own output and a fault's copy would pass with the old
       netlist
     - CI red on a clean clone; layout faults missed
     - `make merged` extracts from a configuration of its own under build/ with no
       `extracted` key; the merger refuses an input that Magic did not write or that is older
       than its GDS
     - The merger's tests; the layout faults through `merged` on a clean clone
     - Closed: the merger refuses all three and its tests show it
   * - R38
     - A row of kind analog fails while any cell its bench lists has no layout, and cmp_offset
       and opamp_ac list undrawn cells
     - The comparator and MDAC rows could never pass
     - core.toml's benches list only drawn cells and add the schematics of the others themselves
     - core.toml rows
     - Open, with the drawn comparator and MDAC
   * - R39
     - opamp_ac builds the stage-2 network with fixed wire estimates, so the drawn MDAC's wiring
       would never reach mdac_pm_dm
     - Row judged off the drawn cell
     - opamp_ac reads selpa_mdac's extracted wiring, with a test on a known netlist
     - mdac_pm_dm at three corners
     - Open, with the drawn MDAC
   * - R40
     - The last CI run took 200 CPU-minutes and the landed head 106.5 minutes on two cores, and
       a pending row does not stop two cores from passing CI's 120 minutes
     - Blocks landing on a two-core machine
     - 180 CPU-minutes as the target; the clean-clone run that the README names runs on two
       cores within 110 minutes, with no pending escape
     - `.ci/run` prints CPU-minutes; the README names the two-core run
     - Met in the two-core run of b9093bc: 93 minutes and 167.5 CPU-minutes, though its converter configuration failed on one cmp_offset seed (design notes)
   * - R41
     - With one vss and joined substrate taps, joining the analog and digital rails inside the
       macro changes nothing that a check sees
     - A planted fault that nothing catches
     - The macro's fault is a pin on the wrong net (LVS) or on the wrong metal (LEF check)
     - macro.toml's fault
     - Open, with the macro
   * - R42
     - mdac1, bootsw and the model's block runs place the clock generator directly, so moving its
       line estimates to the core alone would leave them without the phase-line loads
     - Block benches with edges too fast
     - The estimates move to the bench view of every level that places the clock generator
     - mdac1, bootsw and the model's block runs with the drawn clock generator
     - Open, with the drawn clock generator
   * - R43
     - ngspice's devices make no noise in a transient, so a noise figure from a seeded transient
       would be zero or made up
     - A datasheet figure not from a simulation
     - Stage-1 noise from `.noise` runs of the extracted stage 1; the model's noise term from
       them as a seeded source
     - The datasheet's noise figure and its run
     - Open, with the macro's datasheet views
   * - R44
     - Held-out tones at -1 dBFS against an ideal quantizer gave 34.04 / 37.29 dB at ss_cold
       (9.53 MHz) and 33.43 / 36.51 dB (2.03 MHz), where the model gave 37.32 dB. The strobe
       rose as the driving stage's feedback opened, o4 fell by 100 to 170 mV within 0.5 ns, the
       outer flash comparators never fired and the stage thresholds moved out to ±0.26 V.
       cmp_offset, whose op-amp drove through the decision, did not see it
     - The specification's worst-corner SNDR not met by the transistors while the model
       reported it met
     - cmp_offset runs on the product's clock generator with its stage released at the real
       strobe, and the model takes its thresholds. A clock generator whose phase falls 1.5 to
       1.9 ns after the strobe put the thresholds back within 2 to 18 mV, but every converter
       run on it stopped on a time step too small, so it is not kept
     - Bench thresholds (tone with each threshold) at every corner before and after, outside
       CI; cmp_offset and the model at every corner in CI
     - Open: cmp_offset shows it (outer flash sigma 12.19 mV against 12); pending list
