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
against 1e-4 at tt, and none of 60 seed runs at ss_cold, tt and ff_hot has stopped since.
