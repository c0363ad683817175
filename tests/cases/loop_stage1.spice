* op-amp, CMFB and stage 1 with known wiring capacitance
.subckt selpa_ota inp inn outp outn vcmfb vbn vbp phis phisb pd vdd vss
XM1 c1n inp tail vss sg13_lv_nmos w=4u l=0.5u
XM2 outn c1p vdd vdd sg13_lv_pmos w=4u l=0.5u
Cw1 outp vss 3f
Cw2 inn c1p 1f
Cw3 inp vss 0.5f
.ends selpa_ota

.subckt selpa_sccmfb outp outn vcm vbias vcmfb phi1 phi2 pd vdd vss
XCc outp vcmfb cap_cmim w=8.1u l=8.1u
XCn outn vcmfb cap_cmim w=8.1u l=8.1u
Cw1 outp vcmfb 2e-15
.ends selpa_sccmfb

.subckt selpa_mdac1 inp inn outp outn h l phis phisb phise phiseb phia phiab vrefp vcm vrefn vcmx
+ vbn vbp vbcm pd vdd vss
X1 sump bsp cap_cmim w=5.72u l=5.72u
C9 sumn bsn cmim w=5.72u l=5.72u
X2 outp bfp phia phiab vdd vss selpa_bootsw
Cw1 sump vss 5f
Cw2 sump outp 1f ; coupling counts on both nets
Cw3 outp vss
+ 0.01p
Cw4 sumn vss 4e-15
Cw5 outn vss 8f
Cw6 sump x1_c1p 1f
Cw7 vss vdd 100f
.ends selpa_mdac1

* a later definition, which ngspice ignores
.subckt selpa_mdac1 inp inn outp outn
Cw1 sump vss 1p
Cw2 sumn vss 1p
.ends selpa_mdac1
