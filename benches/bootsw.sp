* SELPA bootstrapped switch: largest device voltage over the run and on-resistance mid-track
.include ../spice/selpa_clkgen.spice
.include ../spice/selpa_subdac.spice
.include ../spice/selpa_bootsw.spice

* SUPPLY
vdd vdd 0 {vdd}
vpd pd 0 0

* CLOCK
* The phases come from the clock generator, because the stress arises at the real edges. The
* capacitors stand for the gates of the rest of the converter on the stage-1 phase lines (output
* resets of stages 1 and 3, stage-3 input gates, the other bootstrapped switches and sub-DACs,
* about 80 um of NMOS gate on phi1 and 100 um of PMOS gate on phi1b).
vclk_src clk_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 24.8n 50n)
rclk clk_src clk 50
xclk clk pd phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb stb1 stb2 vdd 0 selpa_clkgen
cphi1 phi1 0 150f
cphi1b phi1b 0 180f

* REFERENCES
vrefp_src refp_src 0 0.8
rrefp refp_src vrefp 50
vrefn_src refn_src 0 0.2
rrefn refn_src vrefn 50
vcm_src cm_src 0 0.5
rcm cm_src vcm 50
xcrefp vrefp 0 cap_cmim w=40u l=40u
xcrefn vrefn 0 cap_cmim w=40u l=40u
xcvcm vcm 0 cap_cmim w=40u l=40u
vcmx_src cmx_src 0 0.6
rcmx cmx_src vcmx 300 ; summing-node switch

* INPUT
* Stepped between the ends of the range in the hold phase, so that every tracking phase starts
* 0.6 V from the held value, in both directions.
vin_src in_src 0 pulse(0.2 0.8 60n 0.2n 0.2n 49.8n 100n)
rin in_src in 50

* SWITCH UNDER TEST, LOADED AS A STAGE-1 INPUT SWITCH
* Cs bank of one side, its wire estimate, and the sub-DAC on the bottom plates in the amplify phase.
xsw in out phi1 phi1b vdd 0 selpa_bootsw
xcs1 vcmx out cap_cmim w=5.72u l=5.72u
xcs2 vcmx out cap_cmim w=5.72u l=5.72u
xcs3 vcmx out cap_cmim w=5.72u l=5.72u
xcs4 vcmx out cap_cmim w=5.72u l=5.72u
cwout out 0 5f
vh h 0 pulse(0 {vdd} 36n 0.1n 0.1n 49.8n 100n)
vl l 0 {vdd}
xdac h l phi2 out other vrefp vcm vrefn vdd 0 selpa_subdac
cother other 0 200f

* ON-RESISTANCE COPY
* A second switch holds 10 mV across itself at 0.8 V, so its current mid-track gives the
* on-resistance without the input's settling.
vron_in ron_in 0 0.8
vron_out ron_out 0 0.79
xron ron_in ron_out phi1 phi1b vdd 0 selpa_bootsw

.option reltol=1e-4

.control
save in out phi1 phi1b vdd i(vron_out)
+ xsw.g xsw.ct xsw.cb xsw.gp
tran 50p 230n
let last = time[length(time) - 1]
if last < 229.9e-9
  echo "error: transient stopped at $&last s"
  quit 1
end

* ON-RESISTANCE
meas tran rise_track when v(phi1)=0.6 rise=3
meas tran fall_track when v(phi1)=0.6 fall=3
let mid_track = (rise_track + fall_track)/2
meas tran ron_current find i(vron_out) at=mid_track
let ron_ohm = 0.01/abs(ron_current)
echo "ron_ohm = $&ron_ohm"

* DEVICE VOLTAGES
* Every pair of terminals of every device, bulk included, from 20 ns, once the clock generator
* runs. The list follows selpa_bootsw and must be kept with it. mx is the larger of two scalars.
let steady = time ge 20n
let lo = 0*time
let hi = v(vdd)
let vg = v(xsw.g)
let vct = v(xsw.ct)
let vcb = v(xsw.cb)
let vgp = v(xsw.gp)
define mx(xa, xb) (xa + xb + abs(xa - xb))/2
define pm(na, nb) vecmax(steady*abs(na - nb))
define mos(td, tg, ts, tb) mx(mx(mx(pm(td, tg), pm(td, ts)), mx(pm(td, tb), pm(tg, ts))), mx(pm(tg, tb), pm(ts, tb)))

let stress_xmsw = mos(v(in), vg, v(out), vcb)
let stress_xcb = pm(vct, vcb)
let stress_xmcb = mos(vcb, v(phi1b), lo, lo)
let stress_xmct = mos(vct, vg, hi, vct)
let stress_xminh = mos(v(in), v(phi1), vcb, lo)
let stress_xmtop = mos(vg, vgp, vct, vct)
let stress_xmgpk = mos(vgp, v(phi1), vcb, lo)
let stress_xmgpp = mos(vgp, v(phi1b), vcb, hi)
let stress_xmgpv = mos(vgp, v(phi1), hi, hi)
let stress_xmgx = mos(vg, vgp, vcb, vcb)
let stress_xmin = mos(v(in), vg, vcb, vcb)
print stress_xmsw stress_xcb stress_xmcb stress_xmct stress_xminh stress_xmtop stress_xmgpk stress_xmgpp stress_xmgpv stress_xmgx stress_xmin
let stress_v = mx(mx(mx(mx(stress_xmsw, stress_xcb), mx(stress_xmcb, stress_xmct)), mx(mx(stress_xminh, stress_xmtop), mx(stress_xmgpk, stress_xmgpp))), mx(mx(stress_xmgpv, stress_xmgx), stress_xmin))
let stress_over_vdd_v = stress_v - vecmax(hi)
echo "stress_v = $&stress_v"
echo "stress_over_vdd_v = $&stress_over_vdd_v"

* The phase lines overshoot the rails at their edges, and every device with a gate on a phase
* sees that. The pairs of the same devices that hold a node of the switch itself, its input or its
* output are printed apart.
let phase_v = mx(mx(pm(v(phi1), lo), pm(v(phi1), hi)), mx(pm(v(phi1b), lo), pm(v(phi1b), hi)))
echo "phase_swing_v = $&phase_v"
let own = vector(23)
let own[0] = pm(v(in), vg)
let own[1] = pm(v(in), v(out))
let own[2] = pm(v(in), vcb)
let own[3] = pm(vg, v(out))
let own[4] = pm(vg, vcb)
let own[5] = pm(v(out), vcb)
let own[6] = pm(vct, vcb)
let own[7] = pm(vcb, v(phi1b))
let own[8] = pm(vcb, lo)
let own[9] = pm(vct, vg)
let own[10] = pm(vct, hi)
let own[11] = pm(vg, hi)
let own[12] = pm(v(in), v(phi1))
let own[13] = pm(v(in), lo)
let own[14] = pm(v(phi1), vcb)
let own[15] = pm(vg, vgp)
let own[16] = pm(vgp, vct)
let own[17] = pm(vgp, v(phi1))
let own[18] = pm(vgp, vcb)
let own[19] = pm(vgp, lo)
let own[20] = pm(vgp, v(phi1b))
let own[21] = pm(vgp, hi)
let own[22] = pm(vcb, hi)
let own_v = vecmax(own)
echo "switch_nodes_v = $&own_v"
let cb_min_v = vecmin(steady*vcb)
echo "cb_min_v = $&cb_min_v"
.endc
.end
