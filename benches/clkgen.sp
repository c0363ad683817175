* SELPA clock generator: non-overlap, early lead, strobe timing and hold after the strobe
.include ../spice/selpa_clkgen.spice

vdd vdd 0 {vdd}
vpd pd 0 0
vclk_src clk_src 0 pulse(0 {vdd} 10n 200p 200p 24.8n 50n)
rclk clk_src clk 50
xclk clk pd phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb stb1 stb2 vdd 0 selpa_clkgen

* CONVERTER LOADS
* Gate loads of the phase lines, read from the stage netlists: the switches of four MDACs, the
* first-stage resets of the op-amps, and seven comparators on each strobe.
cl1 phi1 0 150f
cl1b phi1b 0 180f
cl2 phi2 0 150f
cl2b phi2b 0 180f
cl1e phi1e 0 40f
cl1eb phi1eb 0 80f
cl2e phi2e 0 40f
cl2eb phi2eb 0 80f
cs1 stb1 0 370f
cs2 stb2 0 370f

.control
save vdd phi1 phi2 phi1e phi2e stb1 stb2
tran 10p 170n
let low = 0.1*v(vdd)[0]
let half = 0.5*v(vdd)[0]
* third period; 10 % of the supply marks a phase as off
meas tran p1f when v(phi1)=$&low fall=3
meas tran p2r when v(phi2)=$&low rise=3
meas tran p2f when v(phi2)=$&low fall=3
meas tran p1r when v(phi1)=$&low rise=3
meas tran e1f when v(phi1e)=$&half fall=3
meas tran q1f when v(phi1)=$&half fall=3
meas tran s1r when v(stb1)=$&half rise=3
meas tran e2f when v(phi2e)=$&half fall=3
meas tran s2r when v(stb2)=$&half rise=3
meas tran q2r when v(phi2)=$&half rise=3
meas tran q2f when v(phi2)=$&half fall=3
let gap12 = 1e9*(p2r - p1f)
let gap21 = 1e9*(p1r - p2f)
let lead = 1e9*(q1f - e1f)
let strobe1 = 1e9*(s1r - e1f)
let strobe2 = 1e9*(s2r - e2f)
let window = 1e9*(q2r - s1r)
let hold1 = 1e9*(q1f - s1r)
let hold2 = 1e9*(q2f - s2r)
echo "nonoverlap_ns = $&gap12"
echo "nonoverlap_ns = $&gap21"
echo "lead_ns = $&lead"
echo "strobe_after_sample_ns = $&strobe1"
echo "strobe_after_sample_ns = $&strobe2"
echo "decision_window_ns = $&window"
echo "hold_after_strobe_ns = $&hold1"
echo "hold_after_strobe_ns = $&hold2"
.endc
.end
