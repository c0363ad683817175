.subckt selpa_ota inp inn outp outn vcmfb vbn vbp vbcm pd vdd vss

* POWER-DOWN CONTROL
XMhead top pd vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u ; cuts the first stage, copied in the bias
XMclp out1p pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcln out1n pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* FIRST STAGE
XMtail tail vbn vss vss sg13_lv_nmos w=10u l=1u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u ; 100 uA, five times the ibias diode
XM1 out1n inp tail vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XM2 out1p inn tail vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XM3 out1n vbp top vdd sg13_lv_pmos w=18u l=1u ng=6 as=4.32p ad=3.42p ps=26.88u pd=20.28u ; 60 uA
XM4 out1p vbp top vdd sg13_lv_pmos w=18u l=1u ng=6 as=4.32p ad=3.42p ps=26.88u pd=20.28u

* FIRST-STAGE COMMON MODE
* The loads deliver about 17 uA a side more than the pair takes. Ma and Mb sink it with their gates on
* the resistive midpoint, so the first-stage output CM is the gate voltage of a 1/10 copy of the
* second-stage drivers and the drivers carry ten times that current.
XRsp out1p mid vss rppd w=0.5u l=500u b=0
XRsn out1n mid vss rppd w=0.5u l=500u b=0
XMa out1n mid vss vss sg13_lv_nmos w=1.6u l=1u as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMb out1p mid vss vss sg13_lv_nmos w=1.6u l=1u as=0.544p ad=0.544p ps=3.88u pd=3.88u

* SECOND STAGE
* The loads are cut at their sources in power-down and their gates stay on vcmfb. Isolating the
* gates and pulling them to vdd instead dumped about 0.4 pF at 1.2 V onto the 0.1 pF held CMFB
* node at every wake-up, and the CMFB took over 20 cycles to recover.
XMhead2 top2 pd vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u ; about 15 mV at 400 uA
XM6p outp out1n vss vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; 200 uA
XM6n outn out1p vss vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XM7p outp vcmfb top2 vdd sg13_lv_pmos w=30u l=0.3u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u
XM7n outn vcmfb top2 vdd sg13_lv_pmos w=30u l=0.3u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u

* COMPENSATION
XRzp out1n zp vss rppd w=1u l=6u b=0
XCmp zp outp cap_cmim w=15.3u l=15.3u
XRzn out1p zn vss rppd w=1u l=6u b=0
XCmn zn outn cap_cmim w=15.3u l=15.3u
Cwo1p out1p vss 5f
Cwo1n out1n vss 5f
Cwoutp outp vss 10f
Cwoutn outn vss 10f

.ends selpa_ota
