SELPA op-amp return ratio in the amplify phase, DM and CM, stage 1 and stages 2 to 4
.include ../spice/selpa_ota.spice
.include ../spice/selpa_sccmfb.spice
.include ../spice/selpa_bias.spice

.subckt tgate a b on onb vdd vss
XMn a on b vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMp a onb b vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends tgate

* stands in for the bootstrapped feedback switch of stage 1 (about 80 ohm at ss_cold)
.subckt tgate_wide a b on onb vdd vss
XMn a on b vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMp a onb b vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.4u pd=42.56u
.ends tgate_wide

* AMPLIFY-PHASE MDAC AROUND ONE OP-AMP
* The probes sit between the op-amp outputs (oap, oan) and the network (outp, outn), so the DM
* loop through Cf and the CM loop through the CMFB are both broken there. Each capacitor-only
* node gets its DC through 1 GH from a copy of its own charge equation, so the operating point
* is the one the transient ends at, and the inductors are open above 100 Hz. The sweep starts at
* 1 kHz because the dominant pole of the op-amp lies near 10 kHz.
.subckt amp_net vin vcm vq vcmx phi1 phi1b phi2 phi2b vbn vbp vbcm pd vdd vss tsp tsn top ton tcm
+ wcap=11.5u
xota sp sn oap oan vcmfb vbn vbp vbcm pd vdd vss selpa_ota
xcmfb outp outn vcm vbcm vcmfb phi1 phi2 pd vdd vss selpa_sccmfb
vprp outp oap dc 0 ac 0
vprn outn oan dc 0 ac 0
iprp 0 outp dc 0 ac 0
iprn 0 outn dc 0 ac 0

xcfp sp fbp cap_cmim w={wcap} l={wcap}
xcsp sp sbp cap_cmim w={wcap} l={wcap}
xcfn sn fbn cap_cmim w={wcap} l={wcap}
xcsn sn sbn cap_cmim w={wcap} l={wcap}
x1 fbp vin phi1 phi1b vdd vss tgate
x2 sbp vin phi1 phi1b vdd vss tgate
x3 fbn vin phi1 phi1b vdd vss tgate
x4 sbn vin phi1 phi1b vdd vss tgate
x5 sp vcmx phi1 phi1b vdd vss tgate
x6 sn vcmx phi1 phi1b vdd vss tgate
x7 outp outn phi1 phi1b vdd vss tgate
x8 fbp outn phi2 phi2b vdd vss tgate_wide
x9 fbn outp phi2 phi2b vdd vss tgate_wide
x10 sbp vcm phi2 phi2b vdd vss tgate
x11 sbn vcm phi2 phi2b vdd vss tgate

* loads: next stage sampling, two comparators, wiring
xclp outp vq cap_cmim w=11.5u l=11.5u
xcln outn vq cap_cmim w=11.5u l=11.5u
ccmpp outp vss 120f
ccmpn outn vss 120f
cwp outp vss 15f
cwn outn vss 15f

bsp xsp 0 v = v(tsp) + 0.4*(v(outn) - v(ton))
bsn xsn 0 v = v(tsn) + 0.4*(v(outp) - v(top))
bcm xcm 0 v = v(tcm) + 0.5*(v(outp) + v(outn) - v(top) - v(ton))
* open (1e15) in the transient, set to 1 ohm for op and ac
rdsp xsp ysp 1e15
rdsn xsn ysn 1e15
rdcm xcm ycm 1e15
lsp ysp sp 1e9
lsn ysn sn 1e9
lcm ycm vcmfb 1e9
.ends amp_net

* SUPPLIES, BIAS AND PHASES
vdd vdd 0 {vdd}
* the transient starts from the power-down hold, so that the CMFB capacitors begin at their
* nominal charge as they do in the converter
vpd pd 0 pulse({vdd} 0 1n 0.2n 0.2n 1 2)
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 20u
vcm vcm 0 0.5
vq vq 0 0.6
vin vin 0 0.5
xbias ibias pd vbn vbp vbcm vcmx vdd 0 selpa_bias
vphi1 phi1 0 pulse({vdd} 0 24n 0.2n 0.2n 25.6n 50n)
vphi1b phi1b 0 pulse(0 {vdd} 24n 0.2n 0.2n 25.6n 50n)
vphi2 phi2 0 pulse(0 {vdd} 25n 0.2n 0.2n 23.6n 50n)
vphi2b phi2b 0 pulse({vdd} 0 25n 0.2n 0.2n 23.6n 50n)

