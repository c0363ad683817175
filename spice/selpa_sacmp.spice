.subckt selpa_sacmp inp inn refp refn clk q qb vdd vss

* INPUT QUAD
* The quad drains are precharged to vdd and discharged by the quad while clk is high, so the
* latch sees the input difference integrated over about 0.5 ns, not the clock-switch mismatch.
XMinp fl inp tail vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; W*L 5 um2 for 6 mV sigma at the outer thresholds
XMrefn fl refn tail vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; W*L 5 um2 for 6 mV sigma at the outer thresholds
XMinn fr inn tail vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; W*L 5 um2 for 6 mV sigma at the outer thresholds
XMrefp fr refp tail vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; W*L 5 um2 for 6 mV sigma at the outer thresholds

* TAIL SWITCH
* Kept weak on purpose. The tail then settles near 0.2 V instead of vss, the quad runs close to
* weak inversion with more gain, and the tail swing that kicks the inputs stays near 0.3 V.
XMtail tail clk vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cwtail tail vss 3f

* INPUT KICK COMPENSATION
* When the tail falls, the forming channels pull inp and inn down in common mode. The ladder taps
* do not move, and the high input has the larger gm, so that common-mode kick alone shifted the
* threshold by 40 to 80 mV behind the 1 kohm op-amp output. These channels vanish as clk rises
* and return a charge that also grows with the input level. Sized at tt for both threshold levels.
XMkp clk inp clk vss sg13_lv_nmos w=2.8u l=0.5u as=0.952p ad=0.952p ps=6.28u pd=6.28u
XMkn clk inn clk vss sg13_lv_nmos w=2.8u l=0.5u as=0.952p ad=0.952p ps=6.28u pd=6.28u

* INTEGRATOR PRECHARGE
XMpfl fl clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpfr fr clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cwfl fl vss 3f
Cwfr fr vss 3f

* CLOCK INVERTER
XMckn clkb clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMckp clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cwclk clk vss 4f
Cwclkb clkb vss 2f

* LATCH
* Mhl and Mhr hold both outputs at vss until the integrator nodes fall below their threshold.
* The side with the larger input current is released first and goes high.
XMhl ol fl vss vss sg13_lv_nmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMhr or fr vss vss sg13_lv_nmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnl ol or vss vss sg13_lv_nmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnr or ol vss vss sg13_lv_nmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpl ol or lt vdd sg13_lv_pmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpr or ol lt vdd sg13_lv_pmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlt lt clkb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cwol ol vss 2f
Cwor or vss 2f

* SET AND RESET INVERTERS
XMsin setb ol vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsip setb ol vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrin resetb or vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrip resetb or vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NAND SR LATCH
* One feedback PMOS is wider, so the latch has a preferred state with the clock stopped. A
* symmetric latch let the power-down operating point settle on its metastable point, where each
* comparator drew about 69 uA.
XMsp1 qi setb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsp2 qi qbi vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; wider than XMrp2, see above
XMsn1 qi setb ms vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsn2 ms qbi vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrp1 qbi resetb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrp2 qbi qi vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrn1 qbi resetb mr vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrn2 mr qi vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT DRIVERS
XMqn q qbi vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMqp q qbi vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMqbn qb qi vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMqbp qb qi vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends selpa_sacmp
