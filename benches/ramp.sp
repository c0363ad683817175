* SELPA ramp: 128 samples, two a code, whole converter
.include selpa_fixture.inc
.include ramp_input.inc

* CONVERGENCE
* The summing nodes and CMFB nodes of the four stages see only capacitors at DC, and the
* operating point of the whole converter fails without a path to ground. 1 Gohm a node moves
* a held charge by about 0.01 % in a half period.
.option rshunt=1e9

* SIMULATOR TOLERANCE
* The codes need the residues to about 1 mV, far above the default tolerance, and a tighter one
* makes a run of the whole converter at least 1.6 times as long.
.option reltol=1e-3

* The bridges of the logic make the simulator cut trtol to 1 for the whole circuit, which
* nearly doubles the time points. The logic's edges are break points anyway.
.option xtrtol=7

* CLOCK AND POWER-DOWN
vclk_src clk_src 0 pulse(0 {vdd} 10n 200p 200p 24.8n 50n)
vpd_src pd_src 0 0

.control
save clk d5 d4 d3 d2 d1 d0 valid
tran 0.5n 6.75u
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(clk) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
