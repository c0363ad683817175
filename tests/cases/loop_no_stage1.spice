* the op-amp alone, no selpa_mdac1
.subckt selpa_ota inp inn outp outn vcmfb vbn vbp phis phisb pd vdd vss
Cw1 outp vss 3f
.ends selpa_ota
