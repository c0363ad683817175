.include selpa_core.spice
.include ../build/gates/selpa_logic_gates.spice
.subckt selpa_top_gates vinp vinn vrefp vrefn vcm ibias clk pd d5 d4 d3 d2 d1 d0 valid vdda vssa vddd vssd
xcore vinp vinn vrefp vrefn vcm ibias clk pd h1 l1 h2 l2 h3 l3 h4 l4 t2 t1 t0 vdda vssa vddd vssd
+ selpa_core
xlogic clk pd h1 l1 h2 l2 h3 l3 h4 l4 t2 t1 t0 d5 d4 d3 d2 d1 d0 valid vddd vssd selpa_logic_gates
.ends selpa_top_gates
