* stage 1 with a capacitor whose value is not a number
.subckt selpa_mdac1 outp outn
Cw1 sump vss 5f
Cw2 sumn vss 3..5f
Cw3 outp vss 10f
Cw4 outn vss 10f
.ends selpa_mdac1
