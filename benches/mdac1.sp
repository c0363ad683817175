* SELPA stage-1 MDAC: residue slope in each decision region, loaded by stage 2
.include ../spice/selpa_clkgen.spice
.include ../spice/selpa_bias.spice
.include ../spice/selpa_ladder.spice
.include ../spice/selpa_sacmp.spice
.include ../spice/selpa_bootsw.spice
.include ../spice/selpa_subdac.spice
.include ../spice/selpa_ota.spice
.include ../spice/selpa_sccmfb.spice
.include ../spice/selpa_mdac1.spice
.include ../spice/selpa_mdac.spice
.include ../spice/selpa_subadc.spice

* SUPPLIES
vdda vdda 0 {vdd}
vssa vssa 0 0

* POWER-DOWN START
* The run starts in power-down, where the CMFB capacitors and the held outputs have defined
* levels. From a plain operating point the CMFB charge was left to the shunt conductances and
* the output CM took many periods to come back.
vpd pd 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)

* REFERENCES AND BIAS
vrefp_src refp_src 0 0.8
rrefp refp_src vrefp 50
vrefn_src refn_src 0 0.2
rrefn refn_src vrefn 50
vcm_src cm_src 0 0.5
rcm cm_src vcm 50
xcrefp1 vrefp vssa cap_cmim w=40u l=40u
xcrefp2 vrefp vssa cap_cmim w=40u l=40u
xcrefn1 vrefn vssa cap_cmim w=40u l=40u
xcrefn2 vrefn vssa cap_cmim w=40u l=40u
xcvcm1 vcm vssa cap_cmim w=40u l=40u
xcvcm2 vcm vssa cap_cmim w=40u l=40u
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 20u
xbias ibias pd vbn vbp vbcm vcmx vdda vssa selpa_bias
xladder vrefp vrefn r650 r575 r500 r425 r350 pd vdda vssa selpa_ladder

* CLOCK
* 20 MHz, except that the last low phase is held 125 ns so that the last residue can settle fully.
vclk_src clk_src 0 pwl(0 0 10n 0 10.2n {vdd} 35n {vdd} 35.2n 0 60n 0 60.2n {vdd} 85n {vdd} 85.2n 0
+ 110n 0 110.2n {vdd} 135n {vdd} 135.2n 0 160n 0 160.2n {vdd} 185n {vdd} 185.2n 0 210n 0 210.2n {vdd}
+ 235n {vdd} 235.2n 0 260n 0 260.2n {vdd} 285n {vdd} 285.2n 0 310n 0 310.2n {vdd} 335n {vdd} 335.2n 0
+ 360n 0 360.2n {vdd} 385n {vdd} 385.2n 0 410n 0 410.2n {vdd} 435n {vdd} 435.2n 0 460n 0 460.2n {vdd}
+ 485n {vdd} 485.2n 0 510n 0 510.2n {vdd} 535n {vdd} 535.2n 0 560n 0 560.2n {vdd} 585n {vdd} 585.2n 0
+ 710n 0 710.2n {vdd})
rclk clk_src clk 50
xclk clk pd phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb stb1 stb2 vdda vssa selpa_clkgen

* INPUT
* Samples 0 to 4 let vcmx and the output CM recover from power-down. Samples 5 to 10 are two
* levels in each region (-0.5 and -0.25 V, -0.13 and +0.13 V, +0.22 and +0.5 V differential),
* and sample 11 repeats sample 10 with the long amplify phase.
vinp_src inp_src 0 pwl(0 0.5 250n 0.5 251n 0.25 300n 0.25 301n 0.375 350n 0.375 351n 0.435 400n 0.435
+ 401n 0.565 450n 0.565 451n 0.61 500n 0.61 501n 0.75)
vinn_src inn_src 0 pwl(0 0.5 250n 0.5 251n 0.75 300n 0.75 301n 0.625 350n 0.625 351n 0.565 400n 0.565
+ 401n 0.435 450n 0.435 451n 0.39 500n 0.39 501n 0.25)
rinp inp_src vinp 50
rinn inn_src vinn 50

* FORCED DECISIONS
* Stage 1 takes D = -1, -1, 0, 0, +1, +1, +1 for samples 5 to 11, one ns after phi2 rises, and
* 0 before. Stage 2 takes D = -1, 0, -1, +1, 0, +1 for the residues of samples 5 to 10, which
* keeps it inside its range.
vh1 h1 0 pwl(0 0 488n 0 488.1n {vdd})
vl1 l1 0 pwl(0 {vdd} 288n {vdd} 288.1n 0 388n 0 388.1n {vdd})
vh2 h2 0 pwl(0 0 463n 0 463.1n {vdd} 513n {vdd} 513.1n 0 563n 0 563.1n {vdd})
vl2 l2 0 pwl(0 {vdd} 313n {vdd} 313.1n 0 363n 0 363.1n {vdd} 413n {vdd} 413.1n 0 463n 0
+ 463.1n {vdd})

