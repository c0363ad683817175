* Shared by the converter benches: the macro with its supplies, references, bias and loads.
* Each deck adds the sources inp_src, inn_src, clk_src and pd_src.
.include ../spice/selpa_top.spice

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

* MACRO
xdut vinp vinn vrefp vrefn vcm ibias clk pd d5 d4 d3 d2 d1 d0 valid vdda vssa vddd vssd selpa_top

* OUTPUT LOADS
cd5 d5 0 20f
cd4 d4 0 20f
cd3 d3 0 20f
cd2 d2 0 20f
cd1 d1 0 20f
cd0 d0 0 20f
cvalid valid 0 20f
