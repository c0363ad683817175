Design notes
============

Failures met while the circuits were brought up, each with its cause and the fix. The first part
covers the first cut at the typical corner, the second the corners, mismatch and the drawn stage 1.
Figures are from schematic simulations at the typical corner unless a note says otherwise.

First cut
=========

Comparator kept its last decision past the threshold
----------------------------------------------------

The first sacmp (a double-tail latch, since replaced by a StrongARM latch) drove the NAND SR latch straight from its regenerative nodes. The latch's gate
load on each node depended on the state it held, so the latch pair was unbalanced by the
previous decision, and the comparator repeated its last decision for inputs up to about 30 mV
past the threshold. Two inverters now buffer each regenerative node, so that both nodes see
the same small load whatever the latch holds.

Transmission gates near 0.6 V in ss_cold
----------------------------------------

At 1.08 V and -40 C a 10 µm NMOS gate passing 0.6 V measured 25 kΩ, and the PMOS with its well
on vdd 7.6 kΩ. This hit the sub-DAC's vcm path, the summing-node switches at vcmx and the
feedback switch of the MDAC. The vcm gate of the sub-DAC now has a 24 µm NMOS (487 Ω in
ss_cold), the summing-node PMOS sits in a well tied to vcmx, and the feedback switch from Cf to
the op-amp output is a bootstrapped switch like the input switches.

No operating point for the whole converter
------------------------------------------

The summing nodes and the CMFB nodes of every stage see only capacitors at DC. Each stage alone
found its operating point, but the four stages together failed in gmin stepping, source stepping
and the transient operating point, with every node at NaN. In power-down the operating point
converges, because the static switches tie those nodes to vcm and vbias, so every converter bench
now starts in power-down. The block bench mdac1 sets `rshunt=1e12` instead.

Ramp codes lost to start-up
---------------------------

The first ramp run at tt started active from an operating point found with `rshunt=1e9`, where
the op-amp outputs sat near the rail and the CMFB charges were undefined. Its first twelve
samples, taken 0.2 to 0.8 µs into the run, read low and codes 1, 2 and 5 were missing, while the
rest of the ramp was within one code. The ramp, sine and power benches now start from the
power-down operating point, with pd released at the first clock edge, and the ramp and tone
begin 13 periods later, about 0.3 µs after the wake-up settles at tt.

Output common mode lost after the operating point
-------------------------------------------------

With the operating point taken in the active state, the CMFB capacitors start with an undefined
charge, and the stage-1 bench saw output CMs of 0.03 to 0.3 V and gains of 1.58 to 1.79. The
stage-1 bench now starts in power-down, where the static switches set the CMFB charge, and
runs five samples before it measures.

Output reset switch too weak
----------------------------

The op-amp's output stage carries about 0.2 mA, and with a 4/8 µm reset switch the two outputs
were still 20 mV apart at the end of the sample phase. The switch is now 16/32 µm, which leaves
4 mV.

Wide single-finger devices
--------------------------

A 24 µm PMOS drawn as one finger carried 61 µA where four fingers of 6 µm carried 94 µA at the
same bias, so the first op-amp mirrors came out 20 to 40 % off. Every wide op-amp and bias device
is now split into fingers of 2 to 6 µm.

Power-down of the second stage dumped charge on the held vcmfb
--------------------------------------------------------------

The first op-amp cut its second stage by isolating the PMOS load gates from vcmfb and pulling
them to vdda. At wake-up the gates, about 0.4 pF at vdda, shared their charge with the 0.1 pF held
vcmfb, which jumped by about 0.37 V, and the CMFB needed more than 20 cycles to recover. This
would have made valid rise before the codes settle. The second stage was then cut by PMOS source
headers, with its gates on vcmfb, which keeps its held charge across the sleep. The present op-amp
keeps that rule with its sinks on vcmfb (see "Sink sources floated in power-down" below).

Bias mirror left on in power-down
---------------------------------

Moving the pd switch of the vbp mirror to its PMOS side left the NMOS mirror branch pulling
20 µA through the vbp pull-up in power-down. The series NMOS switch is back, and one op-amp with
the bias and the CMFB now draws under 1 µA in power-down.

Loop-gain bench artefacts
-------------------------

Three artefacts of the opamp_ac bench were found before its margins could be trusted. The
simulator's voltage-controlled switches kept their off state in the AC analysis and gave a DM loop
gain of -52 dB, so the bench uses the kit's transistors as switches. The DC copies of the
capacitor-only nodes could not use 1 TΩ resistors, because gmin at 1e-12 S dominated, so they use
inductors. The operating point takes a pulse source's value at t = 0, so the phase and pd
sources are set to constants after the transient that finds the amplify-phase bias.

Comparator decided by its clock switches
----------------------------------------

The first sacmp had its clock switches above the input quad, whose drains sat at vss during
reset. At the strobe the precharged nodes fell into those drains within about 0.1 ns, so the quad
hardly integrated its input and the 0.13 µm switch and latch devices decided. With the kit's
mismatch sections the offsets were 10 to 114 mV over three seeds, although the kit's mismatch
itself was checked on single pairs and matches the plan (1.4 to 1.8 mV for 10/0.5 µm). The quad
drains are now precharged to vdd and discharged by the quad itself, and a separate latch fires
after about 0.5 ns of integration.

Common-mode kick of the tail switch
-----------------------------------

A tail switch alone gave 42 to 84 mV of offset with no mismatch at all. At the strobe the tail
falls by about 0.3 V, and the forming channels pull inp and inn down together by 3 to 6 mV
behind the op-amp's output impedance. The thresholds sit on decoupled ladder taps and do not
move, and the higher input has the larger transconductance, so the common-mode dip became a
differential error. The tail switch is now weak, and an NMOS on each input with drain and source
on the clock returns a matching charge as the clock rises. It is sized at tt for both threshold
levels, and leaves about +10 mV (stage) and -8 mV (flash) of systematic offset.

Comparator latches metastable in power-down
-------------------------------------------

