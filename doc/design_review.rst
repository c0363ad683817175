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
       loads each output with 60 fF a comparator input, below the 80 fF the comparator now
       carries (on the pending list)
   * - R10
     - At 350-550 time points a period and 15-25 ms a point, one ramp takes 20-30 minutes a
       corner and the rows need about 270 CPU-minutes, past the 120-minute limit on two cores
     - Blocks landing on a two-core machine
     - 150 CPU-minutes in all, the ramp within 20 minutes a corner, the comparator search by
       alterparam in one run a seed, the wake-up run 2.5 µs long
     - The run time of every bench from CI's log, listed in the README
