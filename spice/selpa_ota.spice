.subckt selpa_ota inp inn outp outn vcmfb vbn vbp vbcm pd vdd vss

* POWER-DOWN CONTROL
XMhead top pd vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u ; cuts the first stage and its bias, copied in the bias
XMclp out1p pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcln out1n pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* FIRST STAGE
* The output reset at the start of each sample phase kicks out1 through Cc by up to 0.2 V, and
* out1 keeps it through the phase. The regulated cascodes hold the input drains, so the kick
* does not reach the summing nodes through the input gate-drain capacitance.
XMtail tail vbn vss vss sg13_lv_nmos w=10u l=1u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u ; 100 uA, five times the ibias diode
XM1 c1n inp tail vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XM2 c1p inn tail vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XM1c out1n vgn c1n vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XM2c out1p vgp c1p vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XM3c out1n vcp c3n vdd sg13_lv_pmos w=18u l=0.5u ng=6 as=4.32p ad=3.42p ps=26.88u pd=20.28u
XM4c out1p vcp c3p vdd sg13_lv_pmos w=18u l=0.5u ng=6 as=4.32p ad=3.42p ps=26.88u pd=20.28u
XM3 c3n vc1 top vdd sg13_lv_pmos w=18u l=1u ng=6 as=4.32p ad=3.42p ps=26.88u pd=20.28u ; 50 uA, ten times the sense diode
XM4 c3p vc1 top vdd sg13_lv_pmos w=18u l=1u ng=6 as=4.32p ad=3.42p ps=26.88u pd=20.28u

* CASCODE BIAS
* Each NMOS cascode gate is driven by its own common-source booster from the input drain. A
* plain cascode passed about 1/8 of the out1 kick to the input drains and left 0.4 % of the
* last residue in the next sample.
XMbn vgn c1n vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbp vgp c1p vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbln vgn vbp top vdd sg13_lv_pmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 5 uA
XMblp vgp vbp top vdd sg13_lv_pmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMncp vcp vbn vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 5 uA
XMpcp vcp vcp top vdd sg13_lv_pmos w=0.5u l=1.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* FIRST-STAGE COMMON MODE
* Gate-only sense, so the first-stage outputs see no resistive load. The out1 CM is held at the
* gate voltage of a 1/40 copy of a second-stage driver, so the drivers carry 40 times its current.
XMpref vref1 vbp top vdd sg13_lv_pmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 5 uA
XMnref vref1 vref1 vss vss sg13_lv_nmos w=0.4u l=1.5u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMst stail vbn vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 10 uA
XMsp senx out1p stail vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsn senx out1n stail vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsr1 vc1 vref1 stail vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsr2 vc1 vref1 stail vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdx senx senx top vdd sg13_lv_pmos w=1.8u l=1u as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMdy vc1 vc1 top vdd sg13_lv_pmos w=1.8u l=1u as=0.612p ad=0.612p ps=4.28u pd=4.28u

* SECOND STAGE
* The loads are cut at their sources in power-down and their gates stay on vcmfb. Isolating the
* gates and pulling them to vdd instead dumped about 0.4 pF at 1.2 V onto the 0.1 pF held CMFB
* node at every wake-up, and the CMFB took over 20 cycles to recover.
XMhead2 top2 pd vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u ; about 15 mV at 400 uA
XM6p outp out1n vss vss sg13_lv_nmos w=16u l=1.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; 200 uA
XM6n outn out1p vss vss sg13_lv_nmos w=16u l=1.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XM7p outp vcmfb top2 vdd sg13_lv_pmos w=48u l=0.5u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
XM7n outn vcmfb top2 vdd sg13_lv_pmos w=48u l=0.5u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u

* COMPENSATION
XRzp out1n zp vss rppd w=1u l=12u b=0
XCmp zp outp cap_cmim w=15.3u l=15.3u
XRzn out1p zn vss rppd w=1u l=12u b=0
XCmn zn outn cap_cmim w=15.3u l=15.3u
Cwo1p out1p vss 5f
Cwo1n out1n vss 5f
Cwoutp outp vss 10f
Cwoutn outn vss 10f

.ends selpa_ota