The first pd run drew 756 µA. Each of the fifteen comparators drew about 69 µA, because the
power-down operating point settled on the symmetric, metastable point of the NAND latches that
hold the decisions, and with the clock stopped nothing moved them off it. One feedback PMOS of
the latch is now wider, so the latch has a preferred state and the operating point is a stable
one. The converter then draws 0.74 µA at tt in power-down.

Op-amp memory of the previous residue
-------------------------------------

With the first op-amp, two equal samples gave results 4.5 mV apart depending on the previous
residue, about 1 % of gain. The output reset at the start of each sample phase kicks the
first-stage outputs by up to 0.2 V through the Miller capacitors, those nodes keep the kick
through the phase, and the input devices' gate-drain capacitance carried it into the sampled
charge. Regulated cascodes on the input pair halved the effect (settling error -0.80 % to
-0.46 % at tt). A switch that shorts the first-stage outputs in the sample phase removes it; it
is now in the op-amp (see "Settling tail and first-stage memory" below).

Low op-amp gain
---------------

The first op-amp reached about 48 dB, because the input pair's output conductance (27 µS at
L = 1 µm) dominated the first stage. Plain cascodes lost their bias at ff_hot, where the cascode
was pushed out of saturation, and a longer second-stage device cost phase margin. The input pair
got NMOS and PMOS cascodes with a small booster amplifier on each NMOS cascode gate, and the
loop gain was 73 to 84 dB over the corners. The boosters later gave way to cascode gates that ride
on the tail (see "Second stage out of saturation at full swing" below).

Simulator time step cut by the logic bridges
--------------------------------------------

The converter runs took about 7 minutes a microsecond. The bridges to the RTL made the simulator
cut trtol to 1 for the whole circuit, which nearly doubled the time points, and the converter
benches set xtrtol back to 7. The KLU solver saves a further 15 %.

Time step too small at ss_cold
------------------------------

With xtrtol at 7, the ramp and wakeup runs at ss_cold stopped on a time step too small after 1.1
to 1.6 µs. At -40 C the leakage is too small to hold the nodes that every switch leaves open at
times (bottom plates, boost nodes, sub-DAC outputs). Without xtrtol the run went through at
twice the cost, and with a 1 TΩ shunt on every node it went through at the same cost as
before, so the converter benches set `rshunt=1e12`.

Time step too small in the stage-1 bench at ss_cold
---------------------------------------------------

In the CI run of 2026-12-22, two of the ten ss_cold seeds of the mdac1 bench stopped on a time
step too small at node vrefp (seed 3 at 0.566 µs, seed 5 at 0.241 µs). Both stops were
reproduced on that commit. The same seed 3 ran through with the default sparse solver in place
of KLU at the bench's tolerance of 1e-4, and also with KLU at 1e-3, so the stop is numerical and
not a fault of the circuit. The bench now runs at 1e-3, which moved the gains by less than 1e-4
against 1e-4 at tt, and none of 60 seed runs at ss_cold, tt and ff_hot has stopped since. The
loop-gain bench's transient met the same stop at its first time point at ss_cold after a 0.7 %
change of a capacitor, and runs with the default solver.

Corners, mismatch and the drawn stage 1
=======================================

These notes come from the schematic and extracted runs of 2026-12-23, made with
`signoff sim signoff/selpa.toml BENCH --corner C` (with `--schematic` where a note says so).

Second stage out of saturation at full swing
--------------------------------------------

The first op-amp drove its outputs with NMOS devices of 16/1.5 µm, whose saturation voltage at
200 µA and ss_cold is 0.24 V, so an output at 0.2 V put the device in triode. Widening them to
32/0.5 µm brings it to 0.13 V, but their gate voltage, which is the first-stage output level,
then falls to 0.33 V at ff_hot and 0.47 V at ss_cold. The cascoded NMOS input stage needs about
0.45 V there (tail, input device and cascode), so the cascodes went into triode and the DC gain
fell to 44 to 57 dB. We turned the second stage over: PMOS drivers of 96/0.5 µm (0.15 V
saturation at ss_cold) take the first-stage outputs, which now sit at vdd less a driver's gate
voltage (0.47 V at ss_cold, 0.67 V at tt, 0.89 V at ff_hot), and NMOS sinks of 32/0.5 µm take the
CMFB. The cascode gates ride 0.17 V above the tail on a resistor, because a ground-referred
booster left the input devices in triode at tt and ff_hot, and the first-stage loads are short
(18/0.5 µm) so that vc1 stays a fast node. The DC gain with an ideal CMFB is 70 to 76 dB over
±0.6 V at tt, ss_cold and ff_hot, and 63 dB at the ends of the swing at ss, 1.08 V, 85 C.

Output common mode set by a replica
-----------------------------------

With an ideal CMFB, the sink gate voltage that puts the output at vcm is 0.47 V at ss_cold,
0.40 V at tt and 0.33 V at ff_hot, while the old vbcm branch gave 0.40, 0.53 and 0.67 V. vbcm now
comes from a quarter-size replica of one output branch (driver with its header, sink with its
drain switch), whose driver gate is a copy of the first-stage CM reference. A diode-connected
replica sink sat 0.1 V below vcm and put vbcm 7 to 34 mV high, so a small amplifier holds the
replica output at vcm, and a 50 kΩ resistor from that output to vcm keeps the loop stable; it
carries no current once the output sits at vcm. The static error against an ideal CMFB is -4, 0
and +5 mV at ss_cold, tt and ff_hot, with 1.4 mV sigma over ten seeds.

First-stage CM set by current ratios
------------------------------------

The first-stage CM loop balances when its reference diode carries a fixed fraction of a load's
current. The tail and the sense tail are mirrors at different drain voltages, so that fraction
moved by 16 % over the corners, which left out1 13 to 25 mV away from its reference and moved
the output CM with it. The sense tail is now 2 µm long, whose current holds within 2 % over the
corners, and the reference diodes are cascoded as the loads are.

Sink sources floated in power-down
----------------------------------