* STAGES 1 AND 2
xs1 vinp vinn o1p o1n h1 l1 phi1 phi1b phi1e phi1eb phi2 phi2b vrefp vcm vrefn vcmx vbn vbp vbcm
+ pd vdda vssa selpa_mdac1
xa2 o1p o1n r575 r425 stb2 q2h q2l vdda vssa selpa_subadc
xs2 o1p o1n o2p o2n h2 l2 phi2 phi2b phi2e phi2eb phi1 phi1b vrefp vcm vrefn vcmx vbn vbp vbcm
+ pd vdda vssa selpa_mdac
Cwo1p o1p vssa 15f
Cwo1n o1n vssa 15f

* STAGE-2 LOAD
* Stage 3 and its comparators in place: 200 fF of sampling capacitors, two comparator inputs of
* about 60 fF and the wire.
cl2p o2p vssa 330f
cl2n o2n vssa 330f

.control
* The summing nodes and boost capacitors see only capacitors in the first amplify phase, so a
* 1 Tohm shunt on every node gives the operating point a DC path. It is far too weak to act in
* 700 ns.
option rshunt=1e12
option reltol=1e-4
save vinp vinn o1p o1n o2p o2n phi1e phi2e
tran 1n 712n
let vin = v(vinp) - v(vinn)
let vout1 = v(o1p) - v(o1n)
let vout2 = v(o2p) - v(o2n)

* Sample k is taken as phi1e falls for the k+1st time, stage 1 is read as phi2e falls for the
* k+2nd time, and stage 2 as phi1e falls for the k+2nd time.
meas tran vi5 find vin when v(phi1e)=0.6 fall=6
meas tran vi6 find vin when v(phi1e)=0.6 fall=7
meas tran vi7 find vin when v(phi1e)=0.6 fall=8
meas tran vi8 find vin when v(phi1e)=0.6 fall=9
meas tran vi9 find vin when v(phi1e)=0.6 fall=10
meas tran vi10 find vin when v(phi1e)=0.6 fall=11
meas tran vo5 find vout1 when v(phi2e)=0.6 fall=7
meas tran vo6 find vout1 when v(phi2e)=0.6 fall=8
meas tran vo7 find vout1 when v(phi2e)=0.6 fall=9
meas tran vo8 find vout1 when v(phi2e)=0.6 fall=10
meas tran vo9 find vout1 when v(phi2e)=0.6 fall=11
meas tran vo10 find vout1 when v(phi2e)=0.6 fall=12
meas tran vo11 find vout1 when v(phi2e)=0.6 fall=13
meas tran vq5 find vout2 when v(phi1e)=0.6 fall=7
meas tran vq6 find vout2 when v(phi1e)=0.6 fall=8
meas tran vq7 find vout2 when v(phi1e)=0.6 fall=9
meas tran vq8 find vout2 when v(phi1e)=0.6 fall=10
meas tran vq9 find vout2 when v(phi1e)=0.6 fall=11
meas tran vq10 find vout2 when v(phi1e)=0.6 fall=12

* STAGE 1 SLOPES
let gain_minus = (vo6 - vo5)/(vi6 - vi5)
let gain_zero = (vo8 - vo7)/(vi8 - vi7)
let gain_plus = (vo10 - vo9)/(vi10 - vi9)
echo "gain = $&gain_minus"
echo "gain = $&gain_zero"
echo "gain = $&gain_plus"

* STAGE 2 SLOPES
let gain2_minus = (vq7 - vq5)/(vo7 - vo5)
let gain2_zero = (vq9 - vq6)/(vo9 - vo6)
let gain2_plus = (vq10 - vq8)/(vo10 - vo8)
echo "gain_mdac = $&gain2_minus"
echo "gain_mdac = $&gain2_zero"
echo "gain_mdac = $&gain2_plus"

* SETTLING
* Samples 10 and 11 have the same input and decision. Sample 11 amplifies for 100 ns more, so
* its residue stands for the fully settled value.
let settle_err = 100*(vo10 - vo11)/vo11
echo "settle_err_pct = $&settle_err"
.endc
.end
