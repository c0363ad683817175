* SELPA wake-up from power-down, DC input at the centre of code 62
.include selpa_fixture.inc

* SIMULATOR TOLERANCE
* The codes need the residues to about 1 mV, far above the default tolerance, and a tighter one
* makes a run of the whole converter at least 1.6 times as long.
.option reltol=1e-3

* The bridges of the logic make the simulator cut trtol to 1 for the whole circuit, which
* nearly doubles the time points. The logic's edges are break points anyway.
.option xtrtol=7

* At ss_cold the leakage is too small to hold the nodes that every switch leaves open, and with
* trtol at 7 the run stopped on a time step too small. 1 Tohm a node holds them and moves a
* held charge by less than 1e-6 in a half period.
.option rshunt=1e12

* INPUT
* +571.875 mV differential: a dead pipeline would give code 47 or 48 here
vinp_src inp_src 0 0.7859375
vinn_src inn_src 0 0.2140625

* CLOCK AND POWER-DOWN
* The operating point is taken in power-down; pd falls as the clock starts.
vpd_src pd_src 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
vclk_src clk_src 0 pulse(0 {vdd} 50.2n 200p 200p 24.8n 50n)

.control
save clk pd d5 d4 d3 d2 d1 d0 valid
tran 0.5n 2.55u
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(clk) v(pd) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(valid)
.endc
.end
