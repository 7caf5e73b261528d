phase_gen: non-overlap, strobe delay and the reset release
* clk and reset come from VDDD sources through level_shift. Gaps are taken between
* 20% crossings of vdda, about where an nMOS switch from vssa starts to conduct.
* reset is released after the falling edge at 3 us. result is 1 until 5.525 us and
* then toggles 25 ns after each rising edge, so both references are selected.

* supplies, ramped from zero so the operating point is trivial
vsupply vdda 0 pwl(0 0 0.2u {vdd})
vshift vdda_shift 0 pwl(0 0 0.2u {vdd})
vdigital vddd 0 pwl(0 0 0.2u {vddd})

* controller side, 50 ohm and 1 ns edges
vclk clk_source 0 pulse(0 {vddd} 0.5u 1n 1n 499n 1u)
rclk clk_source clk 50
vreset reset_source 0 pwl(0 {vddd} 3.02u {vddd} 3.021u 0)
rreset reset_source reset 50
xshift vdda_shift vddd 0 clk reset decision_h clk_h reset_h decision level_shift

* comparator output stand-in
vresult result_source 0 pwl(0 {vdd} 5.525u {vdd} 5.526u 0 6.525u 0 6.526u {vdd} 7.525u {vdd} 7.526u 0)
rresult result_source result 1k

xdut vdda 0 clk_h reset_h result phi1_x phi1_x_b phi1_in phi1_in_b phi2_x phi2_x_b
+ phi2_gnd phi2_ref phi2_ref_b autozero autozero_b strobe decision_h phase_gen

* switch gates and wiring
xcp1 phi1_x 0 cparasitic c=10f
xcp2 phi1_x_b 0 cparasitic c=5f
xcp3 phi1_in 0 cparasitic c=30f
xcp4 phi1_in_b 0 cparasitic c=30f
xcp5 phi2_x 0 cparasitic c=15f
xcp6 phi2_x_b 0 cparasitic c=8f
xcp7 phi2_gnd 0 cparasitic c=20f
xcp8 phi2_ref 0 cparasitic c=20f
xcp9 phi2_ref_b 0 cparasitic c=20f
xcp10 autozero 0 cparasitic c=5f
xcp11 autozero_b 0 cparasitic c=5f
xcp12 strobe 0 cparasitic c=5f
xcp13 decision_h 0 cparasitic c=5f

.control
save v(vdda) v(vddd) v(clk) v(decision) v(phi1_x) v(phi1_in) v(phi1_in_b) v(phi2_x) v(phi2_gnd) v(phi2_ref) v(phi2_ref_b)
+ v(strobe) v(autozero) v(decision_h) i(vsupply)
tran 1n 8.6u

meas tran vtop find v(vdda) at=0.3u > /dev/null
let lo = 0.2*vtop
let mid = 0.5*vtop

* rising edge at 6.5 us, after a P2 on vssa
meas tran a1 trig v(phi2_x) val=$&lo td=6.4u fall=1 targ v(strobe) val=$&lo td=6.4u rise=1 > /dev/null
meas tran a2 trig v(strobe) val=$&lo td=6.4u rise=1 targ v(phi2_gnd) val=$&lo td=6.4u fall=1 > /dev/null
meas tran a3 trig v(phi2_gnd) val=$&lo td=6.4u fall=1 targ v(phi1_x) val=$&lo td=6.4u rise=1 > /dev/null
meas tran a4 trig v(phi1_x) val=$&lo td=6.4u rise=1 targ v(phi1_in) val=$&lo td=6.4u rise=1 > /dev/null
meas tran a5 trig v(phi1_x) val=$&lo td=6.4u rise=1 targ v(phi1_in_b) val=$&lo td=6.4u fall=1 > /dev/null

* rising edge at 7.5 us, after a P2 on vref
meas tran b1 trig v(phi2_x) val=$&lo td=7.4u fall=1 targ v(strobe) val=$&lo td=7.4u rise=1 > /dev/null
meas tran b2 trig v(strobe) val=$&lo td=7.4u rise=1 targ v(phi2_ref) val=$&lo td=7.4u fall=1 > /dev/null
meas tran b3 trig v(strobe) val=$&lo td=7.4u rise=1 targ v(phi2_ref_b) val=$&lo td=7.4u rise=1 > /dev/null
meas tran b4 trig v(phi2_ref) val=$&lo td=7.4u fall=1 targ v(phi1_x) val=$&lo td=7.4u rise=1 > /dev/null
meas tran b5 trig v(phi2_ref_b) val=$&lo td=7.4u rise=1 targ v(phi1_x) val=$&lo td=7.4u rise=1 > /dev/null

* falling edge at 6 us, into a P2 on vssa
meas tran c1 trig v(phi1_x) val=$&lo td=5.9u fall=1 targ v(phi1_in) val=$&lo td=5.9u fall=1 > /dev/null
meas tran c2 trig v(phi1_x) val=$&lo td=5.9u fall=1 targ v(phi1_in_b) val=$&lo td=5.9u rise=1 > /dev/null
meas tran c3 trig v(phi1_in) val=$&lo td=5.9u fall=1 targ v(phi2_x) val=$&lo td=5.9u rise=1 > /dev/null
meas tran c4 trig v(phi1_in_b) val=$&lo td=5.9u rise=1 targ v(phi2_x) val=$&lo td=5.9u rise=1 > /dev/null
meas tran c5 trig v(strobe) val=$&lo td=5.9u fall=1 targ v(phi2_x) val=$&lo td=5.9u rise=1 > /dev/null
meas tran c6 trig v(phi2_x) val=$&lo td=5.9u rise=1 targ v(phi2_gnd) val=$&lo td=5.9u rise=1 > /dev/null

