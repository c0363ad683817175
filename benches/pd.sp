* SELPA power-down current, clock held low
.include ../spice/selpa_top_gates.spice
.include selpa_board.inc

* MACRO
* The logic is the flow's gate-level netlist in the kit's transistors (make gates), so that its
* leakage and switching are counted.
xdut vinp vinn vrefp vrefn vcm ibias clk pd d5 d4 d3 d2 d1 d0 valid vdda vssa vddd vssd selpa_top_gates

* INPUT AT MID-SCALE
vinp_src inp_src 0 0.5
vinn_src inn_src 0 0.5

* CLOCK AND POWER-DOWN
vclk_src clk_src 0 0
vpd_src pd_src 0 {vdd}

* The supplies' currents are read from a transient, because a failed operating point would
* quietly hand over a transient one with the latches undecided. They are static from the first
* nanoseconds, so the average over 100 to 200 ns equals that over 1 to 2 us.
.tran 1n 200n
.meas tran idda avg i(vdda) from=100n to=200n
.meas tran iddd avg i(vddd) from=100n to=200n
.meas tran idda_ua param='-idda * 1e6'
.meas tran iddd_ua param='-iddd * 1e6'
.meas tran idd_ua param='-(idda + iddd) * 1e6'
.end
