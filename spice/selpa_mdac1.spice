.subckt selpa_mdac1 inp inn outp outn h l phis phisb phise phiseb phia phiab vrefp vcm vrefn vcmx
+ vbn vbp vbcm pd vdd vss

* INPUT SWITCHES
* One bootstrapped switch for each capacitor bank, because the Cs and Cf bottom plates part in
* the amplify phase.
xbsp inp bsp phis phisb vdd vss selpa_bootsw
xbfp inp bfp phis phisb vdd vss selpa_bootsw
xbsn inn bsn phis phisb vdd vss selpa_bootsw
xbfn inn bfn phis phisb vdd vss selpa_bootsw

* SAMPLING CAPACITORS
XCs1p sump bsp cap_cmim w=5.72u l=5.72u ; 50 fF unit
XCs2p sump bsp cap_cmim w=5.72u l=5.72u
XCs3p sump bsp cap_cmim w=5.72u l=5.72u
XCs4p sump bsp cap_cmim w=5.72u l=5.72u
XCs1n sumn bsn cap_cmim w=5.72u l=5.72u
XCs2n sumn bsn cap_cmim w=5.72u l=5.72u
XCs3n sumn bsn cap_cmim w=5.72u l=5.72u
XCs4n sumn bsn cap_cmim w=5.72u l=5.72u

* FEEDBACK CAPACITORS
* The units are 0.35 % shorter in one dimension and 0.35 % smaller, which cancels the static
* loss 1/(A*beta) of about 0.18 % at tt. The trim compensates the static error alone, because the
* residue settles to 0.01 % in the window.
XCf1p sump bfp cap_cmim w=5.72u l=5.7u
XCf2p sump bfp cap_cmim w=5.72u l=5.7u
XCf3p sump bfp cap_cmim w=5.72u l=5.7u
XCf4p sump bfp cap_cmim w=5.72u l=5.7u
XCf1n sumn bfn cap_cmim w=5.72u l=5.7u
XCf2n sumn bfn cap_cmim w=5.72u l=5.7u
XCf3n sumn bfn cap_cmim w=5.72u l=5.7u
XCf4n sumn bfn cap_cmim w=5.72u l=5.7u

* SUMMING NODE SWITCHES
* These open first, on the early phase, so that the charge is fixed before the input switches open.
XMtpn sump phise vcmx vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtpp sump phiseb vcmx vcmx sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u ; well on vcmx, which is 0.62 V at ss_cold where the NMOS is nearly off
XMtnn sumn phise vcmx vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtnp sumn phiseb vcmx vcmx sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* POWER-DOWN HOLD
* The summing nodes wait at vcmx, which is held at vcm in power-down, so the first sample phases
* after the release do not drag vcmx down from 0 V.
XMhsp sump pd vcmx vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhsn sumn pd vcmx vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* FEEDBACK SWITCHES
* A plain gate in the loop has several kilohm near 0.6 V in ss_cold, so the feedback switch
* is bootstrapped from the op-amp output.
xbop outp bfp phia phiab vdd vss selpa_bootsw
xbon outn bfn phia phiab vdd vss selpa_bootsw

* OUTPUT RESET
* The op-amp has no feedback here and its output stage pushes up to 0.2 mA against this switch.
* At 4/8 um the outputs still stood 20 mV apart at the end of the sample phase, at 16/32 um 4 mV.
XMrsn outp phis outn vss sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMrsp outp phisb outn vdd sg13_lv_pmos w=32u l=0.13u as=10.88p ad=10.88p ps=64.68u pd=64.68u

* SUB-DAC
xdac h l phia bsp bsn vrefp vcm vrefn vdd vss selpa_subdac

* OP-AMP AND CMFB
xota sumn sump outp outn vcmfb vbn vbp phise phiseb pd vdd vss selpa_ota
xcmfb outp outn vcm vbcm vcmfb phis phia pd vdd vss selpa_sccmfb

.ends selpa_mdac1
