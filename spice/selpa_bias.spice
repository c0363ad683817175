.subckt selpa_bias ibias pd vbn vbp vbcm vcmx vdd vss

* POWER-DOWN CONTROL
XMinvn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMinvp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* IBIAS DIODE
* The diode stays on in power-down and is the tail bias itself. Every op-amp cuts its first
* stage at the top in power-down, and a held vbn shortens the wake-up.
XRpin ibias vbn vss rppd w=1u l=3.7u b=0 ; 1 kohm between the pin and the diode
XMdiode vbn vbn vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 20 uA
XCvbn vbn vss cap_cmim w=12u l=12u ; 0.2 pF

* PMOS LOAD BIAS
XMnp1 np1 vbn vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 20 uA
XMswp vbp pdb np1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMhp dtop pd vdd vdd sg13_lv_pmos w=3.43u l=0.13u as=1.166p ad=1.166p ps=7.54u pd=7.54u ; copy of the op-amp header at the same current density
XMdp vbp vbp dtop vdd sg13_lv_pmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; 20 uA, 1/3 of an op-amp load
XMpup vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCvbp vbp vdd cap_cmim w=12u l=12u

* INPUT COMMON MODE
* A 1/5 copy of one input device at the same current density, lifted by 0.17 V so that the tail
* keeps its saturation voltage at ss_cold.
XMpcx vcmx vbp vdd vdd sg13_lv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 10 uA
XRcx vcmx cxr vss rppd w=0.5u l=28u b=0 ; 17 kohm
XMncx cxr cxr vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCvcmx vcmx vss cap_cmim w=20u l=20u ; 0.6 pF for the top-plate switches

* NOMINAL CMFB LEVEL
* Always on at about 0.5 uA so that the CMFB capacitors keep their charge in power-down. The
* long PMOS puts vbcm near the vcmfb of a loaded op-amp. The output CM still sits 57 mV high at tt.
XMncm vbcm vbn vss vss sg13_lv_nmos w=0.15u l=3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMpcm vbcm vbcm vdd vdd sg13_lv_pmos w=0.3u l=2.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCvbcm vbcm vdd cap_cmim w=12u l=12u

.ends selpa_bias
