* stage 1 drawn without a label on the summing nets
.subckt selpa_mdac1 outp outn
Cw1 net_12_5 vss 5f
Cw3 outp vss 10f
Cw4 outn vss 10f
.ends selpa_mdac1
