* SELPA power-down current, clock held low
.include selpa_fixture.inc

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
