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
xbias ibias pd vcm vbn vbp vbcm vcmx vdda vssa selpa_bias
xladder vrefp vrefn r650 r575 r500 r425 r350 pd vdda vssa selpa_ladder

* CLOCK
* 20 MHz, except that the last low phase is held 125 ns so that the last residue can settle fully.
vclk_src clk_src 0 pwl(0 0 10n 0 10.2n {vdd} 35n {vdd} 35.2n 0 60n 0 60.2n {vdd} 85n {vdd} 85.2n 0
+ 110n 0 110.2n {vdd} 135n {vdd} 135.2n 0 160n 0 160.2n {vdd}
+ 185n {vdd} 185.2n 0 210n 0 210.2n {vdd} 235n {vdd} 235.2n 0 260n 0 260.2n {vdd} 285n {vdd} 285.2n 0
+ 310n 0 310.2n {vdd} 335n {vdd} 335.2n 0 360n 0 360.2n {vdd} 385n {vdd} 385.2n 0 410n 0 410.2n {vdd}
+ 435n {vdd} 435.2n 0 460n 0 460.2n {vdd} 485n {vdd} 485.2n 0 510n 0 510.2n {vdd} 535n {vdd} 535.2n 0
+ 660n 0 660.2n {vdd})
rclk clk_src clk 50
xclk clk pd phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb stb1 stb2 vdda vssa selpa_clkgen

* INPUT
* Samples 0 and 1 let vcmx and the output CM recover from power-down. Samples 2 to 9 put the
* residues of both stages at the ends of their range, +-0.6 V, in every decision region, and
* sample 10 repeats sample 9 with the long amplify phase.
vinp_src inp_src 0 pwl(0 0.5 101n 0.5 102n 0.2 151n 0.2 152n 0.5 201n 0.5 202n 0.35 251n 0.35
+ 252n 0.65 301n 0.65 302n 0.35 351n 0.35 352n 0.65 401n 0.65 402n 0.5 451n 0.5 452n 0.8)
vinn_src inn_src 0 pwl(0 0.5 101n 0.5 102n 0.8 151n 0.8 152n 0.5 201n 0.5 202n 0.65 251n 0.65
+ 252n 0.35 301n 0.35 302n 0.65 351n 0.65 352n 0.35 401n 0.35 402n 0.5 451n 0.5 452n 0.2)
rinp inp_src vinp 50
rinn inn_src vinn 50

* FORCED DECISIONS
* Stage 1 takes D = -1, -1, 0, 0, -1, +1, +1, +1, +1 for samples 2 to 10, 1 ns after phi2 rises,
* and 0 before, so its residues are -0.6, +0.6, -0.6, +0.6, 0, 0, -0.6, +0.6 and +0.6 V. Stage 2
* takes D = -1 for a negative residue and for the first zero, and +1 otherwise.
vh1 h1 0 pwl(0 0 388n 0 388.1n {vdd})
vl1 l1 0 pwl(0 {vdd} 138n {vdd} 138.1n 0 238n 0 238.1n {vdd} 338n {vdd} 338.1n 0 388n 0 388.1n {vdd})
vh2 h2 0 pwl(0 0 213n 0 213.1n {vdd} 263n {vdd} 263.1n 0 313n 0 313.1n {vdd} 363n {vdd} 363.1n 0
+ 413n 0 413.1n {vdd} 463n {vdd} 463.1n 0 513n 0 513.1n {vdd})
vl2 l2 0 pwl(0 {vdd} 163n {vdd} 163.1n 0 213n 0 213.1n {vdd} 263n {vdd} 263.1n 0 313n 0 313.1n {vdd}
+ 363n {vdd} 363.1n 0 413n 0 413.1n {vdd} 463n {vdd} 463.1n 0 513n 0 513.1n {vdd})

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
* 700 ns. A tolerance of 1e-3 moved the gains by less than 1e-4 against 1e-4 at half the cost.
* On the extracted stage 1 at tt the trapezoidal rule took 56 s against 82 s for gear, with the
* gains 3e-4 above, settle_err_pct 0.007 % off and the output CM 0.6 mV off a gear run at 1e-4
* (runs of 2026-12-23). A larger largest step moved settle_err_pct by 0.2 %, so it stays at 1 ns.
option rshunt=1e12
option reltol=1e-3 method=trap
save vinp vinn o1p o1n o2p o2n phi1e phi2e
tran 1n 662n
let vin = v(vinp) - v(vinn)
let vout1 = v(o1p) - v(o1n)
let vout2 = v(o2p) - v(o2n)
let cm1 = (v(o1p) + v(o1n))/2 - 0.5
let cm2 = (v(o2p) + v(o2n))/2 - 0.5

