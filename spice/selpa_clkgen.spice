.subckt selpa_clkgen clk pd phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb stb1 stb2 vdd vss

* INPUT BUFFER
XMin1n clkb clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small load on the 50 ohm pin
XMin1p clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2x N for a mid-rail trip point
XMin2n clkd clkb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as the first buffer
XMin2p clkd clkb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2x N

* PHASE 1 NON-OVERLAP CHAIN
XMg1n1 a1 clkb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit pull-down
XMg1n2 a1 phi2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit pull-down
XMg1n3 a1 pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit pull-down
XMg1p1 a1 clkb g1_s1 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; three in series, slow rise adds to the gap
XMg1p2 g1_s1 phi2 g1_s2 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series stack
XMg1p3 g1_s2 pd vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series stack
XMd1an a1b a1 vss vss sg13_lv_nmos w=0.3u l=1.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long L sets the non-overlap delay, 1.03 ns at tt
XMd1ap a1b a1 vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; long L, 2x N
XMd1bn x1e a1b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; restores the edge
XMd1bp x1e a1b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2x N
XMd1cn x1eb x1e vss vss sg13_lv_nmos w=0.3u l=0.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long L sets the early-phase lead
XMd1cp x1eb x1e vdd vdd sg13_lv_pmos w=0.6u l=0.8u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; long L, 2x N
XMd1dn x1l x1eb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; restores the edge, drives two NAND and a strobe
XMd1dp x1l x1eb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2x N

* PHASE 1 DRIVERS
* Every device wider than 6 um is split into fingers of 3.5 to 5.4 um, because the kit models
* give a wide single finger less current per width. The 54 um PMOS rose in 0.26 ns at ss_cold as
* one finger and rises in 0.08 ns as ten.
XMn1n1 m1 x1l n1_s vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same gate as the early path for matched rise
XMn1n2 n1_s x1l vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tied inputs
XMn1p1 m1 x1l vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives two buffer chains
XMn1p2 m1 x1l vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tied inputs
XMb1an m1a m1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; taper x3
XMb1ap m1a m1 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2x N
XMb1bn m1b m1a vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; taper x3
XMb1bp m1b m1a vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u ; 2.3x N
XMb1cn phi1 m1b vss vss sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u ; 70 ps fall at tt with the estimated converter load
XMb1cp phi1 m1b vdd vdd sg13_lv_pmos w=54u l=0.13u ng=10 as=11.88p ad=10.26p ps=69.2u pd=57.8u ; 3x N, 60 ps rise at tt
XMc1an m1c m1 vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; fast fall aligns the complement rise, resized with the fingered drivers
XMc1ap m1c m1 vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; sets the complement fall against the phase rise
XMc1bn phi1b m1c vss vss sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u ; about 1 pF line
XMc1bp phi1b m1c vdd vdd sg13_lv_pmos w=54u l=0.13u ng=10 as=11.88p ad=10.26p ps=69.2u pd=57.8u ; 3x N
XMe1n1 k1 x1e e1_s vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; falls with the early tap, rises with the late one
XMe1n2 e1_s x1l vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half the main NAND for half the load
XMe1p1 k1 x1e vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half size
XMe1p2 k1 x1l vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half size
XMf1an k1a k1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half the main chain
XMf1ap k1a k1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2x N
XMf1bn k1b k1a vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; half the main chain
XMf1bp k1b k1a vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u ; 2.3x N
XMf1cn phi1e k1b vss vss sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u ; about 0.5 pF line
XMf1cp phi1e k1b vdd vdd sg13_lv_pmos w=27u l=0.13u ng=6 as=6.48p ad=5.13p ps=38.88u pd=29.28u ; 3x N
XMh1an k1c k1 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; aligns the complement
XMh1ap k1c k1 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 2x N
XMh1bn phi1eb k1c vss vss sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u ; about 0.5 pF line
XMh1bp phi1eb k1c vdd vdd sg13_lv_pmos w=27u l=0.13u ng=6 as=6.48p ad=5.13p ps=38.88u pd=29.28u ; 3x N

* PHASE 2 NON-OVERLAP CHAIN
XMg2n1 a2 clkd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit pull-down
XMg2n2 a2 phi1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit pull-down
XMg2n3 a2 pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit pull-down
XMg2p1 a2 clkd g2_s1 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; three in series, slow rise adds to the gap
XMg2p2 g2_s1 phi1 g2_s2 vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series stack
XMg2p3 g2_s2 pd vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series stack
XMd2an a2b a2 vss vss sg13_lv_nmos w=0.3u l=1.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long L sets the non-overlap delay, 1.03 ns at tt
XMd2ap a2b a2 vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; long L, 2x N
XMd2bn x2e a2b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; restores the edge
XMd2bp x2e a2b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2x N
XMd2cn x2eb x2e vss vss sg13_lv_nmos w=0.3u l=0.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long L sets the early-phase lead
XMd2cp x2eb x2e vdd vdd sg13_lv_pmos w=0.6u l=0.8u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; long L, 2x N
XMd2dn x2l x2eb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; restores the edge, drives two NAND and a strobe
XMd2dp x2l x2eb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2x N