* CHARGE TARGETS, SET FROM THE TRANSIENT
vtsp1 tsp1 0 0
vtsn1 tsn1 0 0
vtop1 top1 0 0
vton1 ton1 0 0
vtcm1 tcm1 0 0
vtsp2 tsp2 0 0
vtsn2 tsn2 0 0
vtop2 top2 0 0
vton2 ton2 0 0
vtcm2 tcm2 0 0

* STAGE 1 (200 fF) AND STAGES 2 TO 4 (100 fF)
xs1 vin vcm vq vcmx phi1 phi1b phi2 phi2b vbn vbp vbcm pd vdd 0 tsp1 tsn1 top1 ton1 tcm1 amp_net wcap=11.5u
xs2 vin vcm vq vcmx phi1 phi1b phi2 phi2b vbn vbp vbcm pd vdd 0 tsp2 tsn2 top2 ton2 tcm2 amp_net wcap=8.1u

* The loop is probed at the 0.1 % level, so the tolerance is tighter than in the converter runs.
.option reltol=1e-4

.control
save v(vdd) v(xs1.sp) v(xs1.sn) v(xs1.outp) v(xs1.outn) v(xs1.vcmfb) v(xs2.sp) v(xs2.sn) v(xs2.outp) v(xs2.outn) v(xs2.vcmfb)
tran 0.1n 498.6n
let tran_end = time[length(time) - 1]
if tran_end < 498.5e-9
  echo "error: transient stopped at $&tran_end s"
  quit 1
end
meas tran tsp1 find v(xs1.sp) at=498.5n
meas tran tsn1 find v(xs1.sn) at=498.5n
meas tran toutp1 find v(xs1.outp) at=498.5n
meas tran toutn1 find v(xs1.outn) at=498.5n
meas tran tvcmfb1 find v(xs1.vcmfb) at=498.5n
meas tran tsp2 find v(xs2.sp) at=498.5n
meas tran tsn2 find v(xs2.sn) at=498.5n
meas tran toutp2 find v(xs2.outp) at=498.5n
meas tran toutn2 find v(xs2.outn) at=498.5n
meas tran tvcmfb2 find v(xs2.vcmfb) at=498.5n

set tsp1 = $&tsp1
set tsn1 = $&tsn1
set toutp1 = $&toutp1
set toutn1 = $&toutn1
set tvcmfb1 = $&tvcmfb1
set tsp2 = $&tsp2
set tsn2 = $&tsn2
set toutp2 = $&toutp2
set toutn2 = $&toutn2
set tvcmfb2 = $&tvcmfb2

alter vtsp1 dc = $tsp1
alter vtsn1 dc = $tsn1
alter vtop1 dc = $toutp1
alter vton1 dc = $toutn1
alter vtcm1 dc = $tvcmfb1
alter vtsp2 dc = $tsp2
alter vtsn2 dc = $tsn2
alter vtop2 dc = $toutp2
alter vton2 dc = $toutn2
alter vtcm2 dc = $tvcmfb2

