* Shared by the converter benches: supplies, references, bias, loads and simulator options
* around the macro. Each deck adds the macro xdut and the sources inp_src, inn_src, clk_src and
* pd_src.

* SIMULATOR TOLERANCE
* The codes need the residues to about 1 mV, far above the default tolerance. A wake-up run at
* ff_hot gave the same codes and times at 2e-3 as at 1e-3 with a quarter fewer time points. On
* the ramp at ss_cold, 8 of 128 samples that lie within about a millivolt of a transition read
* the neighbouring code at one tolerance or the other, and neither run misses a code.
.option reltol=2e-3

* The bridges of the RTL logic make the simulator cut trtol to 1 for the whole circuit, which
* nearly doubles the time points. The logic's edges are break points anyway.
.option xtrtol=7

* The trapezoidal rule took 27 % less time than gear on the power bench at tt with the same
* power to 0.1 %. The codes need no more. The stage-1 bench takes the same rule (see its deck).
.option method=trap

* At ss_cold the leakage is too small to hold the nodes that every switch leaves open, and with
* trtol at 7 the run stopped on a time step too small. 1 Tohm a node holds them and moves a
* held charge by less than 1e-6 in a half period.
.option rshunt=1e12

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vssa vssa 0 0
vssd vssd 0 0

* REFERENCES AND BIAS
vrefp_src refp_src 0 0.8
rrefp refp_src vrefp 50
vrefn_src refn_src 0 0.2
rrefn refn_src vrefn 50
vcm_src cm_src 0 0.5
rcm cm_src vcm 50
* The bias current comes from a supply of its own, so that it stays out of the macro's currents.
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 20u

* INPUT, CLOCK AND POWER-DOWN THROUGH 50 OHM
rinp inp_src vinp 50
rinn inn_src vinn 50
rclk clk_src clk 50
rpd pd_src pd 50

* OUTPUT LOADS
cd5 d5 0 20f
cd4 d4 0 20f
cd3 d3 0 20f
cd2 d2 0 20f
cd1 d1 0 20f
cd0 d0 0 20f
cvalid valid 0 20f