A footer below the sinks cut their current in power-down, while their gates stayed on the held
vcmfb. Their sources then floated up by about 0.15 V, and at the release their gate charge pulled
vcmfb down, so that the output CM started 60 mV high and took ten cycles to return. The sinks
are now cut at their drains, so their sources stay on vssa.

Common-mode detector with one tail
----------------------------------

The first-stage CM detector compared both first-stage outputs with the reference through four
devices on one tail. While the outputs slewed, the larger first-stage output took the tail
current from the reference side, so the loop pulled out1 25 mV low and the output CM rose by
40 mV at ss_cold. The detector is now two pairs, each with its own tail, which give equal and
opposite currents for any difference. The detector's slow ringing through vc1 went away when the
loads were shortened from 1 to 0.5 µm.

CMFB transfer switches too weak at ss_cold
------------------------------------------

The SC-CMFB's switches were 0.5 µm wide, which near 0.5 V at ss_cold is some 100 kΩ. The transfer
then lasted the whole amplify phase and the output CM ended up to 40 mV high at full swing. The
switches are now 4 µm wide and the refresh capacitors 100 fF, so a charge error halves at every
transfer.

Output common mode at full swing
--------------------------------

The output CM at the end of the amplify phase still depends on the residue. At ss, 1.08 V, 85 C
it is about +15 mV with a ±0.6 V residue and +2 mV with none. About 5 mV of that is the sinks'
and drivers' drain conductance, which an ideal CMFB shows too; the rest is a departure of the
SC-CMFB's charge balance at full swing that we have not traced. Smaller or larger transfer
switches on the output side, wider drivers or sinks and a larger sense capacitor moved it by
less than 3 mV. It stays on the pending list.

Settling tail and first-stage memory
------------------------------------

The op-amp now shorts its first-stage outputs in the sample phase and opens them with the early
phase (R22). This alone took the stage-1 settling error at tt from -0.46 % to -0.10 % on the old
op-amp, and with the present one it is within ±0.01 % at tt and ff_hot, -0.05 to -0.11 % at
ss_cold over ten seeds, and -0.03 % at ss, 1.08 V, 85 C. The Cf trim then follows the static error
alone: the feedback units are 0.35 % smaller than the sampling units in stage 1 and 0.6 % in
stages 2 to 4.

Comparator kickback decided the threshold
-----------------------------------------

The StrongARM latch's tail floats to about 0.6 V in reset and falls to vss at the strobe. Behind
the real op-amp this shrank the signal difference by 15 mV at the stage threshold and 50 mV at
the outer flash threshold, which gave offsets of +50 and more than +150 mV at tt. A 2 kΩ rppd
resistor in the source of each quad device and a 1.5/0.5 µm compensation device on each of the
four gates bring the offsets to 7.1 and 8.0 mV sigma over 20 seeds at tt. Full-size compensation
overshot to -17 and -83 mV. The source resistors also cut the threshold's shift with the signal
CM from about ±40 mV to ±4 to ±14 mV at tt for 20 mV of CM difference (±23 to ±32 mV at the outer
threshold at ss_cold), and cross-coupled NMOS of 4/0.5 µm in place of 2/0.25 µm took about 4 mV
out of the offset sigma.

Offset bench operating point
----------------------------

The offset bench holds the op-amp in its amplify-phase loop. A DC servo of the loop (behavioural
sources and inductors) landed on false solutions or failed gmin stepping, and a 1 MH inductor on
vcmfb gave a solution 3 mV off in CM. The bench now starts in power-down, holds vcmfb through an
ideal switch during a 60 ns wake-up, and runs the whole search as one transient. A wake-up of
40 ns left the CM 2.8 mV short at tt.

Strobe and output reset
-----------------------

The strobes rose with the other phase, 0.8 ns after the phase fell. The op-amp whose residue the
comparators read resets its outputs as its next sample phase starts, which at tt came 0.3 ns
after the strobe, while the StrongARM latch needs 0.9 ns at tt and 1.3 ns at ss_cold to decide
5 mV. A strobe on the early phase's fall left its kickback on the summing nodes of the stage that
was sampling, and the stage-1 gain read 2.04. The strobe now rises 0.3 to 0.4 ns after the early
phase falls, once the next stage has sampled, and leaves 1.0 ns at tt before the reset.

Bootstrapped switch beyond the supply
-------------------------------------

The boost capacitor's bottom plate floated at turn-on and reached -0.37 V at ss_cold, and the
gate at vdd plus the input sat against a grounded bulk (1.9 V). A device now ties the bottom
plate to the input as phi rises, the gate is discharged into the bottom plate, and the main
device sits in an isolated p-well on the bottom plate. The largest voltage across two terminals
of any device is now 1.235 V at tt, 1.126 V at ss_cold and 1.348 V at ff_hot, 28 to 46 mV above
vdd during the phase edges. The on-resistance at 0.8 V is 78 Ω at tt and 99 Ω at ss_cold.

A later look with every node of the clock generator and the switch saved (bootsw bench, tt,
ss_cold and ff_hot, 2026-12-23) found five sources of the excess, given here in mV above vdd
(or below vss) at tt / ss_cold / ff_hot:

- phi1 at its falling edge, +35 / +46 / +28, and phi1b at its falling edge, +19 / +30 / +15.
  The last stage's gate-drain charge reaches the line while the predriver node moves and
  neither driver holds it. The rising edges dip below vss by the same mechanism.
- gp at turn-on, +29 / +36 / +21. As phi1 rises, XMgpv's channel charge and XMgpk's overlap
  go onto gp before XMgpk pulls it down.
- ct against g at turn-on, +19 / +41 / +20. XMinh lifts cb and ct with it while g is cut from
  cb and not yet joined to ct.
- g and cb during hold, +12 / +14 / +12. The bench's 0.6 V input step in hold couples through
  XMsw's junctions into the p-well on cb, which is held only through XMcb and XMgx.

So perfect phase lines would still leave the switch above vdd. We made three attempts:

