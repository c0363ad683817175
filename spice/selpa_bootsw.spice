.subckt selpa_bootsw in out phi phib vdd vss

* MAIN SWITCH
* XMsw, XMin and XMgx sit in one isolated p-well (nBuLay under an n-well ring at vdd) tied to the
* bottom plate cb, which is at vss in hold and at the input while tracking. With the well on
* vss their gates at vdd + in put up to 1.9 V from gate to bulk at ff_hot.
XMsw in g out cb sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; about 100 ohm at ss_cold, no body effect

* BOOST CAPACITOR
XCb ct cb cap_cmim w=14u l=14u ; about 300 fF, ten times the gate node

* PRECHARGE IN HOLD
XMcb cb phib vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMct ct g vdd ct sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; gate on the boosted node, so it is off while tracking

* BOTTOM-PLATE HOLD AT TURN-ON
* Ties cb to the input as phi rises, before the gate is up. Left floating there, cb was dragged
* to -0.37 V (ss_cold) by the charge that the gate takes from the capacitor.
XMinh in phi cb vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TOP SWITCH CONTROL
* gp follows cb through a full gate while tracking, so the top switch never sees more than the
* capacitor voltage, and goes to vdd in hold. It is set by the phases alone.
XMtop g gp ct ct sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMgpk gp phi cb vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2 um pulled g 60 mV below cb through XMtop as gp fell
XMgpp gp phib cb vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMgpv gp phi vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* GATE DISCHARGE
* The gate is discharged into cb, never straight to vss. The cascode to vss that stood here saw
* 1.32 V from drain to source at ss_cold (in + Vth), and cb takes g down with it as XMcb pulls
* it to vss.
XMgx g gp cb cb sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2 um left g 20 mV above cb + vdd as hold began

* BOOST PATH
XMin in g cb cb sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends selpa_bootsw
