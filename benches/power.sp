* SELPA active power while converting a full-scale step pattern
.include ../spice/selpa_top_gates.spice
.include selpa_board.inc

* With the trapezoidal rule the run stopped on a time step too small at d5, the routed logic's
* output (tt, after the comparators' kick compensation changed), so this run takes gear.
.option method=gear

* MACRO
* The logic is the flow's gate-level netlist in the kit's transistors (make gates), so that its
* leakage and switching are counted.
xdut vinp vinn vrefp vrefn vcm ibias clk pd d5 d4 d3 d2 d1 d0 valid vdda vssa vddd vssd selpa_top_gates

* INPUT
* A staircase over the whole range keeps every sub-DAC and comparator switching.
vinp_src inp_src 0 pulse(0.22 0.78 10n 1n 1n 49n 100n)
vinn_src inn_src 0 pulse(0.78 0.22 10n 1n 1n 49n 100n)

* CLOCK AND POWER-DOWN
vclk_src clk_src 0 pulse(0 {vdd} 10n 200p 200p 24.8n 50n)
* The run starts from the power-down operating point, where the CMFB charges are held at their
* nominal values, and pd falls just before the first clock edge.
vpd_src pd_src 0 pwl(0 {vdd} 9.8n {vdd} 10n 0)

* Ten whole clock periods after a settling time of ten. The references and the bias current
* are counted as power drawn from the bench: vrefp delivers, vrefn and vcm may absorb.
.tran 0.5n 1.01u
.meas tran pa avg par('-i(vdda) * v(vdda)') from=0.51u to=1.01u
.meas tran pd_dig avg par('-i(vddd) * v(vddd)') from=0.51u to=1.01u
.meas tran prefp avg par('-i(vrefp_src) * v(refp_src)') from=0.51u to=1.01u
.meas tran prefn avg par('-i(vrefn_src) * v(refn_src)') from=0.51u to=1.01u
.meas tran pcm avg par('-i(vcm_src) * v(cm_src)') from=0.51u to=1.01u
.meas tran pbias avg par('-i(vbias_supply) * v(bias_supply)') from=0.51u to=1.01u
.meas tran p_mw param='(pa + pd_dig + prefp + prefn + pcm + pbias) * 1e3'
.end
