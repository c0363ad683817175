.subckt selpa_ota inp inn outp outn vcmfb vbn vbp phis phisb pd vdd vss

* POWER-DOWN CONTROL
XMinvn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMinvp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMhead top pd vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u ; cuts the first stage and its bias, copied in the bias
XMclp out1p pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcln out1n pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* FIRST STAGE
XMtail tail vbn vss vss sg13_lv_nmos w=40u l=1u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u ; 100 uA, five times the ibias diode
XM1 c1n inp tail vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; short and wide for a low saturation voltage, 0.9 mV mismatch sigma
XM2 c1p inn tail vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XM1c out1n vgn c1n vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XM2c out1p vgn c1p vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XM3c out1n vcp c3n vdd sg13_lv_pmos w=36u l=0.5u ng=12 as=7.74p ad=6.84p ps=47.16u pd=40.56u
XM4c out1p vcp c3p vdd sg13_lv_pmos w=36u l=0.5u ng=12 as=7.74p ad=6.84p ps=47.16u pd=40.56u
XM3 c3n vc1 top vdd sg13_lv_pmos w=18u l=0.5u ng=6 as=4.32p ad=3.42p ps=26.88u pd=20.28u ; 50 uA, short so that vc1 stays a fast node
XM4 c3p vc1 top vdd sg13_lv_pmos w=18u l=0.5u ng=6 as=4.32p ad=3.42p ps=26.88u pd=20.28u

* FIRST-STAGE RESET
* Shorted in the sample phase, so the first stage carries no memory of the last residue or of
* the output reset's kick into the next amplify phase. Opens with the early phase, together
* with the summing-node switches, and its charge lands in common mode.
XMrs1n out1p phis out1n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrs1p out1p phisb out1n vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CASCODE BIAS
* The cascode gates ride on the tail, so the input devices keep about 0.17 V across them at every
* corner. A ground-referred booster left them in triode at tt and ff_hot, while out1 at ss_cold
* leaves no room for more.
XMbl vgn vbp top vdd sg13_lv_pmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 5 uA
XMcd vgn vgn ycs vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1/10 of a cascode
XRcs ycs tail vss rppd w=0.5u l=56u b=0 ; 34 kohm, 0.17 V at 5 uA
XMncp vcp vbn vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 5 uA
XMpcp vcp vcp top vdd sg13_lv_pmos w=1u l=1.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* FIRST-STAGE COMMON MODE
* Gate-only sense, so the first-stage outputs see no resistive load. The out1 CM is held at the
* gate voltage of a 1/40 copy of a second-stage driver, so the drivers carry 40 times its current.
XMnref vref1 vbn vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 5 uA, 8 um2 because its error moves the output CM
XMpref vref1 vref1 top vdd sg13_lv_pmos w=7.2u l=1.5u ng=2 as=2.448p ad=1.368p ps=15.76u pd=7.96u ; the drivers' W/L over 40, long for matching, copied in the bias
* Two pairs, each with its own tail, so that a large out1 difference while the outputs slew
* moves no current between senx and vc1. With one shared tail it pulled out1 25 mV low at ss_cold
* and lifted the output CM by 40 mV.
XMsta stailp vbn vss vss sg13_lv_nmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 5 uA, long so that its current holds over the corners
XMstb stailn vbn vss vss sg13_lv_nmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMsp senx out1p stailp vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMsr1 vc1 vref1 stailp vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMsn senx out1n stailn vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMsr2 vc1 vref1 stailn vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMdx dx senx top vdd sg13_lv_pmos w=2.1u l=0.5u as=0.714p ad=0.714p ps=4.88u pd=4.88u
XMdxc senx vcp dx vdd sg13_lv_pmos w=4.2u l=0.5u as=1.428p ad=1.428p ps=9.08u pd=9.08u
XMdy dy vc1 top vdd sg13_lv_pmos w=2.1u l=0.5u as=0.714p ad=0.714p ps=4.88u pd=4.88u ; 1/8.5 of a load, so the sense pair balances at the loads' current
XMdyc vc1 vcp dy vdd sg13_lv_pmos w=4.2u l=0.5u as=1.428p ad=1.428p ps=9.08u pd=9.08u ; cascoded as the loads, so both see the same drain voltage

* SECOND STAGE
* PMOS drivers, so that the first-stage outputs sit at vdd less a driver's gate voltage, where the
* cascoded NMOS input stage keeps its headroom at ss_cold and ff_hot alike. The sinks take the
* CMFB, whose level is held in power-down, so they are cut at their drains: a footer let the
* sources float up in power-down, and at wake-up their gate charge pulled vcmfb 60 mV low.
XMhead2 top2 pd vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u ; about 15 mV at 400 uA
XM6p outp out1n top2 vdd sg13_lv_pmos w=96u l=0.5u ng=16 as=20.04p ad=18.24p ps=114.7u pd=102.1u ; 200 uA, 0.15 V saturation at ss_cold
XM6n outn out1p top2 vdd sg13_lv_pmos w=96u l=0.5u ng=16 as=20.04p ad=18.24p ps=114.7u pd=102.1u
XMcp outp pdb skp vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; about 8 mV at 200 uA
XMcn outn pdb skn vss sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XM7p skp vcmfb vss vss sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; 0.13 V saturation at ss_cold
XM7n skn vcmfb vss vss sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* COMPENSATION
XRzp out1n zp vss rppd w=1u l=12u b=0
XCmp zp outp cap_cmim w=15.3u l=15.3u
XRzn out1p zn vss rppd w=1u l=12u b=0
XCmn zn outn cap_cmim w=15.3u l=15.3u

.ends selpa_ota
