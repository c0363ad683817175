* SELPA comparator thresholds on the coherent tone of the sine bench
.include selpa_fixture.inc

* INPUT
* 61/128 of 20 MHz at -0.5 dBFS, as the sine bench
vinp_src inp_src 0 sin(0.5 0.2832 9.53125meg 0 0 0)
vinn_src inn_src 0 sin(0.5 -0.2832 9.53125meg 0 0 0)

* CLOCK AND POWER-DOWN
vclk_src clk_src 0 pulse(0 {vdd} 10n 200p 200p 24.8n 50n)
vpd_src pd_src 0 pwl(0 {vdd} 9.8n {vdd} 10n 0)

.include thresholds.inc
.end
