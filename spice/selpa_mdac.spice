.subckt selpa_mdac inp inn outp outn h l phis phisb phise phiseb phia phiab vrefp vcm vrefn vcmx
+ vbn vbp vbcm pd vdd vss

* INPUT SWITCHES
* The input is the previous op-amp output, which has settled by the end of the sample phase, so
* the kilohms of these gates near 0.6 V in ss_cold only delay the tracking.
XMisnp inp phis bsp vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMispp inp phisb bsp vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMifnp inp phis bfp vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMifpp inp phisb bfp vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMisnn inn phis bsn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMispn inn phisb bsn vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMifnn inn phis bfn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMifpn inn phisb bfn vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* SAMPLING CAPACITORS
XCs1p sump bsp cap_cmim w=4.03u l=4.03u ; 25 fF unit
XCs2p sump bsp cap_cmim w=4.03u l=4.03u
XCs3p sump bsp cap_cmim w=4.03u l=4.03u
XCs4p sump bsp cap_cmim w=4.03u l=4.03u
XCs1n sumn bsn cap_cmim w=4.03u l=4.03u
XCs2n sumn bsn cap_cmim w=4.03u l=4.03u
XCs3n sumn bsn cap_cmim w=4.03u l=4.03u
XCs4n sumn bsn cap_cmim w=4.03u l=4.03u

* FEEDBACK CAPACITORS
* The units are 0.6 % shorter in one dimension and 0.6 % smaller, for the static loss at the
* lower beta of these stages.
XCf1p sump bfp cap_cmim w=4.03u l=4.005u
XCf2p sump bfp cap_cmim w=4.03u l=4.005u
XCf3p sump bfp cap_cmim w=4.03u l=4.005u
XCf4p sump bfp cap_cmim w=4.03u l=4.005u
XCf1n sumn bfn cap_cmim w=4.03u l=4.005u
XCf2n sumn bfn cap_cmim w=4.03u l=4.005u
XCf3n sumn bfn cap_cmim w=4.03u l=4.005u
XCf4n sumn bfn cap_cmim w=4.03u l=4.005u

* SUMMING NODE SWITCHES
XMtpn sump phise vcmx vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtpp sump phiseb vcmx vcmx sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; well on vcmx, which is 0.62 V at ss_cold where the NMOS is nearly off
XMtnn sumn phise vcmx vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtnp sumn phiseb vcmx vcmx sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* POWER-DOWN HOLD
* The summing nodes wait at vcmx, which is held at vcm in power-down, so the first sample phases
* after the release do not drag vcmx down from 0 V.
XMhsp sump pd vcmx vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMhsn sumn pd vcmx vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* FEEDBACK SWITCHES
xbop outp bfp phia phiab vdd vss selpa_bootsw
xbon outn bfn phia phiab vdd vss selpa_bootsw

* OUTPUT RESET
XMrsn outp phis outn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMrsp outp phisb outn vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* SUB-DAC
xdac h l phia bsp bsn vrefp vcm vrefn vdd vss selpa_subdac

* OP-AMP AND CMFB
xota sumn sump outp outn vcmfb vbn vbp phise phiseb pd vdd vss selpa_ota
xcmfb outp outn vcm vbcm vcmfb phis phia pd vdd vss selpa_sccmfb

* WIRE ESTIMATES
Cwsump sump vss 3f
Cwsumn sumn vss 3f
Cwoutp outp vss 10f
Cwoutn outn vss 10f
Cwbfp bfp vss 5f
Cwbfn bfn vss 5f

.ends selpa_mdac
