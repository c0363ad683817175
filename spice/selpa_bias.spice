.subckt selpa_bias ibias pd vcm vbn vbp vbcm vcmx vdd vss

* POWER-DOWN CONTROL
XMinvn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMinvp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* IBIAS DIODE
* The diode stays on in power-down and is the tail bias itself. Every op-amp cuts its first
* stage at the top in power-down, and a held vbn shortens the wake-up.
XRpin ibias vbn vss rppd w=1u l=3.7u b=0 ; 1 kohm between the pin and the diode
XMdiode vbn vbn vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 20 uA, at a quarter of the first diode's density for the mirrors' headroom at ss_cold
XCvbn vbn vss cap_cmim w=12u l=12u ; 0.2 pF

* PMOS LOAD BIAS
XMnp1 np1 vbn vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 20 uA
XMswp vbp pdb np1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMhp dtop pd vdd vdd sg13_lv_pmos w=3.43u l=0.13u as=1.166p ad=1.166p ps=7.54u pd=7.54u ; copy of the op-amp header at the same current density
XMdp vbp vbp dtop vdd sg13_lv_pmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; 20 uA, 1/3 of an op-amp load
XMpup vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCvbp vbp vdd cap_cmim w=12u l=12u

* INPUT COMMON MODE
* A 1/5 copy of one input device at the same current density, lifted by 0.2 V so that the tail
* keeps its saturation voltage at ss_cold.
XMpcx vcmx vbp vdd vdd sg13_lv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 10 uA
XRcx vcmx cxr vss rppd w=0.5u l=33u b=0 ; 20 kohm
XMncx cxr cxr cxs vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMcxs cxs pdb vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; opens the replica in power-down
XMcxh vcmx pd vcm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; vcmx waits at vcm in power-down
XCvcmx vcmx vss cap_cmim w=20u l=20u ; 0.6 pF for the top-plate switches

* NOMINAL CMFB LEVEL
* vbcm is the sink gate voltage of an op-amp whose output sits at vcm: a 1/4 replica of one
* output branch, with its header and drain switch, driven from a copy of the first-stage CM reference.
* The SC-CMFB then holds each output CM at vcm plus the error of this copy. A diode-connected
* sink sat 0.1 V below vcm and put vbcm 7 to 34 mV high, so an amplifier holds the replica
* output at vcm instead.
XMhr1 rtop1 pd vdd vdd sg13_lv_pmos w=1.1u l=0.13u as=0.374p ad=0.374p ps=2.88u pd=2.88u ; first-stage header density
XMnr1 vr1 vbn vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 5 uA
XMpr1 vr1 vr1 rtop1 vdd sg13_lv_pmos w=7.2u l=1.5u ng=2 as=2.448p ad=1.368p ps=15.76u pd=7.96u ; as the op-amp's vref1 diode
XMhr2 rtop2 pd vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; second-stage header density
XMdr rx vr1 rtop2 vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u ; four fingers of a driver, 12 um2 for matching
XMcr rx pdb rsk vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; drain switch density
XMsr rsk vbcm vss vss sg13_lv_nmos w=7.8u l=0.5u ng=2 as=2.652p ad=1.482p ps=16.96u pd=8.56u ; 1/4.1 of a sink, trimmed for the first-stage CM error at tt

* REPLICA AMPLIFIER
* The resistor carries no current once rx sits at vcm. It keeps the replica output a low
* impedance, so the pole at vbcm dominates the loop.
XRrx rx vcm vss rppd w=0.5u l=82u b=0 ; 50 kohm
XMet etail vbp vdd vdd sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 2 uA
XMe1 ed1 rx etail vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMe2 vbcm vcm etail vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMe3 ed1 ed1 vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMe4 vbcm ed1 vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* POWER-DOWN HOLD LEVEL
* The replica is off in power-down, where a 0.375 uA copy near the sink density keeps vbcm
* within 16 mV of its active level, so the CMFB capacitors hold nearly their active charge across
* a sleep. It is switched out while the replica runs, where its diode would load the amplifier.
XMna na vbn nas vss sg13_lv_nmos w=0.15u l=3u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 0.125 uA
XMnas nas pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpa na na vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpb vbcm na vdd vdd sg13_lv_pmos w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; three times XMpa
XMsa vbcm vbcm sas vss sg13_lv_nmos w=0.15u l=1.56u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; sink density at 0.375 uA, 0.5 uA in all
XMsas sas pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCvbcm vbcm vss cap_cmim w=36u l=36u ; 2 pF, the dominant pole of the replica loop and a store for the CMFB refresh charge

.ends selpa_bias
