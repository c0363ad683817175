* SELPA wake-up from power-down, DC input at the centre of code 62
.include selpa_fixture.inc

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
* The run ends 1.75 us after pd is released: the 1.5 us limit, 3 cycles of latency to the
* output and two more codes.
tran 0.5n 1.8u
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(clk) v(pd) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(valid)
.endc
.end