* falling edge at 7 us, into a P2 on vref
meas tran d1 trig v(phi1_in_b) val=$&lo td=6.9u rise=1 targ v(phi2_x) val=$&lo td=6.9u rise=1 > /dev/null
meas tran d2 trig v(phi2_x) val=$&lo td=6.9u rise=1 targ v(phi2_ref) val=$&lo td=6.9u rise=1 > /dev/null
meas tran d3 trig v(phi2_x) val=$&lo td=6.9u rise=1 targ v(phi2_ref_b) val=$&lo td=6.9u fall=1 > /dev/null

* a gap with a missing edge keeps -1 s
let gaps = -unitvec(19)
let gaps[0] = a1
let gaps[1] = a2
let gaps[2] = a3
let gaps[3] = a4
let gaps[4] = a5
let gaps[5] = b1
let gaps[6] = b2
let gaps[7] = b3
let gaps[8] = b4
let gaps[9] = b5
let gaps[10] = c1
let gaps[11] = c2
let gaps[12] = c3
let gaps[13] = c4
let gaps[14] = c5
let gaps[15] = c6
let gaps[16] = d1
let gaps[17] = d2
let gaps[18] = d3
let nonoverlap = vecmin(gaps)*1e9

* a strobe that is never found keeps -1 s
let s1 = -1
let s2 = -1
meas tran s1 trig v(phi2_x) val=$&mid td=6.4u fall=1 targ v(strobe) val=$&mid td=6.4u rise=1 > /dev/null
meas tran s2 trig v(phi2_x) val=$&mid td=7.4u fall=1 targ v(strobe) val=$&mid td=7.4u rise=1 > /dev/null
let strobe_delay = s1*1e9
if s2 < s1
  let strobe_delay = s2*1e9
end

* strobe to the first device of S1g or S1r that stops conducting
* S1r's nMOS has its source at vref (1.0 V), so its gate is taken 1.0 V above the others
let ref_lo = 1.0 + lo
let bottom = -unitvec(3)
meas tran e1 trig v(strobe) val=$&mid td=6.4u rise=1 targ v(phi2_gnd) val=$&lo td=6.4u fall=1 > /dev/null
meas tran e2 trig v(strobe) val=$&mid td=7.4u rise=1 targ v(phi2_ref) val=$&ref_lo td=7.4u fall=1 > /dev/null
meas tran e3 trig v(strobe) val=$&mid td=7.4u rise=1 targ v(phi2_ref_b) val=$&lo td=7.4u rise=1 > /dev/null
let bottom[0] = e1
let bottom[1] = e2
let bottom[2] = e3
let strobe_to_bottom = vecmin(bottom)*1e9

* held state in reset
meas tran r_x min v(phi2_x) from=1.6u to=3.4u > /dev/null
meas tran r_gnd min v(phi2_gnd) from=1.6u to=3.4u > /dev/null
meas tran r_az min v(autozero) from=1.6u to=3.4u > /dev/null
meas tran r_ref max v(phi2_ref) from=1.6u to=3.4u > /dev/null
meas tran r_p1x max v(phi1_x) from=1.6u to=3.4u > /dev/null
meas tran r_p1in max v(phi1_in) from=1.6u to=3.4u > /dev/null
meas tran r_strobe max v(strobe) from=1.6u to=3.4u > /dev/null

* release at 3.5 us, D stays 0 until the edge at 4.5 us, the strobe there counts
meas tran t_az when v(autozero)=$&mid fall=1 from=3.4u > /dev/null
meas tran t_x when v(phi2_x)=$&mid fall=1 from=3.4u > /dev/null
meas tran q_decision max v(decision_h) from=3.4u to=4.52u > /dev/null
meas tran q_ref max v(phi2_ref) from=3.4u to=4.52u > /dev/null
meas tran q_gnd min v(phi2_gnd) from=4.1u to=4.45u > /dev/null
meas tran q_next find v(decision_h) at=4.9u > /dev/null

* an if on a missing vector is false, so ok is set only when every check ran
let ok = 0
if r_x >= 0.9*vtop & r_gnd >= 0.9*vtop & r_az >= 0.9*vtop
  if r_ref <= 0.1*vtop & r_p1x <= 0.1*vtop & r_p1in <= 0.1*vtop & r_strobe <= 0.1*vtop
    if t_az <= t_x - 1n
      if q_decision <= 0.1*vtop & q_ref <= 0.1*vtop & q_gnd >= 0.9*vtop & q_next >= 0.9*vtop
        let ok = 1
      end
    end
  end
end

* clk rising to decision at VDDD, result settled 25 ns after the edge, both values
meas tran vlow find v(vddd) at=0.3u > /dev/null
let low_half = vlow/2
let t_rise = 1
let t_fall = 1
meas tran t_rise trig v(clk) val=$&low_half td=6.4u rise=1 targ v(decision) val=$&low_half td=6.4u rise=1 > /dev/null
meas tran t_fall trig v(clk) val=$&low_half td=7.4u rise=1 targ v(decision) val=$&low_half td=7.4u fall=1 > /dev/null
let decision_delay = t_rise*1e9
if t_fall > t_rise
  let decision_delay = t_fall*1e9
end

meas tran supply avg i(vsupply) from=5.5u to=7.5u > /dev/null
let current = -supply*1e6

echo "nonoverlap_ns = $&nonoverlap"
echo "strobe_delay_ns = $&strobe_delay"
echo "strobe_to_bottom_ns = $&strobe_to_bottom"
echo "reset_sequence_ok = $&ok"
echo "decision_ns = $&decision_delay"
echo "supply_ua = $&current"
.endc
.end
