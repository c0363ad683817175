* stage 1 cut off before its .ends
.subckt selpa_mdac1 outp outn
Cw1 sump vss 5f
Cw2 sumn vss 5f
Cw3 outp vss 10f