- A 30 fF capacitor from each complement's predriver to the phase line, which takes back part
  of the gate-drain charge, because the predriver of the complement moves the other way
  (about 40 ps earlier). The phase lines fell to +18 / +23 / +15 mV over vdd, and stress_v to
  1.228 / 1.122 / 1.341 V (+28 / +42 / +21 mV), with the clock timing within 30 ps. The
  switch's own nodes then set the figure.
- 60 fF capacitors, XMgpp 2 µm and XMinh 0.5 µm. The phase lines came within 10 mV of the
  rails, but with the weaker XMinh cb fell to -49 / -59 / -44 mV at turn-on, so stress_v rose to
  +49 / +59 / +44 mV over vdd.
- 60 fF capacitors, XMgpp 2 µm, XMgpk 0.5 µm and XMcb 4 µm. gp and ct-g improved, but the
  stronger XMcb pulls cb down at the start of hold faster than XMgx can take g with it, and g-cb
  reached +116 mV over vdd at ss_cold.

None met the target, and none is kept: the first gains 4 to 7 mV and changes the timing of
every phase line in every converter bench. The turn-on race (g held until XMtop conducts) and
the hold-phase coupling into the well need a change of topology rather than sizes, and the item
stays on the pending list.

Clock drivers split into fingers
--------------------------------

Splitting every clock device wider than 6 µm into fingers made the PMOS about three times
stronger, which shrank the non-overlap and skewed the complements by up to 123 ps. The
non-overlap inverter is now 1.8 µm long and the complement predrivers 6 and 2.5 µm wide. The
non-overlap is 1.0 ns at tt and 0.87 ns at ff_hot.

Loop-gain bench
---------------

The loop-gain bench now runs two decks: a transient with the real phases that sets the bias of
every capacitor-only node, and an operating point and AC deck with the amplify phase held, the
DC copies through 1 GH inductors and a `.nodeset` from the transient. The operating point in the
same run as the transient failed, and its fallback took about 12 minutes. KLU stopped on any
`.nodeset` with 'doAnalyses: out of memory', so that deck uses the sparse solver, and saving
every node made the transient three times slower. At ff, 1.08 V, 85 C the old bench's post
refused a loop gain that started at 49 degrees: its CM loop had only 6.7 dB at 1 kHz and was
still rising there, with inductors of 1e13 H too, so the old circuit and not the bench was weak;
the present CMFB gives 17 dB at 1 kHz there.

Stage-1 layout
--------------

The first drawing of stage 1 gave the extracted MDAC a gain of 2.018 and a residue offset of
+27 mV, because its p and n halves differed and each summing node coupled 3.9 fF to the opposite
output and 4.8 fF to a clock. The halves are now drawn once and mirrored, the summing tracks are
shielded by vss, and the extracted stage gives 1.9995 at tt. Other failures on the way were Via1
pads under the Metal1 minimum area (M1.d), a pSD layer over a mid-row ntap that Magic read as a
pnp, an nBuLay notch beside a narrow ntap1 (NBL.a), dummy tabs of the two arrays 1.3 µm apart
(TM1.b), and clocks coupling 2 to 11 fF into the CMFB's capacitor nodes, which pulled the
output CM down by 34 mV until those tracks were moved away.

Run time on the extracted stage 1
---------------------------------

With the drawn op-amp, CMFB and stage 1 in every converter bench, the mdac1 bench took 82 s at tt
against about 45 s on the schematic. Extraction gives one device a finger, so the op-amp grows
from 39 devices to 173 and the extracted stage 1 holds 341, and ngspice spends about 90 % of a run
evaluating the devices (`rusage`: 74 s of matrix load in 81 s). The attempts, each on the same
run at tt (2026-12-23):

1. The trapezoidal rule in place of gear: 56 s, 2919 time points against 4524. Against gear at a
   tolerance of 1e-4 the gains moved by 3e-4, settle_err_pct by 0.007 % and the output CM by
   0.6 mV. Kept.
2. A largest step of 3 or 5 ns in place of 1 ns: 46 s, but settle_err_pct moved by up to 0.2 %
   and one region's gain by 0.1 %, as the measures interpolate over the longer steps. Not kept.
3. A charge tolerance of 1e-13 or 1e-12: 32 to 48 s, with gains 0.05 to 0.8 % off or a run that
   stopped. Not kept.

The loop-gain bench's transient keeps only its last nanosecond, and ngspice caps the largest
step at a fiftieth of the kept span, so it stepped at 20 ps through all 199 ns (10 000 time
points, 95 s at tt). Its largest step is now 0.5 ns: 20 s a run, with margins within 0.005
degree. The comparator offset search takes the trapezoidal rule, 14 s against 20 s at tt, with
offsets within the search's 2.3 mV bracket. On the ramp a largest step of 2 ns saved only 6 % on
the first 1.5 µs at tt, and was not taken.

The CI run of 2026-12-23 took 140 CPU-minutes in all (29 minutes on eight cores), against 180.
mdac1 still takes 0.78 to 0.95 minute a run against the plan's 0.5, and wakeup 6.5 to 6.7
minutes against 6; both stand on the pending list.

Crossings
---------

The shortest bench of each block ran once at the four crossings with `make -j3 crossings`
(configuration build/crossings.toml, 2026-12-23, stage 1 extracted, the other cells schematic,
nominal seed). Every block worked at every crossing. The table gives the figures that bear on a
row or on the plan's targets.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ff, 1.08 V, 85 C
     - ss, 1.08 V, 85 C
     - ss, 1.08 V, -40 C, fast passives
     - ff, 1.32 V, 85 C, slow passives
   * - mdac1 gain, three regions
     - 2.0001 to 2.0002
     - 1.9990 to 1.9993
     - 1.9988 to 1.9990
     - 1.9996 to 1.9998
   * - mdac1 settle_err_pct
     - +0.014
     - -0.034
     - -0.105
     - -0.001
   * - mdac1 output CM, extremes (mV)
     - +1 to +26
     - +3 to +24
     - -11 to +10
     - +1 to +16
   * - opamp_ac pm_dm, stage 1 / stages 2 to 4 (deg)
     - 67.0 / 74.7
     - 75.8 / 82.6
     - 73.4 / 80.7
     - 71.6 / 81.3
   * - opamp_ac pm_cm (deg)
     - 93.0
     - 95.7
     - 79.5
     - 102.5
   * - cmp_offset stage / flash, nominal (mV)
     - +0.4 / -7.8
     - +5.3 / +6.1
     - +14.4 / +31.9
     - -0.2 / +0.5
   * - bootsw stress_v / ron_ohm
     - 1.106 V / 100 Ω
     - 1.115 V / 110 Ω
     - 1.126 V / 110 Ω
     - 1.348 V / 72 Ω
   * - clkgen non-overlap / decision window (ns)
     - 1.06 / 1.14
     - 1.52 / 1.60
     - 1.24 / 1.32
     - 0.82 / 0.88
   * - pd idd_ua (µA)
     - 3.38
     - 0.67
     - 0.52
     - 3.92

