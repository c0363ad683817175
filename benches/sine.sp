* SELPA coherent tone: 61 cycles in 128 samples at -0.5 dBFS
.include selpa_fixture.inc

* INPUT
* 61/128 of 20 MHz, 0.5664 V differential peak
vinp_src inp_src 0 sin(0.5 0.2832 9.53125meg 0 0 0)
vinn_src inn_src 0 sin(0.5 -0.2832 9.53125meg 0 0 0)

* CLOCK AND POWER-DOWN
vclk_src clk_src 0 pulse(0 {vdd} 10n 200p 200p 24.8n 50n)
* The run starts from the power-down operating point, where the CMFB charges are held at their
* nominal values, and pd falls just before the first clock edge.
vpd_src pd_src 0 pwl(0 {vdd} 9.8n {vdd} 10n 0)

.control
save clk d5 d4 d3 d2 d1 d0
tran 0.5n 7.2u
set wr_singlescale
set wr_vecnames
wrdata sine.dat v(clk) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
