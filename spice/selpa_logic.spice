.subckt selpa_logic clk pd h1 l1 h2 l2 h3 l3 h4 l4 t2 t1 t0 d5 d4 d3 d2 d1 d0 valid vdd vss

* INPUT LOADS
* Flip-flop inputs and their wiring, as seen by the comparator latches and the pins.
Cwclk clk vss 10f
Cwpd pd vss 5f
Cwh1 h1 vss 5f
Cwl1 l1 vss 5f
Cwh2 h2 vss 5f
Cwl2 l2 vss 5f
Cwh3 h3 vss 5f
Cwl3 l3 vss 5f
Cwh4 h4 vss 5f
Cwl4 l4 vss 5f
Cwt2 t2 vss 5f
Cwt1 t1 vss 5f
Cwt0 t0 vss 5f

* BRIDGES AND RTL
* The RTL runs in Icarus. Bridge delays are set here, because XSPICE defaults to 1 ns.
asense [clk pd h1 l1 h2 l2 h3 l3 h4 l4 t2 t1 t0] [dclk dpd dh1 dl1 dh2 dl2 dh3 dl3 dh4 dl4 dt2 dt1 dt0] logic_in
adig [dclk dpd dh1 dl1 dh2 dl2 dh3 dl3 dh4 dl4 dt2 dt1 dt0] [dd5 dd4 dd3 dd2 dd1 dd0 dvalid] logic_rtl
adrive [dd5 dd4 dd3 dd2 dd1 dd0 dvalid] [d5 d4 d3 d2 d1 d0 valid] logic_out
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=150p t_fall=150p input_load=1f
.model logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/selpa_dig_cosim.vvp"]

.ends selpa_logic