* PHASE 2 DRIVERS
XMn2n1 m2 x2l n2_s vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same gate as the early path for matched rise
XMn2n2 n2_s x2l vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tied inputs
XMn2p1 m2 x2l vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives two buffer chains
XMn2p2 m2 x2l vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tied inputs
XMb2an m2a m2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; taper x3
XMb2ap m2a m2 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2x N
XMb2bn m2b m2a vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; taper x3
XMb2bp m2b m2a vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.12u pd=15.52u ; 2.3x N
XMb2cn phi2 m2b vss vss sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u ; 70 ps fall at tt with the estimated converter load
XMb2cp phi2 m2b vdd vdd sg13_lv_pmos w=54u l=0.13u ng=10 as=11.88p ad=10.26p ps=69.2u pd=57.8u ; 3x N, 60 ps rise at tt
XMc2an m2c m2 vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; fast fall aligns the complement rise, resized with the fingered drivers
XMc2ap m2c m2 vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; sets the complement fall against the phase rise
XMc2bn phi2b m2c vss vss sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u ; about 1 pF line
XMc2bp phi2b m2c vdd vdd sg13_lv_pmos w=54u l=0.13u ng=10 as=11.88p ad=10.26p ps=69.2u pd=57.8u ; 3x N
XMe2n1 k2 x2e e2_s vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; falls with the early tap, rises with the late one
XMe2n2 e2_s x2l vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half the main NAND for half the load
XMe2p1 k2 x2e vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half size
XMe2p2 k2 x2l vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half size
XMf2an k2a k2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half the main chain
XMf2ap k2a k2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2x N
XMf2bn k2b k2a vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; half the main chain
XMf2bp k2b k2a vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2 as=2.38p ad=1.33p ps=15.36u pd=7.76u ; 2.3x N
XMf2cn phi2e k2b vss vss sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u ; about 0.5 pF line
XMf2cp phi2e k2b vdd vdd sg13_lv_pmos w=27u l=0.13u ng=6 as=6.48p ad=5.13p ps=38.88u pd=29.28u ; 3x N
XMh2an k2c k2 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; aligns the complement
XMh2ap k2c k2 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 2x N
XMh2bn phi2eb k2c vss vss sg13_lv_nmos w=9u l=0.13u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u ; about 0.5 pF line
XMh2bp phi2eb k2c vdd vdd sg13_lv_pmos w=27u l=0.13u ng=6 as=6.48p ad=5.13p ps=38.88u pd=29.28u ; 3x N

* STROBES
* Each strobe rises as its phase's early signal falls, which is when the next stage samples, and
* falls as that phase starts again. A strobe that rose with the other phase left the comparators
* 0.3 ns before the output reset shorted their inputs. Low in power-down, where the comparators
* wait precharged.
* STROBE 1
XMs1an1 r1 x1e vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NOR of the early tap and pd
XMs1an2 r1 pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1ap1 r1 x1e s1a_s vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; two in series
XMs1ap2 s1a_s pd vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs1bn r1b r1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1bp r1b r1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs1cn r1c r1b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1cp r1c r1b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs1fn r1f r1c vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; slow pair, so the comparators start well after the next stage has sampled
XMs1fp r1f r1c vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1gn r1g r1f vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs1gp r1g r1f vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs1en r1e r1g vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; taper x4
XMs1ep r1e r1g vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs1dn stb1 r1e vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; seven comparator clocks, about 0.45 pF
XMs1dp stb1 r1e vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* STROBE 2
XMs2an1 r2 x2e vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; NOR of the early tap and pd
XMs2an2 r2 pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs2ap1 r2 x2e s2a_s vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; two in series
XMs2ap2 s2a_s pd vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs2bn r2b r2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs2bp r2b r2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs2cn r2c r2b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs2cp r2c r2b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs2fn r2f r2c vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; slow pair, so the comparators start well after the next stage has sampled
XMs2fp r2f r2c vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs2gn r2g r2f vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs2gp r2g r2f vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs2en r2e r2g vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; taper x4
XMs2ep r2e r2g vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs2dn stb2 r2e vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; seven comparator clocks, about 0.45 pF
XMs2dp stb2 r2e vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* WIRE ESTIMATES
Cwphi1 phi1 vss 150f
Cwphi1b phi1b vss 150f
Cwphi2 phi2 vss 150f
Cwphi2b phi2b vss 150f
Cwphi1e phi1e vss 80f
Cwphi1eb phi1eb vss 80f
Cwphi2e phi2e vss 80f
Cwphi2eb phi2eb vss 80f
Cwstb1 stb1 vss 60f
Cwstb2 stb2 vss 60f
.ends selpa_clkgen
