.subckt selpa_bootsw in out phi phib vdd vss

* MAIN SWITCH
XMsw in g out vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; about 80 ohm at ss_cold, 40 ps with 0.45 pF

* BOOST CAPACITOR
XCb ct cb cap_cmim w=14u l=14u ; about 300 fF, ten times the gate node

* PRECHARGE IN HOLD
XMcb cb phib vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMct ct g vdd ct sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gate on the boosted node, so it is off while tracking
XMgpu gp g ct ct sg13_lv_pmos w=0.5u l=0.3u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, loses to the kick at the start of tracking

* GATE DISCHARGE
* The cascode keeps the discharge device within vdd while the gate sits at vdd + in.
XMgc g vdd gd vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMgd gd phib vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* BOOST PATH
* gp follows the bottom plate through two devices, so the top switch never sees more than vdd
* across its gate while tracking. XMgpk starts the turn-on and XMgpf passes the full input.
XMtop g gp ct ct sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMgpk gp phi cb vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgpf gp g cb vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMin in g cb vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRE ESTIMATES
Cwg g vss 5f
Cwout out vss 5f

.ends selpa_bootsw