Two cases miss a target and stand on the pending list: the output CM at full swing (above
+15 mV at both hot crossings at 1.08 V and at ff, 1.32 V, 85 C with slow passives), and the
comparators' systematic offset at ss_cold with fast passives (+14 mV at the stage threshold and
+32 mV at the outer flash threshold, which is 2 mV at the converter's input). The stress_v
figures sit within 30 mV of vdd at every crossing, as at the corners.

Model, logic and flow
=====================

These notes come from `signoff sim signoff/selpa.toml BENCH --corner tt` runs of 2026-12-23,
with stage 1 extracted and the other analog blocks from their schematics.

How the model takes its parameters
----------------------------------

The model (`model/selpa_model.sv`) holds, for stage 1 and for the stage-2 MDAC that stands for
stages 2 to 4, a gain and an offset in each decision region and one settling error. The ramp and
model benches measure them at their own corner before they use the model:

- A stage run forces the decisions of stage 1 and stage 2 and puts each stage's residue at
  -0.6 and +0.6 V in each of its regions, so that each region gives its slope and offset from its
  two ends. The last sample is followed by a long low and a long high clock phase, and each
  stage's residue is read once at the time its window normally ends and once when settled. The
  gain and offset are divided by one less the settling error, so that the model, which applies
  the error again, gives back the windowed residue at the measured points.
- The threshold search of the comparator bench gives the offset of the upper stage threshold and
  of the upper flash threshold, each behind the op-amp that drives it and on the real ladder.
  The block runs have no mismatch and the circuits are symmetric, so the lower thresholds are
  taken as the mirror of the upper ones and the middle flash threshold at zero.
- The model carries no noise term. Its SNDR is that of quantisation and the measured static
  errors.

At tt the stage-1 gains are 1.9994 in every region and its outer regions are offset by -3.3 and
+3.3 mV, which is the drop of the reference path through the sub-DAC. The stage-2 MDAC has gains
of 2.005 to 2.008, its settling error is below 0.01 % and that of stage 1 -0.03 %. The stage
threshold sat +6.9 mV and the outer flash threshold +9.4 mV from nominal, and +4.6 and +2.0 mV
once the comparators' kick compensation was widened (see "Comparator kick at the slow
corners").

Model against the transistors on the ramp
-----------------------------------------

At tt the model and the transistors agree on 122 of the 128 samples and differ by one code on
six (samples 10, 18, 101, 109, 117 and 126). There the transistors' transition has moved by more
than the quarter LSB between a sample and the nearest transition, while the model's has not. The
model is linear within a region between the two measured ends, and it gives stages 3 and 4 the
stage-2 parameters, so a bow of the residue within a region or a difference between the later
stages does not appear in it. The row allows one code, and a difference of two would need a
transition error of more than 1.25 LSB. In the CI run of 01995ff on 2026-12-23 the largest
difference was 1 LSB at tt and ss_cold and 0 at ff_hot, and the model's near-Nyquist SNDR was
37.43, 37.29 and 37.49 dB at tt, ss_cold and ff_hot.

A planted slip in the feedback trim, seen by the model
-------------------------------------------------------

The fault `tests/faults/feedback_trim_decimal.patch` shortens the stage-1 feedback units by
3.5 % where the trim asks for 0.35 %. The stage-1 gain row of the stage-1 configuration, on
the mdac1 bench, reads 2.0320 with it at tt against at most 2.02. Applied to a copy outside CI, the model bench at tt read stage-1
gains of 2.0313 in place of 1.9994, and the model's near-Nyquist SNDR fell from 37.43 to
36.43 dB. The ramp is not used to catch it, because a fault reruns its row at every corner.

Leakage of the gate-level logic at ff_hot
-----------------------------------------

The first pass of the stock flow gave 141 cells, among them 21 port buffers, 12 hold delay cells
and five clock buffers of drive 4. With that netlist in the pd bench the power-down current at
ff_hot was 5.23 µA, over the specification's 5 µA, and the logic alone drew 1.29 µA against its
budget of 1 µA. The flip-flops make about half of it (about 20 nA each at ff and 85 C), and each
delay cell adds about 14 nA. Before any repair the worst hold slack was already +0.018 ns, so the
delay cells were there only for the flow's 0.1 ns repair margin. We set DONT_BUFFER_PORTS = 1,
CTS_BUF_LIST = sg13g2_buf_1 and HOLD_SLACK_MARGIN = 0.02, which gives 110 cells, 0.94 µA of
logic leakage and 4.87 µA in all at ff_hot, with the hold slack at the fast corner still
+0.020 ns after the 0.1 ns clock uncertainty. ABC's area script gave more cells (143) and more
leakage, and was not kept. Hold margin and leakage pull against each other here: every delay
cell added for hold costs leakage at ff_hot.

Two layouts drawn at once
-------------------------

