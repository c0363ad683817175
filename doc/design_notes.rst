Design notes
============

Failures met while the first-cut circuits were brought up, each with its cause and the fix.
Figures are from schematic simulations at the typical corner unless a note says otherwise.

Comparator kept its last decision past the threshold
----------------------------------------------------

The first sacmp drove the NAND SR latch straight from its regenerative nodes. The latch's gate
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
and the transient operating point, with every node at NaN. The converter benches that start
active (ramp, sine, power) now set `rshunt=1e9`, which moves a held charge by about 0.01 % in a
half period. The block bench mdac1 uses 1e12. The wakeup and pd benches start in power-down,
where the operating point converges without it.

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
