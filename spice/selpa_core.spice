.include selpa_clkgen.spice
.include selpa_bias.spice
.include selpa_ladder.spice
.include selpa_mdac1.spice
.include selpa_mdac.spice
.include selpa_subadc.spice
.include selpa_flash2.spice
.subckt selpa_core vinp vinn vrefp vrefn vcm ibias clk pd h1 l1 h2 l2 h3 l3 h4 l4 t2 t1 t0
+ vdda vssa vddd vssd

* PHASES, BIAS, THRESHOLDS
xclk clk pd phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb stb1 stb2 vddd vssd selpa_clkgen
xbias ibias pd vcm vbn vbp vbcm vcmx vdda vssa selpa_bias
xladder vrefp vrefn r650 r575 r500 r425 r350 pd vdda vssa selpa_ladder

* REFERENCE DECOUPLING
* The sub-DACs take about 0.2 pF a side from each reference at every amplify phase, so 4.8 pF
* holds the step below 0.1 LSB while the bench's 50 ohm recharges it within 0.5 ns.
xcrefp1 vrefp vssa cap_cmim w=40u l=40u ; 2.4 pF
xcrefp2 vrefp vssa cap_cmim w=40u l=40u
xcrefn1 vrefn vssa cap_cmim w=40u l=40u
xcrefn2 vrefn vssa cap_cmim w=40u l=40u
xcvcm1 vcm vssa cap_cmim w=40u l=40u
xcvcm2 vcm vssa cap_cmim w=40u l=40u

* STAGE 1
xs1 vinp vinn o1p o1n h1 l1 phi1 phi1b phi1e phi1eb phi2 phi2b vrefp vcm vrefn vcmx vbn vbp vbcm
+ pd vdda vssa selpa_mdac1
xa1 vinp vinn r575 r425 stb1 h1 l1 vdda vssa selpa_subadc

* STAGES 2 TO 4
xs2 o1p o1n o2p o2n h2 l2 phi2 phi2b phi2e phi2eb phi1 phi1b vrefp vcm vrefn vcmx vbn vbp vbcm
+ pd vdda vssa selpa_mdac
xa2 o1p o1n r575 r425 stb2 h2 l2 vdda vssa selpa_subadc
xs3 o2p o2n o3p o3n h3 l3 phi1 phi1b phi1e phi1eb phi2 phi2b vrefp vcm vrefn vcmx vbn vbp vbcm
+ pd vdda vssa selpa_mdac
xa3 o2p o2n r575 r425 stb1 h3 l3 vdda vssa selpa_subadc
xs4 o3p o3n o4p o4n h4 l4 phi2 phi2b phi2e phi2eb phi1 phi1b vrefp vcm vrefn vcmx vbn vbp vbcm
+ pd vdda vssa selpa_mdac
xa4 o3p o3n r575 r425 stb2 h4 l4 vdda vssa selpa_subadc

* FLASH
xflash o4p o4n r650 r500 r350 stb1 t2 t1 t0 vdda vssa selpa_flash2

* WIRING BETWEEN STAGES
Cwo1p o1p vssa 15f
Cwo1n o1n vssa 15f
Cwo2p o2p vssa 15f
Cwo2n o2n vssa 15f
Cwo3p o3p vssa 15f
Cwo3n o3n vssa 15f
Cwo4p o4p vssa 10f
Cwo4n o4n vssa 10f
.ends selpa_core
