.subckt selpa_ladder vrefp vrefn r650 r575 r500 r425 r350 pd vdd vss

* STRING
XR1 vrefp r725 vss rppd w=2u l=14.25u b=0 ; 1.875 kohm a segment, 40 uA at 0.6 V
XR2 r725 r650 vss rppd w=2u l=14.25u b=0
XR3 r650 r575 vss rppd w=2u l=14.25u b=0
XR4 r575 r500 vss rppd w=2u l=14.25u b=0
XR5 r500 r425 vss rppd w=2u l=14.25u b=0
XR6 r425 r350 vss rppd w=2u l=14.25u b=0
XR7 r350 r275 vss rppd w=2u l=14.25u b=0
XR8 r275 bottom vss rppd w=2u l=14.25u b=0

* POWER-DOWN SWITCH
XMpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpdp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsw bottom pdb vrefn vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; about 45 ohm on, 1.8 mV common shift at the taps

* TAP DECOUPLING
XC650 r650 vss cap_cmim w=36u l=37u
XC575a r575 vss cap_cmim w=36u l=37u
XC575b r575 vss cap_cmim w=36u l=37u
XC500 r500 vss cap_cmim w=36u l=37u
XC425a r425 vss cap_cmim w=36u l=37u
XC425b r425 vss cap_cmim w=36u l=37u
XC350 r350 vss cap_cmim w=36u l=37u

.ends selpa_ladder