* hold the amplify phase for op and ac
let vdd_now = v(vdd)[length(v(vdd)) - 1]
alter @vphi1[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vphi2[pulse] = [ $&vdd_now $&vdd_now 0 1n 1n 1 2 ]
alter @vphi1b[pulse] = [ $&vdd_now $&vdd_now 0 1n 1n 1 2 ]
alter @vphi2b[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vpd[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter r.xs1.rdsp = 1
alter r.xs1.rdsn = 1
alter r.xs1.rdcm = 1
alter r.xs2.rdsp = 1
alter r.xs2.rdsn = 1
alter r.xs2.rdcm = 1

op
let diffs = vector(6)
let diffs[0] = abs(v(xs1.sp) - $tsp1)
let diffs[1] = abs(v(xs1.sn) - $tsn1)
let diffs[2] = abs(v(xs1.vcmfb) - $tvcmfb1)
let diffs[3] = abs(v(xs2.sp) - $tsp2)
let diffs[4] = abs(v(xs2.sn) - $tsn2)
let diffs[5] = abs(v(xs2.vcmfb) - $tvcmfb2)
let op_diff_mv = 1000*vecmax(diffs)
print v(xs1.sp) v(xs1.sn) v(xs1.outp) v(xs1.outn) v(xs1.vcmfb)
print v(xs2.sp) v(xs2.sn) v(xs2.outp) v(xs2.outn) v(xs2.vcmfb)
echo "op_diff_mv = $&op_diff_mv"

* RETURN RATIOS
* Middlebrook's double injection at each output pair, DM with opposite and CM with equal
* injections: T = (Tv*Ti - 1)/(Tv + Ti + 2).
save v(xs1.oap) v(xs1.oan) v(xs1.outp) v(xs1.outn) i(v.xs1.vprp) i(v.xs1.vprn) v(xs2.oap) v(xs2.oan) v(xs2.outp) v(xs2.outn) i(v.xs2.vprp) i(v.xs2.vprn)
set wr_singlescale
set wr_vecnames = 0
unset wr_vecnames

foreach phase 180 0
  if $phase = 180
    set mode = dm
  else
    set mode = cm
  end

  alter v.xs1.vprp acmag = 1
  alter v.xs1.vprn acmag = 1
  alter v.xs1.vprn acphase = $phase
  alter v.xs2.vprp acmag = 1
  alter v.xs2.vprn acmag = 1
  alter v.xs2.vprn acphase = $phase
  alter i.xs1.iprp acmag = 0
  alter i.xs1.iprn acmag = 0
  alter i.xs2.iprp acmag = 0
  alter i.xs2.iprn acmag = 0
  ac dec 20 1k 10g
  if $phase = 180
    let tv1 = -(v(xs1.oap) - v(xs1.oan))/(v(xs1.outp) - v(xs1.outn))
    let tv2 = -(v(xs2.oap) - v(xs2.oan))/(v(xs2.outp) - v(xs2.outn))
  else
    let tv1 = -(v(xs1.oap) + v(xs1.oan))/(v(xs1.outp) + v(xs1.outn))
    let tv2 = -(v(xs2.oap) + v(xs2.oan))/(v(xs2.outp) + v(xs2.outn))
  end
  set voltage_plot = $curplot

  alter v.xs1.vprp acmag = 0
  alter v.xs1.vprn acmag = 0
  alter v.xs2.vprp acmag = 0
  alter v.xs2.vprn acmag = 0
  alter i.xs1.iprp acmag = 1
  alter i.xs1.iprn acmag = 1
  alter i.xs1.iprn acphase = $phase
  alter i.xs2.iprp acmag = 1
  alter i.xs2.iprn acmag = 1
  alter i.xs2.iprn acphase = $phase
  ac dec 20 1k 10g
  if $phase = 180
    let ia1 = i(v.xs1.vprp) - i(v.xs1.vprn)
    let ia2 = i(v.xs2.vprp) - i(v.xs2.vprn)
  else
    let ia1 = i(v.xs1.vprp) + i(v.xs1.vprn)
    let ia2 = i(v.xs2.vprp) + i(v.xs2.vprn)
  end
  let ti1 = ia1/(2 - ia1)
  let ti2 = ia2/(2 - ia2)
  let tv1 = {$voltage_plot}.tv1
  let tv2 = {$voltage_plot}.tv2
  let loop_s1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
  let loop_s2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
  wrdata loop_{$mode}_s1.dat loop_s1
  wrdata loop_{$mode}_s2.dat loop_s2
  meas ac dc_{$mode}_s1 find vdb(loop_s1) at=1k
  meas ac dc_{$mode}_s2 find vdb(loop_s2) at=1k
end
destroy all
.endc
.end