* Sample k is taken as phi1e falls for the k+1st time, stage 1 is read as phi2e falls for the
* k+2nd time, and stage 2 as phi1e falls for the k+2nd time.
meas tran vi2 find vin when v(phi1e)=0.6 fall=3
meas tran vi3 find vin when v(phi1e)=0.6 fall=4
meas tran vi4 find vin when v(phi1e)=0.6 fall=5
meas tran vi5 find vin when v(phi1e)=0.6 fall=6
meas tran vi8 find vin when v(phi1e)=0.6 fall=9
meas tran vi9 find vin when v(phi1e)=0.6 fall=10
meas tran vo2 find vout1 when v(phi2e)=0.6 fall=4
meas tran vo3 find vout1 when v(phi2e)=0.6 fall=5
meas tran vo4 find vout1 when v(phi2e)=0.6 fall=6
meas tran vo5 find vout1 when v(phi2e)=0.6 fall=7
meas tran vo6 find vout1 when v(phi2e)=0.6 fall=8
meas tran vo7 find vout1 when v(phi2e)=0.6 fall=9
meas tran vo8 find vout1 when v(phi2e)=0.6 fall=10
meas tran vo9 find vout1 when v(phi2e)=0.6 fall=11
meas tran vo10 find vout1 when v(phi2e)=0.6 fall=12
meas tran vq4 find vout2 when v(phi1e)=0.6 fall=6
meas tran vq6 find vout2 when v(phi1e)=0.6 fall=8
meas tran vq7 find vout2 when v(phi1e)=0.6 fall=9
meas tran vq9 find vout2 when v(phi1e)=0.6 fall=11

* OUTPUT COMMON MODE
meas tran cm1_2 find cm1 when v(phi2e)=0.6 fall=4
meas tran cm1_3 find cm1 when v(phi2e)=0.6 fall=5
meas tran cm1_4 find cm1 when v(phi2e)=0.6 fall=6
meas tran cm1_5 find cm1 when v(phi2e)=0.6 fall=7
meas tran cm1_6 find cm1 when v(phi2e)=0.6 fall=8
meas tran cm1_7 find cm1 when v(phi2e)=0.6 fall=9
meas tran cm1_8 find cm1 when v(phi2e)=0.6 fall=10
meas tran cm1_9 find cm1 when v(phi2e)=0.6 fall=11
meas tran cm2_2 find cm2 when v(phi1e)=0.6 fall=4
meas tran cm2_3 find cm2 when v(phi1e)=0.6 fall=5
meas tran cm2_4 find cm2 when v(phi1e)=0.6 fall=6
meas tran cm2_5 find cm2 when v(phi1e)=0.6 fall=7
meas tran cm2_6 find cm2 when v(phi1e)=0.6 fall=8
meas tran cm2_7 find cm2 when v(phi1e)=0.6 fall=9
meas tran cm2_8 find cm2 when v(phi1e)=0.6 fall=10
meas tran cm2_9 find cm2 when v(phi1e)=0.6 fall=11
let cms = vector(16)
let cms[0] = cm1_2
let cms[1] = cm1_3
let cms[2] = cm1_4
let cms[3] = cm1_5
let cms[4] = cm1_6
let cms[5] = cm1_7
let cms[6] = cm1_8
let cms[7] = cm1_9
let cms[8] = cm2_2
let cms[9] = cm2_3
let cms[10] = cm2_4
let cms[11] = cm2_5
let cms[12] = cm2_6
let cms[13] = cm2_7
let cms[14] = cm2_8
let cms[15] = cm2_9
let cm_high = 1000*vecmax(cms)
let cm_low = 1000*vecmin(cms)
echo "out_cm_high_mv = $&cm_high"
echo "out_cm_low_mv = $&cm_low"

* STAGE 1 SLOPES
let gain_minus = (vo3 - vo2)/(vi3 - vi2)
let gain_zero = (vo5 - vo4)/(vi5 - vi4)
let gain_plus = (vo9 - vo8)/(vi9 - vi8)
echo "gain = $&gain_minus"
echo "gain = $&gain_zero"
echo "gain = $&gain_plus"

* STAGE 2 SLOPES
let gain2_minus = (vq6 - vq4)/(vo6 - vo4)
let gain2_plus = (vq9 - vq7)/(vo9 - vo7)
echo "gain_mdac = $&gain2_minus"
echo "gain_mdac = $&gain2_plus"

* SETTLING
* Samples 9 and 10 have the same input and decision. Sample 10 amplifies for 100 ns more, so
* its residue stands for the fully settled value.
let settle_err = 100*(vo9 - vo10)/vo10
echo "settle_err_pct = $&settle_err"
.endc
.end
