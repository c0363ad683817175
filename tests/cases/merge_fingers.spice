* pair, extracted by Magic
.subckt pair inp inn outp outn vb vdd vss
X0 outn inp tail vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.5u pre_layout=0
X1 tail inp outn vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X2 outp inn tail vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X3 outn inp tail vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X4 tail inn outp vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.5u pre_layout=0
X5 outn vb vdd vdd sg13_lv_pmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.5u pre_layout=0
X6 outn vb vdd vdd sg13_lv_pmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=1u pre_layout=0
X7 outp vb vdd vdd sg13_lv_pmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.5u pre_layout=0
X8 outn vb outp vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X9 tail vb vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X10 vss vb tail vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=1u pre_layout=0
X11 outp outn cap_cmim l=5.72u w=5.72u
X12 vb vdd vss rppd l=12u w=1u b=0
Cw0 outn vss 2.5e-15
Cw1 outp vss 2.25e-15
Cw2 tail vss 1.5f
Cw3 inp outn 1.25e-16
Rfloat0 net_9_005_47_255 0 1e15
.ends pair
