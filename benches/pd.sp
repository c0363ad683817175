* SELPA power-down current, clock held low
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

* INPUT AT MID-SCALE
vinp_src inp_src 0 0.5
vinn_src inn_src 0 0.5

* CLOCK AND POWER-DOWN
vclk_src clk_src 0 0
vpd_src pd_src 0 {vdd}

* The supplies' currents are read from a transient, because a failed operating point would
* quietly hand over a transient one with the latches undecided.
.tran 1n 2u
.meas tran idda avg i(vdda) from=1u to=2u
.meas tran iddd avg i(vddd) from=1u to=2u
.meas tran idd_ua param='-(idda + iddd) * 1e6'
.end
