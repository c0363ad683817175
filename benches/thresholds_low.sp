* SELPA comparator thresholds on a low coherent tone
.include selpa_fixture.inc

* INPUT
* 13/128 of 20 MHz at -1 dBFS, 0.5348 V differential peak
vinp_src inp_src 0 sin(0.5 0.2674 2.03125meg 0 0 0)
vinn_src inn_src 0 sin(0.5 -0.2674 2.03125meg 0 0 0)

* CLOCK AND POWER-DOWN
vclk_src clk_src 0 pulse(0 {vdd} 10n 200p 200p 24.8n 50n)
vpd_src pd_src 0 pwl(0 {vdd} 9.8n {vdd} 10n 0)

.include thresholds.inc
.end