The CI run of the stop that brought the feedback-trim fault failed the stage-1 configuration:
signoff builds the two planted-fault copies side by side, and the fault's `make layout` stopped
in the kit's PCell library with "No such file or directory: /tmp/via_stack_code_pre.py". The
library writes each preprocessed PCell module under a fixed name in the temporary folder and
deletes it after loading, so the second run deleted or missed the file of the first. It came
back on this machine with the CI's environment on two cores, and not on eight. `layout/stage1.py`
now loads the library in a temporary folder of its own; the five GDS files it draws are the same
as before (KLayout's layout comparison, all five cells).

Comparator kick at the slow corners
-----------------------------------

The crossings run listed the comparators' nominal offset at ss, 1.08 V, -40 C with fast
passives as +14 mV at the stage threshold and +32 mV at the outer flash threshold, against
+1 mV at ss_cold. The ss_cold figure was wrong for the committed circuits. Rerun on the same
tree, cmp_offset gave +6.9 / +9.4 mV (stage / flash) at tt, +10.6 / +29.3 mV at ss_cold,
+5.0 / +6.3 mV at ff_hot and +14.9 / +35.2 mV at the crossing (nominal seed, `signoff sim`
runs of 2026-12-23, comparator, ladder and bias from their schematics, op-amp and CMFB
extracted). So the crossing adds only 4 to 6 mV to a shift that every slow corner shows.

The shift is the comparators' kick on the op-amp output. With the comparators fed from ideal
copies of the op-amp outputs the offsets fell to +1.5 / +2.0 mV at ss_cold and +1.6 / +2.7 mV at
the crossing, while copying the ladder taps changed little. As the tail falls at the strobe,
the input channels draw charge, more from the higher gate, and the op-amp output shrinks by
about 8 mV (stage) and 24 mV (flash) within the decision window at ss_cold, while its common
mode drops by 10 to 12 mV against the taps on their decoupling. At the cold corners the gates at
350 mV hardly conduct, so the threshold also follows that common-mode step. Fast passives add a
few mV through the comparators' source resistors (less degeneration) and the bias (vcmx 35 mV
lower, which leaves the op-amp's tail less headroom to recover). The ladder's resistance plays
no part. The bench strobes the comparators with ideal pulses, so the clock generator's timing
does not enter these figures.

We made three attempts:

- The compensation devices on the signal gates 1.5 times those on the threshold gates
  (2.25 µm against 1.5 µm), because the op-amp output holds its kick longer than a decoupled
  tap. The offsets became +4.6 / +2.0 mV at tt, +8.1 / +17.3 mV at ss_cold, +0.1 / -5.4 mV
  at ff_hot and +10.1 / +21.2 mV at the crossing, smaller at every corner. The 20-seed sigma at
  tt was 8.04 / 6.22 mV, pm_dm fell by 0.27 degrees at most and the stage-1 gains moved by
  6e-5 at most. This change is kept. 3 µm overshot at ff_hot (-14.9 mV flash).
- On top of it, the comparators' source resistors at 2.5 kΩ. ff_hot's flash offset went to
  -7.7 mV, and the longer resistors would slow the decision (not measured), so it was not
  kept.
- The vcmx lift resistor 10 % longer. It gained 0.3 to 1.2 mV and touches every op-amp, so it
  was not kept.

The remaining shift costs little. The flash sits behind four stages of gain 2, so +21 mV there
is 1.3 mV (0.07 LSB) at the converter's input, and a stage threshold off by 10 mV uses less than
a tenth of the 1.5-bit stage's redundancy. The model takes the thresholds as they sit in the
converter, so the ramp's model_agreement sees them too. The item stays on the pending list with
these figures.

Power run stopped on a time step
--------------------------------

After the comparator change the power run at tt stopped at 886 ns with "Timestep too small"
on d5, the logic's output, in the CI run of d82e145. The run used the trapezoidal rule shared
by the converter benches, with the routed logic as transistors, and the same run before the
change had passed. We did not trace the failing edge further. The trapezoidal rule is prone to
ring at sharp edges while gear damps them, so the power deck now takes gear. It gave 3.243 mW at
tt against 3.245 mW with the trapezoidal rule before the change, in 9.4 minutes (`signoff sim`,
2026-12-23). The wake-up, ramp and sine runs keep the trapezoidal rule, and their logic is RTL.

Thresholds, power-down and run time
===================================

These notes come from `signoff sim` runs of 2026-12-24 with stage 1 extracted (its merged
netlist once that existed) and the other analog blocks from their schematics, unless a note says
otherwise.

Comparators decided as their stage let go
-----------------------------------------

Each strobe rose 0.38 ns after its early phase fell (0.46 ns at ss_cold, 0.34 at ff_hot), and
the phase itself fell 0.38 ns after the early phase, so the strobe and the opening of the
feedback switch of the stage that drives the comparators came within a few picoseconds of each
other. The op-amp then left its residue while the latch was still deciding. We ran the sine
bench's tone (61 cycles, -0.5 dBFS) with every stage output, decision and early phase saved
(bench thresholds) and read each comparator's threshold as the level, held at the sampling
instant, that best parts its decisions. The converter and its codes were those of the last
landing (runs of 2026-12-24, stage 1 extracted by Magic):

=======================  ====================  ====================  ====================
figure                   tt                    ss_cold               ff_hot
=======================  ====================  ====================  ====================
SNDR, ideal quantizer    36.66, 37.32 dB       34.39, 37.29 dB       37.22, 37.34 dB
codes off the ideal      63 of 128             107 of 128            34 of 128
stage 1 thresholds       +151, -151 mV         +166, -192 mV         +151, -151 mV
stage 2 thresholds       +164, -164 mV         +197, -198 mV         +149, -149 mV
stage 3 thresholds       +206, -206 mV         +242, -262 mV         +164, -159 mV
stage 4 thresholds       +174, -173 mV         +213, -213 mV         +154, -166 mV
outer flash comparators  never fired (±343)    never fired (±459)    never fired (±318)
middle flash comparator  -0.1 mV               -1.9 mV               -0.2 mV
=======================  ====================  ====================  ====================

The figure in brackets is the largest level that the flash saw. At ss_cold the codes were off
by up to three, because a stage threshold 110 mV out uses most of the redundancy. The low tone
of the review (13 cycles, -1 dBFS, bench thresholds_low) gave 33.43 dB at ss_cold against
37.85 dB for the ideal quantizer, with the stage-3 thresholds at +264 and -255 mV.

We tried to repair it in the clock generator, and the repair is not kept. The phase was made to
rise with the early tap and fall with the late one, while the early phase followed the early tap
on both edges, and the lead grew to about 2 ns (long-L pair of 3.2 µm: 2.05 ns at tt, 2.32 ns at
ss_cold, 1.86 ns at ff_hot). The strobe still rose 0.33 to 0.45 ns after the early phase, and the
stage held its residue in closed loop for 1.68, 1.88 and 1.54 ns after the strobe (clkgen bench),
where the latch needs 0.9 ns at tt and 1.3 ns at ss_cold to decide 5 mV. Before, both phase
edges followed the late tap, so a longer lead would have cost the window twice. The window ended
1.7 ns sooner at tt. mdac1 gave gains of 1.9998 to 1.9999 and settle_err_pct +0.001 % at tt
(before +0.009 %), and 1.9995 to 1.9998 and -0.103 % at ss_cold (before -0.091 %), with a
non-overlap of 0.86 ns at tt and 0.73 ns at ff_hot. With it the threshold search gave +1.3 /
+1.9 mV (stage / flash) at tt, +6.2 / +18.2 mV at ss_cold and -5.7 / -7.6 mV at ff_hot. But the
converter runs on it stopped on a time step too small (next note), so no converter figure exists
for it, and the clock generator and the converter benches are those of the last landing. The
item stays on the pending list with the figures above.

Threshold search on the converter's timing
------------------------------------------

cmp_offset held its op-amp in closed loop through the whole search, with ideal phases and
strobes, so it never saw the release. It now runs the product's clock generator from a 20 MHz
clock through 50 Ω, the extracted stage 1 amplifying into stage 2's input network and its
sub-ADC on stb2, and a stage-4 MDAC amplifying into the flash on stb1. Each bisection step is one
MDAC cycle, so the feedback switch opens and the outputs reset at the real time after the strobe.
The held level is read at the clock edge that ends the amplify phase, and the run checks that the
sampling instant, the strobe and the decision come in that order.

- The new search reproduced R44: with its span widened to ±300 mV the nominal offsets were +38.9 / +164.0 mV (stage / flash) at tt,
  +76.6 / +230.2 mV at ss_cold and +20.1 / +98.1 mV at ff_hot, where the old search gave +4.6 /
  +2.0, +8.1 / +17.3 and +0.1 / -5.4 mV. Within 0.3 ns of the strobe at tt, o1 lost 25 mV
  differential and o4 77 mV.
- The wake-up left the output CM about 80 mV low for eight periods, and a CM error moves the
  thresholds by up to 0.7 mV per mV, so each CMFB node is held at its steady state by an ideal
  switch until 80 ns. The run fails if the output CM is more than 25 mV from vcm at a read.
- Stage 2 is its input switches, capacitors and summing-node switches, with 120 fF standing for
  its input pair. Its op-amp added a quarter to the run time.
- reltol 1e-3 took 77 s against 108 s at 5e-4 at tt, and moved the stage threshold by less than
  a search step. A run takes 50 to 90 s against 19 s before.

On the clock generator that is kept, the search now spans ±300 mV in eight steps (2.3 mV, as
before), and its nominal offsets are +29.4 / +140.5 mV at tt, +78.8 / +201.9 mV at ss_cold and
+15.3 / +81.6 mV at ff_hot (runs of 2026-12-24, merged stage 1). The model takes these, so it
carries the thresholds that the converter sees. Its near-Nyquist SNDR (model bench, 509 cycles in
1024 samples) is now 36.58, 34.36 and 37.24 dB at tt, ss_cold and ff_hot, against 36.66, 34.39
and 37.22 dB for the transistors on the sine bench's tone (bench thresholds above), so the model
lies within 0.1 dB of the transistors at every corner, where it read 37.3 dB at ss_cold before.
Both miss the specification's 35 dB at ss_cold (a stretch row). Over 20 seeds at tt the offset
sigma is 8.65 mV at the stage threshold and 12.19 mV at the outer flash threshold, against at
most 12, because the release also spreads the outer flash threshold; that row stands on the
pending list with the repair's attempts.

Threshold search read on the sampling instant
---------------------------------------------

In the two-core CI run of b9093bc one of the 20 seeds of cmp_offset stopped on the bench's own
check: the transient stops at the first time point after each read's target, the largest step
is 1 ns, and the read of a held level landed 0.64 ns after its clock edge, on the sampling
instant itself. Each level's target now lies one largest step (1 ns) before its clock edge, so
the read always comes before the sampling instant. The nominal offsets at tt moved from +29.4 /
+140.5 mV to +31.7 / +147.7 mV (stage / flash), as the residue is read 0.6 to 1 ns earlier in
its settling (`signoff sim`, 2026-12-24). Over 20 seeds at tt the offset sigma is then 7.75 mV at
the stage threshold and 13.47 mV at the outer flash threshold, against 8.65 and 12.19 mV before.

Stage 4 in the model
--------------------

Stage 4 drives the flash and no MDAC, so the model's block run now places it, fed through 50 Ω
with stage 2's phases and decisions and loaded by the real flash, and the model gives it its own
gains, offsets and settling error. Stage 3 drives an MDAC and a sub-ADC as stage 2 does, and keeps
the stage-2 set. At tt stage 4 gave gains of 2.0049, 2.0064 and 2.0051 against 2.0052, 2.0078
and 2.0056 for stage 2. The block run takes 32 s longer. The ramp bench now prints how many of
its 128 samples differ between the model and the transistors (model_differing_samples). On the
old clock generator with the new model it was 8 at tt, against 6 before. The transistors depart
from the ideal code at samples 10, 101, 109 and 117, each with stage 4's input about 8 mV from its
shifted threshold, and a single mirrored flash threshold pair moves the model on the others. With
the old thresholds in the same model 4 samples differed.

Time step too small with a long lead
------------------------------------

With the 2 ns lead every converter tone run stopped on "Timestep too small" at tt, ss_cold and
ff_hot (0.06 to 1.64 µs), and so did the wake-up run at tt, under the trapezoidal rule at reltol
2e-3. The same clock generator ran through with a short lead, and the wake-up run passed or
stopped as the non-overlap device's length moved by 0.5 µm (2.2 or 2.7 µm), so the failure is
numerical. Short runs of the first 0.6 to 0.8 µs ran through with other settings: the tt tone,
which had stopped at 0.61 µs, without the relaxed trtol (252 s of CPU), with gear (186 s), with
trtol 1 (252 s) and at reltol 1e-3 (160 s); the ss_cold ramp, which had stopped at 0.339 µs,
with xmu 0.45 (116 s), xmu 0.4 (115 s) and gear (158 s). The whole runs did not:

- reltol 1e-3: the tt tone stopped at 2.44 µs and the ss_cold ramp at 0.34 µs.
- reltol 1e-3 and xmu 0.45: the tt ramp stopped at 0.338 µs and the low tone at ss_cold at
  1.24 µs.
- gear at reltol 2e-3: the ff_hot ramp stopped at 0.137 µs and the tt tone at 0.94 µs.

So the lead circuit itself must change (a chain of short delay stages with sharp edges, in place
of one 3.2 µm inverter), which was not done in this round.

Power-down gating of the clock drivers
--------------------------------------

The converter draws 4.88 µA at ff_hot (vdda 2.753, vddd 2.129 µA), against the 4.0 µA that the
plan asks for before the macro is drawn. The clock generator's off drivers draw about 1.2 µA of
it. Three attempts, each on the pd bench at ff_hot:

1. The off side of every stage gated onto rails cut in power-down, 80 µm headers of 0.2 µm
   length and 32 µm footers for each phase, 48 and 8 µm for each strobe. No line floats, so no
   keeper is needed. The converter drew 3.961 µA (vdda 2.7535, vddd 1.2075), the clock generator
   about 0.26 µA of it. The phase rise grew from 62 to 149 ps at tt and the strobe rise from 208
   to 277 ps. The wake-up run stopped at tt at 1.454 µs on a time step too small, and 20 fF on
   each gated rail made it stop at 0.229 µs.
2. Thick-oxide headers, which leak about 80 times less per µm. The stage-1 bench stopped at tt
   (37.6 ns, at vrefp) and the clock bench's operating point failed at ss_cold.
3. Thin headers as wide as the devices they gate. They leave 0.92 nA/µm at 0.13 µm and 0.49 nA/µm
   at 0.2 µm, against 3.4 nA/µm ungated at ff_hot, so stacking helps little. Longer NMOS footers
   leak more (1.29 nA/µm at 0.2 µm against 0.58 at 0.13 µm). About 100 nA stays whatever is
   gated, mostly the gate leakage of the drivers that are on.

The 4.0 µA target needs about 0.3 µA from the clock generator, and no thin-oxide arrangement that
we found meets it without phase rises two to three times slower. None of the three is kept, and
the item stays on the pending list. The gated rails stopped the converter runs the same way as
the long lead (previous note).

Merged extracted netlists
-------------------------

`make merged` extracts each drawn cell with Magic from a configuration of its own under build/,
then `layout/merge.py` joins the fingers of each device (same model, length, gate, bulk and
drain and source pair) into one device with its widths, areas and perimeters summed and its
fingers in ng. The op-amp goes from 173 fingers to 39 devices, stage 1 from 341 to 181, and the
CMFB stays at 36.

The kit's MOS models set the outer gate fringe capacitance to 2e-16/ng (NMOS) and 1e-16/ng (PMOS)
per device, so a device of N fingers in one instance gets 1/N of the fringe that its fingers get
apart. That is the kit's model of a drawn multi-finger device, whose outer fringe lies at its two
outer edges, while Magic's fingers apart count it at every finger. The merge raised the stage-1
op-amp's unity-gain frequency at tt from 100.2 to 112.6 MHz, and pm_dm moved from 68.43 to
68.37 degrees. We first gave the lost fringe back as gate-source and gate-drain capacitors, which
matched the fingers within 1e-8 in current and admittance over a 5 × 5 bias sweep. With them the
ramp at ss_cold stopped on a time step too small at 2.16 µs (trapezoidal rule, reltol 2e-3),
while the same run to 2.4 µs went through without them (326 s of CPU), with Magic's netlists
(491 s) and with gear (455 s). So the merged netlist keeps the kit's model of the merged device
and no added capacitor, and we sign off on that.

Timed at tt, each pair started together (runs of 2026-12-24, CPU time of `signoff sim`):

======  ================  ========  ======================================================
bench   Magic's netlists  merged    agreement
======  ================  ========  ======================================================
ramp    1524 s            961 s     all 128 codes the same
sine    1381 s            890 s     127 of 128 codes the same, SNDR 36.66 against 36.80 dB
wakeup  448 s             301 s     the same figures
======  ================  ========  ======================================================

The one sine sample that differs reads 15 against 14 with its fit at 14.30, near a transition.
The ramp pair ran on the clock generator of the last landing, the sine and wakeup pairs on a copy
of that landing with the merger. The difference was not traced further.

Transients cut to their figures
-------------------------------

- pd is static within the first nanoseconds, so it now averages 100 to 200 ns of a 200 ns
  transient in place of 1 to 2 µs of 2 µs. The currents agree to seven digits in every window
  from 20 ns to 2 µs at ff_hot, and the long and the cut runs give the same idd_ua and split at
  tt, ss_cold and ff_hot (0.8934, 0.5213 and 3.961 µA on the gated clock generator, and 4.882 µA at
  ff_hot on the original one), in 21 to 25 s of CPU against 95 to 98 s.
- wakeup now ends 1.75 µs after pd is released (the 1.5 µs limit, three cycles of latency and
  two more codes) in place of 2.5 µs, and wake_times.py refuses a run that ends fewer than four
  codes after they settle. On the original clock generator the old and the cut run gave the same
  figures at tt and ss_cold (settle_us 0.1752, valid_us 0.9513, valid_margin_us 0.7761,
  final_code 62).
