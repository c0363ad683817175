.subckt selpa_sacmp inp inn refp refn clk q qb vdd vss

* CLOCKED TAIL
XMtail tail clk vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* INPUT QUAD
* Each device has 2 kohm in its source. The pairs then compare nearly linear currents, so a signal
* CM 20 mV away from the threshold CM moves the outer threshold by about 14 mV at tt instead of 35,
* and the kick's CM dip turns into less offset. At ss_cold the 350 mV gates hardly conduct and the
* resistors help little there.
XMinp dl inp sinp vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; W*L 5 um2 for 6 mV sigma at the outer thresholds
XMrefn dl refn srefn vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMinn dr inn sinn vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMrefp dr refp srefp vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XRinp sinp tail vss rppd w=1u l=7.6u b=0
XRrefn srefn tail vss rppd w=1u l=7.6u b=0
XRinn sinn tail vss rppd w=1u l=7.6u b=0
XRrefp srefp tail vss rppd w=1u l=7.6u b=0

* CROSS-COUPLED PAIRS
XMnl xl xr dl vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; W*L 2 um2, at 2/0.25 um their mismatch added 4 mV sigma
XMnr xr xl dr vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpl xl xr vdd vdd sg13_lv_pmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpr xr xl vdd vdd sg13_lv_pmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PRECHARGE
XMcdl dl clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcdr dr clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcxl xl clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcxr xr clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* KICK COMPENSATION
* The tail floats near 0.6 V in reset and falls to vss at the strobe, so the quad's channels form
* and draw charge from the gates, more from the higher one. Behind the op-amp that shrank the
* signal difference by 15 mV at the stage threshold and 50 mV at the outer flash threshold.
* These channels vanish as clk rises and return a charge that also grows with the gate level.
* Sized in cmp_offset at tt, ss_cold and ff_hot, and on the threshold gates too, because the
* ladder taps took the same kick.
XMkp clk inp clk vss sg13_lv_nmos w=2.25u l=0.5u as=0.765p ad=0.765p ps=5.18u pd=5.18u ; 1.5x the tap side, as the op-amp output holds its kick longer than a decoupled tap
XMkn clk inn clk vss sg13_lv_nmos w=2.25u l=0.5u as=0.765p ad=0.765p ps=5.18u pd=5.18u
XMkrp clk refp clk vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMkrn clk refn clk vss sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* BUFFERS
XMb1ln yl xl vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb1lp yl xl vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb1rn yr xr vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb1rp yr xr vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb2ln setb yl vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb2lp setb yl vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMb2rn resetb yr vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMb2rp resetb yr vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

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
